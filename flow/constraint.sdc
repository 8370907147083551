# phasegen at the 10 MHz CLK, for the stock OpenROAD flow (flow/config.mk).
# The flow reads it at each of its corners (slow, fast).
current_design phasegen

set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]

# 5% on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# every input driven as by a 4x buffer; every output loads 10 fF, a switch
# driver's input
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# RST_N is asynchronous: its release may come at any time against CLK. The
# two-flop synchroniser (sync1, rel) takes it; in the CLK cycle of the
# release every other flop's D input equals its reset value, so a flop that
# leaves reset one cycle later than the others changes nothing. The bound
# below keeps the release's wires short (every reset pin within 10 ns of the
# pin, recovery time included); removal is no constraint on such a release.
set_max_delay 10.0 -from [get_ports rst_n]
# no removal check on the asynchronous release (see above)
set_false_path -hold -from [get_ports rst_n]

# P1 = CLK, P2 = ~CLK & ~CLKD, P3 = ~CLK & CLKD, P3E = P3 and PJ = ~CLK | CLKD
# (the early transfer phase and the top-plate join) are combinational from two
# timing references: CLK, and CLKD, the analog delay chain's tap (it falls
# just after CLK rises and rises 8-13 ns into CLK's low half, the width of
# P2 that the transistor-level clkgen sets and its benches measure). An
# output delay against one CLK edge would judge the P2/P3 edge that CLKD
# starts against the wrong edge, so each phase edge is held to a budget from
# the pin edge that starts it: 2 ns from CLK or CLKD, small beside P2's
# 8 ns and within the 2.9-6.0 ns from CLK to P1 of the transistor-level
# clkgen (its record, fast to slow). CLKD clocks no register and has no
# input delay: its paths start at its pin. (check_setup lists CLKD and
# RST_N as inputs without an input delay: both are bounded by the
# set_max_delay lines here instead.)
set phase_budget 2.0
# the phases' combinational budget from CLK and CLKD (see above)
set_max_delay $phase_budget -from [get_ports {clk clkd}] -to [get_ports {p1 p2 p3 p3e pj}]
# the phase pins' external delay is zero: what lies beyond them (drivers,
# break-before-make) is in the transistor-level clkgen, not in this block
set_output_delay -clock clk -max 0.0 [get_ports {p1 p2 p3 p3e pj}]
set_output_delay -clock clk -min 0.0 [get_ports {p1 p2 p3 p3e pj}]
# the phases' lower bound is clkgen's break-before-make in transistors, not
# a hold check against CLK: no hold check on the phase pins
set_false_path -hold -to [get_ports {p1 p2 p3 p3e pj}]

# RSTI leaves the done flop at a CLK rising edge (the start of a P1) and
# must be settled within the first 5 ns of that P1; it must not move before
# the edge (min 0).
set rsti_budget 5.0
set_output_delay -clock clk -max [expr {$clk_period - $rsti_budget}] [get_ports rsti]
set_output_delay -clock clk -min 0.0 [get_ports rsti]
