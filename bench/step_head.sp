* step_head: the step deck's first 2 us, the short deck of the stop-count
* record (make stops; design review E3, design notes 37)
*
* The step bench's netlist, fixture, parameters, options and input source
* (bench/step_stim.sp, which bench/step.sp includes too), run only to 2 us:
* RST_N's release and the reset count, where the step deck at slow stopped
* ("time step too small" at 0.4745 us). The record steps the fixture's IREF
* pad capacitor (ciref, bench/fixture.sp) from 100 to 202 fF in 3 fF steps,
* which moves ngspice's time points, and counts the runs that ngspice
* stopped (measure.stops reads each run's log and this record). The deck's
* one figure, t_end_us, is where its record ends (2 when it ran through);
* signoff wants a figure from every run.
.include $ROOT/cells/baudrel.spice
.include $ROOT/bench/fixture.sp
.include $ROOT/bench/step_stim.sp
.control
save v(xdut.p1) v(xdut.rsti) v(xdut.outp) v(xdut.outn) v(inp) v(inn)
tran 1n 2u
let p1 = v(xdut.p1)
let rsti = v(xdut.rsti)
let outp = v(xdut.outp)
let outn = v(xdut.outn)
let inp = v(inp)
let inn = v(inn)
set wr_singlescale
set wr_vecnames
wrdata tran.txt p1 rsti outp outn inp inn
let t_end_us = 1e6 * time[length(time)-1]
echo "t_end_us = $&t_end_us"
.endc
.end
