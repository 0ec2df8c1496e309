* ota: source-degenerated folded-cascode transconductor with continuous-time CMFB.
* Current flows out of outp when inp > inn (the inp device's drain is on outm's fold node).
* ota_loop holds the amplifier with the CMFB loop open at the sense gates senp and senm, where
* both its paths (proportional and integral) pass. ota joins senp to outp and senm to outm;
* the cmfb bench drives them.
*
* Currents (tt, every one a mirror of ib = 10 uA or ib_cmfb = 5 uA, so they hold at every
* corner): input tails 2 x 90 uA, output branches 2 x 90 uA, folding sources 2 x (120 fixed +
* about 60 CMFB share), PMOS bias stack 10 uA, CMFB sense 4 x 2.5 uA, control pair 10 uA,
* integrator under 0.2 uA. From vdd about 390 uA awake (ib and ib_cmfb are counted in bias).
*
* Gm_ota = i_out per side / Vid = 1/(2/gm + Rs), Rs between the split tails' sources.
*
* The common-mode loop is a PI controller (doc/cmfb.md). The proportional path mirrors the
* sense pairs' vcmref-side current (diode cms) into a share of the folding sources. The
* integral path reads the outputs against vcmref with a low-current DDA of its own, integrates
* on ni, and a control pair adds a current of 0 to 10 uA into cms, so that the share spans
* 30 to 90 uA a side and the fold balance sits near the middle at every corner and part.
*
* pwr low puts the amplifier to sleep (doc/sleep.md): switches in the drains of the tails, the
* sinks and the folding sources cut about 360 uA, and the bias stacks, the CMFB sense pairs,
* the control pair and the DDA stay on (about 30 uA). Every cut device has its gate on a held
* net (nbh, ibh, pbh, pch, csh), joined to its diode by a transmission gate that opens before
* the cut, so the charge the net gives up at the cut comes back at wake. The outputs rest at
* vdmp, and the DDA's outputs are switched from ni to vdmp, so ni holds.

.subckt ota_loop vdd vss inp inn outp outm vcmref vdmp ib ib_cmfb senp senm pwr dump

* ---------------- sleep driver ----------------
* psw (one stage after awake) and nsw (two) cross together, so the PMOS and NMOS halves of
* each branch stop and restart at the same time.
* park closes one stage after nsw: about five stages after pwr falls, after bpnet's own
* two-stage driver has opened int.
XDN1 sleep pwr   vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDP1 sleep pwr   vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDN2 awake sleep vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP2 awake sleep vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* psw: the PMOS switch gates, about 0.18 pF. Its pull-down is W=1: at W=2 the fold sources
* restarted 0.47 ns before the sinks at ss_cold on the drawn core, and the outputs took a
* 190 mV common-mode kick at each wake.
XDN3 psw   awake vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP3 psw   awake vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XDN4 nswb  awake vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDP4 nswb  awake vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nsw: the NMOS switch gates, about 0.09 pF
XDN5 nsw   nswb  vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XDP5 nsw   nswb  vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDN6 park  nsw   vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDP6 park  nsw   vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* hold and holdb work the hold gates: they open one stage after pwr falls, ahead of the cut,
* and close only after the switches, once the fold nodes are back (holdb falls through the
* long XDN8 over about 2 ns, 4 ns at ss_cold). Closed any earlier, they let a held net meet its
* diode while its devices' drains were still away: ibh came back 47 mV low on the schematic,
* and on the drawn core pch pulled pbc and pbg down, which left pbh 1 mV low (35 mV of output
* common mode).
XDN7 holdb pwr   hx  vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDN8 hx    nsw   vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDP7 holdb pwr   vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDP8 holdb nsw   vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDN9 hold  holdb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDP9 hold  holdb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------- parked outputs ----------------
* on vdmp, the dump's reference, so that what the outputs give up there never reaches vcmref
* lvt W=2: the outputs on Cp are within 2 mV of vcmref 15 ns into the sleep (ss_hot)
XKP outp park vdmp vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKM outm park vdmp vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------- held gate nets ----------------
* lvt transmission gates: they carry no DC current, and off they leak about 40 pA at ss 125 C
* (estimated), 2.4 fC over a half-frame. W=1.68: at the kit's smallest (0.42) the held gates trailed their
* diodes by up to 0.23 V on a supply ramp, the loop's integrator wound up, and start-up took
* 1722 ns at ss_cold (757 ns at 1.68).
XHBN nbg hold nbh vss sky130_fd_pr__nfet_01v8_lvt W=1.68 L=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XHBP nbg holdb nbh vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.35 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XHIN ib hold ibh vss sky130_fd_pr__nfet_01v8_lvt W=1.68 L=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XHIP ib holdb ibh vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.35 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XHGN pbg hold pbh vss sky130_fd_pr__nfet_01v8_lvt W=1.68 L=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XHGP pbg holdb pbh vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.35 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XHCN pbc hold pch vss sky130_fd_pr__nfet_01v8_lvt W=1.68 L=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XHCP pbc holdb pch vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.35 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
* csh is inside the common-mode loop, so its gate is wider: 0.9 pF of share gates behind it
XHSN cms hold csh vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHSP cms holdb csh vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------- NMOS bias: ib (10 uA) into a low-voltage cascoded diode -------------
* main unit: gm/ID=14 at L=1 (nfet_01v8 tt 27C table, 1.94 uA/um): W=5 for 10 uA;
* gm/ID=14.3 at the same density in ss_m40C: Vdsat ~0.14 V at the coldest corner.
XNB   nbs  nbg  vss  vss sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* cascode unit: gm/ID~12 at L=0.5 (nfet_01v8_lvt tt 27C table, 5 uA/um): W=2 for 10 uA
XNBC  nbg  ib   nbs  vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 25.8 kohm: 10 uA x R = 0.26 V is the Vds of every cascoded NMOS source below
XRNB  ib   nbg  vss sky130_fd_pr__res_high_po W=0.35 L=25

