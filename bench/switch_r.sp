* switch_r: on-resistance of the P1 input gate over 0.3-0.9 V and of the
* top-plate join over 0.45-0.75 V (design review R4, G1)
*
* Each gate alone, held on (P1 or PJ at the supply, P1B or PJB at ground),
* one side swept over 0.2-1.0 V with the other side 1 mV above it:
* R = 1 mV / I. The measure (measure.post switch_r) prints r_max_kohm over
* 0.3-0.9 V (the input gate, which sees the input's whole range) and
* join_r_max_kohm over 0.45-0.75 V (the join, which sees the input's
* common mode). The rows that hold them are the project's own (slow corner
* is the case that the review names).
.include $ROOT/cells/share.spice
VDD vdd 0 {vdd}
VIN in 0 0.6
ET t1 0 in 0 1
VD t t1 1m
X1 t in vdd 0 vdd 0 share_ingate
ETJ tj1 0 in 0 1
VDJ tj tj1 1m
X2 tj in vdd 0 vdd 0 share_join
.control
dc VIN 0.2 1.0 0.01
let r = abs(1m / i(vd))
let rj = abs(1m / i(vdj))
set wr_singlescale
set wr_vecnames
wrdata dc.txt r rj
.endc
.end
