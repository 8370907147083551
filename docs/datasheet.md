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

__STATUS__

## Pins

| pin | direction | level, range | notes |
|---|---|---|---|
| VDD, VSS | supply | 1.08-1.32 V | about 105 uA at 1.2 V, tt, counting IREF and the gm tails (supply row) |
| CLK | input | CMOS, 10 MHz, 50% duty | one integrator cycle per period; the benches drive it through 50 Ohm with 1 ns edges |
| RST_N | input | CMOS, active low, asynchronous | RSTI holds the integrator at zero until the tenth CLK rising edge after RST_N rises |
| IREF | input | 10 uA into the pin; the pin sits at 0.387 / 0.442 / 0.334 V at tt / slow / fast | the bias cell's reference diode; the gm tails mirror it |
| INP, INN | input | 0.45-0.75 V common mode (0.6 V nominal), up to +-0.3 V differential | the limiting amplifier's output; sampled on Cs in P1 |
| IOUTP, IOUTN | output (current) | 0.5-0.9 V compliance at every corner (0.4 V at slow only; see pending) | correction current into the receiver input, about 10 uA each at balance; INP above INN integrates OUTP-OUTN up and sends more current into IOUTP |

Internal levels at 1.08 V, ss, -40 C (the headroom case): VCMI 0.35 V
(the bottom plates' and summing nodes' reference, from a buffer that
sinks and sources), the summing nodes XP/XN at 0.24-0.33 V common mode,
the OTA outputs at VCMO, +-125 mV each (+-250 mV differential). At the
end of the startup bench's record (__PLOTRUN__): VCMI 0.348 / 0.349 /
0.339 V and VCMO 0.696 / 0.723 / 0.665 V at tt / slow / fast.

## Block diagram

```
 INP/INN --> share --XP/XN--> ota --OUTP/OUTN--> gm --> IOUTP/IOUTN (to the receiver input)
 (LA out)   Cs,Cshr,Cint  ^      ^ VCMFB   |        rppd degeneration
            switches      |      +-- cmfb <+
 CLK 10 MHz --> clkgen -- P1 P1B P1E P2 P2E P3 P3B RSTI RSTIB
 RST_N -------+           one integrator cycle per CLK period
 IREF 10 uA --> bias -- VBP VBPC VBNC VBN, VCMI 0.35 V, VCMO 0.67-0.72 V
```

| block | what it is |
|---|---|
| `share` | the charge-sharing switch network and common-centroid array of 100 fF MIM units (Cs 2, Cshr 6, Cint 41 units a side, a dummy ring); drawn, 232.8 x 170.7 um |
| `clkgen` | P1 in the CLK-high half; P2 and P3 split the CLK-low half by one rppd-MIM delay; break-before-make gaps; early P1E/P2E; two-flop reset synchroniser and a 3-bit count for RSTI (RTL: rtl/phasegen.sv) |
| `ota` | PMOS-input folded cascode with gain-boosted NMOS cascodes |
| `cmfb` | switched-capacitor common-mode feedback, refreshed in P3, joined in P1 |
| `bias` | cascode mirrors from IREF; VCMI buffer; VCMO replica of the gm pair |
| `gm` | NMOS pair, rppd degeneration, 10 uA tail a side: Gm = 40 uA/V |

## Timing

| phase | CLK | what happens |
|---|---|---|
| P1 sample | high half | Cs's top plate takes the input; its bottom plate B and Cshr's top plate M take VCMI (P1E opens first) |
| P2 share | low half, first part | B joins M: the input charge is shared between Cs and Cshr (P2E opens first) |
| P3 transfer | low half, second part | Cs's top plate on VCMI, B on the summing node: the charge left on Cs moves to Cint |
| RSTI | | summing nodes on VCMI, outputs shorted, Cs and Cshr discharged; the CMFB keeps running |

Reset: RST_N low raises RSTI at once. After RST_N rises, a two-flop
synchroniser and a 3-bit count hold RSTI until the tenth rising CLK edge
(the eighth after the synchroniser's output), so that the bias has
settled; RSTI falls just before that cycle's P1. The first integrating
cycle follows.

__ROWS__

## Curves

All from the records of __PLOTRUN__ (share extracted, the other blocks
schematic), drawn by `runs/plot_datasheet.py` (`make datasheet-plots`).

Integrator output over the ugf bench's run (+20 mV, then -20 mV, at each
corner):

![integrator output](datasheet/ugf-output.png)

Small-signal step per cycle at -250, 0 and +250 mV output against the
mid-scale step (the step row's figure; at slow the record of the deck's
second try):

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

__MODEL__

__LOGIC__

## Not met, not built, not run

The list that CI prints, `signoff/pending`, holds every row not met and
every part not built, each with its reason and best figure:

__PENDING__
