* okadrop_prebuf: complementary data for the stacked-switch transmitter.
* Ports: din (NRZ data from a kit standard cell), d (= din), db (= not din), vdd vss.
* Two inverter chains from din into equal final drivers: two stages to d, three to db. The
* three-stage path runs each stage at a lower fan-out so that both paths have the same delay
* (logical effort: 1+6 and 1+5 against 1+2.5, 1+2.5 and 1+5), and both are plain inverters,
* so they move alike over the corners, but not exactly: the three-stage path is relatively
* faster at ss_cold and slower at ff_hot. A cross-coupled pair across d/db, a quarter of the
* final drivers, pulls the two crossings together: skew at most 9, 17 and 9 ps at tt, ss_cold
* and ff_hot, and 20 ps at ff_hot with vdd at 1.62 V (tx_tau; with a pair of a sixth, 17 ps at
* ff_hot and 31 ps at ff_hot and 1.62 V). din meets two small inverters, about 9 fF (a first
* stage that passed din through a transmission gate to a final driver's gate loaded din so that
* a kit buf_2 edge took 0.55 ns).
* din to d: 0.16 / 0.24 / 0.16 ns at tt / ss_cold / ff_hot.
* pfets are pfet_01v8_hvt: at ff_hot a pfet_01v8 of l 0.15 leaks about 57 nA/um with vdd across
* it, the hvt one about 0.1 nA/um; the final stage's off pfet alone would have leaked 0.7 uA.
* Load on each of d and db: the transmitter's data switches (about 70 um of gate) and the
* first stage of one delay chain (7 um), about 0.13 pF with wiring.
* Junction areas: diffusion 0.29 um long, ad = as = 0.29 w, pd = ps = 2 (w + 0.29); with nf
* fingers the drain takes the inner strips and the source the outer ones.
.subckt okadrop_prebuf din d db vdd vss
* d path, first inverter: 1/2 um, drives the final stage at a fan-out of about 6.
XMa1p xa din vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa1n xa din vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* db path, first inverter: equal to the d path's (din sees both alike).
XMb1p xb1 din vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb1n xb1 din vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* db path, middle inverter: 2.5/5 um, fan-out about 2.5 each side.
XMb2p xb2 xb1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6
XMb2n xb2 xb1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* Final drivers, equal: 6/12 um drive about 0.13 pF (fan-out about 5). The nfet is one finger:
* 6 um in 2 fingers falls in a kit model bin with a negative mobility at ff_hot.
XMdp d xa vdd vdd sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2
XMdn d xa vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMbp db xb2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2
XMbn db xb2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
* Cross-coupled pair, 1.5/3 um: it pulls the later of d/db toward the earlier one's crossing.
XMkdp db d vdd vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMkdn db d vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMkbp d db vdd vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMkbn d db vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* Estimated wire loads (schematic only, removed once drawn): xa, xb1, xb2 5 um of met1, 1 fF.
Cwxa xa vss 1f
Cwxb1 xb1 vss 1f
Cwxb2 xb2 vss 1f
.ends okadrop_prebuf
