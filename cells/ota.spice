* ota: Baudrel integrator amplifier (hand-written)
*
* Fully differential PMOS-input folded cascode. The PMOS cascode loads are
* plain; the NMOS cascodes are regulated (gain-boosted) by a one-device
* booster each, itself cascoded, so that the NMOS side is far above the PMOS
* side and the DC gain is set by gm(input) * Rout(PMOS cascode load).
*
*   tail 20 uA -> input pair, 10 uA each -> fold nodes FP/FN
*   sink 15 uA a side (half on VBN, half on VCMFB) -> 5 uA per output
*   branch through the regulated NMOS cascode, PMOS cascode load from VDD
*
* Polarity: OUTP is on the XP device's branch (XP -> FP -> OUTP), so
*   OUTP - OUTN = -A * (XP - XN); the integrator's Cint goes from XP to OUTP.
* Levels: X (input) common mode at VCMI (0.32-0.39 V); output common mode
*   VCMO = 0.64 V at tt (0.55-0.74 V over process, supply and temperature:
*   the bias cell), each output +-125 mV. Fold nodes 0.23-0.38 V (the
*   booster's Vgs).
*
* Ports: VDD VSS XP XN OUTP OUTN VCMFB VBP VBPC VBNC VBN
*   VBP   gate of every PMOS current source (tail, loads, booster loads):
*         the bias cell's PMOS diode at 16 um of W (L = 2 um) per uA, in
*         10-um fingers.
*   VBPC  gate of the PMOS cascodes: sets the load devices' Vsd to about
*         0.11-0.16 V (-40 to 85 C), the least that keeps them saturated in
*         weak inversion.
*   VBNC  gate of the booster cascodes: about Vgs + 0.2 V.
*   VBN   gate of the fixed half of each NMOS sink (7.5 uA each).
*   VCMFB gate of the other half of each sink, from the cmfb cell. Nominal
*         value VBN (the bias cell's replica makes the two equal when the
*         output common mode is at VCMO); sense: VCMFB up pulls both outputs
*         down.
* Budget: 35 uA at tt. By design 20 uA tail + 2 x 5 uA output branches +
*   2 x 1.25 uA boosters = 32.5 uA; the mirrors' Vds differences make it
*   about 34 uA at tt.
* Offset (scratch, OTA alone at tt with the kit's mismatch models, 30
*   samples, sigma at the OTA input): first cut 1.27 mV, of which the sinks
*   0.98, the input pair 0.53, the PMOS loads 0.12, the NMOS cascodes and
*   boosters 0.13, the tail 0; the integrator multiplies it by about 1/k = 4
*   at its input. This cut: input 96 um^2, 0.35 mV; sinks 72 um^2, 0.36 mV.
* Junctions as the kit's layout rule: one finger as=ad=W*0.34um,
*   ps=pd=2(W+0.34um); two fingers with the drain in the middle
*   as=W*0.34um ps=2W+1.36um ad=W*0.19um pd=W+0.76um (W total); four fingers
*   of width Wf (sources outside) as=1.06um*Wf ps=6Wf+2.12um ad=0.76um*Wf
*   pd=4Wf+1.52um, the kit's own formula; eight fingers (sources outside)
*   as=1.82um*Wf ps=10Wf+3.64um ad=1.52um*Wf pd=8Wf+3.04um.

* one half: input device, sink, regulated NMOS cascode, PMOS cascode load
.subckt ota_half VDD VSS X CS OUT VCMFB VBP VBPC VBNC VBN
* input device: 96 x 1 um in eight 12-um fingers, 96 um^2 for matching
* (design review C2: 0.35 mV sigma at the OTA input against 0.53 mV for
* 48/1 um, OTA alone, DC, kit mismatch libraries); weak inversion at 10 uA
* for gm, which also speeds the P3 settling. The price is P1 phase margin at
* the fast corner (the fold node's capacitance): 63.7 deg in ota_ac at fast
* (CI run of the second landing) against 62.5 for the first cut. Fingers stay under
* the kit model's 16 um width, above which the PMOS current density collapses
XIN F X CS VDD sg13_lv_pmos w=96u l=1u ng=8 as=21.84p ad=18.24p ps=123.64u pd=99.04u
* sink: two 12/6 um devices, 7.5 uA each, each in two 6-um fingers with the
* drain in the middle (half the drain junction on the fold node). They set
* the OTA's offset (design review C2): the 8/2 um first cut gave 0.98 mV
* sigma at the OTA input of the whole OTA's 1.27 mV; 12/6 um (4.5 times the
* area, W/L = 2 for a lower gm/I, Vdsat about 0.2 V under the fold node's
* 0.23-0.38 V over corners) gives 0.36 mV; 8/4 um gave 0.54 mV
XSB F VBN VSS VSS sg13_lv_nmos w=12u l=6u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XSC F VCMFB VSS VSS sg13_lv_nmos w=12u l=6u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
* NMOS cascode, 5 uA: 8/1 um, weak inversion (Vdsat about 0.12 V) so the
* output can go down to F + 0.15 V; its gm (about 110 uS) over the fold
* node's 0.1 pF is the second pole, near 3 x the loop's unity gain in P1
XNC OUT G F VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* booster: common-source device on F (1.25 uA, 2/2 um: its Vgs, 0.28-0.43 V
* over corners, is the fold node's level), cascoded by a 2/1 um device on
* VBNC, loaded by a 1.25 uA PMOS source on VBP (two load fingers)
XBA B F VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBC G VBNC B VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBL G VBP VDD VDD sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* PMOS load, 5 uA: two 40/2 um arrays (10-um fingers), deep weak inversion
* so that Vsd = 0.12 V saturates it; cascode two 40/1 um arrays on VBPC.
* Its Rout sets the DC gain. Load and cascode need about 0.25 V below VDD
* at 85 C; the high swing end, VCMO + 0.125 V, leaves them least at ss,
* 1.08 V, 85 C: 0.27 V (Vsd 0.15 V on the load, 0.12 V on the cascode),
* where the gain is 77 dB, the least of the twelve corners of process,
* supply and temperature (scratch DC runs of bias and OTA, design notes 56)
XPL1 A VBP VDD VDD sg13_lv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XPL2 A VBP VDD VDD sg13_lv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XPC1 OUT VBPC A VDD sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XPC2 OUT VBPC A VDD sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* estimated wire loads: fold node 5 fF, booster output 3 fF, load node 5 fF
XWF F VSS cparasitic c=5f
XWG G VSS cparasitic c=3f
XWA A VSS cparasitic c=5f
.ends ota_half

.subckt ota VDD VSS XP XN OUTP OUTN VCMFB VBP VBPC VBNC VBN
* tail, 20 uA: eight 40/2 um PMOS sources on VBP (the load's unit, four
* 10-um fingers each)
XT0 CS VBP VDD VDD sg13_lv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XT1 CS VBP VDD VDD sg13_lv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XT2 CS VBP VDD VDD sg13_lv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XT3 CS VBP VDD VDD sg13_lv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XT4 CS VBP VDD VDD sg13_lv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XT5 CS VBP VDD VDD sg13_lv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XT6 CS VBP VDD VDD sg13_lv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XT7 CS VBP VDD VDD sg13_lv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* XP's branch drives OUTP (inverting): OUTP - OUTN = -A (XP - XN)
XHP VDD VSS XP CS OUTP VCMFB VBP VBPC VBNC VBN ota_half
XHN VDD VSS XN CS OUTN VCMFB VBP VBPC VBNC VBN ota_half
* estimated wire load: common source 10 fF (the tail array's route)
XWCS CS VSS cparasitic c=10f
.ends ota
