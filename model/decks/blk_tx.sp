okadrop model block run: the transmitter, din to the line, and the line, near end to far end
* A deck of the model's command (model/okadrop_model.py), which writes it into $SIGNOFF_DIR
* behind signoff's header (models, corner, temperature) and netlist, where okadrop_core is the
* drawn core, extracted (capacitance), and the kit's standard cells are extracted too.
* Holds the link harness (benches/lib/okadrop_link.spice): din from a sky130_fd_sc_hd__buf_2,
* the tau bias at its nominal current, okadrop_core, okadrop_line from txp/txn to rxp/rxn (the
* core's own termination at the far end), the core's pin loads; the receiver on (rx_en high
* from the DC point), as in the link.
* Stimulus: isolated data edges, rising at 20 and 40 ns, falling at 30 and 50 ns (10 ns apart:
* each pulse and its line's ringing are over before the next edge).
* Record blk_tx.txt: din, the near end's differential and common-mode voltages, the far end's
* differential voltage, vdd. The command reads, per edge direction, din (vdd/2) to the near end's
* half-peak crossing, the pulse's peak, FWHM and 10-90% ramp, and from near to far end the
* line's delay and loss.
* Simulated span: 60 ns.
.param itau_link={itau_nom}
.include $ROOT/benches/lib/okadrop_link.spice

Vdat dsrc 0 PWL(0 0 19.95n 0 20.05n {vdd} 29.95n {vdd} 30.05n 0 39.95n 0 40.05n {vdd}
+ 49.95n {vdd} 50.05n 0)
Ven ensrc 0 {vdd}

.save v(vdd) v(din) v(txp) v(txn) v(rxp) v(rxn)
.tran 2p 60n 0 2p

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
let near_d = v(txp) - v(txn)
let near_c = (v(txp) + v(txn)) / 2
let far_d = v(rxp) - v(rxn)
wrdata blk_tx.txt v(din) near_d near_c far_d v(vdd)
quit
.endc
.end
