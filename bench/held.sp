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
* Clock: a count of cycles of the 10 MHz CLK (PULSE with a count, set by
*   the deck's control section for each held point), then CLK stays low
*   (P3 held), or high when the step source VCLKS rises after the last
*   cycle (P1 held); VCLKD and VRSTD are 0 during the transient and are set
*   to the held levels for the operating point (a source's DC value is its
*   t=0 value). RST_N is released at 100 ns; RSTI ends about 11 cycles
*   later.
* Input: 0.6 V common mode through 1 kOhm a pin, as in bench/fixture.sp,
*   with the differential drive v(vd) of the source VDIF (0 V here; the
*   control section gives it a large value for a count of cycles to take
*   the output to a swing end, then 0 V, design review C1).
* Pins: each node that only capacitors hold in a held phase (X, VCMFB),
*   and each OTA output, gets its settled transient voltage for the
*   operating point through 10 kOhm in series with an inductor (see the
*   pins below). Held through a plain 10 GOhm resistor instead, X and VCMFB
*   went 90-150 mV off in the operating point: the off switches' leakage
*   into them, which the transient integrates on picofarads to microvolts,
*   is a static current at DC. The inductor is 1 GH for the operating point
*   and AC, so with Cint the pin resonates at 2.5 Hz, below 10 Hz, and at
*   100 Hz it is 0.06% of Cint's admittance.
*   Not pinned: the Cshr top plates (share's internal M) in P3, which only
*   Cshr and an open switch touch, outside every loop; and the joined Cs top
*   plates (share's internal TP, TN) in P3, which rshunt and the open input
*   gate's leakage set in the operating point: their level biases only the
*   devices on T (the closed join, which holds the two plates together, and
*   junctions). Pinned as X is, they stopped the held transient at tt
*   (ngspice: time step too small at 0.567 us, naming node iref, in the
*   reset count; a scratch copy without the two pins ran through): the
*   pin's inductor hangs on a node that swings by the input at every P1
*   edge. Unpinned, ota_ac read 88.1 / 79.0 / 85.5 dB, 78.6 / 78.7 / 76.7
*   deg and 87.6 / 85.6 / 88.3 deg at tt / slow / fast (signoff sim of the
*   joined-plate cells, share extracted).
VDD vdd 0 {vdd}
VREFS vrs 0 {vdd}
* the 10 uA reference, as in every bench (bench/iref.sp)
.include $ROOT/bench/iref.sp
VCLKP clkp 0 PULSE(0 {vdd} 5n 1n 1n 49n 100n 40)
VCLKS clks clkp PWL(0 0 4.0u 0)
VCLKD clkd clks 0
RCLK clkd clk 50
VRST rsts 0 PWL(0 0 100n 0 101n {vdd})
VRSTD rstd rsts 0
RRST rstd rst_n 1k
VCM cm 0 0.6
VDIF vd 0 PWL(0 0 1u 0)
EINP inps cm vd 0 0.5
EINN inns cm vd 0 -0.5
RINP inps inp 1k
RINN inns inn 1k
VRXP rxp 0 0.6
RRXP rxp ioutp 500
VRXN rxn 0 0.6
RRXN rxn ioutn 500
XBIAS vdd 0 iref vbp vbpc vbnc vbn vcmi vcmo bias
XCLK vdd 0 clk rst_n p1 p1b p1e p2 p2e p3 p3b p3e p3eb pj pjb rsti rstib clkgen
XSHR vdd 0 inp inn xp xn outp outn vcmi vcmo p1 p1b p1e p2e p3e p3eb pj pjb rsti rstib share
VNS xp xpo dc 0 ac 0
XOTA vdd 0 xpo xn oap oan vcmfb vbp vbpc vbnc vbn ota
VIP oap xip dc 0 ac 0
VIN oan xin dc 0 ac 0 180
IIP 0 xip dc 0 ac 0
IIN 0 xin dc 0 ac 0 180
VLP xip outp 0
VLN xin outn 0
XCMF vdd 0 outp outn vcmo vbn vcmfb p3 p3b p1 p1b cmfb
XGM vdd 0 outp outn iref ioutp ioutn gm
* clkgen's state for the held operating point (design review R7): with the
* clock stopped each flop is a latch with two states, and ngspice's source
* stepping, which the operating point of this circuit needs, starts from
* zero and drops any .nodeset. So the master and slave nodes of each flop
* get a 10 kOhm resistor to the level that they hold in the released state
* (RSTI low: synchroniser and done flops at 1, counter flops at 0; the flop
* clock is stopped low there, so the masters of the flops on it follow their
* D: the done flop's master at 0, count bit 0's at 1), open during the
* transient. In that state each resistor carries no current;
* in the other state it fights a minimum keeper, or a master's D through a
* minimum TG, and loses. The op check
* compares RSTI and the outputs with the settled transient.
RSSAM xclk.xsa.m vdd 1e16
RSSAS xclk.xsa.s 0 1e16
RSSBM xclk.xsb.m vdd 1e16
RSSBS xclk.xsb.s 0 1e16
RSDFM xclk.xdf.m 0 1e16
RSDFS xclk.xdf.s 0 1e16
RSB0M xclk.xb0.m vdd 1e16
RSB0S xclk.xb0.s vdd 1e16
RSB1M xclk.xb1.m 0 1e16
RSB1S xclk.xb1.s vdd 1e16
RSB2M xclk.xb2.m 0 1e16
RSB2S xclk.xb2.s vdd 1e16
* pins for the operating point (values set by the deck after the
* transient): node -- L -- R -- V. In the transient L = 1 nH and R = 1e16
* Ohm, open (1 GH there breaks ngspice's transient operating point, whose
* ramped sources it turns into large voltages); for the operating point and
* AC L = 1 GH, R = 10 kOhm and V = the settled voltage. In its settled
* state a pin carries no current; the op check covers the OTA's inner
* nodes, VCMI and RSTI, which no pin touches.
LPOP outp lpop 1n
RPOP lpop vpop 1e16 noisy=0
VPOP vpop 0 0
LPON outn lpon 1n
RPON lpon vpon 1e16 noisy=0
VPON vpon 0 0
LPXP xp lpxp 1n
RPXP lpxp vpxp 1e16 noisy=0
VPXP vpxp 0 0
LPXN xn lpxn 1n
RPXN lpxn vpxn 1e16 noisy=0
VPXN vpxn 0 0
LPCF vcmfb lpcf 1n
RPCF lpcf vpcf 1e16 noisy=0
VPCF vpcf 0 0
