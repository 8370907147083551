# Review table

One line for each finding of the plan's design review (findings R1-R8, in
the plan's section "Design review"), of the review of the first cut
(C1-C6), of the review of the plan for the corners, the drawn core and
the model (D1-D5), of the review of the drawn share, the model and the
logic (E1-E6) and of the review of the plan for sign-off and the closed
loop (G1-G5), with the test or run that covers it and its status, and
the cases of the second review of the plan (also in doc/design_review.rst), and one row for a fault that an issue reported (issue 19).
"CI run" is the `.ci/run` of commit 59981b5 on a clean clone (README,
"Results"; the CI runs before it are in docs/runs.md): its `signoff/baudrel.toml` simulates the drawn
share's extraction (capacitance only) with the other five blocks as
schematics (junction areas, estimated wire loads, MIM bottom-plate
parasitics); "schematic" means every block schematic; nothing here is
from the model but the figures marked as the model's (R5, D1). Other runs are named by the bench and corner of `signoff
sim` or as scratch copies of a deck.

| | finding | test or run | status |
|---|---|---|---|
| R1 | the X common mode floated after reset | `ugf` and `startup` print `xcm_v` (the summing nodes' common mode); the 500-cycle slow-corner run at Vicm 0.75 V (`make r1`, docs/runs.md, plot docs/r1-common-mode.png) | sharing through the bottom plate with the top plate always driven is built (share); the 500-cycle run at slow, Vicm 0.75 V (schematic, runs helper, before share was drawn): the summing nodes' common mode ends at 0.2469 V, 17 uV of drift over the last 100 cycles, inside 0.24-0.33 V, and the outputs' common mode 0.42 mV below VCMO, both in range from cycle 100 on (reset holds X at VCMI before that, design notes 30): met |
| R2 | bottom-plate sampling did not protect the shared charge | systematic offset from `offset` without mismatch at Vicm 0.45 and 0.75 V, within 1 mV of each other (`make r2`, docs/runs.md) | met: the two ends differ by 0.0009 mV at tt and 0.0185 mV at slow (schematic, runs helper, before share was drawn) |
| R3 | VCMI was a resistor node loaded by the switches | `ugf` prints `vcmi_v`; the R1 run at Vicm 0.75 V | VCMI comes from a flipped voltage follower that sinks and a follower that sources, 6 pF MIM (bias, design review C4); `vcmi_v` 0.347 / 0.348 / 0.338 V and its spread at P1E's fall over the last 20 cycles 0.0029 / 0.0041 / 0.0045 mV (ugf, CI run, share extracted); the Vicm 0.75 V run (R1) keeps the summing nodes and outputs in range (schematic, before share was drawn) |
| R4 | minimum-length gates have a dead band at the slow corner | bench `switch_r`, the project's row `input_switch_r` (at most 10 kOhm over 0.3-0.9 V, every corner) | met: 1.64 / 3.99 / 1.14 kOhm at tt / slow / fast (CI run) |
| R5 | reset ended before the bias had settled | `startup` prints `bias_settle_us` and `cm_err_mv` (locked row `cm_startup`) | RSTI falls 8 cycles after the synchronised release at every corner, at P3's end 1.4 / 2.0 / 1.2 ns before P1 at tt / slow / fast (clkgen alone, scratch runs of this landing's cut, the cell's header); the sequencer's RTL (`rtl/phasegen.sv`) does the same, and the `logic` bench checks it in Icarus, RSTI falling at the tenth CLK edge after RST_N rises, with a reset test that fails on any unknown output: 0 failed checks of 148,438 (`logic_bench`, CI run); the model's start-up record from reset (`make model-startup`, docs/runs.md, model); `cm_startup` unmet: 5.72 / 2.98 / 6.64 mV with share extracted (CI run; the schematic read 3.51 / 1.39 / 4.66 in the CI run of 8aa26d5; pending); `bias_settle_us` 1.26 us against 0.2 us (pending `baudrel-budget-bias-settle`) |
| R6 | the step figure hid the finite-gain leak | locked row `step` with `dev_pct` per polarity against the differenced mid-scale step, `leak_mv` printed | met: `step` 0.227 / 0.550 / 0.263 % with share extracted (CI run, every corner's first transient through), 0.15 / 0.27 / 0.10 % on the schematic (CI run of 8aa26d5); see C1 and design notes 38 |
| R7 | the held-phase AC benches had no valid operating point | `ota_ac` and `noise` pin each capacitor-only node (X, VCMFB) and the OTA outputs at their settled transient voltages through 10 kOhm and 1 GH (open at AC, a 2.5 Hz resonance with Cint), set clkgen's flops through state-hold resistors, and fail when the operating point of the OTA's fold nodes, VCMI or RSTI differs from the settled transient by more than 5 mV (`op_err_mv`) | `op_err_mv` at most 0.007 mV at every corner (ota_ac, noise, CI run); the held operating point uses KLU (design notes 22); each held transient's end is checked, and a point whose record stopped early fails (design notes 37); `ota_gain` 88.03 / 79.94 / 85.16 dB, `ota_pm` 77.8 / 78.1 / 75.8 deg, `cm_pm` 87.1 / 85.1 / 87.6 deg, each the worst of six held points (share extracted): met. The plan's 10 GOhm holds could not give a valid point (design notes 15): the bench pins those nodes through 1 GH inductors instead |
| R8 | CI time did not close | the cost of one cycle at typical and the whole CI time, reported with each landing | one cycle costs 3.2 s of one core at typical (offset bench, 34.5 cycles; 3.1 s for the cells of commit ace6d07 in the same run, ratio 1.03, design notes 46; 2.69 s measured on the ugf bench in the second landing, 4.74 s with the first cut's clkgen); the CI run took 34.0 minutes (make test 2037 s: baudrel.toml's rows 1892 s on six cores, its faults 111 s; baudrel_schematic.toml 1357 s on two), over the 30-minute aim: not met (README, pending `baudrel-ci-time`; earlier runs in docs/runs.md) |
| C1 | the OTA's gain at the swing ends at slow, and the gain row never looked there | `ota_ac` holds the output at -250, 0 and +250 mV in both held phases and reports the worst of the six points, with each point's held level checked; `step` at slow | the gain was not the cause: `ota_gain` 88.03 / 79.94 / 85.16 dB at its worst point (CI run, share extracted; the first cut read 76.8 dB at slow at the swing end). The step failure was the cmfb's refresh charge joining the outputs in P3 and leaving an unsettled X error on Cs (design notes 20); the cmfb joins in P1: `step` 0.227 / 0.550 / 0.263 % (CI run, share extracted), met at every corner. k stays 0.25 |
| C2 | the offset's sigma twice the budget | each device group's share with mismatch on that group alone (design notes 24); the `offset` row and its stretch row | shares found: OTA sinks 3.93 mV, input pair 2.12 mV, the rest under 0.5 mV each (sigma at the input, tt, second landing); sinks 12/6 um and input pair 96/1 um; `offset` 9.04 mV over 30 samples (mean -0.23, sigma 2.93; CI run, share extracted), against 15 mV: met; the stretch row's 8 mV is missed (it gates nothing; 6.82 mV in the fourth landing's run, whose 30 draws of the kit's mismatch differ from this one's; pending `baudrel-stretch-offset`) |
| C3 | the output common mode 3.3 mV from VCMO at the read instant | `cm_startup` at every corner; the common mode over one settled cycle (design notes 27) | closed: half-size dummies on X and VCMFB took it to 0.48 / 0.05 / 1.21 mV with the cmfb joined in P3 (cm helper's branch), but the join moved to P1 for C1; the later review (E1) found the cause in the top plates' common-mode swing; with the top plates joined, the VCMFB dummy at least width and the settled bias `cm_startup` reads 0.074 / 0.785 / 0.600 mV with share extracted (CI run of 273aae0; design notes 52) |
| C4 | VCMI ripples by 25-30 mV a cycle, and the settling figure measured the record's length | `startup` `bias_settle_us` read where P1E falls, failing unless the last five readings hold the 1 mV band (unit tests of that case); `ugf` prints `vcmi_spread_mv` | VCMI buffer that sinks and sources built; one-cycle ripple 14.0 / 12.7 / 14.9 mV (cm helper's runs); `vcmi_spread_mv` 0.0029 / 0.0041 / 0.0045 mV (CI run); `bias_settle_us` 1.26 us against 0.2 us (CI run; VBN and VCMI set it; pending `baudrel-budget-bias-settle`) |
| C5 | CI took 61 minutes; clkgen cost three quarters of a cycle | cost per cycle as a ratio in one run, old deck against new; CI time with each landing | clkgen 313 to 210 devices, its reset clock stopped after RSTI, one-way delays: ugf 1038.7 s against 588.8 s for 219 cycles (ratio 1.76, figures moved under 0.5%; second landing); this landing's RC delay stages cost 3% more a cycle (offset bench at tt, ratio 1.03 against the cells of ace6d07 in one run, design notes 46); step ramps with +-0.5 V (180 cycles, was 263); the Cint fault aimed at `ugf_short` (one offset run) and its model entry at the short `model_blocks`; CI 34.0 minutes (CI run), over 30 (pending `baudrel-ci-time`) |
| C6 | the held-phase benches copy the top's connections | tests/test_held_netlist.py compares bench/held.sp's instances with cells/baudrel.spice net by net, but for the named probe nets, with spoiled copies that must fail | built; passes (CI run's unit tests) |
| D1 | once share is drawn, a fault in its schematic reaches nothing | the faults caught with share drawn | the Cint fault patches the layout script's unit table and both share netlists with `build = "make layout"`: caught by `ugf_short` with share extracted (28.09 kHz, CI run), and as its second entry `cint_miscount_model` by the model's `model_ugf_khz` (27.81-28.34 kHz at the three corners against 17-23, CI run; the model's parameters come from block simulations of the faulty share); the layout fault (Cshr's bottom plates on VSS, `build = "make layout"`) is caught by LVS in `signoff/share.toml` (CI run); the gm fault by `gm` |
| D2 | the rules script cannot be a command bench of the analog configuration | the rules rows in `baudrel.toml` with `no_corners` | built: `layout/rules.py` (LU.b and the wide-line space rules, measured on build/gds/share.gds) as the command bench `rules` with six rows at tt; 55 unit tests on small layouts made in the test (inside and outside each rule, missing and garbled input); on the drawn share 0 violations and 4.51 um to the farthest tie (CI run); the kit's own deck reports none of the test cases' violations (design notes 31) |
| D3 | 30 minutes do not close by per-cycle speed alone | ota_ac's cycle budget, configurations side by side, the Cint fault on a short row, bench minutes from measured times, the serial path reported | built: ota_ac 212 cycles for six points, `make test` runs the configurations at once with the cores split (six for baudrel.toml, two for baudrel_schematic.toml, two for share.toml's minute), the Cint fault on `ugf_short` and on the short `model_blocks`, minutes about three times each bench's time; serial path (CI run, the run folders' times): ugf at three corners beside the 30 offset samples until 895 s, then step and ota_ac at three corners to 1731 s, then startup, noise, supply and the model benches, then the faults (111 s); the rows need about 13,100 s of one core, 27 minutes of eight at perfect packing; CI 34.0 minutes, not met (pending `baudrel-ci-time`) |
| D4 | one share netlist cannot serve both LVS and the schematic rows | the schematic configuration from a generated netlist, with a test | built: `cells/gen_share_loaded.py` makes `cells/share_loaded.spice` from `cells/share.spice` (the LVS netlist) and a typed table of eight estimated loads; tests/test_share_loaded.py holds that the committed file is the generator's output and that the two differ only in those loads; `signoff/baudrel_schematic.toml` simulates it |
| D5 | a crossing kept as a corner spreads to every locked row | the crossing rows or records | the crossings are run and recorded (`make crossings`, docs/runs.md; schematic, before share was drawn): every row holds at slow, at fast with VDD 1.08 V and at ff_wcs but cm_startup (pending); at ss_bcs, rerun on the third landing's cells (docs/runs.md): startup ran with no limit cycle (cm_err_mv 2.37 mV, the cm_startup miss of every corner) and ota_ac met its rows (82.84 dB, 64.92 deg, 83.85 deg) with the 2 pF servo and no IREF link (design notes 34, 37); at the pins' ends gm misses its row with the receiver node at 0.4 V and holds from 0.5 V (pending `baudrel-pin-receiver-node`) |
| E1 | the output common mode steps every cycle: the Cs top plates swing between Vicm and VCMI and the drawn wiring couples them to the outputs | `cm_startup` at every corner, read as the worst over every cycle from the 20th to the record's end; the ripple over one settled cycle; R1's run at slow, Vicm 0.75 V | closed at 0.6 V: the top plates are joined outside P1 by one transmission gate with a 200 fF hold capacitor a side, B-X on P3E, the delayed P2 switch gone (share, layout redrawn, LVS and DRC clean; design notes 49); `cm_startup` (now the worst of 13 reads from the 20th cycle) 0.074 / 0.785 / 0.600 mV at tt / slow / fast with share extracted (CI run of 273aae0), the ripple over the last cycle 1.57 / 1.44 / 1.94 mV (18.2 / 18.0 / 18.2 mV before, design notes 52); the cmfb's VCMFB dummy at least width and the bias of E2 took part (design notes 52); at the input common mode's ends the row's figure is 1.54-1.68 mV at three of four cases (`make vicm`, pending `baudrel-vicm-ends-cm`, design notes 54); the r1 runs at slow, Vicm 0.75 V: see G1 |
| E2 | the bias is still moving for 13 of the 20 cycles | `bias_settle_us`; the output common mode during the reset in the startup record | partly closed: the VBN servo (quarter replica, 1 pF behind 40 kOhm, a start-up clamp) and a harder VCMI buffer with 20 pF (bias, design notes 51): `bias_settle_us` 0.356 / 0.556 / 0.756 us at tt / slow / fast (CI run of 273aae0) and 1.06 us at ss_bcs (crossing rerun, docs/runs.md), inside the reset, which ends about 1.1 us after VDD reaches 90%; the plan's 0.2 us is not met (pending `baudrel-budget-bias-settle`); VCMI sets it, moved by the outputs' common mode through Cint while RSTI holds X on VCMI |
| E3 | the step deck stops at slow on its first transient | the 35 time-point variants of the step deck at slow and the offset deck at slow over 30 mismatch samples (`make stops`, docs/runs.md); every whole-IP deck's first transient through at every corner in CI, with no second try | partly closed: clkgen's long-channel delay stages, which kicked their outputs 0.3-0.8 V beyond the rails, are RC stages, and the benches' reference has a compliance, an output resistance and the supply's ramp (design notes 45); the record reads 0 of 35 step variants and 1 of 31 offset runs stopped (6 of 31 on the cells before); the second try is gone from every deck (design notes 44); in the CI run every whole-IP deck's first transient ran through at every corner (ugf, step, ota_ac, startup, noise, supply, 30 offset samples, the model benches; schematic ugf and supply). The remaining stop is a NaN from one device evaluation during the reset count, traced to PSP's gate-current model in scratch runs, not mended (pending `baudrel-stop-record`) |
| E4 | X's common mode and the per-cycle kick follow the input common mode | `ugf` and `startup` at Vicm 0.45 and 0.75 V, tt and slow, recorded | closed for X: `make vicm` (docs/runs.md, commit 241f814): X's common mode 0.345-0.352 V at both ends and both corners, VCMI 0.348-0.350 V (it was VCMI - k(Vicm - VCMI)), ugf 20.76-20.77 / 20.62 kHz at tt / slow; the output common mode's `cm_err_mv` 1.61 / 1.54 mV at tt and 0.34 / 1.68 mV at slow at 0.45 / 0.75 V, over 1 mV at three cases: pending `baudrel-vicm-ends-cm` (design notes 54) |
| E5 | mismatch moves the output common mode more than any row shows | the offset bench's output common-mode figure over its 30 samples | built: the offset bench prints `ocm_err_mv` (the output common mode less VCMO at the end of P1, the mean over the cycles that `vos_mv` keeps) and `ocm_err_max_mv` (the farthest, signed), with unit tests; over the 30 samples at tt (CI run, share extracted): `ocm_err_mv` spans -1.81 to +4.50 mV (mean 1.08, sigma 1.37 mV; 1.12 mV without mismatch), `ocm_err_max_mv` -3.57 to +4.87 mV; the review's 685.6-711.1 mV spread included VCMO's own, which each sample's figure takes out |
| E6 | the model's fault reruns a whole-IP transistor run at three corners | CI time and its serial path | built: the short command bench `model_blocks` (block simulations and the model, no transistor run; about 13 s a corner) carries `model_ugf_khz`, and `cint_miscount_model` is aimed at it (27.81-28.34 kHz with the fault, scratch runs by hand, and in CI 27.81-28.34 kHz at the three corners; the faults took 111 s against 639 s in the CI run of ace6d07); CI 34.0 minutes (pending `baudrel-ci-time`) |
| G1 | joined top plates that float as a pair leave X's common mode almost unpulled | `r1_cm` with a 50 mV kick at ss, ff and ss with wcs passives, Vicm 0.45 and 0.75 V, +-0.3 V differential input | met: the hold capacitor (2 units a side, T to VSS); `make r1` (docs/runs.md, commit 241f814; cases slow = ss with wcs passives, fast, ss_bcs, each at 0.45 and 0.75 V): tau 26.6-29.0 cycles (at most 50), X's final level at least 52 mV inside 0.24-0.43 V (ss_bcs), drift at most 1.3 uV a cycle (under 0.1 mV); the join's resistance 4.28 / 1.66 / 1.10 kOhm at slow / tt / fast over 0.45-0.75 V (new project row `join_switch_r`, at most 10 kOhm) |
| G2 | the join's channel charge reaches X when it opens with the B-X switch | X's change a cycle in G1's runs; the phase order measured in the clkgen record and asserted in the logic bench | met: clkgen makes P3E (B-X) and PJ (the join), PJ falling after P3E and before P1 (`make clkgen`, docs/runs.md: P3E leads P3 by 0.71-1.52 ns, PJ falls 0.72-1.62 ns after P3E, P1 rises 1.46-2.77 ns after PJ, at five corners; design notes 47); `rtl/phasegen.sv` carries p3e and pj, and the logic bench asserts pj low in P1, high in P2 and P3, p3e within p3 (0 failed checks, CI run of 273aae0); X's drift in G1's runs at most 1.3 uV a cycle |
| G3 | a loop sized for the linear region says nothing of a receiver carrying data | loop rows driven by limiting data at three corners; a fault that cuts Gm to a quarter | open, a later issue's (not built) |
| G4 | planned loop rows can only pass, and the planned fault cannot reach the model | f_low and τ from the model against the transistors; the residual with the offsets applied; a fault on a short row that reads the correction current's polarity | open, a later issue's (not built) |
| G5 | the receiver node of the loop bench hides the compliance miss | loop rows at the receiver node's low and high ends | open, a later issue's (not built); gm's own miss at 0.4 V is pending `baudrel-pin-receiver-node` |
| issue 19 | the output's high end at ss, 1.08 V, 85 C: OTA gain 58 dB, step 2.25% | rows at that corner, `signoff/baudrel_hot.toml` | met: VCMO falls with temperature; `ota_gain_ss_hot` 72.6 dB, `step_ss_hot` 0.543% (CI run of 62e9f63; design notes 56) |
| case 1 (second review) | at the specified 10 MHz clock the unity-gain frequency was 6.6 kHz | the project's row `clock_rate` (fs from the `ugf` bench, 10 MHz +-0.1%) with the locked `ugf` row, all at a 10 MHz CLK | fixed: one integrator cycle per CLK period (clkgen); see doc/design_review.rst |
