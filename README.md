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

This landing (issues 19 and 20): VCMO, the outputs' common mode, falls
with temperature, as the OTA's output window does; ss devices at the
lowest supply are the headroom cases, at 85 C for the output's high end
and at -40 C for its low end. VCMO is an NMOS diode's Vgs in moderate
inversion plus I*R to VSS (0.64 V at tt, 0.72 V at slow, 0.68 V at ss,
1.08 V, 85 C); `signoff/baudrel_hot.toml` holds the OTA's gain and
margins, the step and Gm at ss, 1.08 V, 85 C; the gm bench drives the gm
cell's gates at VCMO. The `cm_startup` row names its power-up (design
notes 56; docs/runs.md).

## Block diagram

```
 INP/INN --> share --XP/XN--> ota --OUTP/OUTN--> gm --> IOUTP/IOUTN (to the receiver input)
 (LA out)   Cs,Cshr,Cint  ^      ^ VCMFB   |        rppd degeneration
            switches      |      +-- cmfb <+
 CLK 10 MHz --> clkgen -- P1 P1B P1E P2 P2E P3 P3B RSTI RSTIB
 RST_N -------+           one integrator cycle per CLK period
 IREF 10 uA --> bias -- VBP VBPC VBNC VBN, VCMI 0.35 V (sinks and sources), VCMO 0.64 V
 (the IREF pin is the reference diode's node, VBG, which the gm tails take)
```

| cell | file | what it is |
|---|---|---|
| `share` | cells/share.spice, layout/share.py | the charge-sharing switch network and capacitor array: P1 input gate sized at the slow corner, sharing through Cs's bottom plate, the two sides' Cs top plates joined outside P1 by one transmission gate with a 200 fF hold capacitor a side (design review E1, G1), Cint 41 units a side, half-size dummies on the summing nodes; drawn (277 x 167 um, docs/share-layout.png) |
| `clkgen` | cells/clkgen.spice | P1 in the CLK-high half, P2 and P3 in the CLK-low half split by an rppd-MIM delay, break-before-make with feedback from the loaded phases, early P1E/P2E/P3E, the top-plate join PJ from after P1 to after P3E (design review G2); every delay an RC stage, slow one way only; two-flop reset synchroniser and 8-cycle RSTI count whose clock stops once RSTI has fallen |
| `ota` | cells/ota.spice | PMOS-input folded cascode with gain-boosted NMOS cascodes; 96/1 um input pair and 12/6 um sinks for the offset |
| `cmfb` | cells/cmfb.spice | switched-capacitor common-mode feedback, refreshed in P3 and joined to the outputs in P1 |
| `bias` | cells/bias.spice | mirrors from the 10 uA reference (the IREF pin is the reference diode's node, no separate VBG port: design notes 37), VCMI from a flipped voltage follower that sinks and a follower that sources, VCMO from an NMOS diode's Vgs plus I*R to VSS, falling with temperature as the OTA's output window does |
| `gm` | cells/gm.spice | NMOS pair with rppd degeneration, one 10 uA tail a side |
| `baudrel` | cells/baudrel.spice | the top: connects the six cells |

## Results

The CI run of commit 62e9f63: `.ci/run` on a clean clone with an empty
HOME on 2026-12-27, this machine (8 cores, otherwise idle), which ran
`make test` (the unit tests, `make layout`, then `signoff run` on the
four configurations in `signoff/` side by side) at the three corners of
the locked limits, tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, passives
wcs) and fast (ff, 1.32 V, 85 C, passives bcs), and at the project's
corner ss_hot (ss, 1.08 V, 85 C, passives wcs). `.ci/run` exited 0 after
54.4 minutes. `baudrel.toml` ended SIGNOFF PASS: its 27 items met, its
faults 5 of 5 caught; `baudrel_hot.toml`, `baudrel_schematic.toml` and
`share.toml` ended SIGNOFF PASS. Only SIGNOFF PASS is signed off; the
rows and parts that `signoff/pending` lists are not built or not met
(the plan's budgets, the receiver node at 0.4 V at ss, 1.08 V, 85 C, the
input common mode's ends, ngspice's stops, the closed loop, CI time).

