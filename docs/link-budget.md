# okadrop: link budget (level diagram from runs)

The plan's level diagram (architecture, after "Highly Energy-Efficient On-Chip
Pulsed-Current-Mode Transmission Line Interconnect", section 3.1) with each estimate replaced
by a run. Every figure here is from the **schematic** (transistors with estimated wire loads;
no layout is extracted yet). The runs:

- **S**: `signoff run signoff/okadrop.toml` (whole sign-off, 2026-12-22): tx_tau, link_prbs,
  link_edges, idle, rx_sens (20 fixed-seed mismatch samples a corner), schmitt_dc.
- **N**: `signoff sim signoff/okadrop.toml rx_sens --corner C --samples 0` (nominal devices).
- **L**: `signoff sim signoff/okadrop.toml line_loss --corner C`.
- **M**: `signoff sim signoff/okadrop.toml schmitt_dc --corner tt --samples 20`.

The line: 5 mm of met5, 10 um wide lines 5 um apart, per `tools/mkline.py`: 14.5 Ohm and
0.61 pF a line, Zdiff 96 Ohm, 37 ps (nominal; R scales with met_r, C with met_c).

| stage | tt | ss_cold | ff_hot | figure (run) | plan |
|---|---|---|---|---|---|
| Tx pulse current, line at the Tx balance point | 1.57 mA | 1.21 mA | 1.85 mA | tx_tau.ibal_ma (S) | 1.5 / 0.9 / 2.3 mA |
| Tx balance point / vdd | 0.657 | 0.629 | 0.659 | tx_tau.balance_frac (S) | >= 0.6 at ss_cold |
| Tx swing at the Tx output, nominal + pulse | 207 mV | 178 mV | 213 mV | tx_tau.pk_nom_pos_mv (S) | |
| pulse width at nominal itau (0.12 uA) | 0.80 ns | 0.94 ns | 0.71 ns | tx_tau.width_nom_ns (S) | 0.6 to 1.4 ns |
| line loss, DC | -2.26 dB | -2.48 dB | -1.86 dB | line_loss.loss_dc_db (L) | 2.2 / 2.6 / 1.9 dB |
| line loss, 0.6 ns pulse | -2.26 dB | -2.48 dB | -1.86 dB | line_loss.loss_06_db (L) | |
| line loss, 1.2 ns pulse | -2.26 dB | -2.48 dB | -1.86 dB | line_loss.loss_12_db (L) | |
| Rx input in the link (far end, nominal pulse) | 160 mV | 134 mV | 173 mV | tx_tau.far_mv (S) | 150 / 100 / 195 mV |
| margin of the link's Rx input over 30 mV | 14.5 dB | 13.0 dB | 15.2 dB | from the row above | >= 10 dB |
| Rx gain, differential, 0.6 ns pulse | 8.6 | 9.5 | 7.4 | rx_sens.gain_diff (N) | >= 12: **missed** |
| signal at the Schmitt input, 30 mV in (least pulse) | 112 mV | 136 mV | 92 mV | rx_sens.sig_min_30mv_mv (N) | >= 120 / 120 / 85 mV |
| Schmitt half-window h | 40.0 mV | 39.7 mV | 45.2 mV | schmitt_dc.h_mv (S) | 40 +- 8 mV |
| window centre minus replica bias | -2.0 mV | -2.3 mV | -2.0 mV | schmitt_dc.centre_minus_bias_mv (S) | within 10 mV (R1) |
| least overdrive past the threshold, 30 mV in | 76.6 mV | 100.5 mV | 50.4 mV | rx_sens.od_min_30mv_mv (N) | >= 20 mV (R2) |
| the same over 20 mismatch samples | 66.8 to 86.1 | 87.4 to 109.4 | 40.6 to 60.1 | (S) | >= 20 mV |
| least overdrive, 20 mV in (stretch) | 43.5 mV | 54.4 mV | 25.6 mV | rx_sens.od_min_20mv_mv (N) | |

How the overdrive is read: pulse by pulse, the Schmitt input's peak beyond the threshold that
pulse must cross, as this sample's own replica copies place it; it includes gain, coupling,
window, bias error, kick and droop, but not the input stage's own mismatch against its copies.

