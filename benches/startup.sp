startup: supply ramp with the phase generator held in reset
* vdd ramps from 0 to {vdd} in 1 us with the 10 uA reference present. The generator is held
* in reset, so its outputs are idle and still (design review R12): inh, dump and clamp at the
* rising supply (a CMOS output in the same supply), as is pwr, every other phase at 0. settle_ns is the
* time from the supply reaching 90% until the transconductor's output common mode and both
* preamplifier outputs stay within 20 mV of their final values (read at 4 us).
.include cells/bpi_core.spice
.include cells/sawgrass.spice
Vdd vdd 0 PWL(0 0 1u {vdd})
Iref vdd iref 10u
Vcm sq_cm 0 PWL(0 0 1u {vcm})
Rsq_p sq_cm inp 1k
Rsq_n sq_cm inn 1k
Vph_inh inh 0 PWL(0 0 1u {vdd})
Vph_dump dump 0 PWL(0 0 1u {vdd})
Vph_clamp clamp 0 PWL(0 0 1u {vdd})
Vph_int int 0 0
Vph_hsel hsel 0 0
Vph_pwr pwr 0 PWL(0 0 1u {vdd})
Vph_cmp cmp 0 0
Vph_save save 0 0
Vph_latch latch 0 0
xdut vdd 0 iref inp inn int hsel inh pwr cmp dump save clamp latch dec decb sawgrass
adec [dec] [dec_d] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.control
save v(vdd) v(xdut.outp) v(xdut.outm) v(xdut.xcmp.op) v(xdut.xcmp.om)
tran 1n 4u 0 5n uic
set wr_singlescale
set wr_vecnames
* raw waveforms; benches/measure.py (the post step) prints settle_ns and cm_final_v
wrdata startup_meas.txt v(vdd) v(xdut.outp) v(xdut.outm) v(xdut.xcmp.op) v(xdut.xcmp.om)
.endc
.end
