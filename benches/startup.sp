startup: supply ramp with the phase generator held in reset
* vdd ramps from 0 to {vdd} in 1 us with the 10 uA reference present. The generator is held
* in reset, so its outputs are idle and still (design review R12): inh, dump and clamp at the
* rising supply (a CMOS output in the same supply), every other phase at 0. settle_ns is the
* time from the supply reaching 90% until the transconductor's output common mode and both
* preamplifier outputs stay within 20 mV of their final values (read at 4 us).
.include cells/bpi_core.spice
.include cells/sawgrass.spice
.csparam vdd_cs = {vdd}
Vdd vdd 0 PWL(0 0 1u {vdd})
Iref vdd iref 10u
Vcm sq_cm 0 PWL(0 0 1u {vcm})
Rsq_p sq_cm inp 1k
Rsq_n sq_cm inn 1k
Vph_inh inh 0 PWL(0 0 1u {vdd})
Vph_dump dump 0 PWL(0 0 1u {vdd})
Vph_clamp clamp 0 PWL(0 0 1u {vdd})
Vph_int0 int0 0 0
Vph_int1 int1 0 0
Vph_cmp cmp 0 0
Vph_save save 0 0
Vph_latch latch 0 0
xdut vdd 0 iref inp inn int0 int1 inh cmp dump save clamp latch dec decb sawgrass
adec [dec] [dec_d] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.control
save v(vdd) v(xdut.outp) v(xdut.outm) v(xdut.xcmp.op) v(xdut.xcmp.om)
tran 1n 4u 0 5n uic
meas tran t90 when v(vdd)=$&vdd_cs*0.9 rise=1
let cm = (v(xdut.outp) + v(xdut.outm)) / 2
let t_last = 0
* the last time each signal is outside 20 mV of its final value
foreach sig cm v(xdut.xcmp.op) v(xdut.xcmp.om)
  let x = $sig
  let x_end = x[length(x) - 1]
  let off_band = abs(x - x_end) gt 0.02
  let t_sig = vecmax(time * off_band)
  if t_sig gt t_last
    let t_last = t_sig
  end
end
let settle = (t_last - t90) * 1e9
if settle lt 0
  let settle = 0
end
echo "settle_ns = $&settle"
let cm_end = cm[length(cm) - 1]
echo "cm_final_v = $&cm_end"
.endc
.end
