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
