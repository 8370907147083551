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
   about 24 uV a cycle at 250 mV, makes dev_pct 9.9% at slow. This reading
   of the cause was wrong: see note 20.

## Corners, mismatch and the cost of a cycle (second landing)

Runs named "scratch" below are decks outside the project's benches: a
block alone, or the whole IP with ideal phase sources in place of clkgen,
or a bench deck with more nodes saved; everything else is
`signoff sim signoff/baudrel.toml BENCH --corner C` on the schematic.

20. **The step row failed at slow from a settling leak, not from the OTA's
   gain** (design review C1). The held-phase gain at the swing ends was
   never low: `ota_ac` with the output held at about +-300 mV read 76.8 dB
   at slow with the first-cut cells (83.5 dB at mid-scale), and a scratch
   DC sweep of the OTA alone 81.0 dB at -125 mV per output at slow. A
   scratch copy of the step deck at slow with X saved (first-cut cells)
   showed the cause: at P3's start the cmfb's refresh capacitors Cr
   (100 fF, charged to VCMO - VBN) joined outputs that stood +-137 mV from
   the common mode, a kick of Cr x Vod/2 that moved X by 11.4 mV
   differentially; the OTA settled it with a time constant of 7-9 ns, so
   X was still 470-920 uV off when P3 opened, against 20 uV at mid-P3, and
   Cs carried that error away every cycle: the 24 uV a cycle toward
   mid-scale. (The OTA helper's scratch runs found the same kick, and a
   slow tail through the cmfb P3 transmission gate's PMOS, whose Vsg is
   about 0.6 V at the low output end at slow.) Fix: the cmfb's join phase
   moved to P1 and its refresh to P3, in the top; in P1 X is isolated, so
   the kick moves no charge off Cint. The same scratch deck then gave steps
   of +265.6 / -263.6 uV at -273 mV against +-264.8 uV at mid-scale
   (0.3-0.4%), and `step` at slow with this landing's cells 0.33%. Tried
   and dropped: wider cmfb P3 gates (N 3/0.5, P 9/0.5 um) with the old
   phases: the OTA helper's scratch runs gave 1.3% at slow, but the
   `startup` bench gave cm_err_mv 15.4 mV at tt and 9.3 mV at fast, from
   the wide gates' charge.
