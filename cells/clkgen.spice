* clkgen -- Baudrel three-phase non-overlapping clock generator and reset sequencer
*
* Hand-written SPICE subcircuit on sg13_lv transistors (IHP SG13G2), schematic level.
*
* What it is: from the 10 MHz bench clock CLK it makes the integrator's three
* break-before-make phases, one integrator cycle per CLK period:
*   P1 sample   : the CLK-high half
*   P2 share    : the start of the CLK-low half, width set by an RC delay
*                 (rppd and MIM; 9.7 ns at tt)
*   P3 transfer : the rest of the CLK-low half, ending when CLK rises
* Each phase is requested only after the phase before it (its late, loaded
* output) has been low for a delay (feedback non-overlap), so the gaps hold
* at every corner. P1E/P2E rise with P1/P2 and fall earlier (P = PE OR
* delayed PE). The phases run in reset too.
* The reset sequencer is a two-flop synchroniser on RST_N, a 3-bit ripple
* counter and a done flop, clocked as P3 ends (once a cycle, just after CLK
* rises). RSTI is high while RST_N is low (asynchronously) and falls eight
* CLK cycles after the synchronised release, as the last reset cycle's P3
* ends: in the gap before P1 rises, so that the first P1 after reset starts
* with RSTI low. It stays low until RST_N falls again.
*
* Cost (design review C5): every device is evaluated at every time point and
* the time points gather at the edges, so this cell is built with few devices
* and few distinct edges a cycle: the flop clock stops once done is set (the
* flops see no edge in operation); the flops share one clock pair and take
* both reset polarities from outside (20 devices each, no local inverters);
* each delay is one RC stage slow in one direction only, so it ramps once a
* cycle and returns fast; P3 has no early/late split, so it falls with the CLK edge;
* complements leave through a TG and an inverter from one node, so they
* switch with their true phases.
*
* Ports:
*   VDD VSS      supply (1.08-1.32 V)
*   CLK          10 MHz bench clock, 50% duty (bench: 50 Ohm, 1 ns edges)
*   RST_N        asynchronous active-low reset from the bench
*   P1  P1B      sample phase and complement (drive the wide input switch, 100 fF)
*   P1E          early sample phase (60 fF)
*   P2           share phase (60 fF)
*   P2E          early share phase (60 fF)
*   P3  P3B      transfer phase and complement (60 fF)
*   RSTI RSTIB   internal reset, active high, and complement (40 fF)
* The complements P1EB, P2B and P2EB of the plan's port list are not made:
* neither share nor cmfb uses them.
*
* Budget: <= 20 uA average from VDD at 10 MHz with the loads above, at typical.
*
* Figures, schematic, this cell alone: scratch runs (ngspice-45, not a bench
* of the project): transients of 3.5 us (gear, reltol 1e-4, rshunt 1e12, time
* step at most 0.1 ns) with an ideal supply, CLK from a source through 50 Ohm
* with 1 ns edges, RST_N low from 0 to 330 ns and again from 2030 to 2150 ns,
* and the port loads above as ideal capacitors. Times from CLK's rising edge
* at VDD/2; widths at VDD/2; a gap runs from one phase group leaving 10% of
* VDD to the next one reaching it (90% for the complements), smallest over
* the phases, the early phases and the complements, over every cycle from
* 150 ns on.
*
*   figure                        slow            tt              fast
*                                 ss 1.08 V -40 C tt 1.20 V 27 C  ff 1.32 V 85 C
*   P1 high (ns after CLK rise)   4.3 .. 52.3     2.8 .. 51.4     2.2 .. 51.0
*   P2 high                       55.7 .. 67.7    53.6 .. 63.2    52.6 .. 60.9
*   P3 high                       71.4 .. 101.0   65.5 .. 100.6   62.6 .. 100.4
*   width P1 / P2 / P3 (ns)       48.0/12.0/29.6  48.6/9.6/35.1   48.8/8.4/37.8
*   smallest gap (ns)
*     P1-P2 / P2-P3 / P3-P1       3.03/3.19/2.73  1.91/2.01/1.84  1.39/1.40/1.46
*   P1E / P2E fall lead (ns)      1.54 / 1.38     0.95 / 0.88     0.67 / 0.66
*   P1E / P2E rise early (ns;
*     negative: after P)          0.23 / 0.02     0.14 / 0.01     0.11 / 0.01
*   phase complement skew (ns)    0.16            0.09            0.05
*   RSTI / RSTIB skew (ns)        0.23            0.13            0.10
*   10-90% edges, max (ns)        0.49            0.35            0.29
*   RSTI fall: CLK edges after
*     the synchronised release    8               8               8
*   P3 at 10% to RSTI at 90%      0.59 ns         0.30 ns         0.17 ns
*   RSTI at 10% before P1 at 10%  1.96 ns         1.42 ns         1.18 ns
*   RST_N fall to RSTI rise       0.97 ns         0.60 ns         0.43 ns
*   average I(VDD), 1.4-2.0 us    10.7 uA         12.0 uA         14.4 uA
* Both reset releases gave the same figures. Also run, the same deck: ff
* 1.32 V -40 C: smallest gap 1.43 ns (P1-P2), P2 8.1 ns, leads 0.66 / 0.64
* ns, 13.4 uA; ss 1.08 V 85 C: P2 11.3 ns, P3 31.0 ns, smallest gap 2.45 ns,
* leads 1.46 / 1.29 ns, 10.8 uA. The long-channel cut before it read, in
* the same deck at tt, gaps 1.89/1.99/1.95 ns, leads 0.88/0.85 ns and
* 10.1 uA; the RC stages' capacitors add about 2 uA (design notes 45).
* Not run again on this cut (the reset sequencer and its flops are as they
* were): the power-up and operating-point lines below, from the cut before.
* With VDD ramped from 0 over 1 us and RST_N through 1 kOhm released at
* 1.1 us (slow and fast), RSTI is within 10% of VDD from VDD = 0.57 V (slow;
* 0.26 V fast) on and falls 8 cycles after the synchronised release.
* Operating point: with CLK and RST_N low, the DC solution of this cell
* converges at slow and at fast with ngspice's default solver and no rshunt.
* The flops start from reset, so no .ic is needed.
* Cost, scratch, this cell alone with the port loads above, 25 cycles at tt
* (tran 1n 2.5u as the benches, gear, reltol 1e-4, rshunt 1e12, RST_N
* released at 300 ns), one core: 10,549 time points, 48.6 s; the first cut
* of this cell in the same deck, run at the same time on the same machine:
* 12,720 points, 90.8 s. The cell has 210 MOS devices (the first cut 313).
*
* Device conventions: sg13_lv_nmos/pmos with as/ad/ps/pd from a 0.34 um
* diffusion length per single-finger side (0.38 um for a shared drain of a
* two-finger driver); NMOS bulk on VSS, PMOS bulk on VDD; the P2 delay's rppd
* resistor has its body terminal on VSS. Estimated wire loads
* are the kit's cparasitic. Sub-subcircuits carry a clkgen_ prefix.