**Floor** (offset + droop + kick, plan <= 25 mV): about 42 mV, an estimate. Offset: 3 sigma of
the window centre against the bias over 20 fixed-seed samples at tt (run M, below); kick
-15 mV after a + pulse and +7 mV after a - pulse, droop about 1 mV (receiver scratch runs, not
repeated in CI). The plan's rule at ff_hot (signal >= h + floor + 20 mV, 107 mV) is therefore
not met on paper (92 mV), although all 60 mismatch samples decode 30 mV with at least 40 mV of
overdrive: the overdrive figure already holds the window, kick and droop, so the rule counts
them twice. Listed on signoff/pending until the gain reaches the plan.

Run M (20 samples at tt): centre minus bias -22.5 to +11.0 mV, sigma 8.56 mV (3 sigma 25.7 mV);
h 37.3 to 42.4 mV, sigma 1.4 mV. The row schmitt_centre holds the nominal figure at every corner.

## Common mode and tail under traffic (R5), link_prbs (S)

| figure | tt | ss_cold | ff_hot | budget |
|---|---|---|---|---|
| static vcm (divider, before the burst) | 1.080 V (0.600 vdd) | 0.969 V (0.598) | 1.190 V (0.601) | 0.6 vdd |
| burst-mean vcm | 1.194 V (0.663) | 1.041 V (0.643) | 1.309 V (0.661) | 0.55 to 0.7 vdd |
| vcm step over the first 20 bits | +93.5 mV | +55.1 mV | +97.1 mV | |
| lowest tail drain voltage in the burst | 421 mV | 279 mV | 568 mV | |
| tail Vds - Vdsat, least in the burst (tail_margin_mv) | 326 mV | 198 mV | 455 mV | >= 50 mV |
| Schmitt input minus bias in the gaps, most + / most - | +11.6 / -50.5 mV | +31.5 / -65.8 mV | +9.5 / -40.4 mV | within 25 mV (R3): **missed** |

tail_margin_mv reads the tail device's own Vdsat from the model during the burst (runs
`signoff sim signoff/okadrop.toml link_prbs --corner C`, after run S added this figure). The gap figure is the worst over every
instant of the burst at which the amplifier's differential output is within 10 mV of zero; it
is stricter than the plan's "at the end of each gap". Its negative excursion comes from the
common-mode step: the Schmitt takes aop alone, and aop follows vcm's rise under traffic by
about half. All 127 bits decode at every corner (errors = 0), but the margin against the 40 mV
half-window is thin at ss_cold; listed on signoff/pending.

## Timing and power (S)

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| latency, din to rxout, slowest edge (link_edges) | 0.609 ns | 0.914 ns | 0.527 ns | 2 ns |
| pre-buffer delay (tx_tau.lat_pre_ns) | 0.165 ns | 0.243 ns | 0.158 ns | budget 0.15 |
| receiver delay, pins to rxout, 30 mV, slowest of 20 samples (rx_sens) | 0.653 ns | 1.046 ns | 0.607 ns | budget 0.75 |
| wake-up from a cold start (link_edges.wake_ns) | 313 ns | 464 ns | 222 ns | 500 ns |
| power at 500 Mb/s PRBS, ibias and itau included (link_prbs) | 1.585 mW | 1.184 mW | 2.082 mW | 2 mW at tt |
| idle current, itau at the top of its range (0.3 uA) | | | 0.721 uA | 1 uA at ff_hot |
| energy per edge at nominal itau: pulse + logic (tx_tau) | 2.63 + 0.95 pJ | 2.01 + 0.72 pJ | 3.03 + 1.31 pJ | |

Power at tt, by the plan's split (an estimate from the figures above, not a separate run): the
Tx pulses and logic about 0.66 + 0.24 mW (tx_tau's energies per edge times the 252 M edges/s
of PRBS7 at 500 Mb/s; tx_tau's vcm sits below the balance point, so its pulse energy is a
little high), the tail 0.43 mW, the divider 0.14 mW, ibias and itau 0.04 mW, the Schmitt with
its copies 0.19 to 0.23 mW: about 1.7 mW against the 1.585 mW that link_prbs measures. The
plan's 1.4 mW target is missed on the pulses (0.45 planned); the 2 mW row holds.

## Crossings

The specification's crossings of its ranges, each as a corner of
`crossings/okadrop_crossings.toml` (signoff/okadrop.toml included whole, three corners added;
kept out of signoff/, so CI does not run it):

| corner | devices | vdd | temp | res, cap | line metal (met_r, met_c) | crossing |
|---|---|---|---|---|---|---|
| ss_cold | ss | 1.62 V | -20 C | high | 1.24, 1.19 | slow and cold (locked corner) |
| ff_hot | ff | 1.98 V | 85 C | low | 0.72, 0.885 | locked corner, for comparison |
| ff_hot_1v62 | ff | 1.62 V | 85 C | low | 0.72, 0.885 | fast and hot at low supply |
| ss_cold_rclow | ss | 1.62 V | -20 C | low | 0.72, 0.885 | passives against transistors |
| ff_hot_rchigh | ff | 1.98 V | 85 C | high | 1.24, 1.19 | passives against transistors |

