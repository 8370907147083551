* bias: Baudrel bias and reference levels (hand-written)
*
* Every current here is a copy of the 10 uA that the bench forces from VDD
* into IREF, so the cell has no self-biased loop and no start-up circuit:
* with IREF flowing, each branch has one operating point.
*
*   IREF -> NMOS diode 4/2 um: the pin is VBG (the gm cell's tail unit)
*   VBG  -> NMOS sink -> PMOS diode = VBP (OTA PMOS unit: 10/2 um finger at
*           0.625 uA)
*   VBP  -> PMOS sources feed VBPC, VBNC, the VBN replica, VCMO and VCMI
*
* Ports: VDD VSS IREF VBP VBPC VBNC VBN VCMI VCMO
*   IREF  10 uA into the pin from the bench, into the reference diode (an
*         sg13_lv_nmos 4/2 um, drain = gate): the pin is also the gate line
*         VBG of the plan, 0.34-0.45 V over corners, at which a 4/2 um
*         device carries 10 uA; the gm cell's tails take it from the top.
*         The plan gives VBG a port of its own; a link between the pin and
*         the gate line stalled ngspice (design notes 37), so there is none.
*   VBP   OTA PMOS current sources: 10/2 um finger at 0.625 uA.
*   VBPC  OTA PMOS cascodes: a PMOS diode whose Vsg is the cascode's Vsg plus
*         about 0.13 V, the load devices' Vsd.
*   VBNC  OTA booster cascodes: NMOS diode, about Vgs + 0.2 V.
*   VBN   OTA fixed sink halves: from a half-scale replica of one OTA side
*         (tail, input device, sink, cascodes; the booster at full density)
*         whose sink gate is servoed until the replica's fold node balances;
*         the OTA then needs VCMFB = VBN with its output common mode at VCMO.
*         Buffered by a source follower, 1 pF decoupling.
*   VCMO  output common-mode target, 0.70 V at tt: the gm input device's Vgs
*         (replica finger 4/1 um at its current density) plus VBG - Vgs of a
*         wide NMOS (an overdrive that follows the tail's Vdsat) plus I*R
*         (0.125 V swing plus margin), so that the gm tails stay saturated
*         at VCMO - 0.125 V at every corner.
*   VCMI  0.35 V: 2.3 uA * 152 kOhm (rppd) reference, copied to the pin by
*         a flipped voltage follower that sinks and a follower that sources
*         (1-1.7 kOhm at low frequency), 6 pF MIM decoupling.
* Budget: 45 uA including IREF; this cut draws 43.4 uA at tt, 40.8 at
*   slow and 45.4 at fast (IREF included; DC operating point of this cell
*   alone), 0.8-1.1 uA less than with the first cut's VCMI follower.
* Target: every output within 1 mV of its final value 0.2 us after VDD
*   reaches 90% of its value (VDD ramp of 1 us). VCMO, VBN and RY carry MIM
*   decoupling against the cmfb switches; VCMI carries 6 pF (the plan asks
*   for at least 2 pF).
* Junctions as the kit's layout rule: one finger as=ad=W*0.34um,
*   ps=pd=2(W+0.34um); two fingers with the drain in the middle
*   as=W*0.34um ps=2W+1.36um ad=W*0.19um pd=W+0.76um (W total); four fingers
*   of width Wf (sources outside) as=1.06um*Wf ps=6Wf+2.12um ad=0.76um*Wf
*   pd=4Wf+1.52um, the kit's own formula.

.subckt bias VDD VSS IREF VBP VBPC VBNC VBN VCMI VCMO
* ---- reference: the IREF pin is the diode's node, VBG ----
* the gm cell's tail unit, 4/2 um at 10 uA, so the gate line copies it
* exactly. No link between the pin and the gate line: an rppd strip there
* (with or without the 10 uA through it) stopped ngspice with "time step too
* small at node iref" in one whole-IP run after another (design notes 28,
* 32, 37)
XREF IREF IREF VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* decoupling, 1.5 pF MIM in two plates (25.8 and 18.3 um square), bottom
* plates on VSS: a capacitance of the node's own against the pin's current
* step and the gates' kicks, so that the node is never held by a junction
XGCD IREF VSS cap_cmim w=25.8u l=25.8u
XGCB VSS VSS cparasitic c=100f
XICP IREF VSS cap_cmim w=18.3u l=18.3u
XICPB VSS VSS cparasitic c=50f

* ---- VBP: PMOS diode, 8 fingers of 10/2 um at 5 uA ----
* sink: two 4/2 um devices in series on VBG, about 5 uA (a 4/4 um device)
XNP1 VBP IREF NP VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNP2 NP IREF VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPD1 VBP VBP VDD VDD sg13_lv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XPD2 VBP VBP VDD VDD sg13_lv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* ---- VBPC: PMOS diode, narrow, about 1.25 uA ----
XPC1 VBPC VBPC VDD VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNC1 VBPC IREF VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- VBNC: NMOS diode fed by 1.25 uA from VBP ----
XPN1 VBNC VBP VDD VDD sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XNN1 VBNC VBNC VSS VSS sg13_lv_nmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- VBN: half-scale replica of one OTA side ----
* tail half (5 uA, two 40/2 um arrays on VBP) into an input device half
* (48/1 um, four 12-um fingers) whose gate sits on VCMI, near the X level
XRT1 RCS VBP VDD VDD sg13_lv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XRT2 RCS VBP VDD VDD sg13_lv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XRI RF VCMI RCS VDD sg13_lv_pmos w=48u l=1u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u
* one sink device (the OTA has two per side, 12/6 um in two fingers), gate VBN
XRS RF VBNR VSS VSS sg13_lv_nmos w=12u l=6u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
* booster copy at full current density, so RF sits at the OTA's fold level
XRBA RB RF VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRBC RG VBNC RB VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRBL RG VBP VDD VDD sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* output branch half (2.5 uA): PMOS load and cascode, NMOS cascode
XRPL RA VBP VDD VDD sg13_lv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XRPC RY VBPC RA VDD sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XRNC RY RG RF VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* RY integrates the replica's current error (it rises while the sink is too
* weak); a follower takes it down by one Vgs to the sink gate VBNR. RY's
* 2 pF MIM (36.5 um square) sets the servo's dominant pole. With 1 pF, at
* ss devices with bcs passives (a crossing run outside CI), the whole IP
* fell into a common-mode limit cycle after the supply ramp, the servo
* slewing between its rails; 2 pF settles it (design notes 34). The
* ota_ac failures once laid on 2 pF were ngspice stopping at the IREF pin
* (design notes 36, 37)
XRF VDD RY VBNR VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRFS VBNR IREF VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCY RY VSS cap_cmim w=36.5u l=36.5u
* its bottom plate is on VSS, so the plate parasitic (10%) is shorted
XCYB VSS VSS cparasitic c=200f
* VBN output = VBNR through a short rppd strip, with 1 pF MIM decoupling
* against the cmfb switches' kicks, bottom plate on VSS
XRO VBNR VBN VSS rppd w=0.5u l=1u
XNCD VBN VSS cap_cmim w=25.8u l=25.8u
XNCB VSS VSS cparasitic c=100f

