okadrop link_edges: wake-up from a cold start, then isolated and dense edges
* Harness: benches/lib/okadrop_link.spice (supplies, standard-cell drivers and load, ibias,
* tau bias, core, line, pin loads).
* Holds okadrop_core with okadrop_line, as link_prbs does (standard-cell drivers and load,
* ibias following rx_en, tau bias at its nominal current).
* Cold start: rx_en low at the operating point and vcm held at 0 V (a receiver that has
* idled long enough for its decoupling to discharge); rx_en rises at 10 ns.
* The first data edge comes 500 ns after rx_en rises (the wake-up budget), then: isolated
* rise and fall (8 bits each), 0110 and 1001, a 32-bit 1010 burst, then 40 ones (R3, R4).
* Prints: errors, bits_checked, latency_ns (the slowest edge, din to rxout at vdd/2),
* latency_rise_ns, latency_fall_ns (tools/linkmeas.py edges on the record); wake_ns, vcm_end_v
* and vcm_drift_mv (tools/linkmeas.py wake on the record): from rx_en rising to the last instant
* before the first data edge at which the receiver is not ready. Ready means all of: vcm at
* least 0.55 vdd (the pair's tail headroom); the decision's hold released (enl high); the two
* coupled nodes cp and cn within 10 mV of each other; the reference copy r (the decision
* threshold and the coupled nodes' bias) within 5 mV of its level 1 ns before the first edge;
* and the decision input sin within 10 mV of its own level there (its bias: the threshold less
* the state-0 hold). So that a slow drift cannot pass for ready, r and sin must also move less
* than 2 mV over the last 50 ns before the first edge, and every condition must hold 1 ns before
* it; otherwise no wake_ns is printed and its row fails. The record writes the receiver's nodes
* under fixed names (wvcm, wsin, wr, wcp, wcn, wenl), so its columns are the same whatever the
* netlist calls the nodes.
* Simulated span: t0 + 116 ui + 12 ns, 754 ns at ui = 2 ns.
.param ui=2n
.param t_en=10.1n
.param t0={t_en+500n}
.param tstop={t0+116*ui+12n}

.param itau_link={itau_nom}
.include $ROOT/cells/okadrop_core.spice
.include $ROOT/cells/okadrop_tx_top.spice
.include $ROOT/cells/okadrop_rx_top.spice
.include $ROOT/benches/lib/okadrop_link.spice

Xpat dsrc 0 okadrop_pat_edges t0={t0} ui={ui} tr=100p vhi={vdd}
Ven ensrc 0 PWL(0 0 10n 0 10.1n {vdd})
.ic v(xdut.xrx.vcm)=0

.save v(vdd) v(din) v(rx_en) v(rxout) v(xdut.xrx.vcm) v(xdut.xrx.xsch.sin) v(xdut.xrx.xsch.r)
+ v(xdut.xrx.xsch.cp) v(xdut.xrx.xsch.cn) v(xdut.xrx.xsch.enl)
.tran 5p {tstop} 0 20p

.control
* batch mode runs the netlist's analyses again after this block unless it quits
run
set wr_singlescale
set wr_vecnames
option numdgt=7
let wvcm = v(xdut.xrx.vcm)
let wsin = v(xdut.xrx.xsch.sin)
let wr = v(xdut.xrx.xsch.r)
let wcp = v(xdut.xrx.xsch.cp)
let wcn = v(xdut.xrx.xsch.cn)
let wenl = v(xdut.xrx.xsch.enl)
wrdata link_edges.txt v(vdd) v(din) v(rx_en) v(rxout) wvcm wsin wr wcp wcn wenl
quit
.endc
.end