* ---------------- input pair, split tails, degeneration ----------------
* gm/ID~17 at L=0.5 (nfet_01v8_lvt tt 27C table, 1.1 uA/um at 90 uA): W=80 (8 x 10 um);
* ss_125C at that density gives gm/ID ~15.5: gm ~1.45 mS, 2/gm ~1.4 kohm.
XM1  dm1 inp  s1  vss sky130_fd_pr__nfet_01v8_lvt W=80 L=0.5 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64
XM2  dm2 inn  s2  vss sky130_fd_pr__nfet_01v8_lvt W=80 L=0.5 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64
* drain switches: asleep, the pair's sources rise as the tails stop, and these keep that
* charge from being taken out of fp and fm. Vsd = fp, about 1.3 V: lvt W=10 drops a few mV,
* and the pair keeps over 0.8 V of Vds.
XSM1 fm  psw dm1 vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XSM2 fp  psw dm2 vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
* Rs ~0.68 kohm (W=2.5 L=4.0 res_high_po; 0.85 kohm at W=2, 162 ohm/um + 0.2 kohm heads).
* Gm = 1/(2/gm + Rs) less ~10% of body effect: ss_hot (Rs x1.19) ~420 uS, so that
* Gm_eff = Gm C/(C_high + Cp) is >= 275 uS with the drawn core's Cp: about 0.23 pF a side of
* devices plus 0.1 pF of plate wiring and 55 fF of output wiring (extracted). W=2 gave 255 uS.
XRS  s1  s2  vss sky130_fd_pr__res_high_po W=2.5 L=4.0
* tails: 9 units of XNB each (90 uA), not cascoded: Vds ~0.2 V with the gate at 0.825 V
XT1  t1  nbh  vss  vss sky130_fd_pr__nfet_01v8 W=45 L=1 nf=9 ad=13.05 as=13.05 pd=95.22 ps=95.22
XT2  t2  nbh  vss  vss sky130_fd_pr__nfet_01v8 W=45 L=1 nf=9 ad=13.05 as=13.05 pd=95.22 ps=95.22
* tail switches: lvt with Vgs ~1.4 V at ss_cold, W=10 (~60 ohm) takes ~5 mV of the tail's Vds
XST1 s1  nsw  t1   vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XST2 s2  nsw  t2   vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* ---------------- PMOS bias stack, 10 uA from the NMOS reference ----------------
* ib_cmfb diode: 2 units of W=8 L=2 nfet_01v8 (0.31 uA/um, weak inversion), wide so that
* the CMFB sense tails cut to the same density reach saturation at Vds ~0.06 V (ss_cold)
XNC   ib_cmfb ib_cmfb vss vss sky130_fd_pr__nfet_01v8 W=16 L=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
* The stack's 10 uA is a copy of XNB, the unit of every sink and tail, so that the folding
* sources and the sinks share one reference. From ib_cmfb, bias's two PMOS outputs put 4% of
* mismatch sigma on the fold balance.
XNP   pnc  nbg  vss  vss sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNPC  pbc  ib   pnc  vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS main: 2 units of gm/ID=10 at L=1 (pfet_01v8_lvt tt 27C table, 0.75 uA/um, W=6.5 for
* 5 uA); one unit alone was the largest term of the fold balance's mismatch
XPB   pbs  pbg  vdd  vdd sky130_fd_pr__pfet_01v8_lvt W=13 L=1 nf=2 ad=3.77 as=3.77 pd=27.16 ps=27.16
* PMOS cascode: 2 units of gm/ID~12 at L=0.5 (pfet_01v8_lvt tt 27C table, 0.75 uA/um)
XPBC  pbg  pbc  pbs  vdd sky130_fd_pr__pfet_01v8_lvt W=13 L=0.5 nf=2 ad=3.77 as=3.77 pd=27.16 ps=27.16
* 30.5 kohm: 10 uA x R = 0.30 V is the Vsd of the folding sources
XRPB  pbg  pbc  vss sky130_fd_pr__res_high_po W=0.35 L=30

