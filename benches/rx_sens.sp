* rx_sens: receiver sensitivity on okadrop_core, fed at its rxp/rxn pins by a floating
* differential pulse source, with the transmitter idle
*
* Holds okadrop_core (listed with its layout in the configurations, so the drawn core runs,
* extracted) with rxout into a kit inv_2; rx_en from a kit buf_2; ibias 20 uA from a source on
* vdd that follows rx_en; din held low by a kit buf_2, so the transmitter is idle (all four
* switches off) and its outputs txp/txn carry their pin wire loads alone; the tau bias at its
* nominal programming current. The stimulus is okadrop_pat_pulses, a floating EMF behind
* 45 Ohm a side (no DC path of its own, so the termination's divider sets the common mode):
* 32 pulses of 0.6 ns FWHM, signs alternating, PRBS gaps of 1 to 7 x 2 ns and two gaps of
* 300 ns. Five of them (pulses 9, 17, 21, 23 and 27) are a + pulse 2 ns after a - pulse: a
* rising decision that starts from the previous pulse's tail (pulse 27 comes 12 ns after the
* first pulse past a 300 ns gap). Its amplitude is
* scaled at each corner and sample so that the receiver pins see 30 mV (then 20 mV): an AC
* current between the pins (zero in the transient) gives the pin impedance Z, and the pins
* take Z / 90 Ohm of the EMF.
* Sequence, each amplitude: DC point with rx_en high; rx_en low from 2 ns to 7 ns (the preset:
* rxout = 0, and the decision's coupled nodes are held on their bias until 85 to 130 ns after
* rx_en returns);
* data from 265 ns, three coupling time constants (85 ns at ss_cold, 70 ns at tt) after the
* preset; the last pulse ends at 1024 ns. Simulated span: two transients of 1025 ns (about a
* minute a run on the extracted core).
* Prints: pin_peak_mv and pin_fwhm_ns (first pulse, 30 mV run), gain_diff (the amplifier's
* differential output swing over the pin peak on that pulse); errors_30mv and errors_20mv with
* their _checked counts and the delays from each pulse to its rxout edge come from
* tools/linkmeas.py pulses on the wave files rx_sens_30mv.txt and rx_sens_20mv.txt (columns
* emf, v(rxout), v(vdd)). For each amplitude, pulse by pulse at the decision input sin: the
* least overdrive od_min_NNmv_mv, how far the input's peak went past the decision threshold,
* read from this sample's reference copy r (the amplifier's gain and bandwidth, the coupling,
* the differential stage with its hysteresis and offset, kick and droop and the copies'
* mismatch move it; the decision inverter's own mismatch against r does not); the least signal
* sig_min_NNmv_mv, the peak's distance from the input's level at the pulse start; and
* pulses_NNmv, the pulses counted on the EMF. Node figures only (the core is extracted).

.include $ROOT/cells/okadrop_core.spice
.include $ROOT/cells/okadrop_tx_top.spice
.include $ROOT/cells/okadrop_rx_top.spice
.include $ROOT/benches/lib/okadrop_patterns.spice
.include $ROOT/benches/lib/okadrop_bench.spice
.include $ROOT/benches/lib/okadrop_tau_bias.spice
.include $ROOT/benches/lib/okadrop_pins.spice

.param amp=0.057 t0d=265n

Vdd vdd 0 {vdd}
* The standard cells' own supply (not the IP's).
Vddd vddd 0 {vdd}
* rx_en from a kit buf_2; its input is an edge of 100 ps.
Vens ens 0 PWL(0 {vdd} 2n {vdd} 2.1n 0 7n 0 7.1n {vdd})
XBen ens 0 0 vddd vddd rx_en sky130_fd_sc_hd__buf_2
* ibias: 20 uA from vdd while rx_en is high, in proportion to rx_en.
Gib vdd ibias rx_en 0 {ibias_nom/vdd}
* The floating pulse EMF, 45 Ohm a side.
Xpat ep em okadrop_pat_pulses t0={t0d} amp={amp} width=0.6n tr=0.1n ui=2n
Rsp ep rxp 45
Rsn em rxn 45
* AC-only probe between the pins (0 A in the transient).
Iz rxp rxn DC 0 AC 1
* din held low: the transmitter idle.
Vds dsrc 0 0
Xdrv dsrc 0 0 vddd vddd din sky130_fd_sc_hd__buf_2
Xbias vcn vcp vdd 0 okadrop_tau_bias itau={itau_nom}
Xdut din vcn vcp txp txn rxp rxn rx_en ibias rxout vdd 0 okadrop_core
XL rxout 0 0 vddd vddd rxl sky130_fd_sc_hd__inv_2

