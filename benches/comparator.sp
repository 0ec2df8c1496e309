* comparator block bench: seven bits (-10, +10, -10, -1, +1, +1, -1 mV), then an offset bisection
*
* Source: each input is a 1 pF capacitor (plain C: the redistributed pair seen from cinp or
* cinm) charged to vcmref +- vin/2 through a transmission gate while chg = 1 (5-140 ns of
* the bit), and connected to the comparator through the cmp transmission gate (150-180 ns),
* as bpnet does. vcmref = vdd/2 from the bias block's divider. Phases are the bit's phase
* table as inline PWL with 200 ps edges. ib: 5 uA from the bias block (fed 10 uA into iref).
* dec/decb load: the logic's input bridge (adc_bridge) and an estimated 2 fF of gate each.
*
* The deck writes the seven bits' waveforms and the bisection's steps; benches/measure.py
* (the post step) prints:
*   res_ok     1 when the decisions of bits 3-6 (+-1 mV, read at 180 ns) are 0 1 1 0: a
*              repeat and a change each way, so that a latch that keeps (or inverts) its
*              last decision fails. Meaningful without mismatch (the corners); in a mismatch
*              sample it is 0 whenever |offset| > ~1 mV.
*   gain       preamp differential gain: (vpre(bit5) - vpre(bit6)) / (vpin(bit5) - vpin(bit6))
*              at 169 ns (vpre = op - om, vpin = inp - inn); offsets cancel in the differences
*   att        comparator-pin differential over source differential (2 mV), same two bits
*   delay_ns   latch rising (vdd/2, 170 ns) to dec rising / decb falling through vdd/2 (the
*              later of the two) for the +10 mV decision of bit 1
*   kick_mv    largest excursion of v(inp, inn) from its 169.9 ns value during 170-180 ns
*              (bit 4)
*   idd_ua     comparator supply current (vdd pin) averaged over bits 1-6; ib's 5 uA comes
*              from the bias block and is not in it
*   vcm_in_v   vcmref at the comparator's input common mode (R5), 169 ns of bit 4
*   vos_mv     source differential vin at which the decision flips: bisection over
*              +-16 mV in 12 steps (7.8 uV), one mismatch sample (alterparam/reset keep it);
*              a flip outside +-16 mV gives no figure
*   vos_in_mv  vos_mv * att: the flip referred to the comparator's pins

* bits 0-2 at -10, +10, -10 mV (decisions that every mismatch sample makes; bit 1 gives the
* delay); bits 3-6 at -1, +1, +1, -1 mV (resolution: repeat and change
* both ways); bit 0 is then reused alone by the offset bisection
.param vin0=-10m vin1=10m vin2=-10m vin3=-1m vin4=1m vin5=1m vin6=-1m
.param csrc=1p
.csparam vdd_cs = {vdd}

* supplies: the comparator alone on vddc, so that its current is read there
vddc vddc 0 {vdd}
vddb vddb 0 {vdd}