* ---------------- folding sources: 120 uA fixed (24 units) + about 60 uA CMFB share ----------
XP1  q1  pbh  vdd  vdd sky130_fd_pr__pfet_01v8_lvt W=162.5 L=1 nf=25 ad=47.13 as=47.13 pd=339.50 ps=339.50
XP2  q2  pbh  vdd  vdd sky130_fd_pr__pfet_01v8_lvt W=162.5 L=1 nf=25 ad=47.13 as=47.13 pd=339.50 ps=339.50
* share: 6 times the cms diode's current (12 units of the 2-unit XPY), 30 to 90 uA a side
XPS1 q1  csh  vdd  vdd sky130_fd_pr__pfet_01v8_lvt W=78 L=1 nf=12 ad=22.62 as=22.62 pd=162.96 ps=162.96
XPS2 q2  csh  vdd  vdd sky130_fd_pr__pfet_01v8_lvt W=78 L=1 nf=12 ad=22.62 as=22.62 pd=162.96 ps=162.96
* fold switches, 180 uA: standard threshold, because off an lvt switch of this width leaked
* enough at ss 125 C to lift the floating fp by 0.12 V in a half-frame. W=32 with Vsg = vdd
* takes 42 mV of the folding sources' 0.40 V of Vsd (ss_hot).
XSF1 fp  psw  q1   vdd sky130_fd_pr__pfet_01v8 W=32 L=0.15 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
XSF2 fm  psw  q2   vdd sky130_fd_pr__pfet_01v8 W=32 L=0.15 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32

