* clkgen -- Baudrel three-phase non-overlapping clock generator and reset sequencer
*
* Hand-written SPICE subcircuit on sg13_lv transistors (IHP SG13G2), schematic level.
*
* What it is: from the 10 MHz bench clock CLK it makes the integrator's three
* break-before-make phases, one integrator cycle per CLK period:
*   P1 sample   : the CLK-high half
*   P2 share    : the start of the CLK-low half, width set by a long-channel
*                 inverter delay chain (PLACEHOLDER_P2 ns at tt)
*   P3 transfer : the rest of the CLK-low half, ending before the next P1
* Each phase is enabled only after the other two (their late, loaded outputs)
* are low (feedback non-overlap, gaps hold at every corner). P1E/P2E rise with
* P1/P2 and fall earlier (P = PE OR delayed PE). The phases run in reset too.
* The reset sequencer is a two-flop synchroniser on RST_N plus a 3-bit ripple
* counter and a done flop: RSTI is high while RST_N is low (asynchronously) and
* falls at the PLACEHOLDER_EDGE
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
Xt1 d m cn cp vss vdd clkgen_tgc
Xmn m rn mn vdd vss clkgen_nand2
Xmf mn mf vdd vss clkgen_inv wn=0.15u wp=0.3u $ master keeper, minimum
Xt2 mf m cp cn vss vdd clkgen_tgc
Xt3 mn s cp cn vss vdd clkgen_tgc
Xq s rst q vdd vss clkgen_nor2
Xsf q sf vdd vss clkgen_inv wn=0.15u wp=0.3u $ slave keeper, minimum
Xt4 sf s cn cp vss vdd clkgen_tgc
Xqb q qb vdd vss clkgen_inv wn=0.15u wp=0.3u $ complement output, minimum
.ends clkgen_dffr

* clocked transmission gate: on while gn high (gp low)
.subckt clkgen_tgc a y gn gp vss vdd
XMN a gn y vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum: drives one gate input
XMP a gp y vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ passes the high level, 2x NMOS width
.ends clkgen_tgc

*----------------------------------------------------------------------------
* Short non-inverting delay: two inverters of channel length L. Used for the
* non-overlap feedback (gap >= 1 ns at fast) and the early/late split (>= 0.5
* ns at fast). Longer L instead of more stages: fewer switching nodes, less
* power for the same delay.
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
XC vss y cap_cmim w=3u l=3u $ 13.5 fF load: with the next stage's gate sets the stage delay
XCb y vss cparasitic c=1.35f $ MIM bottom-plate parasitic, about 10% of the MIM value to VSS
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
.subckt clkgen_phase gn p pb pe peb vdd vss wn=1u wp=2u wne=1u wpe=2u le=0.5u
Xen gn en vdd vss clkgen_inv wn=0.15u wp=0.3u $ minimum: fans out to 4 light gates
Xpa en pa vdd vss clkgen_inv wn=0.3u wp=0.6u $ pre-driver, drives ~5 fF driver gate
Xpe pa pe vdd vss clkgen_drv wn={wne} wp={wpe} $ early phase driver
Xta en tb vdd vss clkgen_tg
Xpeb tb peb vdd vss clkgen_drv wn={wne} wp={wpe} $ early complement driver
Xde en den vdd vss clkgen_dly2 l={le} $ early/late split
Xln en den ln vdd vss clkgen_nor2
Xtl ln lt vdd vss clkgen_tg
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
.subckt clkgen_phasel gn p pb vdd vss wn=1u wp=2u le=0.5u
Xen gn en vdd vss clkgen_inv wn=0.15u wp=0.3u $ minimum
Xde en den vdd vss clkgen_dly2 l={le} $ same early/late delay as P1/P2: keeps the P3 edges in step
Xln en den ln vdd vss clkgen_nor2
Xtl ln lt vdd vss clkgen_tg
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
Xc2 c1 ck VDD VSS clkgen_inv wn=0.3u wp=0.6u $ ck = CLK, drives the P1 gate and four flop clocks
Xwc ck VSS cparasitic c=5f $ estimated clock wire to the flops
* P2 delay chain: c1 delayed by four long-channel stages, then squared up
Xd1 c1 d1 VDD VSS clkgen_dlyst
Xd2 d1 d2 VDD VSS clkgen_dlyst
Xd3 d2 d3 VDD VSS clkgen_dlyst
Xd4 d3 d4 VDD VSS clkgen_dlyst
Xdb d4 db VDD VSS clkgen_inv wn=0.15u wp=0.3u $ squares the slow chain edge
Xdd db d VDD VSS clkgen_inv wn=0.15u wp=0.3u $ d = c1 delayed
* non-overlap feedback from the late (loaded) phases
Xf1 P2 P3 f1 VDD VSS clkgen_nor2
Xf2 P1 P3 f2 VDD VSS clkgen_nor2
Xf3 P1 P2 f3 VDD VSS clkgen_nor2
Xg1d f1 f1d VDD VSS clkgen_dly2 l=0.5u
Xg2d f2 f2d VDD VSS clkgen_dly2 l=0.5u
Xg3d f3 f3d VDD VSS clkgen_dly2 l=0.5u
* request AND enable
Xg1 ck f1d g1 VDD VSS clkgen_nand2
Xg2 c1 db f2d g2 VDD VSS clkgen_nand3
Xg3 c1 d f3d g3 VDD VSS clkgen_nand3
* phase channels
Xph1 g1 P1 P1B P1E P1EB VDD VSS clkgen_phase wn=1.6u wp=3.2u wne=1u wpe=2u le=0.5u
Xph2 g2 P2 P2B P2E P2EB VDD VSS clkgen_phase wn=1u wp=2u wne=1u wpe=2u le=0.5u
Xph3 g3 P3 P3B VDD VSS clkgen_phasel wn=1u wp=2u le=0.5u
* reset synchroniser
Xsa VDD ck RST_N qa qab VDD VSS clkgen_dffr
Xsb qa ck RST_N rel relb VDD VSS clkgen_dffr
* 3-bit ripple counter, held in reset until the synchronised release
Xb0n b0 done b0d VDD VSS clkgen_nor2
Xb0 b0d ck rel b0 b0b VDD VSS clkgen_dffr
Xb1 b1b b0b rel b1 b1b VDD VSS clkgen_dffr
Xb2 b2b b1b rel b2 b2b VDD VSS clkgen_dffr
Xc7 b0 b1 b2 c7n VDD VSS clkgen_nand3
Xdn doneb c7n dnd VDD VSS clkgen_nand2
Xdf dnd ck rel done doneb VDD VSS clkgen_dffr
* reset outputs
Xr1 done RSTI VDD VSS clkgen_drv wn=0.6u wp=1.2u $ 40 fF load
Xr2 doneb RSTIB VDD VSS clkgen_drv wn=0.6u wp=1.2u $ 40 fF load
.ends clkgen
