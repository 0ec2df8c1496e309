# Common-mode loop of the transconductor

## What was wrong

The first CMFB held the output common mode 108 mV under vcmref at ss_cold and 77 mV over it
at ff_cold, and 116 to 128 mV over it at the hot and high-supply crossings. The loop was
proportional only. Two degenerated differential-difference sense pairs steer 5 uA into the
diode cms, and a share of the folding sources (6 units, 30 uA a side) mirrors it, about
46 uS from output CM to share current. Every error in the other currents of the fold node
then showed up as CM error = imbalance / 46 uS. The imbalance comes from mirror ratios that
move with Vds over the corners: the fixed folding sources (+4% to +7% hot), the split tails
(+2%) and the CMFB sense tails (-8% at ss_cold), 4 to 7 uA at the extremes.

More proportional gain does not help. With only Cp on the outputs (inh on) the loop crosses
over at gm_loop / (2 pi Cp), 22 MHz at 46 uS with 77 deg. A share of 300 uS brought the
error under 30 mV but the margin down to 25 deg, since the cms node then sits under the
crossover.

## The loop as built

The proportional path is kept as it was, and an integral path beside it makes the loop a
PI controller. The integrator compares the vcmref-side sense current (cms) with a replica of
what that current is when both pairs are balanced (cmz). Its output ni steers a bounded slow
share out of the fold nodes. At rest the pairs are balanced, so the CM error is their own
offset, whatever the tails, mirrors and folding sources do.

| group | devices | what it does |
|---|---|---|
| sense pairs | XSA1/XSA2, XSB1/XSB2 (nfet_01v8_lvt W=10 L=0.5), XRCA/XRCB 200 kohm | unchanged; gates senp and senm |
| sense tails | XTA1, XTA2, XTB1, XTB2 (nfet_01v8 W=8 L=2), 2.5 uA each | wider, Vdsat 0.06 V at ss_cold |
| ib_cmfb diode | XNC, XNP (W=16 L=2 nf=2) | scaled with the tails, still 5 uA into pbc |
| sense diodes | XPY/XPYC (cms), XPX/XPXC (cmx) | unchanged |
| proportional share | XPS1/XPS2, 6 units on cms, 30 uA a side | unchanged |
| fixed folding | XP1/XP2, 32 units (160 uA), was 30 | 10 uA a side for the steering pair to take back |
| sense replica | XSZ (W=20, gate vcmref), XTZ (2 tail units), XPZ/XPZC | 5 uA into cmz, the cms current of two balanced pairs |
| copies | XPI1 (cmz), XPI2 (cms), pfet_01v8_lvt W=6.5 L=2, cascodes XPI1C/XPI2C on pbc | about 2 uA each |
| mirror | XND/XNI (nfet_01v8 W=4 L=4), cascodes XNDC/XNIC on ib | cms copy into ni, both drains held at 0.35 V |
| integrator | XCIP (ni to vdd), XCIN (ni to vss), one 250 fF MIM unit each | ni comes up at vdd/2 with the supply |
| steering pair | XLP, XLM (W=10 each, drains fp, fm, gate ni), XLR (W=20, gate ib), XRL about 9.5 kohm, tails XTL1/XTL2 3 units each (30 uA) | slow share 0 to 30 uA a side, 10 uA nominal |

The integrator reads cms alone, the same node the proportional share reads. At full swing
at ss_cold the low output pulls its pair's source to about 20 mV and that pair's tail
leaves saturation. Both paths then lose the same gain, so the integral corner stays under
the crossover. An integrator that read cmx against cms gained relative to the share there,
and its margin at full swing fell to 47 deg at ss_cold (`python3 pm.py v4.spice ss_cold` in
build/scratch/cmfb, an earlier version with copies of cmx and cms).

XLR compares ni with ib rather than with vcmref. A step of vcmref then reaches the loop
only through the sense pairs, and ib, an NMOS Vgs plus 0.26 V, tracks the steering pair's
own Vgs, so ni sits where the pair's tails stay in saturation.

The supply current of the transconductor rises from 377 to 447 uA at tt: 20 uA of fixed
folding current, 40 uA through XLR, 5 uA in the replica and 4 uA in the copies.

## Figures

All figures are on the schematic netlist (cells/ota.spice). The signoff commands run from
the project root. Scratch decks live in build/scratch/cmfb/ (dc.py: operating point, pm.py:
benches/cmfb.sp under the scratch corner headers, st.py: the start-up deck, cs.py:
benches/cm_step.sp).

