* okadrop_delay: current-starved delay line that sets the transmitter's pulse width tau.
* Ports: d db (complementary data from the pre-buffer), vcn (tau bias: the gate voltage of the
* chip's reference, a programming current itau into a diode-connected nfet of w 0.5 l 20 um,
* reaching the pin through 10 kOhm), vcp (not used: this line starves with NMOS devices only;
* the bias ties the pin off), dd ddb (d and db delayed by tau), vdd vss.
* itau range (reference nfet w 0.5 l 20): fast end 0.3 uA, nominal 0.12 uA, slow end 0.05 uA
* (vcn 0.88, 0.75 and 0.67 V at tt; scratch deck of tx_top, schematic). Pulse width at the Tx
* output (tx_tau, FWHM, schematic): fast end 0.39 / 0.47 / 0.36 ns, nominal 0.79 / 0.92 /
* 0.70 ns, slow end 1.87 / 2.36 / 1.62 ns at tt / ss_cold / ff_hot.
* The programming current is the only static current the line needs: with data static every
* stage is a plain CMOS gate and draws leakage alone. Outputs are full-swing CMOS levels for any
* vcn in the range above and any vcp; with vcn at 0 (no bias) a starved stage cannot fall and
* dd/ddb stop following d/db (the bias must be up before data moves).
*
* Two equal chains, d -> dd and db -> ddb, of four inverting stages each (an even count, so dd
* has d's polarity): two starved stages S1 S2, then two plain buffers B3 B4. In a starved stage
* only the falling output is slowed, by an nfet whose gate is vcn, so each data edge meets one
* starved fall in each chain (S1 on one edge, S2 on the other): both edges are set by the same
* NMOS-set current. For each edge one chain's slow fall trips a starved stage and the other's
* trips B3, and each pulse ends on one signal of each chain, so + and - pulses come out alike.
* The starving nfet sits between the output and the switch nfet: the output's extra load is only
* its drain (shared between fingers), and with a 3 um switch its source sits 29 mV above vss
* mid-fall at the fast end (scratch deck, schematic, every corner), so it mirrors the reference.
* l 0.35 um in 1 um fingers tracks the l 20 um reference within 8% over the three corners (DC
* runs: 8 um carries 253, 403 and 607 times itau at 0.05, 0.12 and 0.3 uA at tt; 232 to 268, 392
* to 405 and 605 to 607 over the corners); 0.42 um wide at l 0.25 spread 2.4 times between ss
* and ff, and l 0.5 nearly doubles the gate charge for the same current.
* pfets: pfet_01v8 of l 0.18 in the starved stages and B3 (its lower threshold than hvt trips
* the next stage earlier; at ff_hot it leaks 0.1 to 0.6 nA/um against about 37 nA/um at l 0.15),
* and pfet_01v8_hvt in B4 (about 0.005 nA/um; DC runs at ff_hot, schematic). The transmitter
* side (tx_top) draws 6 to 8 nA at ff_hot with data static (scratch deck, schematic, itau apart).
* vcn is decoupled on a 20 x 20 um cap_mim_m3_1 (about 0.8 pF, an estimate from the kit's
* 2 fF/um2) beside the starving gates' 0.2 pF (an estimate): the charge that each edge moves at
* a starving gate shifts vcn by 5.9 to 6.3 mV at the fast end (scratch deck, schematic, tt,
* ss_cold, ff_hot), and the two chains move it in opposite directions.
* Junction areas: diffusion 0.29 um long, ad = as = 0.29 w, pd = ps = 2 (w + 0.29); with nf
* fingers the drain takes the inner strips and the source the outer ones.
.subckt okadrop_delay d db vcn vcp dd ddb vdd vss
* ---- chain A: d -> dd ----
* S1: pfet 4 um (the unstarved rise also charges the starving nfet's source node, through
* about 17 fF of its gate (an estimate), to 0.33 to 0.40 V; 4 um does both, the output rising in
* 97 ps (10 to 90%) at ss_cold (scratch deck, schematic), and in S2 a strong pfet trips S2
* before S1's slow fall has gone far); starving nfet 8 um l 0.35 in 8 fingers (about 400 itau at
* the nominal, DC runs above); switch nfet 3 um.
XMa1p as1 d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMa1c as1 vcn ax1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.35 nf=8 ad=1.16 as=1.45 pd=10.3 ps=12.9
XMa1n ax1 d vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* S2: as S1.
XMa2p as2 as1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMa2c as2 vcn ax2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.35 nf=8 ad=1.16 as=1.45 pd=10.3 ps=12.9
XMa2n ax2 as1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* B3: 1.5/3 um, a light load on the slow node (about 5 fF, an estimate); drives B4 at a fan-out
* of 4. At 1.1/2.2 um the line draws 0.009 pJ less an edge but B4's slower edge widens the pulse,
* which costs 0.011 pJ more (scratch deck, tt, schematic).
XMa3p ab3 as2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMa3n ab3 as2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* B4: 6/12 um drive the delay switches' gates (52 um, about 0.09 pF with wiring, an estimate):
* dd rises in 85 / 118 / 101 ps and falls in 79 / 75 / 88 ps (10 to 90%) at tt / ss_cold / ff_hot,
* as 8/16 um did into the first cut's 70 um (85 / 117 / 102 and 83 / 81 / 90 ps; scratch deck,
* schematic); against 8/16 um into the same load, 0.028 pJ less an edge in the line and 0.018 pJ
* less in the pulse at tt (scratch deck). The pfet keeps the first cut's 4 um fingers, three of
* them (an odd count: drain and source take two strips each); the nfet is one finger of 6 um,
* since two of 3 um fall in a kit bin refused at ff_hot.
XMa4p dd ab3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMa4n dd ab3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* ---- chain B: db -> ddb, equal to chain A ----
XMb1p bs1 db vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb1c bs1 vcn bx1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.35 nf=8 ad=1.16 as=1.45 pd=10.3 ps=12.9
XMb1n bx1 db vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMb2p bs2 bs1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb2c bs2 vcn bx2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.35 nf=8 ad=1.16 as=1.45 pd=10.3 ps=12.9
XMb2n bx2 bs1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMb3p bb3 bs2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMb3n bb3 bs2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMb4p ddb bb3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMb4n ddb bb3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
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
