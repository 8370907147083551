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
4 pF a side, where a conventional integrator would need 16 pF.

This is the first cut: every block is hand-written SPICE on the kit's
sg13_lv devices, cap_cmim and rppd, simulated as a schematic with junction
areas, estimated wire loads and MIM bottom-plate parasitics. Nothing is
drawn yet, and there is no model or RTL yet (see `signoff/pending`).

## Block diagram

```
 INP/INN --> share --XP/XN--> ota --OUTP/OUTN--> gm --> IOUTP/IOUTN (to the receiver input)
 (LA out)   Cs,Cshr,Cint  ^      ^ VCMFB   |        rppd degeneration
            switches      |      +-- cmfb <+
 CLK 10 MHz --> clkgen -- P1 P1E P2 P2E P3 RSTI (each with its complement)
 RST_N -------+           one integrator cycle per CLK period
 IREF 10 uA --> bias -- VBP VBPC VBNC VBN VBG, VCMI 0.35 V (follower), VCMO 0.70 V
```

| cell | file | what it is |
|---|---|---|
| `share` | cells/share.spice | the charge-sharing switch network and capacitor array: P1 input gate sized at the slow corner, sharing through Cs's bottom plate, Cint 41 units a side |
| `clkgen` | cells/clkgen.spice | P1 in the CLK-high half, P2 and P3 in the CLK-low half split by a long-channel delay chain, break-before-make, early P1E/P2E, two-flop reset synchroniser and 8-cycle RSTI count |
| `ota` | cells/ota.spice | PMOS-input folded cascode with gain-boosted NMOS cascodes |
| `cmfb` | cells/cmfb.spice | switched-capacitor common-mode feedback |
| `bias` | cells/bias.spice | mirrors from the 10 uA reference, VCMI follower, VCMO replica |
| `gm` | cells/gm.spice | NMOS pair with rppd degeneration, one 10 uA tail a side |
| `baudrel` | cells/baudrel.spice | the top: connects the six cells |

## Results

RESULTS_TABLE

## Set-up

The project needs the sign-off command `signoff` (installed on the
machine, not part of this repository), ngspice 45, the IHP SG13G2 kit under
`PDK_ROOT`, GNU make and Python 3 with numpy and pytest. Only a run whose
last line is `SIGNOFF PASS` is signed off; this first cut ends `SIGNOFF
OPEN`, with every unmet row and every part not built in `signoff/pending`.

    make ugf     # the main job: the ugf bench (whole IP, +-20 mV) at typical
    make test    # the tests: unit tests of the measure code, then signoff run on each configuration in signoff/

`.ci/run` installs what these use and runs `make test`.

## Layout of the repository

- `cells/`: the six leaf cells and the top, hand-written SPICE.
- `bench/`: plain ngspice decks, one a bench; `fixture.sp` (the whole IP's
  surroundings) and `held.sp` (the integrator held in one phase) are shared
  netlist parts.
- `measure/`: the Python that reduces each bench's waveforms to its figures
  (`python3 -m measure.post BENCH`), with its tests in `tests/`.
- `signoff/`: `baudrel.limits.toml` (the locked limits, a copy),
  `baudrel.toml` (cells, benches, the project's own rows, faults), `pending`.
- `tests/faults/`: the planted circuit faults (patches applied to a copy).
- `docs/review.md` (the review table), `docs/design-notes.md` (design
  failures met, with cause and fix), `doc/design_review.rst` (cases of the
  second review of the plan).
