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
| R1 | the X common mode floated after reset | `ugf` and `startup` print `xcm_v` (the summing nodes' common mode); the 500-cycle slow-corner run at Vicm 0.75 V | sharing through the bottom plate with the top plate always driven is built (share); `xcm_v` 0.291 / 0.286 / 0.283 V at tt / slow / fast after 200 cycles (ugf, CI run, schematic), inside the 0.24-0.33 V range; the 500-cycle slow-corner run at Vicm 0.75 V is not made yet (pending `baudrel-run-r1-500-cycles`) |
| R2 | bottom-plate sampling did not protect the shared charge | systematic offset from `offset` without mismatch at Vicm 0.45 and 0.75 V, within 1 mV of each other | the early phases and the delayed top-plate switch are built (clkgen, share); the two-Vicm offset run is not made yet (pending `baudrel-run-r2-vicm`) |
| R3 | VCMI was a resistor node loaded by the switches | `ugf` prints `vcmi_v`; the R1 run at Vicm 0.75 V | a follower with 2 pF MIM is built (bias); `vcmi_v` 0.352 / 0.349 / 0.347 V (ugf, CI run, schematic); VCMI still ripples by about 30 mV peak to peak within a cycle (design notes 18, pending `baudrel-budget-bias-settle`); the Vicm 0.75 V run is not made yet |
| R4 | minimum-length gates have a dead band at the slow corner | bench `switch_r`, the project's row `input_switch_r` (at most 10 kOhm over 0.3-0.9 V, every corner) | met: 1.64 / 3.99 / 1.14 kOhm at tt / slow / fast (CI run, schematic) |
| R5 | reset ended before the bias had settled | `startup` prints `bias_settle_us` and `cm_err_mv` (locked row `cm_startup`) | RSTI falls 8 flop-clock edges after the synchronised release at every corner (clkgen alone, scratch runs); `cm_startup` unmet: 3.29 / 1.71 / 4.92 mV (CI run, pending); `bias_settle_us` 2.39 us against 0.2 us (pending `baudrel-budget-bias-settle`) |
| R6 | the step figure hid the finite-gain leak | locked row `step` with `dev_pct` per polarity against the differenced mid-scale step, `leak_mv` printed | built; `step` 0.50 / 9.89 / 0.15 %, unmet at slow (CI run, pending); `leak_mv` 0.08 / -1.89 / 0.03 mV |
| R7 | the held-phase AC benches had no valid operating point | `ota_ac` and `noise` pin each capacitor-only node (X, VCMFB) and the OTA outputs at their settled transient voltages through 10 kOhm and 1 GH (open at AC, a 2.5 Hz resonance with Cint), set clkgen's flops through state-hold resistors, and fail when the operating point of the OTA's fold nodes, VCMI or RSTI differs from the settled transient by more than 5 mV (`op_err_mv`) | built; `op_err_mv` 0.001-0.003 mV at every corner (ota_ac and noise, schematic); `ota_gain` 88.1 / 83.1 / 86.5 dB, `ota_pm` 65.8 / 67.6 / 62.5 deg, `cm_pm` 78.5 / 78.1 / 78.2 deg: met. The plan's 10 GOhm holds could not give a valid point (design notes 15): the bench pins those nodes through 1 GH inductors instead |
| R8 | CI time did not close | the cost of one cycle at typical and the whole CI time, reported with each landing | one cycle costs about 6 s of one core at typical; the CI run took 3642 s (61 minutes: rows 2602 s, faults 1036 s), over the 30-minute aim: not met (README) |
| case 1 (second review) | at the specified 10 MHz clock the unity-gain frequency was 6.6 kHz | the project's row `clock_rate` (fs from the `ugf` bench, 10 MHz +-0.1%) with the locked `ugf` row, all at a 10 MHz CLK | fixed: one integrator cycle per CLK period (clkgen); see doc/design_review.rst |
