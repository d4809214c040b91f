okadrop link_edges: wake-up from a cold start, then isolated and dense edges
* Holds okadrop_core with okadrop_line, as link_prbs does (standard-cell drivers and load,
* ibias following rx_en, tau bias at its nominal current).
* Cold start: rx_en low at the operating point and vcm held at 0 V (a receiver that has
* idled long enough for its decoupling to discharge); rx_en rises at 10 ns.
* The first data edge comes 500 ns after rx_en rises (the wake-up budget), then: isolated
* rise and fall (8 bits each), 0110 and 1001, a 32-bit 1010 burst, then 40 ones (R3, R4).
* Prints: errors, bits_checked, latency_ns (the slowest edge, din to rxout at vdd/2),
* latency_rise_ns, latency_fall_ns (tools/linkmeas.py on the record); wake_ns: from rx_en
* rising to the last instant before the first data edge at which the receiver is not ready.
* Ready means all of: vcm at least 0.55 vdd (the pair's tail headroom); the decision's hold
* released (enl high); the two coupled nodes cp and cn within 10 mV of each other; the
* reference copy r (the decision threshold and the coupled nodes' bias) within 5 mV of its level
* 1 ns before the first edge; and the decision input sin within 10 mV of its own level there
* (its bias: VT less the state-0 hold). So that a slow drift cannot pass for ready, r and sin
* must also move less than 2 mV over the last 50 ns before the first edge, and every condition
* must hold 1 ns before it; otherwise no wake_ns is printed and its row fails.
* Also vcm_end_v and vcm_drift_mv (vcm at the end of the wait, and its move over the last
* 50 ns of it).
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

* wake_ns: taken in the control block below, from vectors (a settled node never leaves its
* band, so "the last time it was out of band" is found with vecmax, which cannot fail).
.csparam t0c={t0}
.csparam vddc={vdd}

.control
* batch mode runs the netlist's analyses again after this block unless it quits
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata link_edges.txt v(vdd) v(din) v(rx_en) v(rxout)
let vh = vddc/2
meas tran t_en_x when v(rx_en)=$&vh rise=1
let ta = t0c - 1n
let tb = t0c - 51n
meas tran vcm_end find v(xdut.xrx.vcm) at=$&ta
meas tran vcm_end50 find v(xdut.xrx.vcm) at=$&tb
let vcm_drift_mv = (vcm_end - vcm_end50)*1e3
let vcm_end_v = vcm_end
echo "vcm_end_v = $&vcm_end_v"
echo "vcm_drift_mv = $&vcm_drift_mv"
let before = time lt t0c
let lastns = (time gt ta) * before
meas tran r_end find v(xdut.xrx.xsch.r) at=$&ta
meas tran r_end50 find v(xdut.xrx.xsch.r) at=$&tb
meas tran s_end find v(xdut.xrx.xsch.sin) at=$&ta
meas tran s_end50 find v(xdut.xrx.xsch.sin) at=$&tb
let drift_bad = (abs(r_end - r_end50) gt 0.002) + (abs(s_end - s_end50) gt 0.002)
let vcm_low = v(xdut.xrx.vcm) lt 0.55*vddc
let held = v(xdut.xrx.xsch.enl) lt vh
let cpcn_out = abs(v(xdut.xrx.xsch.cp) - v(xdut.xrx.xsch.cn)) gt 0.01
let r_out = abs(v(xdut.xrx.xsch.r) - r_end) gt 0.005
let s_out = abs(v(xdut.xrx.xsch.sin) - s_end) gt 0.01
let notready = (vcm_low + held + cpcn_out + r_out + s_out) gt 0
let t_rdy = vecmax(time*notready*before)
let end_bad = vecmax(notready*lastns)
if end_bad gt 0
  echo "wake: the receiver is not ready at the first data edge (no wake_ns)"
else
  if drift_bad gt 0
    echo "wake: r or sin still drifting over the last 50 ns before the first edge (no wake_ns)"
  else
    let wake_ns = (t_rdy - t_en_x)*1e9
    echo "wake_ns = $&wake_ns"
  end
end
quit
.endc
.end
