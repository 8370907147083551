* a made-up deck of the stop count's tests: one transient to 2 us
VDD vdd 0 1.08
R1 vdd 0 1k
.control
save v(vdd)
tran 1n 2u
let p1 = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata tran.txt p1
.endc
.end
