* held: the integrator with its clock stopped in one phase, for the OTA's
* loop benches (ota_ac, noise); design review R7
*
* The six blocks as the top connects them, with two changes that the
* benches need:
* - at each OTA output a Middlebrook injection point: a series voltage
*   source VIP/VIN (driver side oap/oan, load side xip/xin), a shunt current
*   source IIP/IIN into the load side, and an ammeter VLP/VLN on to the
*   load (share's Cint, cmfb and gm); all are 0 at DC;
* - a 0 V source VNS in series with the OTA's XP input: the noise bench's
*   input-referred source.
* Clock: 40 cycles of the 10 MHz CLK (PULSE with a count), then CLK stays
*   low (P3 held), or high when the step source VCLKS rises at 4.0 us (P1
*   held); VCLKD and VRSTD are 0 during the transient and are set to the
*   held levels for the operating point (a source's DC value is its t=0
*   value).
* Holds: each node that only capacitors hold in a held phase gets its
*   settled transient voltage through a bench resistor, open (1e16 Ohm)
*   during the transient and 10 GOhm for the operating point and AC: X
*   relative to its output (a DC copy of Cint's charge), VCMFB relative to
*   the output common mode (100 GOhm to each output, a copy of the sense
*   capacitors' charge). Poles: 10 GOhm with 4 pF is 4 Hz, 50 GOhm with
*   0.4 pF 8 Hz, both below 10 Hz. The resistors are noiseless.
*   Not held: the Cshr top plates (share's internal M) in P3, which only
*   Cshr and an open switch touch, outside every loop.
VDD vdd 0 {vdd}
VREFS vrs 0 {vdd}
IREF vrs iref 10u
VCLKP clkp 0 PULSE(0 {vdd} 5n 1n 1n 49n 100n 40)
VCLKS clks clkp PWL(0 0 4.0u 0 4.001u {vdd})
VCLKD clkd clks 0
RCLK clkd clk 50
VRST rsts 0 PWL(0 0 300n 0 301n {vdd})
VRSTD rstd rsts 0
RRST rstd rst_n 1k
VICM inp 0 0.6
VICN inn 0 0.6
VRXP rxp 0 0.6
RRXP rxp ioutp 500
VRXN rxn 0 0.6
RRXN rxn ioutn 500
XBIAS vdd 0 iref vbp vbpc vbnc vbn vbg vcmi vcmo bias
XCLK vdd 0 clk rst_n p1 p1b p1e p1eb p2 p2b p2e p2eb p3 p3b rsti rstib clkgen
XSHR vdd 0 inp inn xp xn outp outn vcmi vcmo p1 p1b p1e p1eb p2 p2b p2e p2eb p3 p3b rsti rstib share
VNS xp xpo dc 0 ac 0
XOTA vdd 0 xpo xn oap oan vcmfb vbp vbpc vbnc vbn ota
VIP oap xip dc 0 ac 0
VIN oan xin dc 0 ac 0 180
IIP 0 xip dc 0 ac 0
IIN 0 xin dc 0 ac 0 180
VLP xip outp 0
VLN xin outn 0
XCMF vdd 0 outp outn vcmo vbn vcmfb p1 p1b p3 p3b cmfb
XGM vdd 0 outp outn vbg ioutp ioutn gm
* holds (values set by the deck after the transient)
RHXP xp hxp 1e16 noisy=0
VHXP hxp outp 0
RHXN xn hxn 1e16 noisy=0
VHXN hxn outn 0
RHCP vcmfb hcp 1e16 noisy=0
VHCP hcp outp 0
RHCN vcmfb hcn 1e16 noisy=0
VHCN hcn outn 0
* clkgen's state for the held operating point (design review R7): with the
* clock stopped each flop is a latch with two states, and ngspice's source
* stepping, which the operating point of this circuit needs, starts from
* zero and drops any .nodeset. So the master and slave nodes of each flop
* get a 10 kOhm resistor to the level that they hold in the released state
* (RSTI low: synchroniser and done flops at 1, counter flops at 0), open
* during the transient. In that state each resistor carries no current;
* in the other state it fights a minimum keeper and loses it. The op check
* compares RSTI and the outputs with the settled transient.
RSSAM xclk.xsa.m vdd 1e16
RSSAS xclk.xsa.s 0 1e16
RSSBM xclk.xsb.m vdd 1e16
RSSBS xclk.xsb.s 0 1e16
RSDFM xclk.xdf.m vdd 1e16
RSDFS xclk.xdf.s 0 1e16
RSB0M xclk.xb0.m 0 1e16
RSB0S xclk.xb0.s vdd 1e16
RSB1M xclk.xb1.m 0 1e16
RSB1S xclk.xb1.s vdd 1e16
RSB2M xclk.xb2.m 0 1e16
RSB2S xclk.xb2.s vdd 1e16
* output pins for the operating point: each OTA output (load side) gets its
* settled transient voltage through 10 kOhm in series with 1 GH, open
* during the transient (1e16 Ohm). Without it the operating point has a
* second solution, with X and the outputs near the rails (the common mode
* of X follows the outputs through its relative hold); with it X, the
* outputs and VCMFB sit at their settled values, and the op check covers
* the OTA's inner nodes, VCMI and RSTI. At 10 Hz the inductor is 63 GOhm,
* so the pins are open for the AC runs.
LPOP outp lpop 1e9
RPOP lpop vpop 1e16 noisy=0
VPOP vpop 0 0
LPON outn lpon 1e9
RPON lpon vpon 1e16 noisy=0
VPON vpon 0 0
