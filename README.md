# Baudrel

Baudrel is the DC-restore integrator of an optical receiver's
limiting-amplifier chain, on IHP SG13G2 (1.08-1.32 V, -40..85 C): a fully
differential charge-sharing switched-capacitor integrator with a 20 kHz
unity-gain frequency at a 10 MHz clock, whose output transconductor feeds a
correction current of 40 uA/V back to the receiver input. The charge-sharing
input (Korkmaz and Dundar, "A Solution to Low Power Switched Capacitor
Integrator Design with Reduced Effective Input Capacitance") samples the
input on Cs = 200 fF, shares it with Cshr = 600 fF and passes only the
charge left on Cs to Cint: an effective input capacitance of 50 fF against
Cint = 4.1 pF a side, where a conventional integrator would need 16 pF.

Every block is hand-written SPICE on the kit's sg13_lv devices, cap_cmim
and rppd. `share` (its switches and its common-centroid array of 100 fF
units, the two sides' wiring a mirror image) is drawn by a KLayout script
from the kit's PCells and signed off alone (DRC, LVS and its charge per
cycle on the extraction); the whole-IP benches of `signoff/baudrel.toml`
simulate share's extraction (capacitance only) with the other five blocks
as schematics with junction areas, estimated wire loads and MIM
bottom-plate parasitics; `signoff/baudrel_schematic.toml` keeps every
block schematic. A script of the project's own measures two of the kit's
rules on the drawn share. A real-number SystemVerilog model of the
per-cycle charge transfer (`model/baudrel.sv`) takes its parameters from
block simulations at each corner and is checked against the transistors;
the sequencer's RTL (`rtl/phasegen.sv`) runs in the model and in its own
self-checking benches, and the kit's stock OpenROAD flow builds it
(`flow/`). The datasheet is `docs/datasheet.md`.

This landing (design review E3, E5, E6): every delay of clkgen is an RC
stage (the long-channel stages kicked their outputs beyond the rails, and
ngspice's stops came at those instants), the benches' 10 uA reference has
a compliance, an output resistance and its supply's ramp, the decks'
second try is gone, `make stops` counts ngspice's stops over 66 runs at
slow, the offset bench prints the output common mode less VCMO, the
model's own figure and its fault have a short bench (`model_blocks`),
`make test` splits the cores between the configurations, and `make ugf`
draws the layout first in a fresh clone.

## Block diagram

```
 INP/INN --> share --XP/XN--> ota --OUTP/OUTN--> gm --> IOUTP/IOUTN (to the receiver input)
 (LA out)   Cs,Cshr,Cint  ^      ^ VCMFB   |        rppd degeneration
            switches      |      +-- cmfb <+
 CLK 10 MHz --> clkgen -- P1 P1B P1E P2 P2E P3 P3B RSTI RSTIB
 RST_N -------+           one integrator cycle per CLK period
 IREF 10 uA --> bias -- VBP VBPC VBNC VBN, VCMI 0.35 V (sinks and sources), VCMO 0.70 V
 (the IREF pin is the reference diode's node, VBG, which the gm tails take)
```

| cell | file | what it is |
|---|---|---|
| `share` | cells/share.spice, layout/share.py | the charge-sharing switch network and capacitor array: P1 input gate sized at the slow corner, sharing through Cs's bottom plate, the two sides' Cs top plates joined outside P1 by one transmission gate with a 200 fF hold capacitor a side (design review E1, G1), Cint 41 units a side, half-size dummies on the summing nodes; drawn (277 x 167 um, docs/share-layout.png) |
| `clkgen` | cells/clkgen.spice | P1 in the CLK-high half, P2 and P3 in the CLK-low half split by an rppd-MIM delay, break-before-make with feedback from the loaded phases, early P1E/P2E/P3E, the top-plate join PJ from after P1 to after P3E (design review G2); every delay an RC stage, slow one way only; two-flop reset synchroniser and 8-cycle RSTI count whose clock stops once RSTI has fallen |
| `ota` | cells/ota.spice | PMOS-input folded cascode with gain-boosted NMOS cascodes; 96/1 um input pair and 12/6 um sinks for the offset |
| `cmfb` | cells/cmfb.spice | switched-capacitor common-mode feedback, refreshed in P3 and joined to the outputs in P1 |
| `bias` | cells/bias.spice | mirrors from the 10 uA reference (the IREF pin is the reference diode's node, no separate VBG port: design notes 37), VCMI from a flipped voltage follower that sinks and a follower that sources, VCMO replica |
| `gm` | cells/gm.spice | NMOS pair with rppd degeneration, one 10 uA tail a side |
| `baudrel` | cells/baudrel.spice | the top: connects the six cells |

## Results

The CI run of commit 59981b5: `.ci/run` on a clean clone with an empty
HOME on 2026-12-26, this machine (8 cores, otherwise idle), which ran
`make test` (the unit tests, `make layout`, then `signoff run` on the
three configurations in `signoff/` side by side) at the three corners of
the locked limits: tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, passives
wcs), fast (ff, 1.32 V, 85 C, passives bcs). `.ci/run` exited 0.
`baudrel.toml` ended SIGNOFF OPEN (not signed off): its one failed item,
`cm_startup`, is on the pending list; every whole-IP deck's first
transient ran through at every corner (no deck has a second try now).
`baudrel_schematic.toml` and `share.toml` ended SIGNOFF PASS.

"Extracted share" is `signoff/baudrel.toml`: the whole-IP benches
simulate share's extraction (capacitance only) with the other five blocks
schematic. "Schematic" is every block schematic (share with its
estimated loads, `cells/share_loaded.spice`): ugf and supply from
`baudrel_schematic.toml` in the same run; the letters mark earlier runs
on earlier cells (docs/runs.md, "CI runs before this landing": (a) CI
run of 992a6ed, (b) CI run of 8aa26d5, (c) scratch ota_ac runs of
2026-12-25). Only `model_ugf_khz` and the model's side of `model_ugf`
come from the model (its parameters from block simulations at the same
corner).

| row | limit | extracted share, tt / slow / fast (CI run of 59981b5) | schematic, tt / slow / fast | status |
|---|---|---|---|---|
| `ugf` unity-gain frequency (kHz) | 17-23 | 21.35 / 21.15 / 21.52 | 20.14 / 20.11 / 20.15 (same run) | met |
| `function_tt` correction-current ramp at +-20 mV (uA/ms) | 85.4-115.6, tt | 107.4 | 101.3 (a) | met |
| `function` the same at every corner (uA/ms) | 68.3-138.7 | 107.4 / 105.3 / 110.4 | 101.3 / 100.1 / 103.3 (a) | met |
| `offset` untrimmed, \|mean\| + 3 sigma of 30 samples at tt (mV) | 15 | 9.04 (mean -0.23, sigma 2.93) | 7.96 (b) | met |
| `offset_stretch` (mV, stretch) | 8 | 9.04 | 7.96 (b) | missed (stretch, gates nothing) |
| `step` deviation of the per-cycle step over +-250 mV (%) | 2 | 0.227 / 0.550 / 0.263 | 0.15 / 0.27 / 0.10 (b) | met |
| `ota_gain` loop gain at 100 Hz, worst of six held points (dB) | 60 | 88.0 / 79.9 / 85.2 | 88.5 / 81.0 / 85.1 (c) | met |
| `ota_pm` differential phase margin, worst point (deg) | 55 | 77.8 / 78.1 / 75.8 | 69.1 / 68.4 / 63.7 (c) | met |
| `cm_pm` common-mode phase margin, worst point (deg) | 55 | 87.1 / 85.1 / 87.6 | 84.6 / 83.2 / 84.6 (c) | met |
| `cm_startup` output common mode 20 cycles after power-up (mV) | 1 | 5.72 / 2.98 / 6.64 | 3.51 / 1.39 / 4.66 (b) | unmet (pending) |
| `noise_stretch` OTA input noise at 1 MHz, .noise estimate (nV/rtHz) | 30 | 20.3 / 16.7 / 23.5 | 20.5 / 16.8 / 23.7 (b) | met (stretch) |
| `gm` output transconductance (uA/V) | 32-48 | 40.04 / 39.64 / 40.66 | (the gm cell is schematic in both) | met |
| `supply` VDD + IREF + gm tails (uA) | 160, tt | 106.4 | 104.4 (same run) | met |
| `input_switch_r` P1 input gate over 0.3-0.9 V (kOhm), project row (R4) | 10 | 1.64 / 3.99 / 1.14 | (a bench of the gate alone) | met |
| `clock_rate` integrator cycle rate at the 10 MHz CLK (MHz), project row | 9.99-10.01 | 10.000 / 10.000 / 10.000 | | met |
| `ugf_short` unity-gain frequency, offset bench's short run (kHz), project row | 17-23, tt | 21.35 | | met |
| `lu_b`, `m1_wide_space`, `m2_m5_wide_space`, `m1_m5_10um_space`, `tm2_wide_space` (violations), `lu_b_distance` (um): the project's rules script on the drawn share, project rows | 0; 20 | 0, 0, 0, 0, 0; 4.51 | | met |
| `model_ugf` model against transistors, unity-gain frequency (%) | 5 | 0.35 / 0.08 / 0.13 (model 21.43 / 21.14 / 21.55 kHz, transistors 21.35 / 21.15 / 21.52 kHz) | | met |
| `model_ugf_khz` the model's unity-gain frequency (kHz), project row, on the short bench `model_blocks` | 17-23 | 21.43 / 21.14 / 21.55 | | met |
| `logic_bench` failed checks of the RTL's benches, reset test and the model's bench (Icarus) | 0 | 0 of 148,438 | | met |
| `flow_violations` stock OpenROAD flow on the sequencer's RTL, with the platform's DRC deck | 0 | 0 | | met |
| `flow_setup` worst setup slack, slow and fast corners, 5% derate (ns) | >= 0 | 1.545 (slow; fast 1.814) | | met |
| `flow_hold` worst hold slack, slow and fast corners, 5% derate (ns) | >= 0 | 0.119 (fast; slow 0.284) | | met |

Against the CI run of the fourth landing (e389af8, the long-channel
clkgen and the ideal 10 uA reference), every row's figure at each corner
moved by under 0.5% but these: `step` at slow now has its value (0.550%;
that run's second try, outside signoff, read 0.57%), and at fast 0.251 to
0.263%, a difference of steps that each moved by under 0.03% (a scratch
run of the old cells' step deck at fast beside this run's record); `supply` 104.5 to
106.4 uA (+1.8%; 102.5 to 104.4 on the schematic), the charge of the RC
delay stages' capacitors (about 2 uA in clkgen alone, the cell's header);
`cm_startup` 6.19 / 3.71 / 8.03 to 5.72 / 2.98 / 6.64 mV (a start-up
figure: clkgen's timing and the reference, which now ramps with its
supply, both changed; which of the two moved it was not run); `model_ugf`, a difference of two
figures that each moved by under 0.2%, 0.36 / 0.18 / 0.14 to 0.35 / 0.08 /
0.13%; `offset` 6.82 to 9.04 mV: the 30 samples are a new draw of the
kit's mismatch (most likely because clkgen's added devices shift the
draws of the devices after them) (scratch runs of the old cells' samples 1-6
read 2.00, -0.20, -1.82, 1.62, -0.66, 2.20 mV, the new ones 1.73, 6.13,
2.73, -2.96, -4.03, -3.28 mV); the plan's estimate was about 8.7 mV.

share alone (`signoff/share.toml`, same run, extracted): the unity-gain
frequency that share alone sets 20.73 / 20.76 / 20.85 kHz (P side) and
20.73 / 20.76 / 20.85 kHz (N side), against 17-23; Ceff 54.87 / 60.27 /
49.82 fF on each side, against 42-63; P-N difference 0.0043 / 0.0039 /
0.0047 %, against 0.1; LVS match, zero DRC errors in the kit's deck;
277.4 x 167.1 um (share.area_um2 46363), redrawn with the joined top
plates, the hold capacitors and a centre row that is a mirror image
(docs/share-layout.png, design notes 49).

Faults (same run, 111 s), each caught, share extracted: `cint_miscount`
by `ugf_short` (28.09 kHz against 17-23) and, as `cint_miscount_model`,
by the model's `model_ugf_khz` on the short bench (27.81-28.34 kHz at the
three corners); `gm_short_degeneration` by `gm` (62.37-63.83 uA/V);
`phasegen_count_short` and `phasegen_sync_one_flop` by `logic_bench`
(1430 failed checks each); the layout fault `cshr_plate_to_vss` by LVS in
`share.toml`.

