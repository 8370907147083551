* share_ceff: the effective input capacitance of the share cell alone
*
* The technique's figure (Korkmaz and Dundar, section III, equation (3)):
* per cycle each side delivers to its summing node the charge
*     Q = -Ceff*(Vin - VCMI) + Q0,  Ceff = k*Cs = 0.25*200 fF = 50 fF,
* where Q0 is the switches' injection, the same at every input level. The
* bench holds each summing node (XP, XN) at the level the OTA keeps it at
* (0.285 V, ugf bench at tt) and each output at VCMO (0.70 V), so Cint takes
* no part, runs the phases from bench sources with real edges, and reads the
* charge into XP and XN over one whole cycle at two input levels, 0.2 V
* apart on each side; the difference over the input's step is Ceff per side,
* which the extraction's plate and wire parasitics move. Prints ceff_p_ff,
* ceff_n_ff (fF) and ceff_mismatch_pct, |P - N| over their mean in %.
*
* Phases as clkgen makes them at the slow corner (times from CLK's rise,
* clkgen's table), at every corner: P1 3.8-52.0 ns with P1E falling 1.2 ns
* earlier, P2 55.0-67.5 ns with P2E falling 1.1 ns earlier, P3 70.7-101.0
* ns; 0.4 ns edges; each phase through 100 Ohm, about the drive of clkgen's
* output stage. Slow's P2 is the widest (12.5 ns; 9.7 at tt, 8.3 at fast),
* and slow's delayed T switch (P2D) the latest: with tt's 9.7 ns at slow,
* P2D had not closed T onto VCMI before P2 ended, T moved in P3 instead, and
* the whole of Cs's charge reached XP (65.7 fF; scratch run of this bench).
* Clkgen's own P2 at each corner comes with its own P2D delay, which the
* whole-IP benches hold; this bench reads the capacitances, settled.
* RSTI stays low. The inputs come through 1 kOhm each, as the fixture of
* the whole-IP benches gives them, at 0.6 V common mode, and step by
* +-0.1 V (0.2 V differential) in P2 of the fourth cycle, while the input
* gate is open.
.param vx=0.285 vcmi=0.346 vcmo=0.70 vcm=0.6 vstep=0.1 vostep=0.1 fs=10e6
VDD vdd 0 {vdd}
* phases: PULSE(v1 v2 delay rise fall width period)
VP1  p1s  0 PULSE(0 {vdd} 3.8n 0.4n 0.4n 47.8n 100n)
VP1B p1bs 0 PULSE({vdd} 0 3.8n 0.4n 0.4n 47.8n 100n)
VP1E p1es 0 PULSE(0 {vdd} 3.8n 0.4n 0.4n 46.6n 100n)
VP2  p2s  0 PULSE(0 {vdd} 55.0n 0.4n 0.4n 12.1n 100n)
VP2E p2es 0 PULSE(0 {vdd} 55.0n 0.4n 0.4n 11.0n 100n)
VP3  p3s  0 PULSE(0 {vdd} 70.7n 0.4n 0.4n 29.9n 100n)
VP3B p3bs 0 PULSE({vdd} 0 70.7n 0.4n 0.4n 29.9n 100n)
RP1  p1s  p1  100
RP1B p1bs p1b 100
RP1E p1es p1e 100
RP2  p2s  p2  100
RP2E p2es p2e 100
RP3  p3s  p3  100
RP3B p3bs p3b 100
VRST rsti 0 0
VRSTB rstib 0 {vdd}
* reference levels (the bias cell's VCMI and VCMO, the OTA's summing node)
VCMI vcmi 0 {vcmi}
VCMO vcmo 0 {vcmo}
VXP xp 0 {vx}
VXN xn 0 {vx}
* the outputs step by +vostep (OUTP) and -vostep (OUTN) in P2 of the sixth
* cycle: the charge that the step pushes through Cint into X gives Cint
VOP outp 0 PWL(0 {vcmo} 558n {vcmo} 559n {vcmo+vostep})
VON outn 0 PWL(0 {vcmo} 558n {vcmo} 559n {vcmo-vostep})
* inputs: +vstep on INP and -vstep on INN until 358 ns (cycle 4's P2), then
* the opposite; through 1 kOhm each
VINP inps 0 PWL(0 {vcm+vstep} 358n {vcm+vstep} 359n {vcm-vstep})
VINN inns 0 PWL(0 {vcm-vstep} 358n {vcm-vstep} 359n {vcm+vstep})
RINP inps inp 1k
RINN inns inn 1k
XDUT vdd 0 inp inn xp xn outp outn vcmi vcmo p1 p1b p1e p2 p2e p3 p3b rsti rstib share
* rshunt: at t = 0 every phase is low, so T, B and M hold only capacitors
* and the operating point needs ngspice's transient fallback without a path
* to ground; 1 TOhm from each node (as in the whole-IP benches) moves 0.3 aC
* a cycle from a node at 0.3 V, 1e-5 of the charges read here
.options rshunt=1e12
.tran 0.05n 760n
* charge into each summing node over one whole cycle (from the middle of P2
* to the middle of P2 of the next), the third cycle at the first level and
* the seventh at the second: i(VXP) is the current from xp into the source,
* i.e. the charge that the network delivers to XP
.meas tran qp1 INTEG i(VXP) from=258n to=358n
.meas tran qp2 INTEG i(VXP) from=658n to=758n
.meas tran qn1 INTEG i(VXN) from=258n to=358n
.meas tran qn2 INTEG i(VXN) from=658n to=758n
* i(VXP) flows from xp through the source to ground: the charge that the
* network pushes into XP. With Q = -Ceff*(Vin - VCMI), INP falling by
* 2*vstep raises Q by Ceff*2*vstep, and INN rising by 2*vstep lowers it;
* a network that delivered the wrong sign prints a negative Ceff
.meas tran ceff_p_ff param='(qp2 - qp1)/(2*vstep)*1e15'
.meas tran ceff_n_ff param='(qn1 - qn2)/(2*vstep)*1e15'
.meas tran qp3 INTEG i(VXP) from=458n to=558n
.meas tran qp4 INTEG i(VXP) from=558n to=658n
.meas tran qn3 INTEG i(VXN) from=458n to=558n
.meas tran qn4 INTEG i(VXN) from=558n to=658n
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
