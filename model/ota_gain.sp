* ota_gain: the OTA's DC differential gain A at five output levels, for the
* model bench (model/run.py)
*
* The OTA with its bias cell and its gm load (the receiver on IOUT), no
* clock: in the integrator the OTA's outputs carry only capacitors (Cint,
* the cmfb's capacitors) and gm's gates, so its DC gain is that of the OTA
* alone. The summing nodes sit at {xcm} (0.29 V, the level that the ugf
* bench reads at tt, slow and fast: 0.290 / 0.291 / 0.279 V), their
* difference set by a servo that holds the differential output at the
* level of the source VTGT: v(XP) - v(XN) = v(OUTP) - v(OUTN) - v(tgt),
* through 1 GH into 1 F, so that the servo closes the loop at DC and is
* open at 1 Hz (its corner is 5 uHz). The output common mode is held at
* VCMO by a second servo on VCMFB, which stands in for the cmfb cell (a
* switched-capacitor circuit, open at DC): VCMFB = VBN + (output common
* mode - VCMO); VCMFB up pulls both outputs down (the ota cell's header).
* At each level the operating point, then AC at 1 Hz with 1 V at the
* differential input: A = |V(OUTP) - V(OUTN)| there (the OTA's dominant
* pole, its output resistance against the few hundred fF of its outputs
* alone, lay at 13.2 kHz at tt and +250 mV in a scratch sweep of this deck,
* whose gain at 1 Hz and at 10 Hz agreed to 2e-6). Prints, for each level
* L of -250, -125, 0, 125 and 250 mV: vod_L_mv (the held level, mV) and
* a_L (A, V/V); and vcmo_v, the bias cell's VCMO at the corner.
.param xcm=0.29
VDD vdd 0 {vdd}
VREFS vrs 0 {vdd}
IREF vrs iref 10u
XB vdd 0 iref vbp vbpc vbnc vbn vcmi vcmo bias
XOTA vdd 0 xp xn outp outn vcmfb vbp vbpc vbnc vbn ota
XG vdd 0 outp outn iref ioutp ioutn gm
VRXP rxp 0 0.6
RRXP rxp ioutp 500
VRXN rxn 0 0.6
RRXN rxn ioutn 500
* the differential servo and the AC drive: XP - XN = v(vdx)
VTGT tgt 0 0
BSD sd 0 v = v(outp) - v(outn) - v(tgt)
LSD sd vdn 1e9
CSD vdn 0 1
VAC vdx vdn dc 0 ac 1
EXP xp 0 vol='xcm + v(vdx)/2'
EXN xn 0 vol='xcm - v(vdx)/2'
* the common-mode servo in place of the cmfb
BCM vcmfb 0 v = v(vbn) + (v(outp) + v(outn))/2 - v(vcmo)
.control
* output at -250 mV
alter vtgt dc = -0.25
op
let vod = 1e3*(v(outp) - v(outn))
echo "vod_m250_mv = $&vod"
ac lin 1 1 1
let g = abs(v(outp) - v(outn))
echo "a_m250 = $&g"
* output at -125 mV
alter vtgt dc = -0.125
op
let vod = 1e3*(v(outp) - v(outn))
echo "vod_m125_mv = $&vod"
ac lin 1 1 1
let g = abs(v(outp) - v(outn))
echo "a_m125 = $&g"
* output at +0 mV
alter vtgt dc = 0.0
op
let vod = 1e3*(v(outp) - v(outn))
echo "vod_0_mv = $&vod"
ac lin 1 1 1
let g = abs(v(outp) - v(outn))
echo "a_0 = $&g"
* output at +125 mV
alter vtgt dc = 0.125
op
let vod = 1e3*(v(outp) - v(outn))
echo "vod_p125_mv = $&vod"
ac lin 1 1 1
let g = abs(v(outp) - v(outn))
echo "a_p125 = $&g"
* output at +250 mV
alter vtgt dc = 0.25
op
let vod = 1e3*(v(outp) - v(outn))
echo "vod_p250_mv = $&vod"
ac lin 1 1 1
let g = abs(v(outp) - v(outn))
echo "a_p250 = $&g"
op
let vcm = v(vcmo)
echo "vcmo_v = $&vcm"
.endc
.end