Printed beside the rows (same run, share extracted, tt / slow / fast):
the summing nodes' common mode `xcm_v` 0.290 / 0.291 / 0.279 V (ugf);
VCMI 0.347 / 0.348 / 0.338 V and its spread where P1E falls over the
last 20 cycles 0.0029 / 0.0041 / 0.0045 mV; the long run's systematic
offset -0.0079 / -0.0102 / -0.0077 mV; `leak_mv` 0.042 / -0.098 /
0.050 mV (step); `bias_settle_us` 1.26 us at every corner (startup; the
plan's budget is 0.2 us, pending); the held output levels of `ota_ac` at
+-250 mV 272.3 / 274.5 / 273.6 mV, `op_err_mv` at most 0.007 mV; gm at
+-250 mV 37.99 / 38.02 / 35.08 uA/V. The output common mode less VCMO at
the end of P1 (`ocm_err_mv`, the offset bench, design review E5), its
mean over the kept cycles: 1.12 mV without mismatch at tt; over the 30
mismatch samples at tt it spans -1.81 to +4.50 mV (mean 1.08, sigma
1.37 mV), and the cycle farthest from VCMO (`ocm_err_max_mv`) -3.57 to
+4.87 mV.

Model parameters (same run, tt / slow / fast; block simulations of the
schematic cells with share extracted): a = Ceff/Cint 0.013463 / 0.013280
/ 0.013540; the OTA's gain 41207 / 21370 / 47676 at 0 mV and 36043 /
14284 / 44686 at +-250 mV; Gm 40.04 / 39.64 / 40.66 uA/V.

Runs outside CI: docs/runs.md (crossings, pins' ranges, R1, R2 on the
cells before share was drawn; the model's long records; `make stops` on
this landing's cells: 0 of the 35 step variants and 1 of the 31 offset
runs at slow stopped, against 6 of 31 on the cells before; pending
`baudrel-stop-record`, design notes 45).

Cost and CI time (design review R8, C5, D3, E6): one integrator cycle
of the whole IP costs 3.2 s of one core at tt (the offset bench, 34.5
cycles: 109.9 and 110.7 s), against 3.1 s (106.6 and 107.8 s) for the
cells of commit ace6d07 in the same run, four runs side by side on the
idle machine: ratio 1.03, the RC stages' time points (design notes 46).
The CI run took 34.0 minutes (2038 s; `make test` 2037 s:
`baudrel.toml`'s rows 1892 s and its faults 111 s on six cores,
`baudrel_schematic.toml` 1357 s on two, `share.toml` 46 s), over the
plan's 30 minutes (pending `baudrel-ci-time`); the CI run of ace6d07 took
41.8 minutes (faults 639 s, of which the model fault's three whole-IP
runs were most). The serial path, from the run folders' times: `ugf` at
the three corners (686-697 s each) beside the 30 offset samples (3365 s
of one core in all, three and then six at a time) until 895 s, then
`step` (568-608 s) and `ota_ac` (776-808 s) at the three corners, to
1731 s, with startup, noise, supply and the model benches in the cores
that step freed, then the faults. Each bench's time (one core each):
`ugf` 686-697 s, an offset sample about 112 s, `step` 568-608 s,
`ota_ac` 776-808 s, `startup` 83-91 s, `noise` 70-76 s, `supply` 116 s,
`model` 197-200 s, `model_blocks` 9-10 s, `flow` 46 s, `gm`, `switch_r`,
`logic` and `rules` about 1 s;
on the schematic `ugf` 664-693 s, `supply` 112 s. The cores are
saturated: the rows need about 13,100 s of one core, 27 minutes of eight
at perfect packing, so 30 minutes needs a cheaper cycle.

## Set-up

The project needs the sign-off command `signoff` (installed on the
machine, not part of this repository), ngspice 45, the IHP SG13G2 kit under
`PDK_ROOT`, KLayout's Python module in the Python that `PYTHON_EXE` names
(it draws share and runs the rules script), GNU make and Python 3 with
numpy, pytest and matplotlib (for `make datasheet-plots`); Icarus Verilog
(`iverilog`, `vvp`) for the model and logic benches; and, for the flow
bench, the stock OpenROAD flow in `FLOW_HOME` with its `openroad`, `yosys`
and `klayout`. Only a run whose last line is `SIGNOFF PASS` is signed
off; `signoff/baudrel.toml` is not signed off: its last CI run ended
`SIGNOFF OPEN` (see Results), every failed item being on the list of rows
not met and parts not built, `signoff/pending`.

    make ugf     # the main job: the ugf bench (whole IP, +-20 mV) at typical
    make test    # the tests: unit tests, make layout, then signoff run on each configuration in signoff/, side by side

Both install the Python packages that they import (numpy, pytest) when
they are missing; `.ci/run` installs what it uses (Icarus Verilog
too, when it is missing), checks `PYTHON_EXE`, `FLOW_HOME` and the flow's
tools, and runs `make test`. `make layout` draws share into
build/gds/share.gds, and every target that simulates it (`ugf`, `sim`,
`test`, the runs outside CI) draws it first when it is missing or older
than layout/share.py, cells/share.spice or the kit's KLayout tree, so
`make ugf` works in a fresh clone. `make crossings`, `make pins`,
`make r1`, `make r2` (or `make runs`) and `make stops` (ngspice's stops:
the step deck's first 2 us at slow in 35 time-point variants and the
offset bench at slow over 30 mismatch samples, design review E3) are the
runs outside CI, recorded in docs/runs.md.

## Layout of the repository

- `cells/`: the six leaf cells and the top, hand-written SPICE;
  `cells/share_loaded.spice` is generated by `cells/gen_share_loaded.py`
  (share with its estimated loads, for the schematic runs).
- `layout/`: `share.py` draws share from the kit's PCells; `rules.py` is
  the project's own measure of LU.b and the wide-line space rules.
- `bench/`: plain ngspice decks, one a bench; `fixture.sp` (the whole IP's
  surroundings) and `held.sp` (the integrator held in one phase) are shared
  netlist parts, and `iref.sp` the 10 uA reference that they and `gm.sp`
  include; `share_ceff.sp` runs share alone; `step_stim.sp` is the
  step deck's stimulus, which `step.sp` and `step_head.sp` (its first 2 us,
  for `make stops`) include.
