okadrop link_wave: the whole link's waveforms through the 5 mm line, a PRBS7 burst (datasheet plot)
* Harness: benches/lib/okadrop_link.spice, as benches/link_prbs.sp includes it (supplies, din and
* rx_en from sky130_fd_sc_hd__buf_2 cells, rxout into a sky130_fd_sc_hd__inv_2, ibias 20 uA
* following rx_en, the tau bias at the nominal programming current, okadrop_core, okadrop_line,
* the core's pin wire loads). Under signoff the core is the drawn one, extracted.
* Start, as link_prbs's (warm): DC point with rx_en high, rx_en low for 5 ns to preset rxout, data
* from 520 ns after rx_en rises. Then the first 29 bits of PRBS7 at 500 Mb/s (okadrop_pat_prbs7,
* seed all ones: 1111111 000000 1 00000 11 0000 1 0 1 0). The record runs 29 bits rather than
* the first 12 because those hold only two data edges (bits 0 and 7); by bit 28 it holds a lone
* 1 (bit 13), a pair (bits 19 and 20) and two lone 1s one bit apart (bits 25 and 27), the
* densest run of edges PRBS7 has. It stops 3 ns after bit 28 ends, before bit 31's edge.
* Simulated span: t0 + 29 ui + 3 ns, 591 ns at ui = 2 ns.
* Record link_wave.txt (wrdata, fixed column names), from 0 so that the enable is in it: time,
* vsup (vdd), vdin (din at the core's pin), ven (rx_en), vfar (the line's far end, v(rxp) -
* v(rxn)), vamp (the amplifier's output, aop - aon), vdec (the decision's coupled input, cp - cn),
* vrxout (rxout).
* Prints far_pos_mv and far_neg_mv (the far end's largest excursion above and below zero over the
* 29 bits), amp_pos_mv and amp_neg_mv, dec_pos_mv and dec_neg_mv (the same at the amplifier's
* output and at the decision's coupled input). Its post script, tools/linkmeas.py edges, prints
* errors and bits_checked (rxout against din over the 29 bits, sampled as a BERT aligns),
* edges_checked, ui_ns, sample_delay_ns, and latency_ns, latency_rise_ns, latency_fall_ns (the
* slowest edge from din to rxout, of either direction, rising, falling).
.param ui=2n
.param t_en=10.1n
.param t0={t_en+520n}
.param nbits=29
.param tstop={t0+nbits*ui+3n}
* The measures' window, for the control block.
.csparam tm0={t0}
.csparam tm1={tstop}

.param itau_link={itau_nom}
.include $ROOT/cells/okadrop_core.spice
.include $ROOT/cells/okadrop_tx_top.spice
.include $ROOT/cells/okadrop_rx_top.spice
.include $ROOT/benches/lib/okadrop_link.spice

Xpat dsrc 0 okadrop_pat_prbs7 t0={t0} ui={ui} tr=100p vhi={vdd}
Ven ensrc 0 PWL(0 {vdd} 5n {vdd} 5.1n 0 10n 0 10.1n {vdd})

.save v(vdd) v(din) v(rx_en) v(rxout) v(rxp) v(rxn) v(xdut.xrx.aop) v(xdut.xrx.aon)
+ v(xdut.xrx.xsch.cp) v(xdut.xrx.xsch.cn)
.tran 5p {tstop} 0 20p

.control
* batch mode runs the netlist's analyses again after this block unless it quits
run
set wr_singlescale
set wr_vecnames
option numdgt=7
let vsup = v(vdd)
let vdin = v(din)
let ven = v(rx_en)
let vfar = v(rxp) - v(rxn)
let vamp = v(xdut.xrx.aop) - v(xdut.xrx.aon)
let vdec = v(xdut.xrx.xsch.cp) - v(xdut.xrx.xsch.cn)
let vrxout = v(rxout)
wrdata link_wave.txt vsup vdin ven vfar vamp vdec vrxout
* Figures, over the 29 bits.
meas tran far_max max vfar from=$&tm0 to=$&tm1
meas tran far_min min vfar from=$&tm0 to=$&tm1
meas tran amp_max max vamp from=$&tm0 to=$&tm1
meas tran amp_min min vamp from=$&tm0 to=$&tm1
meas tran dec_max max vdec from=$&tm0 to=$&tm1
meas tran dec_min min vdec from=$&tm0 to=$&tm1
let far_pos_mv = far_max * 1e3
let far_neg_mv = -far_min * 1e3
let amp_pos_mv = amp_max * 1e3
let amp_neg_mv = -amp_min * 1e3
let dec_pos_mv = dec_max * 1e3
let dec_neg_mv = -dec_min * 1e3
echo "far_pos_mv = $&far_pos_mv"
echo "far_neg_mv = $&far_neg_mv"
echo "amp_pos_mv = $&amp_pos_mv"
echo "amp_neg_mv = $&amp_neg_mv"
echo "dec_pos_mv = $&dec_pos_mv"
echo "dec_neg_mv = $&dec_neg_mv"
quit
.endc
.end
