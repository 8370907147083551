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
* operating point at the slow corner (design notes). Against X's 10 GOhm
* hold it moves X's operating point by about 1% of its level (3 mV).
.options reltol=1e-4 method=gear rshunt=1e12
.csparam vddc={vdd}
.control
set wr_singlescale
set wr_vecnames
* ---------------- P3 held: the clock stays low after its 40 cycles
alter @vclks[pwl] = [ 0 0 6u 0 ]
tran 1n 6u
let n = length(time)
let t_outp = v(outp)[n-1]
let t_outn = v(outn)[n-1]
let t_xp = v(xp)[n-1]
let t_xn = v(xn)[n-1]
let t_vcmfb = v(vcmfb)[n-1]
let t_vcmi = v(vcmi)[n-1]
let t_fold_p = v(xota.xhp.f)[n-1]
let t_fold_n = v(xota.xhn.f)[n-1]
let t_rsti = v(rsti)[n-1]
* hold sources: X relative to its output, VCMFB relative to each output
let hxp = t_xp - t_outp
let hxn = t_xn - t_outn
let hcp = t_vcmfb - t_outp
let hcn = t_vcmfb - t_outn
alter vhxp dc = hxp
alter vhxn dc = hxn
alter vhcp dc = hcp
alter vhcn dc = hcn
alter vpop dc = t_outp
alter vpon dc = t_outn
alter rpop = 10k
alter rpon = 10k
alter rhxp = 10g
alter rhxn = 10g
alter rhcp = 100g
alter rhcn = 100g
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
op
let o_outp = v(outp)
echo "outp_p3 $&o_outp $&tran1.t_outp" > op.txt
let o_outn = v(outn)
echo "outn_p3 $&o_outn $&tran1.t_outn" >> op.txt
let o_xp = v(xp)
echo "xp_p3 $&o_xp $&tran1.t_xp" >> op.txt
let o_xn = v(xn)
echo "xn_p3 $&o_xn $&tran1.t_xn" >> op.txt
let o_vcmfb = v(vcmfb)
echo "vcmfb_p3 $&o_vcmfb $&tran1.t_vcmfb" >> op.txt
let o_vcmi = v(vcmi)
echo "vcmi_p3 $&o_vcmi $&tran1.t_vcmi" >> op.txt
let o_fold_p = v(xota.xhp.f)
echo "fold_p_p3 $&o_fold_p $&tran1.t_fold_p" >> op.txt
let o_fold_n = v(xota.xhn.f)
echo "fold_n_p3 $&o_fold_n $&tran1.t_fold_n" >> op.txt
let o_rsti = v(rsti)
echo "rsti_p3 $&o_rsti $&tran1.t_rsti" >> op.txt
* input-referred: the differential output over the 0 V source in series
* with the OTA's XP input
alter @vns[acmag] = 1
noise v(oap,oan) vns dec 20 1k 100meg
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
