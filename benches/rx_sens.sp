* rx_sens: receiver sensitivity, okadrop_rx_top alone fed by a floating differential pulse source
*
* Holds: okadrop_rx_top (termination, amplifier, Schmitt) with rxout into a kit inv_2; rx_en from
* a kit buf_2; ibias 20 uA from a source on vdd that follows rx_en. The stimulus is
* okadrop_pat_pulses, a floating EMF behind 45 Ohm a side (no DC path of its own, so the
* termination's divider sets the common mode): 32 pulses of 0.6 ns FWHM, signs alternating,
* PRBS gaps of 1 to 7 x 2 ns and two gaps of 300 ns. Its amplitude is scaled at each corner and
* sample so that the receiver pins see 30 mV (then 20 mV): an AC current between the pins
* (zero in the transient) gives the pin impedance Z, and the pins take Z / 90 Ohm of the EMF.
* Sequence, each amplitude: DC point with rx_en high, rx_en low from 2 ns to 7 ns (the preset
* sets rxout = 0 and restarts the replica bias), data from 265 ns (at least three coupling time
* constants after the preset at every corner: 85 ns at ss_cold), last pulse ends at 1024 ns.
* Simulated span: two transients of 1025 ns.
* Prints: pin_peak_mv and pin_fwhm_ns (first pulse at 30 mV), errors_30mv and errors_20mv
* with their _checked counts (tools/linkmeas.py pulses on the wave files), and for each
* amplitude the least overdrive at the Schmitt input: over all pulses, how far the input went
* past the level at which the Schmitt stage's output crossed mid-supply (the stage's own
* threshold in this sample, mismatch included), od_min_30mv_mv / od_min_20mv_mv; and the least
* signal there, the input's swing from its level 1 ns before the switch to its peak,
* sig_min_30mv_mv / sig_min_20mv_mv.

.include $ROOT/cells/okadrop_rx_top.spice
.include $ROOT/benches/lib/okadrop_patterns.spice
.include $ROOT/benches/lib/okadrop_bench.spice

.param amp=0.057 t0d=265n

Vdd vdd 0 {vdd}
* rx_en from a kit buf_2; its input is an edge of 100 ps.
Vens ens 0 PWL(0 {vdd} 2n {vdd} 2.1n 0 7n 0 7.1n {vdd})
XBen ens 0 0 vdd vdd rx_en sky130_fd_sc_hd__buf_2
* ibias: 20 uA from vdd while rx_en is high, in proportion to rx_en.
Gib vdd ibias rx_en 0 {ibias_nom/vdd}
* The floating pulse EMF, 45 Ohm a side.
Xpat ep em okadrop_pat_pulses t0={t0d} amp={amp} width=0.6n tr=0.1n ui=2n
Rsp ep rxp 45
Rsn em rxn 45
* AC-only probe between the pins (0 A in the transient).
Iz rxp rxn DC 0 AC 1
Xrx rxp rxn rx_en ibias rxout vdd 0 okadrop_rx_top
XL rxout 0 0 vdd vdd rxl sky130_fd_sc_hd__inv_2

.save v(rxp) v(rxn) v(ep) v(em) v(rxout) v(vdd) v(xrx.xsch.sin) v(xrx.xsch.out) v(xrx.xsch.ra) v(xrx.xsch.rb)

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
  let half = v(vdd)[0] / 2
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
    end
  end
  * Least overdrive and least signal at the Schmitt input, over the stage's switching events
  * after the data start: the k-th crossing of the stage output answers the k-th pulse (odd
  * ones +, even ones -). The crossings are counted first, so no measure runs past the last.
  * Overdrive: how far the input's peak went past the threshold it crossed, read from this
  * sample's own copies (copy A rests on the upper threshold, copy B on the lower one).
  let sin = v(xrx.xsch.sin)
  let ab = (v(xrx.xsch.out) gt half) * (time gt 260n)
  let n = length(ab)
  let nsw = mean(abs(ab[1,n-1] - ab[0,n-2]) * (time[1,n-1] gt 260.1n)) * (n - 1)
  let nsw = floor(nsw + 0.5)
  let odmin = 10
  let sigmin = 10
  let k = 1
  while k le nsw
    meas tran tsw when v(xrx.xsch.out)=$&half cross=$&k from=260.1n
    let ta = tsw - 1n
    let tb = tsw + 0.8n
    meas tran s0 find sin at=$&ta
    if k % 2 = 1
      meas tran spk max sin from=$&ta to=$&tb
      meas tran thr find v(xrx.xsch.ra) at=$&tsw
      let od = spk - thr
    else
      meas tran spk min sin from=$&ta to=$&tb
      meas tran thr find v(xrx.xsch.rb) at=$&tsw
      let od = thr - spk
    end
    let sg = abs(spk - s0)
    if od lt odmin
      let odmin = od
    end
    if sg lt sigmin
      let sigmin = sg
    end
    let k = k + 1
  end
  let odmv = odmin * 1000
  let sgmv = sigmin * 1000
  echo "switches_{$mv}mv = $&nsw"
  if nsw gt 0
    echo "od_min_{$mv}mv_mv = $&odmv"
    echo "sig_min_{$mv}mv_mv = $&sgmv"
  end
  wrdata rx_sens_{$mv}mv.txt emf v(rxout) v(vdd)
end
.endc
.end