* ---------------- output branches, 90 uA a side ----------------
* PMOS cascodes: 18 units of XPBC (same density, 0.77 uA/um, gm/ID~12 at L=0.5)
XPC1 outp pch fp  vdd sky130_fd_pr__pfet_01v8_lvt W=117 L=0.5 nf=18 ad=33.93 as=33.93 pd=244.44 ps=244.44
XPC2 outm pch fm  vdd sky130_fd_pr__pfet_01v8_lvt W=117 L=0.5 nf=18 ad=33.93 as=33.93 pd=244.44 ps=244.44
* NMOS cascodes: 9 units of XNBC (5 uA/um, gm/ID~12 at L=0.5)
XNC1 outp ibh ns1 vss sky130_fd_pr__nfet_01v8_lvt W=18 L=0.5 nf=9 ad=5.22 as=5.22 pd=41.22 ps=41.22
XNC2 outm ibh ns2 vss sky130_fd_pr__nfet_01v8_lvt W=18 L=0.5 nf=9 ad=5.22 as=5.22 pd=41.22 ps=41.22
* NMOS sinks: 9 units of XNB (90 uA)
XNS1 k1  nbh vss  vss sky130_fd_pr__nfet_01v8 W=45 L=1 nf=9 ad=13.05 as=13.05 pd=95.22 ps=95.22
XNS2 k2  nbh vss  vss sky130_fd_pr__nfet_01v8 W=45 L=1 nf=9 ad=13.05 as=13.05 pd=95.22 ps=95.22
* sink switches, as the tail switches
XSK1 ns1 nsw k1   vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XSK2 ns2 nsw k2   vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* ---------------- CMFB: degenerated differential-difference sense pairs ----------------
* pair A compares outp with vcmref, pair B outm with vcmref; out-side drains to cmx,
* vcmref-side drains to the diode cms. A CM rise takes current from cms, so the share
* falls and the outputs come down. Each tail 2.5 uA; Rc = 200 kohm between the sources:
* i = Vd/(Rc + 2/gm) ~ Vd/240k, 1.5 uA of 2.5 uA at 350 mV a side (still linear).
* sense devices: gm/ID~22 at L=0.5 (nfet_01v8_lvt tt 27C table, 0.25 uA/um, weak inversion):
* W=10, so the source sits high enough for the tail at the lowest output (0.57 V at ss)
XSA1 cmx senp   sa1 vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 nf=2 ad=2.90 as=2.90 pd=21.16 ps=21.16
XSA2 cms vcmref sa2 vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 nf=2 ad=2.90 as=2.90 pd=21.16 ps=21.16
XRCA sa1 sa2 vss sky130_fd_pr__res_high_po W=0.35 L=200
* 40 fF across each Rc: a zero at 20 MHz, near the 22 MHz crossover on Cp. The held gate nets
* took the soft bias nodes that the loop's margin leaned on (78 to 38 deg with inh on at tt);
* with this lead it reads 70 to 82 deg at the four corners.
XCLA sa1 sa2 sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32
XSB1 cmx senm   sb1 vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 nf=2 ad=2.90 as=2.90 pd=21.16 ps=21.16
XSB2 cms vcmref sb2 vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 nf=2 ad=2.90 as=2.90 pd=21.16 ps=21.16
XRCB sb1 sb2 vss sky130_fd_pr__res_high_po W=0.35 L=200
XCLB sb1 sb2 sky130_fd_pr__cap_mim_m3_1 W=4.32 L=4.32

