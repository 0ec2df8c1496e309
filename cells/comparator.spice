* comparator: resistively loaded preamplifier, input isolation switches, precharged
* regenerative latch with a clamp, and a static hold stage. dec = 1 when V(inp) > V(inn).
*
* Phases (full-swing logic, active high; complements made here):
*   save  = 1 (155-180 ns): preamp gates on inp/inn. save = 0: gates shorted together, held
*           at vcmi (vdd/2 from an internal res_high_po divider) and isolated from inp/inn.
*   clamp = 1 (145-170 ns): latch outputs la/lb shorted.
*   latch = 1 and clamp = 0 (170-185 ns): en0 = 1, the latch evaluates and regenerates.
*           At every other time, the 145-150 ns latch pulse included (clamp = 1 there), the
*           latch is held in reset: la, lb, xa, xb precharged to vdd, la/lb clamped.
*   en = en0 delayed ~1.5 ns: opens the hold stage, a static NAND SR latch that holds
*           dec/decb from the decision (~172 ns) until clamp rises in the next bit (145 ns),
*           which clears it to dec = 0 (a defined state in reset and before each decision).
*           The logic captures dec at 180 ns.
* Bias: ib takes the bias block's 5 uA into the diode XMB0; the preamp tail mirrors it x4
* and is switched on only while clamp, save or latch is high (145-185 ns, and in reset).
*
* Sizes from the project's gm/ID tables (build/gmid/, W=5, |VDS|=0.6 V) and, for ff -40C,
* a sweep of the same devices at that corner. Preamp, 10 uA a side at a 0.81 V input
* common mode (vdd/2 at 1.62 V), pair at 0.5 uA/um, L=2 (nfet_01v8_lvt tables):
*   gm/ID = 20.0, VGS = 0.58 (ss -40C); 17.3, 0.52 (tt 27C); 14.5, 0.49 (ss 125C); ~20 (ff -40C).
*   Tail node ~0.20 V at ss_cold, so the tail mirror keeps ~0.07 V over its VDSAT.
*   Load R = 70 kohm at tt; drop 0.66 V (tt), 0.69 V (ss_cold: outputs at 0.93 V, pair VDS
*   0.7 V). Gain gm R (with the pair's ro): 10.7 tt, 11.1 ss_cold, 10.1 ss_hot, 10.7 ff_cold,
*   as measured by benches/comparator.sp.
* Offset (architecture section 4, R11): pair 40 um2 each and loads 101 um2 each (both
*   >= 40 um2), gain >= 10 so that the latch's offset is divided down; every device whose
*   mismatch matters is its own instance. Offset at the pins: sigma 1.38 mV, mean -0.05 mV
*   (30 samples, tt, benches/comparator.sp). The pair's gate area sets the input
*   capacitance, ~0.28 pF a side (a 1 pF source keeps 78% of its differential).
* Current at tt: preamp 20 uA for 40 ns of the 200 ns bit (4 uA) + vcmi divider 3.3 uA +
* switching ~2 uA = 9.2 uA (<= 50).

.subckt comparator vdd vss inp inn ib save clamp latch dec decb

* ---- phase complements and latch enables (minimum logic: nfet W=0.42, pfet W=0.84) ----
XIS1 saveb save vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIS2 saveb save vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIC1 clampb clamp vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIC2 clampb clamp vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* en0 = latch AND NOT clamp (170-185 ns): evaluates the latch; precharge while en0 = 0
XN01 n0 latch vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN02 n0 clampb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN03 n0 latch n0m vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN04 n0m clampb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* en0 drives the tail switch (W=6) and four precharge gates (W=2): 4.8x inverter
XI01 en0 n0 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI02 en0 n0 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* en: en0 delayed by two slow inverters (L=1, ~1.5 ns at tt), so that the hold stage opens
* only once la/lb have separated; any kick it gives them then cannot turn the decision
* (opened at once, its state-dependent kick biased the latch by mV toward one side).
XDL11 enbd en0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDL12 enbd en0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDL21 en enbd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDL22 en enbd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* preamp_on = clamp OR save OR latch (145-185 ns, and in reset): the tail runs only around
* the comparison. save is in the OR so that clamp falling and latch rising at 170 ns leave
* no gap. Only the turn-on edge is timed (the parallel NMOS), so the series PMOS stay minimum.
XP01 idle1 clamp vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP02 idle2 save idle1 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP03 idle latch idle2 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP04 idle clamp vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP05 idle save vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP06 idle latch vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP07 preamp_on idle vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP08 preamp_on idle vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- bias: 5 uA diode, x4 tail ----
* nfet_01v8 gm/ID=14 at L=1 (tt 27C table, 1.9 uA/um; ~15.5 ss -40C): W=2.5 for 5 uA;
* VDSAT ~0.13 V keeps the tail saturated at its ~0.20 V drain (ss -40C). L=1 rather than 2:
* the tail's drain swings at each turn-on and kicks ib through its gate-drain capacitance,
* and ib must recover within the 10 ns before save; a quarter of the gate area recovers
* in about 1 ns (fT 0.8 against 0.23 GHz). The shorter L gives 2-4% less tail current.
XMB0 ib ib vss vss sky130_fd_pr__nfet_01v8 W=2.5 L=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* tail: 4 units of the diode = 20 uA (mirror ratio only sets the gain, so m copies are fine)
XMT0 tail_mirror ib vss vss sky130_fd_pr__nfet_01v8 W=2.5 L=1 nf=1 m=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
* tail switch in the drain, so that the mirror's gate stays on the diode while it is off;
* W=4 drops ~5 mV at 20 uA (ss -40C), inside the tail's ~0.07 V over VDSAT
XMT1 tail preamp_on tail_mirror vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- preamplifier ----
* pair: nfet_01v8_lvt gm/ID=20 at L=2 (ss -40C table, 0.5 uA/um; 17.3 tt 27C): W=20 for
* 10 uA; W*L = 40 um2 each for offset (R11). Two instances (separate mismatch draws).
XM1 om ga tail vss sky130_fd_pr__nfet_01v8_lvt W=20 L=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XM2 op gb tail vss sky130_fd_pr__nfet_01v8_lvt W=20 L=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
* loads: 70 kohm = 409 (head) + 471.7*(L+0.247) at W=0.69; area 101 um2 each (>= 40, R11);
* 9.7 uA * 70k = 0.68 V drop keeps the pair's VDS >= 0.7 V and the latch input gates
* >= 0.93 V at ss_cold (70 rather than 68 kohm: the L=1 tail gives 2-4% less current)
XR1 vdd om vss sky130_fd_pr__res_high_po W=0.69 L=147
XR2 vdd op vss sky130_fd_pr__res_high_po W=0.69 L=147
Cw1 om vss 5f ; estimate: wire load, removed when drawn
Cw2 op vss 5f ; estimate: wire load, removed when drawn

* ---- input isolation switches (lvt TGs: at vdd=1.62 the 0.81 V common mode leaves only
* ~0.8 V of gate drive; lvt pair on at ss -40C). Small to keep injection and load small. ----
XSA1 inp save ga vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSA2 inp saveb ga vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSB1 inn save gb vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSB2 inn saveb gb vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* save = 0: gates shorted to each other and to vcmi
XSS1 ga saveb gb vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSS2 ga save gb vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC1 ga saveb vcmi vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSC2 ga save vcmi vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSD1 gb saveb vcmi vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSD2 gb save vcmi vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vcmi = vdd/2: 2 x 269 kohm (W=0.35, L=270: 325*270.2/0.326 + head), 3.3 uA at 1.8 V
XRD1 vdd vcmi vss sky130_fd_pr__res_high_po W=0.35 L=270
XRD2 vcmi vss vss sky130_fd_pr__res_high_po W=0.35 L=270
* decoupling, split to vss and vdd as vcmref's: ~0.8 pF each (lvt, inverted at 0.81 V at
* ss -40C). When the tail turns on at 145 ns, the pair's channel charge is drawn from ga/gb
* and so from vcmi: 0.14 pF let vcmi fall by 190 mV (ss -40C), which left the tail in
* triode until save; 1.6 pF holds the fall to ~40 mV and the tail saturated from ~150 ns.
XCDN vss vcmi vss vss sky130_fd_pr__nfet_01v8_lvt W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCDP vdd vcmi vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Cw3 ga vss 3f ; estimate: wire load, removed when drawn
Cw4 gb vss 3f ; estimate: wire load, removed when drawn

