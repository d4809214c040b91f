* rx_supply: the decision's hold against fast supply steps (D1's supply figure)
*
* Holds: okadrop_rx_top (termination, amplifier, decision) with rxout into a kit inv_2, rx_en
* from a kit buf_2 on a steady logic supply vddd, ibias 20 uA from a source on vdd that follows
* rx_en. The pins are driven by a floating pulse EMF behind 45 Ohm a side (no DC path of its
* own, as in rx_sens), 60 mV, so about 32 mV reaches the pins: a pulse near the sensitivity.
* Sequence: DC point with rx_en high; rx_en low from 2 to 7 ns (preset: rxout = 0, hold); a +
* pulse (0.6 ns) at 400 ns sets state 1; the IP's supply vdd steps down by 5% (90 mV at tt) in
* 1 ns at 450 ns and back up in 1 ns at 550 ns; a - pulse at 650 ns sets state 0; the same
* down and up steps at 700 and 800 ns. Simulated span 900 ns.
* Prints: psr_margin_1_mv and psr_margin_0_mv, the least distance of the decision input sin to
* the threshold of the opposite state (read from the reference copy r, as link_prbs's
* hold_margin_mv) over the 100 ns after each step while 1 (then 0) is held, positive holds;
* psr_margin_mv, the lesser; psr_errors, the held states lost (rxout low at 640 ns, high at
* 890 ns); hold_1_mv and hold_0_mv, the same distance just before the first step of each state
* (the undisturbed hold, for comparison).

.include $ROOT/cells/okadrop_rx_top.spice
.include $ROOT/benches/lib/okadrop_bench.spice

.param dv={0.05*vdd}
Vdd vdd 0 PWL(0 {vdd} 450n {vdd} 451n {vdd-dv} 550n {vdd-dv} 551n {vdd} 700n {vdd} 701n {vdd-dv}
+ 800n {vdd-dv} 801n {vdd})
Vddd vddd 0 {vdd}
Vens ens 0 PWL(0 {vdd} 2n {vdd} 2.1n 0 7n 0 7.1n {vdd})
XBen ens 0 0 vddd vddd rx_en sky130_fd_sc_hd__buf_2
Gib vdd ibias rx_en 0 {ibias_nom/vdd}
* The floating EMF: + pulse at 400 ns, - pulse at 650 ns, 0.6 ns wide with 0.1 ns ramps.
Vp ep em PWL(0 0 400n 0 400.1n 0.06 400.6n 0.06 400.7n 0 650n 0 650.1n -0.06 650.6n -0.06 650.7n 0)
Rsp ep rxp 45
Rsn em rxn 45
Xrx rxp rxn rx_en ibias rxout vdd 0 okadrop_rx_top
XL rxout 0 0 vddd vddd rxl sky130_fd_sc_hd__inv_2

.save v(vdd) v(rxout) v(rxp) v(rxn) v(xrx.xsch.sin) v(xrx.xsch.r)
.tran 20p 900n 0 100p

.meas tran m1a min par('v(xrx.xsch.sin)-v(xrx.xsch.r)') from=450n to=550n
.meas tran m1b min par('v(xrx.xsch.sin)-v(xrx.xsch.r)') from=550n to=645n
.meas tran m0a min par('v(xrx.xsch.r)-v(xrx.xsch.sin)') from=700n to=800n
.meas tran m0b min par('v(xrx.xsch.r)-v(xrx.xsch.sin)') from=800n to=900n
.meas tran h1 find par('v(xrx.xsch.sin)-v(xrx.xsch.r)') at=449n
.meas tran h0 find par('v(xrx.xsch.r)-v(xrx.xsch.sin)') at=699n
.meas tran psr_margin_1_mv param='min(m1a,m1b)*1e3'
.meas tran psr_margin_0_mv param='min(m0a,m0b)*1e3'
.meas tran psr_margin_mv param='min(min(m1a,m1b),min(m0a,m0b))*1e3'
.meas tran hold_1_mv param='h1*1e3'
.meas tran hold_0_mv param='h0*1e3'
.meas tran rx1 find v(rxout) at=640n
.meas tran rx0 find v(rxout) at=890n
.meas tran psr_errors param='(rx1 < vdd/2) + (rx0 > vdd/2)'
.end
