* okadrop_rxamp: the receiver's input amplifier. An nfet_01v8_lvt differential pair with
* res_high_po loads, a tail mirrored from ibias and cut at the mirror gate by en, PMOS
* current bleeders beside the loads, and one symmetric clamp device across aop/aon.
* Ports: rxp rxn (line far end; common mode within the burst budget of 0.55 to 0.7 vdd), ibias
* (20 uA into this block's diode from a source that follows en), en (high = on), aop aon (aop
* rises when rxp - rxn rises), ng (the tail mirror's gate line, out: okadrop_schmitt mirrors its
* decision stage's tail from it in 4/0.5 units, 10 uA a unit by width, and it falls to vss with
* en), vdd vss.
*
* Where the figures come from: "amp_dc" is benches/amp_dc.sp (this block loaded by
* okadrop_schmitt, inputs held at DC behind 50 Ohm, input common mode vcm at 0.55 and 0.7 vdd),
* and "rx_sens", "tx_tau", "link_edges" are those benches, each run as `signoff sim
* signoff/okadrop.toml BENCH --corner C --samples 0`: the schematic, nominal devices, at tt /
* ss_cold / ff_hot in that order. A pair of figures "a / b" is at vcm 0.55 / 0.7 vdd. Figures
* marked as estimates come from no run of this schematic.
*
* Levels (amp_dc, at rest): the tail carries 205 / 214 uA at tt, 190 / 200 uA at ss_cold and
* 220 / 228 uA at ff_hot, less than the 240 uA of its width ratio (see the tail below); at tt
* that is 0.37 mW (1.8 V x 205 uA). Each side's bleeder supplies about a quarter of its pair
* device's current (27 of 99 uA at tt, 24 of 92 at ss_cold, 29 of 106 at ff_hot, vcm 0.55 vdd),
* so the load drop (vdd less the rest level: 0.58 / 0.62 V at tt, 0.60 / 0.65 V at ss_cold,
* 0.55 / 0.59 V at ff_hot) is that of a smaller current while the pair keeps its full current
* for gm. The outputs rest at 1.22 / 1.18 V at tt, 1.02 / 0.97 V at ss_cold and 1.43 / 1.39 V
* at ff_hot: they fall as vcm rises, since the tail's current grows with its drain voltage. The
* tail keeps Vds - Vdsat >= 249 mV at tt, 133 mV at ss_cold and 368 mV at ff_hot at vcm 0.55
* and 0.7 vdd with the inputs at rest or held at +-180 mV, least at rest with vcm at 0.55 vdd
* (amp_dc tail_margin_mv; row tail_margin, >= 50 mV).
* Gain, aop - aon over the pins: small-signal at DC 11.7 at tt, 13.1 at ss_cold, 9.7 at ff_hot
* (amp_dc gain_dc_055; within 2% at 0.7 vdd), falling 3 dB at 323, 274 and 396 MHz (amp_dc
* f3db_055_mhz); for a 0.6 ns pulse 8.4 at tt, 8.8 at ss_cold, 7.5 at ff_hot (rx_sens
* gain_diff), short of the plan's 12. The pair's gm (1.82 to 2.08 mS, amp_dc gm) over 76 to
* 87 fF at each output (amp_dc cout, the capacitance that one pole at f3db implies: the
* decision's coupled node through Cc, pair drains, bleeder, clamp, load poly, wiring) sets the
* product of gain and bandwidth (3.8 GHz at tt); a higher load resistance would trade bandwidth
* for DC gain at about that product and bring the rest level down towards the pair's headroom at
* ss_cold, vcm = 0.7 vdd (an estimate).
* Clamp: Mc (lvt) across aop/aon with its gate at vb = tail + Vgs(Md), Md a regular-Vt diode fed
* by Mbv. Mc is off at rest and turns on as the lower output falls to about tail + (Vgs(Md) -
* Vgs(Mc)); it then carries current from the higher output into the lower one and holds the
* lower one up, so + and - pulses clip at the same level before either pair device leaves
* saturation, and the clip level follows the input common mode through the tail node. With
* +-180 mV held at the pins (the link's largest far-end pulse, 173 mV at ff_hot: tx_tau far_mv), Mc
* carries 30 / 58 uA at tt (32 / 57 at ss_cold, 28 / 58 at ff_hot), aop - aon is 923 / 639 mV at
* tt (948 / 662 at ss_cold, 874 / 589 at ff_hot), the same in both signs, and the pair keeps
* Vds - Vdsat >= 133 mV at tt, 82 mV at ss_cold and 191 mV at ff_hot, least at vcm 0.7 vdd
* (amp_dc pair_margin_mv). A diode pair across the outputs was too soft to hold the full tail
* current short of triode (scratch runs of an earlier schematic, not repeated).
* Junction areas: diffusion 0.29 um long, ad = as = 0.29 w, pd = ps = 2 (w + 0.29) a strip;
* fingered devices count nf/2 drain strips and nf/2 + 1 source strips.
.subckt okadrop_rxamp rxp rxn ibias en aop aon ng vdd vss
* Input pair: lvt for headroom at ss_cold with vcm at 0.55 vdd; 40 um (8 fingers of 5 um) puts
* 92 to 111 uA a device in moderate inversion (amp_dc ipair over the corners and both vcm), gm/ID
* 19.4 at tt, 21.4 at ss_cold, 17.3 at ff_hot (amp_dc gm over ipair, vcm 0.55 vdd); L = 0.25
* rather than 0.15 raises ro about four times (an estimate: at 0.15 um ro was near the load
* value, and the pulse gain was 7.7 in scratch runs of an earlier schematic).
XM1 aon rxp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XM2 aop rxn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* Loads: res_high_po 0.69 x 16 um: 8.06 kOhm at tt, 8.85 at ss_cold, 7.21 at ff_hot (amp_dc
* rload_kohm; 525 Ohm + 471 Ohm/um at tt, a fit to the kit model, gives the same at tt).
XRLn vdd aon vss sky130_fd_pr__res_high_po w=0.69 l=16
XRLp vdd aop vss sky130_fd_pr__res_high_po w=0.69 l=16
* Bleeders: 4 x the diode Mb0 (fed by Mbm), 27 uA a side at tt, 24 at ss_cold, 29 at ff_hot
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
* left across Mbv: 386 to 457 mV at vcm 0.55 vdd and 194 to 233 mV at 0.7 vdd (amp_dc
* vb_headroom), under its Vdsat of about 0.4 to 0.5 V (an estimate from scratch op runs), so it
* runs in triode and Md carries 7.9 / 5.6 uA at tt, 7.0 / 5.0 at ss_cold, 8.7 / 6.0 at ff_hot
* (amp_dc iclampbias).
XMbv vb pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd vb vb tail vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Clamp device: one symmetric lvt device, 4 um; with +-180 mV held it carries 28 to 32 uA at
* vcm 0.55 vdd and 57 to 58 uA at 0.7 vdd (amp_dc iclamp), an eighth to a quarter of the tail.
XMc aop vb aon vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Tail: 24 units of 4/0.5 as 24 fingers, 12 times the diode's width (240 uA, 10 uA a unit, by
* width). It carries 205 / 214 uA at tt, 190 / 200 at ss_cold, 220 / 228 at ff_hot (amp_dc
* itail): the 4 um fingers give about 10% less than the diode's single 8 um finger at equal bias,
* and its drain sits below the diode's, for about 5% less again at tt, vcm 0.55 vdd (both
* estimates, from scratch op runs at tt). Twice the width of a 20 uA unit halves the current
* density: the model's Vdsat is 95 mV at tt, 81 at ss_cold, 113 at ff_hot (amp_dc tail_vdsat)
* against about 120 mV at tt for 12 units of 20 uA (an estimate from a scratch op run). At
* ss_cold, while vcm is still rising after a cold start, the tail then stays saturated and the
* outputs stop following vcm sooner (link_edges at ss_cold with the first, single-ended
* decision: wake 464 ns, against more than 500 ns with 12 units of 20 uA, where aop drifted
* 53 mV as vcm rose its last 0.1 V; earlier schematics). L = 0.5 keeps the mirror gate
* line near 400 fF, which ibias recharges in about 15 ns after en (estimates).
XMt tail ng vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.5 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54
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
* Estimated wire loads (schematic only, removed once drawn): the pair's drain straps to the
* loads and clamp, 15 um of met1 each, 2 fF; tail strap 20 um, 3 fF; mirror gate line 30 um, 4 fF.
Cwaop aop vss 2f
Cwaon aon vss 2f
Cwtail tail vss 3f
Cwng ng vss 4f
.ends okadrop_rxamp
