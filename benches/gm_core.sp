gm_core: effective transconductance of the drawn core alone into C0 over one window
* bpi_core alone, as signoff/core.toml gives it (extracted from its layout), fed from bench
* currents: 10 uA into ib and 5 uA into ib_cmfb (what the bias block sources), and vcmref and
* vdmp = vdd/2 from bench sources through 100 and 30 kohm (the dividers' Thevenin resistances)
* with the bias block's decoupling. cmp is open
* through the window, so cinp/cinm only see 0.28 pF each (the comparator's input) and a
* 10 Mohm return to vcmref. Phases, the squarer's 1 kohm a side, the constant Vid = 10 mV and
* the reading are those of the gm bench: benches/measure.py prints gm_us and cm_err_mv.
.include cells/bpi_core.spice
.param vid=10m
.csparam vid_cs = {vid}
.include $ROOT/build/stim/window.inc
Vdd vdd 0 {vdd}
Iib vdd ib 10u
Iib_cmfb vdd ib_cmfb 5u
Vref vref 0 {vdd/2}
Rref vref vcmref 100k
Cref vcmref 0 0.8p
Rdmp vref vdmp 30k
Cdmp vdmp 0 1.6p
Vcm sq_cm 0 {vcm}
Vsq_p sq_p sq_cm {vid/2}
Vsq_n sq_n sq_cm {-vid/2}
Rsq_p sq_p inp 1k
Rsq_n sq_n inn 1k
xcore vdd 0 inp inn outp outm cinp cinm vcmref vdmp ib ib_cmfb int hsel inh pwr cmp dump bpi_core
Ccinp cinp 0 0.28p
Ccinm cinm 0 0.28p
Rcinp cinp vcmref 10meg
Rcinm cinm vcmref 10meg
.control
save v(xcore.xbp.c0p) v(xcore.xbp.c0m) v(xcore.xbp.inh_g) v(xcore.xbp.int0_g) v(outp) v(outm) v(vcmref)
* steps up to 50 ps: the wake's common-mode transient moved cm_err by 2 mV at 100 ps steps
tran 20p 120n 0 50p
set wr_singlescale
set wr_vecnames
wrdata gm_core_meas.txt v(xcore.xbp.c0p) v(xcore.xbp.c0m) v(xcore.xbp.inh_g) v(xcore.xbp.int0_g)
+ v(outp) v(outm) v(vcmref)
echo "gm_vid $&vid_cs"
.endc
.end
