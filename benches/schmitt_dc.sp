* schmitt_dc: okadrop_schmitt alone, its window, its centre and the copies' start-up
*
* Holds: okadrop_schmitt with rxout into a kit inv_2, en from a kit buf_2, nbias from a
* bench-side unit diode (as the amplifier gives it), and aop and aon each held at 0.6 vdd
* (about the amplifier's rest level) through 8 kOhm (its load resistance).
* Run 1, start-up (1.5 us): vdd ramps from 0 in 50 ns with en low; en rises at 200 ns. Prints
* r_final_v (the reference copy's level: the decision threshold VT at sin, and the coupled
* nodes' bias), replica_settle_ns (from en's rise to the last excursion of r beyond 1 mV of its
* final value), release_ns (en to enl, the end of the hold), sin0_minus_r_mv (the decision
* input's rest in state 0, after the preset, against r: the hold in state 0 at the input of the
* inverter), and the block's supply current at rest in state 0 (i_rest0_ua).
* Run 2, window (2 us): the coupling is bypassed: a differential triangle drives the coupled
* nodes cp and cn through 1 kOhm each (it swamps the 221 kOhm bias paths), about r's run-1
* level, from cp - cn = -150 mV to +150 mV over 1 us and back over 1 us. The inverter output
* crossing mid-supply gives the stage's thresholds referred to its input, d_up and d_down
* (cp - cn at the rising and falling switchings): h_mv is half their difference (the half-window
* of the decision, referred to its differential input) and centre_minus_bias_mv their mean: the
* window's centre against the bias, which holds cp = cn (R1: the offset of the pair, the mirror
* and the centring copy against the inverter). i_rest1_ua: supply current at the centre of the
* falling sweep (state 1).
* Simulated span: 1.5 us + 2 us.

.param rsrc=1e12 vc=0.8 dmax=0.15 v0=0 e0=0

* Run 1: vdd ramps up in 50 ns; en (a kit buf_2 on the same supply) stays low until 200 ns.
* Run 2: v0 and e0 are set to the supply, so both are steady from the start.
Vdd vdd 0 PWL(0 {v0} 50n {vdd})
Vens ens 0 PWL(0 {e0} 200n {e0} 200.1n {vdd})
XBen ens 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
* Amplifier side: its rest level behind its load resistance.
Vam am 0 {0.6*vdd}
Rap am aop 8k
Ran am aon 8k
* nbias: the amplifier's tail mirror gate line, as okadrop_rxamp gives it (one 4/0.5 unit
* diode at 10 uA, fed from vdd in proportion to en, so it falls to vss with en).
Gnb vdd nbias en 0 {10u/vdd}
XMnb nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdut aop aon en nbias rxout vdd 0 okadrop_schmitt
XL rxout 0 0 vdd vdd rxl sky130_fd_sc_hd__inv_2
* Window drive, a differential triangle about vc straight onto the coupled nodes (off in run 1:
* 1e12 Ohm).
Vtp tp 0 PWL(0 {vc-dmax/2} 1u {vc+dmax/2} 2u {vc-dmax/2})
Vtn tn 0 PWL(0 {vc+dmax/2} 1u {vc-dmax/2} 2u {vc+dmax/2})
Rsp tp xdut.cp {rsrc}
Rsn tn xdut.cn {rsrc}

.save v(xdut.r) v(xdut.sin) v(xdut.cp) v(xdut.cn) v(xdut.out) v(xdut.enl) v(en) v(vdd) i(vdd)

.control
* Run 1: power-up and enable.
tran 0.5n 1500n 0 2n
let vr = v(xdut.r)
meas tran rf avg vr from=1400n to=1500n
meas tran sinf avg v(xdut.sin) from=1400n to=1500n
meas tran ten when v(en)=0.9 rise=1
meas tran tenl when v(xdut.enl)=0.9 rise=1
let out_of_band = (abs(vr - rf) gt 1m) * (time gt ten)
let tlast = vecmax(time * out_of_band)
let replica_settle_ns = (tlast - ten) * 1e9
let release_ns = (tenl - ten) * 1e9
let sin0_minus_r_mv = (sinf - rf) * 1000
meas tran irest0 avg i(vdd) from=1400n to=1500n
let i_rest0_ua = -irest0 * 1e6
echo "r_final_v = $&rf"
set rfv = $&rf
echo "replica_settle_ns = $&replica_settle_ns"
echo "release_ns = $&release_ns"
echo "sin0_minus_r_mv = $&sin0_minus_r_mv"
echo "i_rest0_ua = $&i_rest0_ua"
* Run 2: the window, with the triangle's common mode at this run's r.
let vsup = v(vdd)[length(v(vdd)) - 1]
alterparam rsrc = 1k
alterparam vc = $rfv
alterparam v0 = $&vsup
alterparam e0 = $&vsup
reset
tran 0.5n 2000n 0 2n
let half = v(vdd)[0] / 2
let vd = v(xdut.cp) - v(xdut.cn)
meas tran dup find vd when v(xdut.out)=$&half fall=1
meas tran ddown find vd when v(xdut.out)=$&half rise=1
let h_mv = (dup - ddown) / 2 * 1000
let centre_minus_bias_mv = (dup + ddown) / 2 * 1000
let d_up_mv = dup * 1000
let d_down_mv = ddown * 1000
meas tran irest1 find i(vdd) at=1500n
let i_rest1_ua = -irest1 * 1e6
echo "d_up_mv = $&d_up_mv"
echo "d_down_mv = $&d_down_mv"
echo "h_mv = $&h_mv"
echo "centre_minus_bias_mv = $&centre_minus_bias_mv"
echo "i_rest1_ua = $&i_rest1_ua"
.endc
.end
