# Common-mode loop of the transconductor

The loop is a PI controller on the folding current. Its proportional path is fast and has a
wide linear range but no accuracy. Its integral path is slow and accurate, and it has the
range to take up the fold balance of every part at every corner. The output common mode at
rest is then the integral path's own offset, a few mV, whatever the mirrors do.

## Proportional path

Two degenerated differential-difference pairs (XSA1/XSA2 on outp and vcmref, XSB1/XSB2 on
outm and vcmref, 2.5 uA tails, 200 kohm between the sources) are linear to about +-350 mV a
side. Their vcmref-side currents meet in the diode cms, and the share XPS1/XPS2 mirrors six
times the diode's current into the fold nodes. A rise of the common mode takes current from
cms, the share falls and the outputs come down. The gain is about 46 uS from output common
mode to share current, which puts the crossover near 22 MHz with only Cp on the outputs.
More gain costs margin on that load, so this path alone leaves a common-mode error of the
fold imbalance over 46 uS.

## Integral path

| group | devices | what it does |
|---|---|---|
| DDA input | XIA1/XIA2 (senp, vcmref), XIB1/XIB2 (senm, vcmref), nfet_01v8_lvt W=4 L=1 | reads the outputs against vcmref with no degeneration |
| DDA tails | XTIA, XTIB, nfet_01v8 W=0.84 L=4 on ib_cmfb | about 100 nA a pair |
| DDA load | XQX/XQ1 and XQY/XQ2 (pfet_01v8 W=4 L=4), XND/XNI (nfet_01v8 W=2 L=8) | a symmetric load: the vcmref side into ni, the output side out of it |
| keep-alive | XKX, XKY, as the tails | hold both load diodes near their working point when one side is empty |
| hold | XIH1 to XIH4 | awake the DDA drives ni; asleep its two outputs are joined to each other and ni floats |
| reset boost | XRN1 to XRP3 (NAND of pwr and dump, inverter), XBSA/XBSB, XBTA/XBTB | a tail of two half-width fingers more on each pair while pwr and dump are both high, which is only in reset |
| integrator | XCI, 0.65 pF MIM from ni to vdmp | the integral corner near 1 MHz |
| control pair | XLT (ni) and XLU (vdmp), nfet_01v8_lvt W=16 L=0.5, 55 kohm between the sources, XTT1/XTT2 5 uA each | pulls 0 to 10 uA out of cms |

The control pair's current adds to what cms carries, so the share spans 6 x (5 + 0 to
10 uA), 30 to 90 uA a side. The fixed folding sources XP1/XP2 are 25 units (125 uA), which
puts the balance near the middle of that span: over eleven corners and crossings the
nominal part needs 3.3 to 5.2 uA of the control pair's 10 uA, and ni sits -170 to +48 mV
from vdmp (operating points of bias and ota with the outputs held at vcmref, schematic).

The zero of the loop is the DDA's offset. Its input pairs run at about 50 nA a device in
weak inversion, so three load mirrors in weak inversion add about their own Vt mismatch
each, and nothing else enters. The copies of the degenerated sense currents that the loop
had before had about 65 mV of sigma at its zero, since a degenerated pair changes its
current by only 1.7 parts in a thousand per mV. The DDA's currents set its gain: about
3 uA/V against 0.65 pF keeps the integral corner under the crossover with the 1 pF pairs on
the outputs.

The control pair reads ni against vdmp, and ni's capacitor goes to vdmp too. A step of
vdmp (each dump) or of the supply moves both ends alike, and the integral current does not
see it. The cm_step bench steps the loop's vcmref alone, which the control pair never sees.

The PMOS bias stack (XPB, 2 units) takes 10 uA from XNP, a copy of XNB, the unit of every
sink and tail. The folding sources and the sinks then share one reference. From ib_cmfb,
the bias block's two PMOS outputs had added about 4% of mismatch sigma to the fold balance.

## Range against mismatch

The fold balance of a part, in share current a side, has about 6 uA of sigma: XPB 4.1, XNP
2.6, the cms diode XPY 2.1, XNB 1.5 and the bias block 1.8 uA at ss_cold (a 1 mV gate source
in series with each device in turn, scaled by the kit's Vt mismatch, outputs held at vcmref).
In control-pair current that is about 1 uA, against a range of 10 uA centred on the nominal
need, so three sigma leaves a quarter of the range on either side.

## Figures

The loop bench (benches/loop.sp) reads the loop in reset, from an operating point with pwr
high and the outputs shorted by inh, and then in the windows of two bits of the phase table
with the decode's first two symbols. Its four rows hold every one of 30 mismatch samples at
each corner (`signoff sim signoff/sawgrass.toml loop --corner tt,ss_cold,ss_hot,ff_cold
--samples 30`, extracted core, commit 08c6856):

| corner | CM in reset, mV | CM in the windows, mV | ni from its nearest rail, V | vcmref walk, mV |
|---|---|---|---|---|
| tt | -9.3 to 4.5 | -21.9 to -5.9 | 0.67 to 0.89 | -0.27 to -0.20 |
| ss_cold | -9.3 to 5.2 | -14.3 to 12.8 | 0.57 to 0.79 | -0.24 to 0.39 |
| ss_hot | -9.5 to 4.9 | -23.3 to -5.9 | 0.60 to 0.80 | 0.17 to 0.29 |
| ff_cold | -9.3 to 4.3 | -29.4 to -6.6 | 0.75 to 0.96 | -0.31 to -0.21 |

Before this loop the same rows read -648 to +91 mV in reset at ss_cold, ni within 0.07 V of
ground in 14 of 30 samples there, and vcmref walking by up to -319 mV.

| corner | pm inh, deg | pm int0, deg | pm full, deg | cm_step settle, ns | startup, ns |
|---|---|---|---|---|---|
| tt | 92.3 | 85.5 | 88.9 | 151.7 | 562.5 |
| ss_cold | 80.5 | 84.4 | 103.4 | 191.7 | 792.0 |
| ss_hot | 91.6 | 88.6 | 107.2 | 196.7 | 787.5 |
| ff_cold | 93.8 | 80.8 | 84.4 | 130.2 | 297.5 |

Runs: `signoff sim signoff/sawgrass.toml BENCH --corner tt,ss_cold,ss_hot,ff_cold` for cmfb
(schematic: the bench opens the loop inside ota_loop), cm_step and startup (extracted core),
commit 08c6856.

## Known limits

- The windows' common mode in the first bits after reset sits about 8 mV under vcmref at
  ff_cold and tt (nominal) and comes back over three to five bits: the boosted DDA of the reset
  settles ni a little away from where the plain one holds it. Over 30 samples the loop bench's
  windows reach -29.4 mV at ff_cold against the 30 mV row.
- cm_step at ss_cold and ss_hot settles in 191.7 and 196.7 ns against 200 ns. The step of
  vcmref saturates the DDA for a few ns, and the charge that puts on ni leaves about 1 mV of
  common mode, which the integral path takes a few hundred ns to remove.
- The DDA slews at its tail current, about 0.15 V/us on ni in running and about twice that in
  reset.
- At the full 0.64 V differential at ss_cold the low output sits under what the
  proportional sense pair can follow: its tail leaves saturation and the proportional path
  reads a false common-mode rise. The DDA, undegenerated, saturates symmetrically there and
  only loses gain.