"Extracted share" is `signoff/baudrel.toml` and `signoff/baudrel_hot.toml`:
the whole-IP benches simulate share's extraction (capacitance only) with
the other five blocks schematic. "Schematic" is every block schematic
(share with its estimated loads, `cells/share_loaded.spice`): ugf and
supply from `baudrel_schematic.toml` in the same run; the other rows were
not run on the schematic of these cells. Only `model_ugf_khz` and the
model's side of `model_ugf` come from the model (its parameters from
block simulations at the same corner).

| row | limit | extracted share, tt / slow / fast (CI run of 62e9f63) | schematic, tt / slow / fast | status |
|---|---|---|---|---|
| `ugf` unity-gain frequency (kHz) | 17-23 | 20.77 / 20.68 / 20.88 | 20.16 / 20.11 / 20.17 (same run) | met |
| `function_tt` correction-current ramp at +-20 mV (uA/ms) | 85.4-115.6, tt | 104.5 | | met |
| `function` the same at every corner (uA/ms) | 68.3-138.7 | 104.5 / 103.0 / 107.3 | | met |
| `offset` untrimmed, \|mean\| + 3 sigma of 30 samples at tt (mV) | 15 | 5.82 (mean -0.53, sigma 1.76) | | met |
| `offset_stretch` (mV, stretch) | 8 | 5.82 | | met (stretch) |
| `step` deviation of the per-cycle step over +-250 mV (%) | 2 | 0.176 / 0.478 / 0.198 | | met |
| `ota_gain` loop gain at 100 Hz, worst of six held points (dB) | 60 | 89.3 / 79.1 / 86.2 | | met |
| `ota_pm` differential phase margin, worst point (deg) | 55 | 78.4 / 78.6 / 76.4 | | met |
| `cm_pm` common-mode phase margin, worst point (deg) | 55 | 88.7 / 86.7 / 89.4 | | met |
| `cm_startup` output common mode from the 20th cycle after power-up, worst of 13 reads (mV); VDD from 0 in 1 µs, RST_N released two cycles after VDD reaches 90%, read 1 ns before each P1 | 1 | 0.038 / 0.771 / 0.315 | | met |
| `noise_stretch` OTA input noise at 1 MHz, .noise estimate (nV/rtHz) | 30 | 20.3 / 16.7 / 23.5 | | met (stretch) |
| `gm` output transconductance, gates at VCMO (uA/V) | 32-48 | 40.06 / 39.63 / 40.90 | (the gm cell is schematic in both) | met |
| `supply` VDD + IREF + gm tails (uA) | 160, tt | 104.5 | 102.6 (same run) | met |
| `input_switch_r` P1 input gate over 0.3-0.9 V (kOhm), project row (R4) | 10 | 1.64 / 3.99 / 1.14 | (a bench of the gate alone) | met |
| `join_switch_r` top-plate join over 0.45-0.75 V (kOhm), project row (G1) | 10 | 1.66 / 4.28 / 1.10 | (a bench of the join alone) | met |
| `clock_rate` integrator cycle rate at the 10 MHz CLK (MHz), project row | 9.99-10.01 | 10.000 / 10.000 / 10.000 | | met |
| `ugf_short` unity-gain frequency, offset bench's short run (kHz), project row | 17-23, tt | 20.77 | | met |
| `lu_b`, `m1_wide_space`, `m2_m5_wide_space`, `m1_m5_10um_space`, `tm2_wide_space` (violations), `lu_b_distance` (um): the project's rules script on the drawn share, project rows | 0; 20 | 0, 0, 0, 0, 0; 3.41 | | met |
| `model_ugf` model against transistors, unity-gain frequency (%) | 5 | 0.160 / 0.360 / 0.135 (model 20.73 / 20.76 / 20.85 kHz, transistors 20.77 / 20.68 / 20.88 kHz) | | met |
| `model_ugf_khz` the model's unity-gain frequency (kHz), project row, on the short bench `model_blocks` | 17-23 | 20.73 / 20.76 / 20.85 | | met |
| `logic_bench` failed checks of the RTL's benches, reset test and the model's bench (Icarus) | 0 | 0 | | met |
| `flow_violations` stock OpenROAD flow on the sequencer's RTL, with the platform's DRC deck | 0 | 0 | | met |
| `flow_setup` worst setup slack, slow and fast corners, 5% derate (ns) | >= 0 | 1.450 | | met |
| `flow_hold` worst hold slack, slow and fast corners, 5% derate (ns) | >= 0 | 0.122 | | met |

