* ugf: unity-gain frequency and main function of the whole IP
*
* The whole IP from reset, +20 mV differential input until 11.88 us (RSTI
* ends near cycle 12, so about 107 cycles, of which the measure drops the
* first 5), then -20 mV for 100 cycles (the first 5 dropped), the input at
* 0.6 V common mode through 1 kOhm, the receiver on the outputs. The input
* flips at 80 ns into a cycle, in P3, away from the sampling edge. The
* measure (measure.post ugf) prints ugf_khz, irate_ua_ms, vos_mv, xcm_v,
* vcmi_v, vcmi_spread_mv (max - min of VCMI where P1E falls, over the last 20
* cycles) and fs_mhz (the cycle rate, for the project's row clock_rate).
.include $ROOT/cells/baudrel.spice
.include $ROOT/bench/fixture.sp
.param vdd0={vdd} tvdd=1n trst=300n vid=0.02 tflip=11.88u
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
save v(xdut.p1) v(xdut.p1e) v(xdut.rsti) v(ioutp) v(ioutn) v(xdut.outp) v(xdut.outn) v(inp) v(inn) v(xdut.xp) v(xdut.xn) v(xdut.vcmi) i(vrxp) i(vrxn)
tran 1n 21.9u
let p1 = v(xdut.p1)
let p1e = v(xdut.p1e)
let rsti = v(xdut.rsti)
let outp = v(xdut.outp)
let outn = v(xdut.outn)
let ioutp = -i(vrxp)
let ioutn = -i(vrxn)
let inp = v(inp)
let inn = v(inn)
let xp = v(xdut.xp)
let xn = v(xdut.xn)
let vcmi = v(xdut.vcmi)
set wr_singlescale
set wr_vecnames
wrdata tran.txt p1 p1e rsti outp outn ioutp ioutn inp inn xp xn vcmi
.endc
.end
