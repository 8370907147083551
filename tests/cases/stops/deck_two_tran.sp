* a made-up deck of the stop count's tests: two transients, whose record
* cannot be told apart
VDD vdd 0 1.08
R1 vdd 0 1k
.control
tran 1n 2u
tran 1n 2u 0 0.5n
wrdata tran.txt v(vdd)
.endc
.end
