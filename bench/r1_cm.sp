* r1_cm: the summing nodes' common mode kicked by 50 mV and left to settle,
* with the input carrying +-0.3 V differential (design review G1; R1, R3)
*
* The whole IP from reset through the fixture, no mismatch. The review's
* cases are slow, fast and ss with bcs passives (runs/r1.toml), each at
* input common mode 0.45 and 0.75 V:
*   signoff sim runs/r1.toml r1_cm --corner slow --at vicm=0.75 --samples 0
* RST_N is released at 100 ns; RSTI ends about 10 cycles later, just
* before the P1 near 1.008 us (cycle 0 after reset). The record is 31.2 us,
* 312 CLK periods: 301 cycles after reset, the last P1 rising edge near
* 31.108 us.
*
* Differential input: a +-{vsq} = 0.3 V square wave, +0.3 V from the start,
* flipping at {tflip0} = 5.58 us and every {thalf} = 9 us after (90
* cycles; flips in cycles 45, 135 and 225 after reset, 80 ns into a
* period, in P3, away from the sampling edge). The output moves about
* 4 mV a cycle (a = 0.0125 by design gives 3.75 mV; 4.02 mV in a scratch
* run of this deck cut to 10 us at tt, share extracted), so it ramps from
* 0 to about +185 mV in the first 45 cycles and then swings between about
* +-185 mV (-174 to +186 mV at slow with 0.75 V input common mode, in the
* run of commit 73b5669), inside the +-250 mV swing; the measure prints
* the largest |OUTP - OUTN| read (vod_max_mv). The last flip is 76 cycles before the record's end, so
* none lies in the last 20 cycles, over which X's change per cycle is read.
*
* The kick: {qkick} = 225 fC into each summing node, XP and XN alike (a
* pure common-mode charge), from two ideal current sources that follow the
* bench node kick: 0 V, then 1 V for 10 ns (1 ns edges, 10 ns of area) at
* {tkick} = 7.02 us, in P1 of cycle 60 after reset (X is isolated from B in
* P1; no edge near). Sized from X's capacitance, about 4.5 pF a side (Cint
* 4.1 pF from X to the output, whose common mode the cmfb holds, plus the
* OTA input pair's gates and the switches and wiring on X): 225 fC / 4.5 pF
* = 50 mV. The measure prints the step that X took at the first reading
* after the kick (xcm_kick_mv: 45 mV at tt in the scratch run, 39.3 mV at
* slow with 0.75 V in the run of commit 73b5669) rather than trusting this
* estimate.
*
* The measure (measure.post r1_cm) reads XP/XN, OUTP/OUTN, VCMO and VCMI
* once a cycle, 1 ns before each P1 rises, fits X's common mode after the
* kick with one exponential (leaving out the first 10 readings after it,
* the cmfb's transient: tau in cycles and X's final level), and prints X's
* change per cycle over the last 20 cycles, X's final level's margins to
* the OTA's input range 0.24-0.43 V (design review E4) and the output
* common mode's figures. Design review G1 asks for tau <= 50 cycles, the
* final level at least 40 mV inside the range and a change under 0.1 mV a
* cycle (g1_met).
.include $ROOT/cells/baudrel.spice
.include $ROOT/bench/fixture.sp
.param vdd0={vdd} tvdd=1n trst=100n
.param vsq=0.3 tflip0=5.58u thalf=9u
.param qkick=225f tkick=7.02u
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
VD vd 0 PULSE({vsq} {-vsq} {tflip0} 1n 1n {thalf-1n} {2*thalf})
* the kick: 1 V x 10 ns on node kick, times qkick/10 ns per volt into each
* summing node (a G source drives its current from its first node, here
* ground, through itself into its second)
VKICK kick 0 PWL(0 0 {tkick} 0 {tkick+1n} 1 {tkick+10n} 1 {tkick+11n} 0)
GKP 0 xdut.xp kick 0 {qkick/10n}
GKN 0 xdut.xn kick 0 {qkick/10n}
.control
save v(xdut.p1) v(xdut.rsti) v(xdut.outp) v(xdut.outn) v(xdut.xp) v(xdut.xn) v(xdut.vcmo) v(xdut.vcmi) v(kick)
tran 1n 31.2u
let p1 = v(xdut.p1)
let rsti = v(xdut.rsti)
let outp = v(xdut.outp)
let outn = v(xdut.outn)
let xp = v(xdut.xp)
let xn = v(xdut.xn)
let vcmo = v(xdut.vcmo)
let vcmi = v(xdut.vcmi)
let kick = v(kick)
set wr_singlescale
set wr_vecnames
wrdata tran.txt p1 rsti outp outn xp xn vcmo vcmi kick
.endc
.end