*----------------------------------------------------------------------------
* Inverter, single finger, minimum length. Widths at each instance.
*----------------------------------------------------------------------------
.subckt clkgen_inv a y vdd vss wn=0.15u wp=0.3u
XMP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)} $ size given at instance
XMN y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ size given at instance
.ends clkgen_inv

*----------------------------------------------------------------------------
* Output driver inverter, two fingers (shared drain halves the output
* diffusion, hence faster edges and less self-load). Sizes at each instance.
*----------------------------------------------------------------------------
.subckt clkgen_drv a y vdd vss wn=1u wp=2u
XMP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=2 as={wp*0.34e-6} ad={wp/2*0.38e-6} ps={2*(wp/2+0.34e-6)*2} pd={wp/2*2+2*0.38e-6} $ size given at instance
XMN y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=2 as={wn*0.34e-6} ad={wn/2*0.38e-6} ps={2*(wn/2+0.34e-6)*2} pd={wn/2*2+2*0.38e-6} $ size given at instance
.ends clkgen_drv

*----------------------------------------------------------------------------
* Always-on transmission gate: matches one inverter delay so that a signal
* and its complement leave their pre-stages together (complement alignment).
*----------------------------------------------------------------------------
.subckt clkgen_tg a y vdd vss
XMN a vdd y vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum: delay matching only, drives one driver gate
XMP a vss y vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 2x NMOS width for a symmetric on-resistance
.ends clkgen_tg

