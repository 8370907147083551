* clkgen -- Baudrel three-phase non-overlapping clock generator and reset sequencer
*
* Hand-written SPICE subcircuit on sg13_lv transistors (IHP SG13G2), schematic level.
*
* What it is: from the 10 MHz bench clock CLK it makes the integrator's three
* break-before-make phases, one integrator cycle per CLK period:
*   P1 sample   : the CLK-high half
*   P2 share    : the start of the CLK-low half, width set by a long-channel
*                 inverter delay chain (9.7 ns at tt)
*   P3 transfer : the rest of the CLK-low half, ending when CLK rises
* Each phase is requested only after the other two (their late, loaded
* outputs) have been low for a delay (feedback non-overlap), so the gaps hold
* at every corner. P1E/P2E rise with P1/P2 and fall earlier (P = PE OR
* delayed PE). The phases run in reset too.
* The reset sequencer is a two-flop synchroniser on RST_N, a 3-bit ripple
* counter and a done flop, all clocked by the P1 request (once a cycle, as P1
* starts). RSTI is high while RST_N is low (asynchronously) and falls with the
* rising edge of P1 eight CLK cycles after the synchronised release, after the
* last reset cycle's P3 has ended; it stays low until RST_N falls again.
*
* Ports:
*   VDD VSS      supply (1.08-1.32 V)
*   CLK          10 MHz bench clock, 50% duty (bench: 50 Ohm, 1 ns edges)
*   RST_N        asynchronous active-low reset from the bench
*   P1  P1B      sample phase and complement (drive the wide input switch, 100 fF)
*   P1E P1EB     early sample phase and complement (60 fF)
*   P2  P2B      share phase and complement (60 fF)
*   P2E P2EB     early share phase and complement (60 fF)
*   P3  P3B      transfer phase and complement (60 fF)
*   RSTI RSTIB   internal reset, active high, and complement (40 fF)
*
* Budget: <= 20 uA average from VDD at 10 MHz with the loads above, at typical.
*
* Figures, schematic, this cell alone: ngspice-45 transients of 3.5 us (gear,
* reltol 1e-4, rshunt 1e12, time step at most 0.1 ns) with an ideal supply,
* CLK from a source through 50 Ohm with 1 ns edges, RST_N low from 0 to
* 330 ns and again from 2030 to 2150 ns, and the port loads above as ideal
* capacitors; a cell bench that is not yet a bench of the project. Times
* from CLK's rising edge at VDD/2; widths at VDD/2; a gap runs from one
* phase leaving 10% of VDD to the next one reaching it (90% for the
* complements), smallest over P1-P2, P2-P3, P3-P1, the early phases and the
* complements, over every cycle from 150 ns on.
*
*   figure                        slow            tt              fast
*                                 ss 1.08 V -40 C tt 1.20 V 27 C  ff 1.32 V 85 C
*   P1 high (ns after CLK rise)   4.8 .. 52.3     3.6 .. 51.7     3.1 .. 51.3
*   P2 high                       55.0 .. 66.6    53.8 .. 63.5    53.2 .. 61.8
*   P3 high                       69.2 .. 102.0   65.5 .. 101.5   63.6 .. 101.2
*   width P1 / P2 / P3 (ns)       47.5/11.6/32.9  48.0/9.7/36.0   48.2/8.6/37.6
*   smallest gap (ns)             2.13            1.75            1.60
*   P1E / P2E fall lead (ns)      1.19 / 1.07     0.94 / 0.86     0.81 / 0.75
*   P1E / P2E rise early (ns)     0.28 / 0.19     0.17 / 0.11     0.13 / 0.09
*   phase complement skew (ns)    0.15            0.08            0.05
*   RSTI / RSTIB skew (ns)        0.17            0.10            0.07
*   10-90% edges, max (ns)        0.47            0.32            0.25
*   RSTI fall: CLK edges after
*     the synchronised release    8               8               8
*   RSTI fall before P1 at VDD/2  0.09 ns         0.09 ns         0.08 ns
*   RST_N fall to RSTI rise       0.86 ns         0.52 ns         0.36 ns
*   average I(VDD), 1.4-2.0 us    12.3 uA         14.0 uA         16.6 uA
* Both reset releases gave the same figures. Also run, 0.7 us each: ff 1.32 V
* -40 C: smallest gap 1.15 ns, P2 5.8 ns, leads 0.62 / 0.57 ns, 16.0 uA;
* ss 1.08 V 85 C: P2 16.5 ns, P3 26.7 ns, smallest gap 2.72 ns, 12.5 uA.
* With VDD ramped from 0 over 1 us and RST_N through 1 kOhm released at
* 1.1 us (slow and fast), RSTI is within 10% of VDD from VDD = 0.57 V (slow)
* on and falls 8 cycles after the synchronised release.
* Operating point: at slow the DC solution of this cell fails with ngspice's
* default sparse solver and no rshunt (gmin and source stepping fail); it
* converges with rshunt 1e12 or with KLU, and a supply ramp from 0 needs none.
* The flops start from reset, so no .ic is needed.
*
* Device conventions: sg13_lv_nmos/pmos with as/ad/ps/pd from a 0.34 um
* diffusion length per single-finger side (0.38 um for a shared drain of a
* two-finger driver); NMOS bulk on VSS, PMOS bulk on VDD. Estimated wire loads
* are the kit's cparasitic. Sub-subcircuits carry a clkgen_ prefix.

