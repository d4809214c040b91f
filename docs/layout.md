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
| lower right | okadrop_core_schmitt | 50.0 x 49.0 | decision: coupling MIMs, bias and delay resistors, pair, mirror, inverter and its copies, release logic (Cd MIM over it) |
| upper right | okadrop_core_rxamp (mirrored in y) | 50.0 x 34.9 | termination, common-mode divider and enable, amplifier |
| upper band | top cell | 121 x 44 | the vcm decoupling MIM (70 x 70 um of the schematic, drawn as two parts of one height, 4,900 um2 together) over the amplifier and over the free corner above the transmitter |

- **Supplies.** Three met2 straps, 3 um wide, run across the core:
  - vss along the bottom;
  - vdd across the middle, above the transmitter and the decision, with the amplifier's vdd side facing it from above;
  - vss along the top.

  Each block brings its supplies to these straps on vertical met2 straps. The two vss straps are joined on met3: between the columns (through the vcm MIM's bottom plate) and at the right edge. Inside the blocks, the devices sit in rows between substrate taps (vss) and well taps (vdd) under met1 rails.
- **Pins.** The transmitter's pins are on the left edge: din, vcn, vcp, txp and txn (txp and txn 1 um wide). The receiver's pins are on the right edge: rxp and rxn (1 um wide), ibias, rx_en and rxout. vdd and vss are labelled on their straps.
- **Between the blocks.** aop, aon and nbias run from the amplifier to the decision. Each rises on met3 through the vdd strap and jogs on met3 above it. The script orders the jogs so that none crosses another net's riser. rx_en reaches the decision and the amplifier through one met3 riser in the right channel.
- **MIMs over the devices.** All MIMs sit over device rows:
  - the vcm MIM over the amplifier;
  - the coupling capacitors and Cd over the decision;
  - the vcn MIM over the delay line.

  The vcm MIM's top plate (vcm) reaches the amplifier's vcm through a met3 island in a 3.5 um slot between its two parts. The island keeps the 1.34 um that Magic asks between a MIM and unrelated met3.

## Matching

- **Amplifier input pair M1/M2.** One diffusion of 16 fingers, 5/0.25 um each, in the order `AABBBBAAAABBBBAA` (A = M1, B = M2).
  - Fingers go in pairs that share a drain strip, and the pairs run ABBAABBA: a common centroid, with both devices' drain strips centred on the array's middle strip.
  - The order is one string in the script (`_RXAMP_PAIR_ORDER`). Each finger's gate contact and drain-strip stub follow from its own letter.
  - Poly dummies stand at both ends, two a side.
  - The tail (24 fingers) lies directly under the pair, centred on the same axis.
- **Amplifier loads and bleeders.**
  - The loads RLn and RLp (3 legs each) are side by side, in the same orientation, centred on the pair's axis.
  - The bleeders Mbn and Mbp are mirror images, just outside the loads.
  - The clamp sits on the axis.
  - The termination halves Rtp and Rtn are alike, side by side at the right edge.
- **Decision pair Mi1/Mi2.** One diffusion of four fingers, A B B A, with poly dummies at the ends.
  - The mirror devices Ml1 and Ml2 are side by side, in the same orientation.
  - The coupling capacitors Ccp and Ccn are side by side, with the same plate tabs.
  - The bias resistors Rbp and Rbn are side by side and alike, 8 legs each.
- **Decision inverters.** The decision inverter and its copies C and R are one drawing placed three times in one row (R, C, main). Each has its footer and preset. The two hold transmission gates are one drawing placed twice.
- **Transmitter.** Drawn as mirror images about its mid-line:
  - txp and delay chain A in the upper half, txn and chain B in the lower half, by the same code with d/db and dd/ddb exchanged;
  - every switch gate's wire equals its mirror counterpart;
  - the ballasts are w 4 res_generic_po in horizontal legs. Rpu and Rnu are side by side at the mid-line; Rpd and Rnd are mirror images but not adjacent (interleaving them would carry the 1 um pulse-current wires across the mid-line);
  - on the pulse path (vdd, up switches, ballasts, txp/txn, down switches, vss) the wires are at least 1 um wide, with via arrays at every change of layer. The switch and final-driver fingers carry met1 over their li strips.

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
| out | 3.87 fF (0.61 to sin) | 1.10 fF (0.12 to sin) |
| sin | 6.21 fF | 4.86 fF |
| rxout, with the core's 7 um to its pin (about 0.65 fF, estimate) | 7.64 fF | 3.86 fF |
| dl | 7.76 fF | 6.49 fF |

At ss_cold (link_edges on the extracted core, nominal devices) the link's rising latency went from 2.192 ns (the first drawing) to 2.009 ns with these nets redrawn, to 1.992 ns with the transmitter's data wires redrawn as well (below), and to 1.928 ns with the decision inverter's nfet (and its two copies') widened from 1/0.6 to 1.5/0.6 in the schematic (cells/okadrop_schmitt.spice says why). The whole sign-off then gives 1.938 ns there (run E in docs/link-budget.md, with the benches' standard cells extracted too), against 1.352 ns on the schematic at the same cells.

## Series legs and what extraction sees

res_high_po bodies longer than a block is tall are drawn as legs in series, joined by li at alternate heads; Magic reads each leg's length as its body, and LVS merges the series legs (the total agrees with the schematic within 1%).

| resistor | drawn as |
|---|---|
| Rb | 8 legs of 41.25 um |
| Rd | 6 legs of 33.335 um |
| the amplifier loads | 3 legs of 5.335 um |
| Rtop, Rbot | 3 legs of 5.965 um, 4 legs of 7.075 um |

Each leg adds a contact head of about 0.7 kOhm (w 0.35) in the kit's model, which the schematic's single device counts once. For Rb, that is 5 kOhm more on 331 kOhm, about 1.5%.

The ballasts (res_generic_po, w 4) are one leg of 22.5 um (Rpu, Rnu) and three legs of 17.5 um (Rpd, Rnd).

Figures are from `signoff run signoff/okadrop_core.toml`:
- LVS: 126 devices and 12 ports match;
- DRC: no violation in KLayout or in Magic;
- extraction: 1,315 fF of wiring capacitance in all.

The extracted wiring on the transmitter's internal data nets is well above the schematic's estimates:
- d 32.9 fF and db 32.9 fF, against 5 fF (42.5 and 43.6 fF when d and db ran on the channel tracks to splits over S2's starving nfet);
- dd 29.3 fF and ddb 28.8 fF, against 3 fF (34.1 and 34.3 fF before).

d and db leave their final drivers on met3 over their own half's nfet row, clear of the channel and the MIM, and drop over the up switches to their splits (met3 feed verticals at x 26.1 and 27.1, split verticals at x 25.1 and 28.1, jogs just past the mid-line). S1 takes its gate from the met3 feed on a short met2 drop, and the switch-side tracks 1 and 3 end at x 28.26 in both halves, so d no longer runs beside dd for 21 um in each half. The d, db, dd and ddb tracks are 0.23 um wide (an mcon and 0.03), and db crosses to the cross-coupled pair on met3 beside d's met2. Largest couplings now: d and db 3.9 fF to each other, 10 to 11 fF to vss, 6 to 6.5 fF to vdd. Link latency at ss_cold on this extraction: 2.174 ns (rising data), 1.646 ns (falling), against 2.192 and 1.664 ns before.

The link benches run on this extraction (signoff/okadrop.toml lists okadrop_core with its layout and `parasitics = "c"`). The block benches keep the leaf schematics with their estimated loads.
