* ip_short: the whole IP's short run of the model bench (model/run.py)
*
* The transistor side of the model's agreement row: the whole IP from
* reset as bench/ugf.sp runs it (RST_N released at 300 ns; RSTI falls at
* about 1.2 us, just before the thirteenth P1), then +20 mV differential
* input for 25 sampled cycles and -20 mV for 25, the input flipping 75 ns
* after the 25th cycle's P1 rises (in its P3), the input at 0.6 V common
* mode through 1 kOhm, the receiver on the outputs; no mismatch. The model
* runs the same stimulus (model/run.py writes it from the numbers below),
* and the measure (measure.model) reads both records over the same cycles:
* the first 2 after reset and after the flip dropped, as bench/offset.sp's
* measure does.
.include $ROOT/cells/baudrel.spice
.include $ROOT/bench/fixture.sp
* RST_N at 300 ns, not 100 ns as the offset bench: released at 100 ns, the
* run at fast (CI run of 273aae0) saw two flops of the reset count (bits 0
* and 2) change state between two time points 0.17 ns apart at 464.9 ns,
* with no clock edge and nothing else moving, so RSTI fell five cycles
* early and the record no longer held its 23 cycles; the ugf deck's first
* 1.2 us, the same circuit from the same release at 300 ns, counted true at
* every corner (design notes 55)
.param vdd0={vdd} tvdd=1n trst=300n vid=0.02 tflip=3.68u
* rshunt: 1 TOhm from every node to ground; without it ngspice finds no
* operating point at the slow corner (design notes 13).
* vntol=1e-4: as in every whole-IP deck (design notes 37).
.options reltol=1e-4 method=gear rshunt=1e12 vntol=1e-4
VD vd 0 PWL(0 {vid} {tflip} {vid} {tflip+1n} {-vid})
.control
save v(xdut.p1) v(xdut.rsti) v(xdut.outp) v(xdut.outn) v(inp) v(inn) i(vrxp) i(vrxn)
tran 1n 6.25u
let p1 = v(xdut.p1)
let rsti = v(xdut.rsti)
let outp = v(xdut.outp)
let outn = v(xdut.outn)
let inp = v(inp)
let inn = v(inn)
let ioutp = -i(vrxp)
let ioutn = -i(vrxn)
set wr_singlescale
set wr_vecnames
wrdata tran.txt p1 rsti outp outn inp inn ioutp ioutn
.endc
.end
