# Runs outside CI

Runs that CI does not make: the crossings of process, supply, temperature and
passives (design review D5), the ends of the pins' ranges, the long
common-mode run and the offset spread of design review R1 and R2, and the
model's long records (their own section below, from the model). Each is a
make target (`make crossings`, `make pins`, `make r1`, `make r2`, or
`make runs` for these four; `make vicm`); each target writes its commands, their output and
exit status to `build/runs/NAME.txt` (through `runs/record.sh`) and fails
when one of its commands failed. The input common-mode runs and X's
common-mode run have their own provenance in their sections (share
extracted, commit 73b5669, run on 2026-12-26, through make). Every other
figure below but the model's section is from the schematic
(the six cells' hand-written netlists with junction areas, wire-load
estimates and MIM bottom-plate parasitics; nothing is drawn), none from a
model; all were run on 2026-12-25 with `signoff sim` on this machine,
without mismatch (`--samples 0`), one ngspice thread a run. The runs were
started one by one with the commands given under each table (the same
commands as the make targets, some with fewer cores or split by corner so
that they could share the cores); every run simulated the cells and
benches of commit 4a9f61d (the later commits leave the cells and the
benches as they were but for `bench/r1_cm.sp`, whose run is that of commit
0ff7761; a larger servo capacitor in the bias cell was committed and
reverted, see the failures at ss_bcs). Figures marked scratch come from
copies of a run's deck changed as said beside them, outside the project's
benches.

Not rerun since: these runs were made before share was drawn. Since
then `signoff/baudrel.toml` (and `runs/r1.toml`, which includes it)
simulates the drawn share's extraction, so the make targets that use it
(the slow and fast crossings, the pins, R1, R2) now run on the extracted
share; `runs/crossings.toml` keeps the schematic with its estimated loads.
The share's P2-phase top-plate switch and P2D pull-up were resized for the
drawn share (design notes 33), and the fixture gained 100 fF on the IREF
pin (design notes 32). None of the runs below was repeated on those cells.

Corners: `tt` (1.2 V, 27 C), `slow` (ss, 1.08 V, -40 C, passives wcs) and
`fast` (ff, 1.32 V, 85 C, passives bcs) of the locked limits;
`fast --at vdd=1.08` is the fast corner with VDD at 1.08 V; `ss_bcs` (ss,
1.08 V, -40 C, rppd and MIM bcs) and `ff_wcs` (ff, 1.32 V, 85 C, rppd and
MIM wcs) are the two corners of `runs/crossings.toml`, a configuration of
the project's own outside `signoff/`, which CI does not run.

## Bench parameters

`bench/fixture.sp` has `.param vicm=0.6 vrx=0.6` (the input common mode and
the receiver node) and `bench/gm.sp` `.param vrx=0.6`; `--at vicm=...` and
`--at vrx=...` sweep them. The defaults leave the netlists' values as they
were. Checked on the two benches that take a second:

| figure | CI run of the second landing | this run | command |
|---|---|---|---|
| `gm.gm_ua_v`, tt | 40.04 | 40.035 | `signoff sim signoff/baudrel.toml gm switch_r --corner tt -j 2 --out build/runs/sim_default_check` |
| `switch_r.r_max_kohm`, tt | 1.64 | 1.641 | same run |

## Crossings (`make crossings`)

Each block's shortest bench. Limits: the locked rows (`signoff/baudrel.limits.toml`)
and the project's rows (`signoff/baudrel.toml`); `ugf_short` holds the offset
bench's `ugf_khz` at tt only, and is compared here with the locked
unity-gain row's 17-23 kHz.

| figure | limit | slow | fast, VDD 1.08 V | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| `switch_r.r_max_kohm` (kOhm) | 10 | 3.989 | 1.638 | 3.989 | 1.139 |
| `gm.gm_ua_v` (uA/V) | 32-48 | 39.64 | 40.65 | 45.86 | 35.32 |
| `gm.gm_low_ua_v` / `gm_high_ua_v` at -+250 mV | printed | 38.01 | 35.07 | 42.73 | 30.94 |
| `ota_ac.gain_db` (dB) | 60 | 80.25 | 78.15 | **failed** (82.79 scratch, KLU) | 87.26 |
| `ota_ac.pm_deg` (deg) | 55 | 68.23 | 64.40 | **failed** (64.90 scratch, KLU) | 67.18 |
| `ota_ac.cm_pm_deg` (deg) | 55 | 83.26 | 84.99 | **failed** (84.00 scratch, KLU) | 83.95 |
| `ota_ac.op_err_mv` (mV) | 5 (bench check) | 0.001 | 0.006 | **failed** (0.001 scratch, KLU) | 0.006 |
| `startup.cm_err_mv` (mV) | 1 | 1.862 (unmet, pending row) | 4.041 (unmet, pending row) | **failed**: limit cycle | 3.984 (unmet, pending row) |
| `startup.bias_settle_us` (us) | printed | 1.256 | 1.256 | **failed** | 0.356 |
| `startup.xcm_v` (V) | printed | 0.310 | 0.293 | **failed** | 0.385 |
| `offset.vos_mv` (mV), no mismatch | printed | -0.0032 | 0.00005 | -0.0022 | -0.00024 |
| `offset.ugf_khz` (kHz) | 17-23 | 20.39 | 20.11 | 20.19 | 20.07 |

Commands (recorded in `build/runs/crossings.txt`):

    signoff sim signoff/baudrel.toml switch_r gm ota_ac startup offset --corner slow --samples 0 -j 2 --out build/runs/sim_cross_slow
    signoff sim signoff/baudrel.toml switch_r gm ota_ac startup offset --corner fast --at vdd=1.08 --samples 0 -j 1 --out build/runs/sim_cross_fast_1v08
    signoff sim runs/crossings.toml switch_r gm ota_ac startup offset --corner ss_bcs,ff_wcs --samples 0 -j 1 --out build/runs/sim_cross_passives

