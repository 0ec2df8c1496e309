ramp: end-of-window error of a constant 20 mV input against the early-slope line
* bias + bpi_core, the comparator on cinp/cinm (save held low), phases of one window from the
* stimulus generator. Vid = 20 mV constant through the squarer's 1 kohm a side. The window is
* timed from the analog switch edges inside bpnet (design review R1): t0 = inh's NMOS gate
* falling through vdd/2 (window opens), t1 = int0's NMOS gate falling through vdd/2 (window
* closes). Early-slope line through Vod at t0 + 3 ns and t0 + 10 ns; err_pct = |Vod(t1) -
* line(t1)| / (slope x (t1 - t0)) x 100: leakage (tau) and compression both read as error.
.include cells/bpi_core.spice
.param vid=20m
.csparam vdd_cs = {vdd}
.include $ROOT/build/stim/window.inc
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vcm sq_cm 0 {vcm}
Vsq_p sq_p sq_cm {vid/2}
Vsq_n sq_n sq_cm {-vid/2}
Rsq_p sq_p inp 1k
Rsq_n sq_n inn 1k
xbias vdd 0 iref vcmref ib_ota ib_cmfb ib_cmp bias
xcore vdd 0 inp inn outp outm cinp cinm vcmref ib_ota ib_cmfb int0 int1 inh cmp dump bpi_core
xcmp vdd 0 cinp cinm ib_cmp save clamp latch dec decb comparator
.control
save v(xcore.xbp.c0p) v(xcore.xbp.c0m) v(xcore.xbp.inh_g) v(xcore.xbp.int0_g)
tran 20p 60n
let vod = v(xcore.xbp.c0p) - v(xcore.xbp.c0m)
meas tran t0 when v(xcore.xbp.inh_g) = $&vdd_cs/2 fall=1
meas tran t1 when v(xcore.xbp.int0_g) = $&vdd_cs/2 fall=1
let ta = t0 + 3n
let tb = t0 + 10n
meas tran va find vod at=$&ta
meas tran vb find vod at=$&tb
meas tran vend find vod at=$&t1
let slope = (vb - va) / (tb - ta)
let vline = va + slope * (t1 - ta)
let ideal = slope * (t1 - t0)
let err = abs(vend - vline) / abs(ideal) * 100
let win = (t1 - t0) * 1e9
let vend_mv = vend * 1e3
echo "err_pct = $&err"
echo "window_ns = $&win"
echo "vod_end_mv = $&vend_mv"
.endc
.end
