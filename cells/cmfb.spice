* cmfb: Baudrel switched-capacitor common-mode feedback (hand-written)
*
* Sense capacitors Cc from OUTP and OUTN to VCMFB hold the output common
* mode's offset from VCMFB; refresh capacitors Cr are charged to
* (VCMO - VBN) in the refresh phase PR and joined in parallel with the sense
* capacitors in the join phase PJ (top plate to OUT, bottom plate to
* VCMFB). The top connects PR to P3 and PJ to P1: joined while the
* integrator's summing nodes are isolated (P1), the differential charge
* that Cr brings to the outputs, Cr x Vod/2, moves no charge off Cint;
* joined in P3 it left an unsettled summing-node error on Cs as P3 opened,
* a leak toward mid-scale that failed the step row at slow (design notes). In the steady state the sense
* capacitors hold VCMO - VBN, so
*     (V(OUTP) + V(OUTN))/2 - VCMO = V(VCMFB) - VBN,
* which the OTA drives to zero: its sink halves on VCMFB need VCMFB = VBN
* when the output common mode is at VCMO (the bias cell's replica). A
* common-mode error shrinks by Cc/(Cc+Cr) = 2/3 per cycle.
* Differential signals see Cc in series (no effect on the common mode) and
* Cr only in PJ, where both Cr carry the same charge.
*
* Ports: VDD VSS OUTP OUTN VCMO VBN VCMFB PR PRB PJ PJB
*   OUTP OUTN  OTA outputs (VCMO +- 0.125 V: 0.42-0.87 V over the corners)
*   VCMO VBN   references from the bias cell
*   VCMFB      to the OTA's controlled sink halves (nominal VBN)
*   PR PRB     refresh phase and complement (the top's P3, about 65-100 ns
*              of each 100 ns cycle)
*   PJ PJB     join phase and complement (the top's P1, about 3-51 ns)
* Capacitors: cap_cmim 100 fF units (8.16 um square), Cc 2 units a side,
*   Cr 1 unit a side; bottom plates on the driven side (OUT, VCMO), each
*   with its bottom-plate parasitic of 2 fF per unit to VSS.
* Switches: transmission gates at the VCMO/OUT level (0.42-0.87 V, where a
*   lone NMOS has little overdrive at 1.08 V); single NMOS at VBN/VCMFB
*   (0.22-0.36 V). Minimum length and 0.5 um width: small charge injection
*   onto VCMFB (about 0.1 fC against 0.5 pF), and part of what the PJ
*   switch leaves there taken back by a least-width dummy on PJB.
* Static current: none.
* Junctions as the kit's layout rule: one finger as=ad=W*0.34um,
*   ps=pd=2(W+0.34um).

* one 100 fF unit with its bottom-plate parasitic
.subckt cmfb_unit TOP BOT VSS
XC TOP BOT cap_cmim w=8.16u l=8.16u
XCB BOT VSS cparasitic c=2f
.ends cmfb_unit

* transmission gate at 0.6-0.85 V: NMOS 0.5/0.13, PMOS 1/0.13 um
.subckt cmfb_tg A B EN ENB VDD VSS
XN A EN B VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP A ENB B VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends cmfb_tg

* one side: sense cap, refresh cap and its four switches
.subckt cmfb_side VDD VSS OUT VCMO VBN VCMFB PR PRB PJ PJB
* sense: Cc = 200 fF, top plate on VCMFB, bottom plate on the driven OUT
XCC0 VCMFB OUT VSS cmfb_unit
XCC1 VCMFB OUT VSS cmfb_unit
* refresh: Cr = 100 fF, top plate RB (VBN side), bottom plate RT (VCMO side)
XCR RB RT VSS cmfb_unit
* PR: RT <- VCMO (TG), RB <- VBN (NMOS near 0.3 V)
XS1T RT VCMO PR PRB VDD VSS cmfb_tg
XS1B RB PR VBN VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* PJ: RT <-> OUT (TG), RB <-> VCMFB (NMOS)
XS3T RT OUT PJ PJB VDD VSS cmfb_tg
XS3B RB PJ VCMFB VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* dummy on VCMFB, gate on PJB: takes back part of XS3B's channel charge that
* lands on VCMFB as PJ opens (design review C3). 0.15 um, the kit's least
* width, under half of XS3B: with the top plates joined (design review E1)
* the half-size dummy (0.25 um) took back too much, and the output common
* mode sat below VCMO at the read instant by a charge error on VCMFB
* (startup at fast, share extracted, the bias cell before design notes 51:
* cm_err_mv 1.82 / 0.97 / 0.58 / 0.54 with 0.35 / 0.25 / 0.15 um / no
* dummy; with that bias at tt 0.83 mV with 0.25 um and 0.29 with 0.15;
* scratch copies of the bench's deck). With the bias of design notes 51
* and 0.15 um: 0.07 / 0.79 / 0.60 mV at tt / slow / fast (design notes 52)
XS3D VCMFB PJB VCMFB VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* estimated wire loads: RT, RB 2 fF each
XWT RT VSS cparasitic c=2f
XWB RB VSS cparasitic c=2f
.ends cmfb_side

.subckt cmfb VDD VSS OUTP OUTN VCMO VBN VCMFB PR PRB PJ PJB
XSP VDD VSS OUTP VCMO VBN VCMFB PR PRB PJ PJB cmfb_side
XSN VDD VSS OUTN VCMO VBN VCMFB PR PRB PJ PJB cmfb_side
* estimated wire load: VCMFB route to the OTA's four sink gates, 5 fF
XWV VCMFB VSS cparasitic c=5f
.ends cmfb
