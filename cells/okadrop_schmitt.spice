* okadrop_schmitt: the receiver's decision. AC coupling, a differential input stage whose
* hysteresis is a feedback current steered by PMOS devices from the output state (a Schmitt
* trigger), an inverter centred on its own threshold by a self-biased copy, and the output stage.
* Ports: aop aon (amplifier outputs), en (high = on), nbias (the amplifier's tail mirror gate
* line, 10 uA a 4/0.5 unit, at vss while en is low), rxout (NRZ out: high after a pulse with
* rxp above rxn), vdd vss.
*
* Signal path. aop and aon reach the coupled nodes cp and cn through equal MIM capacitors Cc;
* cp and cn are biased alike, each through Rb from the reference copy's output r. A differential
* stage (lvt nfet pair on cp/cn, pfet mirror, tail mirrored from nbias) turns cp - cn into a
* current into the decision input sin. So the decision sees only aop - aon: what is common to
* aop and aon (the common-mode climb under traffic, each pulse's common-mode part, the dip at
* each pulse onset, a supply step reaching both loads) reaches cp and cn alike and the pair
* rejects it.
*
* Decision input and its centring (R1). sin drives the inverter M1/M3, whose threshold VT is the
* one decision level at sin. sin is held through Rm by the centring copy C, a self-biased copy of
* that inverter (input joined to output), so with no current from the stage sin rests exactly on
* VT, and C follows VT with supply, temperature and process. The load on sin is Rm plus C's own
* output resistance, about 14 kOhm at tt (estimate): the pair's current, +-20 uA when fully
* switched, swings sin by about +-0.28 V, and sin settles in about 0.3 ns (14 kOhm on about
* 20 fF). A second copy R, unloaded, rests on VT too: it biases cp and cn (the pair's input
* common mode, about 0.8 V at tt) and gives benches this sample's threshold.
*
* Hysteresis (the Schmitt action). A current Ih (Mh, about 8 uA) is steered by two pfets, by the
* output state, into sin (state 1, rxout high) or into the mirror's diode dl (state 0), which
* takes Ih off the mirror's output. So sin rests Ih (Rm + Rc) above VT in state 1 and as far
* below it in state 0, and a pulse must bring Ih of its own through the pair to cross. Referred
* to the stage's input the half-window is about Ih / gm of the pair, and it is symmetric by
* construction: the feedback devices switch fully, so only Ih's size and the mirror set it.
*
* Enable sequence. en low opens the copies' footers and presets their outputs to vdd (so sin and,
* through the hold, cp and cn sit at vdd), and nbias at vss turns off the pair's tail and Ih.
* enl falls with en and rises about 100 ns after it (Rd Cd, a NAND with en and an inverter; a
* switch empties Cd when en falls). While enl is low, the inverter's footer is open, Mpre holds
* its output high (rxout = 0, state 0), and two equal transmission gates tie cp and cn to r, so
* both coupled nodes follow the amplifier's return (its tail is off with en and takes about
* 15 ns to return) and leave the hold equal; their common mode then settles slowly through Rb,
* and the pair ignores it. sin, held by C at low impedance, sees the footer's and the preset's
* switching only for a few tenths of a ns.
* Junction areas: diffusion 0.29 um long, ad = as = 0.29 w, pd = ps = 2 (w + 0.29) a strip;
* fingered devices count nf/2 drain strips and nf/2 + 1 source strips.
.subckt okadrop_schmitt aop aon en nbias rxout vdd vss
* Coupling capacitors, 12 x 12 um (297 fF at tt); the bottom plate (c1) faces the amplifier.
* Coupling time constant Rb (Cc + Cin): about 70 ns at tt, above the 50 ns floor (R3).
XCcp cp aop sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCcn cn aon sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* Bias of the coupled nodes: Rbp and Rbn 0.35 x 220 um res_high_po (221 kOhm at tt), equal and
* side by side, both from the reference copy's output r.
XRbp r cp vss sky130_fd_pr__res_high_po w=0.35 l=220
XRbn r cn vss sky130_fd_pr__res_high_po w=0.35 l=220
* Differential stage. Pair: nfet_01v8_lvt 12/0.5 in 2 fingers, 10 uA a side: weak to moderate
* inversion, gm about 0.2 mS; 6 um2 of gate keeps its offset near 2.2 mV sigma a device
* (the kit's 5.5 mV um); its gate, about 15 fF differential, is small beside Cc.
XMi1 dl cp ds vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2
XMi2 sin cn ds vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2
* Mirror load: pfet_01v8 6/0.6 (3.6 um2: about 3.1 mV sigma a device, the kit's 5.9 mV um;
* wide, so its diode sits as high as it can at ss_cold, 0.40 V, keeping the pair device under it
* saturated; the diode node loads about 35 fF, a 0.25 ns pole, estimate).
XMl1 dl dl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMl2 sin dl vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58
* Tail: two mirror units from nbias (8/0.5 in 2 fingers, 20 uA); off with en, as nbias is.
XMit ds nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
* Feedback current (the Schmitt's positive feedback). Mhn, one nbias unit (4/0.5, about 8 uA,
* Ih), is a sink that two nfet switches steer by the output state: Ms1 (gate rxout, high in
* state 1) takes Ih from the mirror's diode dl, so the mirror gives sin Ih more; Ms2 (gate o2,
* high in state 0) takes Ih from sin. So sin gets +Ih in state 1 and -Ih in state 0, through the
* same sink: the window is symmetric by construction, and the mirror's diode always carries at
* least its side's current (a first cut that steered a sourced Ih into the diode starved it in
* state 0 and slowed every rising decision; one that sourced 2 Ih against a sink of Ih was off
* centre by 12 to 19 mV, docs/design-notes.md). Switches: minimum length, gates at the rails.
XMhn hs nbias vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58
XMs1 dl rxout hs vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2 sin o2 hs vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sin's load: Rm, res_high_po 0.69 x 20 um (about 10 kOhm), to the centring copy C.
XRm c sin vss sky130_fd_pr__res_high_po w=0.69 l=10
* Decision inverter: pfet_01v8_lvt 2/0.7 and nfet_01v8_lvt 1/0.8 (lvt: at ss_cold, 1.62 V,
* regular devices leave a trip point where both sides are nearly off). Its threshold VT sits at
* 0.94 V at tt, 0.82 V at ss_cold, 1.07 V at ff_hot (DC runs), high enough for the pair's tail.
* Long channels for matching: 1.4 and 0.8 um2 keep the spread of VT between this inverter and
* its copies to about 4 mV sigma referred to the stage's input (16 seeds at tt, DC sweeps of
* this cell; at half these lengths it was 6.4 mV).
XM1 out sin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 out sin nf vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Footer: 2/0.15, a few mV below M3's source at the stage's current.
XM5 nf enl vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Preset: minimum pfet, holds out high while enl is low (the footer is open then).
XMpre out enl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Output stage: I1 out -> rxout, twice minimum to drive a kit inv_2 and its wire; I2 rxout -> o2
* (minimum). The steering pfets take rxout (low in state 0) and o2 (low in state 1).
XI1p rxout out vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XI1n rxout out vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI2p o2 rxout vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI2n o2 rxout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Hold: two equal transmission gates of lvt devices tie cp and cn to r while enl is low
* (regular-Vt gates at mid-rail stay nearly off at ss_cold). Equal gates inject equal charge
* into cp and cn when they open: common mode only.
XMhpn cp enlb r vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhpp cp enl r vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhnn cn enlb r vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhnp cn enl r vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Release delay: Rd 0.35 x 200 um res_high_po (200 kOhm) into Cd, cap_mim_m3_1 20 x 20 um
* (824 fF): 165 ns time constant, enl about 0.6 of it after en; Mdd empties Cd when en falls.
XRd en nd vss sky130_fd_pr__res_high_po w=0.35 l=200
XCd nd vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* Mdd, 4/0.15, empties Cd in about 3 ns (ss_cold), so a 5 ns low on en restarts the delay.
XMdd nd enb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* enlb = NAND(en, nd), enl = NOT(enlb): enl falls with en at once, rises when nd crosses the NAND's
* threshold (nd's slow edge only costs crowbar current once per enable).
XIdap enlb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIdbp enlb nd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIdan enlb en nds vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIdbn nds nd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XId2p enl enlb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XId2n enl enlb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Centring copy C: the decision inverter with input and output joined, at its size.
XMc1 c c vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc3 c c nfc vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc5 nfc en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcpre c en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Reference copy R: the same at the inverter's own size, unloaded but for Rb and the hold.
XMr1 r r vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr3 r r nfr vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr5 nfr en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrpre r en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* enb: a minimum inverter.
XMip enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMin enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Estimated loads (schematic only, removed once drawn): each MIM's bottom plate over the devices
* below it, about 144 um2 at 0.035 fF/um2, 5 fF; cp and cn 10 um of met1 to the pair, 1 fF;
* sin 20 um to the inverter, the mirror and Rm, 2 fF; ds, dl, hs 5 um, 1 fF; out, ob, o2 5 um
* each, 1 fF; c and r 10 um, 1 fF.
Cwbpp aop vss 5f
Cwbpn aon vss 5f
Cwcp cp vss 1f
Cwcn cn vss 1f
Cwsin sin vss 2f
Cwds ds vss 1f
Cwdl dl vss 1f
Cwhs hs vss 1f
Cwout out vss 1f
Cwo2 o2 vss 1f
Cwc c vss 1f
Cwr r vss 1f
.ends okadrop_schmitt
