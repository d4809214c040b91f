okadrop tx_tau: transmitter pulse width over the tau programming range
* Holds three copies of okadrop_tx_top, one at each end of the itau range and one at its
* nominal (itau_fast 0.3 uA, itau_nom 0.12 uA, itau_slow 0.05 uA, as okadrop_delay states
* them), each fed by its own okadrop_tau_bias. Each copy: din from a sky130_fd_sc_hd__buf_2
* driven by a PWL with 100 ps edges (one rising edge at 2 ns, one falling at 8 ns), txp/txn
* through 0 V ammeters into okadrop_line (5 mm) into okadrop_term (en tied to vdd, vcm on its
* MIM), and its own 0 V supply ammeter.
* Figures (ngspice meas on the differential pulse vd = v(txp) - v(txn) at the Tx output):
*   width_{fast,nom,slow}_{pos,neg}_ns: FWHM of the + pulse (after the rising edge, window 2 to
*     7.9 ns) and of the - pulse (after the falling edge, window 8 to 13.9 ns): the peak of vd
*     (of -vd for the - pulse) over the window, then its first crossing of half that peak going
*     out and the next crossing going back. The half level is max(peak/2, 60 mV): a pulse that
*     is missing, of the wrong sign (the opposite swing after a pulse is under 45 mV) or under
*     120 mV, or that does not end inside its window, leaves a crossing unfound; ngspice then
*     reports the failed meas and the errors of every line that uses it, and no width is printed.
*   width_short_ns = the wider of the two fast-end pulses; width_long_ns = the narrower of the
*     two slow-end pulses; width_nom_ns = the mean of the two nominal pulses.
*   pk_nom_{pos,neg}_mv: nominal pulse peaks at the Tx output; ipk_ma, iavg_ma: peak and FWHM
*     mean of the current into txp during the nominal + pulse; far_mv: peak of v(rxp) - v(rxn)
*     during it. Here vcm sits at the termination's divider, below the balance point, so the up
*     current exceeds the down current; ibal_ma (below) is the current with the line at balance.
*   lat_pre_ns: din to d, rising (vdd/2 crossings); skew_ps: d against db, the larger of the
*     rising and falling edges (skew_rise_ps, skew_fall_ps signed).
*   e_nom_pj: energy from vdd per edge at the nominal itau (mean of the two edges, 6 ns windows,
*     tau bias included); e_pulse_pj: of it, the charge the up stack sends into the line times
*     vdd; e_logic_pj: the rest (gates, delay line, pre-buffer).
*   balance_frac: the Tx balance point / vdd. Two more okadrop_tx copies have their gates held
*     at the rails in the + pulse state (d = 1, dd = 0) and the - pulse state (d = 0, dd = 1),
*     and drive okadrop_line into 2 x 50 Ohm of the termination's kit poly with the centre tap
*     left floating, so the tap settles where the up and down currents are equal: the common
*     mode that the Tx imposes on the line under traffic (architecture, R5). The lower of the two
*     states is printed (balance_pos_frac, balance_neg_frac beside it); ibal_ma is the current
*     in the + state.
* Simulated span: 14 ns, step bounded at 5 ps (about 10 s a corner).
.param met_r=1 met_c=1
.param itau_fast=0.3u itau_nom=0.12u itau_slow=0.05u
.include $ROOT/line/okadrop_line.spice
.include $ROOT/cells/okadrop_tx_top.spice
.include $ROOT/benches/lib/okadrop_tau_bias.spice
.csparam vddv={vdd}

Vdd vdd 0 {vdd}
Vdat dsrc 0 PWL(0 0 1.95n 0 2.05n {vdd} 7.95n {vdd} 8.05n 0)

* ---- itau at the fast end ----
Vsf vdd vdd_f 0
Xdf dsrc 0 0 vdd vdd din_f sky130_fd_sc_hd__buf_2
Xbf vcn_f vcp_f vdd_f 0 okadrop_tau_bias itau={itau_fast}
Xtf din_f vcn_f vcp_f txp_f txn_f vdd_f 0 okadrop_tx_top
Vapf txp_f lp_f 0
Vanf txn_f ln_f 0
Xlf lp_f ln_f rxp_f rxn_f okadrop_line
Xef rxp_f rxn_f vdd vcm_f vdd 0 okadrop_term

* ---- itau nominal ----
Vsn vdd vdd_n 0
Xdn dsrc 0 0 vdd vdd din_n sky130_fd_sc_hd__buf_2
Xbn vcn_n vcp_n vdd_n 0 okadrop_tau_bias itau={itau_nom}
Xtn din_n vcn_n vcp_n txp_n txn_n vdd_n 0 okadrop_tx_top
Vapn txp_n lp_n 0
Vann txn_n ln_n 0
Xln lp_n ln_n rxp_n rxn_n okadrop_line
Xen rxp_n rxn_n vdd vcm_n vdd 0 okadrop_term

