offset_sch: decision offset with the integrator core kept as its schematic
* As offset.sp, but ota and bpnet are instantiated directly here (core_sch), so the core
* stays schematic after bpi_core is drawn. The instance names are offset.sp's, so the probes
* of offset_run.inc are the same.
.include cells/ota.spice
.include cells/bpnet.spice
.subckt core_sch vdd vss inp inn outp outm cinp cinm vcmref vdmp ib ib_cmfb int hsel inh pwr cmp dump
xota vdd vss inp inn outp outm vcmref vdmp ib ib_cmfb pwr dump ota
xbp vdd vss outp outm cinp cinm vdmp int hsel inh cmp dump bpnet
.ends core_sch
xbias vdd 0 iref vcmref vdmp ib_ota ib_cmfb ib_cmp bias
xcore vdd 0 inp inn outp outm cinp cinm vcmref vdmp ib_ota ib_cmfb int hsel inh pwr cmp dump core_sch
xcmp vdd 0 cinp cinm ib_cmp save clamp latch dec decb comparator
.include $ROOT/build/stim/offset_bits.inc
.include $ROOT/build/stim/offset_search_sq.inc
.include benches/offset_run.inc
.end
