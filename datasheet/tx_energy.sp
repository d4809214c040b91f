okadrop tx_energy: transmitter energy per transition and pulse width against the tau programming current
* Datasheet run, outside CI: signoff sim datasheet/okadrop_tx.toml tx_energy --corner C.
* Holds okadrop_core (the deck includes its schematic levels; signoff puts the drawn core,
* extracted, in their place) with okadrop_line from txp/txn back into the core's own rxp/rxn
* (the 100 Ohm termination is inside the core), the core's pin wire loads (okadrop_pins), din
* from a sky130_fd_sc_hd__buf_2, rx_en held low by a sky130_fd_sc_hd__buf_2 (receiver off:
* divider, tail, decision and ibias off, rxout preset), ibias as the link harness has it (20 uA
* from vdd following rx_en, so none here), rxout into a sky130_fd_sc_hd__inv_2, and the tau bias
* okadrop_tau_bias at a swept programming current itau_sw. The standard cells run from their
* own supply vddd. The core's vdd pin has its own 0 V ammeter Vcore, so the energy below is
* the core's alone (the tau bias, at most 0.35 uA, and the standard cells apart); with the
* receiver off it is the transmitter's, and the receiver adds only its leakage (i_static_ua
* below holds both).
* With the divider off the line's common mode (the termination's centre tap, on its 10 pF MIM)
* floats, and the transmitter's pulses draw it to their own balance point, where it sits in a
* burst; each pulse moves it only part of the way (a time constant of about 10 edges at the
* fast end), so it starts near that point (.ic below) and 48 settling edges come first.
*
* Stimulus, for each itau (the deck's .control loop, alterparam and reset, one transient each):
* data static from the operating point to 20 ns, 48 settling edges 5 ns apart (20 to 255 ns),
* then one rising edge at t_r = 265 ns and one falling edge at t_f = 275 ns (100 ps ramps at the
* buf_2's input); simulated span 285 ns a point, 8 points.
* Figures, one index per point (k1 ... k8, itau ascending; k1 alone when the parameter
* itau_only is set above 0, which runs that one itau in place of the sweep):
*   itau_ua_kN: the programming current.
*   w_pos_ns_kN, w_neg_ns_kN: FWHM of the + pulse (rising edge, window t_r to t_r + 9.9 ns) and
*     of the - pulse (falling edge, t_f to t_f + 9.9 ns) of vd = v(txp) - v(txn) at the Tx
*     output, as tx_tau defines it: the peak of vd (of -vd for the - pulse) over the window,
*     then its first crossing of half that peak going out and the next crossing going back.
*     The half level is max(peak/2, 60 mV): a missing pulse, a pulse of the wrong sign or under
*     120 mV, or one that does not end inside its window leaves a crossing unfound; ngspice
*     then reports the failed meas and the error of every line built on it, and the point's
*     width and tau are not printed as numbers (signoff voids the run).
*   tau_ns_kN: the mean of the two widths.
*   pk_pos_mv_kN, pk_neg_mv_kN: the pulse peaks at the Tx output.
*   e_rise_pj_kN, e_fall_pj_kN: energy from the core's vdd pin in the 10 ns window that starts
*     0.1 ns before each measured edge (t_r - 0.1 ns to t_f - 0.1 ns, t_f - 0.1 ns to
*     t_f + 9.9 ns), leakage included (under 0.01 pJ a window); e_edge_pj_kN: their mean, the
*     energy per transition.
*   i_static_ua_kN: the core's vdd current with data static and the receiver off (mean from
*     10 to 19.5 ns, before the first edge): transmitter and receiver leakage together, so the
*     receiver's share is at most this figure.
*   vcm_v_kN: the termination's centre tap just before t_r; vcm_drift_mv_kN: its change from
*     there to t_f + 9.9 ns (how far from its settled value the common mode still is).
* Measurement check (known answers, each run): the same lines measure a bench-side PWL, vd_chk,
* that is not connected to the circuit: a + trapezoid after t_r (peak 150 mV, 0.2 ns ramps,
* FWHM 1.0 ns) followed by a -40 mV undershoot, and a - trapezoid after t_f (peak -150 mV,
* FWHM 1.8 ns); and a PWL current through Vqchk, a 2 mA triangle of 1 ns base after t_r (1 pC)
* and a 1 mA one after t_f (0.5 pC). chk_w_pos_ns, chk_w_neg_ns, chk_e_rise_pj, chk_e_fall_pj
* are printed for the first point; if any is more than 1% from its answer (1.0, 1.8 ns,
* 1 pC x vdd, 0.5 pC x vdd) the deck stops on an ngspice error before any transmitter figure
* is printed.
.param met_r=1 met_c=1
.param itau_sw=0.12u
.param t_r=265n t_f=275n
.param vcm_ic=0.69
* itau_only > 0 runs that one point (k1) in place of the sweep: --at itau_only=0.065u.
.param itau_only=0
.csparam itau_only_v={itau_only}
.csparam vddv={vdd}
.csparam tr_s={t_r}
.csparam tf_s={t_f}
.include $ROOT/cells/okadrop_core.spice
.include $ROOT/cells/okadrop_tx_top.spice
.include $ROOT/cells/okadrop_rx_top.spice
* As the link harness (benches/lib/okadrop_link.spice): with the line's coupled inductors the
* default truncation control stops at data edges at some corners; these settings run there.
.option cshunt=1e-16 trtol=1 method=gear
.include $ROOT/benches/lib/okadrop_bench.spice
.include $ROOT/line/okadrop_line.spice
.include $ROOT/benches/lib/okadrop_tau_bias.spice
.include $ROOT/benches/lib/okadrop_pins.spice

Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Vcore vdd vddc 0
* din: 24 settling pulses (48 edges, 5 ns apart, 20 to 255 ns), then the measured edges; the
* two sources in series drive the buf_2's input.
Vset dsrc dmeas PULSE(0 {vdd} 19.95n 100p 100p 4.9n 10n 24)
Vdat dmeas 0 PWL(0 0 {t_r-50p} 0 {t_r+50p} {vdd} {t_f-50p} {vdd} {t_f+50p} 0)
Ven ensrc 0 0
Xdrv dsrc 0 0 vddd vddd din sky130_fd_sc_hd__buf_2
Xendrv ensrc 0 0 vddd vddd rx_en sky130_fd_sc_hd__buf_2
Gib vdd ibias rx_en 0 {ibias_nom/vdd}
Xbias vcn vcp vdd 0 okadrop_tau_bias itau={itau_sw}
Xdut din vcn vcp txp txn rxp rxn rx_en ibias rxout vddc 0 okadrop_core
Xline txp txn rxp rxn okadrop_line
* The line's common mode starts at 0.69 vdd, near where the pulses hold it (0.66 to 0.70 vdd at
* tt and ss_cold, 0.68 to 0.74 at ff_hot; scratch runs of this deck with 60 settling edges on
* the extracted core); the 48 settling edges take it the rest of the way. From the operating
* point with the receiver off it sat at 0.85 vdd (tt) and 0.995 vdd (ff_hot), which 6 edges did
* not undo (vcm_drift_mv 7 to 29 mV over the two measured edges at tt).
.ic v(xdut.xrx.vcm)={vcm_ic*vdd}
Xload rxout 0 0 vddd vddd rxload sky130_fd_sc_hd__inv_2