* ---- itau at the slow end ----
Vss vdd vdd_s 0
Xds dsrc 0 0 vdd vdd din_s sky130_fd_sc_hd__buf_2
Xbs vcn_s vcp_s vdd_s 0 okadrop_tau_bias itau={itau_slow}
Xts din_s vcn_s vcp_s txp_s txn_s vdd_s 0 okadrop_tx_top
Vaps txp_s lp_s 0
Vans txn_s ln_s 0
Xls lp_s ln_s rxp_s rxn_s okadrop_line
Xes rxp_s rxn_s vdd vcm_s vdd 0 okadrop_term

* ---- balance point: the Tx held in each pulse state, centre tap floating ----
* + state: d = 1, db = 0, dd = 0, ddb = 1 (txp up, txn down).
Xtbp vdd 0 0 vdd bp_p bp_n vdd 0 okadrop_tx
Vbh bp_p bpa_p 0
Xlbp bpa_p bp_n bq_p bq_n okadrop_line
XRbp1 bq_p bcm_p sky130_fd_pr__res_generic_po w=4 l=4
XRbp2 bcm_p bq_n sky130_fd_pr__res_generic_po w=4 l=4
* - state: d = 0, db = 1, dd = 1, ddb = 0 (txn up, txp down).
Xtbm 0 vdd vdd 0 bm_p bm_n vdd 0 okadrop_tx
Xlbm bm_p bm_n bw_p bw_n okadrop_line
XRbm1 bw_p bcm_m sky130_fd_pr__res_generic_po w=4 l=4
XRbm2 bcm_m bw_n sky130_fd_pr__res_generic_po w=4 l=4

.save v(txp_f) v(txn_f) v(txp_n) v(txn_n) v(txp_s) v(txn_s) v(rxp_n) v(rxn_n)
.save i(Vapn) i(Vann) i(Vbh) i(Vsn) v(din_n) v(xtn.d) v(xtn.db) v(bcm_p) v(bcm_m)
.tran 5p 14n 0 5p

