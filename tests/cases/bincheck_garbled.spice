* bincheck test input: a MOSFET line with no l.
.subckt garbled a b vss
XM1 b a vss vss sky130_fd_pr__nfet_01v8 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends garbled
