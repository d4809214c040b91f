# okadrop transmitter: datasheet figures

Every figure below comes from the drawn core, extracted (okadrop_core from
build/gds/okadrop_core.gds, capacitance only, as signoff/okadrop.toml lists it), unless a line
says otherwise, at the corners tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C) and ff_hot
(ff, 1.98 V, 85 C), with nominal devices (no mismatch samples). All runs on 2026-12-22, with
`signoff sim` on datasheet/okadrop_tx.toml (signoff/okadrop.toml plus the benches tx_energy
and cml_ref; no rows of its own, and signoff asked for none). The commits named below differ
only outside cells/, benches/, line/ and layout/, so every run simulated the same circuit; the
datasheet/ files were as in this change, comments apart.

## 1. Energy per transition and pulse width against itau (tx_energy)

Run T: `signoff sim datasheet/okadrop_tx.toml tx_energy --corner tt,ss_cold,ff_hot -j 1`,
commit aba5102, started 16:38 UTC, 21 min 14 s (about 7 min a corner). An earlier run of the
same deck (`-j 2`, commit 95e0c3b, 13 min 55 s) printed the same figures.

Bench: datasheet/tx_energy.sp. okadrop_core with okadrop_line from txp/txn into its own
rxp/rxn, the pin wire loads, din from a sky130_fd_sc_hd__buf_2, the receiver off (rx_en low from
a sky130_fd_sc_hd__buf_2), okadrop_tau_bias at each itau; 48 settling edges, then one rising and
one falling edge 10 ns apart. Width: FWHM of v(txp) - v(txn) at the Tx output, as tx_tau
defines it. Energy: from the core's vdd pin over a 10 ns window at each edge, the mean of the
rising and the falling edge (tau bias and standard cells not included). The deck's known-answer
check (1.0 and 1.8 ns widths, 1 and 0.5 pC) read back exactly at every corner.

| corner | itau (uA) | + FWHM (ns) | - FWHM (ns) | tau, mean (ns) | energy per transition (pJ) | rise / fall (pJ) |
|---|---|---|---|---|---|---|
| tt | 0.04 | 2.864 | 3.244 | 3.054 | 7.58 | 7.20 / 7.97 |
| tt | 0.05 | 2.278 | 2.556 | 2.417 | 6.24 | 5.96 / 6.53 |
| tt | 0.06 | 1.893 | 2.107 | 2.000 | 5.34 | 5.12 / 5.57 |
| tt | 0.08 | 1.426 | 1.566 | 1.496 | 4.26 | 4.11 / 4.41 |
| tt | 0.12 | 0.990 | 1.060 | 1.025 | 3.24 | 3.16 / 3.33 |
| tt | 0.17 | 0.733 | 0.771 | 0.752 | 2.69 | 2.64 / 2.75 |
| tt | 0.30 | 0.492 | 0.506 | 0.499 | 2.19 | 2.16 / 2.23 |
| tt | 0.35 | 0.452 | 0.463 | 0.458 | 2.11 | 2.08 / 2.15 |
| ss_cold | 0.04 | 4.013 | 4.508 | 4.261 | 7.16 | 6.80 / 7.52 |
| ss_cold | 0.05 | 3.143 | 3.501 | 3.322 | 5.79 | 5.54 / 6.04 |
| ss_cold | 0.06 | 2.574 | 2.845 | 2.710 | 4.86 | 4.67 / 5.04 |
| ss_cold | 0.08 | 1.894 | 2.074 | 1.984 | 3.74 | 3.62 / 3.86 |
| ss_cold | 0.12 | 1.258 | 1.335 | 1.296 | 2.73 | 2.67 / 2.79 |
| ss_cold | 0.17 | 0.904 | 0.941 | 0.923 | 2.21 | 2.18 / 2.25 |
| ss_cold | 0.30 | 0.607 | 0.622 | 0.614 | 1.79 | 1.77 / 1.81 |
| ss_cold | 0.35 | 0.563 | 0.575 | 0.569 | 1.72 | 1.71 / 1.74 |
| ff_hot | 0.04 | 2.312 | 2.622 | 2.467 | 8.19 | 7.81 / 8.58 |
| ff_hot | 0.05 | 1.860 | 2.089 | 1.974 | 6.84 | 6.54 / 7.13 |
| ff_hot | 0.06 | 1.558 | 1.739 | 1.649 | 5.94 | 5.70 / 6.18 |
| ff_hot | 0.08 | 1.183 | 1.306 | 1.244 | 4.84 | 4.67 / 5.01 |
| ff_hot | 0.12 | 0.820 | 0.888 | 0.854 | 3.79 | 3.68 / 3.89 |
| ff_hot | 0.17 | 0.618 | 0.658 | 0.638 | 3.21 | 3.13 / 3.28 |
| ff_hot | 0.30 | 0.423 | 0.439 | 0.431 | 2.66 | 2.61 / 2.71 |
| ff_hot | 0.35 | 0.388 | 0.402 | 0.395 | 2.57 | 2.52 / 2.61 |

