* amp_dc: okadrop_rxamp at DC, loaded by okadrop_schmitt: tail and pair headroom, rest levels, gain
*
* Holds (schematic only: device parameters are read by their schematic names, XMt, XM1, XM2,
* which an extracted netlist renames; link benches print node figures only): okadrop_rxamp with
* aop/aon into okadrop_schmitt, its next stage (nbias tied to the amplifier's ng, as in
* okadrop_rx_top), rxout into a kit inv_2; en from a kit buf_2, held high; ibias 20 uA from a
* source on vdd that follows en; the enable's wire load of okadrop_rx_top. Each input is
* driven from a DC source through 50 Ohm, the termination's half (the line's far end as the
* pair sees it).
* Cases: input common mode vcm at 0.55 vdd and at 0.7 vdd, the ends of the burst vcm budget
* (R5); at each, the inputs at rest, then held at +180 mV and at -180 mV differential (the
* link's largest far-end pulse, 173 mV at ff_hot by tx_tau's far_mv, held as a DC difference
* of both signs, so the clamp is active).
* Each case is an operating point, checked by a transient of 200 ns started from it: if aop,
* aon, the tail node, the mirror gate line ng or the clamp bias vb moves by more than 1 mV in
* it, the operating point was not a DC solution (ngspice falls back to a transient one without
* an error) and the bench prints none of the figures below but op_drift_mv.
* Simulated span: six operating points, six transients of 200 ns (1 ns steps), and at rest at
* each common mode one AC sweep, 1 Hz to 20 GHz at 20 points a decade.
* Prints (NNN = 055 or 070, the common mode over vdd):
*   tail_margin_mv   least Vds - Vdsat of the tail XMt over the six cases (Vdsat from the
*                    model); the row tail_margin holds it at >= 50 mV at every corner (R5)
*   pair_margin_mv   least Vds - Vdsat of the pair devices XM1, XM2 over the six cases
*   tail_NNN_mv, tail_vdsat_NNN_mv   the tail's Vds - Vdsat and its Vdsat at rest
*   aop_rest_NNN_v, aon_rest_NNN_v   output rest levels; ng_v, the mirror gate line at rest
*   iunit_055_ua     the current of XMbm, one 4/0.5 mirror unit on ng (its drain at the
*                    bleeders' PMOS diode), at rest, vcm 0.55 vdd
*   itail_NNN_ua, ipair_NNN_ua, ibleed_NNN_ua, iclampbias_NNN_ua   drain currents at rest: the
*     tail, one pair device (XM1), its bleeder (XMbn), the clamp bias diode (XMd)
*   gm_NNN_ms        transconductance of one pair device at rest
*   rload_kohm       the load's resistance at rest, vcm 0.55 vdd: its drop over its current
*   gain_dc_NNN      small-signal differential gain, (aop - aon) / (rxp - rxn), at 1 Hz
*   f3db_NNN_mhz     its -3 dB frequency; cout_NNN_ff, the capacitance a side that one pole
*                    there implies, gm / (2 pi gain_dc f3db)
*   vod_pos_NNN_mv, vod_neg_NNN_mv   aop - aon with +180 mV and -180 mV in
*   iclamp_NNN_ua    the clamp device XMc's current with +180 mV in
*   vb_headroom_NNN_mv   vdd - vb at rest (the clamp bias source XMbv's drain-source drop)
*   op_drift_mv      the largest move over the checking transients
* (f3 is the AC measure behind f3db_NNN_mhz, in Hz.)

.include $ROOT/benches/lib/okadrop_bench.spice

* kcm: input common mode over vdd; vd: held differential input (rxp - rxn).
.param kcm=0.55 vd=0

Vdd vdd 0 {vdd}
* en from a kit buf_2, its input held high (the receiver on throughout).
Vens ens 0 {vdd}
XBen ens 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
* ibias: 20 uA from vdd while en is high, in proportion to en.
Gib vdd ibias en 0 {ibias_nom/vdd}
* Inputs: the common mode and half the difference a side, each behind the termination's 50 Ohm;
* an AC half-volt of each sign for the differential gain.
Vsp sp 0 DC {kcm*vdd + vd/2} AC 0.5
Vsn sn 0 DC {kcm*vdd - vd/2} AC 0.5 180
Rsp sp rxp 50
Rsn sn rxn 50
Xamp rxp rxn ibias en aop aon ng vdd 0 okadrop_rxamp
Xsch aop aon en ng rxout vdd 0 okadrop_schmitt
XL rxout 0 0 vdd vdd rxl sky130_fd_sc_hd__inv_2
* The enable's wire load, as okadrop_rx_top has it (aop's and aon's are in okadrop_rxamp).
Cwen en 0 51.9f

.save v(vdd) v(aop) v(aon) v(rxp) v(rxn) v(xamp.tail) v(ng) v(xamp.vb)

.control
* Results are carried between analyses in shell variables (each analysis makes a new plot).
set tmin = 10
set pmin = 10
set drift = 0
foreach cm 055 070
  if $cm = 55
    set k = 0.55
  else
    set k = 0.70
  end
  alterparam kcm = $k
  foreach sg 0 1 -1
    let vdv = $sg * 0.18
    alterparam vd = $&vdv
    reset
    op
    * Vds - Vdsat of the tail XMt and of the pair XM1 (drain aon) and XM2 (drain aop).
    let t = v(xamp.tail)
    let tm = t - @m.xamp.xmt.msky130_fd_pr__nfet_01v8[vdsat]
    let m1 = v(aon) - t - @m.xamp.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let m2 = v(aop) - t - @m.xamp.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let pm = m1
    if m2 lt m1
      let pm = m2
    end
    if tm lt $tmin
      set tmin = $&tm
    end
    if pm lt $pmin
      set pmin = $&pm
    end
    let p0 = v(aop)
    let n0 = v(aon)
    let t0 = v(xamp.tail)
    let g0 = v(ng)
    let b0 = v(xamp.vb)
    set p0v = $&p0
    set n0v = $&n0
    set t0v = $&t0
    set g0v = $&g0
    set b0v = $&b0
    let vod = (p0 - n0) * 1000
    if $sg = 0
      * At rest: the tail's margin and current, one side's pair and bleeder currents, the
      * clamp bias current (Md), the pair device's gm, and the load resistance as the drop
      * over the load's current (pair less bleeder).
      let tmmv = tm * 1000
      let it = @m.xamp.xmt.msky130_fd_pr__nfet_01v8[id] * 1e6
      let ip = @m.xamp.xm1.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
      let ib = abs(@m.xamp.xmbn.msky130_fd_pr__pfet_01v8[id]) * 1e6
      let icb = @m.xamp.xmd.msky130_fd_pr__nfet_01v8[id] * 1e6
      let gm = @m.xamp.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] * 1000
      let rl = (v(vdd) - n0) / (ip - ib) * 1000
      let tvd = @m.xamp.xmt.msky130_fd_pr__nfet_01v8[vdsat] * 1000
      let vbh = (v(vdd) - b0) * 1000
      set tvds_{$cm} = $&tvd
      set vbh_{$cm} = $&vbh
      set ngv = $&g0
      let iu = @m.xamp.xmbm.msky130_fd_pr__nfet_01v8[id] * 1e6
      set iunit_{$cm} = $&iu
      set tail_{$cm} = $&tmmv
      set itail_{$cm} = $&it
      set ipair_{$cm} = $&ip
      set ibleed_{$cm} = $&ib
      set iclb_{$cm} = $&icb
      set gm_{$cm} = $&gm
      set gmv = $&gm
      set rl_{$cm} = $&rl
      set aop_{$cm} = $&p0
      set aon_{$cm} = $&n0
      * Differential gain over the pins, aop - aon over rxp - rxn: its value at 1 Hz, its
      * -3 dB frequency, and the output capacitance a side that one pole at that frequency
      * implies, gm / (2 pi gain f3db).
      ac dec 20 1 20g
      let gd = mag(v(aop) - v(aon)) / mag(v(rxp) - v(rxn))
      let g1 = gd[0]
      let g3 = g1 / sqrt(2)
      meas ac f3 when gd=$&g3 fall=1
      let f3m = f3 / 1e6
      let cout = $gmv * 1e-3 / (2 * pi * g1 * f3) * 1e15
      set gain_{$cm} = $&g1
      set f3_{$cm} = $&f3m
      set cout_{$cm} = $&cout
    end
    if $sg = 1
      let ic = abs(@m.xamp.xmc.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
      set vodp_{$cm} = $&vod
      set iclamp_{$cm} = $&ic
    end
    if $sg = -1
      set vodn_{$cm} = $&vod
    end
    * The check: a transient of 200 ns from the operating point must leave it where it is.
    tran 1n 200n
    let dd = vecmax(abs(v(aop) - $p0v))
    let d2 = vecmax(abs(v(aon) - $n0v))
    let d3 = vecmax(abs(v(xamp.tail) - $t0v))
    let d4 = vecmax(abs(v(ng) - $g0v))
    let d5 = vecmax(abs(v(xamp.vb) - $b0v))
    if d2 gt dd
      let dd = d2
    end
    if d3 gt dd
      let dd = d3
    end
    if d4 gt dd
      let dd = d4
    end
    if d5 gt dd
      let dd = d5
    end
    if dd gt $drift
      set drift = $&dd
    end
  end
end
let driftmv = $drift * 1000
echo "op_drift_mv = $&driftmv"
if $drift le 1e-3
  let tmmv = $tmin * 1000
  let pmmv = $pmin * 1000
  echo "tail_margin_mv = $&tmmv"
  echo "pair_margin_mv = $&pmmv"
  echo "rload_kohm = $rl_055"
  echo "tail_055_mv = $tail_055"
  echo "tail_070_mv = $tail_070"
  echo "aop_rest_055_v = $aop_055"
  echo "aon_rest_055_v = $aon_055"
  echo "aop_rest_070_v = $aop_070"
  echo "aon_rest_070_v = $aon_070"
  echo "tail_vdsat_055_mv = $tvds_055"
  echo "tail_vdsat_070_mv = $tvds_070"
  echo "ng_v = $ngv"
  echo "iunit_055_ua = $iunit_055"
  echo "itail_055_ua = $itail_055"
  echo "itail_070_ua = $itail_070"
  echo "ipair_055_ua = $ipair_055"
  echo "ipair_070_ua = $ipair_070"
  echo "ibleed_055_ua = $ibleed_055"
  echo "ibleed_070_ua = $ibleed_070"
  echo "iclampbias_055_ua = $iclb_055"
  echo "iclampbias_070_ua = $iclb_070"
  echo "gm_055_ms = $gm_055"
  echo "gm_070_ms = $gm_070"
  echo "gain_dc_055 = $gain_055"
  echo "gain_dc_070 = $gain_070"
  echo "f3db_055_mhz = $f3_055"
  echo "f3db_070_mhz = $f3_070"
  echo "cout_055_ff = $cout_055"
  echo "cout_070_ff = $cout_070"
  echo "vod_pos_055_mv = $vodp_055"
  echo "vod_neg_055_mv = $vodn_055"
  echo "vod_pos_070_mv = $vodp_070"
  echo "vod_neg_070_mv = $vodn_070"
  echo "vb_headroom_055_mv = $vbh_055"
  echo "vb_headroom_070_mv = $vbh_070"
  echo "iclamp_055_ua = $iclamp_055"
  echo "iclamp_070_ua = $iclamp_070"
else
  echo "an operating point moved by $&driftmv mV in its checking transient: not a DC solution"
end
quit
.endc
.end
