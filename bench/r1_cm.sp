* r1_cm: the summing nodes' and outputs' common mode over 500 cycles
* (design review R1, R3)
*
* The whole IP from reset through the fixture, no mismatch, with no
* differential input: the run looks at the common-mode paths alone (the
* sampled input common mode that each P3 pulls X by, the injection and
* leakage on X, the cmfb), and with 0 V the differential output moves only
* by the systematic offset (about 12.5 uV a cycle per mV), so that no swing
* end enters the common-mode figures. The input common mode is {vicm}; the
* review's case is the slow corner with vicm = 0.75 V:
*   signoff sim runs/r1.toml r1_cm --corner slow --at vicm=0.75
* RST_N is released at 100 ns (RSTI ends about 11 cycles later); the run
* is 512 CLK periods, about 500 integrator cycles after reset. The measure
* (measure.post r1_cm) reads XP/XN, OUTP/OUTN, VCMO and VCMI once a cycle
* and prints the X and output common modes at the end, their extremes and
* drift, and whether they stay in range.
.include $ROOT/cells/baudrel.spice
.include $ROOT/bench/fixture.sp
.param vdd0={vdd} tvdd=1n trst=100n
* rshunt: 1 TOhm from every node to ground, as in every whole-IP bench
* (without it ngspice finds no operating point at the slow corner).
* KLU: with ngspice's default sparse solver this deck stopped at the slow
* corner with a time step too small, at 2.56 us at node iref with vicm =
* 0.75 V and at 0.26 us at node clk with vicm = 0.6 V (scratch copies cut to
* 4 us); with KLU alone it stopped at 12.4 us at node iref; with KLU and
* 100 fF on the IREF pin it ran through. The fixture now has that 100 fF
* (the pad and route of the pin, design notes 32). KLU is a solver choice.
* vntol=1e-4 (ngspice's default 1 uV): set while ngspice's time step
* collapsed at clock edges, naming the IREF pin (design notes 37); the
* stops' cause was clkgen's long-channel delay stages, replaced by RC
* stages (design notes 45), and the setting stays: the figures compared
* moved by under 0.1% with it.
.options reltol=1e-4 method=gear rshunt=1e12 vntol=1e-4 klu
VD vd 0 0
.control
save v(xdut.p1) v(xdut.rsti) v(xdut.outp) v(xdut.outn) v(xdut.xp) v(xdut.xn) v(xdut.vcmo) v(xdut.vcmi)
tran 1n 51.2u
let p1 = v(xdut.p1)
let rsti = v(xdut.rsti)
let outp = v(xdut.outp)
let outn = v(xdut.outn)
let xp = v(xdut.xp)
let xn = v(xdut.xn)
let vcmo = v(xdut.vcmo)
let vcmi = v(xdut.vcmi)
set wr_singlescale
set wr_vecnames
wrdata tran.txt p1 rsti outp outn xp xn vcmo vcmi
.endc
.end
