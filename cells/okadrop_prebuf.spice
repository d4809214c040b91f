* okadrop_prebuf: complementary data for the stacked-switch transmitter.
* Ports: din (NRZ data from a kit standard cell), d (= din), db (= not din), vdd vss.
* Two inverter chains from din into equal final drivers: two stages to d, three to db. The
* three-stage path runs each stage at a lower fan-out so that both paths have the same delay
* (fan-outs about 5 and 4 against 2.5, 2.2 and 4), and a cross-coupled pair across d/db pulls
* the two crossings together.
* The d/db skew at a data edge is the sum of two parts: the two paths' mean delays differ (path
* part), and rising outputs cross vdd/2 before or after falling ones (rise/fall part, which
* enters the rising and the falling data edge with opposite signs). With pfet_01v8_hvt in every
* stage (the first cut) the rise/fall part followed the corner, since hvt pfets weaken against
* the nfets in the cold: 14 ps at ss_cold, -2 ps at ff_hot with vdd at 1.62 V, while the path
* part went from +3 to -15 ps; skew 17.2 and 16.9 ps there (tx_tau, schematic), and 12.5 and
* 20.1 ps into the lighter transmitter of 44 um switches. Every pfet is now a pfet_01v8 at
* l 0.18, which tracks the nfets over the corners, and the final stage and the pair have the
* p/n ratio at which rising and falling outputs cross together. d/db skew (tx_tau, schematic):
* 3.5 / 5.4 / 1.9 ps at tt / ss_cold / ff_hot, 3.5 ps at ff_hot with vdd at 1.62 V and 2.4 ps at
* ss_cold with vdd at 1.98 V; over 20 fixed-seed mismatch samples at most 6.1 / 10.0 / 3.6 ps,
* and 6.4 ps at ff_hot and 1.62 V (scratch deck of tx_top into the line, schematic; the hvt
* first cut gave 25.2 ps at ss_cold there). Budget (architecture): 20 ps.
* din to d (tx_tau's lat_pre_ns, rising edge): 0.156 / 0.223 / 0.127 ns at tt / ss_cold /
* ff_hot, against the plan's 0.15 ns. A first stage of 1.4/2.8 um gains 10 ps but puts the
* falling-edge skew at -19.5 ps at ss_cold (scratch deck, schematic): its own rise/fall
* mismatch grows with the final stage it drives.
* Leakage: at ff_hot a pfet_01v8 of l 0.15 leaks about 40 nA/um with vdd across it, one of
* l 0.18 0.1 to 0.6 nA/um at the widths used here (DC runs, schematic); the transmitter side
* draws 6 to 8 nA at ff_hot with data static (scratch deck, schematic, itau apart), and the whole
* core idles at 0.723 uA there (idle, schematic; 0.721 uA with the first cut's hvt pfets).
* din meets two small inverters, about 10 fF (an estimate; a first stage that passed din
* through a transmission gate to a final driver's gate loaded din so that a kit buf_2 edge took
* 0.55 ns).
* Load on each of d and db: the transmitter's data switches (52 um of gate) and the first stage
* of one delay chain (7 um), about 0.1 pF with wiring (an estimate).
* Junction areas: diffusion 0.29 um long, ad = as = 0.29 w, pd = ps = 2 (w + 0.29); with nf
* fingers the drain takes the inner strips and the source the outer ones.
.subckt okadrop_prebuf din d db vdd vss
* d path, first inverter: 1.1/2.2 um, drives the final stage at a fan-out of about 5.
XMa1p xa din vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.18 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMa1n xa din vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
* db path, first inverter: equal to the d path's (din sees both alike).
XMb1p xb1 din vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.18 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMb1n xb1 din vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
* db path, middle inverter: 2.7/5.4 um, fan-out about 2.5 from the first stage and 2.2 into the
* final one.
XMb2p xb2 xb1 vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=0.18 ad=1.566 as=1.566 pd=11.38 ps=11.38
XMb2n xb2 xb1 vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
* Final drivers, equal: 5.5/12 um drive about 0.1 pF (fan-out about 4); d rises in 91 ps (10 to
* 90%) at tt and 130 ps at ss_cold (scratch deck, schematic). The p/n ratio of 2.2 puts the
* rise/fall part of the skew within 5 ps at every corner, the path part within 3 ps (tx_tau);
* 12/4.5 left rising outputs 6 to 8 ps early, 12/4 11 to 13 ps (scratch deck, schematic). The
* nfet is one finger: 6 um in 2 fingers falls in a kit model bin with a negative mobility at
* ff_hot.
XMdp d xa vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.18 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMdn d xa vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58
XMbp db xb2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.18 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMbn db xb2 vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58
* Cross-coupled pair, 1.4/3.2 um (about a quarter of the final drivers, at their p/n ratio): it
* pulls the later of d/db toward the earlier one's crossing. Without it the skew reaches 20.5 ps
* at ss_cold, for 17 ps less delay at tt and 0.06 pJ less per edge (scratch deck, schematic);
* with hvt pfets at 2:1 a larger pair added skew, since its nfet sped the falling output more
* than its pfet the rising one.
XMkdp db d vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.18 ad=0.928 as=0.928 pd=6.98 ps=6.98
XMkdn db d vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMkbp d db vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.18 ad=0.928 as=0.928 pd=6.98 ps=6.98
XMkbn d db vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
* Estimated wire loads (schematic only, removed once drawn): xa, xb1, xb2 5 um of met1, 1 fF.
Cwxa xa vss 1f
Cwxb1 xb1 vss 1f
Cwxb2 xb2 vss 1f
.ends okadrop_prebuf