* The measurement check's known signals (bench side, connected to nothing else).
Vchk vd_chk 0 PWL(0 0 {t_r+0.3n} 0 {t_r+0.5n} 0.15 {t_r+1.3n} 0.15 {t_r+1.5n} 0
+ {t_r+1.7n} -0.04 {t_r+2.5n} -0.04 {t_r+2.7n} 0
+ {t_f+0.3n} 0 {t_f+0.5n} -0.15 {t_f+2.1n} -0.15 {t_f+2.3n} 0)
Iqchk 0 nqchk PWL(0 0 {t_r+1n} 0 {t_r+1.5n} 2m {t_r+2n} 0 {t_f+1n} 0 {t_f+1.5n} 1m {t_f+2n} 0)
Vqchk nqchk 0 0

.save v(txp) v(txn) i(Vcore) v(xdut.xrx.vcm) v(vd_chk) i(Vqchk)
.tran 5p 285n 0 10p

.control
set itaus = ( 0.04u 0.05u 0.06u 0.08u 0.12u 0.17u 0.3u 0.35u )
if itau_only_v gt 0
  set itaus = "$&itau_only_v"
end
set k = 0
foreach it $itaus
  let kv = $k + 1
  set k = "$&kv"
  alterparam itau_sw = $it
  reset
  run
  let tr1 = tr_s
  let tf1 = tf_s
  let ta = tr1 + 9.9e-9
  let tb = tf1 + 9.9e-9
  let er0 = tr1 - 0.1e-9
  let ef0 = tf1 - 0.1e-9
  let vd_tx = v(txp) - v(txn)
  let iq_tx = i(Vcore)
  let iq_chk = i(Vqchk)
  * the same lines for the check signal (first point only) and the transmitter
  if $k = 1
    set sigs = ( chk tx )
  else
    set sigs = ( tx )
  end
  foreach s $sigs
    let vp = vd_$s
    let vm = -vd_$s
    meas tran pkp max vp from=$&tr1 to=$&ta
    let hp = max(pkp/2, 0.06)
    meas tran t1p when vp=$&hp rise=1 from=$&tr1 to=$&ta
    meas tran t2p when vp=$&hp fall=1 from=$&t1p to=$&ta
    meas tran pkm max vm from=$&tf1 to=$&tb
    let hm = max(pkm/2, 0.06)
    meas tran t1m when vm=$&hm rise=1 from=$&tf1 to=$&tb
    meas tran t2m when vm=$&hm fall=1 from=$&t1m to=$&tb
    let iq = iq_$s
    meas tran qr integ iq from=$&er0 to=$&ef0
    meas tran qf integ iq from=$&ef0 to=$&tb
    let wp_$s = (t2p - t1p)*1e9
    let wm_$s = (t2m - t1m)*1e9
    let pkp_$s = pkp*1e3
    let pkm_$s = pkm*1e3
    let er_$s = qr*vddv*1e12
    let ef_$s = qf*vddv*1e12
    unlet pkp t1p t2p pkm t1m t2m qr qf
  end
  if $k = 1
    echo "chk_w_pos_ns = $&wp_chk"
    echo "chk_w_neg_ns = $&wm_chk"
    echo "chk_e_rise_pj = $&er_chk"
    echo "chk_e_fall_pj = $&ef_chk"
    let chk_bad = (abs(wp_chk - 1.0) gt 0.01) + (abs(wm_chk - 1.8) gt 0.018)
    let chk_bad = chk_bad + (abs(er_chk - vddv) gt 0.01*vddv) + (abs(ef_chk - 0.5*vddv) gt 0.005*vddv)
    if chk_bad gt 0
      echo "measurement check failed: the known answers are 1.0 ns, 1.8 ns, 1 pC and 0.5 pC x vdd"
      * an undefined vector: ngspice reports an error and signoff voids the run
      let stop_here = measurement_check_failed
      quit 1
    end
  end
  let itau_ua = $it*1e6
  let tau_ns = (wp_tx + wm_tx)/2
  let e_edge = (er_tx + ef_tx)/2
  meas tran ist avg iq_tx from=10n to=19.5n
  let ist_ua = ist*1e6
  meas tran vcm0 find v(xdut.xrx.vcm) at=$&er0
  meas tran vcm1 find v(xdut.xrx.vcm) at=$&tb
  let vcmd = (vcm1 - vcm0)*1e3
  echo "itau_ua_k$k = $&itau_ua"
  echo "w_pos_ns_k$k = $&wp_tx"
  echo "w_neg_ns_k$k = $&wm_tx"
  echo "tau_ns_k$k = $&tau_ns"
  echo "pk_pos_mv_k$k = $&pkp_tx"
  echo "pk_neg_mv_k$k = $&pkm_tx"
  echo "e_rise_pj_k$k = $&er_tx"
  echo "e_fall_pj_k$k = $&ef_tx"
  echo "e_edge_pj_k$k = $&e_edge"
  echo "i_static_ua_k$k = $&ist_ua"
  echo "vcm_v_k$k = $&vcm0"
  echo "vcm_drift_mv_k$k = $&vcmd"
  destroy all
end
quit
.endc
.end
