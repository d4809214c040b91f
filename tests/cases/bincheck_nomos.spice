* bincheck test input: no MOSFET at all.
.subckt nomos a b
XR1 a b sky130_fd_pr__res_generic_po w=4 l=4
.ends nomos
