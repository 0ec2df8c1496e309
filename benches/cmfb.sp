cmfb: phase margin of the transconductor's common-mode loop on three loads
* bias + ota_loop (the amplifier with both CMFB paths open at the sense gates senp and senm)
* + bpnet, the comparator on cinp/cinm (save held low), inputs through 1 kohm a side at vcm.
* The loop is broken at both sense gates at once, so that the proportional and the integral
* path are both open, with one common injection: the sense gates take the mean of the
* outputs through Vz, and T = -V(outc)/V(senc) is the mean return.
* The output differential reaches the gates through a 1e9 s low-pass, so the gates sit at
* outp and outm at DC but see common mode alone in AC. A series injection on each gate
* would close a second loop through the differential mode, whose open-loop gain at low
* frequency swamps the common-mode return at full swing.
* The gates' own load (about 30 fF a side) is left off the outputs by the break.
* Cases: inh on and int0 off (Cp only, outputs shorted by the inhibit switch); int0 on (the
* 1 pF pair on the outputs); int0 on with the outputs held at the full end-of-window
* differential, Vod = 0.64 V (+-320 mV a side), by a DC Vid found by bisection on operating
* points (0 to 5 mV; a Vid that cannot reach 0.64 V gives no value).
* The deck writes T of each case (cmfb_inh.txt, cmfb_int.txt, cmfb_full.txt); benches/
* measure.py (the post step) prints pm = 180 + phase of T at its unity-gain crossing for each
* and pm_deg, the worst. A loop whose gain never falls through 1 has no crossing and the run
* has no value; a loop with positive feedback at low frequency (Re T < 0) prints -180.
* The sweep starts at 1 Hz, under the integral path's own DC pole, where T is real.
.include cells/ota.spice
.include cells/bpnet.spice
.csparam vdd_cs = {vdd}
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vcm sq_cm 0 {vcm}
Vsq_p sq_p sq_cm DC 0
Rsq_p sq_p inp 1k
Rsq_n sq_cm inn 1k
Vph_int int 0 DC 0
Vph_hsel hsel 0 DC 0
Vph_pwr pwr 0 DC {vdd}
Vph_inh inh 0 DC {vdd}
Vph_cmp cmp 0 DC 0
Vph_dump dump 0 DC {vdd}
Vph_save save 0 DC 0
Vph_clamp clamp 0 DC {vdd}
Vph_latch latch 0 DC 0
xbias vdd 0 iref vcmref vdmp ib_ota ib_cmfb ib_cmp bias
xota vdd 0 inp inn outp outm vcmref vdmp ib_ota ib_cmfb senp senm pwr dump ota_loop
xbp vdd 0 outp outm cinp cinm vdmp int hsel inh cmp dump bpnet
xcmp vdd 0 cinp cinm ib_cmp save clamp latch dec decb comparator

* loop break at the sense gates
Bcm outc 0 V = (v(outp) + v(outm)) / 2
Bdm outd 0 V = v(outp) - v(outm)
Rdm outd outdf 1e9
Cdm outdf 0 1
Vz outc senc DC 0 AC 1
Bsp senp 0 V = v(senc) + v(outdf) / 2
Bsm senm 0 V = v(senc) - v(outdf) / 2

.control
save v(outp) v(outm) v(outc) v(senc)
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

* CASE 1: INH ON, INT0 OFF, CP ONLY
ac dec 20 1 10g
let tl = -v(outc) / v(senc)
let t_re = real(tl)
let t_im = imag(tl)
wrdata cmfb_inh.txt t_re t_im

* CASE 2: INT0 ON, INH OFF, THE 1 PF PAIR
alter @vph_inh[dc] = 0
alter @vph_dump[dc] = 0
alter @vph_int[dc] = $&vdd_cs
ac dec 20 1 10g
let tl = -v(outc) / v(senc)
let t_re = real(tl)
let t_im = imag(tl)
wrdata cmfb_int.txt t_re t_im

* CASE 3: INT0 ON, OUTPUTS HELD AT VOD = 0.64 V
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
  ac dec 20 1 10g
  let tl = -v(outc) / v(senc)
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