`--corner fast --at vdd=1.08` works with `signoff sim`: the decks ran on the
ff models at 85 C with `.param vdd=1.08` last (so the fixture's supply and
clock and `ota_ac`'s held levels `.csparam vddc={vdd}` are 1.08 V).

Failures at ss_bcs (the start-up one has a mend that is not kept: the bias
servo's integrating MIM at 2 pF settles it, and scratch copies of the
project with that cell, the drawn share in the whole-IP decks and the
fixture's 100 fF on IREF gave startup at ss_bcs `cm_err_mv` 2.38 mV and
`bias_settle_us` 1.36 us with no limit cycle; but in two CI runs with 2 pF
ota_ac's held operating point failed at tt and fast, so the cell keeps
1 pF and the case is listed as unmet, design notes 34, 36):

- **`startup` at ss_bcs: the whole IP falls into a common-mode limit cycle
  after the supply ramp.** The measure stopped the run (VBP not shown to
  settle). The waveform: from the ramp on, the output common mode swings
  between about 0.32 and 0.90 V with a period of about five cycles, the
  summing nodes' common mode between -0.13 and 0.42 V, VBN between 0.23
  and 0.47 V and VCMO by +-20 mV, through reset and after it; a scratch
  copy of the deck run to 8 us still swung at its end (where ngspice
  stopped, time step too small at node iref). From a flat supply the same
  corner settles (the offset bench at ss_bcs: 20.19 kHz, outputs steady at
  0.696 V), and so does the bias cell alone, ramped the same way or kicked
  (scratch decks of the bias cell alone: VBN 0.380 V, VCMI 0.291 V, VCMO
  0.697 V; a 19 mV step on VBN rings once and settles in 0.3 us).
  Cause (scratch copies of the startup deck at ss_bcs): it is the VBN
  servo of the bias cell. With the OTA and the cmfb fed from an ideal VBN
  the outputs settled, while the bias cell's own VBN, loaded by nothing,
  still swung; its replica's fold node RF swung from 0.08 to 1.07 V and the
  replica booster's output RG from 0.01 to 1.07 V: the servo slews between
  its rails in a relaxation cycle that the power-up path starts and the
  share cell's kicks keep up. With the share cell fed from an ideal VCMI
  it still swung. With the servo's integrating capacitor (RY) at 2 pF or
  4 pF in place of 1 pF the same deck settled (VBN 0.380 V from reset on;
  cm_err_mv 2.38 / 1.20 mV, bias_settle_us 1.356 / 1.356 us at 2 / 4 pF).
  Mends tried: 2 pF, committed and reverted, because the `ugf` bench at
  slow then stopped at 0.97 us (ngspice: time step too small at node
  iref). 4 pF (51.6 um square), on a scratch copy of the project at
  commit 820dcc7 with only that change, every bench of the locked rows at
  tt, slow and fast (`signoff sim signoff/baudrel.toml ugf ota_ac step
  startup offset noise supply gm switch_r --corner slow,tt,fast --samples 0
  -j 4`): ugf 20.134 / 20.394 / 20.143 kHz, function 101.29 / 101.53 /
  103.30 uA/ms, step 0.153 / 0.309 / 0.098 %, ota_ac at tt and slow 88.50
  / 80.24 dB, 69.13 / 68.23 deg, 84.59 / 83.23 deg, noise 20.48 / 16.77 /
  23.69 nV/rtHz, supply 102.46 uA at tt, gm 40.04 / 39.64 / 40.65 uA/V,
  offset's ugf 20.134 / 20.389 / 20.143 kHz (tt / slow / fast; each within
  0.1% of the CI run of the second landing); but `ota_ac` at fast stopped
  at 1.005 us (time step too small at node iref), and cm_err_mv rose to
  3.96 / 3.43 / 4.88 mV (CI run: 3.62 / 1.87 / 4.78; the row is on the
  pending list at every corner), so 4 pF was not kept either. Open: not
  mended on this branch; a larger servo capacitor mends the limit cycle
  once the ngspice stops at node iref are mended.