### Rows at the four corners

| corner | CM error, mV | pm inh, deg | pm int0, deg | pm full, deg | start-up, ns | gm_eff, uS | ramp, % | pulse, % | cm_step settle, ns / overshoot, % |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.86 | 78.4 | 75.2 | 68.7 | 528 | 379.1 | 1.05 | 4.72 | 20 / 13.4 |
| ss_cold | -0.04 | 84.1 | 78.3 | 75.6 | 744 | 351.1 | 2.03 | 4.37 | 100 / 29.2 |
| ss_hot | -1.00 | 84.1 | 76.0 | 69.3 | 698 | 281.6 | 1.42 | 3.26 | 24 / 12.8 |
| ff_cold | 3.34 | 76.0 | 74.3 | 72.8 | 398 | 496.4 | 1.00 | 6.61 | 47 / 14.1 |

Runs: `signoff sim signoff/sawgrass.toml BENCH --corner CORNER` for BENCH in gm (CM error
and gm_eff), cmfb, startup, ramp, pulse and cm_step. Decode at tt (`signoff sim
signoff/sawgrass.toml decode --corner tt`) reads 16/16 at 0.943 mW (was 0.818 mW), and
188.6 pJ a bit against the 120 pJ stretch row, which was already missed at 163.7 pJ.
The decision offset at tt is 11.0 mV, |mean| + 3 sigma of 30 mismatch samples, against
15 mV (`signoff sim signoff/sawgrass.toml offset --corner tt`), and offset_case_s1 reads
11.6 mV, within its 9 to 15 mV.

### Crossings

| crossing | CM error, mV | gm_eff, uS |
|---|---|---|
| ff_hot_low | 2.65 | 388.8 |
| ss_cold_high | -1.10 | 352.0 |
| tt_rc_high | 0.81 | 322.8 |
| tt_rc_low | 0.90 | 447.9 |
| ss_cold_rc_low | -1.53 | 489.7 |
| ff_cold_rc_high | 3.30 | 352.2 |

Run: `signoff sim signoff/crossings/crossings.toml gm --corner C`.

### Scratch checks

The DC CM error over 13 corners and crossings, with the loop closed and the outputs at
rest (`python3 dc.py final.spice`, final.spice a copy of cells/ota.spice), is -4.0 mV at
ss_cold, -3.3 mV at ss_cold_high, 0.9 mV at tt, 4.4 mV at ff_cold, 4.5 mV at ff_hot_low and
6.7 mV at ff with 1.98 V, 125 C and res/cap high, the worst. ni sits between 0.74 V
(ss_cold) and 1.35 V (ff, 1.98 V, 125 C).

The margins and start-up where the signoff benches do not run (`python3 pm.py final.spice
C` and `python3 st.py final.spice C`):

| case | pm inh, deg | pm int0, deg | pm full, deg | start-up, ns |
|---|---|---|---|---|
| ff_hot_low (ff, 1.62 V, 125 C, low) | 80.1 | 73.0 | 70.7 | 482 |
| ss_cold_high (ss, 1.98 V, -40 C, high) | 79.7 | 77.2 | 70.0 | 652 |
| ff, 1.98 V, 125 C, high | 82.1 | 76.2 | 81.5 | 782 |
| ss, 1.62 V, -40 C, low | 75.3 | 76.5 | 73.6 | 450 |
| tt, res and cap high | 82.4 | 76.5 | 70.3 | |
| tt, res and cap low | 74.2 | 73.1 | 67.4 | |

The scratch start-up deck (bias, ota, bpnet and comparator, read as benches/startup.sp is
read) gives 527 ns at tt and 742 ns at ss_cold against 528 and 744 ns from the bench.

At the full differential (0.64 V, int0 on, held by a DC Vid) the common mode moves away from
its rest value at ss_cold. `python3 dc.py final.spice C VOD` gives:

| case | Vod, V | CM error, mV |
|---|---|---|
| ss_cold | 0.44 | -10.9 |
| ss_cold | 0.54 | -28.1 |
| ss_cold | 0.64 | -67.7 |
| ss_hot | 0.64 | -12.6 |
| ss_cold_high | 0.64 | -7.2 |
| tt | 0.64 | -3.6 |
| ff_cold | 0.64 | 1.2 |
| ff, 1.98 V, 125 C, high | 0.64 | 4.0 |

