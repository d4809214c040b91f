okadrop idle: supply current with data static and the receiver disabled
* Harness: benches/lib/okadrop_link.spice (supplies, standard-cell drivers and load, ibias,
* tau bias, core, line, pin loads).
* Holds okadrop_core with okadrop_line, as the link benches do, with rx_en held low by a
* sky130_fd_sc_hd__buf_2 and din static: high, then (after one edge at 300 ns) low.
* The tau bias runs at the TOP of its stated range (itau_max): the programming current
* counts in idle, and the chip may be set to the fast end. ibias follows rx_en, so it is 0.
* Idle current = the mean current from the IP's supply vdd (which also feeds itau and
* ibias), over 100 ns windows that end just before the edge and at the end of the run.
* Taken from a transient (a failed operating point would silently leave nodes floating).
* Simulated span: 600 ns.

.param itau_link={itau_max}
.include $ROOT/cells/okadrop_core.spice
.include $ROOT/cells/okadrop_tx_top.spice
.include $ROOT/cells/okadrop_rx_top.spice
.include $ROOT/benches/lib/okadrop_link.spice

Vd dsrc 0 PWL(0 {vdd} 300n {vdd} 300.1n 0)
Ven ensrc 0 0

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
