loop: the transconductor's common-mode loop in reset and over two bits, one mismatch sample a run
* bias, bpi_core and comparator as in the decode bench, the comparator held idle (save and latch
* low, clamp high). The run starts in reset (pwr, inh and dump high), so the operating point is
* the loop's settled state there. Bits of the phase table follow from 80 ns, with the decode's
* first symbols as 50 mV pulses through the squarer's 1 kohm a side, and the run ends as the
* last window closes (build/stim/loop.inc).
* The deck writes its waveforms; benches/measure.py (the post step) prints cm_reset_mv (output
* common mode minus vcmref over the last 10 ns of reset), cm_run_mv (the same from 5 to 25 ns
* after each window opens, the largest in magnitude), vcmref_walk_mv (vcmref at each window's
* opening against its value at the end of reset, the largest in magnitude) and ni_margin_v (the
* integrator node's smallest distance from either rail over the run).
.include cells/bpi_core.spice
.include $ROOT/build/stim/loop.inc
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vcm sq_cm 0 {vcm}
Rsq_p sq_p inp 1k
Rsq_n sq_n inn 1k
xbias vdd 0 iref vcmref vdmp ib_ota ib_cmfb ib_cmp bias
xcore vdd 0 inp inn outp outm cinp cinm vcmref vdmp ib_ota ib_cmfb int hsel inh pwr cmp dump bpi_core
xcmp vdd 0 cinp cinm ib_cmp save clamp latch dec decb comparator
* trtol=1 and steps up to 2 ns. At the default trtol of 7 the common mode in the windows moved by
* up to 3 mV and vcmref_walk by 1 mV with the largest step (50 ps to 2 ns, tt). At 1, 2 ns and
* 0.5 ns steps agree within 0.1 mV, and both within 0.4 mV of a 50 ps run.
.option trtol=1
.control
save v(outp) v(outm) v(vcmref) v(xcore.xota.xl.ni) v(xcore.xbp.inh_g)
tran 0.2n $&loop_end 0 2n
set wr_singlescale
set wr_vecnames
wrdata loop_meas.txt v(outp) v(outm) v(vcmref) v(xcore.xota.xl.ni) v(xcore.xbp.inh_g)
.endc
.end
