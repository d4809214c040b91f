okadrop model reference: the extracted core's eye on the model's PRBS9
* A deck of the model's command (model/okadrop_model.py), written into $SIGNOFF_DIR behind
* signoff's header and netlist (okadrop_core: the drawn core, extracted). Its eye width is the
* figure the model's eye is compared with; the command never reads a parameter from it.
* The stimulus of benches/link_eye.sp: the link harness (benches/lib/okadrop_link.spice),
* link_prbs's warm start (DC point with rx_en high, rx_en low for 5 ns through its buf_2),
* okadrop_pat_prbs9 from t0 = t_en + 520 ns at ui = 2 ns, as the model's PRBS9 record has it.
* Record ref_prbs9.txt: vdd, din, rx_en, rxout at the core's pins.
* Simulated span: t0 + 511 ui + 12 ns, 1564 ns.
.param ui=2n
.param t_en=10.1n
.param t0={t_en+520n}
.param tstop={t0+511*ui+12n}
.param itau_link={itau_nom}
.include $ROOT/benches/lib/okadrop_link.spice

Xpat dsrc 0 okadrop_pat_prbs9 t0={t0} ui={ui} tr=100p vhi={vdd}
Ven ensrc 0 PWL(0 {vdd} 5n {vdd} 5.1n 0 10n 0 10.1n {vdd})

.save v(vdd) v(din) v(rx_en) v(rxout)
.tran 5p {tstop} 0 20p

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata ref_prbs9.txt v(vdd) v(din) v(rx_en) v(rxout)
quit
.endc
.end
