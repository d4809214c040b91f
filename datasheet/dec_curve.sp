* dec_curve: the decision's transfer curve and its window (datasheet plot)
*
* okadrop_schmitt alone, on its leaf schematic: the curve needs the coupled nodes cp and cn
* forced, which no pin of the drawn core reaches. The set-up is benches/schmitt_dc.sp's, line for
* line: rxout into a kit inv_2, en from a kit buf_2, nbias from a bench-side unit diode (as the
* amplifier gives it), aop and aon each held at 0.6 vdd (about the amplifier's rest level)
* through 8 kOhm (its load resistance).
* Run 1, start-up (1.5 us), as schmitt_dc's run 1: vdd ramps from 0 in 50 ns with en low, en
* rises at 200 ns; it gives the reference copy's settled level r (r_final_v), the coupled nodes'
* bias, at which run 2 centres its drive.
* Run 2, the curve (2 us), as schmitt_dc's run 2: the coupling is bypassed, a differential
* triangle drives cp and cn through 1 kOhm each (it swamps the 331 kOhm bias paths), about r,
* from cp - cn = -150 mV to +150 mV over 1 us (up) and back over 1 us (down). The sweep takes
* 300 mV a us, slow beside the stage (about 1 ns), so the curve is the quasi-static one.
* Prints d_up_mv and d_down_mv (cp - cn where the inverter output out crosses mid-supply, falling
* in the up sweep and rising in the down sweep: rxout's rising and falling switching points) and
* h_mv (half their difference, the half-window referred to the differential input), as
* schmitt_dc does.
* Record dec_curve.txt (run 2, wrdata): time, vd = cp - cn, vsin (the decision input sin),
* vout (the inverter output out), vrxout (rxout), vsup (vdd), vref (the reference copy r).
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
* The drive, a differential triangle about vc straight onto the coupled nodes (off in run 1:
* 1e12 Ohm).
Vtp tp 0 PWL(0 {vc-dmax/2} 1u {vc+dmax/2} 2u {vc-dmax/2})
Vtn tn 0 PWL(0 {vc+dmax/2} 1u {vc-dmax/2} 2u {vc+dmax/2})
Rsp tp xdut.cp {rsrc}
Rsn tn xdut.cn {rsrc}

.save v(xdut.r) v(xdut.sin) v(xdut.cp) v(xdut.cn) v(xdut.out) v(rxout) v(en) v(vdd)

.control
* Run 1: power-up and enable; r's settled level.
tran 0.5n 1500n 0 2n
meas tran rf avg v(xdut.r) from=1400n to=1500n
echo "r_final_v = $&rf"
set rfv = $&rf
* Run 2: the curve, with the triangle's common mode at this run's r.
let vsupf = v(vdd)[length(v(vdd)) - 1]
alterparam rsrc = 1k
alterparam vc = $rfv
alterparam v0 = $&vsupf
alterparam e0 = $&vsupf
reset
tran 0.5n 2000n 0 2n
let half = v(vdd)[0] / 2
let vd = v(xdut.cp) - v(xdut.cn)
meas tran dup find vd when v(xdut.out)=$&half fall=1
meas tran ddown find vd when v(xdut.out)=$&half rise=1
let h_mv = (dup - ddown) / 2 * 1000
let d_up_mv = dup * 1000
let d_down_mv = ddown * 1000
echo "d_up_mv = $&d_up_mv"
echo "d_down_mv = $&d_down_mv"
echo "h_mv = $&h_mv"
* The record, under fixed names.
set wr_singlescale
set wr_vecnames
option numdgt=7
let vsin = v(xdut.sin)
let vout = v(xdut.out)
let vrxout = v(rxout)
let vsup = v(vdd)
let vref = v(xdut.r)
wrdata dec_curve.txt vd vsin vout vrxout vsup vref
.endc
.end