Beside these, run T prints at every point:
- Pulse peak at the Tx output: 142.9 to 144.9 mV at tt, 128.5 to 129.6 mV at ss_cold, 142.8 to
  148.7 mV at ff_hot.
- The line's common mode: it sits at the transmitter's balance point, 1.24 to 1.25 V at tt,
  1.07 to 1.10 V at ss_cold and 1.35 to 1.45 V at ff_hot. Over the two measured edges it moves
  by about 1 mV at most (1.01 mV at ss_cold, 0.05 uA), except at 0.04 uA: 4.7 mV at tt,
  11.0 mV at ss_cold and 2.1 mV at ff_hot. There the pulses (up to 4.5 ns) nearly fill the 5 ns
  spacing of the settling edges.
- The receiver's current while off: the core's vdd current with data static and rx_en low
  (i_static_ua, transmitter and receiver together) is 0.93 nA at tt, 0.21 nA at ss_cold and
  0.141 uA at ff_hot. So the receiver draws under 0.5 uA while off.

The energy grows almost linearly with tau, at about 2.1 pJ per ns at tt, 1.5 at ss_cold and 2.7
at ff_hot. At the nominal itau (0.12 uA) it is 3.24 pJ at tt. The schematic block bench tx_tau
gives 2.74 pJ there, with the divider holding the line at 0.6 vdd and a 0.79 ns pulse. The
drawn core's pulses are wider: 1.03 ns at tt.

