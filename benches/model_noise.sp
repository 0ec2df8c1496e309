model_noise: noise of the integrator core and the comparator for the model's estimate
* Run by benches/model_bench.py, which puts the corner's header and netlist in front of it.
* Phases are DC levels. Three .noise runs, all with the KLU solver off (it breaks .noise):
*   1. window open (int0 on, inh off): the core's input-referred density at C0, V/rtHz
*   2. inhibit on (int0 and inh on): the pair's differential noise, integrated, as sampled
*      when inh opens at the window's start (the switches' kT/C)
*   3. a second comparator, with its own bias, during save: preamp output noise integrated
*      and its low-frequency gain, for the input-referred variance
* The squarer's 1 kohm stay in front of the core, so their noise is part of the input
* density, as it is of the transistor runs.
* The kit's poly resistors make noise here: a res_high_po alone (W=0.35 L=58, 58.7 kohm)
* reads 31.19 nV/rtHz at 27 C in .noise, its full sqrt(4kTR).
.option sparse
.param p_inh=0
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vcm sq_cm 0 {vcm}

* DIFFERENTIAL INPUT
Vin vin 0 dc 0 ac 1
Ep sq_p sq_cm vin 0 0.5
En sq_n sq_cm vin 0 -0.5
Rsq_p sq_p inp 1k
Rsq_n sq_n inn 1k

* CORE, WITH ITS COMPARATOR AS LOAD
xbias vdd 0 iref vcmref vdmp ib_ota ib_cmfb ib_cmp bias
xcore vdd 0 inp inn outp outm cinp cinm vcmref vdmp ib_ota ib_cmfb int hsel inh pwr cmp dump bpi_core
xcmp vdd 0 cinp cinm ib_cmp save clamp latch dec decb comparator
Vint int 0 {vdd}
Vhsel hsel 0 0
Vpwr pwr 0 {vdd}
Vinh inh 0 {p_inh*vdd}
Vcmp cmp 0 0
Vdump dump 0 0
Vsave save 0 0
Vclamp clamp 0 {vdd}
Vlatch latch 0 0
* cinp/cinm are held by the dump switches in the circuit; here a 1 Gohm keeps them defined
Rcinp cinp vcmref 1G
Rcinm cinm vcmref 1G

* SECOND COMPARATOR DURING SAVE
Iref2 vdd iref2 10u
xbias2 vdd 0 iref2 vcmref2 vdmp2 ib_ota2 ib_cmfb2 ib_cmp2 bias
Rload_ota2 ib_ota2 0 10k
Rload_cmfb2 ib_cmfb2 0 10k
Vin2 vin2 0 dc 0 ac 1
Ecp cmpp vcmref2 vin2 0 0.5
Ecn cmpn vcmref2 vin2 0 -0.5
xcmp2 vdd 0 cmpp cmpn ib_cmp2 save2 clamp2 latch2 dec2 decb2 comparator
Vsave2 save2 0 {vdd}
Vclamp2 clamp2 0 {vdd}
Vlatch2 latch2 0 0

.control
set wr_singlescale
set wr_vecnames
op
print v(xcore.xbp.c0p)-v(xcore.xbp.c0m) v(xcmp2.op)-v(xcmp2.om)
echo "noise_op_c0d $&v(xcore.xbp.c0p) $&v(xcore.xbp.c0m)"

* window open: input-referred density
noise v(xcore.xbp.c0p, xcore.xbp.c0m) Vin dec 20 1k 10G
setplot noise1
wrdata noise_core.txt inoise_spectrum onoise_spectrum

* inhibit on: integrated differential noise of the pair
alterparam p_inh=1
reset
noise v(xcore.xbp.c0p, xcore.xbp.c0m) Vin dec 20 1k 100G
setplot noise4
echo "noise_inh_total $&onoise_total"

* comparator during save
ac dec 20 1k 10G
let cmp_gain = mag(v(xcmp2.op) - v(xcmp2.om))
let cmp_gain_dc = cmp_gain[0]
echo "noise_cmp_gain $&cmp_gain_dc"
noise v(xcmp2.op, xcmp2.om) Vin2 dec 20 1k 100G
setplot noise6
echo "noise_cmp_total $&onoise_total"
.endc
.end
