bias: the bias block's currents and vcmref with every block it feeds
* bias loaded by the transconductor (ib_ota, ib_cmfb) and the comparator (ib_cmp), with the
* phases at their reset levels (inh, dump and clamp on). A 0 V source in each current line
* reads it. Figures: ib_ota_ua, ib_cmfb_ua, ib_cmp_ua (designed 10, 5, 5 uA) and
* vcmref_err_mv (vcmref minus vdd/2), from the operating point.
.include cells/bpi_core.spice
.csparam vdd_cs = {vdd}
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vcm sq_cm 0 {vcm}
Rsq_p sq_cm inp 1k
Rsq_n sq_cm inn 1k
Vph_int int 0 0
Vph_hsel hsel 0 0
Vph_pwr pwr 0 {vdd}
Vph_inh inh 0 {vdd}
Vph_cmp cmp 0 0
Vph_dump dump 0 {vdd}
Vph_save save 0 0
Vph_clamp clamp 0 {vdd}
Vph_latch latch 0 0
xbias vdd 0 iref vcmref vdmp ib_ota_b ib_cmfb_b ib_cmp_b bias
Vr_ota ib_ota_b ib_ota 0
Vr_cmfb ib_cmfb_b ib_cmfb 0
Vr_cmp ib_cmp_b ib_cmp 0
xcore vdd 0 inp inn outp outm cinp cinm vcmref vdmp ib_ota ib_cmfb int hsel inh pwr cmp dump bpi_core
xcmp vdd 0 cinp cinm ib_cmp save clamp latch dec decb comparator
.control
op
let ib_ota_ua = i(vr_ota) * 1e6
let ib_cmfb_ua = i(vr_cmfb) * 1e6
let ib_cmp_ua = i(vr_cmp) * 1e6
let vcmref_err_mv = (v(vcmref) - vdd_cs / 2) * 1e3
echo "ib_ota_ua = $&ib_ota_ua"
echo "ib_cmfb_ua = $&ib_cmfb_ua"
echo "ib_cmp_ua = $&ib_cmp_ua"
echo "vcmref_err_mv = $&vcmref_err_mv"
.endc
.end