*----------------------------------------------------------------------------
* Clocked transmission gate: on while gn is high (gp low)
*----------------------------------------------------------------------------
.subckt clkgen_tgc a y gn gp vss vdd
XMN a gn y vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum: drives one gate input
XMP a gp y vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ passes the high level, 2x NMOS width
.ends clkgen_tgc

*----------------------------------------------------------------------------
* NAND2 / NAND3 / NOR2 / NOR3, near minimum size (internal logic, light loads)
*----------------------------------------------------------------------------
.subckt clkgen_nand2 a b y vdd vss
XMPA y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ parallel PMOS, as the reference inverter PMOS
XMPB y b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ parallel PMOS
XMNA y a n1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 2-stack: 2x minimum NMOS
XMNB n1 b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 2-stack: 2x minimum NMOS
.ends clkgen_nand2

.subckt clkgen_nand3 a b c y vdd vss
XMPA y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ parallel PMOS
XMPB y b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ parallel PMOS
XMPC y c vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ parallel PMOS
XMNA y a n1 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ 3-stack: 3x minimum NMOS
XMNB n1 b n2 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ 3-stack
XMNC n2 c vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ 3-stack
.ends clkgen_nand3

.subckt clkgen_nor2 a b y vdd vss
XMPA n1 a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 2-stack PMOS: 2x the inverter PMOS
XMPB y b n1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 2-stack PMOS
XMNA y a vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ parallel NMOS, minimum
XMNB y b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ parallel NMOS, minimum
.ends clkgen_nor2

.subckt clkgen_nor3 a b c y vdd vss wp=0.6u
XMPA n1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)} $ 3-stack PMOS, width at the instance
XMPB n2 b n1 vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)} $ 3-stack PMOS
XMPC y c n2 vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)} $ 3-stack PMOS
XMNA y a vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ parallel NMOS, minimum
XMNB y b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ parallel NMOS, minimum
XMNC y c vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ parallel NMOS, minimum
.ends clkgen_nor3

*----------------------------------------------------------------------------
* D flip-flop, transmission-gate master-slave, rising edge, asynchronous
* reset (rn low and r high: Q = 0, QB = 1, in either clock phase). The clock
* and its complement (ck, ckb) and both reset polarities come from outside,
* shared by the flops that use them: no local inverters.
* Master: D -> TG (open while ck low) -> m; mn = NAND(m, rn); m held by
* INV(mn) through a TG open while ck high. Slave: mn -> TG (ck high) -> s;
* Q = NOR(s, r); QB = INV(Q), which also holds s through a TG open while ck
* low. The hold TGs are off while the forward TGs are on, so no ratioed
* fight; reset forces mn and Q through the logic gates, so it needs no clock.
*----------------------------------------------------------------------------
.subckt clkgen_dffr d ck ckb rn r q qb vdd vss
Xt1 d m ckb ck vss vdd clkgen_tgc $ master input, open while ck low
Xmn m rn mn vdd vss clkgen_nand2 $ master inverter with reset
Xmf mn mf vdd vss clkgen_inv wn=0.15u wp=0.3u $ master keeper, minimum
Xt2 mf m ck ckb vss vdd clkgen_tgc $ master hold, open while ck high
Xt3 mn s ck ckb vss vdd clkgen_tgc $ slave input, open while ck high
Xq s r q vdd vss clkgen_nor2 $ slave inverter with reset
Xqb q qb vdd vss clkgen_inv wn=0.15u wp=0.3u $ QB, and the slave keeper, minimum
Xt4 qb s ckb ck vss vdd clkgen_tgc $ slave hold, open while ck low
.ends clkgen_dffr

