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
* no static current.
* Where this departs from the paper's circuit: each stack has a kit poly ballast resistor in
* series on the line side. The pfets are pfet_01v8_hvt: at ff_hot a plain pfet_01v8 of l 0.15
* leaks about 57 nA/um with vdd across it, which put the idle transmitter at 1.6 uA; hvt leaks
* about 0.1 nA/um for 15 to 30% less drive. With switches alone, the up path (pfets) and the
* down path (nfets) both run in saturation at 1.5 mA, their currents barely depend on the line
* voltage, and the Tx balance point (where the up and down currents are equal, which sets the
* line common mode under traffic, R5) fell from 0.66 to 0.49 vdd at ss_cold for a 14% change
* in the down nfets. With the ballasts carrying most of the drop (1.0 of 1.6 V at tt), both
* stacks behave as resistors and the balance point is about vdd x R_down / (R_up + R_down):
* 0.656, 0.627 and 0.657 vdd at tt, ss_cold and ff_hot (tx_tau), moving under 0.015 for a 7%
* change in either path's switch width.
* Pulse current with the line at the balance point (tx_tau, stacks held on into okadrop_line and
* 2 x 50 Ohm with the centre tap floating): 1.57 mA at tt, 1.22 mA at ss_cold, 1.86 mA at ff_hot.
* Junction areas: diffusion 0.29 um long, ad = as = 0.29 w, pd = ps = 2 (w + 0.29); with nf
* fingers the drain takes the inner strips and the source the outer ones.
.subckt okadrop_tx d db dd ddb txp txn vdd vss
* ---- txp ----
* Up, delay switch (rail side), on while dd = 0: pfet 60 um in 10 fingers. The two up
* pfets in series take about 0.25 V of the drop at 1.5 mA, so they stay near triode and the
* up current is set mostly by the ballast below. nfet 1 um: its source sits within 0.3 V of
* vdd, so it barely conducts; it makes the switch complementary as the technique has it.
XMpudp mup dd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=60 l=0.15 nf=10 ad=8.7 as=10.4 pd=62.9 ps=75.5
XMpudn mup ddb vdd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Up, data switch (line side), on while d = 1: as the delay switch. The data switch is the one
* next to the line: the node between the two, held at vdd while the stack waits, gives its charge
* to the line at the start of its own pulse and takes none at the end of the other one.
XMpuap xup db mup vdd sky130_fd_pr__pfet_01v8_hvt w=60 l=0.15 nf=10 ad=8.7 as=10.4 pd=62.9 ps=75.5
XMpuan xup d mup vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Up ballast: res_generic_po w 4 l 15 um, about 0.19 kOhm (4 um wide, as the termination,
* for 2 mA pulses). With the down ballast it sets the pulse current and, as a ratio, the balance
* point: both stacks look like resistors, so their crossing stays put over the corners.
XRpu xup txp sky130_fd_pr__res_generic_po w=4 l=15
* Down ballast: res_generic_po w 4 l 37 um, about 0.46 kOhm.
XRpd txp xdp sky130_fd_pr__res_generic_po w=4 l=37
* Down, data switch (line side), on while d = 0: nfet 8 um in 2 fingers; pfet 1 um
* (its source sits near vss behind the ballast, so it barely conducts; kept for the
* complementary switch).
XMpdan xdp db mdp vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
XMpdap xdp d mdp vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Down, delay switch (rail side), on while dd = 1: as the data switch.
XMpddn mdp dd vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
XMpddp mdp ddb vss vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- txn: the mirror image of txp (d and db swapped, dd and ddb swapped), sizes equal ----
XMnudp mun ddb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=60 l=0.15 nf=10 ad=8.7 as=10.4 pd=62.9 ps=75.5
XMnudn mun dd vdd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnuap xun d mun vdd sky130_fd_pr__pfet_01v8_hvt w=60 l=0.15 nf=10 ad=8.7 as=10.4 pd=62.9 ps=75.5
XMnuan xun db mun vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRnu xun txn sky130_fd_pr__res_generic_po w=4 l=15
XRnd txn xdn sky130_fd_pr__res_generic_po w=4 l=37
XMndan xdn d mdn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
XMndap xdn db mdn vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnddn mdn ddb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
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