* ---- regenerative latch: precharged StrongARM-type stack, all lvt ----
* While en0 = 0 (also through the 145-150 ns latch pulse, where clamp = 1) la, lb, xa, xb are
* precharged to vdd and la/lb are shorted by the clamp; at 170 ns en0 rises: the input pair
* discharges xa/xb by its differential current, then the cross-coupled pairs regenerate.
* No static current once decided. Reset to the switching point (la = lb at the latch's trip
* level) does not work here: at ss_cold, 1.62 V, that level (~0.62 V) sits below the stacked
* NMOS thresholds and the latch did not regenerate in 10 ns.
* Sign: inp > inn -> op high -> XL1 discharges xa, then la -> la low -> dec high.
* input pair: gates at the preamp outputs (0.93 V at ss_cold to 1.42 V at ff_cold), lvt
* (VGS - Vth >= 0.35 V at ss_cold); W*L = 6 um2 each so that its mismatch (5.5 mV um/sqrt(WL)
* per device), divided by the preamp gain (>= 10), is ~0.3 mV at the input
XL1 xa op lt vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XL2 xb om lt vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* cross-coupled NMOS and PMOS (lvt: a 1.62 V supply at -40C holds the two-high cross-coupled
* stack over the input pair); 1.2-1.4 um2 each: they act after the input pair has integrated
XL3 la lb xa vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL4 lb la xb vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL5 la lb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL6 lb la vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail switch (en0 = 1) and precharge switches (en0 = 0)
XL7 lt en0 vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XL8 la en0 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL9 lb en0 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL10 xa en0 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL11 xb en0 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* clamp TG: la to lb while clamp = 1
XL12 la clamp lb vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL13 la clampb lb vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw5 la vss 3f ; estimate: wire load, removed when drawn
Cw6 lb vss 3f ; estimate: wire load, removed when drawn

