# Design notes

Each design failure met while building Baudrel, with its cause and its fix
(or why it is still open). "Schematic" figures come from the six cells'
hand-written netlists with junction areas, estimated wire loads and MIM
bottom-plate parasitics, at the corner named; block figures marked
"scratch" come from a block simulated alone with ideal drivers, outside the
project's benches, and are given only to explain a choice.

## Clock and phases

1. **The plan's clock gave a third of the unity-gain frequency** (second
   review of the plan, case 1). Cause: the plan's one-hot ring spent three
   CLK periods on each integrator cycle, so the specified 10 MHz clock gave
   fs = 3.33 MHz and 6.6 kHz. Fix: one integrator cycle per CLK period; P1
   in the CLK-high half, P2 and P3 in the CLK-low half split by a
   long-channel delay chain; every bench runs CLK at 10 MHz; the project's
   row `clock_rate` holds fs at 10 MHz.
2. **Phase gaps too small** (scratch, clkgen alone): 0.35-0.6 ns at fast
   against the 1 ns that the plan asks. Cause: the non-overlap feedback delay
   (two inverters of L = 0.5 um) was too short. Fix: L = 1.7 um (1.5 um gave
   1.33 ns at fast but 0.97 ns at ff, -40 C); smallest gap now 1.60 ns at
   fast, 1.15 ns at ff and -40 C.
3. **Early phases led by too little** (scratch): P1E/P2E fell 0.40/0.35 ns
   before P1/P2 at fast against 0.5 ns. Cause: the early/late split delay
   (L = 0.5 um). Fix: L = 0.95 um; 0.81/0.75 ns at fast.
4. **P2 too long** (scratch): 12.4 ns at tt. Cause: the delay chain's MIM
   loads. Fix: 2.7 x 2.7 um units; P2 9.7 ns at tt, 8.6 at fast, 11.6 at
   slow.
5. **RSTI fell while the last reset cycle's P3 was still on** (scratch).
   Cause: the reset flops were clocked from the buffered CLK, about 0.5 ns
   ahead of P3's fall. Fix: they are clocked from the P1 request, so RSTI
   falls with P1's rising edge.
