cm_step: step response of the transconductor's common-mode loop, outputs on Cp only
* bias, bpi_core (extracted once drawn) and the comparator, with inh on and int off, so
* the outputs carry only their own parasitic capacitance: the least damped of the loop's loads.
* The core's vcmref comes from a bench source through 1 kohm in place of the bias block's
* divider, and steps by +20 mV at 100 ns with a 200 ps edge. benches/measure.py prints
* cm_settle_ns (from the step until the output common mode stays within 1 mV of its final
* value) and cm_overshoot_pct (its largest excursion past the final value, as a share of the
* step), both of the loop as a whole, proportional and integral paths together.
.include cells/bpi_core.spice
.csparam vdd_cs = {vdd}
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vcm sq_cm 0 {vcm}
Rsq_p sq_cm inp 1k
Rsq_n sq_cm inn 1k
Vref vref 0 PWL(0 {vdd/2} 100n {vdd/2} 100.2n {vdd/2 + 0.02})
Rref vref vcmref 1k
Vph_int int 0 0
Vph_hsel hsel 0 0
Vph_pwr pwr 0 {vdd}
Vph_inh inh 0 {vdd}
Vph_cmp cmp 0 0
Vph_dump dump 0 0
Vph_save save 0 0
Vph_clamp clamp 0 {vdd}
Vph_latch latch 0 0
xbias vdd 0 iref vcmref_bias vdmp ib_ota ib_cmfb ib_cmp bias
xcore vdd 0 inp inn outp outm cinp cinm vcmref vdmp ib_ota ib_cmfb int hsel inh pwr cmp dump bpi_core
xcmp vdd 0 cinp cinm ib_cmp save clamp latch dec decb comparator
.control
save v(outp) v(outm) v(vcmref)
* steps up to 0.5 ns (the step's 200 ps edge is a breakpoint): at ss_cold the settling time
* moved by 0.2 ns against 50 ps steps, in an eighth of the time
tran 50p 1.1u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata cm_step_meas.txt v(outp) v(outm) v(vcmref)
.endc
.end
