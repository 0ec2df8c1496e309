* bpi_core: the bi-phase integrator core, transconductor + switched-capacitor network.
* This is the level that is drawn as one layout; every port is labelled there.
* cinp/cinm are ports so the comparator can be joined at the top and the
* redistribution nodes probed on the extracted core (design review R3).
.subckt bpi_core vdd vss inp inn outp outm cinp cinm vcmref vdmp ib ib_cmfb int hsel inh pwr cmp dump
xota vdd vss inp inn outp outm vcmref vdmp ib ib_cmfb pwr dump ota
xbp vdd vss outp outm cinp cinm vdmp int hsel inh cmp dump bpnet
.ends bpi_core
