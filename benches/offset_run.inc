* Shared body of the offset benches (offset.sp, offset_sch.sp): sources, load and the search.
* The deck before it defines xdut, with the capacitor tops at xdut.xcore.xbp.c0p ... c1m.
* One run is one mismatch sample: alterparam/reset keep it. First the sample's own
* zero-input reading z = (V0d - V1d) with no input in either window; then a bisection on a
* DC Vid in window 0 (zero in window 1) for the decision's flip, read as f = V0d - V1d at the
* flip. The decision offset, referred to one half-frame's integrated differential voltage, is
* vos = f - z: what the signal itself must add to V0d, so that an asymmetry between the two
* windows (unequal lengths, unequal injection) counts in the offset and does not cancel.
.param vid=0
.csparam vdd_cs = {vdd}
.include $ROOT/build/stim/bit.inc
.include $ROOT/build/stim/offset_sq.inc
Vcm sq_cm 0 {vcm}
Rsq_p sq_p inp 1k
Rsq_n sq_n inn 1k
Vdd vdd 0 {vdd}
Iref vdd iref 10u
* the logic's input bridge loads dec, as in the whole circuit
adec [dec] [dec_d] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.control
save v(dec) v(xdut.xcore.xbp.c0p) v(xdut.xcore.xbp.c0m) v(xdut.xcore.xbp.c1p) v(xdut.xcore.xbp.c1m)
* the bit starts at 20 ns; V0d is held after int0 opens (40 ns), V1d after int1 (140 ns),
* dec is read at 180 ns (as the phase generator captures it)
let n_bisect = 10
let lo = -10e-3
let hi = 10e-3
let k = -3
while k < n_bisect
  if k = -3
    let vid_now = 0
  end
  if k = -2
    let vid_now = lo
  end
  if k = -1
    let vid_now = hi
  end
  if k >= 0
    let vid_now = (lo + hi) / 2
  end
  alterparam vid = $&vid_now
  reset
  tran 20p 202n
  meas tran r0p find v(xdut.xcore.xbp.c0p) at=64n
  meas tran r0m find v(xdut.xcore.xbp.c0m) at=64n
  meas tran r1p find v(xdut.xcore.xbp.c1p) at=164n
  meas tran r1m find v(xdut.xcore.xbp.c1m) at=164n
  meas tran rdec find v(dec) at=200n
  let diff = (r0p - r0m) - (r1p - r1m)
  let d = rdec gt vdd_cs / 2
  if k = -3
    let z = diff
  end
  if k = -2
    let d_lo = d
    let f_lo = diff
  end
  if k = -1
    let d_hi = d
    let f_hi = diff
  end
  if k >= 0
    if d = d_lo
      let lo = vid_now
      let f_lo = diff
    else
      let hi = vid_now
      let f_hi = diff
    end
  end
  let k = k + 1
end
if d_lo = d_hi
  echo "offset: the decision does not flip between -10 and +10 mV of Vid; no figure"
else
  let f = (f_lo + f_hi) / 2
  let vos_mv = (f - z) * 1e3
  let zero_mv = z * 1e3
  let flip_mv = f * 1e3
  let vid_flip_mv = (lo + hi) / 2 * 1e3
  echo "vos_mv = $&vos_mv"
  echo "zero_mv = $&zero_mv"
  echo "flip_mv = $&flip_mv"
  echo "vid_flip_mv = $&vid_flip_mv"
end
.endc
