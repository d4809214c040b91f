# okadrop_core: floorplan and matching

The core is drawn by one klayout.db script, `layout/okadrop_core.py` (`make gds` writes
build/gds/okadrop_core.gds; the GDS is never committed). The script draws every device from the
SKY130 drawing layers itself: MOSFETs with vertical fingers, substrate and well taps,
res_high_po and res_generic_po bodies with their heads, and cap_mim_m3_1 plates. There is no
PCell, router or generator library; every wire is an explicit rectangle. Each of the three
blocks is its own cell, placed in the top cell `okadrop_core`. The pins are labelled on met2
in the top cell with the schematic's names.

![okadrop_core layout](okadrop_core_layout.png)

*The layout, from diffusion to met4 (`make layout-png` from the GDS that `make gds` writes).*

## Floorplan

Size 127.9 x 112.8 um, 14,431 um2 (the bounding box; `make gds` prints it).

| region | block (cell) | size (um) | contents |
|---|---|---|---|
| lower left | okadrop_core_tx | 59.9 x 43.0 | pre-buffer, delay line (vcn MIM 20 x 20 over it), the two switch stacks and their ballasts |
| lower right | okadrop_core_schmitt | 53.8 x 49.0 | decision: coupling MIMs, bias and delay resistors, pair, mirror, inverter and its copies, release logic (Cd MIM over it); its left 3.8 um, under the coupling MIMs, lie in the gap between the columns |
| upper right | okadrop_core_rxamp (mirrored in y) | 50.0 x 34.9 | termination, common-mode divider and enable, amplifier |
| upper band | top cell | 121 x 44 | the vcm decoupling MIM (70 x 70 um of the schematic, drawn as two parts of one height, 4,900 um2 together) over the amplifier and over the free corner above the transmitter |