The run: `make crossings` on 2026-12-22, commit be672ee (cells, benches and line as on
c3d82f3), 2 cores, 9 minutes; every figure below is from the **schematic** (transistors with
estimated wire loads), as signoff printed it in build/crossings/summary.txt. It is a first
look: the receiver's decision stage and the transmitter's sizes are being changed, and the
table is to be rerun with the same target once they land. rx_sens runs with nominal devices
(`--samples 0`), so its figures are printed and not judged; the other benches' rows are
judged at the named corner in place of their own (so power, a row at tt alone, is judged here
too and binds nothing). Row verdicts: every row met at every corner, except the entries in
**bold** (link_prbs void at ss_cold_rclow, every one of its rows unjudged there; power at
ff_hot), listed under the table.

| bench: figure | limit or plan | ss_cold | ff_hot | ff_hot_1v62 | ss_cold_rclow | ff_hot_rchigh |
|---|---|---|---|---|---|---|
| tx_tau: width_short_ns (pulse_width_short) | <= 0.6 ns | 0.488 | 0.364 | 0.399 | 0.480 | 0.383 |
| tx_tau: width_long_ns (pulse_width_long) | >= 1.2 ns | 2.358 | 1.628 | 1.638 | 2.250 | 1.633 |
| tx_tau: width_nom_ns | plan 0.6 to 1.4 ns | 0.936 | 0.709 | 0.741 | 0.911 | 0.727 |
| tx_tau: balance_frac | plan >= 0.6 | 0.629 | 0.659 | 0.646 | 0.617 | 0.660 |
| tx_tau: pk_nom_pos_mv (Tx output) | | 178.0 | 213.5 | 156.2 | 149.5 | 246.8 |
| tx_tau: far_mv (Rx input, nominal pulse) | | 133.9 | 172.8 | 126.7 | 116.2 | 189.3 |
| tx_tau: lat_pre_ns | plan 0.15 ns | 0.243 | 0.158 | 0.209 | 0.243 | 0.158 |
| tx_tau: skew_ps (d against db) | plan <= 20 ps | 17.2 | 9.3 | 16.9 | 17.1 | 9.2 |
| tx_tau: e_nom_pj (energy per edge) | | 2.73 | 4.34 | 2.71 | 2.96 | 3.91 |
| schmitt_dc: h_mv | plan 40 +- 8 mV | 39.7 | 45.2 | 38.5 | 39.6 | 45.3 |
| schmitt_dc: centre_minus_bias_mv (schmitt_centre) | within 10 mV | -2.29 | -1.99 | -2.13 | -2.37 | -2.01 |
| schmitt_dc: replica_settle_ns | | 239.3 | 95.1 | 99.9 | 173.2 | 139.5 |
| schmitt_dc: release_ns (end of the hold) | | 129.2 | 82.8 | 92.0 | 77.4 | 140.5 |
| rx_sens: pin_peak_mv | 30 +- 1 mV | 29.96 | 30.01 | 30.02 | 29.98 | 30.01 |
| rx_sens: gain_diff | plan >= 12 | 9.54 | 7.37 | 7.37 | 8.49 | 8.03 |
| rx_sens: sig_min_30mv_mv (Schmitt input) | | 135.8 | 91.6 | 95.1 | 113.6 | 99.9 |
| rx_sens: od_min_30mv_mv | plan >= 20 mV | 100.5 | 50.4 | 61.0 | 81.1 | 58.1 |
| rx_sens: errors_30mv, of 32 (nominal devices) | 0 | 0 | 0 | 0 | 0 | 0 |
| rx_sens: errors_30mv_delay_max_ns (pins to rxout) | plan 0.75 ns | 0.873 | 0.517 | 0.600 | 0.954 | 0.504 |
| rx_sens: od_min_20mv_mv (stretch) | | 54.4 | 25.6 | 32.6 | 43.0 | 32.6 |
| rx_sens: errors_20mv, of 32 (stretch) | 0 | 16 | 0 | 0 | 16 | 0 |
| link_edges: errors, of 120 (wake_errors) | 0 | 0 | 0 | 0 | 0 | 0 |
| link_edges: wake_ns (startup, wake_time) | <= 500 ns | 464.3 | 221.7 | 244.5 | 252.4 | 420.1 |
| link_edges: latency_ns (latency) | <= 2 ns | 0.914 | 0.527 | 0.666 | 0.929 | 0.566 |
| link_prbs: errors, of 127 (prbs_errors) | 0 | 0 | 0 | 0 | **void** | 0 |
| link_prbs: power_mw (power, binds at tt) | <= 2 mW at tt | 1.184 | **2.082** | 1.329 | **void** | 1.969 |
| link_prbs: vcm_burst_v / vdd | plan 0.55 to 0.7 | 0.643 | 0.661 | 0.654 | void | 0.664 |
| link_prbs: tail_margin_mv | plan >= 50 mV | 198.2 | 454.9 | 256.7 | void | 453.8 |
| link_prbs: gap_dev_pos_mv / gap_dev_neg_mv | plan within 25 mV | +31.5 / -65.8 | +9.5 / -40.4 | +6.8 / -32.2 | void | +6.5 / -42.7 |
| link_prbs: latency_max_ns | | 0.919 | 0.534 | 0.674 | void | 0.569 |
| link_prbs at 1 Gb/s: errors, of 127 (prbs_1g, stretch) | 0 | 0 | 0 | 0 | **void** | 0 |

