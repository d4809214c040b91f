* okadrop_tau_bias: bench-side model of the chip's tau bias for okadrop_delay.
* Ports: vcn vcp (to the delay line's pins), vdd vss. Parameter itau: the programming current.
* itau flows from vdd into a diode-connected kit nfet (w 0.5 l 20 um, the reference that the
* delay line's starving nfets, 8 um of l 0.35 in 1 um fingers, mirror at 250 to 600 times over
* the range), then through 10 kOhm of res_high_po to vcn. The delay line starves with NMOS
* devices only and does not use vcp; this model ties vcp to vss through 10 kOhm of res_high_po
* (no current flows).
* itau range: fast end 0.3 uA, nominal 0.12 uA, slow end 0.05 uA. itau is the only current this
* model draws, and it counts in the link's idle current.
.subckt okadrop_tau_bias vcn vcp vdd vss params: itau=0.12u
* The programming current, as the chip's bias delivers it (a current from vdd).
Iprog vdd nref {itau}
* Reference diode: w 0.5 l 20 um (at w 0.42, l 20 falls in a kit model bin with a negative
* parameter at ss); vcn is 0.62 to 0.92 V over the range and the corners.
XMref nref nref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 10 kOhm: res_high_po at w 0.69 um is 525 Ohm + 471 Ohm/um of l (tt), so l = 20.1 um.
XRn nref vcn vss sky130_fd_pr__res_high_po w=0.69 l=20.1
XRp vcp vss vss sky130_fd_pr__res_high_po w=0.69 l=20.1
.ends okadrop_tau_bias
