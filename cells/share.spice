* share: Baudrel charge-sharing switch network and capacitor array (hand-written)
*
* The technique of this IP (Korkmaz and Dundar, "A Solution to Low Power
* Switched Capacitor Integrator Design with Reduced Effective Input
* Capacitance", sections III-V, equations (3)-(8)): per side, the sampling
* capacitor Cs takes the input in P1, shares its charge with the reset
* capacitor Cshr in P2, and only the charge left on Cs goes to the
* integrating capacitor Cint in P3. The effective input capacitance is
*     Ceff = k*Cs,  k = Cs/(Cs+Cshr) = 0.25,  Ceff = 50 fF,
* so the integrator moves a = Ceff/Cint = 0.0125 of the input per cycle and
*     f_u = a*fs/(2*pi) = 19.9 kHz at fs = 10 MHz (one cycle per CLK period),
* with Cint = 4 pF a side where a conventional integrator with the same Cs
* would need 16 pF (this cut uses 41 units, 4.1 pF: see Cint below). The
* OTA's offset is referred to the input times 1/k = 4.
*
* Sharing goes through the bottom plate B of Cs, whose charge the early
* phase P1E fixed (design review R2). Cshr's top plate is M, its bottom
* plate sits on VCMI. The top plates T_P and T_N of the two sides' Cs are
* joined to each other outside P1 (design review E1): T keeps the sampled
* input common mode and moves only differentially, so no common-mode step
* of the top plates reaches the outputs and summing nodes through the
* wiring (the cut before switched T to VCMI in P2 and P3: T stepped by
* VCMI - Vicm, -0.25 V at 0.6 V, at each P1 and P2 edge, and the output
* common mode 1 ns before P1 stayed 4.1 / 3.0 / 5.5 mV below VCMO at tt /
* slow / fast). A hold capacitor Ch of 200 fF a side from T to VSS gives
* X's common mode a pull (design review G1): joined plates alone would
* float as a pair, and only B's stray and Cs in series with T's stray
* (about 35 fF a side) would carry X's common-mode error into each P1's
* reset of B; with Ch, Cs in series with Ch and its stray carries about
* 115 fF, tau = 4.5 pF / 115 fF, about 40 cycles.
*
*   phase  switches (per side, P shown)
*   P1     T <- INP (input gate, opens last); B <- VCMI (P1E, opens first);
*          M <- VCMI (Cshr reset)
*   P2     B <-> M (P2E, opens first); T_P <-> T_N (PJ, from after P1 ends
*          through P3)
*   P3     B <-> XP (P3E, opens first: the transfer); T_P <-> T_N until
*          after P3E has opened and before P1 closes the input gate, so
*          that the join's channel charge never reaches X (design review
*          G2); clkgen makes PJ so
*   RSTI   XP, XN <- VCMI and OUTP <-> OUTN: zero differential state. Cs and
*          Cshr need no reset switch of their own: every P1 resets Cshr and
*          resamples Cs, and RSTI ends just before a P1 starts.
*
* After P2, B - VCMI = -k*(Vin - Vicm) = -k*Vid/2 on each side (P shown)
* with no common-mode part: the join sets T to the pair's mean, the
* sampled Vicm. P3 delivers it to X. B, reset to VCMI in every P1, pulls
* X's common mode to VCMI whatever Vicm is (design review E4), through the
* 115 fF above. Only the P1 input gate and the join see mid-rail levels
* (0.3-0.9 V); every other switch works near VCMI and is a single NMOS,
* except the output short at VCMO (a transmission gate).
*
* Ports: VDD VSS INP INN XP XN OUTP OUTN VCMI VCMO P1 P1B P1E P2E P3E
*        P3EB PJ PJB RSTI RSTIB
*   VCMO: not used by this cut (kept for the plan's port list, which the
*   drawn block and the other configurations share). P3EB drives the
*   dummies on X. clkgen's P2 and P3 (late phases) are not used here: the
*   cmfb takes P3.
* Capacitors: cap_cmim from one 100 fF unit (8.16 x 8.16 um, 1.5 fF/um^2):
*   Cs 2 units, Cshr 6 units, Ch 2 units, Cint 41 units a side (102 in all).
* Parasitics: none here. This netlist serves LVS against the drawn share,
*   whose extraction brings the plates' and wires' capacitance. The
*   schematic configuration simulates cells/share_loaded.spice, which
*   cells/gen_share_loaded.py makes from this file and a typed table of the
*   estimated loads (the MIM bottom plate, 2 fF a unit, which cap_cmim leaves
*   out, and the wires) (design review D4).
* Static current: none.
* Junctions as the kit's layout rule: one finger as=ad=W*0.34um,
* ps=pd=2(W+0.34um).

