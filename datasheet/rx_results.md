# Receiver and link datasheet plots: figures and runs

Two benches of `datasheet/okadrop_rx.toml` (signoff/okadrop.toml with two benches added, outside
CI) and the plots that `tools/plot_rx.py` draws from their records. Runs of 2026-12-23 on the
circuits and layout of commit 0cac560 (the receiver's amplifier resized and the
decision's feedback sink at 4.7/0.5). ngspice 45, one thread a run.

## The decision's transfer curve (dec_curve): schematic

    signoff sim datasheet/okadrop_rx.toml dec_curve --corner tt,ss_cold,ff_hot -j 2

okadrop_schmitt's leaf schematic (with the drawn wire loads), its coupled nodes cp and cn
forced through 1 kOhm by a differential triangle of -150 to +150 mV over 1 us and back, about the
reference copy's level r; the set-up of benches/schmitt_dc.sp's window run. d_up and d_down are
cp - cn where the inverter output crosses mid-supply (rxout rising in the up sweep, falling in
the down sweep); h is half their difference; the centre is their mean. 3.2 s for the three
corners, two at a time.

| corner | r (V) | d_up (mV) | d_down (mV) | window d_up - d_down (mV) | h (mV) | centre (mV) |
|---|---|---|---|---|---|---|
| tt (1.8 V, 27 C) | 0.861 | +35.2 | -37.2 | 72.4 | 36.2 | -1.0 |
| ss_cold (ss, 1.62 V, -20 C) | 0.754 | +37.5 | -31.3 | 68.8 | 34.4 | +3.1 |
| ff_hot (ff, 1.98 V, 85 C) | 0.974 | +34.6 | -43.3 | 77.9 | 39.0 | -4.3 |

h equals schmitt_dc's h_mv at each corner (36.206 / 34.423 / 38.962 mV, run F), as it should
(the same circuit and drive). Nominal devices; schmitt_dc with 20 seeds at tt gives the
centre's sigma (4.6 mV) and h's (1.8 mV).

In the up sweep rxout leaves 0 V before the switching point where the supply is high and the
devices fast (read from the runs' records): 5 mV below d_up, rxout is 0.109 V at ff_hot (5.5%
of vdd), 0.004 V at tt and 0.000 V at ss_cold; it then switches. In the
down sweep rxout stays at vdd up to the switch at every corner.

Plot: docs/decision_transfer.png, rxout against cp - cn, one panel a corner, the up sweep red and
solid with a rightward arrow, the down sweep blue and dashed with a leftward arrow, the
switching points dotted and the window between them shaded.

## The link's waveforms (link_wave): extracted core, tt

    signoff sim datasheet/okadrop_rx.toml link_wave --corner tt

okadrop_core as drawn (build/gds/okadrop_core.gds), extracted by Magic (capacitance), with the
kit's standard cells extracted, through okadrop_line; the harness and warm start of
benches/link_prbs.sp (DC point with rx_en high, rx_en low for 5 ns, data 520 ns after rx_en
rises). The first 29 bits of PRBS7 at 500 Mb/s (from seed all ones), recorded from 0 to 3 ns
after bit 28 ends; its post script, `tools/linkmeas.py edges`, checks rxout against din on every
bit and gives the slowest edge.

| figure | tt |
|---|---|
| far end rxp - rxn, largest excursion above / below zero | +116.7 / -115.8 mV |
| amplifier output aop - aon, the same | +711 / -673 mV |
| decision's coupled input cp - cn, the same | +626 / -601 mV |
| bit errors (linkmeas edges) | 0 in 29 bits, 10 edges |
| latency din to rxout, slowest rising edge | 1.228 ns |
| latency din to rxout, slowest falling edge | 1.009 ns |

The record holds a lone 1 at bit 13, a pair at bits 19 and 20, and lone 1s at bits 25 and 27.
These 29 bits are a short record for a plot; link_prbs checks the full 127 bits.

Plot: docs/link_waveforms.png, five panels on one time axis in ns from din's first mid-supply
crossing (530.30 ns in the run): din, far end (mV), amplifier (mV), decision input (mV), rxout,
with din's edges dotted.

## Plotting

    python3 tools/plot_rx.py            # both PNGs, from build/signoff/okadrop_rx.sim.*/
    python3 tools/plot_rx.py --selftest # the readers on synthetic records with known answers

The script reads each record with tools/linkmeas.py's Wave, checks that each corner's folder ran
that locked corner (run.sp's first line against signoff/okadrop.limits.toml), reads d_up_mv,
d_down_mv and h_mv from the run's log (and link_wave's figures from its log and its post
script's), holds each switching point against the record within 0.5 mV, and fails with a
message on any missing folder, record, column or figure. Both PNGs are
640 x 480 px, 70 and 76 kB. The captions name the command, the checkout's commit when plotting
(marked "with uncommitted changes" while the sources differ from it) and the records' date; plot
again after the commit for a caption with a clean commit.