*----------------------------------------------------------------------------
* Delay stages: an RC that is slow in one direction only. clkgen_rcdn's
* output y falls through the kit's rppd resistor into a MIM capacitor when
* the input rises (an NMOS switch below the resistor, in triode, so that the
* resistor and the capacitor set the time constant, not a threshold), and
* returns fast through a PMOS when the input falls: the stage ramps once a
* cycle. clkgen_rcup is its mirror image (slow rise). Every delay of this
* cell is one of these: the P2 width, the non-overlap feedback and the
* early phases' lead. Why RC: rppd and the MIM move by about 10% over the
* corners, where a long-channel current source moved the P2 width by 1.9x
* from tt to ss 85 C and cut P3 to 23 ns there; and a long channel on a
* switching gate kicked its small output node 0.4-0.8 V beyond the rails at
* each edge (its gate-drain and channel charge), which forward-biased the
* junctions there; ngspice's time step collapsed at those instants
* (design notes 43). Here the resistor's switched end n moves within the
* rails, and y within about 30 mV of them. The bottom plate faces y so
* that its parasitic is counted.
*----------------------------------------------------------------------------
.subckt clkgen_rcdn a y vdd vss rl=100u cw=5u
XMP y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ fast return: recharges the capacitor within about 1 ns
XR y n vss rppd w=0.5u l={rl} $ sets the fall with XC; length at the instance
XMN n a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ switch below the resistor: a few kOhm in triode, small beside rppd
XC vss y cap_cmim w={cw} l={cw} $ the delay's capacitor
XCb y vss cparasitic c={0.1*1.5e-3*cw*cw} $ MIM bottom-plate parasitic, 10% of the MIM value (1.5 fF/um^2) to VSS
.ends clkgen_rcdn

.subckt clkgen_rcup a y vdd vss rl=100u cw=5u
XMN y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ fast return: discharges the capacitor within about 1 ns
XR y n vss rppd w=0.5u l={rl} $ sets the rise with XC; length at the instance
XMP n a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ switch above the resistor: 2x the NMOS width, a few kOhm in triode
XC vss y cap_cmim w={cw} l={cw} $ the delay's capacitor
XCb y vss cparasitic c={0.1*1.5e-3*cw*cw} $ MIM bottom-plate parasitic, 10% of the MIM value (1.5 fF/um^2) to VSS
.ends clkgen_rcup

