* ota_ac: OTA loop gain and phase margins under the switched loads, in each
* held phase at three output levels (design review R7, C1)
*
* The integrator (bench/held.sp) runs from reset with the input at 0.6 V
* common mode, its clock then stops with P1 held (CLK high) or P3 held (CLK
* low); 2 us later the transient has settled. Six held points: P1 and P3,
* each with the differential output at -250, 0 and +250 mV. A swing end is
* reached fast with a large input (0.7 V differential for about 30 cycles
* after reset, then 0 V for five cycles, 43 cycles in all); mid-scale runs
* 20 cycles with no input. At each point, each capacitor-only node and each
* OTA output gets its settled voltage through its pin, the clock and reset
* sources their held levels, clkgen's flops their state holds, and the
* operating point is solved; op.txt lists each checked node's operating
* point beside its settled transient value, and the measure fails the run
* when they differ by more than 5 mV (design review R7) or when a point's
* output is more than 60 mV from its level. Around that point four AC runs
* inject at the OTA outputs: differential and common-mode voltage and
* current (Middlebrook). The measure (measure.post ota_ac) prints gain_db,
* pm_deg, cm_pm_deg, each the worst of the six points, each point's figures
* and output level, and op_err_mv.
* gain_db is the differential loop gain A*beta at 100 Hz, with beta at most
* 1 (Cint over X's whole capacitance): it reads the OTA's gain low by
* |20 log beta|, under 1 dB.
.include $ROOT/bench/held.sp
* rshunt: 1 TOhm from every node to ground; without it ngspice finds no
* operating point at the slow corner (design notes); the pins of
* bench/held.sp hold every node that it could move.
* vntol=1e-4 (ngspice's default 1 uV): set while ngspice's time step
* collapsed at clock edges, naming the IREF pin (design notes 37); the
* stops' cause was clkgen's long-channel delay stages, replaced by RC
* stages (design notes 45), and the setting stays: the figures compared
* moved by under 0.1% with it.
.options reltol=1e-4 method=gear rshunt=1e12 vntol=1e-4
.csparam vddc={vdd}
* control section: typed out by bench/gen_held_decks.py; edit that script
.control
set wr_singlescale
set wr_vecnames
* ---------------- p1_m250: P1 held, output at -250 mV
alter @vclkp[pulse] = [ 0 $&vddc 5n 1n 1n 49n 100n 43 ]
alter @vclks[pwl] = [ 0 0 4300n 0 4301n $&vddc ]
alter @vdif[pwl] = [ 0 -0.7 3880n -0.7 3881n 0 ]
tran 1n 6300n
let n = length(time)
let t_last = time[n-1]
echo "p1_m250 6300e-9 $&t_last" > tend.txt
let t_outp = v(outp)[n-1]
set s_outp = "$&t_outp"
let t_outn = v(outn)[n-1]
set s_outn = "$&t_outn"
let t_xp = v(xp)[n-1]
set s_xp = "$&t_xp"
let t_xn = v(xn)[n-1]
set s_xn = "$&t_xn"
let t_vcmfb = v(vcmfb)[n-1]
set s_vcmfb = "$&t_vcmfb"
let t_vcmi = v(vcmi)[n-1]
set s_vcmi = "$&t_vcmi"
let t_fold_p = v(xota.xhp.f)[n-1]
set s_fold_p = "$&t_fold_p"
let t_fold_n = v(xota.xhn.f)[n-1]
set s_fold_n = "$&t_fold_n"
let t_rsti = v(rsti)[n-1]
set s_rsti = "$&t_rsti"
* pins at the settled voltages, held levels, state holds
alter vpop dc = t_outp
alter lpop = 1e9
alter rpop = 10k
alter vpon dc = t_outn
alter lpon = 1e9
alter rpon = 10k
alter vpxp dc = t_xp
alter lpxp = 1e9
alter rpxp = 10k
alter vpxn dc = t_xn
alter lpxn = 1e9
alter rpxn = 10k
alter vpcf dc = t_vcmfb
alter lpcf = 1e9
alter rpcf = 10k
alter vclkd dc = vddc
alter vrstd dc = vddc
alter rssam = 10k
alter rssas = 10k
alter rssbm = 10k
alter rssbs = 10k
alter rsdfm = 10k
alter rsdfs = 10k
alter rsb0m = 10k
alter rsb0s = 10k
alter rsb1m = 10k
alter rsb1s = 10k
alter rsb2m = 10k
alter rsb2s = 10k
* KLU for the operating point and AC: with ngspice's default sparse solver
* the held point at slow failed (gmin, source stepping and the transient
* operating point all failed) where KLU converges
option klu
op
let o_outp = v(outp)
echo "outp_p1_m250 $&o_outp $s_outp" > op.txt
let o_outn = v(outn)
echo "outn_p1_m250 $&o_outn $s_outn" >> op.txt
let o_xp = v(xp)
echo "xp_p1_m250 $&o_xp $s_xp" >> op.txt
let o_xn = v(xn)
echo "xn_p1_m250 $&o_xn $s_xn" >> op.txt
let o_vcmfb = v(vcmfb)
echo "vcmfb_p1_m250 $&o_vcmfb $s_vcmfb" >> op.txt
let o_vcmi = v(vcmi)
echo "vcmi_p1_m250 $&o_vcmi $s_vcmi" >> op.txt
let o_fold_p = v(xota.xhp.f)
echo "fold_p_p1_m250 $&o_fold_p $s_fold_p" >> op.txt
let o_fold_n = v(xota.xhn.f)
echo "fold_n_p1_m250 $&o_fold_n $s_fold_n" >> op.txt
let o_rsti = v(rsti)
echo "rsti_p1_m250 $&o_rsti $s_rsti" >> op.txt
* differential: voltage injection, then current injection
alter @vip[acmag] = 1
alter @vin[acmag] = 1
ac dec 20 10 1g
let tvd = -(v(oap)-v(oan))/(v(xip)-v(xin))
set pl_tvd = $curplot
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @iip[acmag] = 1
alter @iin[acmag] = 1
ac dec 20 10 1g
let tid = -(i(vip)-i(vin))/(i(vlp)-i(vln))
set pl_tid = $curplot
* common mode: both injections in phase
alter @iin[acphase] = 0
alter @vin[acphase] = 0
ac dec 20 10 1g
let tic = -(i(vip)+i(vin))/(i(vlp)+i(vln))
set pl_tic = $curplot
alter @iip[acmag] = 0
alter @iin[acmag] = 0
alter @vip[acmag] = 1
alter @vin[acmag] = 1
ac dec 20 10 1g
let tvc = -(v(oap)+v(oan))/(v(xip)+v(xin))
let tv_dm = {$pl_tvd}.tvd
let ti_dm = {$pl_tid}.tid
let ti_cm = {$pl_tic}.tic
let tv_cm = tvc
wrdata ac_p1_m250.txt tv_dm ti_dm tv_cm ti_cm
* a fresh circuit for the next point (reset undoes every alter)
reset
* ---------------- p1_0: P1 held, output at +0 mV
alter @vclkp[pulse] = [ 0 $&vddc 5n 1n 1n 49n 100n 20 ]
alter @vclks[pwl] = [ 0 0 2000n 0 2001n $&vddc ]
tran 1n 4000n
let n = length(time)
let t_last = time[n-1]
echo "p1_0 4000e-9 $&t_last" >> tend.txt
let t_outp = v(outp)[n-1]
set s_outp = "$&t_outp"
let t_outn = v(outn)[n-1]
set s_outn = "$&t_outn"
let t_xp = v(xp)[n-1]
set s_xp = "$&t_xp"
let t_xn = v(xn)[n-1]
set s_xn = "$&t_xn"
let t_vcmfb = v(vcmfb)[n-1]
set s_vcmfb = "$&t_vcmfb"
let t_vcmi = v(vcmi)[n-1]
set s_vcmi = "$&t_vcmi"
let t_fold_p = v(xota.xhp.f)[n-1]
set s_fold_p = "$&t_fold_p"
let t_fold_n = v(xota.xhn.f)[n-1]
set s_fold_n = "$&t_fold_n"
let t_rsti = v(rsti)[n-1]
set s_rsti = "$&t_rsti"
* pins at the settled voltages, held levels, state holds
alter vpop dc = t_outp
alter lpop = 1e9
alter rpop = 10k
alter vpon dc = t_outn
alter lpon = 1e9
alter rpon = 10k
alter vpxp dc = t_xp
alter lpxp = 1e9
alter rpxp = 10k
alter vpxn dc = t_xn
alter lpxn = 1e9
alter rpxn = 10k
alter vpcf dc = t_vcmfb
alter lpcf = 1e9
alter rpcf = 10k
alter vclkd dc = vddc
alter vrstd dc = vddc
alter rssam = 10k
alter rssas = 10k
alter rssbm = 10k
alter rssbs = 10k
alter rsdfm = 10k
alter rsdfs = 10k
alter rsb0m = 10k
alter rsb0s = 10k
alter rsb1m = 10k
alter rsb1s = 10k
alter rsb2m = 10k
alter rsb2s = 10k
* KLU for the operating point and AC: with ngspice's default sparse solver
* the held point at slow failed (gmin, source stepping and the transient
* operating point all failed) where KLU converges
option klu
op
let o_outp = v(outp)
echo "outp_p1_0 $&o_outp $s_outp" >> op.txt
let o_outn = v(outn)
echo "outn_p1_0 $&o_outn $s_outn" >> op.txt
let o_xp = v(xp)
echo "xp_p1_0 $&o_xp $s_xp" >> op.txt
let o_xn = v(xn)
echo "xn_p1_0 $&o_xn $s_xn" >> op.txt
let o_vcmfb = v(vcmfb)
echo "vcmfb_p1_0 $&o_vcmfb $s_vcmfb" >> op.txt
let o_vcmi = v(vcmi)
echo "vcmi_p1_0 $&o_vcmi $s_vcmi" >> op.txt
let o_fold_p = v(xota.xhp.f)
echo "fold_p_p1_0 $&o_fold_p $s_fold_p" >> op.txt
let o_fold_n = v(xota.xhn.f)
echo "fold_n_p1_0 $&o_fold_n $s_fold_n" >> op.txt
let o_rsti = v(rsti)
echo "rsti_p1_0 $&o_rsti $s_rsti" >> op.txt
* differential: voltage injection, then current injection
alter @vip[acmag] = 1
alter @vin[acmag] = 1
ac dec 20 10 1g
let tvd = -(v(oap)-v(oan))/(v(xip)-v(xin))
set pl_tvd = $curplot
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @iip[acmag] = 1
alter @iin[acmag] = 1
ac dec 20 10 1g
let tid = -(i(vip)-i(vin))/(i(vlp)-i(vln))
set pl_tid = $curplot
* common mode: both injections in phase
alter @iin[acphase] = 0
alter @vin[acphase] = 0
ac dec 20 10 1g
let tic = -(i(vip)+i(vin))/(i(vlp)+i(vln))
set pl_tic = $curplot
alter @iip[acmag] = 0
alter @iin[acmag] = 0
alter @vip[acmag] = 1
alter @vin[acmag] = 1
ac dec 20 10 1g
let tvc = -(v(oap)+v(oan))/(v(xip)+v(xin))
let tv_dm = {$pl_tvd}.tvd
let ti_dm = {$pl_tid}.tid
let ti_cm = {$pl_tic}.tic
let tv_cm = tvc
wrdata ac_p1_0.txt tv_dm ti_dm tv_cm ti_cm
* a fresh circuit for the next point (reset undoes every alter)
reset
* ---------------- p1_p250: P1 held, output at +250 mV
alter @vclkp[pulse] = [ 0 $&vddc 5n 1n 1n 49n 100n 43 ]
alter @vclks[pwl] = [ 0 0 4300n 0 4301n $&vddc ]
alter @vdif[pwl] = [ 0 0.7 3880n 0.7 3881n 0 ]
tran 1n 6300n
let n = length(time)
let t_last = time[n-1]
echo "p1_p250 6300e-9 $&t_last" >> tend.txt
let t_outp = v(outp)[n-1]
set s_outp = "$&t_outp"
let t_outn = v(outn)[n-1]
set s_outn = "$&t_outn"
let t_xp = v(xp)[n-1]
set s_xp = "$&t_xp"
let t_xn = v(xn)[n-1]
set s_xn = "$&t_xn"
let t_vcmfb = v(vcmfb)[n-1]
set s_vcmfb = "$&t_vcmfb"
let t_vcmi = v(vcmi)[n-1]
set s_vcmi = "$&t_vcmi"
let t_fold_p = v(xota.xhp.f)[n-1]
set s_fold_p = "$&t_fold_p"
let t_fold_n = v(xota.xhn.f)[n-1]
set s_fold_n = "$&t_fold_n"
let t_rsti = v(rsti)[n-1]
set s_rsti = "$&t_rsti"
* pins at the settled voltages, held levels, state holds
alter vpop dc = t_outp
alter lpop = 1e9
alter rpop = 10k
alter vpon dc = t_outn
alter lpon = 1e9
alter rpon = 10k
alter vpxp dc = t_xp
alter lpxp = 1e9
alter rpxp = 10k
alter vpxn dc = t_xn
alter lpxn = 1e9
alter rpxn = 10k
alter vpcf dc = t_vcmfb
alter lpcf = 1e9
alter rpcf = 10k
alter vclkd dc = vddc
alter vrstd dc = vddc
alter rssam = 10k
alter rssas = 10k
alter rssbm = 10k
alter rssbs = 10k
alter rsdfm = 10k
alter rsdfs = 10k
alter rsb0m = 10k
alter rsb0s = 10k
alter rsb1m = 10k
alter rsb1s = 10k
alter rsb2m = 10k
alter rsb2s = 10k
* KLU for the operating point and AC: with ngspice's default sparse solver
* the held point at slow failed (gmin, source stepping and the transient
* operating point all failed) where KLU converges
option klu
op
let o_outp = v(outp)
echo "outp_p1_p250 $&o_outp $s_outp" >> op.txt
let o_outn = v(outn)
echo "outn_p1_p250 $&o_outn $s_outn" >> op.txt
let o_xp = v(xp)
echo "xp_p1_p250 $&o_xp $s_xp" >> op.txt
let o_xn = v(xn)
echo "xn_p1_p250 $&o_xn $s_xn" >> op.txt
let o_vcmfb = v(vcmfb)
echo "vcmfb_p1_p250 $&o_vcmfb $s_vcmfb" >> op.txt
let o_vcmi = v(vcmi)
echo "vcmi_p1_p250 $&o_vcmi $s_vcmi" >> op.txt
let o_fold_p = v(xota.xhp.f)
echo "fold_p_p1_p250 $&o_fold_p $s_fold_p" >> op.txt
let o_fold_n = v(xota.xhn.f)
echo "fold_n_p1_p250 $&o_fold_n $s_fold_n" >> op.txt
let o_rsti = v(rsti)
echo "rsti_p1_p250 $&o_rsti $s_rsti" >> op.txt
* differential: voltage injection, then current injection
alter @vip[acmag] = 1
alter @vin[acmag] = 1
ac dec 20 10 1g
let tvd = -(v(oap)-v(oan))/(v(xip)-v(xin))
set pl_tvd = $curplot
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @iip[acmag] = 1
alter @iin[acmag] = 1
ac dec 20 10 1g
let tid = -(i(vip)-i(vin))/(i(vlp)-i(vln))
set pl_tid = $curplot
* common mode: both injections in phase
alter @iin[acphase] = 0
alter @vin[acphase] = 0
ac dec 20 10 1g
let tic = -(i(vip)+i(vin))/(i(vlp)+i(vln))
set pl_tic = $curplot
alter @iip[acmag] = 0
alter @iin[acmag] = 0
alter @vip[acmag] = 1
alter @vin[acmag] = 1
ac dec 20 10 1g
let tvc = -(v(oap)+v(oan))/(v(xip)+v(xin))
let tv_dm = {$pl_tvd}.tvd
let ti_dm = {$pl_tid}.tid
let ti_cm = {$pl_tic}.tic
let tv_cm = tvc
wrdata ac_p1_p250.txt tv_dm ti_dm tv_cm ti_cm
* a fresh circuit for the next point (reset undoes every alter)
reset
* ---------------- p3_m250: P3 held, output at -250 mV
alter @vclkp[pulse] = [ 0 $&vddc 5n 1n 1n 49n 100n 43 ]
alter @vclks[pwl] = [ 0 0 6300n 0 ]
alter @vdif[pwl] = [ 0 -0.7 3880n -0.7 3881n 0 ]
tran 1n 6300n
let n = length(time)
let t_last = time[n-1]
echo "p3_m250 6300e-9 $&t_last" >> tend.txt
let t_outp = v(outp)[n-1]
set s_outp = "$&t_outp"
let t_outn = v(outn)[n-1]
set s_outn = "$&t_outn"
let t_xp = v(xp)[n-1]
set s_xp = "$&t_xp"
let t_xn = v(xn)[n-1]
set s_xn = "$&t_xn"
let t_vcmfb = v(vcmfb)[n-1]
set s_vcmfb = "$&t_vcmfb"
let t_vcmi = v(vcmi)[n-1]
set s_vcmi = "$&t_vcmi"
let t_fold_p = v(xota.xhp.f)[n-1]
set s_fold_p = "$&t_fold_p"
let t_fold_n = v(xota.xhn.f)[n-1]
set s_fold_n = "$&t_fold_n"
let t_rsti = v(rsti)[n-1]
set s_rsti = "$&t_rsti"
* pins at the settled voltages, held levels, state holds
alter vpop dc = t_outp
alter lpop = 1e9
alter rpop = 10k
alter vpon dc = t_outn
alter lpon = 1e9
alter rpon = 10k
alter vpxp dc = t_xp
alter lpxp = 1e9
alter rpxp = 10k
alter vpxn dc = t_xn
alter lpxn = 1e9
alter rpxn = 10k
alter vpcf dc = t_vcmfb
alter lpcf = 1e9
alter rpcf = 10k
alter vrstd dc = vddc
alter rssam = 10k
alter rssas = 10k
alter rssbm = 10k
alter rssbs = 10k
alter rsdfm = 10k
alter rsdfs = 10k
alter rsb0m = 10k
alter rsb0s = 10k
alter rsb1m = 10k
alter rsb1s = 10k
alter rsb2m = 10k
alter rsb2s = 10k
* KLU for the operating point and AC: with ngspice's default sparse solver
* the held point at slow failed (gmin, source stepping and the transient
* operating point all failed) where KLU converges
option klu
op
let o_outp = v(outp)
echo "outp_p3_m250 $&o_outp $s_outp" >> op.txt
let o_outn = v(outn)
echo "outn_p3_m250 $&o_outn $s_outn" >> op.txt
let o_xp = v(xp)
echo "xp_p3_m250 $&o_xp $s_xp" >> op.txt
let o_xn = v(xn)
echo "xn_p3_m250 $&o_xn $s_xn" >> op.txt
let o_vcmfb = v(vcmfb)
echo "vcmfb_p3_m250 $&o_vcmfb $s_vcmfb" >> op.txt
let o_vcmi = v(vcmi)
echo "vcmi_p3_m250 $&o_vcmi $s_vcmi" >> op.txt
let o_fold_p = v(xota.xhp.f)
echo "fold_p_p3_m250 $&o_fold_p $s_fold_p" >> op.txt
let o_fold_n = v(xota.xhn.f)
echo "fold_n_p3_m250 $&o_fold_n $s_fold_n" >> op.txt
let o_rsti = v(rsti)
echo "rsti_p3_m250 $&o_rsti $s_rsti" >> op.txt
* differential: voltage injection, then current injection
alter @vip[acmag] = 1
alter @vin[acmag] = 1
ac dec 20 10 1g
let tvd = -(v(oap)-v(oan))/(v(xip)-v(xin))
set pl_tvd = $curplot
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @iip[acmag] = 1
alter @iin[acmag] = 1
ac dec 20 10 1g
let tid = -(i(vip)-i(vin))/(i(vlp)-i(vln))
set pl_tid = $curplot
* common mode: both injections in phase
alter @iin[acphase] = 0
alter @vin[acphase] = 0
ac dec 20 10 1g
let tic = -(i(vip)+i(vin))/(i(vlp)+i(vln))
set pl_tic = $curplot
alter @iip[acmag] = 0
alter @iin[acmag] = 0
alter @vip[acmag] = 1
alter @vin[acmag] = 1
ac dec 20 10 1g
let tvc = -(v(oap)+v(oan))/(v(xip)+v(xin))
let tv_dm = {$pl_tvd}.tvd
let ti_dm = {$pl_tid}.tid
let ti_cm = {$pl_tic}.tic
let tv_cm = tvc
wrdata ac_p3_m250.txt tv_dm ti_dm tv_cm ti_cm
* a fresh circuit for the next point (reset undoes every alter)
reset
* ---------------- p3_0: P3 held, output at +0 mV
alter @vclkp[pulse] = [ 0 $&vddc 5n 1n 1n 49n 100n 20 ]
alter @vclks[pwl] = [ 0 0 4000n 0 ]
tran 1n 4000n
let n = length(time)
let t_last = time[n-1]
echo "p3_0 4000e-9 $&t_last" >> tend.txt
let t_outp = v(outp)[n-1]
set s_outp = "$&t_outp"
let t_outn = v(outn)[n-1]
set s_outn = "$&t_outn"
let t_xp = v(xp)[n-1]
set s_xp = "$&t_xp"
let t_xn = v(xn)[n-1]
set s_xn = "$&t_xn"
let t_vcmfb = v(vcmfb)[n-1]
set s_vcmfb = "$&t_vcmfb"
let t_vcmi = v(vcmi)[n-1]
set s_vcmi = "$&t_vcmi"
let t_fold_p = v(xota.xhp.f)[n-1]
set s_fold_p = "$&t_fold_p"
let t_fold_n = v(xota.xhn.f)[n-1]
set s_fold_n = "$&t_fold_n"
let t_rsti = v(rsti)[n-1]
set s_rsti = "$&t_rsti"
* pins at the settled voltages, held levels, state holds
alter vpop dc = t_outp
alter lpop = 1e9
alter rpop = 10k
alter vpon dc = t_outn
alter lpon = 1e9
alter rpon = 10k
alter vpxp dc = t_xp
alter lpxp = 1e9
alter rpxp = 10k
alter vpxn dc = t_xn
alter lpxn = 1e9
alter rpxn = 10k
alter vpcf dc = t_vcmfb
alter lpcf = 1e9
alter rpcf = 10k
alter vrstd dc = vddc
alter rssam = 10k
alter rssas = 10k
alter rssbm = 10k
alter rssbs = 10k
alter rsdfm = 10k
alter rsdfs = 10k
alter rsb0m = 10k
alter rsb0s = 10k
alter rsb1m = 10k
alter rsb1s = 10k
alter rsb2m = 10k
alter rsb2s = 10k
* KLU for the operating point and AC: with ngspice's default sparse solver
* the held point at slow failed (gmin, source stepping and the transient
* operating point all failed) where KLU converges
option klu
op
let o_outp = v(outp)
echo "outp_p3_0 $&o_outp $s_outp" >> op.txt
let o_outn = v(outn)
echo "outn_p3_0 $&o_outn $s_outn" >> op.txt
let o_xp = v(xp)
echo "xp_p3_0 $&o_xp $s_xp" >> op.txt
let o_xn = v(xn)
echo "xn_p3_0 $&o_xn $s_xn" >> op.txt
let o_vcmfb = v(vcmfb)
echo "vcmfb_p3_0 $&o_vcmfb $s_vcmfb" >> op.txt
let o_vcmi = v(vcmi)
echo "vcmi_p3_0 $&o_vcmi $s_vcmi" >> op.txt
let o_fold_p = v(xota.xhp.f)
echo "fold_p_p3_0 $&o_fold_p $s_fold_p" >> op.txt
let o_fold_n = v(xota.xhn.f)
echo "fold_n_p3_0 $&o_fold_n $s_fold_n" >> op.txt
let o_rsti = v(rsti)
echo "rsti_p3_0 $&o_rsti $s_rsti" >> op.txt
* differential: voltage injection, then current injection
alter @vip[acmag] = 1
alter @vin[acmag] = 1
ac dec 20 10 1g
let tvd = -(v(oap)-v(oan))/(v(xip)-v(xin))
set pl_tvd = $curplot
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @iip[acmag] = 1
alter @iin[acmag] = 1
ac dec 20 10 1g
let tid = -(i(vip)-i(vin))/(i(vlp)-i(vln))
set pl_tid = $curplot
* common mode: both injections in phase
alter @iin[acphase] = 0
alter @vin[acphase] = 0
ac dec 20 10 1g
let tic = -(i(vip)+i(vin))/(i(vlp)+i(vln))
set pl_tic = $curplot
alter @iip[acmag] = 0
alter @iin[acmag] = 0
alter @vip[acmag] = 1
alter @vin[acmag] = 1
ac dec 20 10 1g
let tvc = -(v(oap)+v(oan))/(v(xip)+v(xin))
let tv_dm = {$pl_tvd}.tvd
let ti_dm = {$pl_tid}.tid
let ti_cm = {$pl_tic}.tic
let tv_cm = tvc
wrdata ac_p3_0.txt tv_dm ti_dm tv_cm ti_cm
* a fresh circuit for the next point (reset undoes every alter)
reset
* ---------------- p3_p250: P3 held, output at +250 mV
alter @vclkp[pulse] = [ 0 $&vddc 5n 1n 1n 49n 100n 43 ]
alter @vclks[pwl] = [ 0 0 6300n 0 ]
alter @vdif[pwl] = [ 0 0.7 3880n 0.7 3881n 0 ]
tran 1n 6300n
let n = length(time)
let t_last = time[n-1]
echo "p3_p250 6300e-9 $&t_last" >> tend.txt
let t_outp = v(outp)[n-1]
set s_outp = "$&t_outp"
let t_outn = v(outn)[n-1]
set s_outn = "$&t_outn"
let t_xp = v(xp)[n-1]
set s_xp = "$&t_xp"
let t_xn = v(xn)[n-1]
set s_xn = "$&t_xn"
let t_vcmfb = v(vcmfb)[n-1]
set s_vcmfb = "$&t_vcmfb"
let t_vcmi = v(vcmi)[n-1]
set s_vcmi = "$&t_vcmi"
let t_fold_p = v(xota.xhp.f)[n-1]
set s_fold_p = "$&t_fold_p"
let t_fold_n = v(xota.xhn.f)[n-1]
set s_fold_n = "$&t_fold_n"
let t_rsti = v(rsti)[n-1]
set s_rsti = "$&t_rsti"
* pins at the settled voltages, held levels, state holds
alter vpop dc = t_outp
alter lpop = 1e9
alter rpop = 10k
alter vpon dc = t_outn
alter lpon = 1e9
alter rpon = 10k
alter vpxp dc = t_xp
alter lpxp = 1e9
alter rpxp = 10k
alter vpxn dc = t_xn
alter lpxn = 1e9
alter rpxn = 10k
alter vpcf dc = t_vcmfb
alter lpcf = 1e9
alter rpcf = 10k
alter vrstd dc = vddc
alter rssam = 10k
alter rssas = 10k
alter rssbm = 10k
alter rssbs = 10k
alter rsdfm = 10k
alter rsdfs = 10k
alter rsb0m = 10k
alter rsb0s = 10k
alter rsb1m = 10k
alter rsb1s = 10k
alter rsb2m = 10k
alter rsb2s = 10k
* KLU for the operating point and AC: with ngspice's default sparse solver
* the held point at slow failed (gmin, source stepping and the transient
* operating point all failed) where KLU converges
option klu
op
let o_outp = v(outp)
echo "outp_p3_p250 $&o_outp $s_outp" >> op.txt
let o_outn = v(outn)
echo "outn_p3_p250 $&o_outn $s_outn" >> op.txt
let o_xp = v(xp)
echo "xp_p3_p250 $&o_xp $s_xp" >> op.txt
let o_xn = v(xn)
echo "xn_p3_p250 $&o_xn $s_xn" >> op.txt
let o_vcmfb = v(vcmfb)
echo "vcmfb_p3_p250 $&o_vcmfb $s_vcmfb" >> op.txt
let o_vcmi = v(vcmi)
echo "vcmi_p3_p250 $&o_vcmi $s_vcmi" >> op.txt
let o_fold_p = v(xota.xhp.f)
echo "fold_p_p3_p250 $&o_fold_p $s_fold_p" >> op.txt
let o_fold_n = v(xota.xhn.f)
echo "fold_n_p3_p250 $&o_fold_n $s_fold_n" >> op.txt
let o_rsti = v(rsti)
echo "rsti_p3_p250 $&o_rsti $s_rsti" >> op.txt
* differential: voltage injection, then current injection
alter @vip[acmag] = 1
alter @vin[acmag] = 1
ac dec 20 10 1g
let tvd = -(v(oap)-v(oan))/(v(xip)-v(xin))
set pl_tvd = $curplot
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @iip[acmag] = 1
alter @iin[acmag] = 1
ac dec 20 10 1g
let tid = -(i(vip)-i(vin))/(i(vlp)-i(vln))
set pl_tid = $curplot
* common mode: both injections in phase
alter @iin[acphase] = 0
alter @vin[acphase] = 0
ac dec 20 10 1g
let tic = -(i(vip)+i(vin))/(i(vlp)+i(vln))
set pl_tic = $curplot
alter @iip[acmag] = 0
alter @iin[acmag] = 0
alter @vip[acmag] = 1
alter @vin[acmag] = 1
ac dec 20 10 1g
let tvc = -(v(oap)+v(oan))/(v(xip)+v(xin))
let tv_dm = {$pl_tvd}.tvd
let ti_dm = {$pl_tid}.tid
let ti_cm = {$pl_tic}.tic
let tv_cm = tvc
wrdata ac_p3_p250.txt tv_dm ti_dm tv_cm ti_cm
.endc
.end