*----------------------------------------------------------------------------
* Inverter, single finger. Sizes at each instance.
*----------------------------------------------------------------------------
.subckt clkgen_inv a y vdd vss wn=0.15u wp=0.3u l=0.13u
XMP y a vdd vdd sg13_lv_pmos w={wp} l={l} ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)} $ size given at instance
XMN y a vss vss sg13_lv_nmos w={wn} l={l} ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ size given at instance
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
* NAND2 / NAND3 / NOR2, near minimum size (internal logic, light loads)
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

*----------------------------------------------------------------------------
* D flip-flop, transmission-gate master-slave, rising edge, asynchronous
* active-low reset (RN low: Q = 0, QB = 1, in either clock phase).
* Master: D -> TG (open while CK low) -> m; mn = NAND(m, RN); m held by
* INV(mn) through a TG open while CK high. Slave: mn -> TG (CK high) -> s;
* Q = NOR(s, RST); s held by INV(Q) through a TG open while CK low.
* The feedback TGs are off while the forward TGs are on, so no ratioed fight;
* reset forces mn and Q through the logic gates, so it needs no clock.
*----------------------------------------------------------------------------
.subckt clkgen_dffr d ck rn q qb vdd vss
Xcn ck cn vdd vss clkgen_inv wn=0.15u wp=0.3u $ local clock inverter, minimum
Xcp cn cp vdd vss clkgen_inv wn=0.15u wp=0.3u $ local true clock, minimum
Xrs rn rst vdd vss clkgen_inv wn=0.15u wp=0.3u $ active-high reset for the slave NOR
Xt1 d m cn cp vss vdd clkgen_tgc $ master input, open while CK low
Xmn m rn mn vdd vss clkgen_nand2 $ master inverter with reset
Xmf mn mf vdd vss clkgen_inv wn=0.15u wp=0.3u $ master keeper, minimum
Xt2 mf m cp cn vss vdd clkgen_tgc $ master hold, open while CK high
Xt3 mn s cp cn vss vdd clkgen_tgc $ slave input, open while CK high
Xq s rst q vdd vss clkgen_nor2 $ slave inverter with reset
Xsf q sf vdd vss clkgen_inv wn=0.15u wp=0.3u $ slave keeper, minimum
Xt4 sf s cn cp vss vdd clkgen_tgc $ slave hold, open while CK low
Xqb q qb vdd vss clkgen_inv wn=0.15u wp=0.3u $ complement output, minimum
.ends clkgen_dffr

* clocked transmission gate: on while gn high (gp low)
.subckt clkgen_tgc a y gn gp vss vdd
XMN a gn y vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum: drives one gate input
XMP a gp y vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ passes the high level, 2x NMOS width
.ends clkgen_tgc

*----------------------------------------------------------------------------
* Short non-inverting delay: two inverters of channel length L. Used for the
* non-overlap feedback (L = 1.7 um: gap >= 1 ns at fast) and the early/late
* split (L = 0.95 um: lead >= 0.5 ns at fast). Longer L instead of more
* stages: fewer switching nodes, less power for the same delay.
*----------------------------------------------------------------------------
.subckt clkgen_dly2 a y vdd vss l=0.5u
Xi1 a n1 vdd vss clkgen_inv wn=0.15u wp=0.3u l={l} $ minimum width, delay from L
Xi2 n1 y vdd vss clkgen_inv wn=0.15u wp=0.3u l={l} $ minimum width, delay from L
.ends clkgen_dly2