With a VDD ramp of 100 ns or faster the output common mode at the slow
corner is still more than 1 mV from VCMO at the 20th cycle.

At ss, 1.08 V, 85 C, passives wcs (`signoff/baudrel_hot.toml`, corner
ss_hot, same run, share extracted), the project's rows with the
specification's limits:

| row | limit | ss_hot (CI run of 62e9f63) | the cells before (commit 9e55754, `signoff sim`) | status |
|---|---|---|---|---|
| `ota_gain_ss_hot` loop gain at 100 Hz, worst of six held points (dB) | 60 | 72.6 | 53.8 | met |
| `ota_pm_ss_hot` differential phase margin, worst point (deg) | 55 | 79.3 | 79.3 | met |
| `cm_pm_ss_hot` common-mode phase margin, worst point (deg) | 55 | 88.8 | 89.0 | met |
| `step_ss_hot` deviation of the per-cycle step over +-250 mV (%) | 2 | 0.543 | 2.591 | met |
| `gm_ss_hot` output transconductance, gates at VCMO (uA/V) | 32-48 | 35.13 | 35.12 (gates at 0.70 V) | met |

Against the CI run of 273aae0 (the cells before this landing, whose VCMO
rose with temperature): VCMO 0.643 / 0.720 / 0.560 V at tt / slow / fast
(the model bench's block run; 0.696 / 0.723 / 0.665 V before), 0.682 V at
ss_hot (0.753 V); `step` 0.195 / 0.472 / 0.235 to 0.176 / 0.478 /
0.198%; `ota_gain` 88.1 / 78.7 / 86.3 to 89.3 / 79.1 / 86.2 dB;
`cm_startup` 0.074 / 0.785 / 0.600 to 0.038 / 0.771 / 0.315 mV; the gm
row's bench now drives the gates at VCMO (0.70 V before: 40.04 / 39.64 /
40.66 uA/V); supply 106.2 to 104.5 uA (the VCMO follower's current gone,
and the gm tails 0.3 uA lower at the lower VCMO); offset 5.61 to 5.82 mV
(the OTA is unchanged; the bias cell ahead of it in the netlist has two
devices fewer, which with the same seeds can give every later device
another draw: not checked); ugf and the switches' rows read as in that
run to the digits given, share's rows too but its P-N difference at slow
(0.0039 to 0.0040%).

share alone (`signoff/share.toml`, same run, extracted): the unity-gain
frequency that share alone sets 20.73 / 20.76 / 20.85 kHz (P side) and
20.73 / 20.76 / 20.85 kHz (N side), against 17-23; Ceff 54.87 / 60.27 /
49.82 fF on each side, against 42-63; P-N difference 0.0043 / 0.0040 /
0.0047 %, against 0.1; LVS match, zero DRC errors in the kit's deck;
277.4 x 167.1 um (share.area_um2 46363), the joined top plates, the hold
capacitors and a centre row that is a mirror image (docs/share-layout.png,
design notes 49).

Faults (same run, 113 s), each caught, share extracted: `cint_miscount`
by `ugf_short` (27.47 kHz) and, as `cint_miscount_model`, by the model's
`model_ugf_khz` on the short bench (27.42-27.58 kHz); `gm_short_degeneration`
by `gm` (62.2-63.9 uA/V); `phasegen_count_short` and
`phasegen_sync_one_flop` by `logic_bench` (1430 failed checks each); the
layout fault `cshr_plate_to_vss` by LVS in `share.toml`.

