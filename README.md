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
and rppd, simulated as a schematic with junction areas, estimated wire
loads and MIM bottom-plate parasitics. This third landing draws `share`
(its switches and its common-centroid array of 100 fF units) with a
KLayout script from the kit's PCells and signs it off alone (DRC, LVS and
its charge per cycle on the extraction), measures two of the kit's rules
with a script of the project's own, and records the runs outside CI
(crossings, the pins' ranges, R1, R2). The whole-IP benches still simulate
share's schematic: on its extraction the step row failed (see Results).
There is no model or RTL yet (see `signoff/pending`).

## Block diagram

```
 INP/INN --> share --XP/XN--> ota --OUTP/OUTN--> gm --> IOUTP/IOUTN (to the receiver input)
 (LA out)   Cs,Cshr,Cint  ^      ^ VCMFB   |        rppd degeneration
            switches      |      +-- cmfb <+
 CLK 10 MHz --> clkgen -- P1 P1B P1E P2 P2E P3 P3B RSTI RSTIB
 RST_N -------+           one integrator cycle per CLK period
 IREF 10 uA --> bias -- VBP VBPC VBNC VBN VBG, VCMI 0.35 V (sinks and sources), VCMO 0.70 V
```

| cell | file | what it is |
|---|---|---|
| `share` | cells/share.spice, layout/share.py | the charge-sharing switch network and capacitor array: P1 input gate sized at the slow corner, sharing through Cs's bottom plate, Cint 41 units a side, half-size dummies on the summing nodes; drawn (233 x 171 um, docs/share-layout.png) |
| `clkgen` | cells/clkgen.spice | P1 in the CLK-high half, P2 and P3 in the CLK-low half split by one rppd-MIM delay, break-before-make, early P1E/P2E, two-flop reset synchroniser and 8-cycle RSTI count whose clock stops once RSTI has fallen |
| `ota` | cells/ota.spice | PMOS-input folded cascode with gain-boosted NMOS cascodes; 96/1 um input pair and 12/6 um sinks for the offset |
| `cmfb` | cells/cmfb.spice | switched-capacitor common-mode feedback, refreshed in P3 and joined to the outputs in P1 |
| `bias` | cells/bias.spice | mirrors from the 10 uA reference, VCMI from a flipped voltage follower that sinks and a follower that sources, VCMO replica |
| `gm` | cells/gm.spice | NMOS pair with rppd degeneration, one 10 uA tail a side |
| `baudrel` | cells/baudrel.spice | the top: connects the six cells |

## Results

Every figure below is from the schematic (no part is drawn or extracted
yet) and none from the model, made by the CI run of this landing: `.ci/run`
on a clean clone of commit 39593c0 with an empty HOME on 2026-12-25, which
ran `signoff run` on `signoff/baudrel.toml` and
`signoff/baudrel_schematic.toml` side by side (reports in
`build/signoff/NAME/report.json` of that run), at the three corners of the
locked limits: tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, passives wcs),
fast (ff, 1.32 V, 85 C, passives bcs). `baudrel.toml` ended SIGNOFF OPEN
(every failed item on the pending list), `baudrel_schematic.toml` SIGNOFF
PASS.

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| `ugf` unity-gain frequency (kHz) | 17-23 | 20.13 | 20.39 | 20.14 | met (both configurations) |
| `function_tt` correction-current ramp at +-20 mV (uA/ms) | 85.4-115.6, tt | 101.3 | | | met |
| `function` the same at every corner (uA/ms) | 68.3-138.7 | 101.3 | 101.5 | 103.3 | met |
| `offset` untrimmed, \|mean\| + 3 sigma of 30 samples (mV) | 15 | 7.94 | | | met |
| `offset_stretch` (mV, stretch) | 8 | 7.94 | | | met (stretch) |
| `step` deviation of the per-cycle step over +-250 mV (%) | 2 | 0.14 | 0.30 | 0.10 | met |
| `ota_gain` loop gain at 100 Hz, worst of P1, P3 at -250, 0, +250 mV (dB) | 60 | 88.5 | 80.3 | 85.1 | met |
| `ota_pm` differential phase margin, worst point (deg) | 55 | 69.1 | 68.2 | 63.7 | met |
| `cm_pm` common-mode phase margin, worst point (deg) | 55 | 84.6 | 83.3 | 84.6 | met |
| `cm_startup` output common mode 20 cycles after power-up (mV) | 1 | 3.62 | 1.87 | 4.78 | unmet (pending) |
| `noise_stretch` OTA input noise at 1 MHz, .noise estimate (nV/rtHz) | 30 | 20.5 | 16.8 | 23.7 | met (stretch) |
| `gm` output transconductance (uA/V) | 32-48 | 40.04 | 39.64 | 40.65 | met |
| `supply` VDD + IREF + gm tails (uA) | 160, tt | 102.5 | | | met (both configurations) |
| `input_switch_r` P1 input gate over 0.3-0.9 V (kOhm), project row (R4) | 10 | 1.64 | 3.99 | 1.14 | met |
| `clock_rate` integrator cycle rate at the 10 MHz CLK (MHz), project row | 9.99-10.01 | 10.000 | 10.000 | 10.000 | met |
| `ugf_short` unity-gain frequency from the offset bench's short run (kHz), project row | 17-23, tt | 20.13 | | | met |
| `model_ugf`, `logic_bench`, `flow_*` | | | | | not built (pending) |

