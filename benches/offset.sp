offset: decision offset of the whole circuit, one mismatch sample a run
* The integrator core as the configuration gives it (schematic, or extracted once drawn),
* bias and comparator; phases of one bit from the stimulus generator; the search and the
* figure (vos_mv = flip - zero-input reading, in mV of V0d) are in offset_run.inc.
.include cells/bpi_core.spice
.include cells/sawgrass.spice
xdut vdd 0 iref inp inn int0 int1 inh cmp dump save clamp latch dec decb sawgrass
.include $ROOT/build/stim/bit.inc
.include $ROOT/build/stim/offset_sq.inc
.include benches/offset_run.inc
.end
