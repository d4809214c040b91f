okadrop cml_ref: the pulsed transmitter beside a constant-current (CML) reference driver, energy per bit at 500 Mb/s
* Datasheet run, outside CI: signoff sim datasheet/okadrop_tx.toml cml_ref --corner C.
* The reference driver (b) is a bench-side reference, not part of the IP: it is not drawn, no
* row reads it, and it exists only to put the pulsed transmitter's energy beside that of a
* constant-current driver with the same far-end signal.
* (a) The pulsed link's transmitter: okadrop_core (the deck includes its schematic levels;
*     signoff puts the drawn core, extracted, in their place) with okadrop_line from txp/txn
*     into the core's own rxp/rxn (its termination), the core's pin wire loads (okadrop_pins),
*     din from a sky130_fd_sc_hd__buf_2, rx_en held low by a sky130_fd_sc_hd__buf_2 (receiver
*     off: divider, tail, decision and ibias off), ibias as the link harness has it (20 uA
*     following rx_en, so none), rxout into a sky130_fd_sc_hd__inv_2, and okadrop_tau_bias at the
*     nominal itau (0.12 uA). The core and its tau bias draw from vdd through the 0 V ammeter
*     Vcore, so the pulsed figure holds the transmitter, the receiver's leakage and itau. The
*     line's common mode starts at 0.69 vdd (.ic) and 48 settling edges come first, as in
*     tx_energy.sp (with the divider off, the pulses hold it at their own balance point).
* (b) The reference: okadrop_cml_ref (datasheet/lib/okadrop_cml_ref.spice: an nfet pair steering
*     a kit nfet mirror's tail, kit poly back-termination loads at the near end) driving its own
*     okadrop_line into an okadrop_term (en tied to vdd: the divider on, vcm on its MIM, as in a
*     running receiver), with pin wire loads as okadrop_pins has them. Its inputs: the same data
*     source through its own sky130_fd_sc_hd__buf_2 (inp) and a sky130_fd_sc_hd__inv_2 (inn). It
*     draws from vdd through the 0 V ammeter Vcml: loads, pair, tail and the tail's reference
*     current iref_cml. The termination's divider draws from vdd outside it; the current that the
*     near-end loads send into that divider (the line sits near vdd, the divider holds 0.6 vdd
*     through about 5.5 kOhm) does count, about 0.1 mA.
* The standard cells run from their own supply vddd, counted in neither.
* iref_cml 0.545 mA (a tail of about 5.1 mA) makes the reference's far-end level equal to the
* pulsed link's far-end pulse peak at tt (swing_ratio 0.999 there); it is held at the other
* corners, so there the two far-end figures differ as the two circuits do.
*
* Stimulus: data static from the operating point to 20 ns, 48 settling edges 5 ns apart (20 to
* 255 ns), then the 127-bit PRBS7 (okadrop_pat_prbs7, first bit a rise at t0 = 300 ns, 100 ps
* ramps) at ui = 2 ns; both drivers take the same source. Simulated span t0 + 127 ui + 4 ns =
* 558 ns.
* Figures:
*   eb_pulsed_pj, eb_cml_pj: energy per bit over the 127 bits (t0 to t0 + 127 ui): vdd times the
*     mean current through Vcore / Vcml times ui, bias currents included; p_pulsed_mw, p_cml_mw:
*     the same as power at 500 Mb/s; energy_ratio = eb_cml_pj / eb_pulsed_pj.
*   pulse_far_mv, pulse_far_min_mv: the pulsed link's far-end pulse peak, v(rxp) - v(rxn) (its
*     negative after a falling edge) at its largest within the bit that the data edge starts,
*     the mean and the least over the 64 edges of the pattern; pulse_edges: how many edges were
*     found (64; any other count stops the deck on an error).
*   cml_far_mv, cml_far_min_mv: the reference's far-end level, v(crp) - v(crn) signed by the
*     bit, read at 0.9 ui into each bit (settled), the mean and the least over the 127 bits.
*   swing_ratio = cml_far_mv / pulse_far_mv.
* Measurement check (known answers, each run): the same lines measure three bench-side signals
* connected to nothing else: pchk, 0.12 V x (the pattern minus itself 0.5 ns later) + 10 mV, so
* + pulses of 130 mV after rises and - pulses of 110 mV after falls (mean 120 mV, least 110 mV,
* 64 edges); lchk, the pattern at 0.2 V less 95 mV (105 mV for a one, 95 mV for a zero: mean
* 100.04 mV, least 95 mV); and 1 mA through Vqchk (2 pJ x vdd/V a bit). chk_* figures print
* them; if one is more than 1% from its answer the deck stops on an ngspice error before any
* other figure is printed.
.param met_r=1 met_c=1
.param ui=2n
.param t0=300n
.param tstop={t0+127*ui+4n}
.param iref_cml=0.545m
.param vcm_ic=0.69
.csparam vddv={vdd}
.csparam uiv={ui}
.csparam t0v={t0}
.include $ROOT/cells/okadrop_core.spice
.include $ROOT/cells/okadrop_tx_top.spice
.include $ROOT/cells/okadrop_rx_top.spice
* As the link harness (benches/lib/okadrop_link.spice): with the line's coupled inductors the
* default truncation control stops at data edges at some corners; these settings run there.
.option cshunt=1e-16 trtol=1 method=gear
.include $ROOT/benches/lib/okadrop_bench.spice
.include $ROOT/line/okadrop_line.spice
.include $ROOT/benches/lib/okadrop_patterns.spice
.include $ROOT/benches/lib/okadrop_tau_bias.spice
.include $ROOT/benches/lib/okadrop_pins.spice
.include $ROOT/datasheet/lib/okadrop_cml_ref.spice

Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
* Data: 24 settling pulses in series with the pattern (low until t0).
Vset dsrc dpat PULSE(0 {vdd} 19.95n 100p 100p 4.9n 10n 24)
Xpat dpat 0 okadrop_pat_prbs7 t0={t0} ui={ui} tr=100p vhi={vdd}
Ven ensrc 0 0

