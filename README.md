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
and rppd. This third landing draws `share` (its switches and its
common-centroid array of 100 fF units, the two sides' wiring a mirror
image) with a KLayout script from the kit's PCells and signs it off alone
(DRC, LVS and its charge per cycle on the extraction); the whole-IP
benches of `signoff/baudrel.toml` simulate share's extraction
(capacitance only) with the other five blocks as schematics with junction
areas, estimated wire loads and MIM bottom-plate parasitics;
`signoff/baudrel_schematic.toml` keeps every block schematic. A script
of the project's own measures two of the kit's rules on the drawn share,
and the runs outside CI (crossings, the pins' ranges, R1, R2) are
recorded. A real-number SystemVerilog model of the per-cycle charge
transfer (`model/baudrel.sv`) takes its parameters from block simulations
at each corner and is checked against the transistors; the sequencer's
RTL (`rtl/phasegen.sv`) runs in the model and in its own self-checking
benches, and the kit's stock OpenROAD flow builds it (`flow/`). The
datasheet is `docs/datasheet.md`.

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
| `share` | cells/share.spice, layout/share.py | the charge-sharing switch network and capacitor array: P1 input gate sized at the slow corner, sharing through Cs's bottom plate, Cint 41 units a side, half-size dummies on the summing nodes; drawn (233 x 171 um, docs/share-layout.png) |
| `clkgen` | cells/clkgen.spice | P1 in the CLK-high half, P2 and P3 in the CLK-low half split by one rppd-MIM delay, break-before-make, early P1E/P2E, two-flop reset synchroniser and 8-cycle RSTI count whose clock stops once RSTI has fallen |
| `ota` | cells/ota.spice | PMOS-input folded cascode with gain-boosted NMOS cascodes; 96/1 um input pair and 12/6 um sinks for the offset |
| `cmfb` | cells/cmfb.spice | switched-capacitor common-mode feedback, refreshed in P3 and joined to the outputs in P1 |
| `bias` | cells/bias.spice | mirrors from the 10 uA reference (the IREF pin is the reference diode's node, no separate VBG port: design notes 37), VCMI from a flipped voltage follower that sinks and a follower that sources, VCMO replica |
| `gm` | cells/gm.spice | NMOS pair with rppd degeneration, one 10 uA tail a side |
| `baudrel` | cells/baudrel.spice | the top: connects the six cells |

## Results

The CI run of commit e389af8: `.ci/run` on a clean clone with an empty
HOME on 2026-12-26, which ran `make test` (the unit tests, `make layout`,
then `signoff run` on the three configurations in `signoff/` side by
side) at the three corners of the locked limits: tt (1.2 V, 27 C), slow
(ss, 1.08 V, -40 C, passives wcs), fast (ff, 1.32 V, 85 C, passives bcs);
`.ci/run` exited 0. `baudrel.toml` ended SIGNOFF OPEN (not signed off):
every failed item is on the pending list: the step row at slow gave no
value, because ngspice stopped the deck's first transient (the second
try ran through, (d) below; pending `baudrel:spec:step`), cm_startup is
unmet. The model, logic and flow rows, built in this landing, are met.
`baudrel_schematic.toml` and `share.toml` ended SIGNOFF PASS. Every figure
of the rows that the CI run of commit fec6e79 also had equals that run's
(and the CI run of commit eb15f2c's): the analog cells did not change.
The CI run of commit 2f5c77a (the step record's reading shared by the
step measure and the plot script, the model bench's print format), the same way on 2026-12-26 in the next
session, exited 0 with the same three verdicts, and every row's figure
at each corner and every fault's figure in it, read row by row against
this table, is the same at the digits printed here; the step at slow
stopped at the same instant (0.4745 us) and its second try again reads
0.57%. The CI run of commit a9b8cdc (the last change to code: the
plot script reads make model-step's table with the measure's table
reader), the same way, exited 0 with the same verdicts; the figures
file of each configuration's rows is the same as the 2f5c77a run's, to
the last digit; it took 34.6 minutes (`make test` 2075 s).

- "extracted share": `signoff/baudrel.toml`, whose whole-IP benches
  simulate share's extraction (capacitance only) with the other five
  blocks schematic.
- "schematic": every block schematic (share with its estimated loads,
  `cells/share_loaded.spice`): the ugf and supply rows from
  `baudrel_schematic.toml` in the same run; the others from earlier runs
  on share's schematic, each marked: (a) the CI run of commit 992a6ed
  (the bias servo at 1 pF, the IREF link, ngspice's default vntol), (b)
  the CI run of commit 8aa26d5 (servo at 2 pF, the IREF link, default
  vntol), (c) scratch runs of `signoff sim signoff/baudrel.toml ota_ac`
  on 2026-12-25 (the cells without the IREF link, servo 1 pF, vntol
  10 uV); (d) step at slow: the record of the deck's second try in the
  same CI run, measured with `python3 -m measure.post step` outside
  signoff, which counted the first try's stop. Runs (a)-(c) are not of the final cells; they show the
  schematic's level beside the extraction's.

Only the `model_ugf_khz` row and the model's side of `model_ugf` come
from the model (its parameters from block simulations of the cells at the
same corner).

| row | limit | extracted share, tt / slow / fast | schematic, tt / slow / fast | status |
|---|---|---|---|---|
| `ugf` unity-gain frequency (kHz) | 17-23 | 21.35 / 21.16 / 21.52 | 20.14 / 20.11 / 20.15 (`baudrel_schematic.toml`, same run) | met |
| `function_tt` correction-current ramp at +-20 mV (uA/ms) | 85.4-115.6, tt | 107.4 | 101.3 (a) | met |
| `function` the same at every corner (uA/ms) | 68.3-138.7 | 107.4 / 105.4 / 110.4 | 101.3 / 100.1 / 103.3 (a) | met |
| `offset` untrimmed, \|mean\| + 3 sigma of 30 samples at tt (mV) | 15 | 6.82 (mean 1.44, sigma 1.79) | 7.96 (b) | met |
| `offset_stretch` (mV, stretch) | 8 | 6.82 | 7.96 (b) | met (stretch) |
| `step` deviation of the per-cycle step over +-250 mV (%) | 2 | 0.23 / 0.57 (d) / 0.25 | 0.15 / 0.27 / 0.10 (b) | met at tt and fast; at slow no value to signoff (pending) |
| `ota_gain` loop gain at 100 Hz, worst of six held points (dB) | 60 | 88.1 / 80.0 / 85.2 | 88.5 / 81.0 / 85.1 (c) | met |
| `ota_pm` differential phase margin, worst point (deg) | 55 | 77.8 / 78.1 / 75.8 | 69.1 / 68.4 / 63.7 (c) | met |
| `cm_pm` common-mode phase margin, worst point (deg) | 55 | 87.1 / 85.1 / 87.6 | 84.6 / 83.2 / 84.6 (c) | met |
| `cm_startup` output common mode 20 cycles after power-up (mV) | 1 | 6.19 / 3.71 / 8.03 | 3.51 / 1.39 / 4.66 (b) | unmet (pending) |
| `noise_stretch` OTA input noise at 1 MHz, .noise estimate (nV/rtHz) | 30 | 20.4 / 16.7 / 23.5 | 20.5 / 16.8 / 23.7 (b) | met (stretch) |
| `gm` output transconductance (uA/V) | 32-48 | 40.04 / 39.64 / 40.65 | (the gm cell is schematic in both) | met |
| `supply` VDD + IREF + gm tails (uA) | 160, tt | 104.5 | 102.5 (`baudrel_schematic.toml`, same run) | met |
| `input_switch_r` P1 input gate over 0.3-0.9 V (kOhm), project row (R4) | 10 | 1.64 / 3.99 / 1.14 | (a bench of the gate alone) | met |
| `clock_rate` integrator cycle rate at the 10 MHz CLK (MHz), project row | 9.99-10.01 | 10.000 / 10.000 / 10.000 | | met |
| `ugf_short` unity-gain frequency, offset bench's short run (kHz), project row | 17-23, tt | 21.35 | | met |
| `lu_b`, `m1_wide_space`, `m2_m5_wide_space`, `m1_m5_10um_space`, `tm2_wide_space` (violations), `lu_b_distance` (um): the project's rules script on the drawn share, project rows | 0; 20 | 0, 0, 0, 0, 0; 4.51 | | met |
| `model_ugf` model against transistors, unity-gain frequency (%) | 5 | 0.36 / 0.18 / 0.14 (model 21.43 / 21.14 / 21.55 kHz, transistors 21.35 / 21.18 / 21.52 kHz) | | met |
| `model_ugf_khz` the model's unity-gain frequency (kHz), project row | 17-23 | 21.43 / 21.14 / 21.55 | | met |
| `logic_bench` failed checks of the RTL's benches, reset test and the model's bench (Icarus) | 0 | 0 of 148,438 | | met |
| `flow_violations` stock OpenROAD flow on the sequencer's RTL, with the platform's DRC deck | 0 | 0 | | met |
| `flow_setup` worst setup slack, slow and fast corners, 5% derate (ns) | >= 0 | 1.545 (slow; fast 1.814) | | met |
| `flow_hold` worst hold slack, slow and fast corners, 5% derate (ns) | >= 0 | 0.119 (fast; slow 0.284) | | met |

share alone (`signoff/share.toml`, same run, extracted): the unity-gain
frequency that share alone sets 21.43 / 21.14 / 21.55 kHz (P side) and
21.43 / 21.14 / 21.55 kHz (N side), against 17-23; Ceff
56.70 / 61.36 / 51.49 fF (P) and 56.70 / 61.36 / 51.49 fF (N), against
42-63; P-N difference 0.0001 / 0.0015 / 0.0026 %, against 0.1. LVS matches 124 devices and 19 ports, zero DRC
errors in the kit's deck; 232.8 x 170.7 um (share.area_um2 39734), 1411 fF
of wiring, 13 x 11 units of 100 fF (98 active, 45 dummies), Cs, Cshr and
Cint of both sides common-centroid with every centroid on the centre and
the two sides' wiring a mirror image (docs/share-layout.png, design notes
39).

Faults (same run), each caught, share extracted: `cint_miscount` (the
layout script's unit table and both share netlists, `build = "make
layout"`) by `ugf_short` (28.09 kHz against 17-23) and, as
`cint_miscount_model`, by the model's `model_ugf_khz` (27.81-28.34 kHz at
the three corners); `gm_short_degeneration` by `gm` (62.35-63.82 uA/V);
`phasegen_count_short` and `phasegen_sync_one_flop` (each RSTI one cycle
early) by `logic_bench` (1430 failed checks each); the layout fault
`cshr_plate_to_vss` by LVS in `share.toml`.

The model's parameters at tt / slow / fast (same run; block simulations
of the schematic cells with share extracted): a = Ceff/Cint 0.013463 /
0.013280 / 0.013540; the OTA's gain 41207 / 21370 / 47676 at 0 mV and
36043 / 14284 / 44686 at +-250 mV; Gm 40.04 / 39.64 / 40.65 uA/V; its
correction-current ramp 107.8 / 105.3 / 110.1 uA/ms against the
transistors' 107.4 / 105.4 / 110.4. The model's long records (`make
model-step`, `make model-startup`, docs/runs.md): the step over -270 to
+262 mV deviates 0.139% at most; RSTI falls ten cycles after RST_N rises.

Printed beside the rows (same run, share extracted, tt / slow / fast):
the summing nodes' common mode `xcm_v` 0.290 / 0.291 / 0.279 V (ugf);
VCMI `vcmi_v` 0.347 / 0.347 / 0.337 V and its spread where P1E falls over
the last 20 cycles `vcmi_spread_mv` 0.0025 / 0.0036 / 0.0042 mV; the
long run's systematic offset `vos_mv` -0.0078 / -0.0095 / -0.0079 mV; `leak_mv`
0.0422 / -0.1009 / 0.0500 mV (step); `bias_settle_us` 1.26 / 1.26 / 1.26 us
(startup; the plan's budget is 0.2 us); the held output levels of
`ota_ac` at -250 mV -272.3 / -274.2 / -273.6 mV and at +250 mV
272.3 / 274.2 / 273.5 mV, `op_err_mv` at most
0.007 mV; gm at
+-250 mV 37.98 / 38.01 / 35.07 uA/V; `retries` (transients that
ngspice stopped and the deck ran once more, design notes 37): 1 in these
benches.

The offset's mean is 1.44 mV with share extracted against 0.46 mV on the
schematic (second landing's CI run): the offset bench's short run is read
while the summing nodes' common mode still settles after reset, which
turns the drawn share's small remaining P/N difference into a
differential step (design notes 38); the ugf bench's 200-cycle
`vos_mv` above is the settled figure.

Runs outside CI (crossings, the pins' ranges, R1, R2): docs/runs.md, run on the schematic before share was drawn, and ss_bcs (startup, ota_ac) rerun on the final cells. R1 and R2 are met; every crossing holds its rows but cm_startup (pending at every corner); at ss_bcs the start-up limit cycle and the ota_ac stop of the first runs are mended (2 pF servo, no IREF link, design notes 34, 37); gm holds its row with the receiver node from 0.5 V to 0.9 V, not at 0.4 V (pending).

Cost and CI time (design review R8, C5, D3): one integrator cycle of the
whole IP costs 2.69 s of one core at typical alone (the second landing's
measure; clkgen unchanged since). The CI run of commit 2f5c77a took 36.0
minutes (`make test` 2157 s: `baudrel.toml`'s rows 1672 s and its
planted faults 465 s, with `baudrel_schematic.toml` (919 s) and
`share.toml` (46 s) beside it; the machine otherwise quiet), over the
plan's 30 minutes (pending `baudrel-ci-time`). The same work took 61.9
minutes in the CI run of commit e389af8 (3717 s; rows 2721 s, faults
954 s) in the session before, on that session's machine; the CI run of
commit fec6e79, without the model, logic and flow, took 50.4 minutes. The serial path (CI run of 2f5c77a) is the
ugf bench, about 910 s at each corner with both configurations sharing
the cores, then ota_ac, about 750 s, with step beside it, then the
faults, of which `cint_miscount_model`
runs the model bench at its three corners one after another (about
5 minutes each).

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
tools, and runs `make test`. `make layout` draws share into build/gds/share.gds;
`make crossings`, `make pins`, `make r1`, `make r2` (or `make runs`) are
the runs outside CI, recorded in docs/runs.md.

## Layout of the repository

- `cells/`: the six leaf cells and the top, hand-written SPICE;
  `cells/share_loaded.spice` is generated by `cells/gen_share_loaded.py`
  (share with its estimated loads, for the schematic runs).
- `layout/`: `share.py` draws share from the kit's PCells; `rules.py` is
  the project's own measure of LU.b and the wide-line space rules.
- `bench/`: plain ngspice decks, one a bench; `fixture.sp` (the whole IP's
  surroundings) and `held.sp` (the integrator held in one phase) are shared
  netlist parts; `share_ceff.sp` runs share alone.
- `measure/`: the Python that reduces each bench's waveforms to its figures
  (`python3 -m measure.post BENCH`), with its tests in `tests/`.
- `signoff/`: `baudrel.limits.toml` and `baudrel_schematic.limits.toml`
  (the locked limits, copies), `baudrel.toml` (cells, benches, the
  project's own rows, faults), `baudrel_schematic.toml` (the rows that the
  specification names on the schematic), `share.toml` (the drawn share
  alone), `pending`.
- `model/`: the real-number model (`baudrel.sv`), its bench
  (`run.py`, `tb_baudrel.sv`, the block decks it runs) and the long
  records (`records.py`: `make model-step`, `make model-startup`).
- `rtl/phasegen.sv`: the sequencer's RTL; `bench/logic/`: its
  self-checking benches and reset test (Icarus); `flow/`: the stock
  OpenROAD flow's configuration and the `flow` bench's script.
- `runs/`: the configuration of the passive crossings and the scripts of
  the runs outside CI; `docs/runs.md` holds their results.
- `tests/faults/`: the planted faults (patches applied to a copy).
- `docs/datasheet.md` (the datasheet; its plots by `make
  datasheet-plots`), `docs/review.md` (the review table), `docs/design-notes.md` (design
  failures met, with cause and fix), `doc/design_review.rst` (cases of the
  second review of the plan).
