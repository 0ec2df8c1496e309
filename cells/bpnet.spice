* bpnet: bi-phase switched-capacitor network of sawgrass-ppm (SKY130)
*
* Four integration capacitors of 1 pF as drawn (C0p C0m C1p C1m), 13 transmission gates and the
* drivers that make each phase's complement. Phases arrive full swing, active high. One int phase
* opens and closes both windows; hsel (steady while int is low) picks the pair:
*   int0 = int AND NOT hsel : outp -> c0p, outm -> c0m
*   int1 = int AND hsel     : outp -> c1p, outm -> c1m
*   inh  : outp <-> outm                       dump : c0p c0m c1p c1m -> vdmp
*   cmp  : c1p, c0m -> cinp and c1m, c0p -> cinm, so Vcin = (V1d - V0d)/2
* Driven gate nets: <phase>_g (NMOS gates, in phase) and <phase>_gb (PMOS gates, complement).
*
* Switches work in triode, so no gm/ID point applies to them; their sizes come from the kit
* model's on-resistance of a TG at the worst signal level (mid-rail, body effect on both
* devices), swept by .dc at 10 mV across the switch:
*   nfet_01v8 W=4 L=0.15 + pfet_01v8 W=8 L=0.15 (standard Vt): 1.9-2.8 kohm at tt 0.9-1.0 V,
*     239 kohm at ss -40 C 1.62 V (both devices off at mid-rail): not usable.
*   nfet_01v8_lvt W=4 L=0.15 + pfet_01v8_lvt W=8 L=0.35 (the unit TG below):
*     tt 27 C 1.8 V: 0.24-0.96 kohm over 0.4-1.4 V (0.57 kohm at 0.9 V)
*     ss -40 C 1.62 V: 2.9 kohm worst (0.9 V); ss 125 C 1.62 V: 1.5 kohm; ff -40 C 1.98 V: 0.58 kohm
* Charge of the unit TG's channels (W L Cox Vov, Cox about 8.5 fF/um2): NMOS about 2.5 fC,
* PMOS about 10 fC, of opposite sign; about half reaches each plate: a few mV of common step
* on 1 pF, the same in int0 and int1 (identical TGs and drivers), so it drops out of V1d - V0d.
*
* Capacitors: each 1 pF is 4 separate units of 250 fF (cap_mim_m3_1 W=L=11.03:
* 2.0 fF/um2 x (11.03 + 0.15)^2 = 250.0 fF at nominal), so the drawn 4 x 4 common-centroid
* array matches the schematic unit for unit. Top plate (first pin) = signal, bottom = vss.
*
* Drivers: each phase has a two-stage driver: in -> gb (PMOS gates) -> g (NMOS gates). The NMOS
* edge trails the PMOS edge by one small inverter (tens of ps), the same in every phase. int0 and
* int1 come from one int net through identical gates and identical loads, so both windows are
* equally long.
* Standard-Vt logic devices (low leakage), L = 0.15.

.subckt bpnet vdd vss outp outm cinp cinm vdmp int hsel inh cmp dump

* ---- integration capacitors: 4 x 250 fF units per side ----------------------------------------
XC0p1 c0p vss sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 ; unit 250 fF (1 pF = 4 units)
XC0p2 c0p vss sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XC0p3 c0p vss sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XC0p4 c0p vss sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XC0m1 c0m vss sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XC0m2 c0m vss sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XC0m3 c0m vss sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XC0m4 c0m vss sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XC1p1 c1p vss sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XC1p2 c1p vss sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XC1p3 c1p vss sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XC1p4 c1p vss sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XC1m1 c1m vss sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XC1m2 c1m vss sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XC1m3 c1m vss sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XC1m4 c1m vss sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03

