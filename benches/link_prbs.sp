okadrop link_prbs: the whole link through the 5 mm line, 127-bit PRBS7
* Harness: benches/lib/okadrop_link.spice (supplies, standard-cell drivers and load, ibias,
* tau bias, core, line, pin loads).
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
* hold_margin_mv, hold_margin_0_mv, hold_margin_1_mv, gap_in_mv and the release figures
* (release_cpcn_mv, release_sin_mv, release_settle_ns, cpcn_data_mv) come from
* tools/linkmeas.py hold on the record (D1, D2, D3): at each din edge (its vdd/2 crossing at the
* core's pin, before the pulse it launches reaches the decision, at least 0.4 ns later at every
* corner) the decision input sin's distance to the threshold of the opposite state, read from
* this sample's reference copy r, signed so that positive holds, least over the 64 edges; the
* decision's differential input cp - cn at the same instants; and the hold's release (its 50 ns
* window ends 1 ns before data at the latest).
* The record writes the decision's nodes under fixed names (hsin, hr, hcp, hcn, henl), so its
* columns are the same whatever the netlist calls the nodes.
.param ui=2n
.param t_en=10.1n
.param t0={t_en+520n}
.param tstop={t0+127*ui+12n}

.param itau_link={itau_nom}
.include $ROOT/cells/okadrop_core.spice
.include $ROOT/cells/okadrop_tx_top.spice
.include $ROOT/cells/okadrop_rx_top.spice
.include $ROOT/benches/lib/okadrop_link.spice

Xpat dsrc 0 okadrop_pat_prbs7 t0={t0} ui={ui} tr=100p vhi={vdd}
Ven ensrc 0 PWL(0 {vdd} 5n {vdd} 5.1n 0 10n 0 10.1n {vdd})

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

.control
* batch mode runs the netlist's analyses again after this block unless it quits
run
set wr_singlescale
set wr_vecnames
option numdgt=7
let hsin = v(xdut.xrx.xsch.sin)
let hr = v(xdut.xrx.xsch.r)
let hcp = v(xdut.xrx.xsch.cp)
let hcn = v(xdut.xrx.xsch.cn)
let henl = v(xdut.xrx.xsch.enl)
wrdata link_prbs.txt v(vdd) v(din) v(rx_en) v(rxout) hsin hr hcp hcn henl
quit
.endc
.end
