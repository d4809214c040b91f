okadrop link_edges: wake-up from a cold start, then isolated and dense edges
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
.param met_r=1 met_c=1
* With the line's coupled inductors, ngspice's default truncation control (trtol 7) takes
* steps that end in "timestep too small" at the first data edge at some corners; trtol 1
* keeps the steps short enough there, and 0.1 fF from every node to ground (far below any
* wire load) keeps the matrix conditioned at the breakpoints. With ss devices and low res,
* cap and metal together (a crossing, make crossings) trapezoidal integration still stopped
* there; Gear integration runs, and moves the ss_cold figures by under 0.1%.
.option cshunt=1e-16 trtol=1 method=gear
.param t_en=10.1n
.param t0={t_en+500n}
.param tstop={t0+116*ui+12n}
.include $ROOT/benches/lib/okadrop_bench.spice
.include $ROOT/cells/okadrop_core.spice
.include $ROOT/cells/okadrop_tx_top.spice
.include $ROOT/cells/okadrop_rx_top.spice
.include $ROOT/line/okadrop_line.spice
.include $ROOT/benches/lib/okadrop_patterns.spice
.include $ROOT/benches/lib/okadrop_tau_bias.spice
.include $ROOT/benches/lib/okadrop_pins.spice

Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Xpat dsrc 0 okadrop_pat_edges t0={t0} ui={ui} tr=100p vhi={vdd}
Xdrv dsrc 0 0 vddd vddd din sky130_fd_sc_hd__buf_2
Ven ensrc 0 PWL(0 0 10n 0 10.1n {vdd})
Xendrv ensrc 0 0 vddd vddd rx_en sky130_fd_sc_hd__buf_2
Gib vdd ibias rx_en 0 {ibias_nom/vdd}
Xbias vcn vcp vdd 0 okadrop_tau_bias itau={itau_nom}
Xdut din vcn vcp txp txn rxp rxn rx_en ibias rxout vdd 0 okadrop_core
Xline txp txn rxp rxn okadrop_line
Xload rxout 0 0 vddd vddd rxload sky130_fd_sc_hd__inv_2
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