* ---- int0: outp -> c0p, outm -> c0m (unit TG; identical to int1) -------------------------------
* Series with C during the window, fed by the OTA's current: Ron adds i x Ron at the OTA output
* (150 mV pulse at ss: about 50 uA x 2.9 kohm) but does not change the charge delivered to C;
* pole Ron x Cp (0.11 pF) = 0.3 ns at ss -40 C, well inside a 2 ns pulse.
XN_i0p outp int0_g c0p vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 ; unit TG NMOS
XP_i0p outp int0_gb c0p vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 ; unit TG PMOS
XN_i0m outm int0_g c0m vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XP_i0m outm int0_gb c0m vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* ---- int1: outp -> c1p, outm -> c1m (identical to int0) ----------------------------------------
XN_i1p outp int1_g c1p vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 ; as int0
XP_i1p outp int1_gb c1p vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XN_i1m outm int1_g c1m vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XP_i1m outm int1_gb c1m vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* ---- inh: outp <-> outm (unit TG) --------------------------------------------------------------
* Holds Vod = Gm x Vid x Ron between windows (500 uS x 10 mV x 2.9 kohm = 15 mV at worst) and,
* with int on from 5 ns, clears the pair's differential through 2 int TGs + inh before the window.
XN_ih outp inh_g outm vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 ; unit TG
XP_ih outp inh_gb outm vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* ---- cmp: c1p, c0m -> cinp; c1m, c0p -> cinm (unit TG) ----------------------------------------
* Redistribution through two TGs in series: tau = Ron x C = 2.9 ns worst (ss -40 C) against the
* 20 ns from cmp closing (150) to the first latch (170): about 7 tau.
XN_c1p c1p cmp_g cinp vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 ; unit TG
XP_c1p c1p cmp_gb cinp vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XN_c0m c0m cmp_g cinp vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XP_c0m c0m cmp_gb cinp vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XN_c1m c1m cmp_g cinm vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XP_c1m c1m cmp_gb cinm vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XN_c0p c0p cmp_g cinm vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XP_c0p c0p cmp_gb cinm vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* ---- dump: every top plate -> vdmp (double unit TG) -----------------------------------------
* 15 ns (185-200) to clear up to 0.3 V: with twice the unit TG, tau = 1.45 kohm x 1 pF = 1.5 ns
* worst (ss -40 C), 10 tau. Its injection is common to all four plates, and the pair's
* differential is cleared again through inh before each window.
XN_d0p c0p dump_g vdmp vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 ; 2 x unit TG
XP_d0p c0p dump_gb vdmp vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
XN_d0m c0m dump_g vdmp vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
XP_d0m c0m dump_gb vdmp vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
XN_d1p c1p dump_g vdmp vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
XP_d1p c1p dump_gb vdmp vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
XN_d1m c1m dump_g vdmp vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
XP_d1m c1m dump_gb vdmp vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32

* ---- drivers: in -> gb (first gate, drives the PMOS gates) -> g (second, NMOS gates) ----------
* Loads, gate area x 8.5 fF/um2 plus overlap: unit TG PMOS gate about 26 fF, NMOS about 7 fF.
* First gate as strong as a Wn=1/Wp=2 inverter (about 3 kohm): 2 unit PMOS gates (52 fF) in
* about 0.2 ns; second Wn=0.5/Wp=1: NMOS gates only. cmp (4 unit TGs) and dump (4 double TGs)
* use 2x and 4x.
* Both windows close on the one int net through two identical NAND2 gates. int sits on the
* NMOS next to the output and on its own PMOS in each, so an int edge sees the same path in both.
* hsel only changes while int is low, so the select side's extra inverter is never timed.
XNa_hs hselb hsel vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; select only: 1 um keeps its
XPa_hs hselb hsel vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; input via clear of its output

* int0 = int AND NOT hsel: series NMOS at twice the inverter's width
XNa_i0 int0_gb int int0_s vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; NAND2
XNs_i0 int0_s hselb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPa_i0 int0_gb int vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPs_i0 int0_gb hselb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNb_i0 int0_g int0_gb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 2nd inverter
XPb_i0 int0_g int0_gb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* int1 = int AND hsel: as int0
XNa_i1 int1_gb int int1_s vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNs_i1 int1_s hsel vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPa_i1 int1_gb int vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPs_i1 int1_gb hsel vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNb_i1 int1_g int1_gb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPb_i1 int1_g int1_gb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XNa_ih inh_gb inh vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 unit TG: as int
XPa_ih inh_gb inh vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNb_ih inh_g inh_gb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPb_ih inh_g inh_gb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XNa_cm cmp_gb cmp vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 4 unit TGs: 2x
XPa_cm cmp_gb cmp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNb_cm cmp_g cmp_gb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPb_cm cmp_g cmp_gb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

XNa_dp dump_gb dump vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 ; 4 double TGs: 4x
XPa_dp dump_gb dump vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XNb_dp dump_g dump_gb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPb_dp dump_g dump_gb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58


.ends bpnet
