* fixture: the surroundings of the whole IP, shared by its transient benches
*
* - supply VDD and the reference's own supply VREFS (so that the 10 uA
*   reference current is counted apart); both ramp from {vdd0} to {vdd} over
*   the first {tvdd}: the start-up bench starts them from 0, the others from
*   {vdd} (a flat supply);
* - CLK at 10 MHz, 50% duty, from a source through 50 Ohm with 1 ns edges;
* - RST_N through 1 kOhm, low from 0 and released at {trst};
* - 100 fF on each of these two pins and on the reference pin IREF, the
*   pad and route that a real source drives; without it the pins held only
*   gate capacitance, and ngspice's time step collapsed in two offset
*   samples and in startup at slow (design notes 29), and, at IREF, in
*   `ugf` at slow with the drawn share (design notes 32);
* - the input pins through 1 kOhm each, at 0.6 V common mode, carrying the
*   differential input v(vd) of the deck's own source VD;
* - the receiver model on the outputs: each IOUT pin into 500 Ohm to 0.6 V
*   (a differential TIA input).
* Currents into the IP's pins: -i(VDD), -i(VREFS), -i(VRXP), -i(VRXN).
VDD vdd 0 PWL(0 {vdd0} {tvdd} {vdd})
VREFS vrs 0 PWL(0 {vdd0} {tvdd} {vdd})
IREF vrs iref 10u
VCLK clks 0 PULSE(0 {vdd} 5n 1n 1n 49n 100n)
RCLK clks clk 50
CCLKP clk 0 100f
VRST rsts 0 PWL(0 0 {trst} 0 {trst+1n} {vdd})
RRST rsts rst_n 1k
CRSTP rst_n 0 100f
CIREFP iref 0 100f
VCM cm 0 0.6
EINP inps cm vd 0 0.5
EINN inns cm vd 0 -0.5
RINP inps inp 1k
RINN inns inn 1k
VRXP rxp 0 0.6
RRXP rxp ioutp 500
VRXN rxn 0 0.6
RRXN rxn ioutn 500
XDUT vdd 0 clk rst_n iref inp inn ioutp ioutn baudrel