*----------------------------------------------------------------------------
* P2 delay stage: a long-channel inverter loading a small MIM capacitor.
* Why: a long channel gives a small, well-defined current (no velocity
* saturation, little short-channel Vt roll-off), so a few stages reach ~10 ns
* with little switched charge and little crowbar current; the MIM load is
* linear and tracks the kit's cap corner to +-10%, unlike a MOS gate load that
* vanishes below Vt. The bottom plate faces the switching node so that its
* parasitic is counted in the delay.
*----------------------------------------------------------------------------
.subckt clkgen_dlyst a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long channel sets the stage current; 2x NMOS width for equal edges
XMN y a vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long channel sets the stage current
XC vss y cap_cmim w=2.7u l=2.7u $ 10.9 fF load: with the next stage's gate sets the stage delay (2.7 um: P2 about 10 ns at tt)
XCb y vss cparasitic c=1.1f $ MIM bottom-plate parasitic, about 10% of the MIM value to VSS
.ends clkgen_dlyst

*----------------------------------------------------------------------------
* One phase channel. Input gn: active-low enable from the request/non-overlap
* gate. en = not gn.
*   PE  = en           (pre-inverter + driver)
*   PEB = not en       (always-on TG + driver: matches the pre-inverter delay)
*   P   = en OR den    (NOR + TG + driver), den = en delayed by dly2(le)
*   PB  = not P        (NOR + inverter + driver)
* so P rises with PE and falls one early/late delay later.
*----------------------------------------------------------------------------
.subckt clkgen_phase gn p pb pe peb vdd vss wn=1u wp=2u wne=1u wpe=2u le=0.95u
Xen gn en vdd vss clkgen_inv wn=0.15u wp=0.3u $ minimum: fans out to 4 light gates
Xpa en pa vdd vss clkgen_inv wn=0.3u wp=0.6u $ pre-driver, drives ~5 fF driver gate
Xpe pa pe vdd vss clkgen_drv wn={wne} wp={wpe} $ early phase driver
Xta en tb vdd vss clkgen_tg $ stands in for Xpa's delay
Xpeb tb peb vdd vss clkgen_drv wn={wne} wp={wpe} $ early complement driver
Xde en den vdd vss clkgen_dly2 l={le} $ early/late split
Xln en den ln vdd vss clkgen_nor2 $ not (en or den)
Xtl ln lt vdd vss clkgen_tg $ stands in for Xlb's delay
Xp lt p vdd vss clkgen_drv wn={wn} wp={wp} $ late phase driver
Xlb ln lb vdd vss clkgen_inv wn=0.3u wp=0.6u $ pre-driver
Xpb lb pb vdd vss clkgen_drv wn={wn} wp={wp} $ late complement driver
Xw1 p vss cparasitic c=3f $ estimated wire to the switch network
Xw2 pb vss cparasitic c=3f $ estimated wire
Xw3 pe vss cparasitic c=3f $ estimated wire
Xw4 peb vss cparasitic c=3f $ estimated wire
.ends clkgen_phase

*----------------------------------------------------------------------------
* Phase channel without early outputs (P3): the same late path as
* clkgen_phase, so P3's edges match P1's and P2's.
*----------------------------------------------------------------------------
.subckt clkgen_phasel gn p pb vdd vss wn=1u wp=2u le=0.95u
Xen gn en vdd vss clkgen_inv wn=0.15u wp=0.3u $ minimum
Xde en den vdd vss clkgen_dly2 l={le} $ same early/late delay as P1/P2: keeps the P3 edges in step
Xln en den ln vdd vss clkgen_nor2 $ not (en or den)
Xtl ln lt vdd vss clkgen_tg $ stands in for Xlb's delay
Xp lt p vdd vss clkgen_drv wn={wn} wp={wp} $ phase driver
Xlb ln lb vdd vss clkgen_inv wn=0.3u wp=0.6u $ pre-driver
Xpb lb pb vdd vss clkgen_drv wn={wn} wp={wp} $ complement driver
Xw1 p vss cparasitic c=3f $ estimated wire to the switch network
Xw2 pb vss cparasitic c=3f $ estimated wire
.ends clkgen_phasel

