# Review table

One line for each finding of the plan's design review (findings R1-R8, in
the plan's section "Design review"), with the test or run that covers it
and its status, and the cases of the second review of the plan (also in
doc/design_review.rst). "Schematic" means that the figure comes from the
schematic netlists of the six cells with junction areas, estimated wire
loads and MIM bottom-plate parasitics; nothing here is from an extracted
layout or from the model. Runs are named by the bench and the corner of
`signoff sim signoff/baudrel.toml BENCH --corner CORNER` or by the CI run.

| | finding | test or run | status |
|---|---|---|---|
| R1 | the X common mode floated after reset | `ugf` and `startup` print `xcm_v` (the summing nodes' common mode); the 500-cycle slow-corner run at Vicm 0.75 V | sharing through the bottom plate with the top plate always driven is built (share); `xcm_v` at typical: see README; the 500-cycle slow-corner run waits for the corners (pending `baudrel-run-r1-500-cycles`) |
| R2 | bottom-plate sampling did not protect the shared charge | systematic offset from `offset` without mismatch at Vicm 0.45 and 0.75 V, within 1 mV of each other | the early phases and the delayed top-plate switch are built (clkgen, share); the two-Vicm run is not made yet (pending `baudrel-run-crossings` carries it with the corners) |
| R3 | VCMI was a resistor node loaded by the switches | `ugf` prints `vcmi_v`; the R1 run at Vicm 0.75 V | a follower with 2 pF MIM is built (bias); `vcmi_v` at typical: see README; VCMI ripples by about 30 mV peak to peak within a cycle (design notes) |
| R4 | minimum-length gates have a dead band at the slow corner | bench `switch_r`, the project's row `input_switch_r` (at most 10 kOhm over 0.3-0.9 V, every corner) | met at slow: 3.99 kOhm (schematic, `signoff sim ... switch_r --corner slow`); the other corners in the CI run |
| R5 | reset ended before the bias had settled | `startup` prints `bias_settle_us` and `cm_err_mv` (locked row `cm_startup`) | RSTI lasts 8 cycles after the synchronised release (clkgen, scratch runs at all three corners); `cm_startup` is not met yet (pending, figure in README) |
| R6 | the step figure hid the finite-gain leak | locked row `step` with `dev_pct` per polarity against the differenced mid-scale step, `leak_mv` printed | bench and measure built; figures in README and pending where unmet |
| R7 | the held-phase AC benches had no valid operating point | `ota_ac` and `noise` hold each capacitor-only node at its settled transient voltage through 10-100 GOhm, set clkgen's state through state-hold resistors, and fail when the operating point differs from the settled transient by more than 5 mV (`op_err_mv`) | built; figures in README |
| R8 | CI time did not close | the cost of one cycle at typical and the whole CI time, reported with each landing | reported in README; the whole run is longer than the 30-minute aim (figures in README) |
| case 1 (second review) | at the specified 10 MHz clock the unity-gain frequency was 6.6 kHz | the project's row `clock_rate` (fs from the `ugf` bench, 10 MHz +-0.1%) with the locked `ugf` row, all at a 10 MHz CLK | fixed: one integrator cycle per CLK period (clkgen); see doc/design_review.rst |
