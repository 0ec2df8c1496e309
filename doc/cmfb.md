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
--samples 30`, extracted core):

| corner | CM in reset, mV | CM in the windows, mV | ni from its nearest rail, V | vcmref walk, mV |
|---|---|---|---|---|
| tt | -9.6 to 11.5 | -14.3 to 18.8 | 0.76 to 0.89 | -0.41 to -0.31 |
| ss_cold | -9.2 to 11.9 | -6.4 to 18.7 | 0.65 to 0.80 | -0.32 to -0.11 |
| ss_hot | -10.0 to 12.0 | -17.1 to 10.4 | 0.68 to 0.80 | -0.37 to -0.29 |
| ff_cold | -9.4 to 11.1 | -12.0 to 27.3 | 0.84 to 0.98 | -0.35 to -0.27 |

The nominal part reads -0.9, -0.5, -0.9 and -1.0 mV in reset and -6.8, 6.6, -9.0 and
11.6 mV in the windows. Before this loop, the same rows read -648 to +91 mV in reset and ni
within 0.07 V of ground in 14 of 30 samples at ss_cold, and vcmref walked -319 to +34 mV.

| corner | pm inh, deg | pm int0, deg | pm full, deg | cm_step settle, ns | startup, ns |
|---|---|---|---|---|---|
| tt | 91.9 | 85.5 | 89.0 | 137.7 | 612.5 |
| ss_cold | 80.2 | 84.4 | 103.5 | 186.7 | 987.8 |
| ss_hot | 91.2 | 88.6 | 107.2 | 20.7 | 832.5 |
| ff_cold | 93.3 | 80.8 | 84.4 | 123.7 | 372.5 |

Runs: `signoff sim signoff/sawgrass.toml BENCH --corner tt,ss_cold,ss_hot,ff_cold` for cmfb
(schematic: the bench opens the loop inside ota_loop), cm_step and startup (extracted core).

## Known limits

- The windows' common mode moves over the first bits of running and settles after about
  five. In six bits of the loop bench's phases (scratch runs of its deck, nominal part) it
  ends at +23 mV at ff_cold and +14 mV at tt on the extracted core, and at -6, -11, -14 and
  -17 mV at ff_cold, tt, ss_cold and ss_hot on the schematic. Within each window the
  common mode ramps by up to 25 mV, and the integrator, which sees the whole awake time,
  zeroes its mean rather than the window's. The loop bench reads two bits only, so its rows
  do not cover this.
- Start-up at ss_cold reads 987.8 ns against the 1000 ns row. During the supply ramp the
  outputs fall about 0.6 V below vcmref, the DDA's output side empties, and its load diode
  takes about 0.3 us to come back, while which ni overshoots. The keep-alive sets that time.
- The DDA slews at its tail current, about 0.15 V/us on ni. A part whose balance needs ni
  far from vdmp settles more slowly after power-up than the nominal one (three sigma is
  about 0.25 V of ni).
- At the full 0.64 V differential at ss_cold the low output sits under what the
  proportional sense pair can follow: its tail leaves saturation and the proportional path
  reads a false common-mode rise. The DDA, undegenerated, saturates symmetrically there and
  only loses gain.