Printed beside the rows (same run, share extracted, tt / slow / fast):
`bias_settle_us` 0.356 / 0.556 / 0.656 us (startup; inside the reset,
which ends about 1.1 us after VDD reaches 90%; the plan's 0.2 us is not
met, pending); the output common mode's ripple over the startup record's
last cycle 1.53 / 1.41 / 1.82 mV and its average less VCMO -0.33 / +0.04
/ -0.53 mV; the summing nodes' common mode (`xcm_v`, ugf) 0.349 / 0.351 /
0.339 V at VCMI 0.348 / 0.350 / 0.338 V; `leak_mv` 0.032 / -0.092 / 0.037
mV (step; -0.096 mV at ss_hot); gm at +-250 mV 38.14 / 38.03 / 38.64
uA/V (33.76 at ss_hot); the output common mode less VCMO at the end of P1
(`ocm_err_mv`, the offset bench, design review E5): -0.63 mV without
mismatch at tt, over the 30 mismatch samples at tt -3.64 to +3.65 mV
(mean -0.37, sigma 1.95 mV), the cycle farthest from VCMO
(`ocm_err_max_mv`) -5.31 to +3.78 mV.

Runs outside CI (docs/runs.md): the headroom runs of this landing (the
step at ss_hot, slow, ff at 1.08 V and -40 C and ss with bcs passives on
the cells before, on attempts and on these cells; the levels at the
twelve corners of process, supply and temperature; the power-up ramps);
on commit 241f814's cells (VCMO as before this landing): X's
common-mode run `make r1` (design review G1): tau 26.6-29.0 cycles, X's
final level 52-112 mV inside the OTA's input range, drift at most 1.3 uV
a cycle, in all six cases; the input common-mode ends `make vicm` (E4):
X at VCMI within 2.2 mV at 0.45 and 0.75 V, ugf within 0.03%, but
`cm_err_mv` 1.54-1.68 mV at three of the four cases (pending
`baudrel-vicm-ends-cm`); the clkgen record `make clkgen` at five corners
(design review G2). None of these was rerun on this landing's VCMO but
the headroom runs.

Cost and CI time (design review R8, C5, D3, E6): one integrator cycle of
the whole IP costs about 5.0 s of one core at tt in the CI run (ugf, 219
cycles in 1094 s), as in the run of 273aae0. The CI run took 54.4 minutes
(`make test` 3264 s: `baudrel.toml`'s rows 3111 s and its faults 113 s
on six cores, `baudrel_hot.toml` 1222 s and `baudrel_schematic.toml`
2357 s on two each beside them), over the plan's 30 minutes (pending
`baudrel-ci-time`). The serial path, from the run folders' times: `ugf`
at the three corners (1057-1139 s) beside the 30 offset samples (171-236
s each) until 1631 s, then `step` (955-1008 s) and `ota_ac` (1252-1271 s)
at the three corners, to 2901 s, with startup (175-204 s), noise (76-120
s), supply (112 s) and the model benches (218-240 s; `model_blocks` 15
s) in the cores that step freed, to 3111 s, then the faults.
`baudrel_hot.toml`'s `ota_ac` (1221 s) and `step` (855 s) ran from the
start on its two cores, ten ngspice runs on eight cores at first. `flow`
52 s; `gm`, `switch_r`, `logic` and `rules` about 1 s.

## Set-up

The project needs the sign-off command `signoff` (installed on the
machine, not part of this repository), ngspice 45, the IHP SG13G2 kit under
`PDK_ROOT`, KLayout's Python module in the Python that `PYTHON_EXE` names
(it draws share and runs the rules script), GNU make and Python 3 with
numpy, pytest and matplotlib (for `make datasheet-plots`); Icarus Verilog
(`iverilog`, `vvp`) for the model and logic benches; and, for the flow
bench, the stock OpenROAD flow in `FLOW_HOME` with its `openroad`, `yosys`
and `klayout`. Only a run whose last line is `SIGNOFF PASS` is signed
off; in the CI run of commit 62e9f63 each of the four configurations in
`signoff/` ended `SIGNOFF PASS` (see Results). What is not met or not
built (the plan's budgets, ends of the pins' ranges, ngspice's stops,
the closed loop, CI time) is listed in `signoff/pending`, and no release
is cut while it holds a row.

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
  specification names on the schematic), `baudrel_hot.toml` (the project's
  rows at ss, 1.08 V, 85 C, the output's high end), `share.toml` (the
  drawn share alone), `pending`.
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
