* okadrop_cml_ref: a constant-current (current-mode logic) line driver, the datasheet's reference
* for the pulsed transmitter's energy (datasheet/cml_ref.sp). Bench side: it is not part of the
* IP, is not drawn, and no row reads it. Kit devices only.
* Ports: inp inn (complementary CMOS data, 0 / vdd, from kit standard cells), outp outn (the
* line's near end), iref (the tail's reference current, into the pin), vdd vss.
* An nfet differential pair steers the tail current to one output or the other; each output has
* a kit poly load to vdd that back-terminates the line (about 48 Ohm a side against the line's
* 96 Ohm differential), so the near end is matched and the far end sees the steered current
* through the line into the 100 Ohm termination. inp high pulls outn down: outp - outn > 0, the
* sign of the pulsed link's + pulse after a rising data edge.
* Far-end differential level, ideal: I x [2 Rb || (2 Rline + Rt)] / 2 x Rt / (2 Rline + Rt),
* with Rb 48, Rline 14.5 and Rt 98 Ohm, about 21.5 Ohm x I (21.2 Ohm in a DC run of this cell
* into okadrop_line and okadrop_term at tt). The tail is set by the bench's reference current
* through a 1:10 mirror, and cml_ref.sp sets that current so that the far-end level equals the
* pulsed link's far-end pulse peak at tt (its figure swing_ratio).
* Junction areas: diffusion strips 0.29 um long, area 0.29 x the finger width and perimeter
* 2 (finger width + 0.29) a strip; the drain takes the inner strips, the source the outer ones.
.subckt okadrop_cml_ref inp inn outp outn iref vdd vss
* Back-termination loads: res_generic_po w 8 l 8 um, about 48.6 Ohm at tt (the termination's
* 4 x 4 um halves scaled up twice, for up to 5 mA a side at under 0.7 mA/um of width).
XRbp vdd outp sky130_fd_pr__res_generic_po w=8 l=8
XRbn vdd outn sky130_fd_pr__res_generic_po w=8 l=8
* Steering pair: nfet_01v8 l 0.15, 48 um in 12 fingers of 4 um, about 0.11 mA/um with the whole
* tail on one side; its gate at vdd then sits about 1.1 V above the tail node (body effect
* included), so the tail keeps 0.61 to 0.74 V of drain voltage. At 16 um the pair took 1.42 V
* and left the tail 0.38 V, in triode (DC runs of this cell into okadrop_line and okadrop_term,
* tt, ss and ff, 1.8 V). The off side's gate at 0 V shuts it.
XM1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=51.5 ps=60.1
XM2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=51.5 ps=60.1
* Tail mirror: nfet_01v8 l 0.3 in fingers of 5 um, 150 um (30 fingers) for the tail against
* 15 um (3 fingers) for the reference diode, a 1:10 ratio; the diode sits at 0.91 to 0.96 V and
* the tail's drain lower, so the tail carries about 9.6 times the reference (DC runs as above).
* At 5 um l 0.5 for the diode and 50 um for the tail the diode needed 1.33 V and the tail fell
* to about 8 times.
XMt tail iref vss vss sky130_fd_pr__nfet_01v8 w=150 l=0.3 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.3
XMr iref iref vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.3 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
.ends okadrop_cml_ref
