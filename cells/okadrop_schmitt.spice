* okadrop_schmitt: AC coupling, replica bias and PMOS-feedback Schmitt trigger of the receiver.
* Ports: aop aon (amplifier outputs), en (high = on), rxout (NRZ out: high after a pulse with
* rxp above rxn), vdd vss.
*
* aop reaches the Schmitt input sin through Cc (cap_mim_m3_1, about 300 fF); aon drives an equal
* Cc into a dummy node sdn with a like load, so the amplifier sees nearly equal loads. sin is
* biased through Rb (about 220 kOhm) from vm, the mean of two self-biased copies of the input
* stage taken through two equal poly resistors: copy A with the feedback device held off rests at
* the stage's upper threshold, copy B with the feedback device held on rests at the lower one, so
* vm sits at the centre of the hysteresis window (a single copy would rest on a threshold).
* Coupling time constant Rb (Cc + Cin): 70 ns at tt, 56 ns at ff_hot (res and cap low), above the
* 50 ns floor at every corner.
*
* Input stage (after the P-Schmitt of the reference paper, section 3.3, Fig. 12): M1 and M2 in
* series from vdd, M3 to the footer, and the feedback device M4 from the node x between M1 and M2
* to vss. With M4 off the stage is a plain inverter and switches at the upper threshold; with M4
* on it pulls x down, weakening the pull-up, and the stage switches at the lower threshold, set
* by the ratio of M1 to M4 (eq. 5 there, which gives this lower threshold; the plain inverter's
* trip is the upper one). M4's gate is taken after
* two inverters of the output stage (o2, in phase with the stage output), so it sits at a rail
* until the stage has switched: the copies, which hold M4's gate at a rail, then rest on the
* true thresholds (fed from the stage output itself, M4's gate sits between the rails at the
* switching point, and the window's centre moved 10 to 20 mV off the copies' mean).
* Devices: pfet_01v8_lvt for M1, M2, M4 (with regular pfets the trip point at ss_cold, 1.62 V with
* |Vtp| near 1 V, falls where both sides are below threshold); nfet_01v8_lvt for M3, whose
* regular-Vt version left the stage too slow at ss_cold for 20 mV inputs. M1 = M2 = 2/0.35,
* M3 = 1/0.4: about 20 fF at the input, a 0.3 to 0.5 ns response, and 7 mV sigma between the
* stage and the copies' mean (16 seeds at tt; pfet_01v8_lvt mismatch is 10.9 mV um). M4 = 0.42/0.4
* gives a half-window h of 40 mV at tt and ss_cold and 45 mV at ff_hot (longer channels gave a
* flatter window but a stage too slow for 0.6 ns pulses).
* Enable sequence: en low opens every footer (no current in the stage or the copies), turns copy
* B's feedback device off, and at once pulls enl low. enl rises 85 to 130 ns after en (Rd Cd, a
* NAND with en and an inverter; a switch empties Cd when en falls). While enl is low, Mpre holds
* the stage output high (rxout = 0) and a transmission gate ties sin to vm, so the coupling
* capacitor recharges while the amplifier's tail (off with en, about 8 ns to return) and the
* copies settle. Without it the amplifier's outputs rise to vdd while disabled, sin follows
* them, and after enable it returns from above the window with the coupling time constant and
* may leave rxout set.
* Junction areas: diffusion 0.29 um long, ad = as = 0.29 w, pd = ps = 2 (w + 0.29).
.subckt okadrop_schmitt aop aon en nbias rxout vdd vss
* Coupling capacitors, 12 x 12 um (297 fF at tt); the bottom plate (c1) faces the amplifier.
XCcp sin aop sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCcn sdn aon sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* Bias: Rb and Rbd 0.35 x 220 um res_high_po (221 kOhm at tt). The mean resistors, 0.35 x 100 um
* (100 kOhm), carry under 0.5 uA between the copies, so each copy stays within about 1 mV of its
* threshold and can be read as one. Rbd hangs the dummy node from copy A (40 mV above vm, the
* same gate load): from vm its Cc would add a slow load to a 50 kOhm node and stretch the bias
* settling after enable to over 500 ns.
XRb vm sin vss sky130_fd_pr__res_high_po w=0.35 l=220
XRbd ra sdn vss sky130_fd_pr__res_high_po w=0.35 l=220
XRma ra vm vss sky130_fd_pr__res_high_po w=0.35 l=100
XRmb rb vm vss sky130_fd_pr__res_high_po w=0.35 l=100
* Input stage.
XM1 x sin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 out sin x vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 out sin nf vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Footer: 2/0.15, a few mV below M3's source at the stage's current.
XM5 nf enl vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Feedback device, gate from o2.
XM4 vss o2 x vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Preset: minimum pfet, holds out high while en is low (the footer is open then).
XMpre out enl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Output stage: I1 out -> ob and I2 ob -> o2 (minimum, they drive M4 and I3); I3 o2 -> rxout,
* twice minimum to drive a kit inv_2 and its wire.
XI1p ob out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI1n ob out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI2p o2 ob vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI2n o2 ob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI3p rxout o2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XI3n rxout o2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* Hold switch: a transmission gate of lvt devices ties sin to vm while enl is low (regular-Vt
* gates at mid-rail stay nearly off at ss_cold); under 10 kOhm on 300 fF at every corner, and
* its opposite channel charges leave about 1 mV on sin when it opens. sdn carries an equal gate,
* held off, as load only (its level does not matter, and vm settles faster without its Cc).
XMhn sin enlb vm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhp sin enl vm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhdn sdn vss ra vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhdp sdn vdd ra vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Release delay: Rd 0.35 x 200 um res_high_po (200 kOhm) into Cd, cap_mim_m3_1 20 x 20 um
* (824 fF): 165 ns time constant, enl about 0.7 of it after en; Mdd empties Cd when en falls.
* The hold must outlast the copies' settling with the coupling capacitor on vm (vm's source
* resistance is about 55 kOhm, several times longer at ss_cold where the copies run on a few uA).
XRd en nd vss sky130_fd_pr__res_high_po w=0.35 l=200
XCd nd vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* Mdd, 4/0.15, empties Cd in about 3 ns (ss_cold), so a 5 ns low on en restarts the delay.
XMdd nd enb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* enlb = NAND(en, nd), enl = NOT(enlb): enl falls with en at once, rises when nd crosses the NAND's
* threshold (nd's slow edge only costs crowbar current once per enable).
XIdap enlb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIdbp enlb nd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIdan enlb en nds vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIdbn nds nd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XId2p enl enlb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XId2n enl enlb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Copy A: the input stage with input and output joined, feedback device held off (gate vdd).
XMa1 xa ra vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa2 ra ra xa vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa3 ra ra nfa vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa5 nfa en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa4 vss vdd xa vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMapre ra en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Copy B: the same with the feedback device held on (gate enb, low while enabled).
XMb1 xb rb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb2 rb rb xb vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb3 rb rb nfb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb5 nfb en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb4 vss enb xb vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbpre rb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Dummy load on sdn: the gates of M1, M2 and M3 with their channels tied to their rails (about
* 15 fF, inverted at the bias) and Cdl, cap_mim_m3_1 2.4 x 2.4 um (12 fF), for the input stage's
* Miller share: a 30 mV pulse then swings aon within 3% of aop at tt, 9% below it at ss_cold and
* 12% above it at ff_hot (the stage's Miller load follows its speed).
XMd1 vdd sdn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd2 vdd sdn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd3 vss sdn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCdl sdn vss sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
* enb: a minimum inverter.
XMip enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMin enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Estimated loads (schematic only, removed once drawn): each MIM's bottom plate over the devices
* below it, about 144 um2 at 0.035 fF/um2, 5 fF; sin and sdn 10 um of met1 to the gates, 1 fF;
* out, ob, o2 5 um each, 1 fF; vm, ra, rb 10 um, 1 fF.
Cwbpp aop vss 5f
Cwbpn aon vss 5f
Cwsin sin vss 1f
Cwsdn sdn vss 1f
Cwout out vss 1f
Cwob ob vss 1f
Cwo2 o2 vss 1f
Cwvm vm vss 1f
Cwra ra vss 1f
Cwrb rb vss 1f
.ends okadrop_schmitt
