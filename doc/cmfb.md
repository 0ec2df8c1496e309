# Common-mode loop of the transconductor

## What was wrong

The first CMFB held the output common mode 108 mV under vcmref at ss_cold and 77 mV over it
at ff_cold. The loop is a proportional one: two degenerated differential-difference sense
pairs steer 5 uA into the diode cms, and a share of the folding sources (6 units, 30 uA a
side) mirrors it. Its transconductance from output CM to share current is about 46 uS a
side (43 to 48 uS over the corners). Any error in the other currents of the fold node then
shows up as CM error = imbalance / 46 uS. The imbalance comes from mirror ratios that move
with Vds over the corners: the fixed folding sources (+4% at ff, 125 C, 1.62 V, where the
PMOS bias cascode leaves saturation), the split tails (+2%, Vds 0.38 V against the
reference's 0.26 V) and the CMFB sense tails (-8% at ss_cold, Vds 0.14 V). It reaches
-4.6 uA at ss_cold and +5.5 uA at ff with 125 C and 1.62 V.

Raising the proportional gain does not work. The loop is output-dominant, with only Cp
(about 0.25 pF a side) on the outputs while inh is on, so its crossover is
gm_loop / (2 pi Cp). At 46 uS that is 22 MHz with 77 deg of margin. A share of half the
folding current (300 uS, 24 units) brought the CM error to -30 to +10 mV but the margin to
25 deg, because the cms node (the share gates on a 5 uA diode) then sits far below the
190 MHz crossover.

## The change

We keep the proportional path as it is and add an integral path beside it, so the loop
becomes a PI controller. The DC gain goes up about 50 times while the fast path, and so
the crossover, stays where it was.

| group | devices | what it does |
|---|---|---|
| proportional path | XSA*/XSB*, XRCA/XRCB, XTA*/XTB*, XPY/XPYC, XPX/XPXC, XPS1/XPS2 (6 units, 30 uA) | unchanged |
| copies | XPI1 + XPI1C (gate cmx), XPI2 + XPI2C (gate cms), both pfet_01v8_lvt W=6.5 L=4 with the usual L=0.5 cascode on pbc | about 1.25 uA copies of the out-side and the vcmref-side sense currents |
| integrator | XND diode and XNI mirror (nfet_01v8 W=4 L=4), node ni, XCI MOS capacitor (nfet_01v8 W=20 L=10 nf=2, about 3.4 pF) | ni integrates (copy of cmx) - (copy of cms), so it rises while the output CM is above vcmref |
| slow share | XPL1/XPL2 (pfet_01v8_lvt W=6 L=4, gate ni) into fp/fm | 10 to 19 uA over the corners, nominally 14 uA |
| fixed folding | XP1/XP2 from 30 to 27 units (135 uA) | makes room for the slow share |

Both copies have the same geometry, so their ratio to their diodes cancels in the
balance. ni stops moving only when the two sense currents are equal, that is when each
sense pair is balanced. The CM error is then the sense pairs' own offset, whatever the
tail currents or the fold node's other currents are. The integral gain is set by the copy
size and XCI: with quarter-current copies the integral corner falls well under the
crossover of the 1 pF case (3 to 6 MHz), so the PI adds only a few degrees of lag there.

## Expected figures

Schematic, scratch decks (DC operating point and Tian's double injection in CM at both
sense inputs), before the change was built:

| case | CM error, mV | pm, inh (Cp only), deg | pm, int0 (1 pF), deg |
|---|---|---|---|
| tt | 1.3 | 76.5 | 81.5 |
| ss_cold | -8.7 | 81.4 | 77.5 |
| ss_hot | -3.0 | 83.7 | 82.2 |
| ff_cold | 6.3 | 73.5 | 79.5 |
| ff_hot_low (ff, 1.62 V, 125 C, res and cap low) | 3.0 | | |
| ss_cold_high (ss, 1.98 V, -40 C, res and cap high) | 2.3 | | |
| tt, res and cap high / low | 1.8 / 0.7 | | |
| ss, res and cap low (27 C, 1.62 V) | -6.2 | | |
| ff, res and cap high (27 C, 1.98 V) | 9.7 | | |

The supply current rises by about 2.5 uA (the copies); the slow share comes out of the
fixed folding current.

## What the benches must show

- The cmfb bench breaks the loop where both paths pass: at the sense pairs' inputs, with
  equal injection on outp and outm (a CM loop). Breaking it at cmc, as before, would leave
  the integral path closed and read a false margin. ota_loop therefore brings out the
  sense inputs (senp, senm) in place of cmc/cms.
- The CM error (output CM minus vcmref, mV) is a figure of the gm bench, read in the
  window, with a row of the project's own at every corner (within 30 mV).
- startup still settles within its row: the integral path has a time constant of about
  100 ns.