* sense tails
* 1 unit of XNC each (2.5 uA). An output 350 mV under vcmref at ss_cold still pulls its
* pair's source to ~20 mV, under any tail; the wide unit keeps the loss to that corner.
XTA1 sa1 ib_cmfb vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTA2 sa2 ib_cmfb vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTB1 sb1 ib_cmfb vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTB2 sb2 ib_cmfb vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* sense diodes
* pfet_01v8_lvt gm/ID=10 at L=1 (0.75 uA/um), each with a cascode of the output cascode's
* density on pbc, so that the diode's Vsd equals the share's (the fold node's): without it the
* share/diode ratio read 3.7 instead of 4 at ss_cold (Vsd 0.82 V against 0.35 V) and the
* output CM sat 290 mV low. cms carries the sense pairs' 5 uA and the control pair's 0 to
* 10 uA, so XPY is 2 units (W=13); cmx carries 5 uA into one unit.
XPY  ysd cms vdd vdd sky130_fd_pr__pfet_01v8_lvt W=13 L=1 nf=2 ad=3.77 as=3.77 pd=27.16 ps=27.16
XPYC cms pbc ysd vdd sky130_fd_pr__pfet_01v8_lvt W=13 L=0.5 nf=2 ad=3.77 as=3.77 pd=27.16 ps=27.16
XPX  xsd cmx vdd vdd sky130_fd_pr__pfet_01v8_lvt W=6.5 L=1 nf=1 ad=1.89 as=1.89 pd=13.58 ps=13.58
XPXC cmx pbc xsd vdd sky130_fd_pr__pfet_01v8_lvt W=6.5 L=0.5 nf=1 ad=1.89 as=1.89 pd=13.58 ps=13.58

* ---------------- CMFB integral path ----------------
* A differential-difference amplifier of its own reads senp and senm against vcmref, so the
* loop's zero is set by its input devices and three weak-inversion mirrors: 3 mV sigma of
* output common mode, against 65 mV for copies of the degenerated sense currents. Its tails
* are tens of nA, which keeps its gain about 2 uA/V and the integral corner near 1 MHz with
* 1 pF on ni.

* DDA input pairs: pair A senp/vcmref, pair B senm/vcmref
XIA1 iy  senp   sia vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIA2 ix  vcmref sia vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIB1 iy  senm   sib vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIB2 ix  vcmref sib vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tails: about 50 nA each, W/L = 1/95 of the ib_cmfb diode
XTIA sia ib_cmfb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=4 nf=1 ad=0.24 as=0.24 pd=2.52 ps=2.52
XTIB sib ib_cmfb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=4 nf=1 ad=0.24 as=0.24 pd=2.52 ps=2.52

* reset boost: pwr and dump are both high only in reset, and there a tail of two half-width
* fingers joins each pair, so that ni settles from wherever a long sleep left it (0.05 V at ss_hot after an
* operating point taken asleep) within the reset. Seven more units took the margin with inh on
* to 13 deg at ff_cold; two left the first bits after reset 12 mV off, since the boosted DDA
* settles ni a little away from where the plain one holds it.
XRN1 rstb pwr  rsx vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRN2 rsx  dump vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRP1 rstb pwr  vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRP2 rstb dump vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRN3 rst  rstb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRP3 rst  rstb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBSA sia  rst  bta vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBSB sib  rst  btb vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBTA bta  ib_cmfb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=4 nf=2 ad=0.24 as=0.24 pd=2.84 ps=2.84
XBTB btb  ib_cmfb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=4 nf=2 ad=0.24 as=0.24 pd=2.84 ps=2.84

* DDA load: the vcmref side (ix) is copied into ni, the output side (iy) out of it
* regular Vt, W=4 L=4: 1.5 mV sigma a device; lvt had 2.7 mV at that area
XQX  ix  ix  vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQ1  i1d ix  vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQY  iy  iy  vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQ2  nd  iy  vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XND  nd  nd  vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNI  i2d nd  vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* keep-alive: a few nA in each load diode, so that a side the DDA leaves empty stays within
* about 0.1 V of its working point; without it iy rose to 1.5 V at start-up, and 50 nA took
* microseconds to pull its 0.3 pF of mirror gates back. Equal on both sides, so they cancel in ni.
XKX  ix  ib_cmfb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=4 nf=1 ad=0.24 as=0.24 pd=2.52 ps=2.52
XKY  iy  ib_cmfb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=4 nf=1 ad=0.24 as=0.24 pd=2.52 ps=2.52

* hold of ni: asleep the DDA's two outputs are joined to each other and run on there, so they
* stay near ni and ni keeps its charge. Parked on vdmp they met ni 0.03 to 0.25 V away at each
* wake, which walked ni by up to 2 mV a wake and the windows' common mode by 20 mV over five
* bits at ff_cold (drawn core). The switches are the smallest lvt devices.
XIH1 i1d psw   ni     vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIH2 i1d awake i2d    vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIH3 ni  nsw   i2d    vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIH4 i2d park  i1d    vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* integrator capacitor
* 1 pF from ni to vcmref: the control pair reads ni against vcmref, so a step of the reference
* or of the supply moves both alike and never reaches the integral current
XCI  ni vdmp sky130_fd_pr__cap_mim_m3_1 W=18 L=18

* control pair
* ni against vcmref sinks 0 to 10 uA from cms, 5 uA at balance; the fold balance needs 4 to
* 6 uA of it over eleven corners. Rt + 2/gm ~ 78 kohm: 4 uA for 0.3 V of ni - vcmref.
XLT  cms ni     lta vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XLU  vdd vdmp   ltb vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XRT  lta ltb vss sky130_fd_pr__res_high_po W=0.35 L=55
* tails: half an XNB unit each (5 uA)
XTT1 lta nbg vss vss sky130_fd_pr__nfet_01v8 W=2.5 L=1 nf=1 ad=0.72 as=0.72 pd=5.58 ps=5.58
XTT2 ltb nbg vss vss sky130_fd_pr__nfet_01v8 W=2.5 L=1 nf=1 ad=0.72 as=0.72 pd=5.58 ps=5.58
.ends ota_loop

.subckt ota vdd vss inp inn outp outm vcmref vdmp ib ib_cmfb pwr dump
* the CMFB loop closed: the sense gates on the outputs
XL vdd vss inp inn outp outm vcmref vdmp ib ib_cmfb outp outm pwr dump ota_loop
.ends ota
