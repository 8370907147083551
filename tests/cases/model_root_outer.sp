* a deck body for tests/test_model_run.py: it includes a file by $ROOT
* (which model/run.py writes out) that itself includes one by $ROOT (which
* ngspice reads from its environment), as the fixture includes the
* benches' reference
.include $ROOT/tests/cases/model_root_inner.sp
.control
op
print v(a)
.endc
.end