The ramp bench ends its window at 437 mV at ss_cold, where the shift is about 11 mV.

## Review

The first PI proposal (an integrator on cmx against cms into a MOS capacitor to vss, and a
PMOS slow share gated by ni) was reviewed before it was built. The review found six faults.

| fault | found | what was done | run that shows it |
|---|---|---|---|
| C1, high | Start-up missed its row at 6 of 8 corners (1399 ns at tt, over 3100 ns at ff, 1.98 V, 125 C). The capacitor held ni at 0 V while the supply rose, the PMOS slow share came fully on and drove the CM high, and 1.25 uA copies recharged 3.4 pF. | The slow share is a steering pair with a bounded range (0 to 30 uA a side), so a wrong ni costs at most a bounded CM error. The integrator capacitor is 0.5 pF split between vdd and vss, so ni comes up at vdd/2, within 0.4 V of its operating point at every corner. The integral corner is about 1 MHz. | startup at the four corners, 398 to 744 ns; st.py at ff_hot_low, ss_cold_high, ss low and ff 1.98 V 125 C high, 450 to 782 ns |
| C2, medium-high | Tian's formula on the outp side alone is wrong at full swing. | The cmfb bench breaks both sense gates with one common injection and reads the mean return. A series injection on each gate, with CM means, was tried first: it closes a second loop through the open-loop differential mode, whose low-frequency gain turned T negative at DC at ff_cold. The gates now get the output differential through a 1e9 s low-pass, so they sit at outp and outm at DC but see common mode alone in AC. The sweep starts at 1 Hz, since a PI loop is near -180 deg at 10 kHz and the old start read it as positive feedback. | cmfb at the four corners; pm.py on six more cases |
| C3, medium | At full swing at ss_cold the tail of the low-side sense pair collapses (Vds 40 mV) and the integrator moved the CM by +38.9 mV. | Partly done. The sense tails are four times wider (Vdsat 0.06 V). The integrator reads cms, as the share does, so the collapse no longer costs margin (75.6 deg full at ss_cold). The collapse itself stays: an output 350 mV under vcmref at ss_cold is at 0.46 V, and the sense device's Vgs is 0.55 to 0.59 V at any usable current, so its source would have to sit below ground. The CM shift at Vod = 0.64 V at ss_cold is now -68 mV, -11 mV at the 0.44 V the ramp reaches. Following an output at 0.46 V needs another sense structure, such as native devices or a complementary sense. | dc.py at 0.44 to 0.64 V; ramp and pulse at ss_cold, 2.0% and 4.4% |
| C4, medium | XNI and XND were not cascoded: a 29 nA copy imbalance, 7.5 mV at ss_cold and 14.5 mV at ff, 1.98 V, 125 C, high, and finite DC gain. | Both are cascoded on ib (XNDC, XNIC), which holds their drains at 0.35 V while ni moves. The worst DC CM error over 13 cases is 6.7 mV at ff, 1.98 V, 125 C, high, where XPI1C is at the edge of saturation (Vsd 0.13 V, Vdsat 0.14 V). | dc.py at 13 cases; gm at the four corners and six crossings, under 3.4 mV |
| C5, low-medium | ni ran out of range at 1.98 V and hot (XPI1C Vsd 0.16 V, slow share down to 5.9 uA). | ni drives the steering pair against ib, so its range is 0.74 to 1.35 V over the corners, and the slow share spans the 5 to 25 uA the fold nodes need within its 30 uA. | dc.py at 13 cases |
| C6, low | XPL1/XPL2 were in triode at every corner, 1.7% of the signal current lost through them. | They are gone. The slow share is sunk by XLP/XLM in saturation (Vds 0.8 to 1.3 V), whose drains add about 10 fF to fp and fm. gm_eff reads 281.6 uS at ss_hot. | gm at the four corners and six crossings |

One more fault turned up while building the loop. With XLR on vcmref, a step of vcmref went
straight into the slow share, and the cm_step bench read 80% overshoot and 527 ns at tt
(83% and 435 ns at ff_cold). XLR now takes ib, and cm_step reads 13% and 20 ns at tt.

## Open points

- The full-swing CM shift at ss_cold (C3) needs another sense structure.
- The loop adds 70 uA at tt, so energy per bit rises from 163.7 to 188.6 pJ on a stretch
  row that was already missed. A PMOS slow share that replaces part of the fixed folding
  current, instead of an NMOS one that takes it back, would save about 50 uA.
