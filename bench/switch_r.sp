* switch_r: on-resistance of the P1 input gate over 0.3-0.9 V (design review R4)
*
* The gate (share_ingate) alone, held on (P1 at the supply, P1B at ground),
* its input swept over 0.2-1.0 V with the other side 1 mV above it:
* R = 1 mV / I. The measure (measure.post switch_r) prints r_max_kohm over
* 0.3-0.9 V. The row that holds it is the project's own (slow corner is the
* case that the review names).
.include $ROOT/cells/share.spice
VDD vdd 0 {vdd}
VIN in 0 0.6
ET t1 0 in 0 1
VD t t1 1m
X1 t in vdd 0 vdd 0 share_ingate
.control
dc VIN 0.2 1.0 0.01
let r = abs(1m / i(vd))
set wr_singlescale
set wr_vecnames
wrdata dc.txt r
.endc
.end
