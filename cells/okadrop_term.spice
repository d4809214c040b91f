* okadrop_term: centre-tapped line termination and the common-mode divider.
* Ports: rxp rxn (line far end), en (receiver enable, high = on), vcm (centre tap), vdd vss.
* rxp -- Rt/2 -- vcm -- Rt/2 -- rxn sets Rt, about 100 Ohm differential. A res_high_po divider
* from vdd to vss holds vcm at 0.6 vdd while en is high; en low opens both ends so the
* divider draws nothing in idle. vcm is decoupled on about 10 pF of cap_mim_m3_1.
* Where the figures come from: "link_prbs" and "amp_dc" are benches/link_prbs.sp and
* benches/amp_dc.sp, each run as `signoff sim signoff/okadrop.toml BENCH --corner C --samples 0`
* (the schematic, nominal devices); figures marked as estimates come from no run of this
* schematic.
* Junction areas: source/drain 0.29 um long (one contact), ad = as = 0.29 w, pd = ps = 2 (w + 0.29).
.subckt okadrop_term rxp rxn en vcm vdd vss
* Termination halves: generic poly, about 48.9 Ohm at w = l = 4 um at tt (an estimate from the
* kit model); 4 um wide keeps 1.5 mA pulses far below the poly current limit and mismatch under
* 1% (estimates).
XRtp rxp vcm sky130_fd_pr__res_generic_po w=4 l=4
XRtn vcm rxn sky130_fd_pr__res_generic_po w=4 l=4
* Divider: Thevenin about 5.5 kOhm at 0.6 vdd. res_high_po at w = 0.69 um is about 525 Ohm +
* 471 Ohm/um at tt (a fit to the kit model, an estimate; amp_dc measures okadrop_rxamp's 16 um
* load at 8.06 kOhm at tt, as the fit gives); l = 17.9 on top and 28.3 below hold vcm, before
* a burst, at 0.600 vdd at tt, 0.598 at ss_cold and 0.601 at ff_hot (link_prbs vcm_static_v:
* 1.080, 0.969 and 1.190 V).
* 5.5 kOhm on the 9.8 pF MIM is a 54 ns time constant, so vcm rises from 0 to within 1% in
* about 250 ns after en (estimates; the wake-up budget is 500 ns, and the receiver's coupling
* must settle after it). About 77 uA, 0.14 mW at tt (an estimate from the resistances).
XRtop ntop vcm vss sky130_fd_pr__res_high_po w=0.69 l=17.9
XRbot vcm nbot vss sky130_fd_pr__res_high_po w=0.69 l=28.3
* Enable switches at both ends of the divider. Ron of each (about 0.15 kOhm) is under 2% of
* its resistor and is included in the lengths above; off, they leak pA (estimates).
XMsp ntop enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsn nbot en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* enb for the top switch: a minimum inverter; it switches once per burst, so speed is free.
XMip enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMin enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* vcm decoupling: 70 x 70 um cap_mim_m3_1, about 9.8 pF at tt (an estimate from the kit
* model); it holds vcm against the common-mode share of each pulse.
* It sits over the receiver devices in the drawn core.
XCvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
* Estimated wire loads (schematic only, removed once drawn): rxp/rxn 20 um of met2 from the
* pads of the line to the pair, about 4 fF each; vcm 30 um to the MIM and divider, 5 fF;
* enb 5 um, 1 fF.
Cwrxp rxp vss 4f
Cwrxn rxn vss 4f
Cwvcm vcm vss 5f
Cwenb enb vss 1f
.ends okadrop_term
