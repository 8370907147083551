# Baudrel datasheet

DC-restore integrator for an optical receiver's limiting-amplifier chain,
IHP SG13G2, 1.08-1.32 V, -40 to 85 C.

Baudrel is a fully differential charge-sharing switched-capacitor
integrator with a 20 kHz unity-gain frequency at a 10 MHz clock. It
integrates the limiting amplifier's differential output and feeds a
correction current of 40 uA/V back to the receiver input, so that the
chain's DC offset is driven to zero. The charge-sharing input (Korkmaz and
Dundar, "A Solution to Low Power Switched Capacitor Integrator Design with
Reduced Effective Input Capacitance") samples the input on Cs = 200 fF,
shares it with Cshr = 600 fF and passes only the charge left on Cs to
Cint: an effective input capacitance of about 57 fF a side against
Cint = 4.1 pF, where a conventional integrator would need about 16 pF of
Cint for the same unity-gain frequency.

Every block is hand-written SPICE on the kit's sg13_lv devices, cap_cmim
and rppd. The switch network and capacitor array `share` is drawn (a
KLayout script from the kit's PCells); the other five blocks are
schematics with junction areas, estimated wire loads and MIM bottom-plate
parasitics. Figures below say which view and which run made them.

Status: the CI run of commit 62e9f63 (`.ci/run` on a clean clone,
2026-12-27, exit 0) ended SIGNOFF PASS on each of the four
configurations: `signoff/baudrel.toml` (the locked rows, 27 items, and 5
of 5 faults caught), `signoff/baudrel_hot.toml` (the project's rows at
ss, 1.08 V, 85 C), `signoff/baudrel_schematic.toml` and
`signoff/share.toml`. Only SIGNOFF PASS is a sign-off. Not released:
`signoff/pending` holds the plan's budgets, ends of the pins' ranges and
parts not built (Not met, not built, not run, below).

## Pins

| pin | direction | level, range | notes |
|---|---|---|---|
| VDD, VSS | supply | 1.08-1.32 V; power-up ramp 1 µs (the `cm_startup` condition) | about 105 uA at 1.2 V, tt, counting IREF and the gm tails (supply row) |
| CLK | input | CMOS, 10 MHz, 50% duty | one integrator cycle per period; the benches drive it through 50 Ohm with 1 ns edges |
| RST_N | input | CMOS, active low, asynchronous | RSTI holds the integrator at zero until the tenth CLK rising edge after RST_N rises |
| IREF | input | 10 uA into the pin; the pin sits at 0.387 / 0.442 / 0.334 V at tt / slow / fast | the bias cell's reference diode; the gm tails mirror it |
| INP, INN | input | 0.45-0.75 V common mode (0.6 V nominal), up to +-0.3 V differential | the limiting amplifier's output; sampled on Cs in P1 |
| IOUTP, IOUTN | output (current) | 0.5-0.9 V compliance at every corner (0.4 V at tt, slow and fast, not at ss, 1.08 V, 85 C; see pending) | correction current into the receiver input, about 10 uA each at balance; INP above INN integrates OUTP-OUTN up and sends more current into IOUTP |

Internal levels: VCMI 0.35 V (the bottom plates' and summing nodes'
reference, from a buffer that sinks and sources), the summing nodes
XP/XN at VCMI common mode (the joined top plates keep the input's common
mode off them), the OTA outputs at VCMO, +-125 mV each (+-250 mV
differential). VCMO is 0.64 V at tt and falls with temperature (0.72 V
at ss, 1.08 V, -40 C; 0.68 V at ss, 1.08 V, 85 C; 0.55-0.74 V over
process, supply and temperature), as the OTA's output window does. The
headroom cases are two, both at 1.08 V with ss devices: at 85 C the
output's high end, VCMO + 0.125 V, leaves the OTA's PMOS load and cascode
0.27 V, the least (they need about 0.25 V hot); at -40 C the low end,
VCMO - 0.125 V, leaves the regulated NMOS cascode 0.22 V above the fold
node (it needs about 0.2 V cold; 0.175 V at ff, 1.08 V, -40 C, the
least) (scratch DC runs, docs/runs.md). At the
end of the ugf bench's record (the CI run of commit 62e9f63): VCMI 0.348 / 0.350 /
0.338 V and the summing nodes 0.349 / 0.351 / 0.339 V at tt / slow / fast.

## Block diagram

```
 INP/INN --> share --XP/XN--> ota --OUTP/OUTN--> gm --> IOUTP/IOUTN (to the receiver input)
 (LA out)   Cs,Cshr,Cint  ^      ^ VCMFB   |        rppd degeneration
            switches      |      +-- cmfb <+
 CLK 10 MHz --> clkgen -- P1 P1B P1E P2 P2E P3 P3B P3E P3EB PJ PJB RSTI RSTIB
 RST_N -------+           one integrator cycle per CLK period
 IREF 10 uA --> bias -- VBP VBPC VBNC VBN, VCMI 0.35 V, VCMO 0.55-0.74 V
```

| block | what it is |
|---|---|
| `share` | the charge-sharing switch network and common-centroid array of 100 fF MIM units (Cs 2, hold capacitor Ch 2, Cshr 6, Cint 41 units a side, a dummy ring); the two sides' Cs top plates joined outside P1 by one transmission gate; drawn, 277.4 x 167.1 um |
| `clkgen` | P1 in the CLK-high half; P2 and P3 split the CLK-low half by one rppd-MIM delay; break-before-make gaps; early P1E/P2E/P3E; the top-plate join PJ from after P1 through P3, falling after P3E; two-flop reset synchroniser and a 3-bit count for RSTI (RTL: rtl/phasegen.sv) |
| `ota` | PMOS-input folded cascode with gain-boosted NMOS cascodes |
| `cmfb` | switched-capacitor common-mode feedback, refreshed in P3, joined in P1 |
| `bias` | cascode mirrors from IREF; VCMI buffer; VCMO from an NMOS diode's Vgs plus I*R, falling with temperature |
| `gm` | NMOS pair, rppd degeneration, 10 uA tail a side: Gm = 40 uA/V |

## Timing

| phase | CLK | what happens |
|---|---|---|
| P1 sample | high half | Cs's top plate T takes the input; its bottom plate B and Cshr's top plate M take VCMI (P1E opens first) |
| P2 share | low half, first part | B joins M: the input charge is shared between Cs and Cshr (P2E opens first); the two sides' top plates are joined (PJ), so T keeps the input's common mode and moves only differentially |
| P3 transfer | low half, second part | B on the summing node (P3E opens first), the top plates still joined (PJ opens after P3E, before P1): the charge left on Cs moves to Cint; B's reset to VCMI in each P1 holds the summing nodes' common mode at VCMI |
| RSTI | | summing nodes on VCMI, outputs shorted, Cs and Cshr discharged; the CMFB keeps running |

Reset: RST_N low raises RSTI at once. After RST_N rises, a two-flop
synchroniser and a 3-bit count hold RSTI until the tenth rising CLK edge
(the eighth after the synchroniser's output), so that the bias has
settled; RSTI falls just before that cycle's P1. The first integrating
cycle follows.

## Rows

Limits are the specification's (specification, Rows); project rows are
marked. Every figure is from the CI run of commit 62e9f63 at the three
corners of the locked limits: tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C,
passives wcs), fast (ff, 1.32 V, 85 C, passives bcs), and, in the second
table, at the project's corner ss, 1.08 V, 85 C, passives wcs. "Extracted
share": `signoff/baudrel.toml` and `signoff/baudrel_hot.toml`, whose
benches simulate share's extraction
(capacitance only) with the other five blocks schematic. "Schematic":
every block schematic (share with its estimated loads); the ugf and
supply rows from `signoff/baudrel_schematic.toml` in the same run; the
other rows were not run on the schematic of these cells.

| row | limit | extracted share, tt / slow / fast | schematic, tt / slow / fast | status |
|---|---|---|---|---|
| `ugf` unity-gain frequency (kHz) | 17-23 | 20.77 / 20.68 / 20.88 | 20.16 / 20.11 / 20.17 | met |
| `function_tt` correction-current ramp at +-20 mV (uA/ms) | 85.4-115.6, tt | 104.5 | | met |
| `function` the same at every corner (uA/ms) | 68.3-138.7 | 104.5 / 103.0 / 107.3 | | met |
| `offset` untrimmed, \|mean\| + 3 sigma of 30 samples at tt (mV) | 15 | 5.82 (mean -0.53, sigma 1.76) | | met |
| `step` deviation of the per-cycle step over +-250 mV (%) | 2 | 0.176 / 0.478 / 0.198 | | met |
| `ota_gain` loop gain at 100 Hz, worst of six held points (dB) | 60 | 89.3 / 79.1 / 86.2 | | met |
| `ota_pm` differential phase margin, worst point (deg) | 55 | 78.4 / 78.6 / 76.4 | | met |
| `cm_pm` common-mode phase margin, worst point (deg) | 55 | 88.7 / 86.7 / 89.4 | | met |
| `cm_startup` output common mode from the 20th cycle after power-up, worst of 13 reads (mV); VDD from 0 in 1 µs, RST_N released two cycles after VDD reaches 90%, read 1 ns before each P1 | 1 | 0.038 / 0.771 / 0.315 | | met |
| `gm` output transconductance, gates at VCMO (uA/V) | 32-48 | 40.06 / 39.63 / 40.90 | (the gm cell is schematic in both) | met |
| `supply` VDD + IREF + gm tails (uA) | 160, tt | 104.5 | 102.6 | met |
| `model_ugf` model against transistors, unity-gain frequency (%) | 5 | 0.160 / 0.360 / 0.135 | | met |
| `logic_bench` failed checks of the RTL's bench, reset test and the model's bench (Icarus) | 0 | 0 | | met |
| `flow_violations` stock OpenROAD flow on the sequencer's RTL | 0 | 0 | | met |
| `flow_setup` worst setup slack, slow and fast, 5% derate (ns) | >= 0 | 1.450 | | met |
| `flow_hold` worst hold slack, slow and fast, 5% derate (ns) | >= 0 | 0.122 | | met |
| `input_switch_r` P1 input gate over 0.3-0.9 V (kOhm), project row | 10 | 1.64 / 3.99 / 1.14 | (the gate alone) | met |
| `join_switch_r` top-plate join over 0.45-0.75 V (kOhm), project row | 10 | 1.66 / 4.28 / 1.10 | (the join alone) | met |
| `clock_rate` integrator cycle rate at the 10 MHz CLK (MHz), project row | 9.99-10.01 | 10.000 / 10.000 / 10.000 | | met |
| `ugf_short` unity-gain frequency of the offset bench's short run (kHz), project row | 17-23, tt | 20.77 | | met |
| `model_ugf_khz` the model's unity-gain frequency (kHz), project row | 17-23 | 20.73 / 20.76 / 20.85 | | met |
| `lu_b`, `m1_wide_space`, `m2_m5_wide_space`, `m1_m5_10um_space`, `tm2_wide_space` (violations), `lu_b_distance` (um): the project's rules script on the drawn share, project rows | 0; 20 | 0, 0, 0, 0, 0; 3.41 | | met |

With a VDD ramp of 100 ns or faster the output common mode at the slow
corner is still more than 1 mV from VCMO at the 20th cycle.

At ss, 1.08 V, 85 C, passives wcs (`signoff/baudrel_hot.toml`, the
output's high end; project rows with the specification's limits; same
run, extracted share):

| row | limit | ss, 1.08 V, 85 C | status |
|---|---|---|---|
| `ota_gain_ss_hot` loop gain at 100 Hz, worst of six held points (dB) | 60 | 72.6 | met |
| `ota_pm_ss_hot` differential phase margin, worst point (deg) | 55 | 79.3 | met |
| `cm_pm_ss_hot` common-mode phase margin, worst point (deg) | 55 | 88.8 | met |
| `step_ss_hot` deviation of the per-cycle step over +-250 mV (%) | 2 | 0.543 | met |
| `gm_ss_hot` output transconductance, gates at VCMO (uA/V) | 32-48 | 35.13 | met |

Stretch rows (same run):

| row | limit | extracted share, tt / slow / fast | schematic | status |
|---|---|---|---|---|
| `offset_stretch` untrimmed offset, \|mean\| + 3 sigma (mV) | 8 | 5.82 | | met |
| `noise_stretch` OTA input noise at 1 MHz, .noise estimate (nV/rtHz) | 30 | 20.3 / 16.7 / 23.5 | | met |

The offset's 30 samples, with the same seeds as before on a netlist
whose bias cell has two devices fewer: 5.82 mV (5.61 mV in the CI run of
273aae0, 9.04 mV in that of 59981b5).

share alone (`signoff/share.toml`, same run, extracted): zero DRC errors in
the kit's deck, LVS match; the unity-gain frequency that share alone sets
20.73 / 20.76 / 20.85 kHz on each side (17-23); effective input
capacitance 54.87 / 60.27 / 49.82 fF a side (42-63); P-N difference
0.0043 / 0.0040 / 0.0047% (0.1).

Printed beside the rows (same run, extracted share, tt / slow / fast): the
summing nodes' common mode 0.349 / 0.351 / 0.339 V (ugf), at VCMI 0.348 /
0.350 / 0.338 V whatever the input's common mode (design review E4;
docs/runs.md); `leak_mv` 0.032 / -0.092 / 0.037 mV (-0.096 mV at ss,
1.08 V, 85 C); the bias outputs settle within 1 mV 0.356 / 0.556 / 0.656
us after VDD reaches 90%, inside the reset, which ends about 1.1 us after
it (the plan's budget, 0.2 us, is not met: pending); the output common
mode's ripple over the startup record's last cycle 1.53 / 1.41 / 1.82 mV
and its average less VCMO -0.33 / +0.04 / -0.53 mV; Gm at +-250 mV 38.14
/ 38.03 / 38.64 uA/V (33.76 at ss, 1.08 V, 85 C); VCMO 0.643 / 0.720 /
0.560 V (the model bench's block run) and 0.682 V at ss, 1.08 V, 85 C;
the output common mode less VCMO at the end of P1 (offset bench, tt)
-0.63 mV without mismatch, -3.64 to +3.65 mV over the 30 samples (sigma
1.95 mV).

Faults planted in CI (same run, 113 s), each caught: `cint_miscount`
(Cint 31 units a side in the layout script and both share netlists, GDS
redrawn) by `ugf_short` and, as `cint_miscount_model`, by the model's
`model_ugf_khz` on its short bench; `gm_short_degeneration` by `gm`;
`phasegen_count_short` and `phasegen_sync_one_flop` (RSTI one cycle
early) by `logic_bench`; the layout fault `cshr_plate_to_vss` by LVS in
`share.toml`.

Ranges outside CI (docs/runs.md, schematic, before share was drawn and
before clkgen's RC stages, with the VCMO of the cells before this
landing's): the rows hold at slow and cold, at fast and hot with VDD at
1.08 V and at the passive crossings but `cm_startup`; the input common
mode at 0.45 and 0.75 V (ugf, offset at tt and slow). On this landing's
cells (docs/runs.md): `step` 0.201% at ff, 1.08 V, -40 C and 0.717% at ss
with bcs passives, 1.08 V, -40 C; `startup` at ss with bcs passives
0.173 mV. The
receiver node, gm bench with its gates at VCMO (commit 62e9f63,
schematic, docs/runs.md): Gm holds 32-48 uA/V from 0.5 to 0.9 V at tt,
slow, fast and ss, 1.08 V, 85 C, and at 0.4 V at tt, slow and fast (36.7
/ 38.2 / 36.5 uA/V) but not at ss, 1.08 V, 85 C (27.7 uA/V: pending).

## Curves

All from the records of the CI run of commit 62e9f63 (share extracted, the other blocks
schematic), drawn by `runs/plot_datasheet.py` (`make datasheet-plots`).

Integrator output over the ugf bench's run (+20 mV, then -20 mV, at each
corner):

![integrator output](datasheet/ugf-output.png)

Small-signal step per cycle at -250, 0 and +250 mV output against the
mid-scale step (the step row's figure):

![step over the output range](datasheet/step-levels.png)

OTA differential loop gain and phase in the two held phases at -250, 0
and +250 mV output, tt:

![OTA loop gain](datasheet/ota-loop.png)

Output common mode less VCMO from power-up (VDD from 0 in 1 us, RST_N
released two cycles after VDD reaches 90%):

![common mode from power-up](datasheet/startup-cm.png)

Gm of the output transconductor over its differential input:

![Gm](datasheet/gm-curve.png)

Input offset of the 30 mismatch samples at tt:

![offset samples](datasheet/offset-samples.png)

The drawn `share` (docs/share-layout.png):

![share layout](share-layout.png)

## Model

`model/baudrel.sv` (module `baudrel_model`) is a real-number
SystemVerilog model of one integrator cycle a CLK period, for Icarus; the
sequencer's RTL (`rtl/phasegen.sv`) makes its phases and RSTI. Per cycle
n, with a = k Cs / Cint and k = Cs / (Cs + Cshr) = 1/4:

```
P1 falls:  vs        = vid
P3 rises:  vod(n+1)  = vod(n) + a (vs + Vos) - a vod(n) / (k A(vod(n)))
P1 rises:  vocm(n+1) = VCMO + CM_KEEP (vocm(n) - VCMO)
always:    IOUTP - IOUTN = integral of Gm(v) dv from 0 to vod, within 2 I_tail
RSTI:      vod = 0, vocm = VCMO
```

A(vod) is the OTA's DC gain, linear between its values at -250, -125, 0,
+125 and +250 mV; Gm(v) is the quadratic through Gm at -250, 0 and
+250 mV. The unity-gain frequency is a f_clk / (2 pi) once a cycle.

The `model` bench (`signoff/baudrel.toml`, `model/run.py`) takes the
parameters at each corner from short block simulations of the cells
themselves (share alone, extracted: Ceff and Cint; the OTA's gain at five
output levels and VCMO; the gm cell's curve; the cmfb's capacitances),
runs the whole IP on transistors for 25 cycles at +20 mV and 25 at
-20 mV, and the model on the same stimulus. The short bench
`model_blocks` (`model/run.py --blocks`) runs the block simulations and
the model alone, with Vos = 0 (the differenced slopes cancel it), and
carries the model's own row `model_ugf_khz` and the Cint fault's second
entry (design review E6). The CI run of commit 62e9f63 (model from block
simulations of the schematic blocks with share extracted; the transistor
run with share extracted, from the ugf deck's reset):

| figure | tt | slow | fast |
|---|---|---|---|
| Ceff a side (fF) | 54.86 | 60.27 | 49.82 |
| Cint a side (fF) | 4211.5 | 4620.8 | 3802.8 |
| a = Ceff / Cint | 0.013027 | 0.013042 | 0.013102 |
| OTA gain A at -250 / 0 / +250 mV | 42017 / 45884 / 42017 | 14627 / 21551 / 14627 | 50286 / 51932 / 50286 |
| Gm at 0 mV; at -250 and +250 mV (uA/V) | 40.06; 38.14 | 39.63; 38.03 | 40.90; 38.64 |
| tail current a side (uA) | 9.71 | 9.48 | 9.87 |
| Vos from the transistor run (mV) | -0.0005 | +0.0002 | -0.0005 |
| VCMO (V) | 0.643 | 0.720 | 0.560 |
| unity-gain frequency, model (kHz) | 20.733 | 20.758 | 20.852 |
| unity-gain frequency, transistors (kHz) | 20.767 | 20.683 | 20.880 |
| `model_ugf` difference (%), limit 5 | 0.160 | 0.360 | 0.135 |
| correction-current ramp, model / transistors (uA/ms) | 104.4 / 104.5 | 103.4 / 103.0 | 107.2 / 107.3 |

The model against the transistors over the bench's run at tt:

![model against transistors](datasheet/model-output.png)

Records too long for CI run on the model with the tt parameters of a
model bench run (`python3 model/records.py step --params` with the
parameters of the CI run of 62e9f63 at tt, the command of `make
model-step` on the parameters that it would make again): the step over
the whole output range, -267 to +264 mV cycle by cycle, deviates at most
0.119% from the mid-scale step (+260.54 / -260.55 uV at +20 / -20 mV);
read by the step bench's own measure on the step bench's stimulus, 0.124%
(the transistors at tt: 0.176%, same CI run). From `make model-startup` on commit
59981b5 (the cells before this landing; not run again): RSTI falls 1.0055
us after RST_N rises (ten cycles), the output stays at zero differential
while RSTI is high, the first step is 269.17 uV = a (vid + Vos), and
after 40 cycles the output is 10.766 mV, 0.0026% below 40 steps (the
finite-gain leak). The model carries the
charge per cycle and the finite-gain leak, not the common-mode settling
after reset that the transistors' `cm_startup` and step at slow show, so
its step record is flatter than theirs. The step-levels plot above
marks the model's record beside the transistors'.

## Logic

`rtl/phasegen.sv` is the sequencer of `clkgen` in synthesisable
SystemVerilog: P1 = CLK, P2 = CLK low before the delay tap CLKD rises,
P3 = CLK low after it; a two-flop synchroniser on RST_N's release and a
3-bit count, RSTI falling at the tenth CLK rising edge after RST_N rises.
In the RTL RSTI falls at the rising edge that starts P1 (one flop's
clock-to-output after it); in `clkgen` and in the model P1 rises after
its break-before-make gap, so RSTI is low first.

The `logic` bench (Icarus, `bench/logic/run.py`) runs three self-checking
benches: the RTL's phases every nanosecond and its reset count against a
reference, with RST_N released and pulled low near each CLK and CLKD edge,
mid-phase and once during the count; a reset test that fails on any
unknown output after reset (CLK unknown and CLKD undriven until the clock
starts, a second reset mid-run); and the model around the RTL (RSTI's
timing, the output held during RSTI, one step a cycle at P3, the sign), and the new phase order (PJ low in P1, high through P2 and P3; P3E within P3). CI run of commit 62e9f63: 0 failed (`logic_bench`,
limit 0). The two planted RTL slips (the count one short; the
synchroniser's second flop skipped), each RSTI one cycle early, fail 1430
checks each.

The `flow` bench (`flow/run.sh`) takes the RTL through the kit's stock
OpenROAD flow (platform ihp-sg13g2, 10 MHz on CLK, the slow and fast
corners with a 5% derate) and the platform's DRC deck with its global
density rules off (they judge a whole chip after fill). CI run of commit
62e9f63: 0 violations, worst setup slack 1.450 ns, worst hold slack
0.122 ns. From a run of `flow/run.sh`
on the same flow files (2026-12-26, the working tree of the fourth landing):
synthesis gives 22 cells, 451.8 um^2 (6 flops, 65% of it), 515 um^2 after
clock-tree synthesis, 14% of a 96.48 x 98.28 um die.

## Not met, not built, not run

The list that CI prints, `signoff/pending`, holds every row not met and
every part not built, each with its reason and best figure:

| item | what is open | best figure (run) |
|---|---|---|
| bias settling (plan budget) | the bias outputs within 1 mV of final 0.2 us after VDD reaches 90% | 0.356 / 0.556 / 0.656 us at tt / slow / fast (CI run of commit 62e9f63), inside the reset |
| OTA settling in P3 (plan budget) | 0.1% within P3 | not measured on the final OTA (0.14% at tt in the first cut) |
| operating point without rshunt | the benches need rshunt = 1e12 for the slow corner's operating point | a circuit that needs none is not built |
| CI time | at most 30 minutes on 8 cores | 54.4 minutes (CI run of commit 62e9f63) |
| ngspice's stops | no stop in `make stops` (35 step variants and 31 offset runs at slow) | 1 stop in 66 runs on the cells of commit 88cc9ef (design notes 45); two later events: design notes 55 and the held decks (bench/held.sp); `make stops` not run on the cells of 62e9f63, whose CI run logged no ngspice stop |
| receiver node at 0.4 V | gm 32 uA/V at the pin range's low end | 27.7 uA/V at ss, 1.08 V, 85 C; 36.7 / 38.2 / 36.5 uA/V at tt / slow / fast (gm bench, gates at VCMO, commit 62e9f63, schematic); the range that holds at those four is 0.5-0.9 V |
| input common mode at 0.45 and 0.75 V | startup's common-mode error 1 mV at the input's ends | 1.61 / 1.54 mV at tt, 0.34 / 1.68 mV at slow (make vicm on commit 241f814, share extracted; design notes 54; not run on this landing's VCMO) |
| the closed DC-restore loop | the model closing the loop around a bench receiver model (specification, Rows) | not built |

The datasheet states the ranges that the runs show: the receiver node
0.5-0.9 V (0.4 V at tt, slow and fast), the input common mode 0.45-0.75 V.
