* cmfb_ratio: the share of an output common-mode error that the cmfb cell
* keeps from one cycle to the next, for the model bench (model/run.py)
*
* In the steady state the sense capacitors Cc (OUT to VCMFB) hold VCMO -
* VBN; each cycle the refresh capacitors Cr, charged to VCMO - VBN in the
* refresh phase, are joined in parallel with Cc, so a common-mode error
* shrinks to Cc/(Cc+Cr) of itself a cycle (the cmfb cell's header). The
* deck reads both capacitances from the cell itself: both outputs driven
* together by 1 V of AC at 1 MHz, VCMO, VBN and VCMFB held at their levels,
* the current into VCMFB's source is jw times the capacitance from the
* outputs to VCMFB: 2 Cc with the refresh phase on and the join phase off,
* 2 (Cc + Cr) with the join phase on. Prints c_sense_ff and c_joined_ff
* (fF, both sides); the bench takes cm_keep = c_sense/c_joined (2/3 by the
* cell's design: Cc 200 fF, Cr 100 fF a side).
VDD vdd 0 {vdd}
VOUT out 0 dc 0.64 ac 1
VCMO vcmo 0 0.64
VBN vbn 0 0.3
VCF vcmfb 0 0.3
VPR pr 0 {vdd}
VPRB prb 0 0
VPJ pj 0 0
VPJB pjb 0 {vdd}
XCMF vdd 0 out out vcmo vbn vcmfb pr prb pj pjb cmfb
.csparam vddc={vdd}
.control
* refresh phase on, join off: the outputs see Cc alone
ac lin 1 1meg 1meg
let cs = 1e15*abs(i(vcf))/(2*pi*1e6)
echo "c_sense_ff = $&cs"
* join phase on, refresh off: Cc and Cr in parallel
alter vpr dc = 0
alter vprb dc = vddc
alter vpj dc = vddc
alter vpjb dc = 0
ac lin 1 1meg 1meg
let cj = 1e15*abs(i(vcf))/(2*pi*1e6)
echo "c_joined_ff = $&cj"
.endc
.end
