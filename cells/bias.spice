* bias: Baudrel bias and reference levels (hand-written)
*
* Every current here is a copy of the 10 uA that the bench forces from VDD
* into IREF, so the cell has no self-biased loop: with IREF flowing, each
* branch has one operating point. The VBN servo carries a start-up path of
* its own (below) that speeds its first settling and is off in steady state.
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
*   VBN   OTA fixed sink halves: from a quarter-scale replica of one OTA
*         side (tail, input device, sink, cascodes; the booster at full
*         density) whose sink gate is servoed until the replica's fold node
*         balances; the OTA then needs VCMFB = VBN with its output common
*         mode at VCMO. Buffered by a source follower, 1 pF decoupling.
*   VCMO  output common-mode target, 0.64 V at tt (0.55-0.74 V over
*         process, supply and temperature): the Vgs of an NMOS diode in
*         moderate inversion (4/1 um at 5 uA, the gm input device's
*         density) plus I*R to VSS (0.29 V at tt). Its level falls with
*         temperature (-0.3 mV/K at ss, 1.08 V), as the OTA's output window
*         does, and follows the NMOS process, as the fold node does. Two
*         ends bound it. High end: the OTA's PMOS load and cascode need
*         about 0.2 V below VDD at -40 C and 0.25 V at 85 C, above VCMO +
*         0.125 V. Low end: the regulated NMOS cascode needs about 0.2 V at
*         ss and -40 C above the fold node (the booster's Vgs, 0.29-0.38 V
*         at -40 C, falling 0.5 mV/K), below VCMO - 0.125 V; with less the
*         output common mode sags at the swing ends. At the twelve corners
*         of process (tt, ss, ff), supply (1.08, 1.32 V) and temperature
*         (-40, 85 C) the high end leaves 0.27 V at ss, 1.08 V, 85 C and
*         0.235 V at ss, 1.08 V, -40 C, the least at each temperature (the
*         OTA's DC gain at the swing ends 77 and 83 dB there, 77-96 dB over
*         the twelve), and the low end 0.22 V at ss, 1.08 V, -40 C and
*         0.175 V at ff, 1.08 V, -40 C, the least (scratch DC runs of bias
*         and OTA, design notes 56). The gm cell's tails need less: with
*         its gates 50 mV below VCMO, Gm at zero drive moves under 0.7% and
*         at the swing ends under 1.5% at the twelve corners (scratch DC
*         sweeps of the gm cell with this bias cell).
*   VCMI  0.35 V: 2.3 uA * 152 kOhm (rppd) reference, copied to the pin by
*         a flipped voltage follower that sinks and a follower that sources
*         (1.5 / 1.1 / 1.9 kOhm at low frequency at tt / slow / fast), 20 pF
*         MIM decoupling. Levels (startup bench, last reading): 0.349 /
*         0.351 / 0.340 V at tt / slow / fast, 0.292 V at ss devices with
*         bcs passives. A lower level scales with XIRR's length (about
*         265 um for 0.32 V at slow; VBN then moves by 0.1-0.15 mV).
* Budget: 45 uA including IREF; this cut draws 40.6 uA at tt, 38.2 at
*   slow and 42.4 at fast (IREF included; DC operating point of this cell
*   alone): the quarter replica saves 3.75 uA against a half one, VCMI's
*   follower at twice the current costs 2.3 uA.
* Target: every output within 1 mV of its final value 0.2 us after VDD
*   reaches 90% of its value (VDD ramp of 1 us). Not met: bias_settle_us
*   0.356 / 0.556 / 0.656 us at tt / slow / fast (`signoff sim
*   signoff/baudrel.toml startup`, share extracted, runs of this cell) and
*   0.956 us at ss devices with bcs passives (`signoff sim
*   runs/crossings.toml startup --corner ss_bcs`, share's schematic).
*   VCMI sets it at every one of them: the outputs' common mode, still
*   settling after the ramp, reaches VCMI through Cint and the reset
*   switches (design notes 51). VBN: 0.26 / 0.26 / 0.36 / 0.66 us. VCMO,
*   VBN and RY carry MIM decoupling against the cmfb
*   switches; VCMI carries 20 pF (the plan asks for at least 2 pF).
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

* ---- VBN: quarter-scale replica of one OTA side ----
* A quarter of one side at the OTA's current densities (a half-scale replica
* in the first cuts; the quarter saves 3.75 uA of the budget and gives the
* same VBN within 9 uV at tt, slow and fast, operating point of this cell
* alone). Tail quarter (2.5 uA, one 40/2 um array on VBP) into an input
* device quarter (24/1 um, two 12-um fingers) whose gate sits on VCMI, the
* X level
XRT1 RCS VBP VDD VDD sg13_lv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XRI RF VCMI RCS VDD sg13_lv_pmos w=24u l=1u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
* one sink finger (the OTA has two 12/6 um devices of two 6-um fingers a
* side), gate VBN
XRS RF VBNR VSS VSS sg13_lv_nmos w=6u l=6u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* booster copy at full current density, so RF sits at the OTA's fold level
XRBA RB RF VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRBC RG VBNC RB VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRBL RG VBP VDD VDD sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* output branch quarter (1.25 uA): PMOS load and cascode, NMOS cascode
XRPL RA VBP VDD VDD sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XRPC RY VBPC RA VDD sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XRNC RY RG RF VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* RY integrates the replica's current error (it rises while the sink is too
* weak); a follower takes it down by one Vgs to the sink gate VBNR. The
* integrating MIM sits behind an rppd strip, which puts a zero under the
* loop's crossover. Without it the servo peaked: |VBN| for a current into
* RY 1.6-1.7 times its low-frequency value near 3.6 MHz at tt, slow and
* fast (scratch AC runs of this cell alone), and it rang after the supply
* ramp for 3-4 cycles. The crossover is gm(sink)/C: 1 pF on this quarter
* replica gives the crossover of the half replica with 2 pF, the servo of
* design notes 34 that left the limit cycle at ss devices with bcs
* passives (startup there runs with no limit cycle with this cut); the
* strip (40 kOhm, RC = 40 ns) holds the peak to 1.00-1.03 at tt, slow,
* fast and ss_bcs. A longer strip put a pole-zero pair near 1 MHz whose
* slow tail (tau = RC: 80 ns with 80 kOhm, 160 ns with 2 pF) held VBN out
* of its 1 mV band until 0.46 us (80 kOhm) and 1.06 us (80 kOhm and 2 pF)
* after VDD reached 90% at slow (design notes 51)
XRF VDD RY VBNR VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRFS VBNR IREF VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRYZ RY RYC VSS rppd w=0.5u l=77u
XCY RYC VSS cap_cmim w=25.8u l=25.8u
* its bottom plate is on VSS, so the plate parasitic (10%) is shorted
XCYB VSS VSS cparasitic c=100f
* start-up path: the servo alone slews RY (0.66-0.80 V) at its load current,
* 1.25 V/us, and at slow the replica's tail comes up only as VDD passes
* 0.9 V, so VBN lagged the ramp and the outputs' common mode stood up to
* 210-280 mV above VCMO. While the sink is too weak the fold node RF rises above VBNR;
* the diode XCL2 (RF to VBNR) then lifts the sink gate until the sink takes
* the tail current, and XM1, its 4:1 copy, feeds that clamp current through
* the PMOS mirror XM2/XM3 into the integrating MIM, so RY's charge grows with
* the error and stops with it. In steady state RF sits at or below VBNR
* (by 0.004-0.063 V over corners) and every device of the path is off; its
* leakage moves VBN by under 0.11 mV (operating point of this cell alone,
* +0.106 mV at fast). No static current
XCL2 RF RF VBNR VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM1 PD RF VBNR VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2 PD PD VDD VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3 RYC PD VDD VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* VBN output = VBNR through a short rppd strip, with 1 pF MIM decoupling
* against the cmfb switches' kicks, bottom plate on VSS
XRO VBNR VBN VSS rppd w=0.5u l=1u
XNCD VBN VSS cap_cmim w=25.8u l=25.8u
XNCB VSS VSS cparasitic c=100f

