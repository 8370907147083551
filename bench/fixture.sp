* fixture: the surroundings of the whole IP, shared by its transient benches
*
* - supply VDD and the reference's own supply VREFS (so that the 10 uA
*   reference current is counted apart); both ramp from {vdd0} to {vdd} over
*   the first {tvdd}: the start-up bench starts them from 0, the others from
*   {vdd} (a flat supply);
* - the 10 uA reference into the IREF pin from VREFS (bench/iref.sp: a
*   compliance, an output resistance and VREFS's ramp, design review E3);
* - CLK at 10 MHz, 50% duty, from a source through 50 Ohm with 1 ns edges;
* - RST_N through 1 kOhm, low from 0 and released at {trst};
* - 100 fF on each of these two pins and on the reference pin IREF, the
*   pad and route that a real source drives; without it the pins held only
*   gate capacitance, and ngspice's time step collapsed in two offset
*   samples and in startup at slow (design notes 29), and, at IREF, in
*   `ugf` at slow with the drawn share (design notes 32);
* - the input pins through 1 kOhm each, at the common mode {vicm} (0.6 V;
*   the pins' range is 0.45-0.75 V), carrying the differential input v(vd)
*   of the deck's own source VD;
* - the receiver model on the outputs: each IOUT pin into 500 Ohm to the
*   receiver node {vrx} (0.6 V; the pins' range is 0.4-0.9 V), a
*   differential TIA input.
* The two levels are parameters so that a run can sweep them over the
* pins' ranges (signoff sim ... --at vicm=0.45,0.75 or --at vrx=0.4,0.9);
* the defaults are the levels that every CI bench runs at.
* Currents into the IP's pins: -i(VDD), -i(VREFS), -i(VRXP), -i(VRXN).
.param vicm=0.6 vrx=0.6
VDD vdd 0 PWL(0 {vdd0} {tvdd} {vdd})
VREFS vrs 0 PWL(0 {vdd0} {tvdd} {vdd})
.include $ROOT/bench/iref.sp
VCLK clks 0 PULSE(0 {vdd} 5n 1n 1n 49n 100n)
RCLK clks clk 50
CCLKP clk 0 100f
VRST rsts 0 PWL(0 0 {trst} 0 {trst+1n} {vdd})
RRST rsts rst_n 1k
CRSTP rst_n 0 100f
* ciref: the IREF pin's pad capacitor, a parameter so that the stop-count
* record can step it (make stops; design notes 37)
.param ciref=100f
CIREFP iref 0 {ciref}
VCM cm 0 {vicm}
EINP inps cm vd 0 0.5
EINN inns cm vd 0 -0.5
RINP inps inp 1k
RINN inns inn 1k
VRXP rxp 0 {vrx}
RRXP rxp ioutp 500
VRXN rxn 0 {vrx}
RRXN rxn ioutn 500
XDUT vdd 0 clk rst_n iref inp inn ioutp ioutn baudrel
