* bias: Baudrel bias and reference levels (hand-written)
*
* Every current here is a copy of the 10 uA that the bench forces from VDD
* into IREF, so the cell has no self-biased loop and no start-up circuit:
* with IREF flowing, each branch has one operating point.
*
*   IREF -> NMOS diode 4/2 um = VBG (the gm cell's tail unit)
*   VBG  -> NMOS sink -> PMOS diode = VBP (OTA PMOS unit: 10/2 um finger at
*           0.625 uA)
*   VBP  -> PMOS sources feed VBPC, VBNC, the VBN replica, VCMO and VCMI
*
* Ports: VDD VSS IREF VBP VBPC VBNC VBN VBG VCMI VCMO
*   IREF  10 uA into the pin from the bench (an NMOS diode sinks it).
*   VBG   gate at which an sg13_lv_nmos 4/2 um carries 10 uA (the IREF diode
*         itself, drain = gate, 0.34-0.45 V over corners); gm cell tails.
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
*   VCMI  0.35 V: 2.5 uA * 140 kOhm (rppd) reference, copied to the pin by
*         an NMOS source follower (replica at equal current density, 5 uA,
*         under 15 kOhm), 2 pF MIM decoupling.
* Budget: 45 uA including IREF; this cut draws about 44 uA at tt (IREF
*   included), more at the fast corner.
* Target: every output within 1 mV of its final value 0.2 us after VDD
*   reaches 90% of its value (VDD ramp of 1 us). VCMO, VBN and RY carry MIM
*   decoupling against the cmfb switches; VCMI carries the 2 pF the plan
*   asks for.
* Junctions as the kit's layout rule: one finger as=ad=W*0.34um,
*   ps=pd=2(W+0.34um); two fingers with the drain in the middle
*   as=W*0.34um ps=2W+1.36um ad=W*0.19um pd=W+0.76um (W total); four fingers
*   of width Wf (sources outside) as=1.06um*Wf ps=6Wf+2.12um ad=0.76um*Wf
*   pd=4Wf+1.52um, the kit's own formula.

.subckt bias VDD VSS IREF VBP VBPC VBNC VBN VBG VCMI VCMO
* ---- reference: IREF diode = VBG ----
* the gm cell's tail unit, 4/2 um at 10 uA, so VBG copies it exactly
XREF IREF VBG VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* gate link: a short rppd strip (about 0.5 kOhm) carries no DC current, so
* VBG = IREF; it separates the pin from the gate net for the layout
XRL IREF VBG VSS rppd w=0.5u l=1u

* ---- VBP: PMOS diode, 8 fingers of 10/2 um at 5 uA ----
* sink: two 4/2 um devices in series on VBG, about 5 uA (a 4/4 um device)
XNP1 VBP VBG NP VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNP2 NP VBG VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPD1 VBP VBP VDD VDD sg13_lv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XPD2 VBP VBP VDD VDD sg13_lv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* ---- VBPC: PMOS diode, narrow, about 1.25 uA ----
XPC1 VBPC VBPC VDD VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNC1 VBPC VBG VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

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
* 1 pF MIM (10 units) sets the servo's dominant pole
XRF VDD RY VBNR VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRFS VBNR VBG VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCY RY VSS cap_cmim w=25.8u l=25.8u
* its bottom plate is on VSS, so the plate parasitic (10%) is shorted
XCYB VSS VSS cparasitic c=100f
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
XMW VDD VBG MW VSS sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMK MW VBG VSS VSS sg13_lv_nmos w=3u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* decoupling: 1 pF MIM (25.8 um square) holds VCMO against the cmfb
* switches' kicks (1/gm of the replica is about 10 kOhm: 10 ns), bottom
* plate on VSS
XMCD VCMO VSS cap_cmim w=25.8u l=25.8u
XMCB VSS VSS cparasitic c=100f

* ---- VCMI ----
* reference: 2.5 uA from VBP through a follower replica (10/1 um, two
* fingers) into 140 kOhm of rppd: VR = 0.35 V
XIS VG VBP VDD VDD sg13_lv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XIR VG VG VR VSS sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XIRR VR VSS VSS rppd w=0.5u l=245u
* output follower: twice the replica at twice its current (5 uA), so VCMI =
* VR; weak inversion for gm (1/gm about 8 kOhm)
XIF VDD VG VCMI VSS sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XIK1 VCMI VBG IK VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XIK2 IK VBG VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* decoupling: 2 pF MIM (36.5 um square), bottom plate on VSS
XICD VCMI VSS cap_cmim w=36.5u l=36.5u
XICB VSS VSS cparasitic c=200f
.ends bias