- **Supplies.** Three met2 straps, 3 um wide, run across the core:
  - vss along the bottom;
  - vdd across the middle, above the transmitter and the decision, with the amplifier's vdd side facing it from above;
  - vss along the top.

  Each block brings its supplies to these straps on vertical met2 straps. The two vss straps are joined on met3: between the columns (through the vcm MIM's bottom plate) and at the right edge. Inside the blocks, the devices sit in rows between substrate taps (vss) and well taps (vdd) under met1 rails.
- **Pins.** The transmitter's pins are on the left edge: din, vcn, vcp, txp and txn (txp and txn 1 um wide). The receiver's pins are on the right edge: rxp and rxn (1 um wide), ibias, rx_en and rxout. vdd and vss are labelled on their straps.
- **Between the blocks.** aop, aon and nbias run from the amplifier to the decision. aop and aon leave their coupling MIMs' bottom plates on met3, straight up across the vdd strap, and jog 1.7 and 1.3 um on met3 just above it to the amplifier's risers (below). nbias crosses the strap on met3 from met2 and jogs one level higher; no jog spans another net's riser. rx_en reaches the decision and the amplifier through one met3 riser in the right channel.
- **MIMs over the devices.** All MIMs sit over devices:
  - the vcm MIM over the amplifier;
  - the coupling capacitors over the bodies of the bias resistors Rbp and Rbn, and nothing else; Cd over the decision's release logic;
  - the vcn MIM over the delay line.

  The vcm MIM's top plate (vcm) reaches the amplifier's vcm through a met3 island in a 3.5 um slot between its two parts. The island keeps the 1.34 um that Magic asks between a MIM and unrelated met3.

## Matching

- **Amplifier input pair M1/M2.** One diffusion of 16 fingers, 5/0.25 um each, in the order `AABBBBAAAABBBBAA` (A = M1, B = M2).
  - Fingers go in pairs that share a drain strip, and the pairs run ABBAABBA: a common centroid, with both devices' drain strips centred on the array's middle strip.
  - The order is one string in the script (`_RXAMP_PAIR_ORDER`). Each finger's gate contact and drain-strip stub follow from its own letter.
  - Poly dummies stand at both ends, two a side.
  - The tail (32 fingers of 4/0.5) lies directly under the pair, centred on the same axis. The termination's enable devices and their en column sit left of it, in the same row.
- **Amplifier loads, bleeders and clamp.** aop takes the left side of the axis and aon the right, each on its own met2 riser 6.6 um from the axis.
  - The loads RLp and RLn (3 legs each) are side by side, mirror images about the pair's axis: each output at its outer leg's foot, vdd at its inner leg's top.
  - The bleeders Mbp and Mbn are mirror images, just outside the loads, each drain strip under its output's riser.
  - The clamp sits on the axis, aop on its left strip and aon on its right, each run out to its riser on met1 at one height.
  - The clamp's bias diode Md stands right of aon's riser, upside down (gate above, straps below), so that the tail's met2 column from its line ends under Md's diffusion, away from Md's gate contact (vb). Mbv's drain strip stands straight above Md's drain strip, and one vb column joins them and the clamp's gate.
  - The termination halves Rtp and Rtn are alike, side by side at the right edge.
- **Decision pair Mi1/Mi2.** One diffusion of four fingers, A B B A, with poly dummies at the ends.
  - The mirror devices Ml1 and Ml2 are side by side, in the same orientation.
  - The coupling capacitors Ccp and Ccn are side by side, with the same plate tabs, 13.6 um apart (capm.11 keeps one MIM 1.34 um from the other's plate).
  - The bias resistors Rbp and Rbn are side by side and alike, 8 legs each.
- **Decision inverters.** The decision inverter and its copies C and R are one drawing placed three times in one row (R, C, main). Each has its footer and preset. The two hold transmission gates are one drawing placed twice.
- **Transmitter.** Drawn as mirror images about its mid-line:
  - txp and delay chain A in the upper half, txn and chain B in the lower half, by the same code with d/db and dd/ddb exchanged;
  - every switch gate's wire equals its mirror counterpart;
  - the ballasts are w 4 res_generic_po in horizontal legs. Rpu and Rnu are side by side at the mid-line; Rpd and Rnd are mirror images but not adjacent (interleaving them would carry the 1 um pulse-current wires across the mid-line);
  - on the pulse path (vdd, up switches, ballasts, txp/txn, down switches, vss) the wires are at least 1 um wide, with via arrays at every change of layer. The switch and final-driver fingers carry met1 over their li strips.

## The amplifier's outputs and the coupled nodes

aop and aon load the amplifier: their wiring adds to each output's capacitance, which sets the amplifier's bandwidth, and wiring between them counts twice for the differential signal. cp and cn are the coupled nodes: their wiring divides the signal with Cc. They are drawn so:
- **In the amplifier.** Three met2 lines above the pair collect its strips: the tail's (0.3 um wide), aon's 0.8 um above it and aop's 1.0 um above that, so that aop and aon are 0.86 um apart and never side by side elsewhere. The output lines and the risers are minimum-width met2 (0.14 um), since they run under the vcm MIM's bottom plate (vss). aop rises on the left, aon on the right, 6.6 um from the axis; the clamp, the loads and the bleeders reach them as mirror images. With aon's line beside the tail's and aop's stubs the longer ones, the two outputs' wiring agrees within 1 fF.
- **Across the vdd strap.** Each output runs on met3 from a tab at the right end of its coupling MIM's bottom plate straight up across the strap, and jogs on met3 just above it to its riser (aop 1.7 um, aon 1.3 um; the MIMs are 13.6 um apart, the risers 13.2).
- **The coupling MIMs.** Ccp and Ccn sit left of the decision's strip, 0.8 um clear of VS1, over the bias resistors' bodies and nothing else: no supply, no signal wire and no resistor head lies under their bottom plates. Rd is drawn in 8 legs so that its upper heads stay 1 um below them.
- **cp, cn and r.** The strip holds VS1 and VD1 (0.6 um wide) and the verticals of cn, r and cp on a 1 um pitch, r between the other two (cn 1 um clear of VD1, cp 1.8 um clear of nbias). cn runs on one met1 line at the pair's B bar height from Rbn's end, past Ccn's landing and the strip, to the B bar, 1.6 um above r's line; cp leaves Rbp's end on met2 above the resistors' heads and crosses the strip on met3 to its vertical and to the pair's A bar, away from RA. Their wires are of minimum width, in the strip and in band B too.

Extracted wiring (`signoff extract signoff/okadrop_core.toml okadrop_core`, summed per net):

| net | in all | of which |
|---|---|---|
| aop | 31.2 fF | 12.7 to cp (across Ccp), 10.9 to vss, 3.0 to tail, 1.2 to vdd, 1.5 to aon |
| aon | 32.0 fF | 12.7 to cn (across Ccn), 10.4 to vss, 3.7 to tail, 1.4 to vdd, 1.5 to aop, 0.2 to cp |
| cp | 23.3 fF | 12.7 to aop, 5.1 to vss, 1.6 to r, 1.0 to cn, 0.8 to vdd |
| cn | 22.6 fF | 12.7 to aon, 4.3 to vss, 2.0 to r, 1.0 to cp, 1.5 to vdd |
| tail | 31.2 fF | 18.2 to vss, 3.0 to aop, 3.7 to aon |

Besides their coupling MIM's other plate, aop carries 18.5 fF and aon 19.3 fF. Of that, about 3.7 fF each is coupling to the vcm MIM's bottom plate over the amplifier (the extraction of the same drawing with that MIM above the amplifier instead gives 3.7 fF less on each), and about 4 fF each is the coupling MIM's bottom plate to the substrate (an estimate from the kit's Magic coefficients, 12.4 aF/um2 and 41 aF/um of edge).

## The decision's speed-critical nets

The rising decision at ss_cold sets the link's latency, and the decision's out, sin and rxout are the nets whose wiring costs most of it. The decision block is drawn to keep them short:
- **out** (the decision inverter's output) stays on met1 and li inside the inverter:
  - M3 stands just under M1, with the well's edge between them, and the two share one poly gate. The input's one contact is a poly head on the gate's left, so no gate bar or pad sits beside the output.
  - Mcons on the two drain strips, where they face each other, meet a minimum-width vertical on the right.
  - The preset Mpre stands right of M1 with its drain strip facing M1's. 0.73 um of li at the top of the diffusions joins the two drains. From the left of M1, a met1 join had run 1.4 um under the vdd straps and cost 0.38 fF.
  - The decision inverter's Mpre takes enl on its own met2 riser. In the copies a met1 line at y 28.2 joins the preset's and the footer's gates.
  - The output stage sits right next to the inverter, and a 1.5 um stub reaches I1's gate.
- **The output stage.** Each nfet stands just under its pfet, with the well raised over them, so the two gates share one bar and one contact.
- **sin** leaves the pair's strap on met2 at once. It reaches Ml2's drain strip by an mcon, and that strip's li carries it down through the device to one met1 line (Rm, Ms2). From there a minimum met2 column drops onto the inverter's input contact, on the side away from out, and crosses none of out's wires.
- **rxout** goes from I1's drains up one minimum met2 column to a minimum met1 line to the right edge. Ms1 now stands beside Ms2, so a 1.5 um riser reaches its gate.
- **dl** reaches Ml1's diode by an mcon under its gate pad. Its run to Ms1 is at minimum width.

Extracted wiring (`signoff run signoff/okadrop_core.toml --only drc,lvs,pex`, summed per net):

| net | first cut | now |
|---|---|---|
| out | 3.87 fF (0.61 to sin) | 1.14 fF (0.13 to sin) |
| sin | 6.21 fF | 4.88 fF |
| rxout, with the core's 7 um to its pin (about 0.65 fF, estimate) | 7.64 fF | 3.86 fF |
| dl | 7.76 fF | 6.41 fF |

At ss_cold (link_edges on the extracted core, nominal devices) the link's rising latency went from 2.192 ns (the first drawing) to 2.009 ns with these nets redrawn, to 1.992 ns with the transmitter's data wires redrawn as well (below), and to 1.928 ns with the decision inverter's nfet (and its two copies') widened from 1/0.6 to 1.5/0.6 in the schematic (cells/okadrop_schmitt.spice says why). The whole sign-off then gives 1.938 ns there (run E in docs/link-budget.md, with the benches' standard cells extracted too), against 1.352 ns on the schematic at the same cells.

## Series legs and what extraction sees

res_high_po bodies longer than a block is tall are drawn as legs in series, joined by li at alternate heads; Magic reads each leg's length as its body, and LVS merges the series legs (the total agrees with the schematic within 1%).

| resistor | drawn as |
|---|---|
| Rb | 8 legs of 41.25 um |
| Rd | 8 legs of 25 um (its upper heads below the coupling MIMs) |
| the amplifier loads | 3 legs of 3.75 um |
| Rtop, Rbot | 3 legs of 5.965 um, 4 legs of 7.075 um |

Each leg adds a contact head of about 0.7 kOhm (w 0.35) in the kit's model, which the schematic's single device counts once. For Rb, that is 5 kOhm more on 331 kOhm, about 1.5%.

The ballasts (res_generic_po, w 4) are one leg of 22.5 um (Rpu, Rnu) and three legs of 17.5 um (Rpd, Rnd).

Figures are from `signoff run signoff/okadrop_core.toml`:
- LVS: 126 devices and 12 ports match;
- DRC: no violation in KLayout or in Magic;
- extraction: 1,311 fF of wiring capacitance in all.

The extracted wiring on the transmitter's internal data nets is well above the schematic's estimates:
- d 32.9 fF and db 32.9 fF, against 5 fF (42.5 and 43.6 fF when d and db ran on the channel tracks to splits over S2's starving nfet);
- dd 29.3 fF and ddb 28.8 fF, against 3 fF (34.1 and 34.3 fF before).

d and db leave their final drivers on met3 over their own half's nfet row, clear of the channel and the MIM, and drop over the up switches to their splits (met3 feed verticals at x 26.1 and 27.1, split verticals at x 25.1 and 28.1, jogs just past the mid-line). S1 takes its gate from the met3 feed on a short met2 drop, and the switch-side tracks 1 and 3 end at x 28.26 in both halves, so d no longer runs beside dd for 21 um in each half. The d, db, dd and ddb tracks are 0.23 um wide (an mcon and 0.03), and db crosses to the cross-coupled pair on met3 beside d's met2. Largest couplings now: d and db 3.9 fF to each other, 10 to 11 fF to vss, 6 to 6.5 fF to vdd. Link latency at ss_cold on this extraction: 2.174 ns (rising data), 1.646 ns (falling), against 2.192 and 1.664 ns before.

The link benches run on this extraction (signoff/okadrop.toml lists okadrop_core with its layout and `parasitics = "c"`). The block benches keep the leaf schematics with their estimated loads.
