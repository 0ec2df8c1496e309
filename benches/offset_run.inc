* Shared body of the offset benches (offset.sp, offset_sch.sp): sources, load and the search.
* The deck before it defines xbias, xcore and xcmp (capacitor tops at xcore.xbp.c0p ... c1m) and includes
* the phases of one bit and the squarer sources (build/stim/bit.inc, offset_sq.inc).
* One run is one mismatch sample: alterparam/reset keep it. First the sample's own
* zero-input reading z = (V0d - V1d) with no input in either window; then a bisection on a
* DC Vid in window 0 (zero in window 1) for the decision's flip, read as f = V0d - V1d at the
* flip. The decision offset, referred to one half-frame's integrated differential voltage, is
* vos = f - z: what the signal itself must add to V0d, so that an asymmetry between the two
* windows (unequal lengths, unequal injection) counts in the offset and does not cancel.
* The deck prints its readings; benches/measure.py (post step) makes vos_mv from them.
.param vid=0
.csparam vdd_cs = {vdd}
Vcm sq_cm 0 {vcm}
Rsq_p sq_p inp 1k
Rsq_n sq_n inn 1k
Vdd vdd 0 {vdd}
Iref vdd iref 10u
* the logic's input bridge loads dec, as in the whole circuit
adec [dec] [dec_d] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.control
save v(dec) v(xcore.xbp.c0p) v(xcore.xbp.c0m) v(xcore.xbp.c1p) v(xcore.xbp.c1m)
* the bit starts at 80 ns; V0d is held after int opens (120 ns), V1d after it opens again (220 ns),
* dec is read at 180 ns (as the phase generator captures it)
let n_bisect = 10
* every vector that lives across simulations is made here, before the first tran, so that it
* is in the const plot; later it is written and read as const.NAME (a vector made after a
* tran lives in that run's plot and is lost at the next)
let z = 0
let z0 = 0
let z1 = 0
let f_lo = 0
let f_hi = 0
let d_lo = 0
let d_hi = 0
let vid_now = 0
let lo = -10e-3
let hi = 10e-3
let k = -3
while const.k lt const.n_bisect
  if const.k = -3
    let const.vid_now = 0
  end
  if const.k = -2
    let const.vid_now = const.lo
  end
  if const.k = -1
    let const.vid_now = const.hi
  end
  if const.k ge 0
    let const.vid_now = (const.lo + const.hi) / 2
  end
  alterparam vid = $&const.vid_now
  reset
  * steps up to 1 ns: the input is DC and the phase edges are breakpoints (at tt the offset
  * moved by under 1 uV against 0.2 ns steps, in 60% of the time)
  tran 0.2n 262n 0 1n
  meas tran r0p find v(xcore.xbp.c0p) at=124n
  meas tran r0m find v(xcore.xbp.c0m) at=124n
  meas tran r1p find v(xcore.xbp.c1p) at=224n
  meas tran r1m find v(xcore.xbp.c1m) at=224n
  meas tran rdec find v(dec) at=260n
  let diff = (r0p - r0m) - (r1p - r1m)
  let d = rdec gt vdd_cs / 2
  if const.k = -3
    let const.z = diff
    let const.z0 = r0p - r0m
    let const.z1 = r1p - r1m
  end
  if const.k = -2
    let const.d_lo = d
    let const.f_lo = diff
  end
  if const.k = -1
    let const.d_hi = d
    let const.f_hi = diff
  end
  if const.k ge 0
    if d = const.d_lo
      let const.lo = const.vid_now
      let const.f_lo = diff
    else
      let const.hi = const.vid_now
      let const.f_hi = diff
    end
  end
  let const.k = const.k + 1
end
* the readings of this sample; benches/measure.py (the post step) makes vos_mv from them
echo "offset_zero $&const.z"
echo "offset_zero_parts $&const.z0 $&const.z1"
echo "offset_end $&const.lo $&const.f_lo $&const.d_lo"
echo "offset_end $&const.hi $&const.f_hi $&const.d_hi"
.endc
