* startup: power-up of the whole IP (design review R5)
*
* VDD and the reference supply ramp from 0 to {vdd} in 1 us with CLK
* running; RST_N is released at 1.1 us, 2 cycles after VDD reaches 90%; the
* input is 0 V differential. The record is 4.2 us: VDD reaches 90% near
* 0.9 us, so 13 P1 rising edges (12 cycles after the first) lie from the
* 20th cycle after it to the end, where the measure needs at least 10. The
* measure (measure.post startup) prints cm_err_mv, the worst |output common
* mode - VCMO| read 1 ns before each P1 rises over every cycle from the
* 20th after VDD reached 90% to the record's end, and cm_ncycles, the
* number of cycles read; ocm_ripple_mv and ocm_avg_mv, the output common
* mode's peak-to-peak and its mean less VCMO over the record's last full
* cycle; bias_settle_us, from when on every bias output, read once a cycle
* where P1E falls (the instant at which the bottom plates take VCMI), stays
* within 1 mV of its last such reading (the last 5 readings at least
* inside: else the measure fails); and xcm_v, the summing nodes' common
* mode at the end.
.include $ROOT/cells/baudrel.spice
.include $ROOT/bench/fixture.sp
.param vdd0=0 tvdd=1u trst=1.1u
* rshunt: 1 TOhm from every node to ground; without it ngspice finds no
* operating point at the slow corner (design notes). From X at 0.3 V it
* leaks 0.03 aC a cycle, 1e-4 of the charge that 20 mV moves.
* vntol=1e-4 (ngspice's default 1 uV): set while ngspice's time step
* collapsed at clock edges, naming the IREF pin (design notes 37); the
* stops' cause was clkgen's long-channel delay stages, replaced by RC
* stages (design notes 45), and the setting stays: the figures compared
* moved by under 0.1% with it.
.options reltol=1e-4 method=gear rshunt=1e12 vntol=1e-4
VD vd 0 0
.control
save v(vdd) v(xdut.p1) v(xdut.p1e) v(xdut.outp) v(xdut.outn) v(xdut.vcmo) v(xdut.xp) v(xdut.xn) v(xdut.vbp) v(xdut.vbpc) v(xdut.vbnc) v(xdut.vbn) v(iref) v(xdut.vcmi)
tran 1n 4.2u
let vdd = v(vdd)
let p1 = v(xdut.p1)
let p1e = v(xdut.p1e)
let outp = v(xdut.outp)
let outn = v(xdut.outn)
let vcmo = v(xdut.vcmo)
let xp = v(xdut.xp)
let xn = v(xdut.xn)
let vbp = v(xdut.vbp)
let vbpc = v(xdut.vbpc)
let vbnc = v(xdut.vbnc)
let vbn = v(xdut.vbn)
let vbg = v(iref)
let vcmi = v(xdut.vcmi)
set wr_singlescale
set wr_vecnames
wrdata tran.txt vdd p1 p1e outp outn vcmo xp xn vbp vbpc vbnc vbn vbg vcmi
.endc
.end
