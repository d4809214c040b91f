okadrop link_prbs: the whole link through the 5 mm line, 127-bit PRBS7
* Holds okadrop_core (every block as transistors) with okadrop_line between txp/txn and
* rxp/rxn. din comes from a sky130_fd_sc_hd__buf_2 fed by the PRBS7 pattern (100 ps
* edges); rx_en from a sky130_fd_sc_hd__buf_2; rxout drives a sky130_fd_sc_hd__inv_2.
* ibias: 20 uA from vdd into the pin, following rx_en (the chip's bias). vcn/vcp: the
* chip's tau bias at the nominal programming current (okadrop_tau_bias). Standard cells
* run from their own supply vddd, which is not counted in the IP's power.
* Start (R8): DC point with rx_en high, rx_en low for 5 ns to preset rxout, data 150 ns
* (three coupling time constants) after rx_en rises. Simulated span: t0 + 127 ui + 12 ns,
* 422 ns at ui = 2 ns.
* Prints: errors, bits_checked, ui_ns, sample_delay_ns, latency_max_ns, latency_min_ns
* (tools/linkmeas.py on the record); power_mw (vdd times the mean supply current over the 127
* bits, ibias and itau included); vcm_static_v, vcm_burst_v, vcm_step20_mv; tail_vds_min_mv
* (the tail's lowest drain voltage in the burst) and tail_margin_mv (its least Vds - Vdsat);
* and the Schmitt input minus its replica bias in the gaps (gap_dev_pos_mv, gap_dev_neg_mv).
.param ui=2n
.param met_r=1 met_c=1
* With the line's coupled inductors, ngspice's default truncation control (trtol 7) takes
* steps that end in "timestep too small" at the first data edge at some corners; trtol 1
* keeps the steps short enough there, and 0.1 fF from every node to ground (far below any
* wire load) keeps the matrix conditioned at the breakpoints.
.option cshunt=1e-16 trtol=1
.param t_en=10.1n
.param t0={t_en+150n}
.param tstop={t0+127*ui+12n}
.include $ROOT/benches/lib/okadrop_bench.spice
.include $ROOT/cells/okadrop_core.spice
.include $ROOT/cells/okadrop_tx_top.spice
.include $ROOT/cells/okadrop_rx_top.spice
.include $ROOT/line/okadrop_line.spice
.include $ROOT/benches/lib/okadrop_patterns.spice
.include $ROOT/benches/lib/okadrop_tau_bias.spice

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
+ v(xdut.xrx.xsch.sin) v(xdut.xrx.xsch.vm) v(xdut.xrx.aop) v(xdut.xrx.aon)
+ @m.xdut.xrx.xamp.xmt.msky130_fd_pr__nfet_01v8[vdsat]
.tran 5p {tstop} 0 20p

.meas tran ivdd_avg avg i(vdd) from={t0} to={t0+127*ui}
.meas tran power_mw param='-ivdd_avg*vdd*1e3'
.meas tran vcm_static_v find v(xdut.xrx.vcm) at={t0-1n}
.meas tran vcm_burst_v avg v(xdut.xrx.vcm) from={t0} to={t0+127*ui}
.meas tran vcm_20 find v(xdut.xrx.vcm) at={t0+20*ui}
.meas tran vcm_step20_mv param='(vcm_20-vcm_static_v)*1e3'
.meas tran tail_vds_min min v(xdut.xrx.xamp.tail) from={t0} to={t0+127*ui}
.meas tran tail_vds_min_mv param='tail_vds_min*1e3'

* gap_dev_pos_mv / gap_dev_neg_mv (R3): the Schmitt input minus its replica bias, most
* positive and most negative over every instant of the burst at which the amplifier's
* differential output is within 10 mV of zero (the gaps between pulses).
.csparam t0c={t0}
.csparam t1c={t0+127*ui}

.control
* batch mode runs the netlist's analyses again after this block unless it quits
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata link_prbs.txt v(vdd) v(din) v(rx_en) v(rxout)
let burst = (time gt t0c) * (time lt t1c)
let quiet = abs(v(xdut.xrx.aop) - v(xdut.xrx.aon)) lt 0.01
let gdev = (v(xdut.xrx.xsch.sin) - v(xdut.xrx.xsch.vm)) * burst * quiet
* tail_margin_mv (R5): the tail device's Vds - Vdsat, least over the burst. Vdsat is the
* model's own, read from the device by its schematic name (a drawn core renames it).
let tvdsat = @m.xdut.xrx.xamp.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let tmarg = (v(xdut.xrx.xamp.tail) - tvdsat) * burst + (1 - burst)
let tail_margin_mv = vecmin(tmarg)*1e3
echo "tail_margin_mv = $&tail_margin_mv"
let gap_dev_pos_mv = vecmax(gdev)*1e3
let gap_dev_neg_mv = vecmin(gdev)*1e3
echo "gap_dev_pos_mv = $&gap_dev_pos_mv"
echo "gap_dev_neg_mv = $&gap_dev_neg_mv"
quit
.endc
.end
