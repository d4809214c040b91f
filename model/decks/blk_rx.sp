okadrop model block run: the receiver, pins to rxout (amplifier, coupling, decision)
* A deck of the model's command (model/okadrop_model.py), which writes it into $SIGNOFF_DIR
* behind signoff's header and netlist, where okadrop_core is the drawn core, extracted
* (capacitance); its inner nets are read by the extracted netlist's flat names (xrx_aop for the
* schematic's xrx.aop).
* Holds okadrop_core with din static low (the transmitter idle; txp/txn carry their pin loads),
* rx_en from a sky130_fd_sc_hd__buf_2, ibias 20 uA from vdd following rx_en, the tau bias at its
* nominal current, rxout into a sky130_fd_sc_hd__inv_2. rxp/rxn are fed by a floating
* differential EMF behind 45 Ohm a side (as rx_sens: no DC path of its own, so the core's
* termination sets the common mode); its edges are 100 ps ramps. The pins' own differential
* voltage is recorded, so the EMF's scale needs no calibration.
* Start as link_prbs: DC point with rx_en high, rx_en low 2 to 7 ns (the preset), stimulus from
* ts = 265 ns (three coupling time constants after the decision's hold releases).
* Stimulus, the EMF (the pins see about 0.53 of it):
*   S0 from ts: 0 to +e0 over 40 ns, to -e0 over 80 ns, back to 0 over 40 ns: slow ramps through
*      both decision thresholds, for the kick each flip gives the decision's input;
*   S1 from ts + 220 ns: a step of +e1 for 20 ns, 20 ns at 0, -e1 for 20 ns, 20 ns at 0: the
*      amplifier's gain and time constant, the coupling's gain and droop;
*   S2 from ts + 300 ns: +e2 for 6 ns, 10 ns at 0, -e2 for 6 ns: the amplifier's clip level;
*   S3 from ts + 340 ns: eight pulses of 0.8 ns FWHM, 12 ns apart, signs alternating from +, the
*      first four at e_hi (about the link's far-end pulse), the last four at e_lo: the decision's
*      delay against overdrive;
*   S4 from ts + 446 ns: the pulses of a bit sequence at 2 ns a bit, as the transmitter sends
*      them (a pulse of 1.2 ns FWHM at e_hi at each transition, + for 0 to 1), from state 0:
*      10101010 000000 111111 011111 001100010000 100000. Each pulse meets the tail the last
*      one left, as in the link: a 1010 run, a single 0 after a long run of 1s and a single 1
*      after a long run of 0s, runs of two and three: the amplifier's and the decision's
*      recovery.
* Record blk_rx.txt: pins, amplifier output (aop - aon) and its common mode, the decision's
* coupled input (cp - cn), the decision node sin against its threshold (the reference copy r,
* the decision inverter's trip point), rxout, the hold-release enl, vdd.
* Simulated span: ts + 540 ns = 805 ns.
.param itau_link={itau_nom}
.param ts=265n e0=24m e1=16m e2=300m e_hi=200m e_lo=50m
.param met_r=1 met_c=1
.option cshunt=1e-16 trtol=1 method=gear
.include $ROOT/benches/lib/okadrop_bench.spice
.include $ROOT/benches/lib/okadrop_tau_bias.spice
.include $ROOT/benches/lib/okadrop_pins.spice

Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Xdrv 0 0 0 vddd vddd din sky130_fd_sc_hd__buf_2
Vens ensrc 0 PWL(0 {vdd} 2n {vdd} 2.1n 0 7n 0 7.1n {vdd})
Xendrv ensrc 0 0 vddd vddd rx_en sky130_fd_sc_hd__buf_2
Gib vdd ibias rx_en 0 {ibias_nom/vdd}
Xbias vcn vcp vdd 0 okadrop_tau_bias itau={itau_link}
Xdut din vcn vcp txp txn rxp rxn rx_en ibias rxout vdd 0 okadrop_core
Xload rxout 0 0 vddd vddd rxload sky130_fd_sc_hd__inv_2

* The floating EMF (ep to em) and its 45 Ohm a side.
Vemf ep em PWL(0 0 {ts} 0 {ts+40n} {e0} {ts+120n} {-e0} {ts+160n} 0
+ {ts+220n} 0 {ts+220.1n} {e1} {ts+240n} {e1} {ts+240.1n} 0
+ {ts+260n} 0 {ts+260.1n} {-e1} {ts+280n} {-e1} {ts+280.1n} 0
+ {ts+300n} 0 {ts+300.1n} {e2} {ts+306n} {e2} {ts+306.1n} 0
+ {ts+316n} 0 {ts+316.1n} {-e2} {ts+322n} {-e2} {ts+322.1n} 0
+ {ts+340n} 0 {ts+340.1n} {e_hi} {ts+340.85n} {e_hi} {ts+340.95n} 0
+ {ts+352n} 0 {ts+352.1n} {-e_hi} {ts+352.85n} {-e_hi} {ts+352.95n} 0
+ {ts+364n} 0 {ts+364.1n} {e_hi} {ts+364.85n} {e_hi} {ts+364.95n} 0
+ {ts+376n} 0 {ts+376.1n} {-e_hi} {ts+376.85n} {-e_hi} {ts+376.95n} 0
+ {ts+388n} 0 {ts+388.1n} {e_lo} {ts+388.85n} {e_lo} {ts+388.95n} 0
+ {ts+400n} 0 {ts+400.1n} {-e_lo} {ts+400.85n} {-e_lo} {ts+400.95n} 0
+ {ts+412n} 0 {ts+412.1n} {e_lo} {ts+412.85n} {e_lo} {ts+412.95n} 0
+ {ts+424n} 0 {ts+424.1n} {-e_lo} {ts+424.85n} {-e_lo} {ts+424.95n} 0
+ {ts+446n} 0 {ts+446.1n} {e_hi} {ts+447.2n} {e_hi} {ts+447.3n} 0
+ {ts+448n} 0 {ts+448.1n} {-e_hi} {ts+449.2n} {-e_hi} {ts+449.3n} 0
+ {ts+450n} 0 {ts+450.1n} {e_hi} {ts+451.2n} {e_hi} {ts+451.3n} 0
+ {ts+452n} 0 {ts+452.1n} {-e_hi} {ts+453.2n} {-e_hi} {ts+453.3n} 0
+ {ts+454n} 0 {ts+454.1n} {e_hi} {ts+455.2n} {e_hi} {ts+455.3n} 0
+ {ts+456n} 0 {ts+456.1n} {-e_hi} {ts+457.2n} {-e_hi} {ts+457.3n} 0
+ {ts+458n} 0 {ts+458.1n} {e_hi} {ts+459.2n} {e_hi} {ts+459.3n} 0
+ {ts+460n} 0 {ts+460.1n} {-e_hi} {ts+461.2n} {-e_hi} {ts+461.3n} 0
+ {ts+474n} 0 {ts+474.1n} {e_hi} {ts+475.2n} {e_hi} {ts+475.3n} 0
+ {ts+486n} 0 {ts+486.1n} {-e_hi} {ts+487.2n} {-e_hi} {ts+487.3n} 0
+ {ts+488n} 0 {ts+488.1n} {e_hi} {ts+489.2n} {e_hi} {ts+489.3n} 0
+ {ts+498n} 0 {ts+498.1n} {-e_hi} {ts+499.2n} {-e_hi} {ts+499.3n} 0
+ {ts+502n} 0 {ts+502.1n} {e_hi} {ts+503.2n} {e_hi} {ts+503.3n} 0
+ {ts+506n} 0 {ts+506.1n} {-e_hi} {ts+507.2n} {-e_hi} {ts+507.3n} 0
+ {ts+512n} 0 {ts+512.1n} {e_hi} {ts+513.2n} {e_hi} {ts+513.3n} 0
+ {ts+514n} 0 {ts+514.1n} {-e_hi} {ts+515.2n} {-e_hi} {ts+515.3n} 0
+ {ts+522n} 0 {ts+522.1n} {e_hi} {ts+523.2n} {e_hi} {ts+523.3n} 0
+ {ts+524n} 0 {ts+524.1n} {-e_hi} {ts+525.2n} {-e_hi} {ts+525.3n} 0)
Rsp ep rxp 45
Rsn em rxn 45

.save v(vdd) v(rxp) v(rxn) v(rxout) v(xdut.xrx_aop) v(xdut.xrx_aon) v(xdut.xrx_xsch_cp)
+ v(xdut.xrx_xsch_cn) v(xdut.xrx_xsch_enl) v(xdut.xrx_xsch_sin) v(xdut.xrx_xsch_r)
.tran 5p {ts+540n} 0 20p

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
let pins = v(rxp) - v(rxn)
let amp = v(xdut.xrx_aop) - v(xdut.xrx_aon)
let amp_cm = (v(xdut.xrx_aop) + v(xdut.xrx_aon)) / 2
let cpl = v(xdut.xrx_xsch_cp) - v(xdut.xrx_xsch_cn)
let enl = v(xdut.xrx_xsch_enl)
let dec = v(xdut.xrx_xsch_sin) - v(xdut.xrx_xsch_r)
wrdata blk_rx.txt pins amp amp_cm cpl dec v(rxout) enl v(vdd)
quit
.endc
.end
