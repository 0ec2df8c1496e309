* bias: cascoded current mirrors from the bench's 10 uA reference, and two vdd/2 references:
* vcmref for the transconductor's common-mode loop and vdmp for the dump and the park.
* iref: the bench's 10 uA flows in and is sunk by a low-voltage cascoded NMOS diode.
* ib_ota (10 uA), ib_cmfb (5 uA), ib_cmp (5 uA): cascoded PMOS outputs that SOURCE
* current into each block's own NMOS diode (0.5-0.8 V). Every current is a mirror
* ratio of iref, so it holds at every corner with the fixed reference.
* Cascode gates come from a res_high_po drop inside each diode stack (no extra branch):
* the main device then sits at Vds ~ I*R ~ 0.26 V (0.22-0.30 V over the res corners),
* above its Vdsat (<= 0.15 V at gm/ID >= 14) at every corner.
* Supply current at tt: iref 10 + PMOS diode branch 5 + outputs 20 + dividers 15 + 4.5 = 55 uA
* (over the 40 uA plan by the dividers; power stays inside its limit).
.subckt bias vdd vss iref vcmref vdmp ib_ota ib_cmfb ib_cmp

* --- NMOS input stack: iref -> R -> cascode -> main device ---
* gm/ID=15 at L=2 (nfet_01v8 tt 27C table, id/W=0.91 uA/um): W=11 for 10 uA, drawn as two
* units of W=5.5 so that every ratio below is a count of equal units (a W ratio of unequal
* devices was 5% off through the narrow-width terms); ss_m40C at that density: gm/ID >= 14.
XMN1A nsn  nbn  vss  vss sky130_fd_pr__nfet_01v8 W=5.5 L=2 nf=1 ad=1.60 as=1.60 pd=11.58 ps=11.58
XMN1B nsn  nbn  vss  vss sky130_fd_pr__nfet_01v8 W=5.5 L=2 nf=1 ad=1.60 as=1.60 pd=11.58 ps=11.58
* cascode: gm/ID ~15 at L=0.5 (nfet_01v8 tt 27C table); short L, it only needs to stay saturated
XMN1C nbn  iref nsn  vss sky130_fd_pr__nfet_01v8 W=11 L=0.5 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
* 25.8 kohm (W=0.35 L=25, about 1 kohm/um + heads): 10 uA x 25.8k = 0.26 V sets Vds of XMN1
XRN   iref nbn  vss sky130_fd_pr__res_high_po W=0.35 L=25

* --- NMOS mirror, 5 uA (half of XMN1), pulls the PMOS diode stack ---
XMN2  nsn2 nbn  vss  vss sky130_fd_pr__nfet_01v8 W=5.5 L=2 nf=1 ad=1.60 as=1.60 pd=11.58 ps=11.58
XMN2C pcg  iref nsn2 vss sky130_fd_pr__nfet_01v8 W=5.5 L=0.5 nf=1 ad=1.60 as=1.60 pd=11.58 ps=11.58

* --- PMOS diode stack, 5 uA: vdd -> main -> cascode -> pbg -> R -> pcg ---
* gm/ID=14 at L=2 (pfet_01v8_lvt tt 27C table): W=10 for 5 uA (|Vth| 0.44 V, the
* regular pfet_01v8 has |Vth| ~1 V and no headroom at 1.62 V)
XMP1  psp  pbg  vdd  vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=1 ad=2.90 as=2.90 pd=20.58 ps=20.58
XMP1C pbg  pcg  psp  vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 nf=1 ad=2.90 as=2.90 pd=20.58 ps=20.58
* 50.8 kohm (W=0.35 L=50): 5 uA x 50.8k = 0.25 V sets Vsd of XMP1
XRP   pbg  pcg  vss sky130_fd_pr__res_high_po W=0.35 L=50