* one 100 fF unit capacitor (VSS: its bottom plate's parasitic in the
* loaded netlist)
.subckt share_unit TOP BOT VSS
XC TOP BOT cap_cmim w=8.16u l=8.16u
.ends share_unit

* ten units in parallel: a tenth of one side's Cint (400 fF)
.subckt share_unit10 TOP BOT VSS
XU0 TOP BOT VSS share_unit
XU1 TOP BOT VSS share_unit
XU2 TOP BOT VSS share_unit
XU3 TOP BOT VSS share_unit
XU4 TOP BOT VSS share_unit
XU5 TOP BOT VSS share_unit
XU6 TOP BOT VSS share_unit
XU7 TOP BOT VSS share_unit
XU8 TOP BOT VSS share_unit
XU9 TOP BOT VSS share_unit
.ends share_unit10

* the P1 input gate, a cell of its own so that its bench (switch_r) can
* drive it alone
.subckt share_ingate T IN P1 P1B VDD VSS
* P1 input gate, the only switch that sees 0.3-0.9 V. Sized at the slow corner
* (ss, 1.08 V, -40 C), design review R4: with L = 0.13 um the gate has a dead
* band near 0.55 V (37 kOhm there); L = 0.5 um lowers both thresholds (the
* kit's long-channel Vt) and keeps the gate under about 5 kOhm over 0.3-0.9 V
* at slow, so Cs settles in P1 (tau about 1 ns with the 1 kOhm source, P1 is
* over 40 ns). Its channel charge does not reach the integrator: B is already
* open when it opens (bottom-plate sampling).
XSIN T P1 IN VSS sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XSIP T P1B IN VDD sg13_lv_pmos w=9u l=0.5u as=3.06p ad=3.06p ps=18.68u pd=18.68u
.ends share_ingate

.subckt share_join TP TN PJ PJB VDD VSS
* the top-plate join T_P <-> T_N on PJ (from after P1 through P3): a
* transmission gate, since T sits at the input's common mode, 0.45-0.75 V.
* Sized as the input gate (share_ingate, design review R4): L = 0.5 um for
* the kit's lower long-channel thresholds, 3/0.5 um NMOS and 9/0.5 um PMOS
* in all, under about 5 kOhm over 0.3-0.9 V at slow (the plan allows 10
* kOhm), so that T's differential settles within P2, before P2E opens
* (scratch run of share's charge bench at slow, drawn share: 213 mV apart
* as the join closes, 0.1 mV 11 ns later). Its channel charge (about 15-23
* fC at slow) is common to both sides: it moves T and B as the join closes
* and returns as it opens, with B-X already open (PJ falls after P3E).
* Each device is two halves in parallel, one each side of the centre line
* in the drawn share, so that T_P's and T_N's wiring is a mirror image.
* A cell of its own so that its bench (switch_r) can drive it alone
XTJN1 TP PJ TN VSS sg13_lv_nmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XTJN2 TP PJ TN VSS sg13_lv_nmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XTJP1 TP PJB TN VDD sg13_lv_pmos w=4.5u l=0.5u as=1.53p ad=1.53p ps=9.68u pd=9.68u
XTJP2 TP PJB TN VDD sg13_lv_pmos w=4.5u l=0.5u as=1.53p ad=1.53p ps=9.68u pd=9.68u
.ends share_join

* one side of the network: input IN, Cs top plate T, summing node X, output OUT
.subckt share_side VDD VSS IN T X OUT VCMI P1 P1B P1E P2E P3E P3EB RSTI
* P1 input gate (share_ingate, above): T <- IN while P1
XSI T IN P1 P1B VDD VSS share_ingate
* B <- VCMI in P1 on the early phase: opens first and fixes B's charge. Near
* 0.35 V a minimum NMOS is under 5 kOhm at slow; small for low injection.
XSB B P1E VCMI VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Cshr reset, M <- VCMI in P1
XSM M P1 VCMI VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* the join B <-> M in P2, on the early phase so that it opens before P2 ends
XSJ B P2E M VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* B <-> X in P3 on the early phase P3E: it opens first, before the top-plate
* join. Minimum length keeps its channel charge (part of which lands on X)
* near 1 fC
XSX B P3E X VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* dummy on X, half of XSX, source and drain on X, gate on P3EB: as P3E
* opens it takes back the half of XSX's channel charge that lands on X.
* Without it that charge (common to both sides) moved X and, through Cint,
* both outputs: the output common mode dropped 2-3 mV as P3 opened and was
* still 2.3 mV low 1 ns before P1 (design review C3; scratch runs with
* ideal phases, tt)
XSXD X P3EB X VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* reset: X <- VCMI while RSTI
XSR X RSTI VCMI VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Cs = 2 units: top plate T (joined outside P1), bottom plate B (shared)
XCS0 T B VSS share_unit
XCS1 T B VSS share_unit
* Ch = 2 units: the hold capacitor, T to VSS (bottom plate on VSS), the
* pull on X's common mode (design review G1; header)
XCT0 T VSS VSS share_unit
XCT1 T VSS VSS share_unit
* Cshr = 6 units: top plate M, bottom plate on VCMI; k = 2/(2+6) = 0.25
XCH0 M VCMI VSS share_unit
XCH1 M VCMI VSS share_unit
XCH2 M VCMI VSS share_unit
XCH3 M VCMI VSS share_unit
XCH4 M VCMI VSS share_unit
XCH5 M VCMI VSS share_unit
* Cint = 41 units, top plate on X, bottom plate (and its parasitic) on the
* OTA-driven output. With 40 units (a = k*Cs/Cint = 0.0125 nominal) the
* whole IP gave 20.76 kHz at tt (offset bench, no mismatch): the parasitics
* of B and M (about 9 and 8 fF) and the input gate's charge raise the shared
* charge by about 4%. The 41st unit brings f_u back to about 20.2 kHz.
XCI0 X OUT VSS share_unit10
XCI1 X OUT VSS share_unit10
XCI2 X OUT VSS share_unit10
XCI3 X OUT VSS share_unit10
XCI4 X OUT VSS share_unit
.ends share_side

.subckt share VDD VSS INP INN XP XN OUTP OUTN VCMI VCMO P1 P1B P1E P2E P3E P3EB PJ PJB RSTI RSTIB
XP VDD VSS INP TP XP OUTP VCMI P1 P1B P1E P2E P3E P3EB RSTI share_side
XN VDD VSS INN TN XN OUTN VCMI P1 P1B P1E P2E P3E P3EB RSTI share_side
XTJ TP TN PJ PJB VDD VSS share_join
* output short while RSTI: a transmission gate at VCMO (0.55-0.74 V), where a lone
* NMOS would have little overdrive; the PMOS as two halves (the drawn
* share's centre row is a mirror image)
XSON OUTP RSTI OUTN VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSOP1 OUTP RSTIB OUTN VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSOP2 OUTP RSTIB OUTN VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends share
