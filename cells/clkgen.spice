* clkgen -- Baudrel three-phase non-overlapping clock generator and reset sequencer
*
* Hand-written SPICE subcircuit on sg13_lv transistors (IHP SG13G2), schematic level.
*
* What it is: from the 10 MHz bench clock CLK it makes the integrator's three
* break-before-make phases and the top-plate join, one integrator cycle per
* CLK period:
*   P1 sample   : the CLK-high half
*   P2 share    : the start of the CLK-low half, width set by an RC delay
*                 (rppd and MIM; 9.6 ns at tt)
*   P3 transfer : the rest of the CLK-low half, ending after CLK rises
*   PJ join     : the Cs top plates joined (design review E1, G2): from
*                 after P1 has fallen through P2, the P2-P3 gap and P3,
*                 ending with P3, after P3E and before P1 rises
* Each phase is requested only after the phase before it (its late, loaded
* output) has been low for a delay (feedback non-overlap), so the gaps hold
* at every corner; P1 waits for the join, which ends last. P1E, P2E and
* P3E rise with P1, P2 and P3 and fall earlier (P = PE OR delayed PE), so
* that P3E, the B-X switch, opens before P3 and the join (G2). The join's
* request is one gate, PJ = f2 AND (c1 OR den3): f2 is P1 low delayed
* (the P2 request's enable, so PJ rises with P2), c1 is CLK low, and den3
* is P3's own late request (P3E delayed on its fall), so PJ falls with P3.
* The phases run in reset too.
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
* cycle and returns fast; the join takes its edges from the RC nodes that
* start P2 and end P3, so it rises about 0.3 ns after P2 and falls with
* P3; complements leave through a TG and an inverter from one node, so
* they switch with their true phases. P3's early/late split adds one edge
* a cycle (P3E's fall, about 1 ns before P3's).
*
* Ports:
*   VDD VSS      supply (1.08-1.32 V)
*   CLK          10 MHz bench clock, 50% duty (bench: 50 Ohm, 1 ns edges)
*   RST_N        asynchronous active-low reset from the bench
*   P1  P1B      sample phase and complement (drive the wide input switch, 100 fF)
*   P1E          early sample phase (60 fF)
*   P2           share phase (10 fF: no block outside uses it; kept as a port)
*   P2E          early share phase (60 fF)
*   P3  P3B      transfer phase and complement (the cmfb's refresh, 60 fF)
*   P3E P3EB     early transfer phase and complement (the B-X switch; 60 fF, 40 fF)
*   PJ  PJB      top-plate join and complement (one TG, NMOS 3/0.5 um on PJ,
*                PMOS 9/0.5 um on PJB; 60 fF, 100 fF)
*   RSTI RSTIB   internal reset, active high, and complement (40 fF)
* The complements P1EB, P2B and P2EB of the plan's port list are not made:
* neither share nor cmfb uses them.
*
* Budget: <= 20 uA average from VDD at 10 MHz with the loads above, at typical.
*
* Figures, schematic, this cell alone: the clkgen record (make clkgen on
* commit 5908d21, whose circuit this is; bench/clkgen.sp, measure.clkgen,
* runs/clkgen.toml; Runs outside CI, section The clkgen record): transients
* of 3.5 us (gear, reltol 1e-4, rshunt 1e12, time step at most 0.1 ns)
* with an ideal supply, CLK from a source through 50 Ohm with 1 ns edges,
* RST_N low from 0 to 330 ns and again from 2030 to 2150 ns, and the port
* loads above as ideal capacitors. Times from CLK's rising edge at VDD/2,
* the median over the cycles; widths, leads and skews at VDD/2; a gap runs
* from one phase group leaving 10% of VDD to the next one reaching it (90%
* for the complements), the groups P1 = {P1, P1E, P1B}, P2 = {P2, P2E},
* P3 = {P3, P3E, P3B, P3EB} and PJ = {PJ, PJB}; a lead runs from the
* early outputs' end to the late ones' (P1E to P1 and P1B, P2E to P2, P3E
* and P3EB to P3 and P3B or to PJ and PJB); gaps, widths and leads are
* the smallest and skews and edges the largest over the 32 cycles from
* 150 ns on. The order rows of design review G2 are marked (G2).
*
*   figure                  slow       tt         fast       ff         ss
*                           ss 1.08 V  tt 1.20 V  ff 1.32 V  ff 1.32 V  ss 1.08 V
*                           -40 C      27 C       85 C       -40 C      85 C
*   P1 high (ns after CLK)  6.0-52.3   3.9-51.4   2.9-51.0   2.9-51.0   5.6-52.2
*   P2 high                 55.7-67.7  53.6-63.2  52.6-61.0  52.6-60.7  55.2-66.6
*   P3 high                 71.1-102.6 65.4-101.6 62.6-101.2 62.3-101.2 69.7-102.5
*   PJ high                 56.2-102.6 53.9-101.6 52.7-101.2 52.8-101.1 55.7-102.5
*   P3E falls               100.9      100.6      100.4      100.4      100.9
*   width P1 (ns)           46.3       47.5       48.1       48.1       46.6
*   width P2                12.0       9.6        8.4        8.1        11.3
*   width P3                31.5       36.2       38.6       38.9       32.7
*   smallest gap (ns) P1-P2 3.04       1.93       1.41       1.45       2.70
*     P2-P3                 3.03       1.93       1.40       1.43       2.72
*     P3-P1                 2.79       1.85       1.43       1.44       2.50
*     P1-PJ (G2)            3.36       2.09       1.44       1.56       2.97
*     PJ-P1 (G2)            2.77       1.86       1.47       1.46       2.50
*   fall lead (ns) P1E      1.38       0.86       0.62       0.61       1.32
*     P2E                   1.32       0.85       0.66       0.64       1.20
*     P3E (G2)              1.52       0.97       0.73       0.71       1.43
*     PJ after P3E (G2)     1.62       1.01       0.73       0.72       1.52
*   rise early (ns; P1E     0.23       0.14       0.11       0.10       0.24
*     negative: after   P2E -0.12      -0.08      -0.05      -0.05      -0.11
*     the late phase)   P3E 0.14       0.09       0.07       0.06       0.15
*   complement skew (ns)    0.16       0.09       0.05       0.05       0.15
*     of which P3E/P3EB     0.05       0.03       0.03       0.02       0.05
*     PJ/PJB                0.07       0.03       0.02       0.02       0.06
*   RSTI / RSTIB skew (ns)  0.23       0.13       0.10       0.09       0.22
*   10-90% edges, max (ns)  0.49       0.35       0.29       0.25       0.52
*   RSTI fall: CLK edges
*     after the sync. release 8        8          8          8          8
*   P3 at 10% to RSTI at
*     90% (ns)              0.57       0.30       0.16       0.17       0.54
*   RSTI at 10% before P1
*     at 10% (ns)           2.02       1.43       1.17       1.18       1.78
*   RST_N fall to RSTI
*     rise (ns)             0.96       0.60       0.43       0.41       0.93
*   average I(VDD),
*     1.4-2.0 us (uA)       14.2       15.8       18.9       17.8       14.2
* Both reset releases gave the same figures (the measure reads both). The
* cut before this one (no P3E, no join, P3B blocking P1; its figures from
* a scratch deck of the same kind, with its own port loads) read at tt:
* P1 2.8-51.4 ns (48.6 ns wide), P3 65.5-100.6 ns, gaps 1.91/2.01/1.84 ns,
* leads 0.95/0.88 ns, 12.0 uA; at ff -40 C a smallest gap of 1.43 ns.
* So P1 rises later, by about P3E's lead (1.1 ns at tt, 1.7 at slow), and
* the cell draws 3.8 uA more at tt: the new outputs' 260 fF of load take
* 3.1 uA at 10 MHz and 1.2 V, less 0.6 uA for P2's 50 fF, and their gates
* and RC stage the rest.
* Not run again on this cut (the reset sequencer and its flops are as they
* were): the power-up and operating-point lines below, from the cuts before.
* With VDD ramped from 0 over 1 us and RST_N through 1 kOhm released at
* 1.1 us (slow and fast), RSTI is within 10% of VDD from VDD = 0.57 V (slow;
* 0.26 V fast) on and falls 8 cycles after the synchronised release.
* Operating point: with CLK and RST_N low, the DC solution of this cell
* converges at slow and at fast with ngspice's default solver and no rshunt.
* (With rshunt 1e12 it converges at the five corners above: every run of
* the record starts from it.) The flops start from reset, so no .ic is needed.
* Cost, scratch, this cell alone with the port loads above, 25 cycles at tt
* (tran 1n 2.5u as the benches, gear, reltol 1e-4, rshunt 1e12, RST_N
* released at 300 ns), one core each, beside the cut before in the same
* deck with its own loads, the two started together, three times, on a
* machine shared with other work (load 9-12 on 8 cores): 12,155 time
* points against 10,825 (1.12 times), 87.9, 109.5 and 94.4 s against 79.9,
* 69.9 and 62.0 s (1.10, 1.57 and 1.52 times; 1.38 over the three). The
* cell has 240 MOS devices and 7 RC stages (the cut before 210 and 6).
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
* OAI21: y = not ((a or b) and c), near minimum size (the join's request)
*----------------------------------------------------------------------------
.subckt clkgen_oai21 a b c y vdd vss
XMPA n1 a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 2-stack PMOS (a, b): 2x the inverter PMOS
XMPB y b n1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 2-stack PMOS
XMPC y c vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum: only holds y high while c is low (y is already high when c falls)
XMNA y a n2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ a or b, over c: 2-stack, 2x minimum NMOS
XMNB y b n2 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ 3x minimum: with XMNC, y falls as c's slow ramp rises, a low threshold for c
XMNC n2 c vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ 3x minimum, as XMNB
.ends clkgen_oai21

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
* Phase channel with an early output and both complements (P3): as
* clkgen_phaseb, and PEB, the early complement, from en through an
* always-on TG (standing in for Xpa's delay) and a driver, so that PEB's
* edges coincide with PE's. den is brought out for the join's request.
*----------------------------------------------------------------------------
.subckt clkgen_phasebe en pa p pb pe peb den vdd vss wn=1u wp=2u wne=1u wpe=2u wneb=0.6u wpeb=1.2u le=30u
Xpa en pa vdd vss clkgen_inv wn=0.3u wp=0.6u $ pre-driver: drives the ~5 fF driver gate and the delay
Xpe pa pe vdd vss clkgen_drv wn={wne} wp={wpe} $ early phase driver
Xte en et vdd vss clkgen_tg $ stands in for Xpa's delay
Xpeb et peb vdd vss clkgen_drv wn={wneb} wp={wpeb} $ early complement driver
Xde pa den vdd vss clkgen_rcdn rl={le} cw=4.5u $ early/late split: slow fall only (the request's end); 4.5 um MIM, 30 fF, as every feedback stage
Xln en den ln vdd vss clkgen_nor2 $ not (en or den)
Xtl ln lt vdd vss clkgen_tg $ stands in for Xlb's delay
Xp lt p vdd vss clkgen_drv wn={wn} wp={wp} $ late phase driver
Xlb ln lb vdd vss clkgen_inv wn=0.3u wp=0.6u $ pre-driver
Xpb lb pb vdd vss clkgen_drv wn={wn} wp={wp} $ late complement driver
Xw1 p vss cparasitic c=3f $ estimated wire to the switch network
Xw2 pb vss cparasitic c=3f $ estimated wire
Xw3 pe vss cparasitic c=3f $ estimated wire
Xw4 peb vss cparasitic c=3f $ estimated wire
.ends clkgen_phasebe

*----------------------------------------------------------------------------
* Top
*----------------------------------------------------------------------------
.subckt clkgen VDD VSS CLK RST_N P1 P1B P1E P2 P2E P3 P3B P3E P3EB PJ PJB RSTI RSTIB
* clock input
Xc1 CLK c1 VDD VSS clkgen_inv wn=0.3u wp=0.6u $ CLK input buffer: c1 = CLK low, drives the P2/P3 gates, the join's gate and the delay chain
* P2 delay chain: c1 delayed by one RC stage, then squared up.
* P2 = CLK low AND db (chain not yet through); P3 = CLK low AND d.
Xd1 c1 d1 VDD VSS clkgen_rcdn rl=276u cw=7.4u $ 276 um of rppd (about 140 kOhm) into 82 fF: P2 about 9.7 ns at tt
Xdd d1 d VDD VSS clkgen_inv wn=0.15u wp=0.3u $ squares the slow RC edge, minimum for a small crowbar current: d = chain through
Xdb d db VDD VSS clkgen_inv wn=0.15u wp=0.3u $ db = chain not yet through
* non-overlap feedback from the late (loaded) phases: a phase is requested
* only when the phase before it has been low for the feedback delay (one RC
* stage: slow as that phase ends, fast as it starts). P1 waits for the
* join, which now ends last.
Xf1 PJB x1 VDD VSS clkgen_rcdn rl=96u cw=4.5u $ PJ high, its end delayed: blocks P1 (P3B before the join; design review G2). 96 um (about 50 kOhm) into 30 fF: P1 rises 1.86 ns after PJ at tt, 1.46 at ff -40 C
Xf2 P1 f2 VDD VSS clkgen_rcup rl=102u cw=4.5u $ P1 low, delayed: enables P2 and the join. 102 um: gap 1.93 ns to P2 at tt, 1.45 at ff -40 C
Xf3 P2 f3 VDD VSS clkgen_rcup rl=97u cw=4.5u $ P2 low, delayed: enables P3. 97 um: gap 1.93 ns at tt, 1.43 at ff -40 C
* requests: P1 active high (NOR), P2, P3 and the join active low
Xg1 c1 x1 en1 VDD VSS clkgen_nor2 $ P1: CLK high (active-high request)
Xg2 c1 db f2 g2 VDD VSS clkgen_nand3 $ P2: CLK low, chain not yet through
Xg3 c1 d f3 g3 VDD VSS clkgen_nand3 $ P3: CLK low, chain through
Xgj den3 c1 f2 gj VDD VSS clkgen_oai21 $ join: P1 over (f2) and CLK low or P3 not yet over (den3)
* phase channels
Xph1 en1 pa1 P1 P1B P1E VDD VSS clkgen_phaseb wn=1.6u wp=3.2u wne=1u wpe=2u le=22u $ 1.6/3.2 um for the 100 fF P1/P1B loads; le 22 um: P1E leads P1 and P1B by 0.86 ns at tt, 0.61 at ff -40 C
Xe2 g2 en2 VDD VSS clkgen_inv wn=0.15u wp=0.3u $ active-high P2 request
Xph2 en2 pa2 P2 P2E VDD VSS clkgen_phase wn=0.6u wp=1.2u wne=1u wpe=2u le=40u $ P2 0.6/1.2 um: 10 fF port load and the P3 feedback stage; P2E 1/2 um for 60 fF; le 40 um: P2E leads by 0.85 ns at tt, 0.64 at ff -40 C (32 um gave 0.72 with P2's lighter load, design notes 47)
Xe3 g3 en3 VDD VSS clkgen_inv wn=0.3u wp=0.6u $ active-high P3 request: drives two pre-stages and the NOR
Xph3 en3 pa3 P3 P3B P3E P3EB den3 VDD VSS clkgen_phasebe wn=1u wp=2u wne=1u wpe=2u wneb=0.6u wpeb=1.2u le=32u $ 1/2 um for 60 fF; P3EB 0.6/1.2 um for 40 fF; le 32 um: P3E leads P3 and P3B by 0.97 ns at tt, 0.71 at ff -40 C
* join: PJ through a TG, PJB through an inverter, from one node, as P1/P1B
Xtj gj tj VDD VSS clkgen_tg $ stands in for Xij's delay
Xpj tj PJ VDD VSS clkgen_drv wn=1u wp=2u $ 60 fF load
Xij gj ij VDD VSS clkgen_inv wn=0.3u wp=0.6u $ pre-driver
Xpjb ij PJB VDD VSS clkgen_drv wn=1.6u wp=3.2u $ 100 fF load, as P1
Xwj1 PJ VSS cparasitic c=3f $ estimated wire to the join
Xwj2 PJB VSS cparasitic c=3f $ estimated wire to the join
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
