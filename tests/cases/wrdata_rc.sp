* Generator of tests/cases/wrdata_tran.txt and tests/cases/wrdata_ac.txt, the
* `wrdata` inputs of tests/test_spicedata.py (run: cd tests/cases && ngspice -b wrdata_rc.sp).
* Known answers: the transient ramps V(in) at 1000 V/s and the halving divider
* inside xdut (its internal node outp) gives v(xdut.outp) = V(in)/2; i(v1) is
* negative, as V1 delivers current. The AC sweep gives v(out) = 1/(1 + j f/fc)
* with fc = 1/(2 pi 1k 1u) = 159.15 Hz.
.subckt half in
R1 in outp 1k
R2 outp 0 1k
.ends
V1 in 0 pwl(0 0 1m 1) ac 1
xdut in half
R3 in out 1k
C1 out 0 1u
.control
set wr_singlescale
set wr_vecnames
tran 0.1m 1m
wrdata wrdata_tran.txt v(in) v(xdut.outp) i(v1)
ac dec 2 10 10k
wrdata wrdata_ac.txt v(out)
.endc
.end
