* sawgrass: the top of the IP. Bias, bi-phase integrator core and comparator.
* The phases come from the phase generator (rtl/phasegen.sv); dec goes back to it.
.subckt sawgrass vdd vss iref inp inn int hsel inh pwr cmp dump save clamp latch dec decb
xbias vdd vss iref vcmref vdmp ib_ota ib_cmfb ib_cmp bias
xcore vdd vss inp inn outp outm cinp cinm vcmref vdmp ib_ota ib_cmfb int hsel inh pwr cmp dump bpi_core
xcmp vdd vss cinp cinm ib_cmp save clamp latch dec decb comparator
.ends sawgrass