* ---- VCMO ----
* 5 uA from VBP into the gm replica (one 4/1 um finger of the gm device at
* its density, 10 uA per 8 um), source on RS; rppd to RW; RW = VBG - Vgs of
* a wide NMOS follower (weak inversion), sunk by 7.5 uA
XMS1 VCMO VBP VDD VDD sg13_lv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMS2 VCMO VBP VDD VDD sg13_lv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMG VCMO VCMO MS VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMR MS MW VSS rppd w=0.5u l=48u
XMW VDD IREF MW VSS sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMK MW IREF VSS VSS sg13_lv_nmos w=3u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* decoupling: 1 pF MIM (25.8 um square) holds VCMO against the cmfb
* switches' kicks (1/gm of the replica is about 10 kOhm: 10 ns), bottom
* plate on VSS
XMCD VCMO VSS cap_cmim w=25.8u l=25.8u
XMCB VSS VSS cparasitic c=100f

* ---- VCMI ----
* The switches of share dump about 60 fC a side into VCMI as P1 starts
* (Cs charged from the input with its bottom plate on VCMI), take some back
* in P2 and P3, and draw about 1.2 uA on average: VCMI needs a buffer that
* sinks as well as it sources (design review C4). A flipped voltage
* follower does: XF1 (gate VG, source VCMI) senses VCMI; when the switches
* push VCMI up, XF1 lets its drain FD rise and the shunt XF2 sinks; when
* they pull it down, XF1 pulls FD down and the plain follower XIF sources.
* Its supply current comes from a local mirror on VBG, whose small gates
* follow the VDD ramp within a few ns (a copy of VBP, with the OTA's
* picofarads on it, lagged the ramp by about 1 mV at 0.15 us after VDD
* reached 90% and the reference moved ten times that).
* local mirror: 1.15 uA from VBG (1/5 um against the 4/2 um IREF diode at
* 10 uA) into a PMOS diode of one 4/1 um finger; 4/1 um fingers, short and
* small, for a gate node of about 40 fF
XIQ QD IREF VSS VSS sg13_lv_nmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIQP QD QD VDD VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* reference: 2.3 uA (two 4/1 um fingers) through a replica of XF1 (10/1 um,
* two fingers) into 152 kOhm of rppd (VR = 0.35 V at tt), VG = VR + Vgs
XIS VG QD VDD VDD sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XIR VG VG VR VSS sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XIRR VR VSS VSS rppd w=0.5u l=293u
* flipped voltage follower: XF1 at the replica's current (2.3 uA from XFB)
* holds VCMI at VR; XF2, long (1/6 um) so that its Vgs keeps XF1's drain
* 0.18-0.20 V above VCMI at every corner (1/4 um left 0.14 V at fast), sinks
* the 2.3 uA, XIF's current and what the switches push in. Low-frequency
* source resistance a few kOhm (scratch AC runs of this cell)
XFB FD QD VDD VDD sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XF1 FD VG VCMI VSS sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XF2 VCMI FD VSS VSS sg13_lv_nmos w=1u l=6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* the source side: a plain follower at a quarter of XF1's density (2.5/1
* um, about 0.8 uA), whose current rises steeply when the switches pull
* VCMI down
XIF VDD VG VCMI VSS sg13_lv_nmos w=2.5u l=1u as=0.85p ad=0.85p ps=5.68u pd=5.68u
* FD's 0.25 pF MIM (12.9 um square) sets the loop's dominant pole: without
* it the loop rings against VCMI's capacitance (a peak of the source
* impedance near 14 MHz), with 0.5 pF it recovers too slowly after the
* supply ramp. Bottom plate on VSS
XCF FD VSS cap_cmim w=12.9u l=12.9u
XCFB VSS VSS cparasitic c=25f
* a weak diode (0.15/20 um, 0.12-0.21 uA) gives FD a DC path of its own:
* without it ngspice found no operating point of the whole IP at the slow
* corner (gmin and source stepping failed, "trouble with node iref"), and
* with 0.15/40 um still none for the held-P1 point of ota_ac after its
* transient; 0.15/20 and 0.15/10 um pass there. It lowers the loop's gain:
* VCMI comes within 1 mV 0.46 us after VDD reaches 90% at tt (0.06 us
* without it, 0.66 us with 0.15/10 um)
XFK FD FD VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* decoupling: 6 pF MIM (63.2 um square), bottom plate on VSS. The plan asks
* for at least 2 pF; with 2 or 4 pF the part of each cycle's kick left at
* P1E's opening changed by 2-7 mV when the reset released the summing
* nodes (the charge per cycle changes there), with 6 pF by less than 1 mV
XICD VCMI VSS cap_cmim w=63.2u l=63.2u
XICB VSS VSS cparasitic c=600f
.ends bias
