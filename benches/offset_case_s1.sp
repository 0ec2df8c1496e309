offset_case_s1: the offset search sees an asymmetry between the windows
* Second review, case 1, on the nominal circuit: window 1 is made 3 ns longer than window 0
* (int opens at 143 ns of the bit) and a common DC input over both windows (vcom = 5.3 mV,
* about 120 mV of V0d in 30 ns at tt, standing for an integrated transconductor offset) is
* added. With no signal V0d - V1d is then about -12 mV, so the signal in window 0 must add
* about 12 mV before the decision flips: vos_mv must read that, not the V0d - V1d at the flip
* (about 0 here), which would hide any asymmetry between the windows.
.include cells/bpi_core.spice
xbias vdd 0 iref vcmref vdmp ib_ota ib_cmfb ib_cmp bias
xcore vdd 0 inp inn outp outm cinp cinm vcmref vdmp ib_ota ib_cmfb int hsel inh pwr cmp dump bpi_core
xcmp vdd 0 cinp cinm ib_cmp save clamp latch dec decb comparator
.param vcom=5.3m
.include $ROOT/build/stim/offset_bits_case_s1.inc
.include $ROOT/build/stim/offset_search_case_s1_sq.inc
.include benches/offset_run.inc
.end
