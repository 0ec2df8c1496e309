cmfb: phase margin of the transconductor's common-mode loop on three loads
* bias + ota_loop (the amplifier with its CMFB loop open between cms and cmc) + bpnet, the
* comparator on cinp/cinm (save held low), inputs through 1 kohm a side at vcm. The loop is
* broken at the CMFB control node by Tian's double injection (exact under any loading):
* Vz (cms -> cmc, DC 0, so the loop is closed at DC) and Iz (into cms). Two .ac runs a case:
*   voltage injection: Tv = -V(cms)/V(cmc);  current injection: Ti = (1 - I(Vz))/I(Vz)
*   (I(Vz) is the share of Iz that flows into the cmc side); T = (Tv Ti - 1)/(Tv + Ti + 2).
* Cases (design review R7, R10): inh on and int0 off (Cp only, outputs shorted by the
* inhibit switch); int0 on (the 1 pF pair on the outputs); int0 on with the outputs held at
* the full end-of-window differential, Vod = 0.64 V (+-320 mV a side), by a DC Vid found by
* bisection on operating points (0 to 5 mV; a Vid that cannot reach 0.64 V gives no value).
* The deck writes T of each case (cmfb_inh.txt, cmfb_int.txt, cmfb_full.txt); benches/
* measure.py (the post step) prints pm = 180 + phase of T at its unity-gain crossing for each
* and pm_deg, the worst. A loop whose gain never falls through 1 has no crossing and the run
* has no value; a loop with positive feedback at low frequency (Re T < 0) prints -180.
.include cells/ota.spice
.csparam vdd_cs = {vdd}
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vcm sq_cm 0 {vcm}
Vsq_p sq_p sq_cm DC 0
Rsq_p sq_p inp 1k
Rsq_n sq_cm inn 1k
Vph_int0 int0 0 DC 0
Vph_int1 int1 0 DC 0
Vph_inh inh 0 DC {vdd}
Vph_cmp cmp 0 DC 0
Vph_dump dump 0 DC {vdd}
Vph_save save 0 DC 0
Vph_clamp clamp 0 DC {vdd}
Vph_latch latch 0 DC 0
xbias vdd 0 iref vcmref ib_ota ib_cmfb ib_cmp bias
xota vdd 0 inp inn outp outm vcmref ib_ota ib_cmfb cmc cms ota_loop
Vz cms cmc DC 0 AC 1
Iz 0 cms DC 0 AC 0
xbp vdd 0 outp outm cinp cinm vcmref int0 int1 inh cmp dump bpnet
xcmp vdd 0 cinp cinm ib_cmp save clamp latch dec decb comparator
.control
save v(cms) v(cmc) i(vz) v(outp) v(outm)
set wr_singlescale
set wr_vecnames
* values that live across analyses are made here, in the const plot, before any analysis
let lo = 0
let hi = 5m
let k = 0
let ok_full = 0
let mid = 0
let vod_mid = 0
let vod_hi = 0
* ---- case 1: inh on, int0 off: Cp only ----
ac dec 20 10k 10g
set pv = $curplot
let tv = -v(cms) / v(cmc)
alter @vz[acmag] = 0
alter @iz[acmag] = 1
ac dec 20 10k 10g
let ti = (1 - i(vz)) / i(vz)
let tl = ({$pv}.tv * ti - 1) / ({$pv}.tv + ti + 2)
let t_re = real(tl)
let t_im = imag(tl)
wrdata cmfb_inh.txt t_re t_im
* ---- case 2: int0 on, inh off: the 1 pF pair ----
alter @vph_inh[dc] = 0
alter @vph_dump[dc] = 0
alter @vph_int0[dc] = $&vdd_cs
alter @vz[acmag] = 1
alter @iz[acmag] = 0
ac dec 20 10k 10g
set pv = $curplot
let tv = -v(cms) / v(cmc)
alter @vz[acmag] = 0
alter @iz[acmag] = 1
ac dec 20 10k 10g
let ti = (1 - i(vz)) / i(vz)
let tl = ({$pv}.tv * ti - 1) / ({$pv}.tv + ti + 2)
let t_re = real(tl)
let t_im = imag(tl)
wrdata cmfb_int.txt t_re t_im
* ---- case 3: int0 on, outputs held at Vod = 0.64 V ----
alter @vsq_p[dc] = $&hi
op
let vod_hi = v(outp) - v(outm)
if vod_hi > 0.64
  let ok_full = 1
end
while k < 16
  let mid = (lo + hi) / 2
  alter @vsq_p[dc] = $&mid
  op
  let vod_mid = v(outp) - v(outm)
  if vod_mid > 0.64
    let hi = mid
  else
    let lo = mid
  end
  let k = k + 1
end
if ok_full = 1
  let mid = (lo + hi) / 2
  alter @vsq_p[dc] = $&mid
  op
  let vod_mv = (v(outp) - v(outm)) * 1e3
  echo "vod_full_mv = $&vod_mv"
  alter @vz[acmag] = 1
  alter @iz[acmag] = 0
  ac dec 20 10k 10g
  set pv = $curplot
  let tv = -v(cms) / v(cmc)
  alter @vz[acmag] = 0
  alter @iz[acmag] = 1
  ac dec 20 10k 10g
  let ti = (1 - i(vz)) / i(vz)
  let tl = ({$pv}.tv * ti - 1) / ({$pv}.tv + ti + 2)
  let t_re = real(tl)
  let t_im = imag(tl)
  wrdata cmfb_full.txt t_re t_im
  let vid_mv = mid * 1e3
  echo "vid_hold_mv = $&vid_mv"
else
  echo "cmfb: 5 mV of Vid does not hold the outputs at 0.64 V; no figure"
end
.endc
.end
