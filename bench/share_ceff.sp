* share_ceff: the effective input capacitance of the share cell alone
*
* The technique's figure (Korkmaz and Dundar, section III, equation (3)):
* per cycle each side delivers to its summing node the charge
*     Q = -Ceff*(Vin - VCMI) + Q0,  Ceff = k*Cs = 0.25*200 fF = 50 fF,
* where Q0 is the switches' injection, the same at every input level. The
* bench holds each summing node (XP, XN) at the level the OTA keeps it at
* (VCMI: B's reset level, with the top plates joined) and each output at
* VCMO (0.64 V, its level at tt), so Cint takes
* no part, runs the phases from bench sources with real edges, and reads the
* charge into XP and XN over one whole cycle at two input levels, 0.2 V
* apart on each side; the difference over the input's step is Ceff per side,
* which the extraction's plate and wire parasitics move. Prints ceff_p_ff,
* ceff_n_ff (fF) and ceff_mismatch_pct, |P - N| over their mean in %.
*
* Phases as clkgen makes them at the slow corner (times from CLK's rise,
* clkgen's table), at every corner: P1 3.8-52.0 ns with P1E falling 1.2 ns
* earlier, P2E 55.0-66.4 ns, P3E 70.7-100.0 ns (P3 falls about 1 ns
* later; share takes only P3E), the top-plate join PJ 55.0-101.0 ns; 0.4
* ns edges; each phase through 100 Ohm, about the drive of clkgen's output
* stage. Slow's P2 is the widest (12.5 ns; 9.7 at tt, 8.3 at fast); this
* bench reads the capacitances, settled.
* RSTI stays low. The inputs come through 1 kOhm each, as the fixture of
* the whole-IP benches gives them, at 0.6 V common mode, and step by
* +-0.1 V (0.2 V differential) late in P3 of the fourth cycle, while the input
* gate is open.
.param vx=0.346 vcmi=0.346 vcmo=0.64 vcm=0.6 vstep=0.1 vostep=0.1 fs=10e6
VDD vdd 0 {vdd}
* phases: PULSE(v1 v2 delay rise fall width period)
VP1  p1s  0 PULSE(0 {vdd} 3.8n 0.4n 0.4n 47.8n 100n)
VP1B p1bs 0 PULSE({vdd} 0 3.8n 0.4n 0.4n 47.8n 100n)
VP1E p1es 0 PULSE(0 {vdd} 3.8n 0.4n 0.4n 46.6n 100n)
VP2E p2es 0 PULSE(0 {vdd} 55.0n 0.4n 0.4n 11.0n 100n)
VP3E p3es 0 PULSE(0 {vdd} 70.7n 0.4n 0.4n 28.9n 100n)
VP3EB p3ebs 0 PULSE({vdd} 0 70.7n 0.4n 0.4n 28.9n 100n)
VPJ  pjs  0 PULSE(0 {vdd} 55.0n 0.4n 0.4n 45.6n 100n)
VPJB pjbs 0 PULSE({vdd} 0 55.0n 0.4n 0.4n 45.6n 100n)
RP1  p1s  p1  100
RP1B p1bs p1b 100
RP1E p1es p1e 100
RP2E p2es p2e 100
RP3E p3es p3e 100
RP3EB p3ebs p3eb 100
RPJ  pjs  pj  100
RPJB pjbs pjb 100
VRST rsti 0 0
VRSTB rstib 0 {vdd}
* reference levels (the bias cell's VCMI and VCMO, the OTA's summing node)
VCMI vcmi 0 {vcmi}
VCMO vcmo 0 {vcmo}
VXP xp 0 {vx}
VXN xn 0 {vx}
* the outputs step by +vostep (OUTP) and -vostep (OUTN) late in P3 of the sixth
* cycle: the charge that the step pushes through Cint into X gives Cint
VOP outp 0 PWL(0 {vcmo} 595n {vcmo} 596n {vcmo+vostep})
VON outn 0 PWL(0 {vcmo} 595n {vcmo} 596n {vcmo-vostep})
* inputs: +vstep on INP and -vstep on INN until 395 ns (cycle 4's P3), then
* the opposite; through 1 kOhm each
VINP inps 0 PWL(0 {vcm+vstep} 395n {vcm+vstep} 396n {vcm-vstep})
VINN inns 0 PWL(0 {vcm-vstep} 395n {vcm-vstep} 396n {vcm+vstep})
RINP inps inp 1k
RINN inns inn 1k
XDUT vdd 0 inp inn xp xn outp outn vcmi vcmo p1 p1b p1e p2e p3e p3eb pj pjb rsti rstib share
* rshunt: at t = 0 every phase is low, so T, B and M hold only capacitors
* and the operating point needs ngspice's transient fallback without a path
* to ground; 1 TOhm from each node (as in the whole-IP benches) moves 0.3 aC
* a cycle from a node at 0.3 V, 1e-5 of the charges read here
.options rshunt=1e12
* time step at most 0.02 ns: with 0.05 ns the joined top plates' settling
* left the charges 1.2% off and the two sides 0.39% apart at fast (scratch
* runs of this deck on the drawn share); 0.02 and 0.01 ns agree within
* 0.03% and read the sides 0.005% apart
.tran 0.02n 800n
* charge into each summing node over one whole cycle (from late in P3 to
* late in P3 of the next, 95 ns after CLK rises: the summing node's charge
* has arrived, and the joined top plates, which settle early in P2 and
* couple to X, stand still; a window from the middle of P2 cut through
* their settling at slow and read the two sides 0.13% apart in a scratch
* run of the drawn share), the third cycle at the first level and
* the seventh at the second: i(VXP) is the current from xp into the source,
* i.e. the charge that the network delivers to XP
.meas tran qp1 INTEG i(VXP) from=295n to=395n
.meas tran qp2 INTEG i(VXP) from=695n to=795n
.meas tran qn1 INTEG i(VXN) from=295n to=395n
.meas tran qn2 INTEG i(VXN) from=695n to=795n
* i(VXP) flows from xp through the source to ground: the charge that the
* network pushes into XP. With Q = -Ceff*(Vin - VCMI), INP falling by
* 2*vstep raises Q by Ceff*2*vstep, and INN rising by 2*vstep lowers it;
* a network that delivered the wrong sign prints a negative Ceff
.meas tran ceff_p_ff param='(qp2 - qp1)/(2*vstep)*1e15'
.meas tran ceff_n_ff param='(qn1 - qn2)/(2*vstep)*1e15'
.meas tran qp3 INTEG i(VXP) from=495n to=595n
.meas tran qp4 INTEG i(VXP) from=595n to=695n
.meas tran qn3 INTEG i(VXN) from=495n to=595n
.meas tran qn4 INTEG i(VXN) from=595n to=695n
* OUTP rising by vostep with XP held pushes Cint*vostep into XP's source
.meas tran cint_p_ff param='(qp4 - qp3)/vostep*1e15'
.meas tran cint_n_ff param='(qn3 - qn4)/vostep*1e15'
* the integrator's step a cycle, a = Ceff/Cint, and its unity-gain frequency
* f_u = a*fs/(2*pi) (the technique's equation (8) with one transfer a
* cycle), the lower of the two sides
.meas tran fu_p_khz param='ceff_p_ff/cint_p_ff*fs/(2*3.14159265)/1e3'
.meas tran fu_n_khz param='ceff_n_ff/cint_n_ff*fs/(2*3.14159265)/1e3'
.meas tran ceff_mismatch_pct param='abs(ceff_p_ff - ceff_n_ff)/(abs(ceff_p_ff + ceff_n_ff)/2)*100'
.end
