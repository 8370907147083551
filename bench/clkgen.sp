* clkgen: the clock generator alone with its port loads (the clkgen record)
*
* The phase generator and reset sequencer (cells/clkgen.spice) alone, from
* an ideal supply, with the loads that the top puts on its ports as ideal
* capacitors (P1/P1B 100 fF, P1E 60 fF, P2 10 fF, P2E 60 fF, P3/P3B 60 fF,
* P3E 60 fF, P3EB 40 fF, PJ 60 fF, PJB 100 fF, RSTI/RSTIB 40 fF). CLK at
* 10 MHz, 50% duty, from a source through 50 Ohm with 1 ns edges (its
* rising edges at 5-6 ns + k x 100 ns); RST_N from a source with 1 ns
* edges, low from 0 to 330 ns and again from 2030 to 2150 ns, so that
* both a release from power-on and a re-reset in operation are read.
* 3.5 us, 35 cycles. The measure (measure.clkgen) reads tran.txt and
* prints the phase order, times, widths, gaps, leads, skews, edges, the
* reset figures and the average supply current; see its docstring.
* rshunt: 1 TOhm from every node to ground, as every bench; gear with
* reltol 1e-4 (the configuration's options); the time step at most 0.1 ns,
* so that the 10/90% crossings of the 0.3 ns edges are interpolated over
* several points.
.param trst1=330n trst1e=2030n trst2e=2150n
VDD vdd 0 {vdd}
VCLK clks 0 PULSE(0 {vdd} 5n 1n 1n 49n 100n)
RCLK clks clk 50
VRST rst_n 0 PWL(0 0 {trst1} 0 {trst1+1n} {vdd} {trst1e} {vdd} {trst1e+1n} 0 {trst2e} 0 {trst2e+1n} {vdd})
XDUT vdd 0 clk rst_n p1 p1b p1e p2 p2e p3 p3b p3e p3eb pj pjb rsti rstib clkgen
CP1 p1 0 100f
CP1B p1b 0 100f
CP1E p1e 0 60f
CP2 p2 0 10f
CP2E p2e 0 60f
CP3 p3 0 60f
CP3B p3b 0 60f
CP3E p3e 0 60f
CP3EB p3eb 0 40f
CPJ pj 0 60f
CPJB pjb 0 100f
CRSTI rsti 0 40f
CRSTIB rstib 0 40f
.options method=gear rshunt=1e12
.control
save v(vdd) v(clk) v(rst_n) v(p1) v(p1b) v(p1e) v(p2) v(p2e) v(p3) v(p3b) v(p3e) v(p3eb) v(pj) v(pjb) v(rsti) v(rstib) v(xdut.rel) i(vdd)
tran 1n 3.5u 0 0.1n
let vdd = v(vdd)
let clk = v(clk)
let rst_n = v(rst_n)
let p1 = v(p1)
let p1b = v(p1b)
let p1e = v(p1e)
let p2 = v(p2)
let p2e = v(p2e)
let p3 = v(p3)
let p3b = v(p3b)
let p3e = v(p3e)
let p3eb = v(p3eb)
let pj = v(pj)
let pjb = v(pjb)
let rsti = v(rsti)
let rstib = v(rstib)
let rel = v(xdut.rel)
let ivdd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata tran.txt vdd clk rst_n p1 p1b p1e p2 p2e p3 p3b p3e p3eb pj pjb rsti rstib rel ivdd
.endc
.end