- **`ota_ac` at ss_bcs: ngspice stopped** (time step too small at node
  iref at 0.87 us of the third held point's transient). A scratch copy of
  that deck with KLU for the transients as well ran through: gain_db
  82.79, pm_deg 64.90, cm_pm_deg 84.00, op_err_mv 0.001, every held level
  within 12 mV of +-250 mV (all met); a copy with 100 fF on the CLK, RST_N
  and IREF pins stopped in the same way at 0.67 us. The stops at node iref
  (here, in the R1 deck before its KLU and pin capacitance, in a first
  confirmation run of the 2 pF servo capacitor, and in design notes 28 and
  29) come and go with small changes of the netlist: the time step at that
  node is fragile in ngspice.

Rerun at ss_bcs on the third landing's final cells (2026-12-26, `signoff sim
runs/crossings.toml startup ota_ac --corner ss_bcs -j 2`, share's loaded
schematic as in that configuration; the bias servo at 2 pF, no link at the
IREF pin, vntol 100 uV and the decks' second try, design notes 34, 37):
`startup` ran with no limit cycle, `cm_err_mv` 2.37 mV (against 1 mV: the
cm_startup miss of every corner), `bias_settle_us` 1.36 us, `xcm_v`
0.247 V; `ota_ac` met its rows, `gain_db` 82.84, `pm_deg` 64.92,
`cm_pm_deg` 83.85, no retries in either. So both failures above are
mended on the final cells. The other crossings were not rerun.

Rerun of `startup` at ss_bcs on the joined top plates (design notes 49,
52), the bias of design notes 51 and the cmfb's least-width dummy
(2026-12-26, commit 241f814, `signoff sim runs/crossings.toml startup
--corner ss_bcs --samples 0`, share's loaded schematic): `cm_err_mv`
0.105 mV (the worst of 13 reads from the 20th cycle after VDD reached 90%,
against 1 mV), `ocm_ripple_mv` 1.41 mV, `ocm_avg_mv` +0.20 mV,
`bias_settle_us` 1.06 us, `xcm_v` 0.286 V (X now sits at VCMI). The
other crossings were not rerun on these cells.

Also seen at the passive crossings: VCMI follows rppd (2.3 uA through
152 kOhm): 0.291 V at ss_bcs (bias cell alone, scratch), and about 0.43 V
at ff_wcs (from the printed `xcm_v`). The summing nodes' level
VCMI - k(Vicm - VCMI) then leaves the 0.24-0.33 V range: 0.385 V at ff_wcs
with 0.6 V input common mode (`startup.xcm_v`), and by the formula 0.213 V
at ss_bcs (the scratch start-up runs with the larger servo capacitor were
still falling at their end: 0.247 / 0.232 V at 3.3 us) and about 0.18 V
with 0.75 V input common mode (not run).

## Ends of the pins' ranges (`make pins`, `make r2`)

### Input common mode 0.45 and 0.75 V: ugf and offset

| figure | limit | tt, 0.45 V | tt, 0.75 V | slow, 0.45 V | slow, 0.75 V |
|---|---|---|---|---|---|
| `ugf.ugf_khz` (kHz) | 17-23 | 20.138 | 20.133 | 20.132 | 21.670 |
| `ugf.irate_ua_ms` (uA/ms) | 68.3-138.7 (85.4-115.6 at tt) | 101.31 | 101.28 | 100.23 | 107.88 |
| `ugf.xcm_v` (V) | printed | 0.3222 | 0.2470 | 0.3241 | 0.2469 |
| `ugf.vcmi_v` (V) | printed | 0.3470 | 0.3447 | 0.3483 | 0.3456 |
| `ugf.vcmi_spread_mv` (mV) | printed | 0.0019 | 0.0029 | 0.0031 | 0.0057 |
| `ugf.vos_mv` (mV) | printed | -0.0011 | -0.0010 | -0.0027 | -0.0098 |
| `ugf.fs_mhz` (MHz) | 9.99-10.01 | 10.000 | 10.000 | 10.000 | 10.000 |
| `offset.vos_mv` (mV) | R2: within 1 mV | -0.00010 | -0.00099 | 0.00050 | -0.01801 |
| `offset.ugf_khz` (kHz) | 17-23 | 20.137 | 20.133 | 20.135 | 21.620 |

Commands (`make pins` runs ugf on all four points in one command; these
runs were split by corner):

    signoff sim signoff/baudrel.toml ugf --corner tt --at vicm=0.45,0.75 --samples 0 -j 2 --out build/runs/sim_ugf_tt      (542 s)
    signoff sim signoff/baudrel.toml ugf --corner slow --at vicm=0.45,0.75 --samples 0 -j 1 --out build/runs/sim_ugf_slow  (1054 s)
    signoff sim signoff/baudrel.toml offset --corner tt,slow --at vicm=0.45,0.75 --samples 0 -j 1 --out build/runs/sim_r2   (build/runs/r2.txt)

Every row holds at both ends. At slow the integrator's gain rises with the
input common mode: 20.13 kHz at 0.45 V, 20.39 kHz at 0.6 V (CI run of the
second landing), 21.67 kHz at 0.75 V (+7.6%; the row's top is 23 kHz),
while at tt it is flat within 0.03%. Scratch copies of the offset deck at
slow, cut to 2 us with the share cell's inner nodes saved: the differential
voltage on B at the end of P2 is 0.245 times the input's at 0.45 V and
0.263 times at 0.75 V, so the sharing step itself changes; the top plate T
is within 0.06 mV of VCMI at the end of P2 in both, and B stays above
0.22 V, so neither T's settling nor a forward-biased junction on B is the
cause. Cause not found.

### R2: systematic offset at both ends (`make r2`)

`python3 -m measure.r2 build/runs/sim_r2/spec/offset` (recorded in
`build/runs/r2.txt`):

| corner | vos_mv at 0.45 V | vos_mv at 0.75 V | difference (mV) | bar | met |
|---|---|---|---|---|---|
| tt | -0.000097 | -0.000994 | -0.00090 | 1 mV | yes |
| slow | 0.000498 | -0.018007 | -0.01850 | 1 mV | yes |

### Receiver node 0.4 and 0.9 V: gm

| corner | vrx (V) | `gm_ua_v` (32-48) | `gm_low_ua_v` / `gm_high_ua_v` | `lin_pct` | status |
|---|---|---|---|---|---|
| tt | 0.4 | 27.72 | 24.71 | 10.9 | **missed** |
| tt | 0.9 | 40.45 | 38.63 | 4.5 | met |
| slow | 0.4 | 38.98 | 28.90 | 25.9 | met |
| slow | 0.9 | 40.07 | 38.45 | 4.0 | met |
| fast | 0.4 | 15.06 | 20.64 | 37.0 | **missed** |
| fast | 0.9 | 41.32 | 39.22 | 5.1 | met |
| tt | 0.45 / 0.5 / 0.55 | 36.71 / 39.57 / 39.93 | 27.70 / 32.16 / 36.34 | | met |
| slow | 0.45 / 0.5 / 0.55 | 39.38 / 39.48 / 39.56 | 34.63 / 37.57 / 37.92 | | met |
| fast | 0.45 / 0.5 / 0.55 | 23.82 / 33.22 / 39.02 | 24.61 / 27.52 / 31.07 | | 0.45: **missed**; 0.5, 0.55: met |

Commands (recorded in `build/runs/pins.txt`):

    signoff sim signoff/baudrel.toml gm --corner tt,slow,fast --at vrx=0.4,0.9 -j 2 --out build/runs/sim_pins_gm
    signoff sim signoff/baudrel.toml gm --corner tt,slow,fast --at vrx=0.45,0.5,0.55 -j 2 --out build/runs/sim_pins_gm_low

**The transconductor holds its row from a receiver node of 0.5 V up to
0.9 V, not from 0.4 V.** Cause: the input pair's sources sit at the gate
level less one Vgs, 0.276 / 0.329 / 0.353 V at slow / tt / fast with the
gates at 0.70 V (scratch operating points of the gm bench's deck at
vrx = 0.4 V), so a drain at 0.395 V leaves 0.12 / 0.07 / 0.04 V across the
input devices: they leave saturation and the degeneration no longer sets
Gm. VCMO is built as the gm device's Vgs plus the tail's headroom plus the
swing margin (the bias cell), so the sources sit about 0.3 V up by design
and a 0.4 V drain cannot be served with the gates at VCMO. Not mended: a
fix needs a lower gate level for the gm pair (a level shift between the
OTA outputs and the gm gates, or a lower VCMO for the whole integrator),
which moves every CI figure; not attempted in the time of this block.

## Input common mode 0.45 and 0.75 V: startup and ugf (`make vicm`, design review E4)

`make vicm` runs `signoff sim signoff/baudrel.toml startup ugf --corner
tt,slow --at vicm=0.45,0.75 --samples 0 -j RUNS_J --out
build/runs/sim_vicm` through `runs/record.sh` into build/runs/vicm.txt
(eight runs; share extracted, the other blocks schematic). `--at vicm=`
sets the fixture's `.param vicm` (the input pins' common mode, 0.6 V in
CI). `signoff sim` exits 1 when a row that it judges misses, so while
cm_startup is on the pending list the target fails on that alone; the
record holds every case's figures either way. VICM_BENCHES,
VICM_CORNERS and VICM_LEVELS narrow it, and the record's command line
shows the narrowed command.

The whole target on the joined-plate cells (the Cs top plates joined
outside P1 with the hold capacitor, P3E and the join phase, the bias of
design notes 51, the cmfb's least-width dummy):

    make vicm RUNS_J=2        (commit 241f814, build/runs/vicm.txt; started 14:16, ended 14:59 UTC beside make r1 on the eight cores; exit 1: cm_startup missed at three of the four cases)

| figure | tt, 0.45 V | tt, 0.75 V | slow, 0.45 V | slow, 0.75 V | tt / slow at 0.6 V (scratch run, same cells) |
|---|---|---|---|---|---|
| `startup.cm_err_mv` (mV; row 1) | **1.612** | **1.542** | 0.341 | **1.681** | 0.074 / 0.785 |
| `startup.ocm_ripple_mv` (mV) | 0.923 | 2.641 | 1.144 | 2.223 | 1.567 / 1.435 |
| `startup.ocm_avg_mv` (mV) | -0.959 | +0.145 | -0.139 | +0.225 | -0.340 / +0.097 |
| `startup.xcm_v` (V) | 0.34674 | 0.34883 | 0.34525 | 0.34671 | 0.34765 / 0.3458 |
| `startup.bias_settle_us` (us) | 0.356 | 0.356 | 0.556 | 0.556 | 0.356 / 0.556 |
| `ugf.ugf_khz` (kHz; row 17-23) | 20.762 | 20.768 | 20.615 | 20.616 | 20.767 (tt, scratch) |
| `ugf.xcm_v` (V) | 0.34829 | 0.35050 | 0.35044 | 0.35201 | 0.34907 (tt) |
| `ugf.vcmi_v` (V) | 0.34840 | 0.34846 | 0.35025 | 0.35029 | 0.34836 (tt) |
| `ugf.vos_mv` (mV) | -0.0019 | -0.0017 | -0.0032 | -0.0033 | -0.0018 (tt) |

The 0.6 V column is `signoff sim signoff/baudrel.toml startup --corner
tt,slow,fast` and `... ugf --corner tt` on the same cells (scratch runs
beside the work, not records of this target). Design review E4 is closed
for the summing nodes: X's common mode sits within 2.2 mV of VCMI at both
ends and both corners (0.348-0.352 V; the cells before it read
VCMI - k(Vicm - VCMI), 0.331 V at tt and 0.45 V), and the unity-gain
frequency moves by 0.03% between the ends. The output common mode is not
held as well at the ends: `cm_err_mv` reads 1.54-1.68 mV at three of the
four cases against the row's 1 mV (the row is judged at 0.6 V only), the
cycle's average moving from -0.96 to +0.15 mV between 0.45 and 0.75 V at
tt: pending `baudrel-vicm-ends-cm`, design notes 54.

## X's common-mode run (`make r1`, design review G1, R1)

Deck `bench/r1_cm.sp`: the whole IP through the fixture from reset
(released at 100 ns), no mismatch, share extracted (`runs/r1.toml`
includes `signoff/baudrel.toml`), 312 CLK periods (301 integrator cycles
after reset). The input carries a +-0.3 V differential square wave, 90
cycles a half period (flips in cycles 45, 135 and 225, in P3), which keeps
the differential output inside about +-185 mV. In cycle 60 two ideal
current sources put 225 fC into each summing node (1 V x 10 ns on the bench
node `kick` times 22.5 uA/V, in P1), sized for 50 mV on about 4.5 pF a
side. The measure `measure.post r1_cm` reads the common modes once a
cycle, 1 ns before P1 rises, and fits X's common mode after the kick with
one exponential, leaving out the first 10 readings after it (the kick
lifts the outputs' common mode with X through Cint, and the cmfb's
recovery moves X down and back over about five cycles); the fit fails when
its 230-cycle window spans fewer than 1.5 fitted time constants (tau above
about 150 cycles). It prints:

- `xcm_kick_mv`: the step of X at the first reading after the kick;
- `xcm_tau_cycles`, `xcm_final_v`, `xcm_fit_rms_mv`: the fit;
- `xcm_drift_mv_cycle`: the least-squares slope of X over the last 20
  readings, mV a cycle;
- `xcm_margin_hi_mv`, `xcm_margin_lo_mv`: the final level's distance to
  0.43 V and to 0.24 V, the OTA's input range at slow as design review E4
  gives it (the ceiling is the PMOS pair's VDD - Vsg - Vds,tail in the
  architecture's table of levels at 1.08 V, slow and cold; the floor is
  the low end of the X level that the OTA cell's header states). The
  project computes the range at no other corner, so the margins are
  printed against these two levels at every corner;
- `xcm_final_in_range` (both margins at least 40 mV) and `g1_met` (that,
  tau at most 50 cycles and |drift| under 0.1 mV a cycle: design review
  G1's three requirements);
- `vod_max_mv` (the largest |OUTP - OUTN| read) and the output common
  mode's figures as before: extremes, `ocm_err_late_max_mv` and
  `ocm_in_range` (within 10 mV of VCMO from cycle 100 on), drift over the
  last 100 cycles.

The cases (`make r1`, six runs, four at a time; `runs/r1.toml`): slow
(ss, 1.08 V, -40 C, passives wcs: this is the review's "ss with wcs
passives", and an ss_wcs corner would repeat it), fast (ff, passives bcs)
and ss_bcs (ss with bcs passives, defined as in `runs/crossings.toml`:
the other end of ss's passives, where VCMI and so X are lowest), each at
input common mode 0.45 and 0.75 V. The record on the joined-plate cells
(the Cs top plates joined outside P1 with the hold capacitor, P3E and the
join phase, the bias of design notes 51, the cmfb's least-width dummy):

    make r1 RUNS_J=3        (commit 241f814, build/runs/r1.txt; started 14:16, ended 15:03 UTC beside make vicm on the eight cores; exit 0)

which ran `signoff sim runs/r1.toml r1_cm --corner slow,fast,ss_bcs --at
vicm=0.45,0.75 --samples 0 -j 3 --out build/runs/sim_r1` and the plot.

| figure | G1 | slow, 0.45 V | slow, 0.75 V | fast, 0.45 V | fast, 0.75 V | ss_bcs, 0.45 V | ss_bcs, 0.75 V |
|---|---|---|---|---|---|---|---|
| `xcm_pre_v` (V) | | 0.34598 | 0.34747 | 0.32412 | 0.33700 | 0.28927 | 0.29094 |
| `xcm_kick_mv` (mV) | | 38.37 | 38.32 | 54.81 | 54.40 | 46.83 | 46.81 |
| `xcm_tau_cycles` | <= 50 | 28.95 | 28.61 | 27.03 | 26.78 | 26.98 | 26.64 |
| `xcm_final_v` (V) | | 0.35076 | 0.35213 | 0.33847 | 0.34081 | 0.29204 | 0.29365 |
| `xcm_fit_rms_mv` (mV) | | 0.032 | 0.033 | 0.044 | 0.046 | 0.031 | 0.031 |
| `xcm_drift_mv_cycle` (mV/cycle) | < 0.1 | -0.0012 | -0.0013 | -0.00005 | -0.0005 | -0.00006 | -0.0012 |
| `xcm_margin_hi_mv` (mV, to 0.43 V) | >= 40 | 79.2 | 77.9 | 91.5 | 89.2 | 138.0 | 136.4 |
| `xcm_margin_lo_mv` (mV, to 0.24 V) | >= 40 | 110.8 | 112.1 | 98.5 | 100.8 | 52.0 | 53.6 |
| `xcm_final_in_range` | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| `g1_met` | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| `vod_max_mv` (mV) | < 250 | 181.1 | 181.0 | 192.8 | 181.0 | 182.2 | 182.0 |
| `ocm_err_late_max_mv` (mV) | | -0.87 | +1.15 | -2.54 | +1.42 | -0.86 | +1.45 |
| `ocm_in_range` | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| `vcmi_end_v` (V) | | 0.35027 | 0.35030 | 0.33821 | 0.33829 | 0.29152 | 0.29157 |

Schematic of bias, clkgen, ota, cmfb and gm, share extracted; no model.
Design review G1's three requirements hold in all six cases: X's common
mode returns from the kick with tau 26.6-29.0 cycles (the plan's estimate
for the hold capacitor was about 40), it ends 0.3-2.5 mV above VCMI in
every case (higher at 0.75 V than at 0.45 V), at least 52 mV inside the OTA's
input range (ss_bcs, where VCMI is lowest), and it does not drift (at
most 1.3 uV a cycle: G2, the join's charge kept off X). The cells before
the joined plates (below, commit 73b5669) held X 16.8 mV above the range's
floor at slow and 0.75 V. The kick is 38-55 mV, not the 50 mV that 4.5 pF
a side would take (X's capacitance differs by corner). The output common
mode with the +-0.3 V input and after
the kick stays within 10 mV of VCMO from cycle 100 on; its largest
error there is 2.5 mV (fast, 0.45 V).

The cells before the joined top plates, slow at 0.75 V alone:

    make r1 R1_CORNERS=slow R1_VICM=0.75        (commit 73b5669; 1327 s)

read `xcm_tau_cycles` 20.35, `xcm_final_v` 0.25683 V, `xcm_margin_lo_mv`
**16.8** (G1 unmet), `xcm_drift_mv_cycle` -0.0009, `ocm_err_late_max_mv`
-4.15 mV.

![X's common-mode run](r1-common-mode.png)

`docs/r1-common-mode.png` is generated by `runs/plot_r1.py` from the
runs' `tran.txt` (`python3 -m runs.plot_r1 docs/r1-common-mode.png
build/runs/sim_r1/spec/r1_cm/...` over the six case folders, recorded in
build/runs/r1.txt), with each fit dashed over X.

### The earlier R1 run: 500 cycles at slow, no differential input

The record of design review R1 before G1, on an earlier deck (the deck
of commit 0ff7761, since replaced by the kicked one above) and the
schematic, before share was drawn. Its figures are the earlier measure's
(commit acc9d2d), some of which the measure no longer prints.

That deck: the whole IP through the fixture from reset, no
mismatch, with no differential input (so that only the common-mode paths
act and no swing end enters the figures; in a circuit without mismatch the
differential output stays at 0), 512 CLK periods (501 integrator cycles
after reset); KLU and 100 fF on the IREF pin (see the deck: without them
it stopped at slow with a time step too small). The measure
`measure.post r1_cm` reads the common modes once a cycle, 1 ns before P1
rises (no switch kick in the sample), judges the ranges from 100 cycles
after reset on (reset leaves X on VCMI, 0.35 V, by design, and the output
common mode where the short reset left it), and prints the extremes over
every cycle after reset.

    signoff sim runs/r1.toml r1_cm --corner slow --at vicm=0.75 --samples 0 --out build/runs/sim_r1    (1209 s, commit 0ff7761)
    python3 -m measure.post r1_cm --dir build/runs/sim_r1/spec/r1_cm/slow_vicm_0.75                   (the measure of commit acc9d2d)

| figure | value | range |
|---|---|---|
| `ncycles` | 501 | |
| `xcm_end_v` (V) | 0.24687 | 0.24-0.33 (the OTA's input level range) |
| `xcm_min_v` / `xcm_max_v`, every cycle (V) | 0.24685 / 0.34065 (first cycle after reset) | |
| `xcm_late_min_v` / `xcm_late_max_v`, from cycle 100 (V) | 0.24685 / 0.24755 | |
| `xcm_drift_mv`, last 100 cycles (mV) | -0.017 | |
| `x_in_range` | 1 | |
| `ocm_end_v` (V) | 0.72238 | VCMO +- 10 mV |
| `ocm_min_v` / `ocm_max_v`, every cycle (V) | 0.72087 / 0.75526 (first cycle after reset) | |
| `ocm_err_end_mv` (mV) | -0.42 | |
| `ocm_err_max_mv`, every cycle (mV) | +26.70 (first cycle after reset) | |
| `ocm_err_late_max_mv`, from cycle 100 (mV) | -0.46 | |
| `ocm_drift_mv`, last 100 cycles (mV) | -0.013 | |
| `ocm_in_range` | 1 | |
| `vcmo_end_v`, `vcmi_end_v` (V) | 0.72280, 0.34561 | |

Both common modes settle and stay: X at 0.247 V (the plan's
VCMI - k(Vicm - VCMI) = 0.346 - 0.25 x 0.404 = 0.245 V), drifting by
17 uV over the last 100 cycles; the output common mode 0.4 mV under VCMO.
X sits 7 mV above the bottom of the 0.24-0.33 V range at this corner and
input common mode.

## The model's long records (`make model-step`, `make model-startup`)

On the joined-plate cells (commit a766eba, `make model-step`, 2026-12-26,
exit 0; the model bench at tt of that commit read ugf_khz 20.733 kHz
(model) against 20.767 kHz (transistors), a = 54.86 fF / 4211.5 fF =
0.013027): the step over the whole output range, -267.07 to +264.45 mV,
deviates at most 0.139% from the mid-scale step (+260.54 / -260.55 uV),
at -249.9 mV on the negative step; the step bench's own measure on its
stimulus reads 0.145% (`leak_mv` -0.029). `make model-startup` was not
run on these cells. The record of the fourth landing's cells follows.

Records too long for CI run on the real-number model (model/baudrel.sv
with rtl/phasegen.sv inside), its parameters from the model bench at tt
(`signoff sim signoff/baudrel.toml model --corner tt --out
build/runs/sim_model_tt`, recorded in build/runs/model_params.txt: the
block simulations of share extracted and the other blocks schematic).
Run on 2026-12-26 on a clean clone of commit e389af8 with `make
model-step model-startup` (exit 0). The figures come from the model, with
parameters from the schematic and the extracted share; the model bench
there read ugf_khz 21.427 kHz (model) against 21.350 kHz (transistors),
0.357%; a = Ceff/Cint = 56.70 fF / 4211.7 fF = 0.013463; OTA gain
36043 / 41207 / 36043 at -250 / 0 / +250 mV; Gm 40.04 uA/V, 37.98 at
both ends; Vos -0.0064 mV.

| record | figure | value |
|---|---|---|
| step, the whole output range cycle by cycle (-270 to +262 mV, 1975 cycles of +20 mV and 1976 of -20 mV) | worst deviation from the mid-scale step (as the step row) | 0.139% (at +250 mV, -20 mV input) |
| | mid-scale step +20 / -20 mV | +269.17 / -269.34 uV |
| step, the step bench's own stimulus read by the step bench's measure | `dev_pct`, `leak_mv` | 0.150%, -0.030 mV (the transistors at tt: 0.23%) |
| start-up from reset | RSTI falls | 1.0055 us, 10 cycles after RST_N rises (and 10 again after a second reset, at 6.3055 us) |
| | output during RSTI | 0 differential, common mode at VCMO (largest error 0) |
| | first step after RSTI | 269.17 uV = a (vid + Vos) |
| | after 40 cycles | 10.766 mV, 0.0026% below 40 steps (the finite-gain leak) |

The model carries the finite-gain leak and the charge per cycle, not the
common-mode settling after reset that the transistors' step at slow and
cm_startup show (design notes 30, 38): its step record is flatter than
the transistors' (0.15% against 0.23% at tt).

## ngspice's stops (`make stops`, design review E3)

The step deck's first 2 us at slow (`bench/step_head.sp`, which includes
the step deck's stimulus) with the IREF pin's fixture capacitor at 100 to
202 fF in 3 fF steps (35 runs, design notes 37's time-point variants),
and the offset bench at slow over 30 mismatch samples with the nominal
run that `signoff sim` makes beside them (31 runs); `python3 -m
measure.stops` counts a run as stopped when its log holds an ngspice
error or its record ends early. Share extracted, the other blocks
schematic. Each line is one run of that set on 2026-12-26 on this
machine (8 cores); the decks of the first two had the second try, and
the count there is of first tries (retry.txt), read from each run folder.

| cells and benches | step variants | offset samples and nominal | where the stops came |
|---|---|---|---|
| commit ace6d07 (long-channel delay stages, ideal 10 uA reference) | not run (design notes 37: 2 of 35) | 6 of 31 (nominal, samples 5, 12, 17, 26, 29) | 54.0-54.3 or 69.5-70.0 ns after CLK rises |
| RC delay stages, ideal reference (scratch copy of the project) | not run | 0 of 31 | |
| RC delay stages, the reference with compliance, trtol=20 (scratch, not this landing) | 1 of 35 (ciref = 196 fF) | 1 of 19 (sample 23; the run was stopped there) | 55.2 ns (P2 starts) |
| this landing (`make stops`, step part on commit e864727 with the comment edits of 88cc9ef, offset part on 88cc9ef; build/runs/stops.txt) | 0 of 35 | 1 of 31 (sample 26, at 0.2757 us) | 70.7 ns (P3 starts, in the reset count) |

So the record of this landing is 1 stop in 66 runs, not 0 (pending
`baudrel-stop-record`); its cause, a NaN from one device evaluation
during the reset count, is traced in design notes 45.

## The clkgen record (`make clkgen`, design review G2)

clkgen alone (`bench/clkgen.sp`: an ideal supply, CLK through 50 Ohm with
1 ns edges, RST_N low 0-330 ns and 2030-2150 ns, the port loads of the
cell's header as ideal capacitors, 3.5 us) in `runs/clkgen.toml`, the
project's configuration with this bench, two more corners (`ff_cold`: ff,
1.32 V, -40 C, passives bcs; `ss_hot`: ss, 1.08 V, 85 C, passives wcs) and
its own rows on the phase order; `python3 -m measure.clkgen` reads each
run's record. `make clkgen` on commit 5908d21 (the cell of this section,
whose header took these figures in the next commit), 2026-12-26, this
machine, schematic (clkgen is not drawn), no mismatch, two runs at a
time; build/runs/clkgen.txt holds both commands, their output and exit 0:

    signoff sim runs/clkgen.toml clkgen --corner slow,tt,fast --samples 0 -j 2 --out build/runs/sim_clkgen
    signoff sim runs/clkgen.toml clkgen --corner ff_cold,ss_hot --samples 0 -j 2 --out build/runs/sim_clkgen_temp

Every row of `runs/clkgen.toml` was met at the five corners. The order of
design review G2, each the smallest over the 32 cycles from 150 ns on
(ns; gaps from a group's last output leaving 10% of VDD, 90% for a
complement, to the next group's first reaching it; leads at VDD/2):

| figure | row | slow | tt | fast | ff -40 C | ss 85 C |
|---|---|---|---|---|---|---|
| `p3e_lead_ns` P3/P3B end after P3E/P3EB | >= 0.5 | 1.518 | 0.974 | 0.730 | 0.711 | 1.428 |
| `pj_after_p1_ns` PJ arrives after P1 left | >= 1 | 3.360 | 2.092 | 1.444 | 1.562 | 2.974 |
| `pj_after_p3e_ns` PJ/PJB end after P3E/P3EB | >= 0.5 | 1.618 | 1.012 | 0.726 | 0.719 | 1.516 |
| `p1_after_pj_ns` P1 arrives after PJ left | >= 1 | 2.769 | 1.861 | 1.473 | 1.461 | 2.495 |
| `gap_p1_p2_ns` | >= 1 | 3.038 | 1.930 | 1.412 | 1.451 | 2.703 |
| `gap_p2_p3_ns` | >= 1 | 3.028 | 1.926 | 1.396 | 1.432 | 2.722 |
| `gap_p3_p1_ns` | >= 1 | 2.786 | 1.848 | 1.435 | 1.435 | 2.503 |
| `lead_p1e_ns` P1/P1B end after P1E | >= 0.5 | 1.381 | 0.864 | 0.624 | 0.605 | 1.318 |
| `lead_p2e_ns` P2 ends after P2E | >= 0.5 | 1.315 | 0.850 | 0.657 | 0.645 | 1.201 |
| `rsti_sync_edges_min`/`_max` CLK edges, synchronised release to RSTI's fall | 8 | 8 / 8 | 8 / 8 | 8 / 8 | 8 / 8 | 8 / 8 |
| `idd_ua` average I(VDD), 1.4-2.0 us (uA) | <= 20 at tt | 14.16 | 15.82 | 18.94 | 17.76 | 14.23 |

The times, widths, skews, edges and reset figures of the same runs are
the table in the cell's header. The P3-P1 gap is the gap from P3 to the
next P1 (P3 now ends about 1 ns after CLK rises, with PJ), and PJ-P1 is
the same edge seen from the join, which ends with P3.

Cost, scratch (not a bench of the project): clkgen alone with its port
loads, 25 cycles at tt (`tran 1n 2.5u`, gear, reltol 1e-4, rshunt 1e12,
RST_N released at 300 ns), one ngspice core each, this cell and the cut
before it (commit 70ce33a, with its own port list and loads) started
together in the same deck, on a machine shared with other work (load 9-12
on 8 cores):

| pair | cut before: points, s | this cell: points, s | ratio of seconds |
|---|---|---|---|
| 1 | 10,825, 55.5 | 12,193, 86.4 | 1.56 |
| 2 | 10,825, 60.4 | 12,193, 77.5 | 1.28 |
| 3 | 10,825, 79.9 | 12,155, 87.9 | 1.10 |
| 4 | 10,825, 69.9 | 12,155, 109.5 | 1.57 |
| 5 | 10,825, 62.0 | 12,155, 94.4 | 1.52 |

Pairs 1 and 2 ran the first cut of this cell (the join's OAI gate with
0.3 um NMOS, design notes 47); pairs 3-5 the cell of the record. The
seconds move by up to 1.44 times between runs of one deck here; the time
points (1.12 times as many: 486 a cycle against 433 over the 25) and the
devices (240 MOS and 7 RC stages against 210 and 6, 1.14 times) are the
steadier figures, and together suggest about 1.28 times the time a
cycle in clkgen alone; the runs read 1.38 over pairs 3-5. The added
points gather at P3E's fall (a new edge about 1 ns before P3's and PJ's)
and at PJ's rise (about 0.3 ns after P2's).

Cost of clkgen's parts, scratch (design review D3, E6; design notes 53):
the same deck (clkgen alone with the record's port loads, 25 cycles at tt,
`tran 1n 2.5u`, gear, reltol 1e-4, rshunt 1e12, RST_N released at 300 ns),
schematic, ngspice-45 on one thread, two runs at a time on this machine
while other work ran (load 3-7 on 8 cores), 2026-12-26, on the cell of
commit 352fc2a (the record's circuit) and copies of it outside the
repository. Points, iterations and seconds from ngspice's `rusage`
(accepted and rejected points; analysis time). Each deck's points and
iterations were the same in every run of it; its seconds moved by up to
1.36 times.

| deck | MOS | points, accepted + rejected | iterations | seconds, each run | median |
|---|---|---|---|---|---|
| the cell | 240 | 12,155 + 4,436 | 61,414 | 97.9, 71.8, 72.9, 77.2, 72.2, 86.9, 78.6 | 77.2 |
| sequencer ideal: done and its complement from a PWL (falling at 1306 ns, the cell's at 1208 ns), the RSTI drivers kept | 100 | 11,949 + 4,275 | 59,361 | 39.5, 32.1, 38.1, 34.7, 32.3 | 34.7 |
| sequencer held still: its 140 MOS kept, its clock and reset tied to the rails, done from the PWL | 240 | 11,966 + 4,243 | 59,452 | 71.1, 79.3, 82.0, 69.7 | 75.2 |
| sequencer ideal, P3's early/late stage 0.5 um long (P3E's lead 0.57 ns, against 1.05) | 100 | 11,679 + 4,100 | 57,648 | 33.5, 29.2 | |
| sequencer ideal, the three early/late stages 0.5 um long | 100 | 11,268 + 3,879 | 55,924 | 31.3, 26.8 | |
| sequencer ideal, P3 and P3B taken from P3E's node, its stage 0.5 um (P3 0.08 ns after P3E, PJ 0.59 ns) | 100 | 11,866 + 4,340 | 59,439 | 36.9, 35.8 | |
| sequencer ideal, P1, P2 and P3 so taken, the three stages 0.5 um | 100 | 10,983 + 3,819 | 55,674 | 38.7, 36.9 | |
| sequencer ideal, each feedback stage (x1, f2, f3) squared by two minimum inverters | 112 | 12,252 + 4,434 | 63,738 | 36.1, 36.7 | |
| sequencer ideal, itl4=40 (ngspice's default 10) | 100 | 11,949 + 4,275 | 59,361 | 30.2 | |
| sequencer ideal, the rppd resistors as ideal resistors of 260 Ohm a square | 100 | 11,553 + 4,091 | 56,814 | 28.6, 28.7 | |
| the cell, the rppd resistors as ideal resistors | 240 | 11,744 + 4,209 | 59,127 | 79.6, 70.0 | |
| the cell, count bits 1 and 2 reset in their masters only, done clocked by bit 2's fall with its input high, no NOR3 (RSTI falls 0.42 ns later) | 230 | 12,134 + 4,404 | 61,047 | 79.5, 91.6 (the cell beside them: 86.9, 78.6) | |

The itl4 deck ran once: its iterations equal the sequencer-ideal deck's to
the last one, so no point is rejected for want of Newton convergence.
ngspice's load time (device evaluation) was 88-93% of each run's analysis
time. Points a cycle, accepted, in the cell's run (the rows written by
`wrdata`; ns after CLK starts to rise), over the 11 operating cycles from
1.405 us and over the 8 reset cycles from 0.405 us:

| ns after CLK starts to rise | edges | operation | reset count |
|---|---|---|---|
| 0-1 | CLK rises | 24.9 | 25.1 |
| 1-3.2 | P3E falls, then P3, P3B, PJ, PJB | 66.4 | 76.2 |
| 3.2-7 | x1's ramp, P1, P1E, P1B rise | 58.3 | 58.5 |
| 50-51 | CLK falls | 23.0 | 23.5 |
| 51-53 | P1E falls, then P1, P1B | 57.0 | 57.1 |
| 53-57 | f2's ramp, P2, P2E rise, then PJ, PJB | 59.0 | 59.0 |
| 61.5-64.5 | P2E falls, then P2 | 60.2 | 60.6 |
| 64.5-68 | f3's ramp, P3, P3E, P3B, P3EB rise | 48.5 | 52.5 |
| elsewhere | (the 1 ns step bound) | 80.2 | 80.4 |
| all | | 477.5 | 493.0 |

So, in clkgen alone at tt: the sequencer about half of the time (its 140
MOS standing still in operation cost by their count, about 0.29 s each
over the 25 cycles), the phase generator's 100 MOS and seven rppd the
other half (the rppd about 6 s), and the points set by the phase
generator's eight edge clusters, about 400 of the 478 a cycle. No change
to the cell was made (design notes 53).

The same split in the whole IP at tt (the ugf bench: 219 cycles, share
extracted), schematic, 2026-12-26, this machine (load about 6 on 8
cores), two runs at a time: the cell, by `signoff sim signoff/baudrel.toml
ugf --corner tt --samples 0 --out /work/scratch/cost/ugf0` and by hand on
a copy of that run's deck and cells with `rusage`; beside each, a copy
with clkgen's sequencer replaced by ideal sources as above (done from a PWL
falling at 1207.5 ns, where the cell's RSTI falls):

| deck | points, accepted + rejected | iterations | ngspice seconds | ugf_khz |
|---|---|---|---|---|
| the cell (signoff's run) | 96,446 accepted | not printed | 964 (deck written to record written) | 20.767 |
| the cell (by hand) | 96,446 + 32,370 | 492,720 | 967.6 | 20.7665 |
| sequencer ideal (first) | 96,137 + 31,905 | 492,832 | 524.9 | 20.7665 |
| sequencer ideal (second) | 96,137 + 31,905 | 492,832 | 522.7 | 20.7665 |

ugf_khz from measure.post ugf on each record (the by-hand runs read by
hand with `--dir`). The sequencer's 140 MOS, standing still after the
first 12 cycles, take about 46% of this bench's time at tt (443 s of 966,
about 3.2 s a device), with the same iterations; ugf_khz moves by under
0.001%. The seconds are higher than the about 690 s of an earlier scratch
run of the same deck, on a machine more loaded.

Not run: the record with mismatch; the power-up ramp and the operating
point without rshunt on this cut (the header's lines are from the cuts
before). The whole IP with this clkgen runs in every whole-IP bench of CI
since the top cell connects its ports (README, Results).

## The output's high end at ss, 1.08 V, 85 C (design notes 56)

Runs of 2026-12-27 on this machine, `signoff sim` with share extracted
and the other five blocks schematic, no mismatch, one ngspice thread a
run, several runs sharing the cores. "Before" is the cells of commit
9e55754; "after" the cells of commit 62e9f63 (VCMO from a diode's Vgs
plus I*R to VSS); the attempts are scratch copies of the tree with only
the VCMO strip's length changed (the bias cell of 9e55754 otherwise).
ss_hot is `signoff/baudrel_hot.toml`'s corner (ss, 1.08 V, 85 C, passives
wcs); ff_cold (ff, 1.08 V, -40 C, bcs) and ss_bcs (ss, 1.08 V, -40 C,
bcs) a scratch configuration with the same cells and benches.

`step` (`dev_pct`, %), `signoff sim ... step --corner C`:

| cells | ss_hot | slow | tt | fast | ff_cold | ss_bcs |
|---|---|---|---|---|---|---|
| before (strip 48 um, VCMO +0.24 mV/K) | 2.591 | 0.472 | | | 0.216 | 0.518 |
| strip 37 um | 1.055 | 0.558 | | | | |
| strip 33 um | 0.801 | 0.587 | | | | |
| strip 29 um | 0.629 | 0.649 | | | | |
| strip 25 um (attempt 1) | 0.521 | 0.709 | 0.173 | 0.204 | 0.185 | 0.652 |
| after (diode Vgs plus 57 kOhm to VSS) | 0.543 | 0.478 | | | 0.201 | 0.717 |

With the 25 um strip at slow the output common mode, read 1 ns before
each P1, sat 11 mV below VCMO at the +-264 mV ends of the step bench
(0.5 mV before), from 0.8 mV at 166 mV: the regulated NMOS cascode kept
0.15 V above the fold node there.

`ota_ac` (`gain_db` / `pm_deg` / `cm_pm_deg`): before, ss_hot 53.83 dB /
79.30 / 88.99 deg (the worst gain at P3, -250 mV); attempt 1, ss_hot
73.05 / 79.36 / 88.75 and slow 84.49 / 78.44 / 86.54; after, ss_hot
72.62 / 79.34 / 88.75 and slow 79.08 / 78.62 / 86.72.

`startup` after (`cm_err_mv`, `bias_settle_us`): 0.038 / 0.771 / 0.315
mV and 0.356 / 0.556 / 0.656 us at tt / slow / fast; at ss_bcs
(`signoff sim runs/crossings.toml startup --corner ss_bcs --samples 0`,
share's schematic) 0.173 mV and 0.956 us. `gm` after, gates at VCMO:
40.06 / 39.63 / 40.90 uA/V at tt / slow / fast, 35.14 uA/V at ss_hot.

The levels at the twelve corners of process, supply and temperature
(passives paired with the process: tt typical, ss wcs, ff bcs), scratch
DC runs of the bias cell and the OTA with ideal servos holding the
output's common mode at VCMO and its difference at 0 and +-250 mV, the
summing nodes at VCMI. The high end's room is VDD less VCMO + 0.125 V
(the PMOS load and cascode), the low end's VCMO - 0.125 V less the fold
node (the regulated NMOS cascode):

| corner (process, VDD, temperature) | VCMO before / after (V) | high end's room before / after (V) | low end's room before / after (V) | OTA DC gain at +-250 mV before / after (dB) |
|---|---|---|---|---|
| tt, 1.08 V, -40 C | 0.673 / 0.657 | 0.282 / 0.298 | 0.214 / 0.198 | 87.2 / 87.8 |
| tt, 1.08 V, 85 C | 0.701 / 0.614 | 0.254 / 0.341 | 0.309 / 0.223 | 72.0 / 87.3 |
| tt, 1.32 V, -40 C | 0.690 / 0.675 | 0.505 / 0.520 | 0.230 / 0.214 | 93.8 / 94.0 |
| tt, 1.32 V, 85 C | 0.718 / 0.629 | 0.477 / 0.566 | 0.324 / 0.235 | 92.8 / 94.1 |
| ss, 1.08 V, -40 C | 0.723 / 0.720 | 0.232 / 0.235 | 0.222 / 0.220 | 83.1 / 83.3 |
| ss, 1.08 V, 85 C | 0.753 / 0.682 | 0.202 / 0.273 | 0.318 / 0.247 | 58.0 / 77.0 |
| ss, 1.32 V, -40 C | 0.742 / 0.741 | 0.453 / 0.454 | 0.239 / 0.238 | 92.1 / 92.1 |
| ss, 1.32 V, 85 C | 0.771 / 0.698 | 0.424 / 0.497 | 0.335 / 0.261 | 91.1 / 92.6 |
| ff, 1.08 V, -40 C | 0.623 / 0.593 | 0.332 / 0.362 | 0.205 / 0.175 | 89.8 / 90.7 |
| ff, 1.08 V, 85 C | 0.649 / 0.548 | 0.306 / 0.407 | 0.298 / 0.196 | 83.4 / 90.2 |
| ff, 1.32 V, -40 C | 0.639 / 0.609 | 0.556 / 0.586 | 0.219 / 0.189 | 95.1 / 95.5 |
| ff, 1.32 V, 85 C | 0.665 / 0.560 | 0.530 / 0.635 | 0.312 / 0.207 | 93.2 / 94.2 |

The receiver node's ends after (`signoff sim signoff/baudrel.toml gm
--corner tt,slow,fast --at vrx=0.4,0.5,0.9`, gates at VCMO; and the same
on `signoff/baudrel_hot.toml` at ss_hot): Gm 36.71 / 38.22 / 36.48 /
27.70 uA/V at 0.4 V, 39.87 / 39.46 / 40.66 / 34.77 at 0.5 V and 40.46 /
40.06 / 41.28 / 35.46 at 0.9 V at tt / slow / fast / ss_hot.

## The power-up ramp under which `cm_startup` holds

`cm_startup` is judged on the startup bench's power-up: VDD and the
reference's supply from 0 in 1 us, RST_N released two cycles after VDD
reaches 90%, the output common mode read 1 ns before each P1. The same
bench at slow with a faster ramp (`signoff sim signoff/baudrel.toml
startup --corner slow --at tvdd=100n --at trst=290n`, and `--at
tvdd=10n --at trst=209n`: RST_N again two cycles after 90%), share
extracted; `cm_err_mv` (mV), the worst read from the 20th cycle after VDD
reaches 90% on, which in each run here but the CI run is the 20th
cycle's read:

| cells | 1 us | 100 ns | 10 ns |
|---|---|---|---|
| commit 9e55754 | 0.785 (CI run of 273aae0, the worst of its 13 reads) | 1.751 | |
| strip 25 um (attempt 1 above) | 0.719 | 2.475 | 2.772 |
| commit 62e9f63 | 0.771 | 1.045 | 1.130 |

On commit 62e9f63's cells the common mode comes within 1 mV at the 21st
cycle with either fast ramp and reads 0.33 mV at the record's end.

## CI runs before this landing

Moved from the README (its Results section gives the last CI run only).

- CI run of commit 273aae0 (`.ci/run` on a clean clone, empty HOME,
  2026-12-26, 8 cores): exit 2 after 53.1 minutes (make test 3185 s:
  `baudrel.toml`'s rows 2958 s, its faults 178 s; `baudrel_schematic.toml`
  2032 s beside them); `baudrel.toml` SIGNOFF FAIL on `model_ugf`, which
  had no value at fast (design notes 55), its other 26 items met;
  `baudrel_schematic.toml` and `share.toml` SIGNOFF PASS. Its figures:
  ugf 20.77 / 20.68 / 20.88 kHz (schematic 20.16 / 20.11 / 20.17), step
  0.195 / 0.472 / 0.235%, ota_gain 88.1 / 78.7 / 86.3 dB, ota_pm 78.6 /
  78.7 / 76.7 deg, cm_pm 88.9 / 86.7 / 89.5 deg, cm_startup 0.074 / 0.785
  / 0.600 mV, gm 40.04 / 39.64 / 40.66 uA/V (gates at 0.70 V), offset
  5.61 mV, noise 20.3 / 16.7 / 23.5 nV/rtHz, supply 106.2 uA (schematic
  104.3), bias_settle_us 0.356 / 0.556 / 0.756 us, at tt / slow / fast.

- CI run of commit e389af8 (`.ci/run` on a clean clone, empty HOME,
  2026-12-26): `baudrel.toml` SIGNOFF OPEN (cm_startup unmet; step at
  slow with no value: ngspice stopped the deck's first transient at
  0.4745 us and its second try, measured outside signoff, read 0.57%);
  `baudrel_schematic.toml` and `share.toml` SIGNOFF PASS; 61.9 minutes
  (make test 3717 s; rows 2721 s, faults 954 s) on that session's
  machine. The figures of the fourth landing's README table are this
  run's.
- CI runs of commits 2f5c77a (36.0 minutes, make test 2157 s:
  `baudrel.toml`'s rows 1672 s, faults 465 s, `baudrel_schematic.toml`
  919 s and `share.toml` 46 s beside them) and a9b8cdc (34.6 minutes,
  make test 2075 s): the same verdicts, and each configuration's
  figures file the same as e389af8's run to the last digit.
- CI run of commit ace6d07 (review run, this machine, 8 cores): 41.8
  minutes (make test 2506 s; rows 1844 s, faults 639 s), the same
  verdicts; 16 ngspice runs on 8 cores while both configurations ran
  with `-j 8`.
- CI run of commit fec6e79 (before the model, logic and flow benches):
  50.4 minutes; eb15f2c: 49.6 minutes, exit 2 (the step row at slow,
  before it was pending); 992a6ed and 8aa26d5: the runs whose figures
  the schematic column marks (a) and (b).
- Schematic figures of earlier cells, kept in the README's table with
  their letters: (a) the CI run of commit 992a6ed (the bias servo at
  1 pF, the IREF link, ngspice's default vntol), (b) the CI run of
  commit 8aa26d5 (servo at 2 pF, the IREF link, default vntol), (c)
  scratch runs of `signoff sim signoff/baudrel.toml ota_ac` on
  2026-12-25 (the cells without the IREF link, servo 1 pF, vntol 10 uV).
  None is of this landing's cells (clkgen's delay stages, the benches'
  reference).

## Not run

- On this landing's VCMO (commit 62e9f63): `make crossings`, `make pins`
  (but gm at the receiver node's ends, above), `make r1`, `make r2`, `make
  vicm`, `make stops` and `make clkgen`; `step` at ff_wcs and at tt or ff
  with 1.08 V and 85 C; `ota_ac` at any corner outside CI; `ugf`,
  `offset` and `startup` at ss, 1.08 V, 85 C; the levels at the twelve
  corners with mismatch.
- `ugf` and `offset` at the input common-mode ends at fast, at ss_bcs or
  ff_wcs; `ota_ac` and `step` at the input common-mode ends; `gm` at the
  receiver-node ends at the passive crossings.
- X's common-mode run (`make r1`) in five of its six cases: slow at
  0.45 V, fast and ss_bcs at both input common modes; and at ff_wcs in
  none (VCMI is highest there: the startup bench printed `xcm_v` 0.385 V
  at 0.6 V input common mode, schematic).
- `make vicm` but for startup at tt, 0.45 V: startup at tt 0.75 V and at
  slow, and ugf at all four points, on this commit's cells.
- Any run with mismatch: neither the 30-sample offset row nor mismatch at
  the crossings or the pins' ends, and none with the larger servo
  capacitors.
- The model's records at slow or fast.
- `make stops` at tt or fast, or with more variants than its 66 runs; the
  crossings, pins, R1 and R2 on this landing's cells (clkgen's RC stages,
  the benches' reference).
- `make crossings`, `make pins`, `make r2` and `make runs` as whole
  targets: their commands were run one by one as given above (with fewer
  cores), not through make; `make r1` and `make vicm` ran through make,
  each narrowed to one case as given in their sections.