* ---- (a) the pulsed link's transmitter, receiver off ----
Vcore vdd vddc 0
Xdrv dsrc 0 0 vddd vddd din sky130_fd_sc_hd__buf_2
Xendrv ensrc 0 0 vddd vddd rx_en sky130_fd_sc_hd__buf_2
Gib vdd ibias rx_en 0 {ibias_nom/vdd}
Xbias vcn vcp vddc 0 okadrop_tau_bias itau={itau_nom}
Xdut din vcn vcp txp txn rxp rxn rx_en ibias rxout vddc 0 okadrop_core
Xline txp txn rxp rxn okadrop_line
Xload rxout 0 0 vddd vddd rxload sky130_fd_sc_hd__inv_2
.ic v(xdut.xrx.vcm)={vcm_ic*vdd}

* ---- (b) the constant-current reference (bench side, not part of the IP) ----
Vcml vdd vddm 0
Xcdp dsrc 0 0 vddd vddd cinp sky130_fd_sc_hd__buf_2
Xcdn dsrc 0 0 vddd vddd cinn sky130_fd_sc_hd__inv_2
* The tail's reference current, from the reference's own supply (it counts in its energy).
Iref vddm cref {iref_cml}
Xcml cinp cinn cop con cref vddm 0 okadrop_cml_ref
Xlc cop con crp crn okadrop_line
Xtc crp crn vdd ccm vdd 0 okadrop_term
* Pin wire loads as okadrop_pins has them for the core's line pins: 3 fF each.
Cwcop cop 0 3f
Cwcon con 0 3f
Cwcrp crp 0 3f
Cwcrn crn 0 3f

* ---- the measurement check's known signals (connected to nothing else) ----
Xpc1 pchk pc1 okadrop_pat_prbs7 t0={t0} ui={ui} tr=100p vhi=0.12
Xpc2 pc1 pc2 okadrop_pat_prbs7 t0={t0+0.5n} ui={ui} tr=100p vhi=-0.12
Vpc3 pc2 0 0.01
Xlc1 lchk lc1 okadrop_pat_prbs7 t0={t0} ui={ui} tr=100p vhi=0.2
Vlc2 lc1 0 -0.095
Iqchk 0 nqchk 1m
Vqchk nqchk 0 0

.save v(dsrc) v(rxp) v(rxn) v(crp) v(crn) i(Vcore) i(Vcml) v(pchk) v(lchk) i(Vqchk)
.save v(xdut.xrx.vcm) v(ccm)
.tran 5p {tstop} 0 20p

