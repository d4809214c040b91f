okadrop link_prbs: the whole link through the 5 mm line, 127-bit PRBS7
* Holds okadrop_core (every block as transistors) with okadrop_line between txp/txn and
* rxp/rxn, and the core's pin wire loads (okadrop_pins). din comes from a
* sky130_fd_sc_hd__buf_2 fed by the PRBS7 pattern (100 ps edges); rx_en from a
* sky130_fd_sc_hd__buf_2; rxout drives a sky130_fd_sc_hd__inv_2. ibias: 20 uA from vdd into the
* pin, following rx_en (the chip's bias). vcn/vcp: the chip's tau bias at the nominal
* programming current (okadrop_tau_bias). Standard cells run from their own supply vddd, which
* is not counted in the IP's power.
* Start (R8, D3): DC point with rx_en high, rx_en low for 5 ns to preset rxout; the decision's
* hold releases at most 130 ns after rx_en returns (schmitt_dc.release_ns, ss_cold), and data
* starts three coupling time constants (3 x 125 ns at ss_cold, the longest, an estimate from
* Rb and Cc at that corner) after that, 520 ns after rx_en rises. Simulated span: t0 + 127 ui
* + 12 ns, 796 ns at ui = 2 ns.
* Prints: errors, bits_checked, ui_ns, sample_delay_ns, latency_max_ns, latency_min_ns
* (tools/linkmeas.py on the record); power_mw (vdd times the mean supply current over the 127
* bits, ibias and itau included); vcm_static_v, vcm_burst_v, vcm_step20_mv; tail_vds_min_mv
* (the amplifier tail's lowest drain voltage in the burst; its Vds - Vdsat is read in the
* schematic block bench amp_dc, since a device parameter has no name in an extracted core);
* hold_margin_mv (D1, D2): at each din edge (its vdd/2 crossing at the core's pin, before the
* pulse it launches reaches the decision, at least 0.4 ns later at every corner), the decision
* input sin's distance to the threshold of the opposite state, read from this sample's
* reference copy r (the inverter's threshold VT): r - sin while 0 is held (before a rising
* edge), sin - r while 1 is held (before a falling edge), so positive holds; the least over the
* 64 edges, and hold_margin_0_mv / hold_margin_1_mv for each held state; gap_in_mv, at the same
* instants, the decision's differential input cp - cn signed toward the held state, least over
* the edges (negative: the undershoot and droop after the pulses push against the held state). The hold's release
* (D3): release_cpcn_mv, the largest |cp - cn| (the decision's differential input) in the 50 ns
* after enl rises; release_sin_mv, the largest move of sin - r in those 50 ns away from where it
* stands 1 ns before data; release_settle_ns, from enl's rise to the last instant at which
* sin - r is more than 5 mV from that level (0 or less: never); cpcn_data_mv, cp - cn 1 ns before
* the first data edge.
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
.param t0={t_en+520n}
.param tstop={t0+127*ui+12n}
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
Xpat dsrc 0 okadrop_pat_prbs7 t0={t0} ui={ui} tr=100p vhi={vdd}
Xdrv dsrc 0 0 vddd vddd din sky130_fd_sc_hd__buf_2
Ven ensrc 0 PWL(0 {vdd} 5n {vdd} 5.1n 0 10n 0 10.1n {vdd})
Xendrv ensrc 0 0 vddd vddd rx_en sky130_fd_sc_hd__buf_2
Gib vdd ibias rx_en 0 {ibias_nom/vdd}
Xbias vcn vcp vdd 0 okadrop_tau_bias itau={itau_nom}
Xdut din vcn vcp txp txn rxp rxn rx_en ibias rxout vdd 0 okadrop_core
Xline txp txn rxp rxn okadrop_line
Xload rxout 0 0 vddd vddd rxload sky130_fd_sc_hd__inv_2

.save v(vdd) v(din) v(rx_en) v(rxout) i(vdd) v(xdut.xrx.vcm) v(xdut.xrx.xamp.tail)
+ v(xdut.xrx.xsch.sin) v(xdut.xrx.xsch.r) v(xdut.xrx.xsch.cp) v(xdut.xrx.xsch.cn)
+ v(xdut.xrx.xsch.enl)
.tran 5p {tstop} 0 20p

.meas tran ivdd_avg avg i(vdd) from={t0} to={t0+127*ui}
.meas tran power_mw param='-ivdd_avg*vdd*1e3'
.meas tran vcm_static_v find v(xdut.xrx.vcm) at={t0-1n}
.meas tran vcm_burst_v avg v(xdut.xrx.vcm) from={t0} to={t0+127*ui}
.meas tran vcm_20 find v(xdut.xrx.vcm) at={t0+20*ui}
.meas tran vcm_step20_mv param='(vcm_20-vcm_static_v)*1e3'
.meas tran tail_vds_min min v(xdut.xrx.xamp.tail) from={t0} to={t0+127*ui}
.meas tran tail_vds_min_mv param='tail_vds_min*1e3'

.csparam vhc={vdd/2}
.csparam t0c={t0}

.control
* batch mode runs the netlist's analyses again after this block unless it quits
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata link_prbs.txt v(vdd) v(din) v(rx_en) v(rxout)
* hold_margin_mv: the din edges are counted first (din starts low, so rises and falls
* alternate from a rise), so no measure runs past the last; none counted prints no figure.
let dh = v(din) gt vhc
let n = length(dh)
let ntr = floor(mean(abs(dh[1,n-1] - dh[0,n-2])) * (n - 1) + 0.5)
let nrise = floor((ntr + 1) / 2)
let nfall = floor(ntr / 2)
let cdv = v(xdut.xrx.xsch.cp) - v(xdut.xrx.xsch.cn)
let hm0 = 10
let hm1 = 10
let dr = 10
let k = 1
while k le nrise
  meas tran te when v(din)=$&vhc rise=$&k
  meas tran s_at find v(xdut.xrx.xsch.sin) at=$&te
  meas tran r_at find v(xdut.xrx.xsch.r) at=$&te
  meas tran d_at find cdv at=$&te
  let m = r_at - s_at
  if m lt hm0
    let hm0 = m
  end
  if -d_at lt dr
    let dr = -d_at
  end
  let k = k + 1
end
let k = 1
while k le nfall
  meas tran te when v(din)=$&vhc fall=$&k
  meas tran s_at find v(xdut.xrx.xsch.sin) at=$&te
  meas tran r_at find v(xdut.xrx.xsch.r) at=$&te
  meas tran d_at find cdv at=$&te
  let m = s_at - r_at
  if m lt hm1
    let hm1 = m
  end
  if d_at lt dr
    let dr = d_at
  end
  let k = k + 1
end
echo "hold_edges = $&ntr"
* The release: enl's first rise after the preset (it is counted first, so a missing release
* prints no release figures).
let eh = v(xdut.xrx.xsch.enl) gt vhc
let nrel = floor(mean(abs(eh[1,n-1] - eh[0,n-2])) * (n - 1) + 0.5)
if nrel gt 0
  meas tran t_rel when v(xdut.xrx.xsch.enl)=$&vhc rise=1
  let tpre = t0c - 1n
  let srv = v(xdut.xrx.xsch.sin) - v(xdut.xrx.xsch.r)
  meas tran sr_pre find srv at=$&tpre
  meas tran cpcn_pre find cdv at=$&tpre
  let wrel = (time gt t_rel) * (time lt t_rel + 50n)
  let release_cpcn_mv = vecmax(abs(cdv) * wrel) * 1000
  let release_sin_mv = vecmax(abs(srv - sr_pre) * wrel) * 1000
  let cpcn_data_mv = cpcn_pre * 1000
  echo "release_cpcn_mv = $&release_cpcn_mv"
  echo "release_sin_mv = $&release_sin_mv"
  echo "cpcn_data_mv = $&cpcn_data_mv"
  let bad = (abs(srv - sr_pre) gt 0.005) * (time gt t_rel) * (time lt tpre)
  let release_settle_ns = (vecmax(time * bad) - t_rel) * 1e9
  echo "release_settle_ns = $&release_settle_ns"
end
if nrise gt 0 & nfall gt 0
  let hold_margin_0_mv = hm0 * 1000
  let hold_margin_1_mv = hm1 * 1000
  let hold_margin_mv = min(hm0, hm1) * 1000
  echo "hold_margin_0_mv = $&hold_margin_0_mv"
  echo "hold_margin_1_mv = $&hold_margin_1_mv"
  echo "hold_margin_mv = $&hold_margin_mv"
  let gap_in_mv = dr * 1000
  echo "gap_in_mv = $&gap_in_mv"
end
quit
.endc
.end
