* okadrop_rxamp: the receiver's input amplifier. An nfet_01v8_lvt differential pair with
* res_high_po loads, a tail mirrored from ibias and cut at the mirror gate by en, PMOS
* current bleeders beside the loads, and one symmetric clamp device across aop/aon.
* Ports: rxp rxn (line far end; common mode within the burst budget of 0.55 to 0.7 vdd), ibias
* (20 uA into this block's diode from a source that follows en), en (high = on), aop aon (aop
* rises when rxp - rxn rises), ng (the tail mirror's gate line, out: okadrop_schmitt mirrors its
* decision stage's tail from it in 4/0.5 units, 10 uA a unit by width, and it falls to vss with
* en), vdd vss.
*
* Where the figures come from: "amp_dc" is benches/amp_dc.sp (this block, with the wire loads
* of the drawing, loaded by okadrop_schmitt, inputs held at DC behind 50 Ohm, input common mode
* vcm at 0.55 and 0.7 vdd), "rx_sens", "link_eye" and "link_edges" are those benches on the drawn
* core, extracted; each run as `signoff sim signoff/okadrop.toml BENCH --corner C --samples 0`
* (link_eye in signoff/okadrop_core.toml), nominal devices, at tt / ss_cold / ff_hot in that
* order. A pair of figures "a / b" is at vcm 0.55 / 0.7 vdd. Figures marked as estimates come
* from no run.
*
* What sets the sizes: the drawn receiver's recovery between opposite pulses 2 ns apart. Each
* pulse leaves a tail of the output time constant RL Cout, and the next pulse of the other sign
* starts from that tail. The loads are therefore low (5.8 kOhm at tt), with the tail current
* raised to keep the gain. With the drawing's wiring (aop and aon about 19 fF each) a first cut
* at 8 kOhm and 24 tail units gave the drawn core an eye of 0.598 UI at ss_cold (link_eye) and
* a least overdrive of 44 mV at 30 mV over 20 samples (rx_sens); docs/design-notes.md has the
* runs, with the tighter clamps tried and why the clamp stayed as it is.
*
* Levels (amp_dc, at rest): the tail carries 273 / 284 uA at tt, 253 / 266 uA at ss_cold and
* 292 / 303 uA at ff_hot, less than the 320 uA of its width ratio (see the tail below); at tt
* that is 0.49 mW (1.8 V x 273 uA). Each side's bleeder supplies about a fifth of its pair
* device's current (27 of 132 uA at tt, 24 of 123 at ss_cold, 30 of 142 at ff_hot, vcm 0.55
* vdd), so the load drop (vdd less the rest level: 0.61 / 0.65 V at tt, 0.63 / 0.68 V at
* ss_cold, 0.58 / 0.62 V at ff_hot) is that of a smaller current while the pair keeps its full
* current for gm. The outputs rest at 1.19 / 1.15 V at tt, 0.99 / 0.94 V at ss_cold and
* 1.40 / 1.36 V at ff_hot: they fall as vcm rises, since the tail's current grows with its drain
* voltage. The tail keeps Vds - Vdsat >= 235 mV at tt, 120 mV at ss_cold and 352 mV at ff_hot
* at vcm 0.55 and 0.7 vdd with the inputs at rest or held at +-180 mV, least at rest with vcm
* at 0.55 vdd (amp_dc tail_margin_mv; row tail_margin, >= 50 mV).
* Gain, aop - aon over the pins: small-signal at DC 11.0 at tt, 12.3 at ss_cold, 9.2 at ff_hot
* (amp_dc gain_dc_055; within 3% at 0.7 vdd), falling 3 dB at 371, 321 and 449 MHz (amp_dc
* f3db_055_mhz) with 95, 100 and 89 fF at each output (amp_dc cout: the decision's coupled
* node through Cc, pair drains, bleeder, clamp, load poly and the drawn wiring); for a 0.6 ns
* pulse 8.8 at tt, 9.1 at ss_cold, 8.0 at ff_hot (rx_sens gain_diff, drawn core), short of the
* plan's 12. The pair's gm (2.33 to 2.49 mS, amp_dc gm) over that capacitance sets the product
* of gain and bandwidth.
* Clamp: Mc (lvt) across aop/aon with its gate at vb = tail + Vgs(Md), Md a regular-Vt diode fed
* by Mbv. Mc is off at rest and turns on as the lower output falls to about tail + (Vgs(Md) -
* Vgs(Mc)); it then carries current from the higher output into the lower one and holds the
* lower one up, so + and - pulses clip at the same level before either pair device leaves
* saturation, and the clip level follows the input common mode through the tail node: the DC
* gain halves at aop - aon of about 0.71 V at tt, 0.75 V at ss_cold, 0.66 V at ff_hot and
* 0.46 V at ss, 1.62 V, 85 C (DC sweeps of this schematic at vcm 0.6 vdd, scratch deck, not
* kept). A tighter clip (Md at 0.5/2.5: 0.55 V at ss_cold) shortened the tail after each link
* pulse and opened the drawn eye at ss_cold by 0.03 UI, but its clip falls with temperature: at
* ss, 1.62 V, 85 C (0.28 V) it bit into the 30 mV pulses and all 20 samples lost them, and at
* ff, 1.98 V, 85 C with high passives it held the outputs together at rest (link_eye decoded
* nothing); Md stays at 0.5/1. With +-180 mV held at the pins (the link's largest far-end
* pulse, 173 mV at ff_hot: tx_tau far_mv), Mc carries 38 / 74 uA at tt (40 / 73 at ss_cold,
* 34 / 74 at ff_hot), aop - aon is 935 / 642 mV at tt (958 / 663 at ss_cold, 890 / 598 at
* ff_hot), the same in both signs, and the pair keeps Vds - Vdsat >= 111 mV at tt, 61 mV at
* ss_cold and 168 mV at ff_hot (amp_dc pair_margin_mv).
* Junction areas: diffusion 0.29 um long, ad = as = 0.29 w, pd = ps = 2 (w + 0.29) a strip;
* fingered devices count nf/2 drain strips and nf/2 + 1 source strips.
.subckt okadrop_rxamp rxp rxn ibias en aop aon ng vdd vss
* Input pair: lvt for headroom at ss_cold with vcm at 0.55 vdd; 40 um (8 fingers of 5 um) puts
* 123 to 149 uA a device in moderate inversion (amp_dc ipair over the corners and both vcm), gm/ID
* 18.4 at tt, 20.2 at ss_cold, 16.4 at ff_hot (amp_dc gm over ipair, vcm 0.55 vdd); L = 0.25
* rather than 0.15 raises ro about four times (an estimate: at 0.15 um ro was near the load
* value, and the pulse gain was 7.7 in scratch runs of an earlier schematic).
XM1 aon rxp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XM2 aop rxn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* Loads: res_high_po 0.69 x 11.25 um: 5.82 kOhm at tt, 6.39 at ss_cold, 5.21 at ff_hot (amp_dc
* rload_kohm); 0.7 of the first cut's 16 um, for the output time constant (above).
XRLn vdd aon vss sky130_fd_pr__res_high_po w=0.69 l=11.25
XRLp vdd aop vss sky130_fd_pr__res_high_po w=0.69 l=11.25
* Bleeders: 4 x the diode Mb0 (fed by Mbm), 27 uA a side at tt, 24 at ss_cold, 30 at ff_hot
* (amp_dc ibleed, vcm 0.55 vdd); L = 1 for ro well above the load.
XMbn aon pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbp aop pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb0 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Mbm: one mirror unit (4/0.5, 10 uA by width) into the PMOS diode; it carries 8.6 uA at tt,
* 7.5 at ss_cold, 9.5 at ff_hot (amp_dc iunit_055_ua), like the tail's units, less than its width
* ratio.
XMbm pb ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Clamp bias: Mbv, a copy of Mb0, sends Mb0's current through Md (regular Vt, 0.5/1 for a Vgs
* about 0.15 V above the lvt clamp's, an estimate) from vb into the tail node. Only vdd - vb is
* left across Mbv: 399 to 473 mV at vcm 0.55 vdd and 204 to 245 mV at 0.7 vdd (amp_dc
* vb_headroom), under its Vdsat of about 0.4 to 0.5 V (an estimate from scratch op runs), so it
* runs in triode and Md carries 8.0 / 5.8 uA at tt, 7.0 / 5.2 at ss_cold, 8.8 / 6.3 at ff_hot
* (amp_dc iclampbias).
XMbv vb pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd vb vb tail vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Clamp device: one symmetric lvt device, 4 um; with +-180 mV held it carries 34 to 40 uA at
* vcm 0.55 vdd and 73 to 74 uA at 0.7 vdd (amp_dc iclamp), an eighth to a quarter of the tail.
XMc aop vb aon vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Tail: 32 units of 4/0.5 as 32 fingers, 16 times the diode's width (320 uA, 10 uA a unit, by
* width); 8 units more than the first cut's 24, to keep the gain with the lower loads. It
* carries 273 / 284 uA at tt, 253 / 266 at ss_cold, 292 / 303 at ff_hot (amp_dc itail): the
* 4 um fingers give about 10% less than the diode's single 8 um finger at equal bias, and its
* drain sits below the diode's, for about 5% less again at tt, vcm 0.55 vdd (both estimates,
* from scratch op runs at tt). Twice the width of a 20 uA unit halves the current density: the
* model's Vdsat is 95 mV at tt, 81 at ss_cold, 113 at ff_hot (amp_dc tail_vdsat) against about
* 120 mV at tt for units of 20 uA (an estimate from a scratch op run). At ss_cold, while vcm is
* still rising after a cold start, the tail then stays saturated and the outputs stop following
* vcm sooner (link_edges at ss_cold with the first, single-ended decision: wake 464 ns, against
* more than 500 ns with 12 units of 20 uA, where aop drifted 53 mV as vcm rose its last 0.1 V;
* earlier schematics). L = 0.5 keeps the mirror gate line near 500 fF of gate, which ibias
* recharges in about 20 ns after en (estimates).
XMt tail ng vss vss sky130_fd_pr__nfet_01v8 w=128 l=0.5 nf=32 ad=18.56 as=19.72 pd=137.28 ps=145.86
* Mirror input: one 8/0.5 device, two units' width, at 20 uA; ng rests at 0.70 V at tt, 0.74 V at
* ss_cold, 0.65 V at ff_hot (amp_dc ng_v).
XM0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Enable: a transmission gate from the diode to the mirror gate line, and a pull-down on that
* line; no switch in series with the tail. With en low the tail, bleeders and clamp bias are off.
* The gate is lvt: the line sits at 0.65 to 0.74 V (amp_dc ng_v), where a regular-Vt pair is
* nearly off at ss_cold; with one the line took over 100 ns to recharge (scratch runs of an
* earlier schematic, not repeated).
XMsn ng en ibias vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsp ng enb ibias vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpd ng enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* enb: a minimum inverter.
XMip enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMin enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Wire loads for the schematic benches (left out of the LVS netlist), the drawn figures of the
* core's extraction (signoff extract signoff/okadrop_core.toml okadrop_core, each net's wiring
* summed to vss, less the wiring across the coupling MIMs, which okadrop_schmitt carries): aop
* 18.5 fF and aon 19.3 fF in all (the amplifier's lines and risers, the run across the vdd
* strap to the decision, the coupling MIMs' bottom plates), the tail node 31.5 fF, the mirror
* gate line ng (nbias in the core) 41.0 fF.
Cwaop aop vss 18.5f
Cwaon aon vss 19.3f
Cwtail tail vss 31.5f
Cwng ng vss 41f
.ends okadrop_rxamp
