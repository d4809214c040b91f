# okadrop: design notes

Each design failure met on the way, with its cause and its fix. Figures name the run that
showed them; all are schematic runs (transistors with estimated wire loads) unless they say
otherwise.

## Benches and tools

**The line's coupled inductors stopped ngspice at the first data edge.** `signoff sim ...
link_prbs --corner tt`: "timestep too small" at 160.05 ns, the start of the first din ramp.
The same deck ran with the mutual coupling removed, or with k = 0.70, so the K-coupled
ladder (k = 0.755) was the trigger: at the breakpoint the step is cut to almost nothing and
the coupled-inductor companion matrix becomes ill-conditioned. 0.1 fF from every node to
ground (`cshunt`) cured tt but not ss_cold; `trtol = 1` (tighter truncation control) with
the 0.1 fF cured every corner. Fix: `.option cshunt=1e-16 trtol=1` in every deck that holds
the line, with the reason beside it. The line stays a coupled RLGC ladder.

**Every deck with a .control block ran its transient twice.** In batch mode ngspice runs the
netlist's analyses again after the control block; the second pass doubled the run time and
its `.meas ... param=` lines failed ("insertnumber: fails"), so signoff read no power figure.
Fix: the control block ends with `quit`.

**A measure cannot use another measure's result as its threshold.** `.meas tran t when
v(vcm)='vcm_end-0.01'` stopped ngspice ("Undefined parameter"). Fix: wake-up figures are
taken in the control block from vectors (`vecmax` over a mask of the instants out of band),
which also cannot fail silently.

**The line's dielectric conductance was a DC path to ground.** `signoff sim ... link_prbs
--corner tt`: vcm rested at 0.575 vdd instead of the divider's 0.6 vdd, and 3.75 uA flowed
down each line at DC. Cause: G (oxide loss, taken at 1 GHz) was written as plain resistors to
ground, so 22 of them (2.6 MOhm each) loaded the divider; SiO2 conducts nothing at DC. Fix:
each G in series with a blocking capacitor of 1% of the section's ground C (G acts above
100 kHz); a first try with a blocking C as large as the ground C stored enough charge behind
2.6 MOhm to slow vcm's wake-up, so it was made small. A test holds that no Rg reaches ground
except through a capacitor.

**The unit interval was refused at ss_cold.** `signoff sim ... link_edges --corner ss_cold`:
"din edge spacing 16.04 ns is not a whole multiple of the unit interval 1.9914 ns". Cause: the
standard cell driving din is slower on one edge; a plain slope fit of edge time against bit
index was pulled by the long runs of the edges pattern, and the 8-bit spacing then missed by
5.4% of a UI. Fix: tools/linkmeas.py fits the UI and a rise/fall skew together, starting from
the shortest rise-to-rise or fall-to-fall spacing (which holds no skew), and checks each
spacing after the skew is taken out; tests with 60 ps of skew in both signs.

## Termination and wake-up

**A cold start was not ready 500 ns after enable.** `signoff sim ... link_edges` from a
discharged vcm (second review, case 1): at tt the Schmitt input was still 16 mV below its bias
when the first edge came, and vcm still 14 mV low. Cause: the divider's 11 kOhm on 9.8 pF
(108 ns) took about 500 ns to settle, the amplifier's outputs fell by 0.7 V as the pair turned
on and then kept drifting with vcm, and the coupling (56 to 85 ns) carried both drifts onto the
Schmitt input. Fixes: the divider's Thevenin resistance was halved to 5.5 kOhm (54 ns, 0.14 mW
instead of 0.07); the tail was rebuilt as 24 units of 10 uA (it had been 12 units of 20 uA), so
its Vdsat falls from about 0.1 to 0.07 V and it stays saturated while vcm rises at ss_cold.
Result (link_edges in the signoff run, schematic): wake 313 ns tt, 464 ns ss_cold, 222 ns
ff_hot, no errors.

## Transmitter (okadrop_prebuf, okadrop_delay, okadrop_tx); runs of tx_tau and scratch decks

**Balance point jumped at ss_cold with switch-only stacks.** Both the up pfets and the down
nfets ran saturated, so their currents were flat in line voltage: a 14% change of the down
nfet width moved the balance from 0.66 to 0.49 vdd at ss_cold. Fix: a generic-poly ballast in
each stack (0.19 kOhm up, 0.46 kOhm down) carries most of the drop, so the balance is a
resistor ratio: 0.656 / 0.627 / 0.657 vdd at tt / ss_cold / ff_hot.

**Idle leakage of the transmitter side was 2.8 uA at ff_hot.** pfet_01v8 at l 0.15 leaks about
57 nA/um at 85 C, fast. Fix: pfet_01v8_hvt for the wide switches (about 0.1 nA/um) and
pfet_01v8 at l 0.18 elsewhere; the transmitter side now leaks 5 to 15 nA there.

**The starving mirror spread 2.4 times between ss and ff.** 0.42 um wide, l 0.25 starving
devices against an l 20 bias diode do not track. Fix: l 0.35 in 1 um fingers: within 8%.

**Starved current came out about half the DC value.** A 1 um switch left 45 mV on the starving
device's source, and that node's charge slowed the fast edge. Fix: 3 um switch, 4 um pfet.

**The fast end missed at ss_cold (0.67 ns) after the move to hvt.** The next starved stage
tripped late and the buffer chain into 0.12 pF of switch gates was slow. Fix: stronger
starved-stage pfets, a 16/8 final buffer, two buffers instead of four.

**din's edge took 0.55 ns at ss_cold.** A pass-gate input stage put a driver's gate on din.
Fix: light two- and three-inverter paths into equal drivers.

**Pre-buffer skew was 31 ps at ff_hot, 1.62 V.** Fix: a 1.5/3 um cross-coupled pair; 19.6 ps
there (a crossing run once, outside CI), 8.7 ps at tt.

**A planted fault that stopped the line is no catch.** Wiring the starving gates to vcp (tied
to vss) stopped every pulse, so no width printed and the run was void. The fault now wires them
to vdd, a slip that still gives a number: widths of 0.24 to 0.39 ns, pulse_width_long missed.

**Invalid kit model bins simulate silently.** signoff's start-up file sets ng_nomodcheck, so a
geometry with a non-physical bin (nfet w 6 nf 2 at ff: negative u0) runs without a word. Every
transmitter geometry was first checked once by hand; now tools/bincheck.py (make bincheck, in
CI) runs every MOSFET geometry of cells/ at each corner with ngspice's model checks on.

**A 7% narrower up pfet moved the ff_hot balance point by 0.045.** While cutting the pulse
current (tx_tau, schematic): 44 um of up pfet in 8 fingers of 5.5 um gave balance 0.58 vdd at
ff_hot and 0.52 at ff_hot with vdd at 1.62 V for 40 um. Cause: at ff_hot the kit's hvt pfet
model gives an on-resistance per um that halves between fingers of 4.9 and 7 um and is flat
beyond (tt and ss_cold move under 2%; DC runs); the first cut's 6 um fingers sat on that slope
too. Fix: 6 fingers of 7.33 um; a 7% change of either path's width now moves the balance by at
most 0.012 at every corner.

**The pulse current's cut stops at the ss_cold far end.** Raising both ballasts in proportion and
narrowing the switches cut the link's power at tt from 1.585 to 1.397 mW (link_prbs, first-cut
receiver), and tx_tau's far-end pulse at ss_cold fell to 99 mV against the 95 mV of 10 dB over
30 mV. Cause: the up pfets' resistance rises by half from tt to ss_cold (199 to 297 Ohm, DC
runs), so narrowing them lowers ss_cold's pulse faster than tt's, and widening them costs gate
charge on every edge. Left there; a shorter nominal pulse (itau 0.14 uA) would save a further
0.05 mW but leaves ff_hot's nominal width 2% above 0.6 ns.

**Pre-buffer skew followed the corner with hvt pfets.** With the lighter transmitter load the
skew at ff_hot and 1.62 V rose to 20.1 ps (budget 20 ps). Cause: with hvt pfets the rise/fall
part of the skew swung from +14 ps at ss_cold to -2 ps at ff_hot 1.62 V, and the path part from
+3 to -15 ps; a larger cross pair at the hvt 2:1 ratio made it worse (its nfet speeds the falling
output more than its pfet the rising one). Fix: standard-Vt pfets at l 0.18 and a 2.2 p/n ratio
in the final stage and the pair: 3.5 ps at ff_hot 1.62 V, at most 5.4 ps at the three corners
(tx_tau); worst of 20 seeds 10.0 ps at ss_cold (scratch deck).

**Switch-current overlap is not shoot-through.** A first check counted charge while the rail-side
switches of both stacks conducted and found 14 to 20 fC at ff_hot. Cause: the down stack's
inner node discharging at the dd edge while the pulse's tail still flows. Fix (to the check,
scratch deck): count only while all four switches of a line conduct: under 0.001 fC per pair of
edges, against at least 430 fC per pulse.

**Extracted wiring on d and db put the link's latency over 2 ns at ss_cold.** With the core
extracted (capacitance only) the latency rose from 1.536 ns (schematic) to 2.192 ns; deleting
the parasitics of d and db alone gave back about 81 ps. Cause: d and db ran from the
pre-buffer at the block's right end along met1 channel tracks 0.46 um apart to splits over
S2's starving nfet and back along both halves to the switches (about 110 um each), beside dd
and ddb for 21 um in each half and on verticals 0.18 um apart; magic's sidewall coupling at
0.16 um is about 0.1 fF/um a side. d 42.5 fF (9.6 fF of it to dd), db 43.6 fF. Fix (first
step): d and db leave their drivers on met3 over the nfet rows and split over the up switches,
S1 takes its gate from the met3 feed, the switch-side tracks end at the switches, data tracks
are 0.23 um wide, and db crosses to the cross-coupled pair on met3. d and db 32.9 fF (d-dd
2.0 fF, d-db 3.9 fF), dd 29.3 fF, ddb 28.8 fF; latency 2.174 ns at ss_cold (link_edges on the
extracted core), still over the limit. A first build lost din's track (cut with the old split
code): LVS found din's four gates open and DRC an mcon without met1.

## Receiver (okadrop_rxamp, okadrop_schmitt); runs of rx_sens, schmitt_dc and scratch decks

**Pair at L = 0.15 gave a gain of 7.7.** The lvt device's ro was about the load. Fix: L = 0.25.

**Plain loads could not give gain 12.** It needed over 1 V of drop: triode at ss_cold. Fix:
PMOS bleeders carry a quarter of each side's current. Gain is still short of 12 (bandwidth).

**Diode clamps across the outputs were too soft.** 150 mV pulses put the pair in triode at vcm
0.7 vdd. Fix: one lvt device across the outputs, gated at tail + Vgs of a regular-Vt diode.

**M4's gate from the stage output (as the reference paper's Fig. 12 draws it)** left the
copies' mean 10 to 20 mV off the window centre: the gate sat between the rails at the copies'
rest point. Fix: M4's gate from o2, two inverters on; centre minus bias now within 2.3 mV.

**Long channels gave a flat window but a slow stage; short channels a spread window.** Fix: an
lvt M3 of 1/0.4: h 39.7 to 45.2 mV over the corners.

**The 5 ns preset set rxout at release.** With the tail cut the outputs rose to vdd and the
Schmitt input followed; after enable it came back from above the window. Fix: a hold switch ties
the input to its bias while en is low and 85 to 130 ns after (RC, NAND with en, 4 um discharge).

**Regular-Vt transmission gates near 0.8 V were almost off at ss_cold** (tail return over 100
ns, hold switch failing). Fix: lvt gates.

**The dummy side's bias resistor hung from the bias node** loaded it with its MIM; the bias
settled after more than 500 ns. Fix: it hangs from copy A.

**20 kOhm mean resistors loaded the copies by about 4 mV each.** Fix: 100 kOhm.

## Differential decision (okadrop_schmitt, second cut)

The first cut's decision took aop alone (single-ended P-Schmitt); common-mode and supply motion
at aop reached it (design review D1). These are the failures met on the way to the differential
decision. Runs: `signoff sim signoff/okadrop.toml BENCH --corner C` (schematic) unless named as
DC sweeps of the cell alone (scratch decks, not kept).

**A low-impedance decision node cannot be the mean of two loaded copies.** First differential
cut: a pair with a mirror load driving the P-Schmitt's input, held through 14.7 kOhm by the two
replica copies (held off, held on) so that it rests at the window's centre. DC sweeps at tt: copy
B (feedback device on) has about 4.5 times copy A's output resistance, so the current that flows
between the copies pulled B 34 to 41 mV off its threshold and A 8 to 14 mV, and the window sat 9
to 28 mV off the decision input's rest. Cause: a self-biased copy is a source of a few kOhm, and
the two copies differ. Fix: the hysteresis moved into the differential stage as a steered
feedback current, so the decision input drives a plain inverter with one threshold, held by one
self-biased copy through Rm; no current flows in that copy at rest, and a second, unloaded copy
reads the threshold for the benches.

**Steering a sourced feedback current into the mirror's diode starved it.** The window needs the
feedback current Ih to be about the pair's side current (Ih / gm of 40 mV at gm/ID near 20).
Sourcing Ih into the diode in state 0 left the diode about 2 uA, and every rising decision waited
for it: link_prbs at ss_cold, latency_max 1.84 to 2.27 ns. Fix: a sink, taken from the diode in
state 1 and from the decision input in state 0; the diode never carries less than its side.
A try that sourced 2 Ih against a constant sink of Ih put the window 12 to 19 mV off centre
(schmitt_dc: the source-to-sink ratio).

**Equal mirror widths left the window 11 to 14 mV off centre** (schmitt_dc, three corners). Cause:
the mirror's diode sits near vdd - 1.15 V, the decision input near the inverter's threshold,
0.3 V higher, so the pair's and the mirror's drains differ and so do their currents. Fix: the
mirror's output device 8 to 12% wider than its diode (now 13 against 12 um: centre within
4.1 mV at the three corners).

**The mirror's diode crushed the pair device under it at ss_cold.** link_prbs probes at ss_cold,
a rising decision: the diode node fell to 0.28 V while the pair's common source, following the
driven gate, rose to 0.26 V. Fix: the mirror widened from 4/0.5 to 12/0.5 um (the diode rests at
0.44 V there, and its lower Vsg keeps the pair device saturated).

**The rising decision was the slow one, and stayed so.** The decision inverter and its copies at
2/0.7 and 1/0.8 um cut the offset's spread from 6.4 to 4.3 mV sigma (DC sweeps, 16 seeds), but
with the mirror then starved the link's latency at ss_cold was 2.27 ns (link_prbs, over the
2 ns row). Steps, each a link_prbs run at ss_cold: inverter at 2/0.35 and 1/0.4 with rxout one
stage after it, 1.84 ns; the sink steering and the inverter at 2/0.5 and 1/0.6 (5.6 mV sigma,
schmitt_dc with 20 seeds at tt), 1.76 ns; three tail units, 1.72 ns; Rm halved, 1.66 ns; four
units and the wider mirror, 1.56 ns. Cause: in state 0 only the pair's side current less Ih
reaches the decision input at once, the rest arrives through the mirror, and the inverter then
needs about 0.3 ns. The latency row (2 ns) holds (link_edges 1.55 ns at ss_cold); the plan's
1.4 ns budget stays on the pending list.

**The undershoot after each pulse cost the held state its margin.** link_prbs at ss_cold with 10
seeds: hold_margin_mv down to 26.8 mV (row hold_margin, at least 30) in state 1, with a coupling
resistor of 221 kOhm. Cause: each clipped pulse at the coupled nodes (about 0.75 V for a ns)
leaves an undershoot of its area over the coupling time constant, about 20 mV at the stage's
input after a dense stretch, which the stage's gain carries to the decision input. Fix: 331 kOhm
(time constant about 100 ns at tt, 125 ns at ss_cold, estimate): 53.4 to 118.5 mV over the same
seeds, and link_prbs starts data three of those time constants after the release.

**Scratch decks disagreed with signoff's runs.** A deck run with plain ngspice gave the amplifier's
rest 40 mV away from signoff's run, and DC sweeps of the decision differed by a few mV. Cause:
signoff's start-up file sets `ngbehavior=hsa` (with num_threads=1, ng_nomodcheck), which the
kit's models need. Fix: scratch decks run with a `.spiceinit` holding the same lines; every
figure in the cells' comments comes from signoff's runs.

**link_prbs stopped with ss devices and low passives.** `make crossings`: "timestep too small" at
the first din ramp at the crossing ss_cold_rclow (ss devices, res, cap and metal low), with the
decks' cshunt and trtol. Cause: trapezoidal integration with the coupled line at that
breakpoint. Fix: `method=gear` in the decks that hold the line (link_prbs, link_edges, idle);
the same change moved the ss_cold figures by under 0.1% (power 0.03%, latency 2 ps).

**The amplifier's comment had gone stale.** Its figures were written for an earlier 12-unit tail
and quoted the width ratio as the current (the tail carries 190 to 228 uA, not 240). Fix: the
amp_dc block bench prints levels, currents, margins and gain at each corner, and the comment
cites it. Left as it is (no row misses): the clamp bias source runs in triode at vcm 0.7 vdd,
so the clamp bias current is 5 to 6 uA there instead of about 10 (amp_dc iclampbias).

## Layout (layout/okadrop_core.py); runs of signoff run okadrop_core.toml and link_edges

**The extracted decision missed the latency row at ss_cold.** link_edges on the extracted core
gave a rising latency of 2.192 ns, against 1.536 ns on the schematic and a 2 ns limit. Cause: the
decision's out carried 3.9 fF of wiring. It ran on a met2 vertical 0.18 um from sin's met2 for
3.5 um, which put 0.61 fF of Miller capacitance across the decision inverter, and it ran 4 um
across to the output stage. rxout carried 7.6 fF: a 17 um run up to Ms1, beside a vss strap.
sin carried 6.2 fF, including a met1 run between the pair's ds and dl straps. Fix:
- the decision inverter moved next to the output stage, and out stays on met1 and li. M1 and M3
  share one poly gate with one contact on the side away from out, and M3 stands just under M1;
- Mpre moved to M1's right, drain facing drain. A met1 join from its old place, left of M1,
  ran 1.4 um under the vdd straps and carried 0.38 fF of out. The drains now join in li;
- each output-stage nfet stands under its pfet, and the two gates share one contact;
- sin goes through Ml2's drain strip and drops onto the input from the side away from out;
- Ms1 stands beside Ms2, so rxout reaches its gate in 1.5 um;
- minimum-width wires on these nets.

Now out carries 1.10 fF (0.12 to sin), sin 4.86 fF, rxout 3.86 fF (with the core's 7 um to its
pin) and dl 6.49 fF. The rising latency is 2.009 ns (falling 1.539 ns, errors 0), still 9 ps over
the row. The remaining out-sin coupling is the gate's own poly between M3 and M1, next to their
drain strips. Runs showed about 45 ps a fF on out and about 20 ps a fF on sin.

**The raised output-stage nfets broke nsdm spacing.** KLayout nsdm.1 (0.38 um): I2n's implant,
raised under I2p, stood 0.33 um above the band's nsdm. Fix: one nsdm rectangle over both nfets,
merged with the band's.

**Three further cuts did not pay and were reverted:**
- sin's strap above ds's in the pair: sin 0.05 fF less, but dl 0.13 fF more, with the ds and dl
  straps now adjacent;
- sin's column taken round Mpre's join: 0.03 fF less to out, but 0.18 fF more on sin, beside
  c's riser;
- Rm lowered so that sin's line runs at y 31.45: sin 0.05 fF more (RB and Ml2's source straps),
  and a psdm spacing error.

## Measurement code (tools/linkmeas.py, tools/mkpattern.py)

**PRBS7's first bit.** Taking the feedback bit as output started the pattern with a 0. Fix:
output the last stage, so the seed's seven ones come first (a rise at t0).

**Weak tests found by deliberate bugs.** 29 deliberate bugs applied to copies of linkmeas.py
and 9 to mkpattern.py (scratch, not committed); decoding din near the bit start and taking a
falling rx_en as the enable went unseen at first. Fix: an eye-centre test under rise/fall skew
and a test with an enable that only falls; all 38 bugs are now caught.

**Check order.** A wrong din pattern was reported as "record too short". Fix: the pattern is
checked first, on the bits the record holds.

**Hold margin and wake-up were first measured in the decks' control language, untested.** The
hold margin (a worst-of over the edges, signed by the held state) and wake_ns (the locked
startup row's figure) were computed in link_prbs's and link_edges's control blocks. Fix: both
moved to tools/linkmeas.py (`hold`, `wake`) with known-answer tests (each state's least in
both orders, states not swapped, a wrong-side input negative, each readiness condition as the
last, drift, missing and garbled input); the decks write the probed nodes under fixed names.
On the same run at ss_cold the figures are unchanged (wake 198.8 ns, hold 99.5 mV). A test
found that the release window (50 ns after enl rises) ran into the data when data followed
the release closely; it now ends 1 ns before the first data edge at the latest. Nine
deliberate bugs applied to a copy of the two subcommands (sign, edge direction, worst-of,
units, each readiness condition, the drift check) were all caught.

## Drawn core (layout/okadrop_core.py); runs of signoff run signoff/okadrop_core.toml and scratch extractions

- **Device primitives, first test cell.** The first MOSFET drawing put the drain strap's via
  pad 0.125 um from the source strap (m1.2). Cause: straps 0.23 um high, a via pad 0.26 high.
  Fix: both straps are 0.26 um high and 0.14 apart, and the via pad fits a strap exactly. A
  lone mcon pad of 0.29 x 0.23 um was under met1's minimum area (0.083 um2); it is 0.34 x 0.26.
- **Resistor length as extracted.** The primitive's note said that Magic reads a res_high_po
  leg as its body plus 0.16 um. Magic reads the body alone, and LVS compares resistor lengths:
  a leg pair drawn at 9.84 um for l = 20 failed LVS at 19.68. Fix: legs are drawn at l / legs.
  Each extra leg adds one contact head (about 0.7 kOhm at w 0.35) in the kit's model, which the
  schematic's single device counts once (Rb: 8 legs, about 1.5% more resistance).
- **Primitives at the blocks' edges** (found by the block drawings, worked around in each
  block's own helpers):
  - a well tap's own nwell is 0.77 um high, under nwell.1's 0.84, wherever no larger well
    covers it: each block draws a covering well;
  - a finger width of an odd multiple of 5 nm puts the strip contacts off the 5 nm grid
    (licon.1 and licon.3 errors): the 44 um switches are drawn at 6 x 7.34 um (44.04, 0.09%
    over);
  - a rail's mcons within 0.19 um of a touching source strap's mcon (mcon.2): left out there;
  - a 0.69 um res_high_po's rpm is under rpm.1a's 1.27 um: drawn wider;
  - a met3 landing pad of 0.33 um is under met3's minimum area: 0.7 x 0.38 um pads.
- **Transmitter drawing.** via.2 between a via array and a strap's vias, m1.2 after met1 was
  laid over the switches' li strips (so the 44 um fingers' current does not run along li),
  and m2.3ab (0.28 um between met2 wider than 3 um) between the two mirrored xup plates: each
  fixed by pulling the shape back.
- **Core assembly.** The vss tie between the columns and the vcm MIM's bottom plate both
  dropped via2 arrays on the upper vss strap, which overlapped (via2.1a, via2.2): the tie now
  meets that strap through the plate. The met3 jogs of the decision's inputs had notches at
  their corners (m3.1): the jog and riser overlap by half a width. The amplifier's outputs
  leave it in the order aon, aop and the decision takes them as aop, aon, so one pair must
  cross: each net rises on met3 through the vdd strap and jogs on met3 above it, ordered so
  that no jog crosses another net's riser (met2 takes each net down to the amplifier).
- **The vcm MIM.** It is drawn in two parts of one height. LVS merges parallel MIMs by
  area (a test cell of 60 x 40 and 62.5 x 40 um matched a schematic 70 x 70), so the parts
  add up to the schematic's 4,900 um2.
- **The pair's cross-over fault.** In the amplifier's pair a finger shares its drain strip
  with its neighbour, so the finger order goes by pairs (AABBBBAAAABBBBAA). Drawing one
  finger's cross-over to the wrong device shorts aop to aon, and LVS fails (two letters tried
  on a scratch copy, both caught).
- **Latency over 2 ns on the extracted core.** The first drawing, extracted (capacitance),
  gave 2.192 ns at ss_cold (link_edges, rising data), against 1.536 ns on the schematic. The
  estimated wire loads of the schematic were 3 to 10 times short. Finding the cause: scratch
  runs of that extracted deck with the parasitic capacitors of one group of nets deleted gave
  these rising latencies:

  | nets deleted | rising latency |
  |---|---|
  | none | 2.192 ns |
  | the decision's out | 1.992 ns |
  | out to sin, c, vdd and vss | 2.041 ns |
  | out to sin alone | 2.141 ns |
  | sin | 2.048 ns |
  | rxout | 2.119 ns |
  | aop and aon (not their coupling to cp and cn) | 2.107 ns |
  | d and db | 2.111 ns |

  Resizing instead, in the same deck:
  - the output inverter I1 at twice its width: 2.223 ns, worse (out carries its gate);
  - the pre-buffer's final drivers at 1.5 times: 2.204 ns, worse;
  - I1's nfet at half: rising 2.163 ns, but falling 1.772 ns against 1.664 (not taken);
  - the decision inverter's nfet and its copies' at 1.5/0.6: 2.109 ns.

  Fixes, each a recorded attempt:
  1. The decision's out, sin, rxout and dl redrawn short. out went from 3.87 to 1.1 fF (0.12 fF
     to sin), rxout from 7.6 to 3.9 fF, sin from 6.2 to 4.9 fF: 2.009 ns.
  2. The transmitter's d and db on met3 to splits beside the switches: 32.9 fF each, against
     42.5 and 43.6. With 1: 1.992 ns.
  3. The decision inverter's nfet, with its copies C and R, at 1.5/0.6 (schematic). The window
     stays centred (schmitt_dc centre -0.8 / 3.1 / -4.7 mV, h 46.0 / 44.6 / 48.8 mV), and the
     decision draws 14 uA more at tt. With 1 and 2: 1.928 ns, and 1.938 ns in the whole
     sign-off (run E).

  The cost of step 3: the stretch row at 20 mV now misses in one ff_hot sample of 60 (16
  pulses; it was 0 in all 60 before). It gates nothing and is listed in signoff/pending.

## The drawn receiver's recovery between opposite pulses (okadrop_rxamp, layout); runs of rx_sens and link_eye on the drawn core, extracted, and scratch edits of its extracted netlist

**The drawn receiver lost most of the margin that 30 mV leaves, and the drawn eye missed 0.6 UI
at ss_cold.** rx_sens had run okadrop_rx_top's leaf schematics with the first estimates of
their wire loads (3 fF on aop and aon). Run at the core's pins on the core as drawn (commit
5df6282's circuits, rx_sens and link_eye as now, `signoff sim`): 0 errors at 30 mV over 20
samples a corner, but a least overdrive at the decision input of 44.0 mV (ss_cold sample 4)
against 122 mV on the schematic block bench (S3); 20 mV pulses lost in 28 of 60 samples; with
nominal devices at ss_cold the drawn core decoded down to 22 mV (20 mV lost 3 pulses), the
schematic block bench down to 16 mV (15 mV lost 2); pulse gain 7.38 / 7.54 / 6.86 (tt / ss_cold
/ ff_hot, rx_sens gain_diff). The drawn eye on a 511-bit PRBS9 (link_eye) was 0.730 / 0.598 /
0.821 UI, under the row at ss_cold, where the model gave 0.660.

Cause. aop and aon carried 35.1 and 39.7 fF of drawn wiring (12.9 and 13.6 fF of it across
the coupling MIMs) against 10 fF of estimates, and cp and cn about 12 fF each against 1 fF, so
the amplifier's output time constant grew by about half. At ss_cold the edges of the drawn eye
sort by the run before them: a rising decision after a single 0 came 1.91 to 1.96 ns after its
din edge, after three or more 0s 1.38 to 1.43 ns; a falling one after a single 1 1.51 to
1.58 ns, after longer runs 1.15 to 1.22 ns. Probes of the link at ss_cold (scratch copy of
link_eye's deck saving the receiver's nodes): the far-end pulses are about 1.3 ns wide (the
drawn transmitter's, design review E1), aop - aon clips near 0.75 V and decays with a time
constant of about 1 ns, and the decision input sin is driven about 0.4 V past its threshold
while |cp - cn| stays above about 0.1 V; the next pulse of the other sign starts from that
tail. Deleting wiring from the extracted netlist (ss_cold, nominal devices) bounded what the
drawing alone could give back: aop's and aon's wiring (not across the MIMs), eye 0.616 UI and
least overdrive 106 mV at 30 mV (82 mV as drawn); with cp's and cn's too, 0.616 UI and
119 mV; all the transmitter's wiring, 0.659 UI; all the receiver's, 0.655 UI.

Attempts, each on the extracted netlist at ss_cold with the device sizes edited (nominal
devices; eye from link_eye, overdrive from rx_sens at 30 mV):

| change | eye (UI) | least overdrive (mV) | note |
|---|---|---|---|
| none (as drawn) | 0.598 | 82.1 | 20 mV loses 3 pulses |
| loads 0.7 of 16 um, tail 32 units | 0.628 | 98.6 | |
| loads 0.6 of 16 um, tail 36 units | 0.636 | 104.2 | about 0.06 mW more than 32 units |
| clamp diode Md lvt | 0.564 | 81.9 | Md's lower Vgs clips later: the wrong way |
| Md 0.5/4 | 0.652 | 82.7 | |
| loads 0.7, tail 32, Md 0.5/4 | 0.687 | 97.2 | at ff_hot gain 5.6 and 16 of the 20 mV pulses lost |
| loads 0.7, tail 32, Md 0.5/8 | 0.739 | 89.2 | 20 mV loses 5 pulses at ss_cold |
| loads 0.7, tail 32, Md 0.5/2 | 0.649 | 98.7 | |
| loads 0.7, tail 32, Md 0.5/2.5 | 0.659 | 98.6 | drawn at first; 0.796 / 0.908 UI at tt / ff_hot, 20 mV decodes at all three |

DC sweeps of the amplifier's schematic (scratch deck, vcm 0.6 to 0.62 vdd) put the clip, where
the DC gain halves, at 0.75 / 0.71 / 0.66 V of aop - aon (ss_cold / tt / ff_hot) with Md at
0.5/1, 0.55 / 0.49 / 0.43 V at 0.5/2.5 and 0.45 / 0.39 / 0.33 V at 0.5/4: the clip falls towards
the hot corners, where the small pulses need the most gain.

**The tighter clamp failed at two crossings.** With loads 0.7, tail 32 and Md 0.5/2.5 drawn
(commit 8c34af4), `make crossings-drawn` found: at ss, 1.62 V, 85 C every one of 20 samples
lost all 16 + pulses at 30 mV (pulse gain 3.7 to 6.5), and at ff, 1.98 V, 85 C with high
passives (ff_hot_rchigh) link_eye lost 246 of 511 bits. Cause: the clip is Md's Vgs over the
tail node, and both crossings have the outputs low against the tail (at ss_hot_1v62 the outputs
rest at 0.77 V with the divider's vcm, 0.86 V lower than the supply; at ff_hot_rchigh the loads
are high and vcm climbs to 0.67 vdd in the burst), so the clip fell to about 0.28 V at
ss_hot_1v62 (DC sweep) and at ff_hot_rchigh the clamp held the outputs together at rest (aop -
aon peaked at 0.12 V on 140 mV pulses). Md back at 0.5/1 gave ff_hot_rchigh an eye of 0.880 UI
(scratch edit of that corner's extracted netlist), but at ss_hot_1v62 one sample of 20 still
lost 11 pulses at 30 mV and six kept under 40 mV of overdrive; wider bleeders (6 um) to raise
the outputs' rest made it worse (four samples lost pulses, eye at ss_cold 0.614 UI with Md
0.5/1.5).

**The decision's window decided ss_hot_1v62.** There the decision input rests 153 mV from its
threshold (schmitt_dc sin0_minus_r_mv) with a half-window of 50.9 mV, and a pulse of the other
sign 2 ns after the last one had to bring it all the way back. With the feedback sink Mhn at
4.7/0.5 instead of 5.7/0.5 (half-window 36.2 / 34.4 / 39.0 mV at tt / ss_cold / ff_hot, inside
the plan's 40 +- 8 mV at all three) and Md at 0.5/1, all 20 samples decoded at ss_hot_1v62 with
at least 88 mV of overdrive (scratch edits). With Md at 0.5/2.5 as well, 12 of 20 samples still
lost pulses there: the tighter clamp was dropped. Eye at ss_cold with Mhn 4.7 and Md 0.5/1:
0.647 UI (0.675 with Md 0.5/2.5).

Fix: loads 0.69 x 11.25 um and tail 32 units of 4/0.5 (cells/okadrop_rxamp.spice), the clamp as
it was (Md 0.5/1), the feedback sink at 4.7/0.5 (cells/okadrop_schmitt.spice), the amplifier
and the sink redrawn, and the outputs' wiring cut and balanced (aop 31.2 fF, aon 32.0 fF, 12.7 fF
of each across its MIM; cp 23.3, cn 22.6 fF; docs/layout.md). The schematic block benches' wire
loads now carry these drawn figures. On the drawn core (run F): eye 0.768 / 0.649 / 0.857 UI;
30 mV decodes in all 60 samples with a least overdrive of 98.4 mV (44.0 before); 20 mV decodes
in all 60 samples too (the stretch row is met at the three corners); the transmitter's drawing
is unchanged. At the crossings on the same commit (`make crossings-drawn`) 30 mV decodes in all
20 samples at ss, 1.62 V, 85 C (least overdrive 80.4 mV) and at tt, 1.62 V, -20 C (97.3 mV),
and the drawn eye is 0.661 to 0.881 UI; but at ss, 1.62 V, 85 C 20 mV pulses are lost in 7 of 20
samples (two decode none, the others lose some in dense stretches and some after a 300 ns rest;
there the half-window is 40.4 mV, the widest of the corners run, and the pulse gain 6.5 to 7.7;
each sample's cause is not yet analysed). The stretch stays open there (signoff/pending).

Layout failures on the way (`signoff run signoff/okadrop_core.toml --only drc,lvs,pex`):
- nsdm.1: the 32-finger tail's n-implant ended 0.235 um from the termination's enable nfet's
  (0.38 needed). Fix: that device moved 0.2 um left, its en column left of it.
- m1.5: narrowing the r line to 0.14 um left an mcon on R's drain strip with 0.03 um of met1
  around it. Fix: a 0.23 x 0.29 um met1 pad.
- aon came out 1.2 fF above aop with aop's line beside the tail's: the upper output's stubs
  are 1 um longer and its line sits by the tap rail. Fix: aon's line beside the tail's; the
  two agree within 0.8 fF.
- A met2 column 3.3 um from aop's riser (the divider's ntop) still cost 0.27 fF: Magic counts
  side coupling on met2 out to about 8 um. Fix: ntop rerouted.
- Not taken: slots in the vcm MIM over the two output risers (about 1.5 fF less on each, 2.4 um
  more core height).

## Real-number model (model/); runs of the model bench, `signoff sim signoff/okadrop.toml model`, and scratch fits on its records

Every figure here is the model's latency on link_edges's edges against the drawn core's
(extracted) on the same edges, from the bench's own reference run, unless it says otherwise.

**A kick of the wrong sign drifted the coupled input through the 1010 burst.** The first fit
returned the step of cp - cn at a falling flip negated ("toward the new state"), while the model
added it as it stood: every flip then stepped the input down, the steps piled up through the
16 pairs of the burst under a 131 ns coupling, and the first held 1 after it fell: 40 bit errors
on the edges pattern at tt. Fix: the kick is the measured step of cp - cn itself, in the fit and
in the model alike (-5.8 mV at a flip to 1, +7.1 mV at a flip to 0 at tt: both against the new
state), and a test holds the sign (tests/test_model.py, the decision's kick).

**The amplifier's time constant from a small step overstated the memory.** Fitted on S1's 8 mV
steps, the one pole came out at 687 ps at tt, where the drawn amplifier's return from its clip,
what the next bit in a dense stretch meets, runs at about 520 ps early on (the link's probe at
tt, 1010 burst). Fix: the pole is fitted, with the clip in place, on S3's pulses of the link's
width at both amplitudes (617 ps at tt); the small step keeps the gain.

**A slew-limited decision stage put the burst's falling edges 15% late at ff_hot.** With the
decision node modelled as a one pole whose change is capped at its steepest 100 ps in S3 and
whose swing is S3's extremes, the node left the top of its swing as slowly as it left rest;
in the drawn decision the node's own load current adds to the pair's when it comes down from
the top. Model latency error 14.9% at ff_hot (falls), the row's limit being 15%. Fix: the pair's
current saturates (its target, gain times the input past the threshold, is clamped at the
node's swing, read where S2's long pulses leave it) and then charges the node through one pole,
so the return speeds up with the node's distance from its target. Worst error 9.7% (ff_hot,
falls), the rises 5 to 6% early at every corner.

**Under the planted decision fault the fit itself stopped the command.** With the feedback sink
at a tenth of its width the decision's half-window is 3.9 mV while the drawn receiver's record
still switches at 46 mV; the model's chain then did not decide one of S3's small pulses, and the
output-delay fit raised an error: signoff would count a crash, and a crash catches nothing.
Fix: a pulse the chain does not decide gives no output delay (the fit fails only when no pulse
of a direction is decided), a negative fitted delay runs as 0 with its fitted value printed,
and a model record that loses bits prints its counts without latency, so the fault's run ends
with the half-window row failing.

**The record's first row carried the unknown rxout.** The Icarus bench started its record on
the enable's fall in the same time step as the preset, before the model's preset had acted,
and wrote `x`; linkmeas refused the record. Fix: the first row 1 fs after the enable falls.

**The model's eye was 0.05 UI wider than the drawn core's at ss_cold.** With the drawn core's
own eye measured on the model's PRBS9 (model/decks/ref_prbs9.sp), the model gave 0.715 UI
against 0.663 at ss_cold (eye_error_ui 0.052; 0.034 at tt) on the amplifier of commit 8c34af4:
its slowest rises, after a single 0, came about 0.1 ns early. Causes and fixes, each found by
driving the model's blocks with the drawn core's own recorded inputs (scratch scripts on the
bench's saved records):
- the decision node's gain was fitted over the whole ramp and read 10 to 20% low (2.35 for
  2.92 at ss_cold), so the model's node rested about 30 mV nearer its threshold and isolated
  rises came 40 to 70 ps early. Fix: the gain is read between the drawn record's own two
  thresholds. (Taking that window from the schematic's half-window first stopped the command
  under the planted decision fault, at 3.9 mV too few samples; the drawn record's crossings
  serve both.)
- two fitted kicks (-5.1 and +6.0 mV at ss_cold) did not cancel and built a +20 mV offset on
  cp - cn over the PRBS9, where the drawn core drifts about 5 mV: rises after two or more 0s
  came 60 to 100 ps early. Fix: one kick of both signs.
- the feedback current sat inside the pair's tail limit, so the node overshot in bursts by
  about 0.1 V. Fix: it adds beyond the limit.
- the node's pull-up comes through the mirror and its pull-down from the pair device: one pole
  for both put rises early and falls late. Fix: a fall time constant, and a rise that follows
  the pair's level a mirror delay later through its own time constant.
- the decision inverter's own swing: a fitted output delay went negative (-41 ps), and clamping
  it at 0 made isolated falls about 40 ps late. Fix: the inverter switches once the node's
  distance past its trip point, integrated from the crossing, reaches a fitted swing (about
  25 mV ns on the drawn record for every kind of decision), then the output stage's delay.
- the amplifier's hard clip came back from a clipped pulse about 90 ps late. Fix: above a
  fitted level the clamp pulls the output back through its own time constant, the hard clip
  kept.
- the fits took the model amplifier's output as the decision's input and inherited its error
  (0.47 V where the drawn cp - cn clips at 0.45 V). Fix: each block is fitted on its own
  recorded input, and the receiver's block run gained a link-like bit sequence (S4) in which
  each pulse meets the last one's tail (a first draft of S4 had a - pulse in state 0, which the
  link never sends).
On the final circuit (run F) the model's eye is within 0.002 / 0.006 / 0.012 UI of the drawn
core's. What it still misses: after crossing its threshold in a burst the drawn sin stays nearer
it than the model's, because the mirror's diode node floats up about 0.15 V during a - pulse and
takes 2 to 3 ns to recover; a Miller slow-down, a starved mirror and a split drive were tried on
the records and did not reproduce it.

## Datasheet runs (datasheet/); runs of the side configurations datasheet/okadrop_tx.toml and datasheet/okadrop_rx.toml

**tx_energy's line common mode did not settle with the receiver off.** With rx_en low the
divider is off, so the line's common mode started from the operating point at 0.85 vdd (tt)
and 0.995 vdd (ff_hot); six settling edges left it drifting 7 to 29 mV across the measured
pair, and the fast-end energy read about 9% low (1.918 against 2.114 pJ at tt, 0.35 uA). Fix:
`.ic` on vcm at 0.69 vdd and 48 settling edges; the drift is now about 1 mV (up to 11 mV at
0.04 uA, ss_cold).

**The constant-current reference's first sizing left its tail in triode.** A 16 um pair over a
5/50 um mirror at l 0.5 put the reference diode at 1.33 V and the tail at 0.38 V: the mirror gave
about 8 times and the far-end swing came out at 0.807 of the pulsed link's. Fix: a 48 um pair
and a 15/150 um mirror at l 0.3 (about 9.6 times), reference 0.545 mA: swing ratio 0.999 at tt.

**`>` in an ngspice control-block `let` is an output redirect.** "ambiguous output redirect";
comparisons in .control blocks use `gt`.
