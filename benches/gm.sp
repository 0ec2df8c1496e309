gm: effective transconductance of the integrator core into C0 over one window
* bias + bpi_core, the comparator on cinp/cinm (save held low), phases of one window from the
* stimulus generator: the transconductor asleep from 5 ns, awake from 75 ns, the window open
* from 85 ns (inh) to 115 ns (int). A constant Vid = 10 mV reaches inp/inn through the squarer's
* 1 kohm a side. The window is timed from the analog switch edges inside bpnet: t0 = inh's NMOS
* gate falling through vdd/2, t1 = int0's NMOS gate falling through vdd/2. benches/measure.py
* prints gm_us = (C/2) Vod(t1) / (Vid (t1 - t0)) with C = 1 pF as drawn, the charge of the whole
* window with the wake in it, and gm_slope_us from the slope of Vod = V(C0p) - V(C0m) fitted
* from t0 + 5 ns to t0 + 25 ns. Signed: a polarity slip (current into outp for inp > inn) prints
* a negative figure (design review R2). cm_err_mv is the outputs' common mode minus vcmref,
* averaged over the same 5 to 25 ns.
.include cells/bpi_core.spice
.param vid=10m
.csparam vid_cs = {vid}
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
save v(xcore.xbp.c0p) v(xcore.xbp.c0m) v(xcore.xbp.inh_g) v(xcore.xbp.int0_g) v(outp) v(outm) v(vcmref)
* steps up to 50 ps: the wake's common-mode transient moved cm_err by 2 mV at 100 ps steps
tran 20p 120n 0 50p
set wr_singlescale
set wr_vecnames
* raw waveforms and the input; benches/measure.py (the post step) prints gm_us and cm_err_mv
wrdata gm_meas.txt v(xcore.xbp.c0p) v(xcore.xbp.c0m) v(xcore.xbp.inh_g) v(xcore.xbp.int0_g)
+ v(outp) v(outm) v(vcmref)
echo "gm_vid $&vid_cs"
.endc
.end
