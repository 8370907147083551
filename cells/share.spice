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
* phase P1E fixed; the top plate T of Cs is always driven (INP in P1, VCMI
* in P2 and P3), so no node that holds signal charge floats (design review
* R1, R2). Cshr's top plate is M, its bottom plate sits on VCMI.
*
*   phase  switches (per side, P shown)
*   P1     T <- INP (input gate, opens last); B <- VCMI (P1E, opens first);
*          M <- VCMI (Cshr reset)
*   P2     B <-> M (P2E, opens first); T <- VCMI through a switch whose gate
*          is P2 delayed by a weak inverter, so that it closes after the
*          join and B never dips below ground
*   P3     T <- VCMI; B <-> XP (charge to the integrator)
*   RSTI   XP, XN <- VCMI and OUTP <-> OUTN: zero differential state. Cs and
*          Cshr need no reset switch of their own: every P1 resets Cshr and
*          resamples Cs, and RSTI ends just before a P1 starts.
*
* After P2, B - VCMI = -k*(Vin - VCMI); P3 delivers it to X with T on VCMI,
* which also pulls the X common mode to VCMI - k*(Vicm - VCMI) with a time
* constant of Cint/Cs = 20 cycles (R1). Only the P1 input gate sees mid-rail
* signals (0.3-0.9 V); every other switch works near VCMI (0.2-0.45 V) and is
* a single NMOS, except the output short at VCMO (a transmission gate).
*
* Ports: VDD VSS INP INN XP XN OUTP OUTN VCMI VCMO P1 P1B P1E P2 P2E P3
*        P3B RSTI RSTIB
*   VCMO: not used by this cut (kept for the plan's port list, which the
*   drawn block and the other configurations share). P3B drives the dummies
*   on X. The phase complements that no switch here uses (P1EB, P2B, P2EB)
*   are not ports: clkgen no longer makes them (design review C5).
* Capacitors: cap_cmim from one 100 fF unit (8.16 x 8.16 um, 1.5 fF/um^2):
*   Cs 2 units, Cshr 6 units, Cint 41 units a side (98 in all).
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

* one side of the network: input IN, summing node X, output OUT
.subckt share_side VDD VSS IN X OUT VCMI P1 P1B P1E P2E P2D P3 P3B RSTI
* P1 input gate (share_ingate, above): T <- IN while P1
XSI T IN P1 P1B VDD VSS share_ingate
* B <- VCMI in P1 on the early phase: opens first and fixes B's charge. Near
* 0.35 V a minimum NMOS is under 5 kOhm at slow; small for low injection.
XSB B P1E VCMI VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Cshr reset, M <- VCMI in P1
XSM M P1 VCMI VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* the join B <-> M in P2, on the early phase so that it opens before T moves
XSJ B P2E M VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* T <- VCMI in P2 (delayed gate) and in P3: T swings from the input level to
* VCMI, the source side stays near 0.35 V, so one NMOS serves
* 2/0.13 um: T must reach VCMI before P2E opens; at slow with the drawn
* share's wiring, 1 um left T 27 mV high when P2 ended, and P3 moved that
* rest into X undivided by k (design notes 33)
XST2 T P2D VCMI VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XST3 T P3 VCMI VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* B <-> X in P3: the transfer. Minimum length keeps its channel charge (part
* of which lands on X) near 1 fC; the OTA holds X near VCMI - 60 mV
XSX B P3 X VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* dummy on X, half of XSX, source and drain on X, gate on P3B: as P3 opens
* it takes back the half of XSX's channel charge that lands on X. Without
* it that charge (common to both sides) moved X and, through Cint, both
* outputs: the output common mode dropped 2-3 mV as P3 opened and was
* still 2.3 mV low 1 ns before P1 (design review C3; scratch runs with
* ideal phases, tt)
XSXD X P3B X VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* reset: X <- VCMI while RSTI
XSR X RSTI VCMI VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Cs = 2 units: top plate T (driven), bottom plate B (shared)
XCS0 T B VSS share_unit
XCS1 T B VSS share_unit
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

.subckt share VDD VSS INP INN XP XN OUTP OUTN VCMI VCMO P1 P1B P1E P2 P2E P3 P3B RSTI RSTIB
XP VDD VSS INP XP OUTP VCMI P1 P1B P1E P2E P2D P3 P3B RSTI share_side
XN VDD VSS INN XN OUTN VCMI P1 P1B P1E P2E P2D P3 P3B RSTI share_side
* P2D: P2 delayed by about 2 ns at tt (two inverters, the second with a weak
* long pull-up into the four T-switch gates), so T <- VCMI closes after the
* join. Its late fall is harmless: T is on VCMI through P3 as well.
XD1N P2DB P2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XD1P P2DB P2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
* weak pull-up, 0.3/0.5 um: P2D crosses 0.85 V 1.35 / 1.8 / 2.5 ns after
* P2E at fast / tt / slow with the drawn share (after the join, so B stays
* above ground: 0.24 V at its lowest); 0.3/1 um was 2.5 ns later at slow
* and T did not settle in P2 (design notes 33)
XD2N P2D P2DB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XD2P P2D P2DB VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
* output short while RSTI: a transmission gate at VCMO (0.7 V), where a lone
* NMOS would have little overdrive
XSON OUTP RSTI OUTN VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSOP OUTP RSTIB OUTN VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends share