* the bias block, fed the bench's 10 uA into iref: it sources 5 uA into ib and makes vcmref
* (its res_high_po divider). Its other outputs go into NMOS diodes like the OTA's own
* (10 uA into ib_ota, 5 uA into ib_cmfb). It is on vddb, so its current is not the comparator's.
iref vddb iref 10u
xbias vddb 0 iref vcmref vdmp ibo ibc ib bias
xdo ibo ibo 0 0 sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdc ibc ibc 0 0 sky130_fd_pr__nfet_01v8 W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* phases of the bit (ns): chg 5-140 (bench only), clamp 145-170, latch 145-150 and 170-185,
* cmp 150-180, save 155-180; 200 ps edges; 7 bits
.param e=0.2n
vchg chg 0 pwl(0 0 5n 0 {5n+e} {vdd} 140n {vdd} {140n+e} 0 205n 0 {205n+e} {vdd} 340n {vdd}
+ {340n+e} 0 405n 0 {405n+e} {vdd} 540n {vdd} {540n+e} 0 605n 0 {605n+e} {vdd} 740n {vdd}
+ {740n+e} 0 805n 0 {805n+e} {vdd} 940n {vdd} {940n+e} 0 1005n 0 {1005n+e} {vdd} 1140n {vdd}
+ {1140n+e} 0 1205n 0 {1205n+e} {vdd} 1340n {vdd} {1340n+e} 0)
vclamp clamp 0 pwl(0 0 145n 0 {145n+e} {vdd} 170n {vdd} {170n+e} 0 345n 0 {345n+e} {vdd}
+ 370n {vdd} {370n+e} 0 545n 0 {545n+e} {vdd} 570n {vdd} {570n+e} 0 745n 0 {745n+e} {vdd}
+ 770n {vdd} {770n+e} 0 945n 0 {945n+e} {vdd} 970n {vdd} {970n+e} 0 1145n 0 {1145n+e} {vdd}
+ 1170n {vdd} {1170n+e} 0 1345n 0 {1345n+e} {vdd} 1370n {vdd} {1370n+e} 0)
vlatch latch 0 pwl(0 0 145n 0 {145n+e} {vdd} 150n {vdd} {150n+e} 0 170n 0 {170n+e} {vdd}
+ 185n {vdd} {185n+e} 0 345n 0 {345n+e} {vdd} 350n {vdd} {350n+e} 0 370n 0 {370n+e} {vdd}
+ 385n {vdd} {385n+e} 0 545n 0 {545n+e} {vdd} 550n {vdd} {550n+e} 0 570n 0 {570n+e} {vdd}
+ 585n {vdd} {585n+e} 0 745n 0 {745n+e} {vdd} 750n {vdd} {750n+e} 0 770n 0 {770n+e} {vdd}
+ 785n {vdd} {785n+e} 0 945n 0 {945n+e} {vdd} 950n {vdd} {950n+e} 0 970n 0 {970n+e} {vdd}
+ 985n {vdd} {985n+e} 0 1145n 0 {1145n+e} {vdd} 1150n {vdd} {1150n+e} 0 1170n 0 {1170n+e} {vdd}
+ 1185n {vdd} {1185n+e} 0 1345n 0 {1345n+e} {vdd} 1350n {vdd} {1350n+e} 0 1370n 0
+ {1370n+e} {vdd} 1385n {vdd} {1385n+e} 0)
vcmp cmp 0 pwl(0 0 150n 0 {150n+e} {vdd} 180n {vdd} {180n+e} 0 350n 0 {350n+e} {vdd} 380n {vdd}
+ {380n+e} 0 550n 0 {550n+e} {vdd} 580n {vdd} {580n+e} 0 750n 0 {750n+e} {vdd} 780n {vdd}
+ {780n+e} 0 950n 0 {950n+e} {vdd} 980n {vdd} {980n+e} 0 1150n 0 {1150n+e} {vdd} 1180n {vdd}
+ {1180n+e} 0 1350n 0 {1350n+e} {vdd} 1380n {vdd} {1380n+e} 0)
vsave save 0 pwl(0 0 155n 0 {155n+e} {vdd} 180n {vdd} {180n+e} 0 355n 0 {355n+e} {vdd}
+ 380n {vdd} {380n+e} 0 555n 0 {555n+e} {vdd} 580n {vdd} {580n+e} 0 755n 0 {755n+e} {vdd}
+ 780n {vdd} {780n+e} 0 955n 0 {955n+e} {vdd} 980n {vdd} {980n+e} 0 1155n 0 {1155n+e} {vdd}
+ 1180n {vdd} {1180n+e} 0 1355n 0 {1355n+e} {vdd} 1380n {vdd} {1380n+e} 0)
* complements for the bench's own transmission gates
vchgb chgb 0 pwl(0 {vdd} 5n {vdd} {5n+e} 0 140n 0 {140n+e} {vdd} 205n {vdd} {205n+e} 0 340n 0
+ {340n+e} {vdd} 405n {vdd} {405n+e} 0 540n 0 {540n+e} {vdd} 605n {vdd} {605n+e} 0 740n 0
+ {740n+e} {vdd} 805n {vdd} {805n+e} 0 940n 0 {940n+e} {vdd} 1005n {vdd} {1005n+e} 0 1140n 0
+ {1140n+e} {vdd} 1205n {vdd} {1205n+e} 0 1340n 0 {1340n+e} {vdd})
vcmpb cmpb 0 pwl(0 {vdd} 150n {vdd} {150n+e} 0 180n 0 {180n+e} {vdd} 350n {vdd} {350n+e} 0
+ 380n 0 {380n+e} {vdd} 550n {vdd} {550n+e} 0 580n 0 {580n+e} {vdd} 750n {vdd} {750n+e} 0
+ 780n 0 {780n+e} {vdd} 950n {vdd} {950n+e} 0 980n 0 {980n+e} {vdd} 1150n {vdd} {1150n+e} 0
+ 1180n 0 {1180n+e} {vdd} 1350n {vdd} {1350n+e} 0 1380n 0 {1380n+e} {vdd})

