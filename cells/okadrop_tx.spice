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
* Sizing (runs of the stacks into the line and 2 x 50 Ohm with a floating centre tap, at the
* three corners): pulse current about 1.5 mA at tt, above 0.9 mA at ss_cold, about 2.1 mA at
* ff_hot. The Tx balance point (the common mode where the up and down currents are equal, which
* sets the line common mode under traffic) is held near 0.65 vdd at every corner: the up path
* is pfet-only in effect and weakens at ss_cold, so the down path gets a large pfet in its data
* switch that weakens with it, and the up:down pfet ratio sets the level.
* Junction areas: diffusion 0.29 um long, ad = as = 0.29 w, pd = ps = 2 (w + 0.29); with nf
* fingers the drain takes the inner strips and the source the outer ones.
.subckt okadrop_tx d db dd ddb txp txn vdd vss
* ---- txp ----
* up, delay switch (rail side): on while dd = 0. pfet 27 um: with the data pfet it sets the
* up strength (below); nfet 1 um: its source sits near vdd, so it barely conducts and is kept
* at 1 um to make the switch complementary as the technique has it.
XMpudp mup dd vdd vdd sky130_fd_pr__pfet_01v8 w=27 l=0.15 nf=6 ad=3.91 as=5.22 pd=28.7 ps=38.3
XMpudn mup ddb vdd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* up, data switch (line side): on while d = 1. Same pfet 27 um. The data switch is next to
* the line: the rail-side node, held at vdd while the stack waits, then gives its charge to the
* line at the start of the pulse it belongs to, and takes none at the end of the other pulse.
XMpuap txp db mup vdd sky130_fd_pr__pfet_01v8 w=27 l=0.15 nf=6 ad=3.91 as=5.22 pd=28.7 ps=38.3
XMpuan txp d mup vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* down, data switch (line side): on while d = 0. nfet 4.4 um; pfet 38 um: its source is the
* line near 0.6 vdd, so it carries a large share of the down current where the nfet saturates,
* and it weakens at ss_cold as the up pfets do, which holds the balance point flat over corners.
XMpdan txp db mdp vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 nf=2 ad=0.638 as=1.28 pd=4.98 ps=9.96
XMpdap txp d mdp vdd sky130_fd_pr__pfet_01v8 w=38 l=0.15 nf=8 ad=5.51 as=6.89 pd=40.3 ps=50.4
* down, delay switch (rail side): on while dd = 1. nfet 4.4 um; pfet 1 um: its source sits
* near vss, so it barely conducts (kept small, as above).
XMpddn mdp dd vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 nf=2 ad=0.638 as=1.28 pd=4.98 ps=9.96
XMpddp mdp ddb vss vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- txn ----
* The mirror image of txp: d and db swapped, dd and ddb swapped, sizes equal.
XMnudp mun ddb vdd vdd sky130_fd_pr__pfet_01v8 w=27 l=0.15 nf=6 ad=3.91 as=5.22 pd=28.7 ps=38.3
XMnudn mun dd vdd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnuap txn d mun vdd sky130_fd_pr__pfet_01v8 w=27 l=0.15 nf=6 ad=3.91 as=5.22 pd=28.7 ps=38.3
XMnuan txn db mun vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMndan txn d mdn vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 nf=2 ad=0.638 as=1.28 pd=4.98 ps=9.96
XMndap txn db mdn vdd sky130_fd_pr__pfet_01v8 w=38 l=0.15 nf=8 ad=5.51 as=6.89 pd=40.3 ps=50.4
XMnddn mdn ddb vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 nf=2 ad=0.638 as=1.28 pd=4.98 ps=9.96
XMnddp mdn dd vss vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Estimated wire loads (schematic only, removed once drawn): the stacks' middle nodes, 10 um of
* met1 each, about 2 fF; txp/txn 10 um of met2 to the cell edge, about 2 fF.
Cwmup mup vss 2f
Cwmdp mdp vss 2f
Cwmun mun vss 2f
Cwmdn mdn vss 2f
Cwtxp txp vss 2f
Cwtxn txn vss 2f
.ends okadrop_tx
