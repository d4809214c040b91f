okadrop idle: supply current with data static and the receiver disabled
* Holds okadrop_core with okadrop_line, as the link benches do, with rx_en held low by a
* sky130_fd_sc_hd__buf_2 and din static: high, then (after one edge at 300 ns) low.
* The tau bias runs at the TOP of its stated range (itau_max): the programming current
* counts in idle, and the chip may be set to the fast end. ibias follows rx_en, so it is 0.
* Idle current = the mean current from the IP's supply vdd (which also feeds itau and
* ibias), over 100 ns windows that end just before the edge and at the end of the run.
* Taken from a transient (a failed operating point would silently leave nodes floating).
* Simulated span: 600 ns.
.param met_r=1 met_c=1
* With the line's coupled inductors, ngspice's default truncation control (trtol 7) takes
* steps that end in "timestep too small" at the first data edge at some corners; trtol 1
* keeps the steps short enough there, and 0.1 fF from every node to ground (far below any
* wire load) keeps the matrix conditioned at the breakpoints. With ss devices and low res,
* cap and metal together (a crossing, make crossings) trapezoidal integration still stopped
* there; Gear integration runs, and moves the ss_cold figures by under 0.1%.
.option cshunt=1e-16 trtol=1 method=gear
.include $ROOT/benches/lib/okadrop_bench.spice
.include $ROOT/cells/okadrop_core.spice
.include $ROOT/cells/okadrop_tx_top.spice
.include $ROOT/cells/okadrop_rx_top.spice
.include $ROOT/line/okadrop_line.spice
.include $ROOT/benches/lib/okadrop_tau_bias.spice

Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Vd dsrc 0 PWL(0 {vdd} 300n {vdd} 300.1n 0)
Xdrv dsrc 0 0 vddd vddd din sky130_fd_sc_hd__buf_2
Ven ensrc 0 0
Xendrv ensrc 0 0 vddd vddd rx_en sky130_fd_sc_hd__buf_2
Gib vdd ibias rx_en 0 {ibias_nom/vdd}
Xbias vcn vcp vdd 0 okadrop_tau_bias itau={itau_max}
Xdut din vcn vcp txp txn rxp rxn rx_en ibias rxout vdd 0 okadrop_core
Xline txp txn rxp rxn okadrop_line
Xload rxout 0 0 vddd vddd rxload sky130_fd_sc_hd__inv_2

.save i(vdd) v(rxout)
.tran 100p 600n 0 1n
.meas tran i_hi avg i(vdd) from=200n to=300n
.meas tran i_lo avg i(vdd) from=500n to=600n
.meas tran idle_hi_ua param='-i_hi*1e6'
.meas tran idle_lo_ua param='-i_lo*1e6'
.meas tran idle_ua param='max(-i_hi,-i_lo)*1e6'
.meas tran itau_ua param='itau_max*1e6'
.meas tran rxout_max max v(rxout) from=200n to=600n
.end
