* step: per-cycle output step against the output level (design review R6)
*
* The whole IP from reset (RSTI ends near cycle 14). The differential input,
* changed at 80 ns into a cycle (in P3, away from the sampling edge):
*   cycles 14-21 +20 mV, 22-29 -20 mV           at the 0 mV output level
*   cycles 30-96 -300 mV                         output to about -250 mV
*   cycles 97-104 +20 mV, 105-112 -20 mV         at -250 mV
*   cycles 113-246 +300 mV                       output to about +250 mV
*   cycles 247-254 +20 mV, 255-262 -20 mV        at +250 mV
* 0.0125 x 300 mV = 3.75 mV a cycle, so 67 cycles move the output 250 mV.
* The measure (measure.post step) prints dev_pct, each polarity's step at
* -250 and +250 mV against the mid-scale differenced step, and leak_mv.
.include $ROOT/cells/baudrel.spice
.include $ROOT/bench/fixture.sp
.param vdd0={vdd} tvdd=1n trst=300n tc=100n tf=80n
* rshunt: 1 TOhm from every node to ground; without it ngspice finds no
* operating point at the slow corner (design notes). From X at 0.3 V it
* leaks 0.03 aC a cycle, 1e-4 of the charge that 20 mV moves.
.options reltol=1e-4 method=gear rshunt=1e12
VD vd 0 PWL(0 0.02
+ {22*tc+tf} 0.02 {22*tc+tf+1n} -0.02
+ {30*tc+tf} -0.02 {30*tc+tf+1n} -0.3
+ {97*tc+tf} -0.3 {97*tc+tf+1n} 0.02
+ {105*tc+tf} 0.02 {105*tc+tf+1n} -0.02
+ {113*tc+tf} -0.02 {113*tc+tf+1n} 0.3
+ {247*tc+tf} 0.3 {247*tc+tf+1n} 0.02
+ {255*tc+tf} 0.02 {255*tc+tf+1n} -0.02)
.control
save v(xdut.p1) v(xdut.rsti) v(xdut.outp) v(xdut.outn) v(inp) v(inn)
tran 1n 26.36u
let p1 = v(xdut.p1)
let rsti = v(xdut.rsti)
let outp = v(xdut.outp)
let outn = v(xdut.outn)
let inp = v(inp)
let inn = v(inn)
set wr_singlescale
set wr_vecnames
wrdata tran.txt p1 rsti outp outn inp inn
.endc
.end