* ---- sense buffers: la/lb to ba/bb (equal loads on la and lb, whatever the stored state) ----
XBA1 ba la vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBA2 ba la vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBB1 bb lb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBB2 bb lb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- hold stage: gated set/reset into a NAND SR latch ----
* sn = NAND(ba, en), rn = NAND(bb, en): both high (hold) while en = 0; while en = 1 the
* side whose latch output went low sets or resets the SR latch. dec = 1 when la went low
* (inp > inn). Minimum logic sizes, series NMOS doubled.
XGS1 sn ba vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGS2 sn en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGS3 sn ba gs vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGS4 gs en vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGR1 rn bb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGR2 rn en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGR3 rn bb gr vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGR4 gr en vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* SR latch: dec = NAND(sn, decb), decb = NAND(rn, dec, clampb). clamp = 1 (145-170 ns, and
* in reset) clears it to dec = 0, so that it starts defined and every decision starts from
* the same state; it is set or left clear at ~172 ns and read at 180 ns.
XSR1 dec sn vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSR2 dec decb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSR3 dec sn sr1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSR4 sr1 decb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* three-input NAND, series NMOS tripled
XRS1 decb rn vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRS2 decb dec vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRS3 decb clampb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRS4 decb rn sr2 vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XRS5 sr2 dec sr3 vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XRS6 sr3 clampb vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

.ends comparator
