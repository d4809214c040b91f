okadrop model reference: the extracted core's latency on link_edges's edges
* A deck of the model's command (model/okadrop_model.py), written into $SIGNOFF_DIR behind
* signoff's header and netlist (okadrop_core: the drawn core, extracted). Its latency is the
* figure the model is judged against; the command never reads a parameter from it.
* The stimulus of benches/link_edges.sp, the same in every figure that sets an edge: the link
* harness (benches/lib/okadrop_link.spice), a cold start (rx_en low at the DC point, vcm held
* at 0 V, rx_en rising at 10 ns through its buf_2), okadrop_pat_edges from t0 = t_en + 500 ns at
* ui = 2 ns (isolated rise and fall, 0110, 1001, a 32-bit 1010 burst, 40 ones).
* Record ref_edges.txt: vdd, din, rx_en, rxout at the core's pins.
* Simulated span: t0 + 116 ui + 12 ns, 754 ns.
.param ui=2n
.param t_en=10.1n
.param t0={t_en+500n}
.param tstop={t0+116*ui+12n}
.param itau_link={itau_nom}
.include $ROOT/benches/lib/okadrop_link.spice

Xpat dsrc 0 okadrop_pat_edges t0={t0} ui={ui} tr=100p vhi={vdd}
Ven ensrc 0 PWL(0 0 10n 0 10.1n {vdd})
.ic v(xdut.xrx_vcm)=0

.save v(vdd) v(din) v(rx_en) v(rxout)
.tran 5p {tstop} 0 20p

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata ref_edges.txt v(vdd) v(din) v(rx_en) v(rxout)
quit
.endc
.end
