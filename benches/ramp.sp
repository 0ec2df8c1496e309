ramp: end-of-window error of a constant 20 mV input against the early-slope line
* bias + bpi_core, the comparator on cinp/cinm (save held low), phases of one window from the
* stimulus generator. Vid = 20 mV constant through the squarer's 1 kohm a side. The window is
* timed from the analog switch edges inside bpnet (design review R1): t0 = inh's NMOS gate
* falling through vdd/2 (window opens), t1 = int0's NMOS gate falling through vdd/2 (window
* closes). benches/measure.py fits the early-slope line to Vod from t0 + 3 ns to t0 + 10 ns and
* prints err_pct = |Vod(t1) - line(t1)| / |slope x (t1 - t0)| x 100: leakage (tau) and
* compression both read as error.
.include cells/bpi_core.spice
.param vid=20m
.include $ROOT/build/stim/window.inc
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vcm sq_cm 0 {vcm}
Vsq_p sq_p sq_cm {vid/2}
Vsq_n sq_n sq_cm {-vid/2}
Rsq_p sq_p inp 1k
Rsq_n sq_n inn 1k
xbias vdd 0 iref vcmref vdmp ib_ota ib_cmfb ib_cmp bias
xcore vdd 0 inp inn outp outm cinp cinm vcmref vdmp ib_ota ib_cmfb int hsel inh pwr cmp dump bpi_core
xcmp vdd 0 cinp cinm ib_cmp save clamp latch dec decb comparator
.control
save v(xcore.xbp.c0p) v(xcore.xbp.c0m) v(xcore.xbp.inh_g) v(xcore.xbp.int0_g)
* steps up to 50 ps: the wake's common-mode transient moved cm_err by 2 mV at 100 ps steps
tran 20p 120n 0 50p
set wr_singlescale
set wr_vecnames
* raw waveforms; benches/measure.py (the post step) prints err_pct, window_ns, vod_end_mv
wrdata ramp_meas.txt v(xcore.xbp.c0p) v(xcore.xbp.c0m) v(xcore.xbp.inh_g) v(xcore.xbp.int0_g)
.endc
.end
