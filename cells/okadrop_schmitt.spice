* okadrop_schmitt: the receiver's decision. AC coupling, a differential input stage whose
* hysteresis is a feedback current steered by the output state (a Schmitt trigger: positive
* feedback from the output to the stage's current balance), an inverter centred on its own
* threshold by a self-biased copy, and the output stage.
* Ports: aop aon (amplifier outputs), en (high = on), nbias (the amplifier's tail mirror gate
* line; a 4/0.5 unit on it carries about 8 uA, amp_dc; at vss while en is low), rxout (NRZ out:
* high after a pulse with rxp above rxn), vdd vss.
* Figures below are from schematic runs of schmitt_dc (nominal devices unless said) at tt /
* ss_cold / ff_hot, or are marked as estimates.
*
* Signal path. aop and aon reach the coupled nodes cp and cn through equal MIM capacitors Cc;
* cp and cn are biased alike, each through Rb from the reference copy's output r. A differential
* stage (lvt nfet pair on cp/cn, pfet mirror, tail mirrored from nbias) turns cp - cn into a
* current into the decision input sin. So the decision sees only aop - aon: what is common to
* aop and aon (the common-mode climb under traffic, each pulse's common-mode part, the dip at
* each pulse onset, a supply step reaching both loads) reaches cp and cn alike and the pair
* rejects it (rx_supply: a 5% step of vdd in 1 ns costs the held state at most 13 mV of margin).
*
* Decision input and its centring (R1). sin drives the inverter M1/M3, whose threshold VT is the
* one decision level at sin (r_final_v 0.86 / 0.75 / 0.97 V). sin is held through Rm by the
* centring copy C, a self-biased copy of that inverter (input joined to output), so with no
* current from the stage sin rests on VT, and C follows VT with supply, temperature and process.
* A second copy R, unloaded, rests on VT too: it biases cp and cn (the pair's input common mode,
* high enough for the pair's tail at ss_cold) and gives benches this sample's threshold.
*
* Hysteresis. A sink Ih (about 10 uA at tt, estimate from amp_dc's unit current) is steered by
* the output state: in state 1 (rxout high) it takes Ih from the mirror's diode, so the mirror
* gives sin Ih more; in state 0 it takes Ih from sin. So sin rests Ih (Rm + Rc) above VT in
* state 1 and as far below it in state 0 (sin0_minus_r -97 / -132 / -78 mV), and a pulse must
* bring Ih of its own through the pair to cross. Referred to the stage's differential input the
* half-window is about Ih / gm: h_mv 36.2 / 34.4 / 39.0 mV (the plan's 40 +- 8), centred on the
* bias within 4.4 mV (centre_minus_bias_mv -1.0 / 3.1 / -4.3; 20 seeds at tt: sigma 4.6 mV,
* h 32.5 to 39.6 mV, sigma 1.8). The window is the lower half of the plan's: with Ih at 12 uA
* (46.0 / 44.6 / 48.5 mV) the decision input rested further from its threshold, so at ss,
* 1.62 V, 85 C a 30 mV pulse 2 ns after one of the other sign did not bring it back across in
* time (1 of 20 samples lost 11 pulses, several kept under 40 mV of overdrive; rx_sens on the
* drawn core); at 10 uA every sample decodes there with at least 88 mV.
*
* Cost: 144 / 79 / 234 uA at rest in state 0 (i_rest0_ua; the inverter's two copies run at their
* threshold and take most of it), 0.26 mW at tt; delay from cp - cn passing 0.1 V to rxout at
* mid-supply 0.49 to 0.68 ns falling and 0.80 ns rising at ss_cold (probes of link_prbs's deck:
* the rising decision goes through the mirror), and the link's latency row holds (link_edges);
* area about that of the two Cc and the release capacitor, 12 x 12, 12 x 12 and 20 x 20 um of
* MIM over the devices (estimate).
*
* Enable sequence. en low opens the copies' footers and presets their outputs to vdd (so sin and,
* through the hold, cp and cn sit at vdd), and nbias at vss turns off the pair's tail and Ih.
* enl falls with en and rises 83 to 130 ns after it (release_ns; Rd Cd, a NAND with en and an
* inverter; a switch empties Cd when en falls). While enl is low, the inverter's footer is open,
* Mpre holds its output high (rxout = 0, state 0), and two equal transmission gates tie cp and
* cn to r, so both coupled nodes follow the amplifier's return (its tail is off with en and
* takes about 15 ns to return) and leave the hold equal: the release is a common-mode step on
* cp and cn, which the pair rejects, and sin, held by C at low impedance, sees the footer's and
* the preset's switching for a few tenths of a ns (link_prbs: back within 5 mV of its rest
* 0.51 to 0.65 ns after enl rises, |cp - cn| under 1 mV). Footer, preset and hold switch on the
* same edge: there is no longer a high-impedance decision node for that edge to kick.
* Junction areas: diffusion 0.29 um long, ad = as = 0.29 w, pd = ps = 2 (w + 0.29) a strip;
* fingered devices count nf/2 drain strips and nf/2 + 1 source strips.
.subckt okadrop_schmitt aop aon en nbias rxout vdd vss
* Coupling capacitors, 12 x 12 um (297 fF at tt); the bottom plate (c1) faces the amplifier.
* Coupling time constant Rb (Cc + Cin): about 100 ns at tt and 125 ns at ss_cold (estimate),
* above the 50 ns floor (R3); twice that floor, so the undershoot after each pulse, which eats
* the held state's margin, is small (at 221 kOhm it cost the state-1 hold about 30 mV at
* ss_cold, link_prbs).
XCcp cp aop sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCcn cn aon sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* Bias of the coupled nodes: Rbp and Rbn 0.35 x 330 um res_high_po (331 kOhm at tt), equal and
* side by side, both from the reference copy's output r.
XRbp r cp vss sky130_fd_pr__res_high_po w=0.35 l=330
XRbn r cn vss sky130_fd_pr__res_high_po w=0.35 l=330
* Differential stage. Pair: nfet_01v8_lvt 12/0.5 in 2 fingers, about 17 uA a side: weak to
* moderate inversion, gm about 0.3 mS (estimate); 6 um2 of gate keeps its offset near 2.2 mV
* sigma a device (the kit's 5.5 mV um); its gate, about 15 fF differential, is small beside Cc.
XMi1 dl cp ds vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2
XMi2 sin cn ds vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2
* Mirror load: pfet_01v8 12/0.5 in 2 fingers (6 um2: about 2.4 mV sigma a device, the kit's
* 5.9 mV um). Wide, so its Vsg is low and its diode rests at 0.44 V at ss_cold: at 4/0.5 the
* diode fell to 0.28 V in a rising decision while the pair's common source rose to 0.26 V, and
* the pair device under it left saturation (probes of link_prbs's deck). Ml2 is 8% wider than
* its diode: the diode sits below sin, which sits at VT, and with equal widths that drain
* difference put the window 4 to 10 mV off centre (schmitt_dc); 13 um brings it within 4.1 mV
* at the three corners.
XMl1 dl dl vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2
XMl2 sin dl vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.5 nf=2 ad=1.885 as=3.77 pd=13.6 ps=27.2
* Tail: four mirror units from nbias (16/0.5 in 4 fingers, about 34 uA at tt, estimate from
* amp_dc's unit current); off with en, as nbias is. Four units rather than two: a faster
* mirror and a larger swing at sin (the rising decision at ss_cold).
XMit ds nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* Feedback current (the Schmitt's positive feedback). Mhn, 4.7/0.5 on nbias (about 10 uA, Ih,
* sized for the half-window), is a sink that two nfet switches steer by the output state: Ms1
* (gate rxout, high in state 1) takes Ih from the mirror's diode dl, so the mirror gives sin Ih
* more; Ms2 (gate o2, high in state 0) takes Ih from sin. So sin gets +Ih in state 1 and -Ih in
* state 0, through the same sink: the window is symmetric by construction, and the mirror's
* diode always carries at least its side's current (a first cut that steered a sourced Ih into
* the diode starved it in state 0 and slowed every rising decision; one that sourced 2 Ih
* against a sink of Ih was off centre by 12 to 19 mV, docs/design-notes.md). Switches: minimum
* length, gates at the rails.
XMhn hs nbias vss vss sky130_fd_pr__nfet_01v8 w=4.7 l=0.5 ad=1.363 as=1.363 pd=9.98 ps=9.98
XMs1 dl rxout hs vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2 sin o2 hs vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sin's load: Rm, res_high_po 0.69 x 10 um (about 5.2 kOhm), to the centring copy C. With C's
* own output resistance it makes the stage's gain into sin about 2.7 (sin0_minus_r over h_mv at
* tt); at twice the length the rising decision was slower (larger swings to cross).
XRm c sin vss sky130_fd_pr__res_high_po w=0.69 l=10
* Decision inverter: pfet_01v8_lvt 2/0.5 and nfet_01v8_lvt 1.5/0.6 (lvt: at ss_cold, 1.62 V,
* regular devices leave a trip point where both sides are nearly off). Its copies C and R are
* the same devices. Channels between the first cut's 0.35/0.4 (faster, but 6.4 mV sigma of
* offset referred to the stage's input and about 1.5 times the copies' current) and 0.7/0.8
* (4.3 mV, but a slow rising decision at ss_cold), from scratch DC sweeps of this cell with 16
* seeds at tt. The nfet was 1/0.6 until the core was drawn: on the extracted core its pull-down
* of out (the rising decision) put the link's latency at 1.992 ns at ss_cold, against the 2 ns
* row; at 1.5/0.6 (and the copies with it, so the centring holds) it is 1.928 ns (link_edges,
* extracted). The cell gives 4.9 mV sigma of centre (schmitt_dc, 20 seeds at tt).
XM1 out sin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 out sin nf vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.6 ad=0.435 as=0.435 pd=3.58 ps=3.58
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
XMc3 c c nfc vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.6 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMc5 nfc en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcpre c en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Reference copy R: the same at the inverter's own size, unloaded but for Rb and the hold.
XMr1 r r vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr3 r r nfr vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.6 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMr5 nfr en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrpre r en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* enb: a minimum inverter.
XMip enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMin enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Wire loads for the schematic benches (left out of the LVS netlist), the drawn figures of the
* core's extraction (signoff extract signoff/okadrop_core.toml okadrop_core, each net's wiring
* summed to vss): the wiring across each coupling MIM as Magic extracts it (12.7 fF, beside the
* MIM itself), cp 10.6 fF and cn 9.9 fF besides it; sin 4.9, ds 4.3, dl 6.4, hs 2.8, out 1.1,
* o2 1.7, c 3.6, r 10.6 fF. The bottom plates' own load on aop and aon is in okadrop_rxamp.
Cwccp cp aop 12.7f
Cwccn cn aon 12.7f
Cwcp cp vss 10.6f
Cwcn cn vss 9.9f
Cwsin sin vss 4.9f
Cwds ds vss 4.3f
Cwdl dl vss 6.4f
Cwhs hs vss 2.8f
Cwout out vss 1.1f
Cwo2 o2 vss 1.7f
Cwc c vss 3.6f
Cwr r vss 10.6f
.ends okadrop_schmitt
