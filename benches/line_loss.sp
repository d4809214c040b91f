okadrop line_loss: loss of the 5 mm line model for the link's pulses and at DC
* Holds okadrop_line (bench side) between a differential trapezoid source and a 100 Ohm
* termination of the kit's generic poly (2 x 50 Ohm, centre tap on 1 V). The source stands
* for the transmitter: an EMF behind 500 Ohm a side (the Tx path's resistance less Rt and
* the line, from tx_tau's 1.57 mA at tt), edges of 100 ps. Pulses of 0.6 ns and 1.2 ns FWHM, and a 50 ns one for DC.
* (The line's 37 ps of delay and its LC ringing are short against these pulses, and the 1 kOhm
* source damps them, so the three figures agree to 0.01 dB.)
* loss_06_db, loss_12_db, loss_dc_db: the line's own loss, 20 log10 of the far-end peak over
* the near-end peak (Rt / (Rt + 2 R_line) at DC). No row holds these: they feed
* docs/link-budget.md.
* Simulated span: 3 x 60 ns.
.param met_r=1 met_c=1
.option cshunt=1e-16 trtol=1
.param w=0.6n
.include $ROOT/line/okadrop_line.spice
Vcm cm 0 1
Vs sp sn PWL(0 0 1n 0 {1n+0.1n} 1 {1n+w} 1 {1n+w+0.1n} 0)
Rsp sp ap 500
Rsn sn an 500
Xl ap an rp rn okadrop_line
XRtp rp cm sky130_fd_pr__res_generic_po w=4 l=4
XRtn cm rn sky130_fd_pr__res_generic_po w=4 l=4
.control
foreach wd 0.6n 1.2n 50n
  alterparam w = $wd
  reset
  tran 2p 60n
  let vl = v(rp) - v(rn)
  let vn = v(ap) - v(an)
  let db = 20*log10(vecmax(vl) / vecmax(vn))
  set dbv = $&db
  if $wd = 0.6n
    echo "loss_06_db = $dbv"
  end
  if $wd = 1.2n
    echo "loss_12_db = $dbv"
  end
  if $wd = 50n
    echo "loss_dc_db = $dbv"
  end
end
quit
.endc
.end
