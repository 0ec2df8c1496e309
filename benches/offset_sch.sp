offset_sch: decision offset with the integrator core kept as its schematic
* As offset.sp, but ota and bpnet are instantiated directly here (core_sch, sawgrass_sch),
* so the core stays schematic after bpi_core is drawn. Instance names match sawgrass.spice,
* so the probes of offset_run.inc are the same.
.subckt core_sch vdd vss inp inn outp outm cinp cinm vcmref ib ib_cmfb int0 int1 inh cmp dump
xota vdd vss inp inn outp outm vcmref ib ib_cmfb ota
xbp vdd vss outp outm cinp cinm vcmref int0 int1 inh cmp dump bpnet
.ends core_sch
.subckt sawgrass_sch vdd vss iref inp inn int0 int1 inh cmp dump save clamp latch dec decb
xbias vdd vss iref vcmref ib_ota ib_cmfb ib_cmp bias
xcore vdd vss inp inn outp outm cinp cinm vcmref ib_ota ib_cmfb int0 int1 inh cmp dump core_sch
xcmp vdd vss cinp cinm ib_cmp save clamp latch dec decb comparator
.ends sawgrass_sch
xdut vdd 0 iref inp inn int0 int1 inh cmp dump save clamp latch dec decb sawgrass_sch
.include $ROOT/build/stim/bit.inc
.include $ROOT/build/stim/offset_sq.inc
.include benches/offset_run.inc
.end
