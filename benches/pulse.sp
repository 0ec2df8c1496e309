pulse: integrated 150 mV pulse against 15 x the 10 mV pulse, each as +pulse minus -pulse
* Four copies of bias + bpi_core + comparator (save held low) share one window's phases from
* the stimulus generator; each copy takes one 2 ns sin^2 pulse (centred 29 ns, 4 ns after the
* window opens) through the squarer's 1 kohm a side: +150 mV, -150 mV (inp and inn swapped),
* +10 mV, -10 mV. Vod = V(C0p) - V(C0m) is read at t1, int0's NMOS gate falling through vdd/2.
* benches/measure.py reads each as half the difference of its + and - copies, so offset and
* common injection drop out (design review R4): v150 = (Vp150 - Vn150)/2, v10 = (Vp10 -
* Vn10)/2, and prints err_pct = |v150 - 15 v10| / |15 v10| x 100. The copies share the corner; with mismatch
* samples each copy would draw its own devices, so this bench runs without samples.
.include cells/bpi_core.spice
.include $ROOT/build/stim/window.inc
.include $ROOT/build/stim/pulse_p150.inc
.include $ROOT/build/stim/pulse_n150.inc
.include $ROOT/build/stim/pulse_p10.inc
.include $ROOT/build/stim/pulse_n10.inc
Vdd vdd 0 {vdd}
Vcm sq_cm 0 {vcm}
* one copy of bias + bpi_core + comparator for each pulse, at the deck's top level
Rsq_p_p150 sqp150_p inp_p150 1k
Rsq_n_p150 sqp150_n inn_p150 1k
xbias_p150 vdd 0 iref_p150 vcmref_p150 vdmp_p150 ib_ota_p150 ib_cmfb_p150 ib_cmp_p150 bias
xcore_p150 vdd 0 inp_p150 inn_p150 outp_p150 outm_p150 cinp_p150 cinm_p150 vcmref_p150 vdmp_p150 ib_ota_p150 ib_cmfb_p150 int hsel inh pwr cmp dump bpi_core
xcmp_p150 vdd 0 cinp_p150 cinm_p150 ib_cmp_p150 save clamp latch dec_p150 decb_p150 comparator
Iref_p150 vdd iref_p150 10u
Rsq_p_n150 sqn150_p inp_n150 1k
Rsq_n_n150 sqn150_n inn_n150 1k
xbias_n150 vdd 0 iref_n150 vcmref_n150 vdmp_n150 ib_ota_n150 ib_cmfb_n150 ib_cmp_n150 bias
xcore_n150 vdd 0 inp_n150 inn_n150 outp_n150 outm_n150 cinp_n150 cinm_n150 vcmref_n150 vdmp_n150 ib_ota_n150 ib_cmfb_n150 int hsel inh pwr cmp dump bpi_core
xcmp_n150 vdd 0 cinp_n150 cinm_n150 ib_cmp_n150 save clamp latch dec_n150 decb_n150 comparator
Iref_n150 vdd iref_n150 10u
Rsq_p_p10 sqp10_p inp_p10 1k
Rsq_n_p10 sqp10_n inn_p10 1k
xbias_p10 vdd 0 iref_p10 vcmref_p10 vdmp_p10 ib_ota_p10 ib_cmfb_p10 ib_cmp_p10 bias
xcore_p10 vdd 0 inp_p10 inn_p10 outp_p10 outm_p10 cinp_p10 cinm_p10 vcmref_p10 vdmp_p10 ib_ota_p10 ib_cmfb_p10 int hsel inh pwr cmp dump bpi_core
xcmp_p10 vdd 0 cinp_p10 cinm_p10 ib_cmp_p10 save clamp latch dec_p10 decb_p10 comparator
Iref_p10 vdd iref_p10 10u
Rsq_p_n10 sqn10_p inp_n10 1k
Rsq_n_n10 sqn10_n inn_n10 1k
xbias_n10 vdd 0 iref_n10 vcmref_n10 vdmp_n10 ib_ota_n10 ib_cmfb_n10 ib_cmp_n10 bias
xcore_n10 vdd 0 inp_n10 inn_n10 outp_n10 outm_n10 cinp_n10 cinm_n10 vcmref_n10 vdmp_n10 ib_ota_n10 ib_cmfb_n10 int hsel inh pwr cmp dump bpi_core
xcmp_n10 vdd 0 cinp_n10 cinm_n10 ib_cmp_n10 save clamp latch dec_n10 decb_n10 comparator
Iref_n10 vdd iref_n10 10u
.control
save v(xcore_p150.xbp.c0p) v(xcore_p150.xbp.c0m) v(xcore_n150.xbp.c0p) v(xcore_n150.xbp.c0m)
+ v(xcore_p10.xbp.c0p) v(xcore_p10.xbp.c0m) v(xcore_n10.xbp.c0p) v(xcore_n10.xbp.c0m)
+ v(xcore_p150.xbp.int0_g)
* steps up to 0.1 ns, twenty across the pulse: at ff_cold err_pct moved by 0.01 % against
* 20 ps steps, in a third of the time
* steps up to 0.5 ns: the pulses' PWL points are breakpoints every 0.1 ns, and err_pct moved by
* under 0.004% against 0.1 ns steps (tt and ff_cold, extracted)
tran 20p 120n 0 0.5n
set wr_singlescale
set wr_vecnames
* raw waveforms; benches/measure.py (the post step) prints err_pct, v150_mv, v10_mv
wrdata pulse_meas.txt v(xcore_p150.xbp.c0p) v(xcore_p150.xbp.c0m) v(xcore_n150.xbp.c0p)
+ v(xcore_n150.xbp.c0m) v(xcore_p10.xbp.c0p) v(xcore_p10.xbp.c0m) v(xcore_n10.xbp.c0p)
+ v(xcore_n10.xbp.c0m) v(xcore_p150.xbp.int0_g)
.endc
.end
