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
.subckt pulse_dut vdd sqp sqn int0 int1 inh cmp dump save clamp latch
Iref vdd iref 10u
Rsq_p sqp inp 1k
Rsq_n sqn inn 1k
xbias vdd 0 iref vcmref ib_ota ib_cmfb ib_cmp bias
xcore vdd 0 inp inn outp outm cinp cinm vcmref ib_ota ib_cmfb int0 int1 inh cmp dump bpi_core
xcmp vdd 0 cinp cinm ib_cmp save clamp latch dec decb comparator
.ends pulse_dut
xp150 vdd sqp150_p sqp150_n int0 int1 inh cmp dump save clamp latch pulse_dut
xn150 vdd sqn150_p sqn150_n int0 int1 inh cmp dump save clamp latch pulse_dut
xp10  vdd sqp10_p  sqp10_n  int0 int1 inh cmp dump save clamp latch pulse_dut
xn10  vdd sqn10_p  sqn10_n  int0 int1 inh cmp dump save clamp latch pulse_dut
.control
save v(xp150.xcore.xbp.c0p) v(xp150.xcore.xbp.c0m) v(xn150.xcore.xbp.c0p) v(xn150.xcore.xbp.c0m)
+ v(xp10.xcore.xbp.c0p) v(xp10.xcore.xbp.c0m) v(xn10.xcore.xbp.c0p) v(xn10.xcore.xbp.c0m)
+ v(xp150.xcore.xbp.int0_g)
tran 20p 60n
set wr_singlescale
set wr_vecnames
* raw waveforms; benches/measure.py (the post step) prints err_pct, v150_mv, v10_mv
wrdata pulse_meas.txt v(xp150.xcore.xbp.c0p) v(xp150.xcore.xbp.c0m) v(xn150.xcore.xbp.c0p)
+ v(xn150.xcore.xbp.c0m) v(xp10.xcore.xbp.c0p) v(xp10.xcore.xbp.c0m) v(xn10.xcore.xbp.c0p)
+ v(xn10.xcore.xbp.c0m) v(xp150.xcore.xbp.int0_g)
.endc
.end
