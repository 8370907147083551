* step: per-cycle output step against the output level (design review R6)
*
* The whole IP from reset (RST_N released at 100 ns; RSTI ends near cycle
* 12). The differential input, changed at 80 ns into a cycle (in P3, away
* from the sampling edge):
*   cycles 12-19 +20 mV, 20-27 -20 mV            at the 0 mV output level
*   cycles 28-67 -500 mV                          output to about -250 mV
*   cycles 68-75 +20 mV, 76-83 -20 mV             at -250 mV
*   cycles 84-163 +500 mV                         output to about +250 mV
*   cycles 164-171 +20 mV, 172-179 -20 mV         at +250 mV
* 0.0125 x 500 mV = 6.25 mV a cycle, so 40 cycles move the output 250 mV
* (design review C5: the ramps of +-0.3 V took 67 and 134 cycles). The
* measure (measure.post step) prints dev_pct, each polarity's step at -250
* and +250 mV against the mid-scale differenced step, and leak_mv.
.include $ROOT/cells/baudrel.spice
.include $ROOT/bench/fixture.sp
.param vdd0={vdd} tvdd=1n trst=100n tc=100n tf=80n
* rshunt: 1 TOhm from every node to ground; without it ngspice finds no
* operating point at the slow corner (design notes). From X at 0.3 V it
* leaks 0.03 aC a cycle, 1e-4 of the charge that 20 mV moves.
* vntol=1e-4 (ngspice's default 1 uV): with 1, 10 or 30 uV Newton's iterate
* at the IREF pin, a node that an ideal current source feeds, kept moving
* by more than its tolerance (1e-4 x 0.4 V + vntol) at some clock edges,
* and the time step collapsed there (design notes 37); with 100 uV every
* run made went through, and the figures compared moved by under 0.1%.
.options reltol=1e-4 method=gear rshunt=1e12 vntol=1e-4
VD vd 0 PWL(0 0.02
+ {20*tc+tf} 0.02 {20*tc+tf+1n} -0.02
+ {28*tc+tf} -0.02 {28*tc+tf+1n} -0.5
+ {68*tc+tf} -0.5 {68*tc+tf+1n} 0.02
+ {76*tc+tf} 0.02 {76*tc+tf+1n} -0.02
+ {84*tc+tf} -0.02 {84*tc+tf+1n} 0.5
+ {164*tc+tf} 0.5 {164*tc+tf+1n} 0.02
+ {172*tc+tf} 0.02 {172*tc+tf+1n} -0.02)
.control
save v(xdut.p1) v(xdut.rsti) v(xdut.outp) v(xdut.outn) v(inp) v(inn)
tran 1n 18.06u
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