- `measure/`: the Python that reduces each bench's waveforms to its figures
  (`python3 -m measure.post BENCH`), and counts ngspice's stops over run
  folders (`python3 -m measure.stops`), with its tests in `tests/`.
- `signoff/`: `baudrel.limits.toml` and `baudrel_schematic.limits.toml`
  (the locked limits, copies), `baudrel.toml` (cells, benches, the
  project's own rows, faults), `baudrel_schematic.toml` (the rows that the
  specification names on the schematic), `share.toml` (the drawn share
  alone), `pending`.
- `model/`: the real-number model (`baudrel.sv`), its benches
  (`run.py`: `model` against the transistors, `model_blocks` with
  `--blocks`, the block simulations and the model alone; `tb_baudrel.sv`,
  the block decks they run) and the long
  records (`records.py`: `make model-step`, `make model-startup`).
- `rtl/phasegen.sv`: the sequencer's RTL; `bench/logic/`: its
  self-checking benches and reset test (Icarus); `flow/`: the stock
  OpenROAD flow's configuration and the `flow` bench's script.
- `runs/`: the configurations of the passive crossings, the R1 run and
  the stop count (`stops.toml`), and the scripts of the runs outside CI;
  `docs/runs.md` holds their results and the CI runs before the last.
- `tests/faults/`: the planted faults (patches applied to a copy).
- `docs/datasheet.md` (the datasheet; its plots by `make
  datasheet-plots`), `docs/review.md` (the review table), `docs/design-notes.md` (design
  failures met, with cause and fix), `doc/design_review.rst` (cases of the
  second review of the plan).
