switches: on-resistance of bpnet's unit switch at mid-rail and the two windows' lengths
* bpnet alone, fed by bench phases of one bit (build/stim/bit.inc, 200 ps edges), with outp
* and outm held 10 mV apart about vdd/2. First the operating point at the bit's start, where
* only inh joins the outputs: the unit transmission gate's resistance at mid-rail, its worst
* level (ron_kohm). Then one bit: each
* window runs from inh's NMOS gate falling to int0's (int1's) NMOS gate falling, both through
* vdd/2 (window0_ns, window1_ns), which is what sets the equality of the two half-frames.
.csparam vdd_cs = {vdd}
Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
Vop outp mid 5m
Vom mid outm 5m
Vref vdmp_s 0 {vdd/2}
Rref vdmp_s vdmp 30k
.include $ROOT/build/stim/bit.inc
xbp vdd 0 outp outm cinp cinm vdmp int hsel inh cmp dump bpnet
Ccinp cinp 0 0.28p
Ccinm cinm 0 0.28p
.control
* at t = 0 the bit's phases are at their reset levels: inh, dump and pwr on, int/hsel/cmp off,
* so only the inhibit switch joins outp and outm
op
let ron_kohm = 10e-3 / abs(i(vop)) / 1e3
echo "ron_kohm = $&ron_kohm"
save v(xbp.inh_g) v(xbp.int0_g) v(xbp.int1_g)
tran 20p 230n
let half = vdd_cs / 2
meas tran t_open0 when v(xbp.inh_g)=half fall=1
meas tran t_close0 when v(xbp.int0_g)=half fall=1
meas tran t_open1 when v(xbp.inh_g)=half fall=2
meas tran t_close1 when v(xbp.int1_g)=half fall=1
let window0_ns = (t_close0 - t_open0) * 1e9
let window1_ns = (t_close1 - t_open1) * 1e9
echo "window0_ns = $&window0_ns"
echo "window1_ns = $&window1_ns"
.endc
.end
