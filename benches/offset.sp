offset: decision offset of the whole circuit, one mismatch sample a run
* The integrator core as the configuration gives it (schematic, or extracted once drawn),
* bias and comparator; phases of one bit from the stimulus generator; the search and the
* figure (vos_mv = flip - zero-input reading, in mV of V0d) are in offset_run.inc.
.include cells/bpi_core.spice
xbias vdd 0 iref vcmref vdmp ib_ota ib_cmfb ib_cmp bias
xcore vdd 0 inp inn outp outm cinp cinm vcmref vdmp ib_ota ib_cmfb int hsel inh pwr cmp dump bpi_core
xcmp vdd 0 cinp cinm ib_cmp save clamp latch dec decb comparator
.include $ROOT/build/stim/offset_bits.inc
.include $ROOT/build/stim/offset_search_sq.inc
.include benches/offset_run.inc
.end