vcm_burst_v / vdd is vcm_burst_v divided by the corner's supply. The ss_cold and ff_hot
columns agree with run S above.

Failures at the crossings:

- **link_prbs at ss_cold_rclow: void, at 500 Mb/s and at 1 Gb/s.** ngspice stopped with
  "Timestep too small; time = 1.6005e-07, timestep = 2.5e-23: trouble with node ven#branch",
  the start of the first din ramp; signoff gave no value for prbs_errors_tt, prbs_errors,
  power and prbs_1g. It is the line's coupled-inductor failure of the design notes, back at
  this corner despite the deck's `cshunt=1e-16 trtol=1`. Scratch copies of the same deck (not
  the bench, judged by nothing) show a numerical failure, not a circuit one: with
  `method=gear` added the link decodes all 127 bits at 500 Mb/s and at 1 Gb/s (0 errors,
  power 1.278 mW, latency_max 0.930 ns, burst vcm 1.028 V, tail margin 195.9 mV, gap
  +24.9 / -37.7 mV), and the same change at ss_cold moves power by 0.03 %, latency by 2 ps and
  the gap figures by under 1 mV; with trapezoidal steps, ss devices with low metal but high
  res and cap run, and so do low res and cap with high metal: only the combination stops.
  `cshunt=1e-15` alone does not cure it. Listed for the bench; its rows stay unjudged at this
  crossing until the deck runs there.
- **link_prbs: power at ff_hot, 2.082 mW.** The power row binds at tt (1.585 mW, run S); it is
  missed here only because the run judges every row at the named corner. Not a crossing
  failure; printed for reading. At ff_hot_rchigh it is 1.969 mW.

Thin margins seen (rows met, or plan targets already listed in signoff/pending):

- Wake-up at ff_hot_rchigh, 420 ns against 500 (222 ns at ff_hot): with the passives high the
  divider's poly and the vcm MIM settle later (vcm passes 0.55 vdd 207 ns after enable, 126 ns
  at ff_hot), and the Schmitt input is last to come within 10 mV of its bias (420 ns; still
  -12 mV 390 ns after enable); the hold itself releases 140 ns after enable (83 ns at ff_hot,
  schmitt_dc.release_ns). From a scratch copy of link_edges at the two corners that also
  records vcm, the Schmitt input and its bias.
- Tx balance point at ss_cold_rclow, 0.617 vdd (0.629 at ss_cold): with low poly the ballast
  carries less of each stack's drop, so the slow up pfets weigh more (a reading, not a run).
  The lowest Rx input of the link, 116 mV at the far end, is there too: the termination's
  poly is low, so more current (ipk 1.54 mA against 1.34) gives less voltage (149.5 mV at the
  Tx output against 178.0).
- Receiver at ss_cold_rclow: gain 8.49 (9.54 at ss_cold; low poly loads), the slowest
  pins-to-rxout delay, 0.954 ns at 30 mV (plan 0.75 ns, listed), and 16 of 32 errors at 20 mV
  (stretch, listed, as at ss_cold).
- Pre-buffer at ff_hot_1v62: 0.209 ns and 16.9 ps of skew (budget 0.15 ns, listed).

Not run here: idle, line_loss, the mismatch samples of rx_sens at the crossings, and anything
extracted (no layout yet).