Plot: docs/tx_energy_tau.png, drawn from run T by
`python3 tools/plot_tx.py --run "signoff sim datasheet/okadrop_tx.toml tx_energy --corner tt,ss_cold,ff_hot -j 1, commit aba5102, 2026-12-22"`.
It reads each corner's run.log under build/signoff/okadrop_tx.sim.tx_energy/spec/tx_energy/;
signoff's values.csv holds rows only, and this bench has none. `python3 tools/plot_tx.py
--self-test` checks its parsing and interpolation against known answers.

## 2. The pulsed transmitter against a constant-current reference (cml_ref)

Run C: `signoff sim datasheet/okadrop_tx.toml cml_ref --corner tt,ss_cold,ff_hot -j 1`,
commit d001fc7, started 16:22 UTC, 6 min 13 s.

Bench: datasheet/cml_ref.sp. Both circuits are in one deck and take the same 127-bit PRBS7 at
500 Mb/s, each through its own standard-cell drivers.
- (a) okadrop_core at itau 0.12 uA with the receiver off, into the core's own termination
  (extracted).
- (b) okadrop_cml_ref (datasheet/lib/okadrop_cml_ref.spice), a bench-side reference that is not
  part of the IP. It is an nfet pair that steers a tail from a 1:10 kit nfet mirror, with kit
  poly back-termination loads of 48 Ohm a side. It drives its own okadrop_line into
  okadrop_term (en high). These parts are schematics (transistors; okadrop_term with its
  estimated wire loads).

The reference current is 0.545 mA. The tail carries about 5.1 mA: the mean supply current at
tt, 5.71 mA, less the reference and about 0.1 mA into the divider. It was set so that the reference's
far-end level equals the pulsed far-end peak at tt, and it is held at the other corners.

Energy per bit is over the 127 bits: vdd times the mean supply current times the UI. It
includes itau for the pulsed transmitter and the tail's reference for the CML driver.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| pulsed: energy per bit (pJ) | 1.628 | 1.368 | 1.900 |
| CML reference: energy per bit (pJ) | 20.57 | 16.99 | 23.71 |
| energy_ratio, CML / pulsed | 12.6 | 12.4 | 12.5 |
| pulsed: power at 500 Mb/s (mW) | 0.814 | 0.684 | 0.950 |
| CML reference: power at 500 Mb/s (mW) | 10.29 | 8.50 | 11.86 |
| pulsed: far-end pulse peak, mean / least of 64 (mV) | 110.9 / 110.9 | 96.6 / 96.6 | 117.8 / 117.6 |
| CML reference: far-end level, mean / least of 127 bits (mV) | 110.8 / 110.8 | 116.4 / 116.4 | 108.4 / 108.4 |
| swing_ratio, CML / pulsed | 0.999 | 1.205 | 0.920 |

The CML driver holds its tail current at every bit, while the pulsed transmitter draws current
only for tau after each of the 64 edges. At the same far-end signal at tt, the constant-current
driver takes 12.6 times the energy per bit. The pulsed figure agrees with run T: 3.24 pJ per
edge x 64 / 127 = 1.63 pJ a bit at tt.

At ss_cold and ff_hot the two far-end signals differ (swing_ratio), so the ratio there is not
at equal swing. A reference scaled to equal swing would give about 10.3 at ss_cold and 13.6 at
ff_hot. That is an estimate: the ratio times the pulsed / CML swing, not a run.

Of the reference's current, about 0.1 mA flows from its near-end loads into the termination's
divider. The CML holds the line near vdd and the divider holds 0.6 vdd. This counts in the
reference's energy.

## 3. The usable tau programming range at 500 Mb/s

The slow end of the range follows from two conditions: a pulse may not outlast the 2 ns bit,
and the link must decode.

`tools/plot_tx.py` on run T gives, at each corner, the itau at which the wider pulse (the -
pulse) is 2 ns, linear in 1/itau between the sweep points on either side. That is 0.0631 uA at
tt, 0.0828 uA at ss_cold and 0.0522 uA at ff_hot. The slow end was taken on a 0.005 uA step
above each. Its widths were then read at that itau with the same deck, for example
`signoff sim datasheet/okadrop_tx.toml tx_energy --corner tt --at itau_only=0.065u --out build/signoff/okadrop_tx.sim.tx_slow_tt`
(one point a run, 53 to 59 s; commit d001fc7, 16:29 to 16:31 UTC; the deck's comments changed
after these runs, nothing else).

The link at both ends is benches/link_prbs.sp on the extracted core, through the `--at`
parameter itau_link. signoff writes `.param itau_link=VALUE` after the deck's own
`.param itau_link={itau_nom}`, and the later line governs: the power moves with it.
- Fast end: `signoff sim datasheet/okadrop_tx.toml link_prbs --corner tt,ss_cold,ff_hot --at itau_link=0.3u --samples 0 -j 3 --out build/signoff/okadrop_tx.sim.link_prbs_fast`.
  The run includes the 1 Gb/s configuration (ui 1n) that signoff adds for the row prbs_1g.
- Slow end: `signoff sim datasheet/okadrop_tx.toml link_prbs --corner C --at itau_link=I --samples 0 --out build/signoff/okadrop_tx.sim.link_prbs_slow_C`,
  with tt at 0.065u, ss_cold at 0.085u and ff_hot at 0.055u.

Both on 2026-12-23, on the circuits and layout of commit 0cac560 (the receiver's
amplifier resized and its decision's feedback sink at 4.7/0.5; the transmitter as in run T).

`--samples 0`: nominal devices, so hold_margin_mv here is the nominal run's, not the row's
10-seed minimum.

| corner | usable itau (uA) | widths + / - at the slow end (ns) | widths + / - at 0.3 uA (ns) | link_prbs errors, slow / fast | hold_margin_mv, slow / fast | latency_max_ns, slow / fast | power_mw, slow / fast |
|---|---|---|---|---|---|---|---|
| tt | 0.065 to 0.3 | 1.748 / 1.938 | 0.492 / 0.506 | 0 / 0 of 127 | 65.5 / 78.5 | 1.536 / 1.086 | 2.159 / 1.496 |
| ss_cold | 0.085 to 0.3 | 1.780 / 1.944 | 0.607 / 0.622 | 0 / 0 of 127 | 61.2 / 74.3 | 1.957 / 1.542 | 1.558 / 1.125 |
| ff_hot | 0.055 to 0.3 | 1.697 / 1.900 | 0.423 / 0.439 | 0 / 0 of 127 | 52.0 / 69.5 | 1.279 / 0.866 | 2.837 / 1.974 |

Every corner holds 0.085 to 0.3 uA. The widths at 0.3 uA are from run T. Energy per transition
at the slow end: 5.01 pJ at tt, 3.55 pJ at ss_cold and 6.35 pJ at ff_hot (the single-point runs).

What these runs show beyond the range:
- The stated slow end, 0.05 uA, gives a - pulse longer than the bit at every corner on the drawn
  core: 2.56 ns at tt, 3.50 ns at ss_cold and 2.09 ns at ff_hot (run T). At 500 Mb/s the range
  ends at 0.065, 0.085 and 0.055 uA.
- At the fast end (0.3 uA) the wider pulse is 0.622 ns at ss_cold on the drawn core (receiver
  off, run T), above the 0.6 ns that the fast-end row holds. The row is judged on the schematic
  block bench tx_tau, which gives 0.470 ns. At 0.35 uA the drawn core gives 0.575 ns there.
- At the slow end of the range the link's power at 500 Mb/s PRBS exceeds 2 mW at tt (2.16 mW)
  and ff_hot (2.84 mW). Latency at ss_cold is 1.96 ns there, near 2 ns: successive pulses
  nearly touch. The power and latency rows are held at the nominal itau, 0.12 uA.
- The 1 Gb/s configuration that signoff adds to link_prbs (row prbs_1g, a stretch row) decodes
  without error at 0.3 uA at every corner. At the slow ends it misses 26, 19 and 19 bits at tt,
  ss_cold and ff_hot, as pulses of 1.9 ns must at a 1 ns bit.

Not run here: mismatch samples at the range's ends, the crossings
(crossings/okadrop_crossings.toml), and itau between the sweep points other than the three slow
ends.
