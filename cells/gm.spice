* gm: Baudrel output transconductor (hand-written)
*
* Degenerated NMOS differential pair. The integrator output OUTP/OUTN drives
* the gates; the drains IOUTP/IOUTN sink the correction current from the
* receiver input (about 0.6 V, compliance 0.4-0.9 V). One tail sink a side,
* with the rppd degeneration resistor R between the two sources, so that at
* zero differential input no current flows in R and each side carries its
* tail current:
*     Gm = d(I(IOUTP) - I(IOUTN)) / d(V(OUTP) - V(OUTN)) = 2 / (R + 2/gm)
* Target 40 uA/V; gm of one input device at 10 uA is about 160 uS (2/gm about
* 12.5 kOhm at tt, moderate inversion with body effect), so R is about 36 kOhm
* and carries three quarters of 1/Gm: Gm follows rppd more than the devices.
* Linear range: 2 x 10 uA tails against a full-scale 250 mV / 50 kOhm = 5 uA.
* Sign: OUTP above OUTN makes more current flow into IOUTP than into IOUTN.
*
* Ports: VDD VSS OUTP OUTN VBG IOUTP IOUTN
*   VBG: bias gate voltage at which an sg13_lv_nmos w=4u l=2u carries 10 uA.
* Budget: 2 x 10 uA, supplied by the receiver input through IOUTP/IOUTN.
* Junctions as the kit's layout rule: one finger as=ad=W*0.34um,
* ps=pd=2(W+0.34um); two fingers with the drain in the middle as=W*0.34um,
* ps=2W+1.36um, ad=W*0.19um, pd=W+0.76um.
.subckt gm VDD VSS OUTP OUTN VBG IOUTP IOUTN
* input pair: 8/1 um in two fingers: gm about 160 uS at 10 uA; L = 1 um for
* matching (offset here is divided by the integrator gain, so it is not
* critical) and output resistance at the 0.6 V receiver node
XM1 IOUTP OUTP SP VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XM2 IOUTN OUTN SN VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* degeneration: rppd 0.5 um wide, 136 squares = 35.4 kOhm at 260 Ohm/sq
* (plus the contact heads); l tuned in the gm bench so Gm = 40 uA/V at tt
XR1 SP SN VSS rppd w=0.5u l=68u
* tails: the VBG unit device, 10 uA each; L = 2 um for output resistance, so
* the tail current does not follow the source swing
XM3 SP VBG VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM4 SN VBG VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* estimated wire loads: sources and resistor ends 10 fF, drains to the pins 20 fF
XC1 SP VSS cparasitic c=10f
XC2 SN VSS cparasitic c=10f
XC3 IOUTP VSS cparasitic c=20f
XC4 IOUTN VSS cparasitic c=20f
.ends gm
