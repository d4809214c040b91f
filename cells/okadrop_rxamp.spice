* okadrop_rxamp: the receiver's input amplifier. An nfet_01v8_lvt differential pair with
* res_high_po loads, a tail mirrored from ibias and cut at the mirror gate by en, PMOS
* current bleeders beside the loads, and one symmetric clamp device across aop/aon.
* Ports: rxp rxn (line far end; common mode 0.55 to 0.7 vdd from okadrop_term), ibias (20 uA
* into this block's diode from a source that follows en), en (high = on), aop aon (aop rises
* when rxp - rxn rises), ng (the tail mirror's gate line, out: okadrop_schmitt mirrors its
* decision stage's tail from it, 10 uA a 4/0.5 unit, and it falls to vss with en), vdd vss.
*
* Levels: the tail is 12 x ibias (230 uA measured at tt, 0.41 mW); each side's bleeder supplies
* about a quarter of its pair device's current (27 of 111 uA at tt), so the load drop (0.68 V
* at tt, 0.76 V at ss_cold, where res_high_po is 10% higher) is that of a smaller current while
* the pair keeps its full current for gm: the outputs rest at 1.13 V (tt), 0.86 V (ss_cold) and
* 1.38 V (ff_hot) with the input common mode at 0.6 vdd, and the tail keeps Vds - Vdsat >= 94 mV
* down to 0.55 vdd (figures of the 12-unit tail of 20 uA; the 24-unit tail below has more).
* Gain for a 0.6 ns pulse (aop - aon over the pins): 9.4 at tt, 11 at ss_cold, 7.7 at ff_hot,
* short of the plan's 12: the pair's gm (1.9 to 2.3 mS) over the about 45 fF at each output
* (Schmitt input through Cc, pair drains, bleeder, clamp, wiring) limits the product of gain and
* bandwidth, and a higher load resistance would put the pair in triode at ss_cold, vcm = 0.7 vdd.
* Clamp: Mc (lvt) across aop/aon with its gate at vb = tail + Vgs(Md), Md a regular-Vt diode at
* 10 uA. Mc stays off until the lower output falls to about tail + (Vgs(Md) - Vgs(Mc)), then
* ties the two outputs, so + and - pulses clip at the same level before either pair device
* leaves saturation (Vds - Vdsat >= 57 mV for 150 mV pulses at ss_cold, vcm = 0.7 vdd), and the
* clip level follows the input common mode through the tail node. A diode pair across the
* outputs was too soft to hold the full tail current short of triode.
* Junction areas: diffusion 0.29 um long, ad = as = 0.29 w, pd = ps = 2 (w + 0.29) a strip;
* fingered devices count nf/2 drain strips and nf/2 + 1 source strips.
.subckt okadrop_rxamp rxp rxn ibias en aop aon ng vdd vss
* Input pair: lvt for headroom at ss_cold with vcm at 0.55 vdd; 40 um (8 fingers of 5 um) puts
* 120 uA in moderate inversion, gm/ID about 19 at tt and 17 at ff_hot; L = 0.25 rather than
* 0.15 quadruples ro (0.15 um gives ro near the load value and halves the gain).
XM1 aon rxp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XM2 aop rxn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* Loads: res_high_po 0.69 x 16 um, 8.1 kOhm at tt (525 Ohm + 471 Ohm/um).
XRLn vdd aon vss sky130_fd_pr__res_high_po w=0.69 l=16
XRLp vdd aop vss sky130_fd_pr__res_high_po w=0.69 l=16
* Bleeders: 4 x the diode Mb0 (fed 10 uA by Mbm), 27 uA a side at tt; L = 1 for ro well above
* the load.
XMbn aon pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbp aop pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb0 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Mbm: one mirror unit (4/0.5, 10 uA) into the PMOS diode.
XMbm pb ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Clamp bias: Mbv sends 10 uA through Md (regular Vt, 0.5/1 for a Vgs about 0.15 V above the
* lvt clamp's) from vb into the tail node.
XMbv vb pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd vb vb tail vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Clamp device: one symmetric lvt device, 4 um so it sinks most of the tail once on.
XMc aop vb aon vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Tail: 24 units of 4/0.5 as 24 fingers (240 uA, 10 uA a unit). Twice the width of a 20 uA
* unit halves the current density, so Vdsat is about 0.07 V instead of 0.1 V: at ss_cold, while
* vcm is still rising after a cold start, the tail then stays saturated and the outputs stop
* following vcm sooner (link_edges at ss_cold: wake 464 ns against more than 500 ns with 12
* units of 20 uA, where aop drifted 53 mV as vcm rose its last 0.1 V). L = 0.5 keeps the mirror
* gate line near 400 fF, which ibias recharges in about 15 ns after en.
XMt tail ng vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.5 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54
* Mirror input: two units at 10 uA each (20 uA).
XM0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Enable: a transmission gate from the diode to the mirror gate line, and a pull-down on that
* line; no switch in series with the tail. With en low the tail, bleeders and clamp bias are off.
* The gate is lvt: the line sits near 0.8 V, where a regular-Vt pair is nearly off at ss_cold
* and the line then took over 100 ns to recharge.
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