*----------------------------------------------------------------------------
* Top
*----------------------------------------------------------------------------
.subckt clkgen VDD VSS CLK RST_N P1 P1B P1E P1EB P2 P2B P2E P2EB P3 P3B RSTI RSTIB
* clock input
Xc1 CLK c1 VDD VSS clkgen_inv wn=0.3u wp=0.6u $ CLK input buffer: c1 = CLK low, drives the P2/P3 gates and the delay chain
Xc2 c1 ck VDD VSS clkgen_inv wn=0.3u wp=0.6u $ ck = CLK, drives the P1 request gate; 2x minimum as Xc1
* P2 delay chain: c1 delayed by four long-channel stages, then squared up.
* P2 = CLK low AND db (CLK delayed, still high); P3 = CLK low AND d.
Xd1 c1 d1 VDD VSS clkgen_dlyst $ four stages: an even count keeps d in phase with c1
Xd2 d1 d2 VDD VSS clkgen_dlyst $ chain stage
Xd3 d2 d3 VDD VSS clkgen_dlyst $ chain stage
Xd4 d3 d4 VDD VSS clkgen_dlyst $ chain stage
Xdb d4 db VDD VSS clkgen_inv wn=0.15u wp=0.3u $ squares the slow chain edge
Xdd db d VDD VSS clkgen_inv wn=0.15u wp=0.3u $ d = c1 delayed
* non-overlap feedback from the late (loaded) phases: a phase is requested
* only when the other two have been low for the feedback delay
Xf1 P2 P3 f1 VDD VSS clkgen_nor2 $ P2 and P3 low
Xf2 P1 P3 f2 VDD VSS clkgen_nor2 $ P1 and P3 low
Xf3 P1 P2 f3 VDD VSS clkgen_nor2 $ P1 and P2 low
Xg1d f1 f1d VDD VSS clkgen_dly2 l=1.7u $ 1.7 um: smallest gap 1.6 ns at fast, 1.1 ns at ff -40 C (1.5 um gave 1.33 and 0.97)
Xg2d f2 f2d VDD VSS clkgen_dly2 l=1.7u $ as Xg1d
Xg3d f3 f3d VDD VSS clkgen_dly2 l=1.7u $ as Xg1d
* request AND enable (active-low outputs)
Xg1 ck f1d g1 VDD VSS clkgen_nand2 $ P1: CLK high
Xg2 c1 db f2d g2 VDD VSS clkgen_nand3 $ P2: CLK low, chain not yet through
Xg3 c1 d f3d g3 VDD VSS clkgen_nand3 $ P3: CLK low, chain through
* phase channels; le = 0.95 um: early lead >= 0.75 ns at fast (0.85 um gave 0.65, 0.57 at ff -40 C)
Xph1 g1 P1 P1B P1E P1EB VDD VSS clkgen_phase wn=1.6u wp=3.2u wne=1u wpe=2u le=0.95u $ 1.6/3.2 um for the 100 fF P1/P1B loads: edges 0.5 ns or less at slow
Xph2 g2 P2 P2B P2E P2EB VDD VSS clkgen_phase wn=1u wp=2u wne=1u wpe=2u le=0.95u $ 1/2 um for 60 fF loads: edges 0.45 ns or less at slow
Xph3 g3 P3 P3B VDD VSS clkgen_phasel wn=1u wp=2u le=0.95u $ as P2
* flop clock: the P1 request, so the reset logic steps once a cycle at the start of P1
Xkf g1 kf VDD VSS clkgen_inv wn=0.3u wp=0.6u $ drives four flop clock inputs (~2 fF) and the wire
Xwk kf VSS cparasitic c=5f $ estimated clock wire to the flops
* reset synchroniser: rel is the synchronised release
Xsa VDD kf RST_N qa qab VDD VSS clkgen_dffr $ first synchroniser flop
Xsb qa kf RST_N rel relb VDD VSS clkgen_dffr $ second synchroniser flop
* 3-bit ripple counter, held in reset until the synchronised release
Xb0n b0 done b0d VDD VSS clkgen_nor2 $ b0 toggles until done, then rests at 0 (the counter stops switching)
Xb0 b0d kf rel b0 b0b VDD VSS clkgen_dffr $ count bit 0
Xb1 b1b b0b rel b1 b1b VDD VSS clkgen_dffr $ count bit 1, toggles as b0 falls
Xb2 b2b b1b rel b2 b2b VDD VSS clkgen_dffr $ count bit 2, toggles as b1 falls
Xc7 b0 b1 b2 c7n VDD VSS clkgen_nand3 $ count 7 (active low)
Xdn doneb c7n dnd VDD VSS clkgen_nand2 $ done sets at count 7 and holds until rel falls
Xdf dnd kf rel done doneb VDD VSS clkgen_dffr $ done: the 8th flop-clock edge after rel
* reset outputs
Xr1 done RSTI VDD VSS clkgen_drv wn=0.6u wp=1.2u $ 40 fF load: edges 0.4 ns or less at slow
Xr2 doneb RSTIB VDD VSS clkgen_drv wn=0.6u wp=1.2u $ 40 fF load: edges 0.4 ns or less at slow
.ends clkgen
