* supply: average current of the whole IP, clock running
*
* From reset (RSTI ends near cycle 11), 0 V differential input, 35 cycles
* in all; the measure (measure.post supply) averages the current drawn from
* VDD, from the reference supply and from the receiver (the gm tails) over
* the last 20 full cycles and prints idd_ua.
.include $ROOT/cells/baudrel.spice
.include $ROOT/bench/fixture.sp
.param vdd0={vdd} tvdd=1n trst=100n
* rshunt: 1 TOhm from every node to ground; without it ngspice finds no
* operating point at the slow corner (design notes). From X at 0.3 V it
* leaks 0.03 aC a cycle, 1e-4 of the charge that 20 mV moves.
* vntol=1e-4 (ngspice's default 1 uV): set while ngspice's time step
* collapsed at clock edges, naming the IREF pin (design notes 37); the
* stops' cause was clkgen's long-channel delay stages, replaced by RC
* stages (design notes 45), and the setting stays: the figures compared
* moved by under 0.1% with it.
.options reltol=1e-4 method=gear rshunt=1e12 vntol=1e-4
VD vd 0 0
.control
save v(xdut.p1) i(vdd) i(vrefs) i(vrxp) i(vrxn)
tran 1n 3.56u
let p1 = v(xdut.p1)
let ivdd = -i(vdd)
let iref = -i(vrefs)
let ioutp = -i(vrxp)
let ioutn = -i(vrxn)
set wr_singlescale
set wr_vecnames
wrdata tran.txt p1 ivdd iref ioutp ioutn
.endc
.end
