* offset: input-referred offset of the whole IP (one mismatch sample a run)
*
* A short reset (RST_N released at 100 ns; RSTI falls at about 1.0 us,
* just before the eleventh P1), then +20 mV differential input for 12
* sampled cycles and -20 mV for 12 (the plan's bench table), the input
* flipping 72 ns after the twelfth cycle's P1 rises (in its P3),
* the input at 0.6 V common mode through 1 kOhm, the receiver on the
* outputs. The measure (measure.post offset) drops the first 2 cycles after
* reset and after the flip and prints vos_mv from the differenced steps, and
* the output common mode less VCMO at the end of P1 of the same cycles
* (ocm_err_mv, their mean, and ocm_err_max_mv), whose spread over the
* mismatch samples the other rows do not show (design review E5).
.include $ROOT/cells/baudrel.spice
.include $ROOT/bench/fixture.sp
.param vdd0={vdd} tvdd=1n trst=100n vid=0.02 tflip=2.18u
* rshunt: 1 TOhm from every node to ground; without it ngspice finds no
* operating point at the slow corner (design notes). From X at 0.3 V it
* leaks 0.03 aC a cycle, 1e-4 of the charge that 20 mV moves.
* vntol=1e-4 (ngspice's default 1 uV): set while ngspice's time step
* collapsed at clock edges, naming the IREF pin (design notes 37); the
* stops' cause was clkgen's long-channel delay stages, replaced by RC
* stages (design notes 45), and the setting stays: the figures compared
* moved by under 0.1% with it.
.options reltol=1e-4 method=gear rshunt=1e12 vntol=1e-4
VD vd 0 PWL(0 {vid} {tflip} {vid} {tflip+1n} {-vid})
.control
save v(xdut.p1) v(xdut.rsti) v(xdut.outp) v(xdut.outn) v(inp) v(inn) v(xdut.vcmo)
tran 1n 3.45u
let p1 = v(xdut.p1)
let rsti = v(xdut.rsti)
let outp = v(xdut.outp)
let outn = v(xdut.outn)
let inp = v(inp)
let inn = v(inn)
let vcmo = v(xdut.vcmo)
set wr_singlescale
set wr_vecnames
wrdata tran.txt p1 rsti outp outn inp inn vcmo
.endc
.end