.save v(rxp) v(rxn) v(ep) v(em) v(rxout) v(vdd) v(xdut.xrx.xsch.sin) v(xdut.xrx.xsch.r)
+ v(xdut.xrx.aop) v(xdut.xrx.aon)

.control
set wr_singlescale
set wr_vecnames
* Pin impedance at 100 MHz (flat to well above the pulse's band); kpin = Z / 90 Ohm.
ac lin 1 100meg 100meg
let zp = mag(v(rxp) - v(rxn))
let kpin = zp / 90
set kp = $&kpin
foreach mv 30 20
  let a = $mv * 1e-3 / $kp
  alterparam amp = $&a
  reset
  tran 5p 1025n 0 50p
  let vd = v(rxp) - v(rxn)
  let emf = v(ep) - v(em)
  if $mv = 30
    let pk = -1
    let tr1 = -1
    let tf1 = -1
    meas tran pk max vd from=260n to=270n
    let hp = pk / 2
    meas tran tr1 when vd=$&hp rise=1 from=260n
    meas tran tf1 when vd=$&hp fall=1 from=260n
    if tr1 gt 0 & tf1 gt tr1
      let pin_peak_mv = pk * 1000
      let pin_fwhm_ns = (tf1 - tr1) * 1e9
      echo "pin_peak_mv = $&pin_peak_mv"
      echo "pin_fwhm_ns = $&pin_fwhm_ns"
      * The amplifier's differential gain on this first (+) pulse: the output's rise from its
      * level before the pulse (which holds the pair's offset) over the pin peak.
      let vad = v(xdut.xrx.aop) - v(xdut.xrx.aon)
      meas tran apk max vad from=260n to=270n
      meas tran abase find vad at=260n
      let gain_diff = (apk - abase) / pk
      echo "gain_diff = $&gain_diff"
    end
  end
  * Least overdrive and least signal at the decision input sin, pulse by pulse: the k-th +
  * pulse starts where the EMF rises through half its peak for the k-th time, the k-th - pulse
  * where it falls through minus half. Overdrive: how far the input's peak in the 1.5 ns after
  * the start went past the threshold, read from this sample's reference copy r (the decision
  * inverter's threshold). Signal: the peak's distance from the input's level at the pulse
  * start. The crossings are counted first, so no measure runs past the last.
  let sin = v(xdut.xrx.xsch.sin)
  let ehp = vecmax(abs(emf)) / 2
  let up = emf gt ehp
  let dn = emf lt -ehp
  let n = length(up)
  let npos = floor(mean(abs(up[1,n-1] - up[0,n-2])) * (n - 1) / 2 + 0.5)
  let nneg = floor(mean(abs(dn[1,n-1] - dn[0,n-2])) * (n - 1) / 2 + 0.5)
  let odmin = 10
  let sigmin = 10
  let k = 1
  while k le npos
    meas tran tp when emf=$&ehp rise=$&k
    let tb = tp + 1.5n
    meas tran s0 find sin at=$&tp
    meas tran spk max sin from=$&tp to=$&tb
    meas tran thr find v(xdut.xrx.xsch.r) at=$&tp
    let od = spk - thr
    let sg = spk - s0
    if od lt odmin
      let odmin = od
    end
    if sg lt sigmin
      let sigmin = sg
    end
    let k = k + 1
  end
  let k = 1
  let mhp = -ehp
  while k le nneg
    meas tran tp when emf=$&mhp fall=$&k
    let tb = tp + 1.5n
    meas tran s0 find sin at=$&tp
    meas tran spk min sin from=$&tp to=$&tb
    meas tran thr find v(xdut.xrx.xsch.r) at=$&tp
    let od = thr - spk
    let sg = s0 - spk
    if od lt odmin
      let odmin = od
    end
    if sg lt sigmin
      let sigmin = sg
    end
    let k = k + 1
  end
  let npulses = npos + nneg
  let odmv = odmin * 1000
  let sgmv = sigmin * 1000
  echo "pulses_{$mv}mv = $&npulses"
  if npulses gt 0
    echo "od_min_{$mv}mv_mv = $&odmv"
    echo "sig_min_{$mv}mv_mv = $&sgmv"
  end
  wrdata rx_sens_{$mv}mv.txt emf v(rxout) v(vdd)
end
.endc
.end
