* ota_ac: OTA loop gain and phase margins under the switched loads, P1 and P3
*
* The integrator (bench/held.sp) runs 40 cycles from reset with the input
* at 0.6 V, then its clock stops with P1 held (CLK high from 4.0 us) or P3
* held (CLK low after the 40th cycle); 2 us later the transient has settled.
* Each capacitor-only node then gets that settled voltage through its hold
* resistor, the clock and reset sources their held levels, and the
* operating point is solved; op.txt lists each checked node's operating
* point beside its settled transient value, and the measure fails the run
* when they differ by more than 5 mV (design review R7). Around that point
* four AC runs inject at the OTA outputs: differential and common-mode
* voltage and current (Middlebrook). The measure (measure.post ota_ac)
* prints gain_db, pm_deg, cm_pm_deg, each the worst phase, and op_err_mv.
* gain_db is the differential loop gain A*beta at 100 Hz, with beta at most
* 1 (Cint over X's whole capacitance): it reads the OTA's gain low by
* |20 log beta|, under 1 dB. clkgen's flops get the released state through
* the state holds of bench/held.sp.
.include $ROOT/bench/held.sp
* rshunt: 1 TOhm from every node to ground; without it ngspice finds no
* operating point at the slow corner (design notes). Against X's 10 GOhm
* hold it moves X's operating point by about 1% of its level (3 mV).
.options reltol=1e-4 method=gear rshunt=1e12
.csparam vddc={vdd}
.control
set wr_singlescale
set wr_vecnames
* ---------------- P1 held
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
op
let o_outp = v(outp)
echo "outp_p1 $&o_outp $&tran1.t_outp" > op.txt
let o_outn = v(outn)
echo "outn_p1 $&o_outn $&tran1.t_outn" >> op.txt
let o_xp = v(xp)
echo "xp_p1 $&o_xp $&tran1.t_xp" >> op.txt
let o_xn = v(xn)
echo "xn_p1 $&o_xn $&tran1.t_xn" >> op.txt
let o_vcmfb = v(vcmfb)
echo "vcmfb_p1 $&o_vcmfb $&tran1.t_vcmfb" >> op.txt
let o_vcmi = v(vcmi)
echo "vcmi_p1 $&o_vcmi $&tran1.t_vcmi" >> op.txt
let o_fold_p = v(xota.xhp.f)
echo "fold_p_p1 $&o_fold_p $&tran1.t_fold_p" >> op.txt
let o_fold_n = v(xota.xhn.f)
echo "fold_n_p1 $&o_fold_n $&tran1.t_fold_n" >> op.txt
let o_rsti = v(rsti)
echo "rsti_p1 $&o_rsti $&tran1.t_rsti" >> op.txt
* differential: voltage injection, then current injection
alter @vip[acmag] = 1
alter @vin[acmag] = 1
ac dec 20 10 1g
let tvd = -(v(oap)-v(oan))/(v(xip)-v(xin))
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @iip[acmag] = 1
alter @iin[acmag] = 1
ac dec 20 10 1g
let tid = -(i(vip)-i(vin))/(i(vlp)-i(vln))
* common mode: both injections in phase
alter @iin[acphase] = 0
alter @vin[acphase] = 0
ac dec 20 10 1g
let tic = -(i(vip)+i(vin))/(i(vlp)+i(vln))
alter @iip[acmag] = 0
alter @iin[acmag] = 0
alter @vip[acmag] = 1
alter @vin[acmag] = 1
ac dec 20 10 1g
let tvc = -(v(oap)+v(oan))/(v(xip)+v(xin))
let tv_dm = ac1.tvd
let ti_dm = ac2.tid
let ti_cm = ac3.tic
let tv_cm = ac4.tvc
wrdata ac_p1.txt tv_dm ti_dm tv_cm ti_cm
* ---------------- P3 held
* a fresh circuit (reset undoes every alter): the clock runs 40 cycles and
* stays low
reset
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
echo "outp_p3 $&o_outp $&tran2.t_outp" >> op.txt
let o_outn = v(outn)
echo "outn_p3 $&o_outn $&tran2.t_outn" >> op.txt
let o_xp = v(xp)
echo "xp_p3 $&o_xp $&tran2.t_xp" >> op.txt
let o_xn = v(xn)
echo "xn_p3 $&o_xn $&tran2.t_xn" >> op.txt
let o_vcmfb = v(vcmfb)
echo "vcmfb_p3 $&o_vcmfb $&tran2.t_vcmfb" >> op.txt
let o_vcmi = v(vcmi)
echo "vcmi_p3 $&o_vcmi $&tran2.t_vcmi" >> op.txt
let o_fold_p = v(xota.xhp.f)
echo "fold_p_p3 $&o_fold_p $&tran2.t_fold_p" >> op.txt
let o_fold_n = v(xota.xhn.f)
echo "fold_n_p3 $&o_fold_n $&tran2.t_fold_n" >> op.txt
let o_rsti = v(rsti)
echo "rsti_p3 $&o_rsti $&tran2.t_rsti" >> op.txt
* differential: voltage injection, then current injection
alter @vip[acmag] = 1
alter @vin[acmag] = 1
ac dec 20 10 1g
let tvd = -(v(oap)-v(oan))/(v(xip)-v(xin))
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @iip[acmag] = 1
alter @iin[acmag] = 1
ac dec 20 10 1g
let tid = -(i(vip)-i(vin))/(i(vlp)-i(vln))
* common mode: both injections in phase
alter @iin[acphase] = 0
alter @vin[acphase] = 0
ac dec 20 10 1g
let tic = -(i(vip)+i(vin))/(i(vlp)+i(vln))
alter @iip[acmag] = 0
alter @iin[acmag] = 0
alter @vip[acmag] = 1
alter @vin[acmag] = 1
ac dec 20 10 1g
let tvc = -(v(oap)+v(oan))/(v(xip)+v(xin))
let tv_dm = ac5.tvd
let ti_dm = ac6.tid
let ti_cm = ac7.tic
let tv_cm = ac8.tvc
wrdata ac_p3.txt tv_dm ti_dm tv_cm ti_cm
.endc
.end