* ---- VCMO ----
* 5 uA from VBP into the diode XMG (4/1 um, the gm device's density, 10 uA
* per 8 um), its source on MS, and from MS to VSS an rppd strip of 220
* squares, 57 kOhm at 260 Ohm/sq: 0.29 V at 5 uA, which sets VCMO at ss,
* 1.08 V, -40 C (0.720 V) between its two ends (the header); the strip's
* +-10% passive corners move VCMO by about 29 mV
XMS1 VCMO VBP VDD VDD sg13_lv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMS2 VCMO VBP VDD VDD sg13_lv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMG VCMO VCMO MS VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMR MS VSS VSS rppd w=0.5u l=110u
* decoupling: 1 pF MIM (25.8 um square) holds VCMO against the cmfb
* switches' kicks; VCMO's source is 72 / 74 / 68 kOhm at low frequency at
* tt / slow / fast (the diode's 1/gm and the strip; scratch AC runs of this
* cell alone), about 70 ns with 1 pF. Bottom plate on VSS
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
* reference: 2.3 uA (two 4/1 um fingers) through XIR (10/1 um, two fingers;
* XF1 is a replica at twice its size) into 152 kOhm of rppd (VR = 0.35 V at
* tt), VG = VR + Vgs
XIS VG QD VDD VDD sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XIR VG VG VR VSS sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XIRR VR VSS VSS rppd w=0.5u l=293u
* flipped voltage follower at twice the reference's current: XF1 (4.6 uA
* from XFB, four fingers) holds VCMI at VR; XF2, long (two 1/6 um fingers)
* so that its Vgs keeps XF1's drain 0.17-0.19 V above VCMI at tt, slow and
* fast, 0.25 V at ss devices with bcs passives (1/4 um left 0.14 V at fast
* in the first cut), sinks the 4.6 uA, XIF's
* current and what the switches push in. XF1 is 20.8 um, 4% over twice the
* replica XIR, because the weak diode XFK takes a share of XFB's current:
* VCMI stays within 0.7 mV of the first cut's level (0.348 / 0.350 /
* 0.338 V at tt / slow / fast, operating point of this cell alone). While
* RSTI holds the summing nodes on VCMI, the outputs' common mode reaches
* VCMI through Cint (8.2 pF) and the reset switches, so VCMI's source
* resistance sets how far the outputs' settling moves it: 1.5 / 1.1 /
* 1.9 kOhm at low frequency at tt / slow / fast here (3.0 / 2.3 / 3.7 kOhm
* with 2.3 uA and 6 pF; scratch AC runs of this cell alone)
XFB FD QD VDD VDD sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XF1 FD VG VCMI VSS sg13_lv_nmos w=20.8u l=1u ng=4 as=5.512p ad=3.952p ps=33.32u pd=22.32u
XF2 VCMI FD VSS VSS sg13_lv_nmos w=2u l=6u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
* the source side: a plain follower at a quarter of XF1's density (2.5/1
* um, about 0.8 uA), whose current rises steeply when the switches pull
* VCMI down
XIF VDD VG VCMI VSS sg13_lv_nmos w=2.5u l=1u as=0.85p ad=0.85p ps=5.68u pd=5.68u
* FD's MIM, 0.1 pF (8.2 um square): with 6 pF on VCMI the first cut rang
* without one (a peak of the source impedance near 14 MHz) and took 0.25 pF;
* against 20 pF, 0.25 pF put a peak of 3.1-3.5 kOhm at 3.5-4.5 MHz and
* 0.1 pF one of 2.8-3.0 kOhm at 4.5-5 MHz, with the impedance at 1-3 MHz,
* where the outputs' settling moves VCMI, 5-32% lower (scratch AC runs of
* this cell alone, slow and fast). Bottom plate on VSS
XCF FD VSS cap_cmim w=8.2u l=8.2u
XCFB VSS VSS cparasitic c=10f
* a weak diode (0.15/20 um, 0.12-0.21 uA) gives FD a DC path of its own:
* without it ngspice found no operating point of the whole IP at the slow
* corner (gmin and source stepping failed, "trouble with node iref"), and
* with 0.15/40 um still none for the held-P1 point of ota_ac after its
* transient; 0.15/20 and 0.15/10 um pass there. It lowers the loop's gain:
* in the first cut (2.3 uA, 6 pF) VCMI came within 1 mV 0.46 us after VDD
* reached 90% at tt (0.06 us without it, 0.66 us with 0.15/10 um)
XFK FD FD VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* decoupling: 20 pF MIM (115.5 um square), bottom plate on VSS. The plan
* asks for at least 2 pF. The P1 kick (Cs's bottom plates as the top plates
* take the input) is not recovered by the time P1E falls, and what is left
* then depends on whether RSTI holds the summing nodes (8.2 pF of Cint
* behind the reset switches) on VCMI: with 2 or 4 pF it changed by 2-7 mV
* when the reset released them. With 6 pF the reading at the first P1E
* fall after RSTI falls stood +1.5 / +4.2 / +1.3 mV off VCMI's final value
* at tt / slow / fast (+3.3 at ss devices with bcs passives), which set
* bias_settle_us at every corner; with 20 pF +0.35 / +0.42 / +0.29 mV
* (+0.49) (startup bench; design notes 51)
XICD VCMI VSS cap_cmim w=115.5u l=115.5u
XICB VSS VSS cparasitic c=2p
.ends bias
