* okadrop_tx: stacked-switch return-to-zero transmitter.
* Ports: d db (complementary data), dd ddb (the same delayed by tau), txp txn (line near end),
* vdd vss.
* Technique: "Highly Energy-Efficient On-Chip Pulsed-Current-Mode Transmission Line
* Interconnect" (Maekawa et al., 2010), sections 3.2 and 3.2.1, Figs. 6(b) and 9. Per line, a
* stack of two CMOS switches (nfet and pfet driven by complementary signals) from vdd to the
* line and a stack of two from the line to vss. On txp the up stack conducts while d = 1 and
* dd = 0 (tau after a rising data edge) and the down stack while d = 0 and dd = 1 (tau after a
* falling edge); txn is the mirror image. Each data edge thus launches one signed current pulse
* of width tau. The two stacks of a line never conduct together: at a data edge the delay
* switches still hold the old state, which opens one of the two stacks, and at a dd edge the
* data switches do; with data static every stack has one switch open, so the transmitter draws
* no static current. At the fast end of tau, d and db are within 10% of their new rail 270 to
* 420 ps before dd and ddb have moved 10% from their old one, and the charge that flows while
* all four switches of a line conduct at once is under 0.001 fC over a rising and a falling
* edge, against 430 fC or more a pulse (scratch deck of tx_top into the line, schematic; tt,
* ss_cold, ff_hot and ff_hot at 1.62 V).
* Where this departs from the paper's circuit: each stack has a kit poly ballast resistor in
* series on the line side. The pfets are pfet_01v8_hvt: at ff_hot a plain pfet_01v8 of l 0.15
* leaks about 40 nA/um with vdd across it, so about 1.8 uA in one 44 um switch (an estimate);
* hvt leaks under 0.01 nA/um for 16 to 18% less drive in triode and 27 to 32% less in
* saturation (DC runs, schematic, tt, ss_cold, ff_hot). With switches alone (the first cut),
* the up path (pfets) and the down path (nfets) both ran in saturation, their currents barely
* depended on the line voltage, and the Tx balance point (where the up and down currents are
* equal, which sets the line common mode under traffic, R5) fell from 0.66 to 0.49 vdd at
* ss_cold for a 14% change in the down nfets (schematic; docs/design-notes.md). With the
* ballasts carrying most of the drop (1.06 of the 1.65 V across the two stacks at tt), both
* stacks behave as resistors and the balance point is about vdd x R_down / (R_up + R_down):
* 0.654, 0.626 and 0.676 vdd at tt, ss_cold and ff_hot (tx_tau, schematic), moving at most
* 0.012 at any corner for a 7% change in either path's switch width (DC runs of tx_tau's held
* pulse state, schematic).
* Pulse current, set by the far-end pulse at ss_cold: the line at the balance point (tx_tau's
* ibal_ma, stacks held on into okadrop_line and 2 x 50 Ohm with the centre tap floating) carries
* 1.16 mA at tt, 0.90 mA at ss_cold and 1.35 mA at ff_hot, and the nominal pulse reaches the far
* end at 117, 99 and 128 mV (tx_tau's far_mv, schematic): 10.4 dB over the receiver's 30 mV at
* ss_cold, against the plan's 10 dB margin. Energy per edge at the nominal itau 2.74 pJ at tt,
* 1.91 pJ of it the pulse (tx_tau); the whole link draws 1.41 mW at 500 Mb/s PRBS at tt
* (link_prbs, schematic).
* Loop resistance in the held pulse state (DC runs, schematic; tt / ss_cold / ff_hot): up pfets
* 199 / 297 / 170 Ohm, up ballast 275 / 306 / 252 Ohm, down ballast 642 / 715 / 588 Ohm, down
* nfets 312 / 341 / 353 Ohm, line and termination 127 / 145 / 110 Ohm. The pfets' rise at
* ss_cold is the largest, which is why they are not made narrower: a narrower pair puts more of
* the loop in the one element that weakens most at ss_cold, and the ss_cold pulse then falls
* faster than tt's; a wider one adds gate charge on d, db, dd and ddb at every edge.
* Junction areas: diffusion 0.29 um long, ad = as = 0.29 w, pd = ps = 2 (w + 0.29); with nf
* fingers the drain takes the inner strips and the source the outer ones.
.subckt okadrop_tx d db dd ddb txp txn vdd vss
* ---- txp ----
* Up, delay switch (rail side), on while dd = 0: pfet 44 um in 6 fingers of 7.33 um. The two
* up pfets in series take 0.23 V of the drop at tt (DC run), so they stay near triode and the
* up current is set mostly by the ballast below. Fingers of 7 um or more: at ff_hot the kit's
* hvt pfet model gives an on-resistance per um that halves between fingers of 4.9 and 7 um and
* is flat beyond (tt and ss_cold move under 2%; DC runs, schematic), so fingers of 5.5 um put
* the ff_hot balance 0.045 lower for a 7% narrower pfet. nfet 1 um: its source sits within
* 0.25 V of vdd (DC runs), so it barely conducts; it makes the switch complementary as the
* technique has it.
XMpudp mup dd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=44 l=0.15 nf=6 ad=6.38 as=8.51 pd=45.7 ps=61.0
XMpudn mup ddb vdd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Up, data switch (line side), on while d = 1: as the delay switch. The data switch is the one
* next to the line: the node between the two, held at vdd while the stack waits, gives its charge
* to the line at the start of its own pulse and takes none at the end of the other one.
XMpuap xup db mup vdd sky130_fd_pr__pfet_01v8_hvt w=44 l=0.15 nf=6 ad=6.38 as=8.51 pd=45.7 ps=61.0
XMpuan xup d mup vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Up ballast: res_generic_po w 4 l 22.5 um, 275 Ohm at tt (DC run), 4 um wide as the
* termination. With the down ballast it sets the pulse current and, as a ratio, the balance
* point: both stacks look like resistors, so their crossing stays put over the corners.
XRpu xup txp sky130_fd_pr__res_generic_po w=4 l=22.5
* Down ballast: res_generic_po w 4 l 52.5 um, 642 Ohm at tt (DC run).
XRpd txp xdp sky130_fd_pr__res_generic_po w=4 l=52.5
* Down, data switch (line side), on while d = 0: nfet 6 um in one finger (the two take 0.36 V
* at tt, DC run); two fingers of 3 um fall in a kit model bin refused at ff_hot (make bincheck).
* pfet 1 um (its source sits near vss behind the ballast, so it barely conducts; kept for the
* complementary switch).
XMpdan xdp db mdp vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMpdap xdp d mdp vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Down, delay switch (rail side), on while dd = 1: as the data switch.
XMpddn mdp dd vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMpddp mdp ddb vss vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- txn: the mirror image of txp (d and db swapped, dd and ddb swapped), sizes equal ----
XMnudp mun ddb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=44 l=0.15 nf=6 ad=6.38 as=8.51 pd=45.7 ps=61.0
XMnudn mun dd vdd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnuap xun d mun vdd sky130_fd_pr__pfet_01v8_hvt w=44 l=0.15 nf=6 ad=6.38 as=8.51 pd=45.7 ps=61.0
XMnuan xun db mun vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRnu xun txn sky130_fd_pr__res_generic_po w=4 l=22.5
XRnd txn xdn sky130_fd_pr__res_generic_po w=4 l=52.5
XMndan xdn d mdn vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMndap xdn db mdn vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnddn mdn ddb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMnddp mdn dd vss vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Estimated wire loads (schematic only, removed once drawn): the nodes inside the stacks, 10 um
* of met1 each, about 2 fF; txp/txn 10 um of met2 to the cell edge, about 2 fF.
Cwmup mup vss 2f
Cwxup xup vss 2f
Cwxdp xdp vss 2f
Cwmdp mdp vss 2f
Cwmun mun vss 2f
Cwxun xun vss 2f
Cwxdn xdn vss 2f
Cwmdn mdn vss 2f
Cwtxp txp vss 2f
Cwtxn txn vss 2f
.ends okadrop_tx