21. **The swap of the cmfb phases costs the common-mode start-up row**
   (design review C3). With the join in P1, the common-mode disturbance
   at P3's start (the charge of B joining X, about 8 mV on the output
   common mode at cycle 30 of `startup` at tt) recovers in P3 only through
   the sense capacitors, and is still -3.4 mV when P3 opens. cm_err_mv:
   3.6 / 1.9 / 4.8 mV at tt / slow / fast (`startup` runs on the commit
   before the reference's decoupling; the CI run: 3.61 / not measured /
   4.76 mV),
   where the same cells with the join in P3 gave 0.43 mV at tt (and the cm
   helper's cut 0.48 / 0.05 / 1.21 mV), but 85% on `step` at slow. Tried
   in `startup` at tt and fast with the join in P1: Cc doubled (3.7 /
   3.8 mV), Cc four times (25.4 / 21.8 mV: the refresh then converges
   slower), Cr doubled or four times (4.0-4.9 mV). Both sink halves of
   the OTA on VCMFB (a scratch copy, `startup` at each corner): 2.4 / 0.32 /
   3.3 mV at tt / slow / fast, better but not enough, and not kept.
   Open: a faster common-mode loop in P3 (the larger sinks of note 24 load VCMFB with about 1 pF
   of gate), or a P3 that starts with the summing nodes' common mode
   already at the plates' level; listed in the pending list.
22. **The held operating point failed at slow** (`ota_ac` at slow with the
   three output levels): at the mid-scale P1 point gmin stepping, source
   stepping and the transient operating point all failed with ngspice's
   sparse solver, and op.txt got an empty value (the measure failed the
   run). Fix: KLU for the held operating point and AC (a scratch copy of
   that point converged with it); .noise goes back to the sparse solver.
23. **The clock generator cost three quarters of a cycle** (design review
   C5). Fix (clk helper): 313 MOS devices to 210; the reset flops' clock
   taken from P3's end and stopped once RSTI has fallen; smaller flops with
   a shared clock pair; every delay slow one way only; the P2 delay one
   rppd-MIM stage; P3 without an early/late split; P1EB, P2B and P2EB no
   longer made. One integrator cycle of `ugf` at tt went from 4.74 s to
   2.69 s (old and new cells run at the same time, one core each: ugf
   1038.7 s against 588.8 s, offset 209.7 s against 124.7 s); every figure
   of `ugf`, `offset`, `ota_ac` at tt moved by less than 0.5% but vos_mv
   (0.03 uV, at the simulator's tolerance) and cm_err_mv (3.29 to 2.90 mV,
   from the phases' new edges). Failures met on the way: a parameter named
   `ln` clashed with ngspice's ln(); a two-stage long-channel P2 delay
   spread 1.9 times over the corners (replaced by one RC stage); with the
   flops clocked from the P1 request RSTI fell after P1 (now at P3's end,
   1.5 ns before P1); three margins at ff, -40 C (lengths raised).
24. **The offset was set by the OTA's sinks** (design review C2). Each
   group's share, sigma at the integrator's input at tt (ota helper):
   OTA sinks 3.93 mV, OTA input pair 2.12, PMOS loads and cascodes 0.48,
   NMOS cascodes and boosters 0.50, tail 0 (OTA alone, DC, kit mismatch
   libraries, 30 seeds, times 1/k = 4); capacitors 0.29, share switches
   0.21, cmfb switches 0.002, bias 0.001, gm about 0 (scratch whole-IP
   offset deck with ideal phases, mm_ok=0 on the rest, 12 samples); the
   whole OTA 6.17 mV in that deck, which agrees with the DC estimate
   within its sampling error. Fix: sinks 12/6 um (two 6-um fingers; 4.5
   times the area, lower gm/I) and input pair 96/1 um (eight 12-um
   fingers); the VBN replica follows. The ota helper's offset row on its
   branch (before the phase swap and the cm changes): 7.55 mV (mean -0.41,
   sigma 2.38) over 30 samples. Cost: the larger fold-node capacitance
   took the P1 phase margin at fast to 56.9 deg in the ota helper's
   `ota_ac` run on its branch (the plan's budget is 60; the locked row 55);
   with the cmfb joined in P1 and the rest of this landing's cells,
   `ota_ac` at fast read 63.7 deg.
25. **VCMI from a buffer that only sourced** (design review C4). Fix (cm
   helper): a flipped voltage follower that sinks through a shunt, a
   2.5/1 um follower that sources, currents from a local mirror on VBG,
   6 pF decoupling; its one-cycle ripple went from 33.5 mV to 14.0 /
   12.7 / 14.9 mV at tt / slow / fast (`startup`, cm helper's branch).
   Failures met: the plain flipped follower rang near 13 MHz; a reference
   fed from VBP lagged the supply ramp ten times; 2-4 pF let VCMI step
   2-7 mV when reset released; no operating point at slow until a weak
   0.15/20 um diode on the buffer's inner node (0.15/40 um still failed in
   the held P1 point).
26. **The bias-settling figure measured the record's length** (design
   review C4). Fix: it reads each bias output once a cycle where P1E falls
   and fails unless the last five readings are inside the 1 mV band (a
   level still moving by 1 mV over five cycles, 0.5 us, is not settled).
   Under the new measure the first cut read 1.16 us at tt, not 2.39.
27. **The output common mode 3.3 mV off at the read instant** (design
   review C3, first cut): most of the step as P3 opened was the X switch's
   channel charge landing on X and reaching both outputs through Cint, not
   the cmfb's own switch. Fix (cm helper): half-size dummy switches on
   P3B, 0.5/0.13 um on each X and 0.25/0.13 um on VCMFB; a full-size dummy
   over-corrected to +1.9 mV. With the join moved to P1 (note 21) the row
   is open again for another cause.
28. **A reference link that carried no current stalled ngspice.** With the
   clkgen's P2 delay resistor 1 um longer, `offset` at fast stopped with a
   time step too small at node iref (clk helper); an ideal resistor in place
   of the zero-current rppd link between IREF and VBG ran. First fix: the
   link carries the 10 uA into the reference diode (the pin sits about 5 mV
   above VBG). It was not enough: `ugf` at slow stopped at 674 ns and
   `ota_ac` at tt at 805 ns with the same message at node iref, a node that
   the bench's ideal current source fed with only the link's and a
   junction's capacitance. Fix: 0.5 pF MIM on the pin and 1 pF MIM on VBG
   (with the link a filter near 300 MHz); a scratch copy of `ugf` at slow,
   cut to 2.5 us, then ran past that instant to its end.
29. **Two mismatch samples stop ngspice** (`offset` at tt, 30 samples, this
   landing's cells): sample 3 stops at 100.45 ns, as RST_N is released,
   with "time step too small" at node clk; sample 8 at the first time
   point, at node iref. The same two stop with itl4=100 (a scratch copy of
   the offset deck, eight samples); the other 28 samples give |mean| +
   3 sigma = 8.14 mV. Before the reference pin and VBG got their
   decoupling (note 28), sample 24 stopped at 170 ns at node iref instead.
   In a first CI run of this landing (commit 69d6709) the same two
   samples stopped, and so did
   `startup` at slow, at 1.66 us at node iref (a single run of it on the
   commit before the decoupling had passed, 1.88 mV). Cause, found from
   the three decks of that run cut to their first 0.4 or 2 us (scratch
   copies): the CLK and RST_N pins held only gate capacitance behind 50 Ohm
   and 1 kOhm, and sample 8 had no operating point at all (gmin and source
   stepping and the transient operating point failed). Each deck ran
   through with 100 fF on those two pins, or with KLU; the trapezoidal
   method mended sample 3 only, and itl4=100 neither sample. Fix: 100 fF
   on each pin in the fixture of the whole-IP benches (the pad and route
   that a real source drives).

## The drawn core and the runs outside CI (third landing)

30. **The common-mode start-up error is the summing nodes' common mode
   converging after reset** (design review C3, read again). The `startup`
   record at tt of CI run 39593c0 (the output common mode less VCMO and
   the summing nodes' common mode, 1 ns before each P1; read from that
   run's waveform with a short script, not a bench): while RSTI is high X
   is held at VCMI (0.346 V) and the output error falls to -0.15 mV;
   after RSTI falls (2.05 us) X's common mode moves about 2.3 mV a cycle
   toward the level that B brings it each P3, VCMI - k (Vicm - VCMI),
   about 0.28 V (R1: a time constant of Cint/Cs = 20 cycles), and the
   output common mode reads -4.2 mV at the first cycle after reset and
   -3.3 mV eleven cycles later, shrinking as X converges. The common-mode
   charge lands in P3 and the cmfb, which joins in P1 (note 21), restores
   it only after the read instant. So the row's error is a start-up term
   of the reset level, not a steady kick. Not mended in this landing: a
   reset level for X at the plates' own level needs a node at the input
   common mode, which the share has not (its top plates go to VCMI in P2
   and P3, design review R1, R2).
31. **The kit's own rule deck reports none of the wide-line or LU.b cases
   of the project's rules tests** (rules helper, scratch: the kit's
   `run_drc.py` with its latchup, metal1, metaln and topmetal2 tables,
   KLayout 0.30.12, one core, on a GDS of the test cases of
   tests/test_rules.py). The project's script finds 2 LU.b, 2 Metal1,
   1 Metal3, 1 ten-micron and 1 TopMetal2 violation there. Causes, read in
   the deck: it separates each metal from its own opened copy with
   shielding on, so the line's own edges hide every gap (a scratch rule
   script gave 0 errors shielded and 4 transparent); and it flags an N+
   area only when no part of it is within reach of a tie, where the
   specification asks for every part. So a clean kit DRC says nothing on
   these two rules; the project's script (layout/rules.py) measures them
   on its own, and its first cut, which separated the wide copy with
   default shielding as well, also found nothing until its space check
   ran on the metal itself and kept the gaps whose edge lies on the wide
   outline over more than the run.
32. **ngspice stopped at node iref in `ugf` at slow with the drawn share**
   (layout helper's runs of the whole IP with share extracted: "time step
   too small" at 4.76 us and, with another cut of the layout, at 10.06 us;
   the runs helper met the same stop in its 500-cycle deck at slow). Fix:
   100 fF on the IREF pin in the fixture, the pad and route of that pin as
   on CLK and RST_N (note 29). Two scratch copies of `ugf` at slow with the
   layout helper's GDS of 17:08 then ran to the end, one with ngspice's
   default solver and one with KLU (33.68 and 33.68 kHz: see note 33 for
   why not 20).
33. **The drawn share gave 33.7 kHz at slow** (the two runs of note 32;
   20.5 kHz at tt, layout helper's run). The share_ceff bench on share
   alone showed the same: effective input capacitance 113 fF a side at
   slow against 54.9 at tt (extracted) and 58.4 at slow (schematic).
   Cause, from a scratch copy of that bench at slow with the nodes saved:
   the delayed P2 (P2D), which closes the top plate T onto VCMI in P2,
   carried 25 fF of extracted wiring against the 3 fF estimate, so its
   weak 0.3/1 um pull-up raised it about 2.5 ns later than on the
   schematic; with the 1/0.13 um T switch at slow, T was still 27 mV
   above VCMI when P2E opened (0.373 V against 0.326 on the schematic),
   and P3 then moved that rest of T's step, undivided by k, into X. Fix:
   the pull-up 0.3/0.5 um and the T switch in P2 2/0.13 um; in the same
   scratch copy P2D then crosses 0.85 V 2.5 / 1.8 / 1.35 ns after P2E at
   slow / tt / fast, B's lowest point is 0.24 V (no dip below ground), T
   is within 5 mV of VCMI when P2 ends, and Ceff reads 60.5 / 54.9 /
   50.1 fF (f_u from share alone 20.9 / 20.8 / 21.0 kHz).
34. **A common-mode limit cycle after power-up at ss devices with bcs
   passives** (runs helper: `startup` in `runs/crossings.toml` at ss_bcs,
   schematic; docs/runs.md). The bias cell's VBN servo slewed between its
   rails and took VBN (0.23-0.47 V) and the outputs' common mode
   (0.32-0.90 V) with it, to the end of an 8 us run; the cell alone
   settled. The servo's integrating MIM at 2 pF settles it: scratch copies
   of the project with 2 pF, the drawn share in the whole-IP decks and the
   fixture's 100 fF on IREF gave startup at ss_bcs 2.38 mV of common-mode
   error with no limit cycle, `ugf` at slow 20.82 kHz, `ota_ac` at fast
   85.15 dB and 75.6 deg. But in the two CI runs with 2 pF (commits
   6793a69, share extracted, and 8aa26d5, share's schematic) `ota_ac`'s
   held operating point failed at tt and at fast (note 36), and the cell
   went back to 1 pF. Those failures were ngspice stopping at the IREF pin
   (note 37): with vntol at 10 uV, scratch copies with 2 pF met ota_ac's
   rows at tt (88.50 dB, 69.13 deg) and fast (85.09 dB, 63.72 deg) and the
   noise row at tt, and startup at ss_bcs ran with no limit cycle (2.38 mV,
   the cm_startup miss of every corner). Fix: the servo's MIM at 2 pF again.
   With 1 pF the same crossing, rerun with this landing's cells, showed
   more than the servo: VCMI fell from 0.30 to 0.18 V after reset and the
   summing nodes' common mode went below ground (-0.09 V) at 2.5 us. And a
   step run at tt with KLU, whose operating point failed, fell into a
   limit cycle of the same kind (note 37): a start from a displaced state
   can reach it. Not mended: no bench starts the IP from such a state.
35. **The step row at slow with the drawn share** (`step` at slow, share
   extracted, this landing's cells but the 1 pF servo): 2.28% against 2%,
   where the schematic gives 0.30%. At both swing ends both polarities'
   steps move up by 2.4-4.2 uV (an even-order term, with a smaller leak
   toward mid-scale on top). Not the wiring loads to ground: scratch
   copies of the schematic `step` at slow with 290 fF on each output (the
   extraction's 293 fF) or 225 fF on each summing node (its 224-228 fF)
   read 0.27% and 0.26%. In the CI run of commit 6793a69 (share extracted
   in every whole-IP bench, the 2 pF servo) step read 2.68 / 2.34 /
   2.02% at tt / slow / fast. Cause and fix: note 38.
36. **ota_ac's held operating point failed with the bias servo at 2 pF**
   (the CI runs of commits 6793a69 and 8aa26d5). At tt the operating
   point of one P3 point (mid-scale in 6793a69, share extracted; -250 mV in
   8aa26d5, share's schematic) put both summing nodes about 0.27-0.36 V
   away from the settled transient and the outputs about 80 mV above it,
   so the bench's operating-point check failed (272 and 359 mV against
   5 mV); fast failed too in 8aa26d5 (its held transient ended with RSTI
   high at one point). The noise bench, which holds the same P3 point, failed
   at tt in 6793a69. The runs with 1 pF (the CI run of 39593c0) held every
   point within 0.006 mV. A scratch copy with 2 pF at fast had run
   through, so the failure comes and goes between runs. The first reading
   of 6793a69 blamed the drawn share; 8aa26d5 showed the same failure on
   share's schematic. Fix for now: the servo back to 1 pF (note 34). In
   6793a69 one offset sample of 30 (sample 26, share extracted) also stopped
   with no operating point; in 8aa26d5 all 30 ran. Read again (note 37):
   the fast failure was ngspice stopping at the IREF pin during the held
   transient; with vntol at 10 uV the 2 pF servo meets ota_ac's rows at tt
   and fast (scratch copies), and the servo is at 2 pF again (note 34).
37. **ngspice stopped at node iref again, and a held point took the
   stopped record** (the CI run of commit 992a6ed: `ota_ac` failed at
   fast, and `step` at slow stopped with "time step too small at node
   iref" at 0.674 us). Scratch runs of this landing (run folders of
   `signoff sim signoff/baudrel.toml ota_ac --corner fast` and `step
   --corner slow`, schematic): the held transient of ota_ac's +250 mV P1
   point stopped with the same message at 1.005 us, as CLK rose with the
   reset count at seven; the deck went on, so that point's operating point
   was solved at that instant with RSTI still high and the outputs shorted,
   and only the operating-point check (RSTI 1.32 V in the record, 0 in the
   pinned operating point) failed it. So note 36's ota_ac failures at fast
   were this stop (the same signature); its tt failures (the summing nodes
   0.27-0.36 V off) were not run again. Tried, each a scratch copy of the
   failing deck: the pin on the reference diode itself (no rppd link) ran
   the +250 mV point and step at slow through (0.263%), but the -250 mV
   points of ota_ac at fast then stopped at 0.905 us at node iref; KLU ran
   both through, but with it the operating point of `step` at tt failed
   (gmin and source stepping), the transient started from that state and
   the IP fell into the common-mode limit cycle of note 34 (outputs' common
   mode 0.30-0.91 V, period about 7 us, to the end of the run); itl4=40
   and the trapezoidal method still stopped; gmin=1e-11 and vntol=1e-5
   each ran the -250 mV point through. Cause: at the IREF pin, about
   100 uS that an ideal current source feeds, Newton's iterate kept moving
   by a little more than its tolerance (1e-4 x 0.4 V + 1 uV = 41 uV) at
   clock edges, so the step was cut to nothing; the rppd link there (an
   r3_cmc device) makes it worse. With vntol=1e-5 alone, on the cells with
   the link, the +250 mV point at fast ran through, step at slow read
   0.268% and ota_ac at fast met its rows, but at ss_bcs (runs/crossings
   .toml, the 2 pF servo) startup stopped at node inp at 1.36 us and ota_ac
   at node iref at 2.76 us; gmin=1e-11 with it still stopped ota_ac there
   (0.27 us). Without the link and with vntol=1e-5, every run made went
   through: ota_ac at tt, slow, fast and ss_bcs, step at tt (0.148%
   against 0.143% without vntol, every step within 0.01 uV), and with the
   2 pF servo ota_ac at tt and fast, noise at tt and startup at ss_bcs.
   Fix: no link, the IREF pin is the reference diode's node and the gate
   line VBG (the bias cell loses its VBG port, the top gives the gm tails
   the IREF net), with 1.5 pF MIM on it; and a looser vntol in every
   whole-IP deck. With vntol=1e-5 the CI run of commit b515715 (share
   extracted) still stopped: ota_ac at slow, its -250 mV points at
   1.359 us at node iref; a scratch copy of that deck with 3e-5 stopped at
   0.859 us, with 1e-4 it ran through, and copies of that run's step at tt
   and startup at fast with 1e-4 read 0.2274% against 0.2255% (every step
   within 0.005 uV) and 8.025 mV against 8.021 mV. So vntol=1e-4 (100 uV,
   against reltol's 40-130 uV at the IP's nodes). An iterate that moves by
   more than 30 uV at a node held by 1.5 pF points to a model whose charge
   is not smooth; which device it is was not found. The CI run of commit
   dd34bcf (vntol=1e-4) then stopped `step` at slow at 0.475 us, at node
   iref again, where copies with 1e-5 had run through: each setting moves
   the stops to other runs. The node that ngspice names is the last one
   to fail as the step shrinks to nothing, not the cause. Copies of that
   deck with the time step at most 0.5 ns, with rshunt at 10 GOhm, or with
   the trapezoidal method all passed the stop. Fix: every whole-IP deck
   runs a transient that ngspice stopped early once more with the step at
   most 0.5 ns (other time points), writes retry.txt, and the measure
   prints `retries` and each first stop, so that a run that needed its
   second try says so; a second stop still fails the run. In the CI run
   of commit eb15f2c the second try of `step` at slow ran through (0.57%,
   measured from its record outside signoff), but signoff reads the first
   try's stop in the log as a run with no value, so the row stays pending
   at slow; the stop itself is not mended. The held decks now also write
   each held transient's last time beside its stop time (tend.txt), and
   the measure fails a point whose record ends early (unit tests with the
   stop of this run). A later look (scratch copies of that record's
   `step` deck at slow, cut to its first 2 us, the IREF pin's fixture
   capacitor stepped from 100 to 202 fF in 3 fF steps to vary the time
   points): 2 of 35 copies stopped, both at 74.5 ns into a cycle, as P2
   falls and P3 rises, during the reset count; with the clock's rppd delay
   resistor as an ideal resistor 0 of 35 stopped, with gm's rppd
   degeneration as one 1 of 35. Too few stops to name a device. Most
   stops of this list came during the reset count (0.27-1.36 us), when
   the IP is exactly symmetric. ngspice names the first node, in its own
   order, that fails the test, and the IREF pin is among the deck's first
   nodes (after the two supply sources' own), so "iref" may say only that
   the iterate moved everywhere (its voltage in the stopped record is flat
   to 1 uV over the last 40 time points). Cutting the time
   step to 0.5 ns or the trapezoidal method did not help there (1 and 3 of
   14 copies stopped). The row stays pending at slow with its second
   try's figure.
38. **The step row failed with the drawn share: a P/N asymmetry of the
   extraction, not a gain term** (note 35 continued; scratch runs of the
   whole-IP `step` at tt with share extracted from the layout of commit
   ad61f2d, schematic elsewhere: 2.61%, steps +6 uV at both swing ends in
   both polarities). Read cycle by cycle, the steps at mid-scale (cycles
   10-28) drift: the +20 mV step grows from 261.9 to 264.8 uV and the
   -20 mV step shrinks from 264.0 to 262.6 uV, and at the swing ends
   (cycles 69 on) the additive part has reached +6 uV a cycle. It is an
   offset that settles after reset, not a dependence on the output level:
   the summing nodes' common mode moves from VCMI to about 0.28 V over some
   50 cycles (note 30), each cycle B swings from VCMI (P1E) to X (P3), and
   a P/N difference in the capacitance of B, T, M and X turns that common-
   mode swing into a differential charge (about 0.4 fF on B gives 6 uV a
   cycle at 66 mV of common mode). The extraction had B +1.87 fF, T +1.62,
   M +0.81 and X +3.85 fF more on N than on P (share_ceff_match 0.66%).
   Scratch copies of the extracted netlist: every coupling moved to ground
   2.71%, only the P-N couplings 2.63%, only the signal couplings 2.73%,
   the devices with pre_layout=1 2.65% (so neither couplings nor the
   device model); every capacitance at the mean of itself and its P/N
   mirror 0.19%, only those of B, T and M 0.71%. Fix: the drawn share made
   a mirror image in its surroundings (note 39); the whole-IP benches of
   `signoff/baudrel.toml` take share's extraction.
39. **The drawn share's P/N asymmetry beyond its bus order** (share alone,
   `signoff extract signoff/share.toml share` on the extracted layout, the
   P/N table of each node's capacitances). Besides the upper bus order and
   the middle row, three causes: the array plan was point-symmetric, not a
   mirror image (the odd count's trio and the axis pairs put both (+-1, 0)
   on P's Cint, so both sides' Cs bottom plates had OUT_P plates beside
   them: B_P to OUT_P 2.7 fF, B_N to OUT_N 0.9 fF); the left-going stubs
   sat lower than the right-going ones, 2 um apart in place of 4.5 (X_P to
   OUT_P 2.4 fF more than X_N to OUT_N); and a vertical run that stops at
   its own bus crosses its own side's buses below it on one side and the
   other side's above it on the other (M to VCMI 0.19 fF, T 0.11 fF apart).
   With those mended, Magic's 8 um side halo still reached T_N from the
   array's bottom plates 3.6 um above (T_N to VSS 0.10 fF more than T_P).
   Fix (commit df8d04b): the plan a mirror image about the centre column,
   one stub height for both sides' units, the dummies wired as mirrored,
   every run of a net of the bus list across the whole list, the array
   2 um higher. After, in that commit's extraction: every node's total
   within 0.011 fF of its mirror but OUT (0.19 fF), every term of B, T, M
   within 0.073 fF; share_ceff_match 0.00014 / 0.0015 / 0.0026% at tt /
   slow / fast (`signoff run signoff/share.toml`, extracted), from 0.66 /
   0.63 / 0.67%. The cost: B, M and T carry 8-13 fF more wiring, alike on
   both sides, and share_ceff reads 56.70 fF at tt and 61.36 fF at slow
   (from 55.56 / 55.92 and 60.68 / 61.06; the row's limit 63). What is
   left is the centre column (its own mirror: its P units wire left, its
   N units right) and the shared P2 delay and output short in the middle
   row (OUT_P to VDD 0.54 fF, OUT_N to VDD 0.14 fF).

## The logic, its flow and the model (fourth landing)

40. **The logic bench's first cut failed every sample** (logic helper's
   runs of `python3 bench/logic/run.py`, Icarus 13): the "at most one
   phase high" check used `$isunknown({p1, p2, p3})`, which Icarus gives
   as 1 for a concatenation even with every bit known. Fix: the XOR
   reduction `(^v) !== 1'bx`, unknown when any bit is X or Z. With RST_N
   low from time 0 through a declaration, phasegen's flops see no RST_N
   edge and RSTI is X until the first rising CLK edge (23,125 failures
   before it): the RSTI checks and the reset test start at that edge, as
   a flop with an asynchronous reset on the edge of RST_N behaves. The
   reset test's watch counted the first edge's own time step, before the
   flops took their reset: it starts 1 ps after that edge.
41. **The stock flow on the sequencer: four stops** (flow helper's runs of
   `flow/run.sh`). `set_timing_derate -early 0.95 -late 1.05` in one
   command stopped the first SDC read (STA-0110): one command each.
   CORE_UTILIZATION 25 gave a 42 um core, too small for the platform's
   power grid (PDN-0185, its TopMetal straps start 13.6 um in): a fixed
   60.48 um core on the row and site grid. The flow's port buffer on P1,
   which is CLK's own net, made the tree builder take the clock as
   buffered (CTS-0105): no tree, CLK on 9 pins against the Liberty
   fanout limit of 8 (one violation; slacks 1.576 / 0.124 ns):
   DONT_BUFFER_PORTS = 1. The platform's DRC deck gave 15 items on the
   block's GDS, all density and fill coverage, which the deck judges on a
   whole chip after its fill: the bench runs the deck with its own
   `densityRules=false`, and says so.
42. **The model bench took a missing parameter for its default** (model
   helper's runs of `python3 model/run.py`, Icarus 13): a `BR_` macro
   left out of the parameter file that the bench writes gave only an
   Icarus warning, and the module's default value stood, so a
   broken parameter table could still print a figure. Fix: the testbench
   stops with a failure for each `BR_` macro that is not defined, and the
   bench fails on any warning, error or "sorry" line in the Icarus log
   and when the testbench's closing line is missing (unit tests of each).
   At slow the bench's whole-IP transistor run stopped at 0.4745 us
   ("time step too small", as the step deck's first try does, note 37):
   the run takes the same second try, its step bounded, and prints
   `retries` 1 there (CI run of commit e389af8).
43. **`make ugf` stopped at once on a fresh clone** (a `git clone` of the
   repository, HOME empty): "ugf tt: layout of share: there is no file
   build/gds/share.gds", every row not measured, exit 2. Cause: the GDS
   that every bench of signoff/baudrel.toml simulates extracted was drawn
   only by the phony `make layout`, which `make test` and `make signoff`
   named but `make ugf` and `make sim` did not. Fix: a file target on
   build/gds/share.gds, made from layout/share.py, cells/share.spice and
   the kit's KLayout tree that the script loads its PCells from; `layout`,
   `ugf`, `sim`, `signoff`, `test`, the model's records and the runs
   outside CI depend on it, so it is drawn when missing or older than its
   sources and not again (tests/test_make.py runs `make -n` in a copy of
   the tracked files). The model's short bench, added with it, took
   `--block` for `--blocks` (argparse's abbreviations) in its first cut,
   found by its own test: abbreviations are off.
44. **The decks' second try never reached sign-off** (design review E3).
   The second try of note 37 (a transient that ngspice had stopped, run
   once more with the step at most 0.5 ns, the stop written to retry.txt
   and printed as `retries` by measure.post and the model bench) could
   not mend a row: signoff voids a run that had any ngspice error, and
   the first try's stop is one, so `step` at slow stayed without a value
   in every CI run since dd34bcf. Removed: the second try in every
   whole-IP deck (ugf, step, offset, startup, supply, r1_cm and the model
   bench's ip_short) and in bench/gen_held_decks.py (ota_ac and noise
   typed out again), retry.txt, the `retries` figures and their reader.
   The held decks keep tend.txt, so a held transient that stopped still
   fails its point. A stop now leaves a run with an ngspice error, which
   signoff voids; the figures of notes 37 and 42 and of the README's CI
   runs that name the second try were made with it. The stops are counted
   outside CI by `make stops` (recorded in build/runs/stops.txt): the
   step deck's first 2 us at slow (bench/step_head.sp, which includes the
   step deck's own stimulus, bench/step_stim.sp) with the IREF pin's
   fixture capacitor at 100-202 fF in 3 fF steps, as note 37's 35
   copies, and the offset bench at slow over 30 mismatch samples (and
   the nominal run that signoff sim makes beside them); the count
   (measure.stops) reads each run's log and record. A first trial of the
   target with two capacitor values and two samples (`make stops
   STOPS_CIREF=100f,103f STOPS_SAMPLES=2 RUNS_J=2` at commit 47b674c,
   share extracted, the other blocks schematic) counted 2 stops in 5 runs,
   both at 0.4745 us at node iref, the CI runs' instant: the short deck
   at 100 fF and the offset bench's nominal run at slow, whose netlist and
   input equal the step deck's up to 2.08 us; the short deck at 103 fF and
   both samples ran through.
45. **The stops: clkgen's long-channel delay stages kicked their outputs
   beyond the rails, and a device evaluation returned NaN** (design review
   E3). Each non-overlap feedback inverter (Xf1-Xf3) and each early/late
   split (Xde) was one inverter with a long channel (4.6-12 um) on a
   switching gate, driving a few fF of gate load. Read from scratch runs
   of clkgen alone with its port loads (the deck of note 23, 25 cycles):
   at every edge that gate's channel and gate-drain charge kicked the
   small output node 0.3-0.8 V beyond a rail (at slow x1 from -0.70 to
   1.64 V, f2 -0.45 to 1.52 V, f3 -0.46 to 1.54 V, the two den nodes
   -0.62 to 1.52 V, with VDD at 1.08 V), forward-biasing the drain
   junctions there. The offset bench at slow over 30 mismatch samples
   and its nominal run (`signoff sim signoff/baudrel.toml offset --corner
   slow --samples 30` on commit ace6d07, share extracted) stopped in 6 of
   31 runs, every one 54.0-54.3 ns or 69.5-70.0 ns after CLK rises, where
   f2 and f3 cross the NAND threshold at slow (54.0 and 69.7 ns in the
   clkgen run; the step deck's 0.4745 us is 69.5 ns into its cycle).
   Tried first: a starved inverter whose long device sat next to the
   output with its gate on a rail; the kick moved to the other rail (x1
   up to 1.96 V at tt: the long channel's charge still lands on the
   output as the channel forms) and clkgen alone stopped at ff, -40 C as
   RST_N was released. Fix: every delay of clkgen is an RC stage, as the
   P2 width already was (clkgen_rcdn, and its mirror clkgen_rcup for the
   rising feedback): rppd of 22-102 um into 30 fF of MIM, the resistor's
   switched end inside the rails and each delay node within 30 mV of
   them at every corner; the lengths put each edge at tt within 0.2 ns
   of the long-channel cut's. With it (and the benches' ideal reference)
   the same 31 runs stopped 0 times (scratch copy of the project). The
   benches' reference, the second suspect, now behaves as a real one:
   bench/fixture.sp, bench/held.sp and bench/gm.sp feed IREF from VREFS
   through 10 uA x tanh(headroom / 0.1 V) with 100 MOhm beside it, so it
   ramps with its supply and has a compliance and an output resistance.
   With both, `make stops` (its step part on commit e864727 with the
   comment edits of 88cc9ef, its offset part on 88cc9ef; share
   extracted; build/runs/stops.txt) counted 1 stop
   in 66 runs: none of the 35 step variants, and offset sample 26 at
   0.2757 us, 70.7 ns after CLK rises, as P3 starts in the reset count.
   What is left was found with clkgen alone, where a second cut (each RC
   stage squared by a minimum inverter before its gate) stopped in 3 of
   14 runs at tt (CLK's rise time stepped by 2 ps to vary the time
   points; the long-channel cut stopped in 1 of 14 the same way), always
   as P2 or P3 starts during the reset count, when the flops are clocked:
   with ngspice's `set ngdebug` the stopped run reports "node clk is nan",
   so one device evaluation returned NaN and every smaller step failed
   after it; each of the 222 devices evaluated alone at the last accepted
   point and at its extrapolations gives finite currents. Scratch copies
   of the kit's model cards, run with the same deck (CLK's rise time
   stepped by 2 ps a run): the kit's cards stopped 3 of 20 runs;
   swign=0 changed nothing (the same stops at the same instants);
   swigate=0 (PSP's gate-current model) on every device stopped 0 of 34;
   swigate=0 on the flops' devices alone 1 of 44, on every device but the
   flops' 5 of 44. So the remaining stops come from PSP's gate-current
   evaluation, in the reset sequencer's flops most often but not only;
   the kit's cards are what signoff simulates and are not the project's
   to change, the device and its bias were not found, and the NaN is not
   mended in this landing (pending
   `baudrel-stop-record`). Not helped (clkgen alone, the second cut):
   KLU (3 of 11), pivrel=0.1 (1 of 11), cshunt=1e-18 (1 of 8), the
   NAND3 inputs reordered with the latest nearest the output (1 of 11),
   the stages' rppd as ideal resistors (1 of 5). The decks' second try
   is gone (note 44): a stop now voids that run.
46. **The cost of a cycle did not come down with the RC stages** (design
   review E6's cost item). The offset bench at tt (34.5 cycles, no
   mismatch), old commit ace6d07 against this landing's cells, two runs
   of each side by side on an otherwise idle machine: 106.6 and 107.8 s
   against 109.9 and 110.7 s, 3.1 against 3.2 s a cycle (ratio 1.03):
   the RC stages add time points (447 against 434 a cycle in clkgen alone
   at tt), and the points sit at the same eight edges a cycle as before.
   A looser truncation bound, trtol=20 in place of ngspice's 7, cut the
   points a cycle by 26% and the offset bench's time by about a quarter,
   moving ugf_khz by 0.01% and the step bench's steps at tt by under
   0.02 uV (dev_pct 0.2268 against 0.2300%, scratch runs); with it the
   stop record read 2 stops in 54 runs (step variant ciref=196f at
   0.760 us, offset sample 23 at 0.860 us, both as P2 starts; the offset
   part was stopped after 19 samples), against 1 in 66 without it, too
   few to tell the two apart. It is not in this landing: the stop record
   of the configuration that CI runs is the one without it.

## The early transfer phase and the top-plate join (design review E1, G2)

47. **P2E's lead shrank when P2 lost its load** (clkgen with P3E and PJ,
   `signoff sim runs/clkgen.toml clkgen --corner tt`, scratch run of the
   first cut before any commit of it). With the top plates joined (E1), no
   block outside uses P2 any more: its port load went from 60 fF to
   10 fF and its driver from 1/2 um to 0.6/1.2 um. P2's fall then came
   sooner, and P2E's lead over it read 0.72 ns at tt against 0.88 ns
   before, which scales to about 0.54 ns at the fast corner, close to the
   plan's 0.5 ns. Cause: the lead is the early/late RC stage's delay less
   the difference of the two drivers' fall times, and the late driver now
   falls faster. Fix: P2's early/late stage from 32 to 40 um of rppd;
   the record reads 0.85 ns at tt and about 0.65 ns at the fast corners
   (the clkgen record). The first cut also put the join's rise 0.5 ns
   after P2's (its OAI gate trips late on f2's slow RC ramp, with 0.3 um
   NMOS and the TG and inverter of PJ and PJB on its output), which adds
   time points of an edge of its own; the gate's two NMOS on that path
   went to 0.45 um and its lone PMOS to the minimum (it only holds the
   output high while P1 is high), which brought it to about 0.3 ns.
48. **The stock flow's clock tree builder stopped with a segfault on PJ**
   (`signoff sim signoff/baudrel.toml flow`, phasegen with p3e and pj,
   pj written as `~clk`). Synthesis made PJ one inverter on CLK whose
   output drives the port alone; OpenROAD's clock tree builder
   (clock_tree_synthesis, in separateMacroRegSinks) takes each inverter
   on the clock net to the first instance input on its output net, and
   a port is none: "Signal 11 received" at 4_1_cts, no report. Runs of
   flow/run.sh in scratch copies: the RTL before p3e and pj built;
   with p3e alone it built (violations 0, setup 1.460 ns, hold 0.123
   ns); with pj alone, with either SDC, or with pj as `p2 | p3` (which
   synthesis folds to the same inverter) it stopped the same way. Not
   taken: port buffers on the outputs alone (DONT_BUFFER_PORTS 0,
   BUFFER_PORTS_ARGS -outputs) put a buffer on CLK's own net through P1,
   and the tree builder then skips every clock net (CTS-0105), one
   fanout violation, as in note 41; a buffer inserted on PJ's net before
   the tree (insert_buffer in a PRE_CTS hook) stopped OpenROAD itself.
   Fix: PJ written as CLK low or CLKD high, which is CLK low since the
   tap is low whenever CLK is high, and which models clkgen's join held
   by P3's request until it falls; synthesis makes it one NAND2B on CLK
   and CLKD, a gate that the tree builder takes as a sink, as P2's and
   P3's. With it the flow bench reads violations 0, setup 1.450 ns, hold
   0.122 ns (against 1.545 and 0.119 ns before p3e and pj), and the
   logic bench counts no failure.

49. **The joined top plates: the first centre row read the two sides'
   Ceff 0.13% apart at slow, and the charge bench's time step hid the
   result** (design review E1, G1; share's charge bench `share_ceff`,
   share.toml, drawn share extracted; scratch copies of its slow and fast
   decks by hand). The top plates T_P and T_N are joined by one
   transmission gate (3/0.5 um NMOS, 9/0.5 um PMOS) outside P1 in place of
   their VCMI switches, with 2 units a side from T to VSS (the hold
   capacitor), B-X on P3E, and the delayed P2 gone. Three things failed
   on the way:
   - The first array plan put the hold units' bottom plates (VSS) on the
     VSS slot left of VCMI on both sides: a P unit's Metal5 stub, which
     runs in from the channel's right, then overlapped an N unit's VCMI
     stub at the same height, and LVS found VSS and VCMI shorted. Fix:
     the P side's VSS plates take the VSS_b slot right of VCMI (the
     mirror of the N side's), as the dummies already did.
   - The first centre row (one join NMOS at its left end, one PMOS at its
     right end, the output short between) read Ceff 0.13% apart at slow
     (the row allows 0.1%; 0.005% at tt); its extraction put 0.24 fF more
     from T_P to VDD and 0.25 fF more from T_N to VSS. Fix: each shared
     device but the output short's NMOS is two halves in parallel, laid
     as a mirror image about the centre line (`MID_HALF`), with an ntap
     between T's and OUT's stubs.
   - With that row the fast corner read 0.39% apart, and the slow one
     0.004%: the bench's time step (0.05 ns) left the charges 1.2% off
     while the joined plates settled (213 mV apart as the join closes,
     0.1 mV 11 ns later at slow); 0.02 and 0.01 ns agree within 0.03% and
     read 0.005% at every corner. Fix: 0.02 ns; the charge windows moved
     from mid-P2 to late P3, where the plates stand still.

50. **The model bench's transistor run failed in CI after the reference
   moved into its own file** (CI run of 70ce33a, the last landing's
   final commit: `model_ugf` gave no value at any corner, so
   `baudrel.toml` ended SIGNOFF FAIL and CI exited 2). The fixture came
   to include the benches' 10 uA reference by `$ROOT/bench/iref.sp`;
   signoff gives its own ngspice runs ROOT in their environment, but
   model/run.py ran ngspice with only the text of its deck's body
   rewritten, and ngspice stopped on the nested include ("Cannot read
   environmental variable ROOT"). The change was run at tt on offset,
   noise and gm before it landed, not on the model bench. Fix: model/run.py
   runs ngspice with ROOT in its environment; a unit test runs a small
   deck whose included file includes another by $ROOT (it fails without
   the fix).

## The bias settled before the reset ends (design review E2)

51. **The bias settled 1.26 us after VDD reached 90%, at every corner**
   (design review E2). `startup` on the fourth landing's bias cell
   (`signoff sim signoff/baudrel.toml startup --corner tt|slow|fast`,
   share extracted, and `signoff sim runs/crossings.toml startup --corner
   ss_bcs --samples 0`, share's schematic) read bias_settle_us 1.2559 /
   1.2561 / 1.2558 / 1.3561 us at tt / slow / fast / ss_bcs. Read from
   those records output by output (the bench's own rule, each output at
   P1E falling; a scratch script, not a bench): VCMI set it at every
   corner, VBN came next (0.96 / 1.16 / 0.76 / 1.06 us), VBP, VBPC and
   VBNC took 0.16-1.06 us, and VBG (the IREF pin) 0.06 us at every
   corner, so the bench's reference, ramped with its own supply, is not
   what settles late. VCMI's last reading out of its band was the first
   after RSTI fell (2.056 us): +1.47 / +4.15 / +1.34 / +3.26 mV off its
   final value, the next one within 1 mV. Causes, from scratch copies of
   the startup deck with the cell's inner nodes saved: (a) the VBN servo
   slewed. RY (0.66-0.80 V) was charged by the replica's 2.5 uA output
   branch into 2 pF, 1.25 V/us, from when the replica's tail came up (at
   slow only as VDD passed about 0.9 V), so VBN reached its level
   0.1-0.25 us after the ramp ended, overshot by 40-70 mV and rang (the
   servo peaked: |VBN| for a current into RY 1.6-1.7 times its
   low-frequency value near 3.6 MHz, AC runs of the cell alone); the
   outputs' common mode stood up to 210-280 mV above VCMO during the ramp
   and took the summing nodes with it. (b) While RSTI holds the summing
   nodes on VCMI, the outputs' settling reaches VCMI through Cint (8.2 pF)
   and the reset switches (VCMI's source 3.0 / 2.3 / 3.7 kOhm at low
   frequency at tt / slow / fast): VCMI read up to 2.5 mV off in the last
   cycles of the reset at tt and slow, and when RSTI fell that current
   stopped and the P1 kick left at P1E's fall changed (the summing nodes'
   8.2 pF leave VCMI): the step above. Fix, all in the bias cell: the VBN
   replica at a quarter of one OTA side (the same VBN within 9 uV, 3.75 uA
   less); its integrating MIM 1 pF (the crossover of the half replica with
   2 pF, note 34) behind a 40 kOhm rppd strip, a zero under the crossover
   (peak 1.00-1.03 of the low-frequency value at tt, slow, fast and
   ss_bcs); a start-up path with no static current (a diode from the fold
   node to the sink gate and its 4:1 copy, mirrored into the integrating
   MIM, all off in steady state); VCMI's flipped follower at twice the
   current (4.6 uA; source 1.5 / 1.1 / 1.9 kOhm at low frequency), 20 pF on
   VCMI and 0.1 pF on its inner node. Tried first, each a scratch copy of
   the startup deck at tt and slow (share extracted; the bench's rule on
   the six outputs): an NMOS follower from the fold node into RY (1.26 /
   1.26 us: it charges RY only to the fold node less a threshold, about
   0.2 V short of RY's level at slow); an inverter on the fold node driving
   a PMOS charger, with the zero and the doubled follower (1.26 us at tt
   with 6 pF, VCMI stepping from +1.1 to -0.8 mV as the reset ended; 0.66 /
   0.76 us with 20 pF): with the replica's input device in triode the fold
   node falls from VDD only well after the sink catches up, so RY overshot
   by 0.1 V; a diode from the fold node into RY (0.66 / 1.06 us): the
   body effect leaves it off at slow; the integrating MIM referred to VCMO
   in place of VSS (0.86 / 0.66 us): VCMO's source is 57-59 kOhm at low
   frequency (AC runs of the cell alone), the extra 2 pF slowed its
   settling to tau = 350 ns and VBN followed its drift; the MIM referred to a diode stack at RY's level (0.625 uA;
   1.16 us at tt): the servo's currents dragged the stack's node of about
   100 kOhm; an 80 kOhm strip with 1 pF and 0.25 pF on VCMI's inner node
   (0.36 / 0.66 us, 0.36 at fast, 0.66 at ss_bcs) and with 2 pF (1.06 us
   at slow): the zero and a closed-loop pole near it leave a slow tail of
   tau = RC (80 and 160 ns). With the fix, `startup` reads bias_settle_us
   0.4559 / 0.5561 / 0.3558 / 0.8561 us at tt / slow / fast / ss_bcs (the
   same commands); VCMI sets it at tt, slow and ss_bcs, VBN and VBNC at
   fast; VBN takes 0.26 / 0.36 / 0.36 / 0.26 us. What is left is the
   outputs' common mode settling after the ramp (the cmfb moves a third of
   its error a cycle): it swings from -120 to +14 mV at slow and from -122
   to +67 mV at ss_bcs over the first five cycles after the ramp, and
   through Cint it holds VCMI 1.1-3.4 mV off until 0.46 us (slow) and
   0.76 us (ss_bcs) after VDD reaches 90%. The 0.2 us budget stays unmet
   (pending `baudrel-budget-bias-settle`). A side effect on cm_err_mv
   (pending `baudrel:spec:cm_startup`): at slow and ss_bcs the old cell's
   output common mode was still 19 mV above VCMO when RSTI fell and
   crossed zero on its way down, so at cycle 20 it partly cancelled the
   negative error of design review E1; settled before the reset, it now
   shows that error alone: 4.90 mV at slow (2.98 before) and 2.51 mV at
   ss_bcs (1.69), as at tt (5.58; 5.72) and fast (6.74; 6.64). The other
   rows, the same `signoff sim` bench on the old cell and on this one
   (share extracted): ota_ac at slow 79.937 / 79.962 dB, 78.055 / 78.056
   deg, common mode 85.07 / 86.28 deg, op_err_mv 0.001 / 0.001; noise at tt
   20.346 / 20.345 nV/rtHz; gm at tt 40.041 / 40.041 uA/V; supply at tt
   106.40 / 104.87 uA.

52. **The output common mode held at its cause: what each step moved**
   (design review E1, E2, G2; `startup` at tt / slow / fast, share
   extracted, cm_err_mv as the worst of the 13 reads from the 20th cycle
   after VDD reached 90%, `signoff sim signoff/baudrel.toml startup` on the
   commits named, and scratch copies of its deck with one device changed).
   - Top plates switched to VCMI (the fourth landing's share, the bias and
     cmfb of that landing): 5.72 / 3.36 / 6.64 mV, the output common mode's
     ripple 18.2 / 18.0 / 18.2 mV peak to peak over the last cycle.
   - Top plates joined with the hold capacitor, P3E and PJ (design notes
     49; clkgen of design notes 47): 0.83 / 1.73 / 0.97 mV, ripple 2.2 /
     3.3 / 2.6 mV. At tt and fast the read settled at about -0.8 and -0.95
     mV: the common mode recovers toward a lower level in P3 than in P1.
     At slow it was still falling from 12 mV at the end of the reset: the
     cmfb pulled the outputs' common mode down by about 18 mV in the first
     P1 after RSTI fell (during the reset it sat 30-120 mV above VCMO, the
     bias not settled, E2), and the summing nodes, whose common mode only
     Cint holds, went down with it; they recover through B's pull in each
     P3 (tau of the hold capacitor, design review G1).
   - The cmfb's VCMFB dummy from 0.25 um to 0.15 um (the kit's least
     width; cells/cmfb.spice gives the scan at fast): tt 0.29 mV, slow 2.16
     mV, fast 0.58 mV with the bias of the fourth landing.
   - With the bias of design notes 51 as well (VBN within 1 mV 0.26-0.36
     us after VDD reached 90%, VCMI buffered harder): 0.07 / 0.79 / 0.60
     mV, ripple 1.57 / 1.44 / 1.94 mV, the cycle average less VCMO -0.34
     / +0.10 / -0.74 mV; at slow the reads still fall (2.7 mV two cycles
     after RSTI fell, 0.79 mV at the window's first read, 0.43 mV at the
     record's end), at fast they hold at -0.52 mV.
   The cause that design notes 30 gave for the row (the summing nodes'
   convergence after reset) was about 1 mV of the 5.7 mV; the rest was the
   top plates' common-mode step at every P1 and P2 edge (design review E1).

## The cost of clkgen (design review D3, E6)

53. **No change to clkgen found that cuts its cost by a quarter** (CI time,
   pending `baudrel-ci-time`). Scratch decks by hand, outside the
   project's benches: clkgen alone with the clkgen record's port loads,
   25 cycles at tt (`tran 1n 2.5u`, gear, reltol 1e-4, rshunt 1e12, RST_N
   released at 300 ns: the cost deck of the cell's header), schematic,
   ngspice-45 on one thread, two runs at a time on a machine shared with
   other work (load 3-7 on 8 cores); each variant's points, iterations and
   seconds are in Runs outside CI, section The clkgen record. What was
   found:
   - Device evaluation is the time: ngspice's load time is 88-93% of each
     run's analysis time, so the cost is about iterations times devices.
   - The sequencer is about half of clkgen's time. With it replaced by
     ideal sources (done and its complement from a PWL, the RSTI drivers
     kept; 100 MOS devices left) the cell took 34.7 s (median of five runs)
     against 77.2 s (median of seven), with 3.3% fewer iterations. With its
     140 MOS devices kept but held still (its clock and reset tied to the
     rails) it took 75.2 s (median of four): the flops cost by their count,
     not by their activity, about 0.29 s each over the 25 cycles (about 4 us
     an evaluation), 5.8 s a flop.
   - The points gather at the plan's edges: 478 accepted a cycle in
     operation, 80 of them set by the 1 ns step bound (ngspice's default
     for `tran 1n`, as in the benches), the rest in eight clusters of 23-66
     points (CLK's two edges and six phase edges, three of them with their
     early partners); 27% of the points tried were rejected by the
     truncation bound (with itl4=40 in place of 10 the iterations are the
     same to the last one, so no point is rejected for Newton's sake). On
     the cell with the ideal sequencer: P3's lead narrowed from 1.05 to
     0.57 ns (its early/late stage 0.5 um long) saved 2.9% of the
     iterations, the three leads so narrowed 5.8%; P3 taken from P3E's node
     (0.08 ns apart, PJ falling 0.59 ns after P3E) saved none (59,439
     against 59,361), the three phases so taken 6.2%. Each split is one of
     the plan's leads, and the clusters' other edges are its gaps. Sharper
     RC stage outputs (each feedback stage squared by two minimum
     inverters) took 7.4% more iterations.
   - In the whole IP the split is the same: the ugf bench at tt took
     964 and 967.6 s on the cell and 524.9 and 522.7 s with the sequencer
     replaced by ideal sources, run beside them, with the same
     iterations (492,720 against 492,832) and ugf_khz 20.7665 in both:
     the sequencer's standing devices are about 46% of a whole-IP bench.
   - The seven rppd resistors (r3_cmc) cost about 6 s of the cell's time
     (34.7 against 28.7 s with ideal resistors of their nominal value, a
     diagnostic only), about three MOS devices each.
   Why nothing reaches a quarter: a quarter of 77.2 s is about 65 MOS
   devices fewer at every point, or a quarter fewer iterations. The plan's
   two-flop synchroniser and 3-bit count, with the done flop that the
   eighth edge needs (nine states from the release, one more than three
   bits hold), are six stored bits, each a master-slave flop. The 20-device
   flop (TG master-slave, reset through one NAND and one NOR) is the
   smallest static, unratioed form weighed: a clocked inverter takes the 4
   devices of a TG and an inverter, and with the keepers and reset such a
   flop comes to 24-26. The savings found that keep the order: the slave's
   reset dropped on count bits 1 and 2 (their slaves are open in reset,
   since bits 0 and 1 are held low; 2 devices each), done clocked by count
   bit 2's fall with its input high in place of the NOR3 (its 6 devices,
   but RSTI would then fall three ripple stages later into the P3-P1 gap):
   10 devices fewer (230), 4% by the figures above. A scratch copy with
   these two (its clkgen record not run; RSTI fell 0.42 ns later at tt,
   1.25 ns before P1 rose, at VDD/2) read 61,047 iterations against 61,414,
   and 79.5 and 91.6 s against 86.9 and 78.6 s for the cell run beside it:
   under the machine's noise. Ratioed latches (12-14 devices a flop,
   13-18%) need keepers weaker than their writers at every corner, that is
   a long channel on a switching gate or a fight at each write: not taken.
   The cell is unchanged. The whole IP was not run with any changed cell
   (none was built for the record).

54. **At the input common mode's ends the output common mode misses 1 mV**
   (design review E4; `make vicm` on commit 241f814, docs/runs.md, share
   extracted). With the top plates joined, X's common mode holds at VCMI
   at 0.45 and 0.75 V (0.345-0.352 V at tt and slow), but `cm_err_mv`
   reads 1.61 / 1.54 mV at tt and 0.34 / 1.68 mV at slow at 0.45 / 0.75 V,
   against 0.07 / 0.79 mV at 0.6 V (the row is judged at 0.6 V). The
   cycle's average less VCMO moves from -0.96 to +0.15 mV between 0.45
   and 0.75 V at tt. Suspected cause, not shown: the channel charge of the
   join and of the input gate depends on the plates' level (the NMOS's
   overdrive falls and the PMOS's rises with Vicm), so the common-mode
   charge that T takes and gives back at each edge, and what the wiring
   couples from it into the outputs and X, follows Vicm; the join opens
   about 1 ns before the read instant. One attempt, in a scratch copy of
   the layout script: the channel slots of T and OUT swapped, so that T no
   longer runs beside X (T-X 24.4 fF to 1.9 fF a side, T-OUT 0.8 fF to
   27.3 fF in the extraction): 1.58 / 0.26 / 1.07 mV at tt and 0.45 / 0.6
   / 0.75 V (against 1.61 / 0.07 / 1.54), a small change, and the array
   then failed TM1.b (two top-plate stubs 1.36 um apart across a channel);
   not kept. Not tried in this landing's time: dummies on T for the join
   (half-size NMOS on PJB and PMOS on PJ, source and drain on T), which
   would take back the join's charge at either level. Pending
   `baudrel-vicm-ends-cm`.

55. **The model bench's transistor run lost five reset cycles at fast**
   (CI run of 273aae0: `model_ugf` had no value at fast, "28 cycles kept
   at sign +1, 23 expected", so `baudrel.toml` ended SIGNOFF FAIL and CI
   exited 2; every other row of the 27 was met). In that run (RST_N
   released at 100 ns, as the offset bench does) RSTI fell at 0.507 us in
   place of about 1.007 us. A scratch copy of the deck with the count's
   nodes saved: the flop clock stepped once a cycle as it should, and
   count bits 0 and 2, with their master and slave nodes, went from 0 to
   1 between two accepted time points 0.17 ns apart (464.86 and 465.03 ns)
   with no clock edge, their reset lines steady and nothing else in the
   sequencer moving: the count jumped from 2 to 7. A latch does not move
   that far in 0.17 ns by itself; ngspice's solution at the new point is
   the latches' other state. The ugf deck, the same circuit released at
   300 ns, counted true at every corner in the same CI run (RSTI at
   1.2074 / 1.2086 / 1.2069 us). A scratch copy with 1 fF on each flop's
   master and slave nodes stopped instead (time step too small at 365 ns,
   naming node iref), the E3 kind (design notes 45). Fix of the bench: the
   model's transistor run starts from the ugf deck's reset (RST_N at 300
   ns, the input's flip and the record's end 200 ns later; model/run.py
   gives the model the same stimulus). Not mended: the simulator's
   handling of the count's latches (pending `baudrel-stop-record`).

## The output's high end at ss, 1.08 V, 85 C

56. **At ss, 1.08 V, 85 C the output's high end ran out of headroom.** A
   run outside the project (ss, 1.08 V, 85 C, passives wcs, share
   extracted) read the OTA's own gain 58.0 dB at +-250 mV and the step
   2.25% over its mid-scale value. The project's benches at that corner
   (`signoff/baudrel_hot.toml`, corner ss_hot, on the cells of commit
   9e55754, share extracted) read the same fault: `ota_gain` 53.83 dB
   (the loop gain, worst of six held points), `step` 2.59%. Cause: VCMO
   was the gm replica's Vgs plus VBG less the Vgs of a wide NMOS follower
   in weak inversion plus 0.125 V of I*R; the follower's Vgs falls fast
   with temperature, so VCMO rose +0.24 mV/K (0.723 V at ss, 1.08 V,
   -40 C; 0.753 V at 85 C), while the PMOS load and cascode need more
   room hot (weak inversion, a few kT/q each). At 85 C the output's high
   end, 0.878 V, left them 0.20 V: 0.144 V on the load, 0.057 V on the
   cascode, out of saturation (scratch DC runs of bias and OTA with ideal
   servos: 58.0 dB at +250 mV, 82.3 at 0). ota_ac and step ran only at
   tt, slow (cold) and fast (1.32 V), and the datasheet called ss, 1.08
   V, -40 C the headroom case: it is the case of the low end.
   - The output's window moves down with temperature: its low end is the
     fold node (the booster's Vgs, falling 0.5 mV/K) plus about 0.2 V
     for the regulated NMOS cascode at -40 C, its high end VDD less about
     0.2 V at -40 C and 0.25 V at 85 C. VCMO should fall with
     temperature; it rose.
   - Attempt 1, VCMO lowered as it stood (the I*R strip from 48 to 25
     um, -65 mV at tt, -72 mV at ss, 85 C): at ss_hot `step` 0.521% and
     `ota_gain` 73.05 dB; but at slow the low end left the NMOS cascode
     0.15 V above the fold node, and the output common mode sagged by 11
     mV at the swing ends of the step bench (within 1 mV before) and
     `step` read 0.709% (0.472%). Strips of 29, 33 and 37 um gave `step`
     0.63 / 0.80 / 1.06% at ss_hot and 0.65 / 0.59 / 0.56% at slow: a
     shift trades one end for the other (`signoff sim` of step on scratch
     copies of the cells).
   - Fix: VCMO is the Vgs of the 4/1 um diode at 5 uA (moderate
     inversion, -0.3 mV/K) plus 5 uA through 57 kOhm of rppd to VSS; the
     follower and its sink are gone (1.3-1.4 uA less). VCMO 0.720 V at
     ss, 1.08 V, -40 C (0.723 V before), 0.682 V at 85 C, 0.643 V at tt,
     0.560 V at fast; over the twelve corners of process, supply and
     temperature the high end leaves at least 0.27 V hot and 0.235 V
     cold, the low end at least 0.175 V (ff, 1.08 V, -40 C) and 0.22 V at
     ss, -40 C (scratch DC runs). `step` on the scratch copies: 0.543% at
     ss_hot, 0.478% at slow, 0.201% at ff, 1.08 V, -40 C (0.216% before)
     and 0.717% at ss with bcs passives, 1.08 V, -40 C (0.518% before:
     the strip's -10% lowers VCMO there by about 29 mV).
   - The gm bench drove the gm cell's gates at 0.70 V whatever the
     corner; it now drives them at the bias cell's VCMO, where the OTA
     holds them. The cell's tails keep their margin: with the gates 50 mV
     below VCMO, Gm moves under 0.7% at zero drive.
   - New project rows at ss, 1.08 V, 85 C, passives wcs
     (`signoff/baudrel_hot.toml`): `ota_gain_ss_hot`, `ota_pm_ss_hot`,
     `cm_pm_ss_hot`, `step_ss_hot` and `gm_ss_hot`.
   - CI run of commit 62e9f63 (share extracted): `ota_gain_ss_hot` 72.62
     dB, `step_ss_hot` 0.543%, `gm_ss_hot` 35.13 uA/V; `step` 0.176 /
     0.478 / 0.198% and `ota_gain` 89.3 / 79.1 / 86.2 dB at tt / slow /
     fast; `cm_startup` 0.038 / 0.771 / 0.315 mV; every configuration
     SIGNOFF PASS.
