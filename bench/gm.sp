* gm: the output transconductor alone, with its bias and the receiver
*
* The gm cell biased by the bias cell (10 uA reference), its gates driven
* at the bias cell's VCMO, the common mode at which the cmfb holds the
* OTA's outputs (0.64 V at tt), through 1 MOhm each (the order of the OTA's
* output resistance), the differential drive swept over +-300 mV in 5 mV
* steps, each IOUT pin into 500 Ohm to the receiver node {vrx} (0.6 V; the
* pins' range is 0.4-0.9 V: --at vrx=0.4,0.9 sweeps it). The measure
* (measure.post gm) prints gm_ua_v, the slope of I(IOUTP)-I(IOUTN) at zero
* drive, and the slopes at +-250 mV.
VDD vdd 0 {vdd}
VREFS vrs 0 {vdd}
* the 10 uA reference, as in every bench (bench/iref.sp)
.include $ROOT/bench/iref.sp
* receiver node (default: the level of every CI run)
.param vrx=0.6
XB vdd 0 iref vbp vbpc vbnc vbn vcmi vcmo bias
VDIF dif 0 0
EOP ops 0 vol='v(vcmo)+v(dif)/2'
EON ons 0 vol='v(vcmo)-v(dif)/2'
ROP ops outp 1meg
RON ons outn 1meg
XG vdd 0 outp outn iref ioutp ioutn gm
VRXP rxp 0 {vrx}
RRXP rxp ioutp 500
VRXN rxn 0 {vrx}
RRXN rxn ioutn 500
.control
dc VDIF -0.3 0.3 0.005
let ioutp = -i(vrxp)
let ioutn = -i(vrxn)
set wr_singlescale
set wr_vecnames
wrdata dc.txt ioutp ioutn
.endc
.end
