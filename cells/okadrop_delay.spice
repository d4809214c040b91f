* okadrop_delay: current-starved delay line that sets the transmitter's pulse width tau.
* Ports: d db (complementary data from the pre-buffer), vcn (tau bias, NMOS gate voltage from
* the chip's bias: a programming current itau into a diode-connected nfet of w 0.5 l 20 um, then
* 10 kOhm), vcp (not used: this line starves with NMOS devices only; the bias ties the pin off),
* dd ddb (d and db delayed by tau), vdd vss.
* itau range (bias diode w 0.5 l 20): fast end 0.3 uA, nominal 0.1 uA, slow end 0.04 uA.
* The programming current is the only static current the line needs; with data static every
* stage is a plain CMOS gate and draws leakage alone.
*
* Two equal chains, d -> dd and db -> ddb, of four inverting stages each (an even count, so dd
* has d's polarity): two starved stages S1 S2, then two plain buffers B3 B4. In a starved stage
* only the falling output is slowed, by an nfet whose gate is vcn, so each data edge meets one
* starved fall in each chain (S1 on one edge, S2 on the other): both edges are set by the same
* NMOS current. For every edge one chain's slow fall trips a starved stage and the other's trips
* B3, so + and - pulses end alike.
* The starving nfet sits between the output and the switch nfet: the output's only extra load is
* its drain, and its source stays within millivolts of vss while it conducts (switch 1 um wide),
* so it mirrors the bias diode. l = 0.5 um with 1 um fingers tracks the l = 20 um diode within
* about 10% over the corners (narrow or short devices would not: 0.42 um wide at l = 0.25 spreads
* 2.4 times between ss and ff).
* vcn is decoupled on a 20 x 20 um cap_mim_m3_1 (about 0.8 pF): the starving gates' charge kicked
* by each edge moves it by under 5 mV, and the two chains kick it in opposite directions.
* Junction areas: diffusion 0.29 um long, ad = as = 0.29 w, pd = ps = 2 (w + 0.29); with nf
* fingers the drain takes the inner strips and the source the outer ones.
.subckt okadrop_delay d db vcn vcp dd ddb vdd vss
* ---- chain A: d -> dd ----
* S1: pfet 1 um charges the output and the starving source node quickly (the unstarved edge);
* starving nfet 3 um l 0.5 (3 fingers) carries about 90 itau; switch nfet 1 um.
XMa1p as1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa1c as1 vcn ax1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMa1n ax1 d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* S2: as S1.
XMa2p as2 as1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa2c as2 vcn ax2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMa2n ax2 as1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* B3: small, so the slow node it watches carries little load; trip near vdd/2.
XMa3p ab3 as2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMa3n ab3 as2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* B4: drives the delay switches' gates (about 35 um, 60 fF with wiring) in about 60 ps.
XMa4p dd ab3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.2
XMa4n dd ab3 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* ---- chain B: db -> ddb, equal to chain A ----
XMb1p bs1 db vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb1c bs1 vcn bx1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMb1n bx1 db vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb2p bs2 bs1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb2c bs2 vcn bx2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMb2n bx2 bs1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb3p bb3 bs2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMb3n bb3 bs2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMb4p ddb bb3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.2
XMb4n ddb bb3 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* ---- vcn decoupling ----
XCvcn vcn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* Estimated wire loads (schematic only, removed once drawn): stage outputs 4 um of met1, about
* 0.5 fF; vcn 40 um of met2 along both chains, about 6 fF (beside the MIM).
Cwas1 as1 vss 0.5f
Cwas2 as2 vss 0.5f
Cwab3 ab3 vss 0.5f
Cwbs1 bs1 vss 0.5f
Cwbs2 bs2 vss 0.5f
Cwbb3 bb3 vss 0.5f
Cwvcn vcn vss 6f
.ends okadrop_delay
