* okadrop_term: centre-tapped line termination and the common-mode divider.
* Ports: rxp rxn (line far end), en (receiver enable, high = on), vcm (centre tap), vdd vss.
* rxp -- Rt/2 -- vcm -- Rt/2 -- rxn sets Rt = 100 Ohm differential. A res_high_po divider
* from vdd to vss holds vcm near 0.6 vdd while en is high; en low opens both ends so the
* divider draws nothing in idle. vcm is decoupled on about 10 pF of cap_mim_m3_1.
* Junction areas: source/drain 0.29 um long (one contact), ad = as = 0.29 w, pd = ps = 2 (w + 0.29).
.subckt okadrop_term rxp rxn en vcm vdd vss
* Termination halves: generic poly 48.9 Ohm at w = l = 4 um (tt run of the kit model);
* 4 um wide keeps 1.5 mA pulses far below the poly current limit and mismatch under 1%.
XRtp rxp vcm sky130_fd_pr__res_generic_po w=4 l=4
XRtn vcm rxn sky130_fd_pr__res_generic_po w=4 l=4
* Divider: Thevenin 11 kOhm at 0.6 vdd. res_high_po at w = 0.69 um is 525 Ohm + 471 Ohm/um
* (tt run of the kit model), so 18.3 kOhm on top is l = 37.7 and 27.5 kOhm below is l = 57.3.
* 40 uA through 45.8 kOhm costs 72 uW at 1.8 V, inside the divider's 0.07 mW budget.
XRtop ntop vcm vss sky130_fd_pr__res_high_po w=0.69 l=37.7
XRbot vcm nbot vss sky130_fd_pr__res_high_po w=0.69 l=57.3
* Enable switches at both ends of the divider. Ron of each (about 0.3 kOhm at w = 4) is under
* 2% of its resistor and cancels to first order (equal share top and bottom); off, they leak pA.
XMsp ntop enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsn nbot en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* enb for the top switch: a minimum inverter; it switches once per burst, so speed is free.
XMip enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMin enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* vcm decoupling: 70 x 70 um cap_mim_m3_1 = 9.8 pF (tt run), about 110 ns with the divider.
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