.control
run
let t1 = t0v + 127*uiv
let vf_tx = v(rxp) - v(rxn)
let vf_chk = v(pchk)
let lv_cml = v(crp) - v(crn)
let lv_chk = v(lchk)
let iq_tx = i(Vcore)
let iq_cml = i(Vcml)
let iq_chk = i(Vqchk)
* energy per bit
foreach s tx cml chk
  meas tran ia avg iq_$s from=$&t0v to=$&t1
  let eb_$s = ia*vddv*uiv*1e12
  let pw_$s = ia*vddv*1e3
  unlet ia
end
* far end, bit by bit: the pulse peak after each data edge (tx, chk) and the settled level of
* each bit (cml, chk)
let npk = 0
let spk_tx = 0
let spk_chk = 0
let mpk_tx = 1e3
let mpk_chk = 1e3
let slv_cml = 0
let slv_chk = 0
let mlv_cml = 1e3
let mlv_chk = 1e3
let prev = 0
let k = 0
while k lt 127
  let tc = t0v + (k + 0.5)*uiv
  meas tran lv find v(dsrc) at=$&tc
  let b = lv gt vddv/2
  let ta = t0v + k*uiv
  let tb = ta + uiv
  let ts = t0v + (k + 0.9)*uiv
  let sg = 2*b - 1
  if b ne prev
    let npk = npk + 1
    foreach s tx chk
      let vs = sg*vf_$s
      meas tran pk max vs from=$&ta to=$&tb
      let spk_$s = spk_$s + pk
      if pk lt mpk_$s
        let mpk_$s = pk
      end
      unlet pk
    end
  end
  foreach s cml chk
    meas tran lvs find lv_$s at=$&ts
    let lvb = sg*lvs
    let slv_$s = slv_$s + lvb
    if lvb lt mlv_$s
      let mlv_$s = lvb
    end
    unlet lvs
  end
  unlet lv
  let prev = b
  let k = k + 1
end
let pk_tx_mv = spk_tx/npk*1e3
let pk_chk_mv = spk_chk/npk*1e3
let pkmin_tx_mv = mpk_tx*1e3
let pkmin_chk_mv = mpk_chk*1e3
let lv_cml_mv = slv_cml/127*1e3
let lv_chk_mv = slv_chk/127*1e3
let lvmin_cml_mv = mlv_cml*1e3
let lvmin_chk_mv = mlv_chk*1e3
echo "chk_pulse_mv = $&pk_chk_mv"
echo "chk_pulse_min_mv = $&pkmin_chk_mv"
echo "chk_level_mv = $&lv_chk_mv"
echo "chk_level_min_mv = $&lvmin_chk_mv"
echo "chk_eb_pj = $&eb_chk"
let chk_bad = (abs(pk_chk_mv - 120) gt 1.2) + (abs(pkmin_chk_mv - 110) gt 1.1)
let chk_bad = chk_bad + (abs(lv_chk_mv - 100.04) gt 1.0) + (abs(lvmin_chk_mv - 95) gt 0.95)
let chk_bad = chk_bad + (abs(eb_chk - 2*vddv) gt 0.02*vddv) + (npk ne 64)
if chk_bad gt 0
  echo "measurement check failed: the known answers are 120, 110, 100.04, 95 mV, 2 pJ x vdd/V, 64 edges"
  * an undefined vector: ngspice reports an error and signoff voids the run
  let stop_here = measurement_check_failed
  quit 1
end
let ratio = eb_cml/eb_tx
let swing_ratio = lv_cml_mv/pk_tx_mv
meas tran vcm_tx avg v(xdut.xrx.vcm) from=$&t0v to=$&t1
meas tran vcm_cml avg v(ccm) from=$&t0v to=$&t1
echo "pulse_edges = $&npk"
echo "eb_pulsed_pj = $&eb_tx"
echo "eb_cml_pj = $&eb_cml"
echo "energy_ratio = $&ratio"
echo "p_pulsed_mw = $&pw_tx"
echo "p_cml_mw = $&pw_cml"
echo "pulse_far_mv = $&pk_tx_mv"
echo "pulse_far_min_mv = $&pkmin_tx_mv"
echo "cml_far_mv = $&lv_cml_mv"
echo "cml_far_min_mv = $&lvmin_cml_mv"
echo "swing_ratio = $&swing_ratio"
echo "vcm_pulsed_v = $&vcm_tx"
echo "vcm_cml_v = $&vcm_cml"
quit
.endc
.end
