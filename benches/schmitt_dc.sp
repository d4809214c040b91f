* schmitt_dc: okadrop_schmitt alone, its thresholds, its bias and the bias copies' start-up
*
* Holds: okadrop_schmitt with rxout into a kit inv_2, en from a kit buf_2, and aop and aon each
* held at 1.1 V (the amplifier's rest level) through 8 kOhm (its load resistance).
* Run 1, start-up (1.5 us): vdd ramps from 0 in 50 ns with en low; en rises at 200 ns. The
* copies' mean vm is the Schmitt input's bias. Prints vm_final_v, replica_settle_ns (from en's
* rise to vm's last excursion beyond 1 mV of its final value), release_ns (en to enl, the end
* of the hold), and the block's supply current at rest in state 0 (i_rest0_ua).
* Run 2, thresholds (2 us): the coupling is bypassed: a triangle source drives the input node
* sin through 1 kOhm (it swamps the 221 kOhm bias path), from vm - 150 mV to vm + 150 mV over
* 1 us and back over 1 us. The stage output crossing mid-supply gives v_up (rising input) and
* v_down (falling input); h_mv is half their difference and centre_minus_bias_mv their mean
* less vm from run 1 (R1's figure). i_rest1_ua: supply current as the falling input passes the
* centre (state 1, feedback device on).
* Simulated span: 1.5 us + 2 us.

.param rsrc=1e12 vlo=0.6 vhi=0.9 v0=0 e0=0

* Run 1: vdd ramps up in 50 ns; en (a kit buf_2 on the same supply) stays low until 200 ns.
* Run 2: v0 and e0 are set to the supply, so both are steady from the start.
Vdd vdd 0 PWL(0 {v0} 50n {vdd})
Vens ens 0 PWL(0 {e0} 200n {e0} 200.1n {vdd})
XBen ens 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
* Amplifier side: its rest level behind its load resistance.
Vam am 0 1.1
Rap am aop 8k
Ran am aon 8k
* nbias: the amplifier's tail mirror gate line, as okadrop_rxamp gives it (one 4/0.5 unit
* diode at 10 uA, fed from vdd in proportion to en, so it falls to vss with en).
Gnb vdd nbias en 0 {10u/vdd}
XMnb nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdut aop aon en nbias rxout vdd 0 okadrop_schmitt
XL rxout 0 0 vdd vdd rxl sky130_fd_sc_hd__inv_2
* Threshold drive, straight onto the Schmitt input node (off in run 1: 1e12 Ohm).
Vtri tri 0 PWL(0 {vlo} 1u {vhi} 2u {vlo})
Rsrc tri xdut.sin {rsrc}

.save v(xdut.vm) v(xdut.ra) v(xdut.rb) v(xdut.sin) v(xdut.out) v(xdut.enl) v(en) v(vdd) i(vdd)

.control
* Run 1: power-up and enable.
tran 0.5n 1500n 0 2n
let vm = v(xdut.vm)
meas tran vmf avg vm from=1400n to=1500n
meas tran ten when v(en)=0.9 rise=1
meas tran tenl when v(xdut.enl)=0.9 rise=1
let out_of_band = (abs(vm - vmf) gt 1m) * (time gt ten)
let tlast = vecmax(time * out_of_band)
let replica_settle_ns = (tlast - ten) * 1e9
let release_ns = (tenl - ten) * 1e9
meas tran irest0 avg i(vdd) from=1400n to=1500n
let i_rest0_ua = -irest0 * 1e6
meas tran raf avg v(xdut.ra) from=1400n to=1500n
meas tran rbf avg v(xdut.rb) from=1400n to=1500n
echo "vm_final_v = $&vmf"
set vmfv = $&vmf
set rafv = $&raf
set rbfv = $&rbf
echo "replica_settle_ns = $&replica_settle_ns"
echo "release_ns = $&release_ns"
echo "i_rest0_ua = $&i_rest0_ua"
* Run 2: thresholds, with the triangle centred on this run's vm.
let lo = $vmfv - 0.15
let hi = $vmfv + 0.15
let vsup = v(vdd)[length(v(vdd)) - 1]
alterparam rsrc = 1k
alterparam vlo = $&lo
alterparam vhi = $&hi
alterparam v0 = $&vsup
alterparam e0 = $&vsup
reset
tran 0.5n 2000n 0 2n
let half = v(vdd)[0] / 2
meas tran vup find v(xdut.sin) when v(xdut.out)=$&half fall=1
meas tran vdown find v(xdut.sin) when v(xdut.out)=$&half rise=1
let h_mv = (vup - vdown) / 2 * 1000
let centre_minus_bias_mv = ((vup + vdown) / 2 - $vmfv) * 1000
let v_up = vup
let v_down = vdown
let ctr = (vup + vdown) / 2
meas tran irest1 find i(vdd) when v(xdut.sin)=$&ctr fall=1
let i_rest1_ua = -irest1 * 1e6
echo "v_up = $&v_up"
echo "v_down = $&v_down"
echo "h_mv = $&h_mv"
echo "centre_minus_bias_mv = $&centre_minus_bias_mv"
let copy_a_minus_v_up_mv = ($rafv - vup) * 1000
let copy_b_minus_v_down_mv = ($rbfv - vdown) * 1000
echo "copy_a_minus_v_up_mv = $&copy_a_minus_v_up_mv"
echo "copy_b_minus_v_down_mv = $&copy_b_minus_v_down_mv"
echo "i_rest1_ua = $&i_rest1_ua"
.endc
.end
