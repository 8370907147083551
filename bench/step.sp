* step: per-cycle output step against the output level (design review R6)
*
* The whole IP from reset (RST_N released at 100 ns; RSTI ends near cycle
* 12). The differential input, changed at 80 ns into a cycle (in P3, away
* from the sampling edge):
*   cycles 12-19 +20 mV, 20-27 -20 mV            at the 0 mV output level
*   cycles 28-67 -500 mV                          output to about -250 mV
*   cycles 68-75 +20 mV, 76-83 -20 mV             at -250 mV
*   cycles 84-163 +500 mV                         output to about +250 mV
*   cycles 164-171 +20 mV, 172-179 -20 mV         at +250 mV
* 0.0125 x 500 mV = 6.25 mV a cycle, so 40 cycles move the output 250 mV
* (design review C5: the ramps of +-0.3 V took 67 and 134 cycles). The
* measure (measure.post step) prints dev_pct, each polarity's step at -250
* and +250 mV against the mid-scale differenced step, and leak_mv. The
* parameters, options and the input source are in bench/step_stim.sp, which
* the stop-count record's short deck (bench/step_head.sp) includes as well.
.include $ROOT/cells/baudrel.spice
.include $ROOT/bench/fixture.sp
.include $ROOT/bench/step_stim.sp
.control
save v(xdut.p1) v(xdut.rsti) v(xdut.outp) v(xdut.outn) v(inp) v(inn)
tran 1n 18.06u
let p1 = v(xdut.p1)
let rsti = v(xdut.rsti)
let outp = v(xdut.outp)
let outn = v(xdut.outn)
let inp = v(inp)
let inn = v(inn)
set wr_singlescale
set wr_vecnames
wrdata tran.txt p1 rsti outp outn inp inn
.endc
.end
