wake: the transconductor waking from its parked state, inh held on 40 ns after pwr rises
* bias + bpi_core, the comparator on cinp/cinm (save held low). A constant Vid = 10 mV reaches
* inp/inn through the squarer's 1 kohm a side. The run starts awake and settled (pwr high), the
* ota sleeps from 10 to 70 ns (a half-frame's 60 ns), int (hsel low) joins the dumped C0 pair 5 ns after
* pwr rises, as in the bit, and inh holds outp to outm until 110 ns, so the whole wake is seen
* before the window opens. While inh is on, Vd = V(outp) - V(outm) is the differential current
* times the inhibit switch's resistance. benches/measure.py prints wake_ns: from pwr rising
* through vdd/2 until the output common mode stays within 3 mV of its settled value and Vd
* within 2% of its own, both settled values the means over the last 4 ns before the window
* opens (inh's NMOS gate falling through vdd/2).
* A twin of the whole circuit (prefix r, on its own supply) sees the same phases with pwr held
* high. int joining the pair and the inhibit switch's RC take time of their own, so the twin's
* ref_ns is what an ota that never sleeps reads by the same rule; twin_cm_mv and twin_vd_pct
* are what the sleep leaves in the common mode and in Vd when the window opens.
.include cells/bpi_core.spice
.param vid=10m
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vcm sq_cm 0 {vcm}
Vsq_p sq_p sq_cm {vid/2}
Vsq_n sq_n sq_cm {-vid/2}
Rsq_p sq_p inp 1k
Rsq_n sq_n inn 1k
Vdd_r rvdd 0 {vdd}
Iref_r rvdd riref 10u
Rsq_rp sq_p rinp 1k
Rsq_rn sq_n rinn 1k

* phases
Vph_pwr pwr 0 PWL(0 {vdd} 10n {vdd} 10.2n 0 70n 0 70.2n {vdd})
Vph_dump dump 0 PWL(0 {vdd} 50n {vdd} 50.2n 0)
Vph_int int 0 PWL(0 0 75n 0 75.2n {vdd})
Vph_inh inh 0 PWL(0 {vdd} 110n {vdd} 110.2n 0)
Vph_hsel hsel 0 0
Vph_cmp cmp 0 0
Vph_save save 0 0
Vph_clamp clamp 0 {vdd}
Vph_latch latch 0 0

xbias vdd 0 iref vcmref vdmp ib_ota ib_cmfb ib_cmp bias
xcore vdd 0 inp inn outp outm cinp cinm vcmref vdmp ib_ota ib_cmfb int hsel inh pwr cmp dump bpi_core
xcmp vdd 0 cinp cinm ib_cmp save clamp latch dec decb comparator

* the twin, on a supply of its own and awake throughout
xrbias rvdd 0 riref rvcmref rvdmp rib_ota rib_cmfb rib_cmp bias
xrcore rvdd 0 rinp rinn routp routm rcinp rcinm rvcmref rvdmp rib_ota rib_cmfb int hsel inh rvdd cmp dump bpi_core
xrcmp rvdd 0 rcinp rcinm rib_cmp save clamp latch rdec rdecb comparator
.control
save v(pwr) v(xcore.xbp.inh_g) v(outp) v(outm) v(vcmref) i(vdd) v(routp) v(routm) v(rvcmref)
tran 20p 115n
set wr_singlescale
set wr_vecnames
* raw waveforms; benches/measure.py (the post step) prints wake_ns and the rest
wrdata wake_meas.txt v(pwr) v(xcore.xbp.inh_g) v(outp) v(outm) v(vcmref) i(vdd) v(routp) v(routm) v(rvcmref)
.endc
.end
