okadrop link_eye: the drawn core's eye at rxout, 511-bit PRBS9 through the 5 mm line
* Harness: benches/lib/okadrop_link.spice (supplies, standard-cell drivers and load, ibias,
* tau bias, core, line, pin loads).
* Holds okadrop_core (every block as transistors; in signoff/okadrop_core.toml the drawn core,
* extracted) with okadrop_line between txp/txn and rxp/rxn, as link_prbs does: din from a
* sky130_fd_sc_hd__buf_2 fed by the PRBS9 pattern (100 ps edges), rx_en from a
* sky130_fd_sc_hd__buf_2, rxout into a sky130_fd_sc_hd__inv_2, ibias 20 uA following rx_en,
* the tau bias at its nominal programming current.
* Start: link_prbs's warm start (DC point with rx_en high, rx_en low for 5 ns, data 520 ns
* after rx_en rises, three coupling time constants after the decision's hold releases).
* Simulated span: t0 + 511 ui + 12 ns, 1564 ns at ui = 2 ns.
* Prints (tools/linkmeas.py eye on the record): errors, bits_checked, ui_ns, sample_delay_ns,
* edges_checked, rxout_edges, latency_max_ns, latency_min_ns and, only when every bit and edge
* is right, eye_width_ui = 1 - (latency_max - latency_min) / UI, the eye's horizontal opening at
* rxout by the same definition as the model's eye row.
.param ui=2n
.param t_en=10.1n
.param t0={t_en+520n}
.param tstop={t0+511*ui+12n}

.param itau_link={itau_nom}
.include $ROOT/cells/okadrop_core.spice
.include $ROOT/cells/okadrop_tx_top.spice
.include $ROOT/cells/okadrop_rx_top.spice
.include $ROOT/benches/lib/okadrop_link.spice

Xpat dsrc 0 okadrop_pat_prbs9 t0={t0} ui={ui} tr=100p vhi={vdd}
Ven ensrc 0 PWL(0 {vdd} 5n {vdd} 5.1n 0 10n 0 10.1n {vdd})

.save v(vdd) v(din) v(rx_en) v(rxout)
.tran 5p {tstop} 0 20p

.control
* batch mode runs the netlist's analyses again after this block unless it quits
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata link_eye.txt v(vdd) v(din) v(rx_en) v(rxout)
quit
.endc
.end
