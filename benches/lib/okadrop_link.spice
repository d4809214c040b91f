* okadrop_link: the harness that the link benches (link_prbs, link_edges, idle) share, as
* plain lines that each deck .includes, so the core's instance is Xdut and its inner nodes
* keep their names (v(xdut.xrx.vcm), ...). The including deck gives the data source (a node
* dsrc driven to 0 or vdd), the enable source (a node ensrc) and the tau programming current
* (.param itau_link), then its stimulus and measures.
* Holds: the IP's supply vdd and the standard cells' own supply vddd (not counted in the IP's
* power); din from a sky130_fd_sc_hd__buf_2 on dsrc; rx_en from a sky130_fd_sc_hd__buf_2 on
* ensrc; ibias, 20 uA from vdd into the pin, following rx_en (the chip's bias); the tau bias
* (okadrop_tau_bias at itau_link); okadrop_core; okadrop_line between txp/txn and rxp/rxn;
* the core's pin wire loads (okadrop_pins); rxout into a sky130_fd_sc_hd__inv_2.
* It does not include the core: each deck includes cells/okadrop_core.spice and its levels
* before it (signoff replaces them with the drawn core, extracted), and the model's command
* decks include signoff's netlist in their place.
.param met_r=1 met_c=1
* With the line's coupled inductors, ngspice's default truncation control (trtol 7) takes
* steps that end in "timestep too small" at the first data edge at some corners; trtol 1
* keeps the steps short enough there, and 0.1 fF from every node to ground (far below any
* wire load) keeps the matrix conditioned at the breakpoints. With ss devices and low res,
* cap and metal together (a crossing, make crossings) trapezoidal integration still stopped
* there; Gear integration runs, and moves the ss_cold figures by under 0.1%.
.option cshunt=1e-16 trtol=1 method=gear
.include $ROOT/benches/lib/okadrop_bench.spice
.include $ROOT/line/okadrop_line.spice
.include $ROOT/benches/lib/okadrop_patterns.spice
.include $ROOT/benches/lib/okadrop_tau_bias.spice
.include $ROOT/benches/lib/okadrop_pins.spice

Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Xdrv dsrc 0 0 vddd vddd din sky130_fd_sc_hd__buf_2
Xendrv ensrc 0 0 vddd vddd rx_en sky130_fd_sc_hd__buf_2
Gib vdd ibias rx_en 0 {ibias_nom/vdd}
Xbias vcn vcp vdd 0 okadrop_tau_bias itau={itau_link}
Xdut din vcn vcp txp txn rxp rxn rx_en ibias rxout vdd 0 okadrop_core
Xline txp txn rxp rxn okadrop_line
Xload rxout 0 0 vddd vddd rxload sky130_fd_sc_hd__inv_2
