* noise: OTA input-referred noise in the P3 configuration, from .noise
*
* An estimate (ngspice has no periodic noise analysis and its devices are
* silent in transient): the small-signal noise of the integrator held in
* P3, around the same valid operating point as ota_ac (the P3 part of that
* bench, repeated here because benches share no results), referred to the
* OTA's differential input by the 0 V source VNS in series with XP. The
* measure (measure.post noise) prints vn_nv at 1 MHz.
*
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
* ---------------- p3_0: P3 held, output at +0 mV
alter @vclkp[pulse] = [ 0 $&vddc 5n 1n 1n 49n 100n 20 ]
alter @vclks[pwl] = [ 0 0 4000n 0 ]
tran 1n 4000n
let n = length(time)
let t_last = time[n-1]
echo "p3_0 4000e-9 $&t_last" > tend.txt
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
echo "outp_p3_0 $&o_outp $s_outp" > op.txt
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
* input-referred: the differential output over the 0 V source in series
* with the OTA's XP input
alter @vns[acmag] = 1
* back to the sparse solver: KLU breaks .noise
option sparse
noise v(oap,oan) vns dec 20 1k 100meg
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