.control
run
let vh = vddv/2
* differential pulses at the Tx output
let vdf = v(txp_f) - v(txn_f)
let vdn = v(txp_n) - v(txn_n)
let vds = v(txp_s) - v(txn_s)
let mvdf = -vdf
let mvdn = -vdn
let mvds = -vds
* fast end, + pulse (rising edge at 2 ns, window 2 to 7.9 ns)
meas tran pk_fp max vdf from=2n to=7.9n
let h_fp = max(pk_fp/2, 0.06)
meas tran t1_fp when vdf=$&h_fp rise=1 from=2n to=7.9n
meas tran t2_fp when vdf=$&h_fp fall=1 from=$&t1_fp to=7.9n
* fast end, - pulse (falling edge at 8 ns, window 8 to 13.9 ns)
meas tran pk_fm max mvdf from=8n to=13.9n
let h_fm = max(pk_fm/2, 0.06)
meas tran t1_fm when mvdf=$&h_fm rise=1 from=8n to=13.9n
meas tran t2_fm when mvdf=$&h_fm fall=1 from=$&t1_fm to=13.9n
* nominal
meas tran pk_np max vdn from=2n to=7.9n
let h_np = max(pk_np/2, 0.06)
meas tran t1_np when vdn=$&h_np rise=1 from=2n to=7.9n
meas tran t2_np when vdn=$&h_np fall=1 from=$&t1_np to=7.9n
meas tran pk_nm max mvdn from=8n to=13.9n
let h_nm = max(pk_nm/2, 0.06)
meas tran t1_nm when mvdn=$&h_nm rise=1 from=8n to=13.9n
meas tran t2_nm when mvdn=$&h_nm fall=1 from=$&t1_nm to=13.9n
* slow end
meas tran pk_sp max vds from=2n to=7.9n
let h_sp = max(pk_sp/2, 0.06)
meas tran t1_sp when vds=$&h_sp rise=1 from=2n to=7.9n
meas tran t2_sp when vds=$&h_sp fall=1 from=$&t1_sp to=7.9n
meas tran pk_sm max mvds from=8n to=13.9n
let h_sm = max(pk_sm/2, 0.06)
meas tran t1_sm when mvds=$&h_sm rise=1 from=8n to=13.9n
meas tran t2_sm when mvds=$&h_sm fall=1 from=$&t1_sm to=13.9n
let width_fast_pos_ns = (t2_fp - t1_fp)*1e9
let width_fast_neg_ns = (t2_fm - t1_fm)*1e9
let width_nom_pos_ns = (t2_np - t1_np)*1e9
let width_nom_neg_ns = (t2_nm - t1_nm)*1e9
let width_slow_pos_ns = (t2_sp - t1_sp)*1e9
let width_slow_neg_ns = (t2_sm - t1_sm)*1e9
let width_short_ns = max(width_fast_pos_ns, width_fast_neg_ns)
let width_long_ns = min(width_slow_pos_ns, width_slow_neg_ns)
let width_nom_ns = (width_nom_pos_ns + width_nom_neg_ns)/2
* nominal pulse amplitude
let idn = i(Vapn)
meas tran ipk max idn from=2n to=7.9n
let ddiff = v(rxp_n) - v(rxn_n)
meas tran farpk max ddiff from=2n to=7.9n
let ipk_ma = ipk*1e3
meas tran iav avg idn from=$&t1_np to=$&t2_np
let iavg_ma = iav*1e3
let far_mv = farpk*1e3
let pk_nom_pos_mv = pk_np*1e3
let pk_nom_neg_mv = pk_nm*1e3
* pre-buffer latency and skew (nominal copy)
meas tran tdin when v(din_n)=$&vh rise=1 from=1.5n to=4n
meas tran td_r when v(xtn.d)=$&vh rise=1 from=1.5n to=4n
meas tran tdb_f when v(xtn.db)=$&vh fall=1 from=1.5n to=4n
meas tran td_f when v(xtn.d)=$&vh fall=1 from=7.5n to=10n
meas tran tdb_r when v(xtn.db)=$&vh rise=1 from=7.5n to=10n
let lat_pre_ns = (td_r - tdin)*1e9
let skew_r_ps = (td_r - tdb_f)*1e12
let skew_f_ps = (td_f - tdb_r)*1e12
let skew_ps = max(abs(skew_r_ps), abs(skew_f_ps))
* energy per edge at the nominal itau
let isn = i(Vsn)
meas tran qr integ isn from=1.9n to=7.9n
meas tran qf integ isn from=7.9n to=13.9n
let e_nom_pj = (qr + qf)/2*vddv*1e12
* of which the pulse itself: the charge the up stack sends into the line
let ipn = i(Vapn)
let inn = i(Vann)
meas tran qpr integ ipn from=1.9n to=7.9n
meas tran qpf integ inn from=7.9n to=13.9n
let e_pulse_pj = (qpr + qpf)/2*vddv*1e12
let e_logic_pj = e_nom_pj - e_pulse_pj
* balance point, from the held copies
meas tran bcp avg v(bcm_p) from=1n to=13n
meas tran bcm avg v(bcm_m) from=1n to=13n
let balance_pos_frac = bcp/vddv
let balance_neg_frac = bcm/vddv
let balance_frac = min(balance_pos_frac, balance_neg_frac)
meas tran ibh avg i(Vbh) from=1n to=13n
let ibal_ma = ibh*1e3
echo "width_fast_pos_ns = $&width_fast_pos_ns"
echo "width_fast_neg_ns = $&width_fast_neg_ns"
echo "width_nom_pos_ns = $&width_nom_pos_ns"
echo "width_nom_neg_ns = $&width_nom_neg_ns"
echo "width_slow_pos_ns = $&width_slow_pos_ns"
echo "width_slow_neg_ns = $&width_slow_neg_ns"
echo "width_short_ns = $&width_short_ns"
echo "width_long_ns = $&width_long_ns"
echo "width_nom_ns = $&width_nom_ns"
echo "pk_nom_pos_mv = $&pk_nom_pos_mv"
echo "pk_nom_neg_mv = $&pk_nom_neg_mv"
echo "ipk_ma = $&ipk_ma"
echo "iavg_ma = $&iavg_ma"
echo "far_mv = $&far_mv"
echo "lat_pre_ns = $&lat_pre_ns"
echo "skew_ps = $&skew_ps"
echo "skew_rise_ps = $&skew_r_ps"
echo "skew_fall_ps = $&skew_f_ps"
echo "e_nom_pj = $&e_nom_pj"
echo "e_pulse_pj = $&e_pulse_pj"
echo "e_logic_pj = $&e_logic_pj"
echo "balance_pos_frac = $&balance_pos_frac"
echo "balance_neg_frac = $&balance_neg_frac"
echo "balance_frac = $&balance_frac"
echo "ibal_ma = $&ibal_ma"
.endc
.end
