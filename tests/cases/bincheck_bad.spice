* bincheck test input: nfet_01v8 w 6 nf 2 falls on an ff bin with negative u0 (ngspice with
* model checks on refuses it: "u0 at current temperature ... is not positive").
.subckt bad a b vdd vss
XM1 b a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 b a vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
.ends bad
