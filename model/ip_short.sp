* ip_short: the whole IP's short run of the model bench (model/run.py)
*
* The transistor side of the model's agreement row: the whole IP from
* reset as bench/offset.sp runs it (RST_N released at 100 ns; RSTI falls
* at about 1.0 us, just before the eleventh P1), then +20 mV differential
* input for 25 sampled cycles and -20 mV for 25, the input flipping 75 ns
* after the 25th cycle's P1 rises (in its P3), the input at 0.6 V common
* mode through 1 kOhm, the receiver on the outputs; no mismatch. The model
* runs the same stimulus (model/run.py writes it from the numbers below),
* and the measure (measure.model) reads both records over the same cycles:
* the first 2 after reset and after the flip dropped, as bench/offset.sp's
* measure does.
.include $ROOT/cells/baudrel.spice
.include $ROOT/bench/fixture.sp
.param vdd0={vdd} tvdd=1n trst=100n vid=0.02 tflip=3.48u
* rshunt: 1 TOhm from every node to ground; without it ngspice finds no
* operating point at the slow corner (design notes 13).
* vntol=1e-4: as in every whole-IP deck (design notes 37).
.options reltol=1e-4 method=gear rshunt=1e12 vntol=1e-4
VD vd 0 PWL(0 {vid} {tflip} {vid} {tflip+1n} {-vid})
.control
save v(xdut.p1) v(xdut.rsti) v(xdut.outp) v(xdut.outn) v(inp) v(inn) i(vrxp) i(vrxn)
tran 1n 6.05u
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