* --- PMOS outputs, same density as XMP1 (2:1:1 of the 5 uA diode) ---
* ib_ota 10 uA: 2 units of XMP1
XMPO1A po1 pbg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=1 ad=2.90 as=2.90 pd=20.58 ps=20.58
XMPO1B po1 pbg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=1 ad=2.90 as=2.90 pd=20.58 ps=20.58
XMPO1C ib_ota pcg po1 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=2 ad=5.80 as=5.80 pd=41.16 ps=41.16
* ib_cmfb 5 uA: 1 x XMP1
XMPO2  po2 pbg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=1 ad=2.90 as=2.90 pd=20.58 ps=20.58
XMPO2C ib_cmfb pcg po2 vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 nf=1 ad=2.90 as=2.90 pd=20.58 ps=20.58
* ib_cmp 5 uA: 1 x XMP1
XMPO3  po3 pbg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=1 ad=2.90 as=2.90 pd=20.58 ps=20.58
XMPO3C ib_cmp pcg po3 vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 nf=1 ad=2.90 as=2.90 pd=20.58 ps=20.58

* --- vdmp = vdd/2: two equal res_high_po of ~60 kohm (W=0.35 L=58): 15 uA at 1.8 V ---
* The Thevenin 30 kohm sets start-up: in reset dump hangs the four 1 pF integration
* capacitors on vdmp, so it drives about 6 pF; 30k x 6 pF = 180 ns settles within 20 mV in
* under 1 us after the supply reaches 90%. A 400 kohm divider (2.3 uA) took 2.6 us.
* vdmp takes each dump's and each park's charge, so the loop's vcmref has a divider of its
* own: on one shared node, a common-mode error at the window's end came back as a step of
* vcmref at the next wake, and over bits it walked the reference away.
XRD1 vdd vdmp vss sky130_fd_pr__res_high_po W=0.35 L=58
XRD2 vdmp vss vss sky130_fd_pr__res_high_po W=0.35 L=58
* MOS decoupling, split equally to vss and vdd so that a supply step or ramp divides by 2:
* nfet_01v8_lvt 2 x 100 um2 (~0.8 pF each, inverted at 0.81 V even at ss_cold)
XCN1 vss vdmp vss vss sky130_fd_pr__nfet_01v8_lvt W=20 L=10 nf=2 ad=5.80 as=5.80 pd=41.16 ps=41.16
* pfet_01v8_lvt 2 x 100 um2 (~0.8 pF each, Vsg = vdd/2 > |Vth|)
XCP1 vdd vdmp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=10 nf=2 ad=5.80 as=5.80 pd=41.16 ps=41.16

* --- vcmref = vdd/2: two res_high_po of ~200 kohm (W=0.35 L=200): 4.5 uA at 1.8 V ---
* It drives gates and the integrator's capacitor alone, so 100 kohm Thevenin and about
* 0.8 pF of split decoupling follow a supply ramp within 80 ns.
XRR1 vdd vcmref vss sky130_fd_pr__res_high_po W=0.35 L=200
XRR2 vcmref vss vss sky130_fd_pr__res_high_po W=0.35 L=200
XCRN vss vcmref vss vss sky130_fd_pr__nfet_01v8_lvt W=10 L=10 nf=1 ad=2.90 as=2.90 pd=20.58 ps=20.58
XCRP vdd vcmref vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=10 nf=1 ad=2.90 as=2.90 pd=20.58 ps=20.58
* --- estimated wire loads (plain capacitors; they go when the block is drawn) ---
* vcmref runs to the OTA's CMFB, vdmp to bpnet's dump switches and the park, about 200 um each;
* each current output runs about 100 um to its block
Cw_vcmref vcmref vss 20f ; estimate: wire load, removed when drawn
Cw_vdmp vdmp vss 20f ; estimate: wire load, removed when drawn
Cw_ib_ota ib_ota vss 10f ; estimate: wire load, removed when drawn
Cw_ib_cmfb ib_cmfb vss 10f ; estimate: wire load, removed when drawn
Cw_ib_cmp ib_cmp vss 10f ; estimate: wire load, removed when drawn
.ends bias