6. **Operating point fails at the slow corner with VDD already up**
   (scratch, clkgen alone, ngspice's default solver): gmin and source
   stepping fail. It converges with rshunt or KLU, and from a supply ramp.
   Open: see the pending list.

## Switch network

7. **Dead band of the minimum-length input gate** (design review R4,
   scratch): with L = 0.13 um the P1 input gate reached 37 kOhm near 0.55 V
   at ss, 1.08 V, -40 C. Cause: the threshold with body effect of a short
   lv device at the slow corner. Fix: L = 0.5 um (the kit's lower
   long-channel thresholds), NMOS 3 um and PMOS 9 um wide.

## OTA, CMFB and bias (scratch, each block alone)

8. **Wide single PMOS fingers lose their current.** In the kit's PSP model
   a single PMOS finger wider than about 16 um carries far less current per
   um (at W = 40 um, 0.029 against 0.296 uA/um). Fix: fingers of 12 um or
   less, and every mirror with the same finger width.
9. **Booster in triode**: a 1 um booster had Vgs = 0.53 V at tt, which put
   the fold node at 0.53 V. Fix: a 2/2 um booster at 1.25 uA (fold node
   about 0.30 V) and VBNC raised by a 1/16 um diode.
10. **P1 phase margin only 55 deg** with 2.5 uA output branches (fold-node
   pole too low). Fix: 5 uA branches and an 8/1 um NMOS cascode: 65.7 deg
   at tt (scratch AC).
11. **CMFB kicks on VCMO and VBN** (15 and 5.7 mV peak to peak). Fix: 1 pF
   MIM on each.
12. **VCMO from a plain I.R reached 0.82 V at slow**, leaving too little
   headroom for the PMOS cascode load at the high swing end. Fix: VCMO =
   replica gm-device Vgs + (VBG - Vgs of a wide NMOS) + I.R; 0.665-0.723 V
   over the corners.

## Whole IP and its benches (schematic, at the corner named)

13. **No operating point at the slow corner.** With VDD already up, ngspice
   found no DC solution of the whole IP at slow (gmin and source stepping
   and its transient operating point all failed, "trouble with node iref");
   rshunt = 1e15 and KLU did not help. Fix in the benches: `rshunt=1e12` in
   every deck; from X at 0.3 V it leaks 0.03 aC a cycle, 1e-4 of the charge
   that 20 mV moves. Open in the cells: a design whose operating point
   needs no shunt (noted in the pending list's R7 line).
14. **Held operating point on the wrong side of clkgen's latches.** With
   the clock stopped each flop is a latch with two states; the operating
   point needs source stepping, which starts from zero and drops every
   .nodeset, so RSTI came out high. Fix in `bench/held.sp`: a 10 kOhm
   resistor from each flop's master and slave node to the level of the
   released state, open during the transient and inert in that state.
15. **Held operating point far from the settled transient.** X and VCMFB
   held through 10 GOhm (the plan's method) came out 90-150 mV off: the off
   switches' leakage into them, which the transient integrates on
   picofarads to microvolts, is a static current at DC; the outputs then
   found a second solution near the rails. Fix: X, VCMFB and the outputs
   are pinned to their settled voltages through 10 kOhm and an inductor of
   1 GH (1 nH during the transient, where 1 GH broke ngspice's transient
   operating point); with Cint the pin resonates at 2.5 Hz, below the
   plan's 10 Hz. The op check now covers the OTA's inner nodes, VCMI and
   RSTI.
16. **Samples taken during a switch's kick.** Reading the output at P1's
   rising edge caught the P1 switches' kick (the common mode moved by about
   1 mV within 0.5 ns), and reading the input at P1's falling edge caught
   the input switches' kick on the input pins through their 1 kOhm sources
   (tens of mV common mode; differentially 26 mV in place of 20 mV at the
   fast corner, which made the ugf bench print 15.6 kHz there while the
   integrator moved 253 uV a cycle, as at tt). Fix in the measure: the
   output is read 1 ns before P1's rising edge (after P3 has opened, before
   P1 moves), the input 2 ns before P1's falling edge (before P1E, which
   leads P1 by at most 1.2 ns, fixes the charge); the unit tests put such a
   kick into their synthetic input. With the fix the same records give
   20.16 kHz at fast.
17. **Output common mode 3.3 mV below VCMO at the end of each cycle**
   (`startup`, tt), against 1 mV. Within a cycle the common mode sits about
   1.1 mV low at the end of P3, drops another 2.3 mV when P3 opens, and
   comes back to VCMO within 4 ns of P1; the refresh switches' charge on
   VCMFB is the likely cause (about 0.3 fC on 0.3 pF). Open: see the
   pending list.
18. **VCMI ripples by about 30 mV** within each cycle (tt): at P1's start the
   Cs bottom plates and Cshr top plates dump about 64 fC a side into VCMI,
   and the follower sinks only its bias current. The differential charge is
   not moved (both sides see the same VCMI), but VCMI sits about 5-15 mV
   above its 0.35 V target on average and the bias outputs take 2.4 us to
   come within 1 mV (`bias_settle_us`, against the plan's 0.2 us). Open.
19. **The OTA's gain collapses at the high output swing end at slow**
   (step bench at slow, X saved, 110 cycles; schematic). The summing nodes'
   differential voltage stays within 2 uV up to |Vod| = 150 mV, then grows
   to 98 uV at 259 mV: an incremental gain of about 530 (54 dB) there,
   against 83 dB at mid-scale (ota_ac). At OUT = 0.85 V (VCMO 0.723 V at
   slow, +125 mV) only 0.11 V is left across the PMOS load and 0.12 V across
   its cascode at VDD = 1.08 V. The leak toward mid-scale that this gives,
   about 24 uV a cycle at 250 mV, makes dev_pct 9.9% at slow. Open: a
   lower VCMO at slow, a gain-boosted PMOS cascode, or k raised to 1/3 as
   the plan allows (the leak is Vod/(k A)); see the pending list.