* source levels vcmref +- vin/2 (vcmref from the bias block's divider, as in the core), stepped
* at 190 ns of each bit (while chg is off)
vsp sp vcmref pwl(0 {+vin0/2} 190n {+vin0/2} {190n+e} {+vin1/2} 390n {+vin1/2}
+ {390n+e} {+vin2/2} 590n {+vin2/2} {590n+e} {+vin3/2} 790n {+vin3/2}
+ {790n+e} {+vin4/2} 990n {+vin4/2} {990n+e} {+vin5/2} 1190n {+vin5/2}
+ {1190n+e} {+vin6/2})
vsm sm vcmref pwl(0 {-vin0/2} 190n {-vin0/2} {190n+e} {-vin1/2} 390n {-vin1/2}
+ {390n+e} {-vin2/2} 590n {-vin2/2} {590n+e} {-vin3/2} 790n {-vin3/2}
+ {790n+e} {-vin4/2} 990n {-vin4/2} {990n+e} {-vin5/2} 1190n {-vin5/2}
+ {1190n+e} {-vin6/2})

* charge gates and source capacitors
xchp sp chg chgb cp vddb tgate
xchm sm chg chgb cm vddb tgate
ccp cp 0 {csrc}
ccm cm 0 {csrc}
* cmp gates (as in bpnet)
xcmpp cp cmp cmpb inp vddb tgate
xcmpm cm cmp cmpb inn vddb tgate

* lvt transmission gate: at 1.62 V and -40 C a standard-threshold gate barely conducts at the
* 0.81 V common mode
.subckt tgate a g gb b vdd
xn a g b 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp a gb b vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends tgate

xdut vddc 0 inp inn ib save clamp latch dec decb comparator

* the logic's input bridge, and its input gates (estimate)
abr [dec decb] [decd decbd] bridge
.model bridge adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p)
cld dec 0 2f
cldb decb 0 2f

.control
set noaskquit
save v(inp) v(inn) v(dec) v(decb) v(latch) v(vcmref) v(xdut.op) v(xdut.om) i(vddc)
tran 0.05n 1400n 0 0.1n
set wr_singlescale
set wr_vecnames
* the seven bits' waveforms for benches/measure.py (the post step)
wrdata comparator_meas.txt v(inp) v(inn) v(dec) v(decb) v(latch) v(vcmref) v(xdut.op)
+ v(xdut.om) i(vddc)
destroy all

* offset: bisection on vin0 (bit 0 alone, decision read at 180 ns); the loop's vectors
* live in the const plot, which every simulation's plot can see. Each step is printed as
* "cmp_step vin dec"; the post step takes the flip from them.
setplot const
let vh = vdd_cs / 2
let lo = -16m
let hi = 16m
let k = 0
while k < 12
  let mid = (lo + hi) / 2
  alterparam vin0 = $&mid
  reset
  save v(dec)
  tran 0.05n 181n 0 0.1n
  meas tran db find v(dec) at=180n
  set db_s = "$&db"
  destroy all
  setplot const
  echo "cmp_step $&mid $db_s"
  if $db_s gt vh
    let hi = mid
  else
    let lo = mid
  end
  let k = k + 1
end
.endc
.end