Faults (same run): both caught, `cint_miscount` by `ugf_short` and
`gm_short_degeneration` by `gm` (106 s).

Printed beside the rows (same run, tt / slow / fast): the summing nodes'
common mode `xcm_v` 0.285 / 0.286 / 0.273 V (ugf); VCMI `vcmi_v` 0.346 /
0.347 / 0.337 V and its spread where P1E falls over the last 20 cycles
`vcmi_spread_mv` 0.002 / 0.004 / 0.005 mV (ugf); `leak_mv` from the step
bench; `bias_settle_us` 1.26 us at every corner (startup; the
plan's budget is 0.2 us); the held output levels of `ota_ac` +-257.5 /
+-275.0 / +-256.9 mV and `op_err_mv` 0.001-0.006 mV; gm at +-250 mV
37.98 / 38.01 / 35.07 uA/V. The offset's 30 samples: mean 0.46 mV, sigma 2.49 mV
(the first cut: 17.19 mV).

Cost and CI time (design review R8, C5, D3): one integrator cycle of the
whole IP costs 2.69 s of one core at typical with this landing's clkgen,
against 4.74 s with the first cut's (the ugf bench, 219 cycles, old and new
cells run at the same time on one core each: 1038.7 s against 588.8 s, a
ratio of 1.76; every figure of that run moved by less than 0.5% but a
0.03 uV change of vos_mv). In the CI run, with both configurations' runs
sharing the eight cores, the serial path is the ugf bench, then ota_ac
(their times are in the pending row `baudrel-ci-time`); the rows took 2146 s, the faults
106 s, `make test` 2257 s and the whole `.ci/run` 37.6 minutes, over the
plan's 30-minute aim (pending `baudrel-ci-time`).

## Set-up

The project needs the sign-off command `signoff` (installed on the
machine, not part of this repository), ngspice 45, the IHP SG13G2 kit under
`PDK_ROOT`, KLayout's Python module in the Python that `PYTHON_EXE` names
(it draws share and runs the rules script), GNU make and Python 3 with
numpy and pytest. Only a run whose last line is `SIGNOFF PASS` is signed
off; `signoff/baudrel.toml` still ends `SIGNOFF OPEN`, with every unmet row
and every part not built in `signoff/pending`.

    make ugf     # the main job: the ugf bench (whole IP, +-20 mV) at typical
    make test    # the tests: unit tests, make layout, then signoff run on each configuration in signoff/, side by side

Both install the Python packages that they import (numpy, pytest) when
they are missing; `.ci/run` installs what it uses, checks `PYTHON_EXE`, and
runs `make test`. `make layout` draws share into build/gds/share.gds;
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
  alone), `baudrel_crossing.toml` (the ss_bcs crossing's row), `pending`.
- `runs/`: the configuration of the passive crossings and the scripts of
  the runs outside CI; `docs/runs.md` holds their results.
- `tests/faults/`: the planted faults (patches applied to a copy).
- `docs/review.md` (the review table), `docs/design-notes.md` (design
  failures met, with cause and fix), `doc/design_review.rst` (cases of the
  second review of the plan).