*----------------------------------------------------------------------------
* Phase channel with an early output. Inputs: the active-high request en,
* and pa = not en (made here, brought out for the flop clock).
*   PE  = en            (pre-driver + driver)
*   P   = en OR den     (NOR + driver), den = en delayed on its fall only
*                       (an RC stage, le its resistor's length)
* so P rises with PE and falls one early/late delay later. clkgen_phaseb
* (P1) also drives the complement: the NOR feeds P's driver through an
* always-on TG and PB's driver through an inverter, so that PB's edges
* coincide with P's.
*----------------------------------------------------------------------------
.subckt clkgen_phase en pa p pe vdd vss wn=1u wp=2u wne=1u wpe=2u le=30u
Xpa en pa vdd vss clkgen_inv wn=0.3u wp=0.6u $ pre-driver: drives the ~5 fF driver gate, the delay and the flop clock gate
Xpe pa pe vdd vss clkgen_drv wn={wne} wp={wpe} $ early phase driver
Xde pa den vdd vss clkgen_rcdn rl={le} cw=4.5u $ early/late split: slow fall only (the request's end); 4.5 um MIM, 30 fF, as every feedback stage
Xln en den ln vdd vss clkgen_nor2 $ not (en or den)
Xp ln p vdd vss clkgen_drv wn={wn} wp={wp} $ late phase driver
Xw1 p vss cparasitic c=3f $ estimated wire to the switch network
Xw3 pe vss cparasitic c=3f $ estimated wire
.ends clkgen_phase

.subckt clkgen_phaseb en pa p pb pe vdd vss wn=1u wp=2u wne=1u wpe=2u le=30u
Xpa en pa vdd vss clkgen_inv wn=0.3u wp=0.6u $ pre-driver: drives the ~5 fF driver gate, the delay and the flop clock gate
Xpe pa pe vdd vss clkgen_drv wn={wne} wp={wpe} $ early phase driver
Xde pa den vdd vss clkgen_rcdn rl={le} cw=4.5u $ early/late split: slow fall only (the request's end); 4.5 um MIM, 30 fF, as every feedback stage
Xln en den ln vdd vss clkgen_nor2 $ not (en or den)
Xtl ln lt vdd vss clkgen_tg $ stands in for Xlb's delay
Xp lt p vdd vss clkgen_drv wn={wn} wp={wp} $ late phase driver
Xlb ln lb vdd vss clkgen_inv wn=0.3u wp=0.6u $ pre-driver
Xpb lb pb vdd vss clkgen_drv wn={wn} wp={wp} $ late complement driver
Xw1 p vss cparasitic c=3f $ estimated wire to the switch network
Xw2 pb vss cparasitic c=3f $ estimated wire
Xw3 pe vss cparasitic c=3f $ estimated wire
.ends clkgen_phaseb

*----------------------------------------------------------------------------
* Top
*----------------------------------------------------------------------------
.subckt clkgen VDD VSS CLK RST_N P1 P1B P1E P2 P2E P3 P3B RSTI RSTIB
* clock input
Xc1 CLK c1 VDD VSS clkgen_inv wn=0.3u wp=0.6u $ CLK input buffer: c1 = CLK low, drives the P2/P3 gates and the delay chain
* P2 delay chain: c1 delayed by one RC stage, then squared up.
* P2 = CLK low AND db (chain not yet through); P3 = CLK low AND d.
Xd1 c1 d1 VDD VSS clkgen_rcdn rl=276u cw=7.4u $ 276 um of rppd (about 140 kOhm) into 82 fF: P2 about 9.7 ns at tt
Xdd d1 d VDD VSS clkgen_inv wn=0.15u wp=0.3u $ squares the slow RC edge, minimum for a small crowbar current: d = chain through
Xdb d db VDD VSS clkgen_inv wn=0.15u wp=0.3u $ db = chain not yet through
* non-overlap feedback from the late (loaded) phases: a phase is requested
* only when the phase before it has been low for the feedback delay (one RC
* stage: slow as that phase ends, fast as it starts). The lengths put each
* edge at tt within 0.2 ns of the long-channel cut's (design notes 43).
Xf1 P3B x1 VDD VSS clkgen_rcdn rl=96u cw=4.5u $ P3 high, its end delayed: blocks P1. 96 um (about 50 kOhm) into 30 fF: gap 1.83 ns at tt, 1.44 at ff -40 C
Xf2 P1 f2 VDD VSS clkgen_rcup rl=102u cw=4.5u $ P1 low, delayed: enables P2. 102 um: gap 1.89 ns at tt, 1.43 at ff -40 C
Xf3 P2 f3 VDD VSS clkgen_rcup rl=97u cw=4.5u $ P2 low, delayed: enables P3. 97 um: gap 1.99 ns at tt, 1.46 at ff -40 C
* requests: P1 active high (NOR), P2 and P3 active low (NAND)
Xg1 c1 x1 en1 VDD VSS clkgen_nor2 $ P1: CLK high (active-high request)
Xg2 c1 db f2 g2 VDD VSS clkgen_nand3 $ P2: CLK low, chain not yet through
Xg3 c1 d f3 g3 VDD VSS clkgen_nand3 $ P3: CLK low, chain through
* phase channels
Xph1 en1 pa1 P1 P1B P1E VDD VSS clkgen_phaseb wn=1.6u wp=3.2u wne=1u wpe=2u le=22u $ 1.6/3.2 um for the 100 fF P1/P1B loads; le 22 um: P1E leads by 0.95 ns at tt, 0.66 at ff -40 C
Xe2 g2 en2 VDD VSS clkgen_inv wn=0.15u wp=0.3u $ active-high P2 request
Xph2 en2 pa2 P2 P2E VDD VSS clkgen_phase wn=1u wp=2u wne=1u wpe=2u le=32u $ 1/2 um for 60 fF loads; le 32 um: P2E leads by 0.88 ns at tt, 0.64 at ff -40 C
* P3: no early output; P3 = not g3 through a TG, P3B through an inverter
Xt3 g3 t3 VDD VSS clkgen_tg $ stands in for Xb3's delay
Xp3 t3 P3 VDD VSS clkgen_drv wn=1u wp=2u $ as P2
Xb3 g3 b3 VDD VSS clkgen_inv wn=0.3u wp=0.6u $ pre-driver
Xp3b b3 P3B VDD VSS clkgen_drv wn=1u wp=2u $ as P2
Xw31 P3 VSS cparasitic c=3f $ estimated wire to the switch network
Xw32 P3B VSS cparasitic c=3f $ estimated wire
* flop clock: P3 low, stopped once done is set. The reset logic steps once a
* cycle as P3 ends (its rising edge), so RSTI falls in the P3-to-P1 gap of the
* last reset cycle, and the flops stand still in operation
Xkg doneb kg VDD VSS clkgen_inv wn=0.15u wp=0.3u $ done, taken after the done flop's keeper: the clock stops only once that flop's loop has settled
Xkf P3 kg kf VDD VSS clkgen_nor2 $ kf = NOT P3 AND NOT done
Xkb kf kb VDD VSS clkgen_inv wn=0.3u wp=0.6u $ complement for the flops' TGs
Xwk kf VSS cparasitic c=5f $ estimated clock wire to the flops
Xwkb kb VSS cparasitic c=5f $ estimated clock wire to the flops
* reset synchroniser: rel is the synchronised release
Xrs RST_N rs VDD VSS clkgen_inv wn=0.15u wp=0.3u $ active-high reset for the synchroniser
Xsa VDD kf kb RST_N rs qa qab VDD VSS clkgen_dffr $ first synchroniser flop
Xsb qa kf kb RST_N rs rel relb VDD VSS clkgen_dffr $ second synchroniser flop
* 3-bit ripple counter, held in reset until the synchronised release
Xb0 b0b kf kb rel relb b0 b0b VDD VSS clkgen_dffr $ count bit 0
Xb1 b1b b0b b0 rel relb b1 b1b VDD VSS clkgen_dffr $ count bit 1, toggles as b0 falls
Xb2 b2b b1b b1 rel relb b2 b2b VDD VSS clkgen_dffr $ count bit 2, toggles as b1 falls
Xc7 b0b b1b b2b c7 VDD VSS clkgen_nor3 $ count 7
Xdf c7 kf kb rel relb done doneb VDD VSS clkgen_dffr $ done: the 8th flop-clock edge after rel; stops the flop clock
* reset outputs
Xr1 done RSTI VDD VSS clkgen_drv wn=0.6u wp=1.2u $ 40 fF load
Xr2 doneb RSTIB VDD VSS clkgen_drv wn=0.6u wp=1.2u $ 40 fF load; doneb is the done flop's keeper output, one inverter after done
.ends clkgen
