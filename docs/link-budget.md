# okadrop: link budget (level diagram from runs)

The plan's level diagram (architecture, after "Highly Energy-Efficient On-Chip
Pulsed-Current-Mode Transmission Line Interconnect", section 3.1) with each estimate replaced
by a run. The figures in the sections marked S, N, L and M are from the **schematic**
(transistors with estimated wire loads), at commit 845c8df or its parent 2093518 (the same
cells, benches and line, with the decision inverter's nfet at 1/0.6). The crossings (X, X2)
are at commit 0cac560, the link benches on the drawn core. The section "The drawn
core, extracted (E)" has the link's figures on the extracted layout, after that nfet went to
1.5/0.6. The section "The drawn receiver (F)" has the receiver's figures after its amplifier
was resized and its decision's feedback sink narrowed, on the drawn core where a bench reaches
it; they supersede the receiver's rows of the first table. `.ci/run` on a clean clone at commit 67ed27b (hold margin and wake-up then
read by tools/linkmeas.py) gave every row's figure again, the hold margins within 0.001 mV. The
runs:

- **S**: `signoff run signoff/okadrop.toml` (whole sign-off, 2026-12-22): tx_tau, schmitt_dc,
  amp_dc, rx_sens (20 fixed-seed mismatch samples a corner), rx_supply, idle, link_prbs (with 10
  seeds a corner for the hold-margin rows), link_edges.
- **N**: `signoff sim signoff/okadrop.toml rx_sens --corner C --samples 0` (nominal devices).
- **L**: `signoff sim signoff/okadrop.toml line_loss --corner C`.
- **M**: `signoff sim signoff/okadrop.toml schmitt_dc --corner C --samples 20`.
- **X**, **X2**: `make crossings` and `make crossings-drawn` (commit 0cac560), the section at the end.

The line: 5 mm of met5, 10 um wide lines 5 um apart, per `tools/mkline.py`: 14.5 Ohm and
0.61 pF a line, Zdiff 96 Ohm, 37 ps (nominal; R scales with met_r, C with met_c).

| stage | tt | ss_cold | ff_hot | figure (run) | plan |
|---|---|---|---|---|---|
| Tx pulse current, line at the Tx balance point | 1.16 mA | 0.90 mA | 1.35 mA | tx_tau.ibal_ma (S) | 1.5 / 0.9 / 2.3 mA |
| Tx balance point / vdd | 0.654 | 0.626 | 0.676 | tx_tau.balance_frac (S) | >= 0.6 at ss_cold |
| Tx swing at the Tx output, nominal + pulse | 152 mV | 132 mV | 160 mV | tx_tau.pk_nom_pos_mv (S) | |
| pulse width at nominal itau (0.12 uA) | 0.79 ns | 0.92 ns | 0.70 ns | tx_tau.width_nom_ns (S) | 0.6 to 1.4 ns |
| line loss, DC and 0.6 ns and 1.2 ns pulses | -2.26 dB | -2.48 dB | -1.86 dB | line_loss.loss_dc_db, loss_06_db, loss_12_db (L) | 2.2 / 2.6 / 1.9 dB |
| Rx input in the link (far end, nominal pulse) | 117 mV | 99 mV | 128 mV | tx_tau.far_mv (S) | 150 / 100 / 195 mV |
| margin of the link's Rx input over 30 mV | 11.8 dB | 10.4 dB | 12.6 dB | from the row above | >= 10 dB |
| Rx gain, differential, 0.6 ns pulse | 8.4 | 8.8 | 7.5 | rx_sens.gain_diff (N) | >= 12: **missed** |
| Rx gain at DC; its -3 dB frequency | 11.7; 323 MHz | 13.1; 274 MHz | 9.7; 396 MHz | amp_dc.gain_dc_055, f3db_055_mhz (S) | |
| decision half-window, at its differential input | 45.8 mV | 43.8 mV | 48.5 mV | schmitt_dc.h_mv (S) | 40 +- 8 mV: **over by 0.5 mV at ff_hot** |
| window centre against the bias (cp = cn) | 0.8 mV | 4.1 mV | -1.9 mV | schmitt_dc.centre_minus_bias_mv (S) | within 10 mV (R1) |
| the same over 20 seeds: sigma, range | 4.9; -4.6 to 13.3 | 4.8; -0.1 to 16.5 | 5.2; -8.5 to 10.7 | (M) | |
| decision input's rest against its threshold, state 0 | -134 mV | -184 mV | -108 mV | schmitt_dc.sin0_minus_r_mv (S) | |
| least overdrive past the threshold, 30 mV in | 209 mV | 190 mV | 190 mV | rx_sens.od_min_30mv_mv (N) | >= 20 mV (R2) |
| the same over 20 mismatch samples | 173 to 234 | 127 to 238 | 163 to 197 | (S) | >= 20 mV |
| least overdrive, 20 mV in (stretch) | 151 mV | 100 mV | 142 mV | rx_sens.od_min_20mv_mv (N) | |
| the same over 20 mismatch samples | 105 to 173 | 68 to 155 | 113 to 144 | (S) | |

How the overdrive is read: pulse by pulse, the decision input's peak beyond its threshold, as
this sample's reference copy places it; it holds the amplifier's gain, the coupling, the
differential stage with its hysteresis and offset, kick and droop, but not the decision
inverter's own mismatch against its reference copy.

**Floor** (offset + droop + kick at the decision's input, plan <= 25 mV): offset 3 sigma 14.8 /
14.4 / 15.5 mV (M) plus the nominal centre 0.8 / 4.1 / -1.9 mV (S), the undershoot and droop
before a data edge 7.9 / 7.8 / 7.8 mV (link_prbs.gap_in_mv, S), the release kick under 1 mV
(link_prbs.release_cpcn_mv, S): 23.5 / 26.3 / 25.2 mV at tt / ss_cold / ff_hot, over the plan's
25 mV by up to 1.3 mV (pending). The plan's sensitivity rule at ff_hot (signal at the decision
at least h + floor + 20 mV) holds by far: the least overdrive at 30 mV over 60 samples is 127 mV.

## Common mode, tail and hold under traffic (R5, D1), link_prbs (S)

| figure | tt | ss_cold | ff_hot | budget |
|---|---|---|---|---|
| static vcm (divider, before the burst) | 1.080 V (0.600 vdd) | 0.969 V (0.598) | 1.190 V (0.601) | 0.6 vdd |
| burst-mean vcm | 1.182 V (0.656) | 1.029 V (0.635) | 1.328 V (0.671) | 0.55 to 0.7 vdd |
| vcm step over the first 20 bits | +74.7 mV | +40.3 mV | +105.5 mV | |
| lowest tail drain voltage in the burst | 421 mV | 279 mV | 568 mV | |
| tail Vds - Vdsat at vcm 0.55 to 0.7 vdd (amp_dc.tail_margin_mv, row tail_margin) | 249 mV | 133 mV | 368 mV | >= 50 mV |
| hold margin before a data edge, state 0 / state 1 | 112.9 / 98.7 mV | 149.0 / 99.5 mV | 96.1 / 103.8 mV | |
| hold margin, least over 10 seeds (row hold_margin) | 68.7 mV | 60.8 mV | 76.3 mV | >= 30 mV |
| undershoot at the decision's input before a data edge (gap_in_mv) | -7.9 mV | -7.8 mV | -7.8 mV | |
| the hold's release: largest cp - cn; back within 5 mV after | 0.97 mV; 0.60 ns | 0.48 mV; 0.51 ns | 0.61 mV; 0.65 ns | |
| a 5% supply step in 1 ns while held: least hold margin (rx_supply) | 102 mV | 108 mV | 98 mV | row supply_hold: no state lost |

The hold margin is read at each din edge, before the pulse it launches reaches the decision,
as the decision input's distance to this sample's threshold (its reference copy), signed so
that positive holds; all 127 bits decode at every corner and in every seed.

## Timing and power (S)

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| latency, din to rxout, slowest edge (link_edges) | 1.088 ns | 1.536 ns | 0.866 ns | 2 ns (budget 1.4) |
| the same, rising / falling edges | 1.088 / 0.823 ns | 1.536 / 1.111 ns | 0.866 / 0.685 ns | |
| pre-buffer delay (tx_tau.lat_pre_ns) | 0.156 ns | 0.223 ns | 0.127 ns | budget 0.15 |
| pre-buffer skew d against db (tx_tau.skew_ps) | 3.5 ps | 5.4 ps | 1.9 ps | budget 20 ps |
| receiver delay, pins to rxout, 30 mV, slowest of 20 samples (rx_sens) | 0.90 ns | 1.13 ns | 0.79 ns | budget 0.75 |
| wake-up from a cold start (link_edges.wake_ns, row startup) | 158 ns | 199 ns | 125 ns | 500 ns |
| power at 500 Mb/s PRBS, ibias and itau included (link_prbs) | 1.411 mW | 1.073 mW | 1.832 mW | 2 mW at tt (target 1.4) |
| idle current, itau at the top of its range (0.3 uA) | | | 0.430 uA | 1 uA at ff_hot |
| energy per edge at nominal itau: pulse + logic (tx_tau) | 1.91 + 0.83 pJ | 1.45 + 0.63 pJ | 2.31 + 1.11 pJ | |
| decision block at rest, state 0 (schmitt_dc.i_rest0_ua) | 128 uA | 76 uA | 201 uA | |

Power at tt, by the plan's split (an estimate from the figures above, not a separate run): the
Tx pulses and logic about 0.48 + 0.21 mW (tx_tau's energies per edge times the 252 M edges/s of
PRBS7 at 500 Mb/s), the amplifier's tail 0.37 mW, the divider 0.14 mW, the decision 0.23 mW,
ibias and itau 0.04 mW: about 1.47 mW against the 1.411 mW that link_prbs measures. The plan's
1.4 mW target is missed by 0.01 mW (pending); the 2 mW row holds.

The rising decision is the slow edge (probes P of link_prbs at ss_cold: from the decision's
input crossing 0.1 V to its threshold about 0.34 ns on a rising edge against 0.10 ns on a
falling one, the inverter about 0.3 ns, the output stage 0.2 ns): in state 0 only the pair's
side current less the feedback current reaches the decision input at once, the rest through
the mirror (docs/design-notes.md).

## The drawn core, extracted (E)

- **E**: `signoff run signoff/okadrop.toml` at commit 24657f2 (2026-12-22, 9.6 min on 8 cores).
  The link benches (link_prbs, link_edges, idle) ran on okadrop_core as drawn by
  layout/okadrop_core.py and extracted by Magic (capacitance only), with the kit's standard
  cells extracted from the kit's layout. The block benches stay schematic.
- **ES**: `signoff sim signoff/okadrop.toml link_prbs link_edges idle --schematic --samples 0`
  at the same cells: the schematic beside it.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| latency, slowest edge (link_edges), extracted | 1.404 ns | 1.938 ns | 1.106 ns | 2 ns |
| the same, schematic (ES) | 0.946 ns | 1.352 ns | 0.761 ns | |
| power at 500 Mb/s PRBS, extracted / schematic | 1.633 / 1.416 mW | | | 2 mW at tt |
| idle current, extracted / schematic | | | 0.431 / 0.430 uA | 1 uA |
| start-up (link_edges.wake_ns), extracted | 185 ns | 232 ns | 147 ns | 500 ns |
| the same, schematic (ES) | 158 ns | 198 ns | 125 ns | |
| hold margin, least over 10 seeds, extracted | 56.4 mV | 45.9 mV | 48.1 mV | 30 mV |
| hold margin, nominal, extracted | 92.8 mV | 90.4 mV | 82.4 mV | |
| gap_in_mv (undershoot at the decision's input), extracted | -8.4 mV | -8.9 mV | -7.9 mV | |

Every link row holds on the extracted core: prbs_errors, wake_errors and prbs_errors_mismatch (20 samples) are 0, and prbs_1g (stretch) is 0.

The drawn wiring costs the link about 0.35 to 0.59 ns of latency (ff_hot 0.345, tt 0.458, ss_cold 0.586 ns: E less ES) and about 0.22 mW at tt. The extracted wiring on the transmitter's data nets is 29 to 33 fF each, against estimates of 3 to 5 fF. aop and aon carried 35 to 40 fF in this drawing, against 10 (31 to 32 fF now, section F). docs/design-notes.md says which nets cost what, and the three attempts that brought the ss_cold latency from 2.192 ns down to 1.938 ns.

The crossings (X) were not rerun on the extracted core.

## The drawn receiver (F)

- **F**: `signoff sim` on the circuits, layout and model of commit 0cac560 (2026-12-23):
  rx_sens (a floating pulse source at the drawn core's pins, the transmitter idle; 20 samples a
  corner and nominal), link_prbs, link_edges, idle, amp_dc, schmitt_dc, rx_supply and the model
  in signoff/okadrop.toml, link_eye in signoff/okadrop_core.toml.
- **B**: the same rx_sens and link_eye on the circuits and layout of commit 5df6282, before the
  amplifier's loads went from 16 to 11.25 um, its tail from 24 to 32 units and the decision's
  feedback sink from 5.7 to 4.7 um.

| figure | tt | ss_cold | ff_hot | run | limit or plan |
|---|---|---|---|---|---|
| Rx gain, differential, 0.6 ns pulse, drawn core | 8.77 | 9.07 | 7.97 | rx_sens.gain_diff (F, nominal) | >= 12: **missed** |
| the same before | 7.38 | 7.54 | 6.86 | (B) | |
| Rx gain at DC; its -3 dB frequency, drawn wire loads | 11.0; 371 MHz | 12.3; 321 MHz | 9.2; 449 MHz | amp_dc.gain_dc_055, f3db_055_mhz (F) | |
| decision half-window, at its differential input | 36.2 mV | 34.4 mV | 39.0 mV | schmitt_dc.h_mv (F) | 40 +- 8 mV |
| window centre against the bias (cp = cn) | -1.0 mV | 3.1 mV | -4.3 mV | schmitt_dc.centre_minus_bias_mv (F) | within 10 mV (R1) |
| decision input's rest against its threshold, state 0 | -97 mV | -132 mV | -78 mV | schmitt_dc.sin0_minus_r_mv (F) | |
| least overdrive past the threshold, 30 mV in, nominal | 171 mV | 137 mV | 157 mV | rx_sens.od_min_30mv_mv (F) | >= 20 mV (R2) |
| the same over 20 mismatch samples | 129 to 195 | 98 to 173 | 125 to 181 | (F, row sensitivity_overdrive) | >= 20 mV |
| the same before, over 20 samples | 97 to 186 | 44 to 125 | 118 to 177 | (B) | |
| least overdrive, 20 mV in, over 20 samples | 78 to 147 | 61 to 112 | 85 to 128 | (F) | |
| 20 mV pulses lost, samples with any | 0 of 20 | 0 of 20 | 0 of 20 | rx_sens.errors_20mv (F) | stretch |
| the same before | 4 of 20 | 14 of 20 | 10 of 20 | (B) | |
| receiver delay, pins to rxout, 30 mV, slowest of 20 samples | 0.94 ns | 1.19 ns | 0.81 ns | rx_sens (F) | budget 0.75 ns |
| least amplitude that decodes, nominal | | 14 mV (13 mV loses 5 pulses) | | rx_sens at other amplitudes (scratch copy of F's deck) | 30 mV row |
| the same before | | 22 mV (20 mV loses 3) | | (B) | |
| eye at rxout, 511-bit PRBS9 through the line, drawn core | 0.768 UI | 0.649 UI | 0.857 UI | link_eye (F) | >= 0.6 UI |
| the same before | 0.730 UI | 0.598 UI | 0.821 UI | (B) | |
| latency, slowest edge (link_edges), extracted | 1.241 ns | 1.736 ns | 0.958 ns | (F) | 2 ns |
| power at 500 Mb/s PRBS, extracted | 1.758 mW | 1.363 mW | 2.251 mW | link_prbs (F) | 2 mW at tt |
| hold margin, least over 10 seeds / nominal, extracted | 48.8 / 73.4 mV | 39.5 / 67.2 mV | 52.5 / 64.4 mV | link_prbs (F) | 30 mV |
| gap_in_mv (undershoot at the decision's input), extracted | -7.3 mV | -7.8 mV | -6.9 mV | link_prbs (F) | |
| start-up (link_edges.wake_ns), extracted | 185 ns | 232 ns | 147 ns | (F) | 500 ns |

Floor (plan <= 25 mV): offset 3 sigma 13.9 mV (schmitt_dc, 20 seeds at tt) plus the nominal
centre, the undershoot before a data edge and the release kick: about 23 / 26 / 26 mV, over the
plan by up to 1.1 mV, and at ss_cold 1.4 mV over design review R3's h - 10 mV (pending). The
sensitivity rule at ff_hot (signal at the decision at least h + floor + 20 mV) holds: the least
overdrive at 30 mV over 60 samples is 98 mV.

## Crossings

Each block's shortest bench once at the crossings that the specification's ranges allow, from
`make crossings` (**X**, crossings/okadrop_crossings.toml: signoff/okadrop.toml with five
corners added), 2026-12-23, commit 0cac560, nominal devices: the link benches (link_edges,
link_prbs) and rx_sens on the drawn core, extracted; tx_tau, schmitt_dc and amp_dc on the leaf
schematics with their wire loads. With it, `make crossings-drawn` (**X2**, the same commit):
link_eye on the drawn core at the five crossings (crossings/okadrop_core_crossings.toml) and
rx_sens with 20 fixed-seed mismatch samples at the two low-supply crossings that the locked
corners leave out. The slow and cold crossing is the locked ss_cold; ff_hot stands beside the
fast ones for comparison. Corners:

- ff_hot_1v62: ff, 1.62 V, 85 C, res and cap low, met_r 0.72, met_c 0.885 (fast and hot at low
  supply);
- ss_cold_rclow: ss, 1.62 V, -20 C, res and cap low, met_r 0.72, met_c 0.885 (slow devices, fast
  passives and metal);
- ff_hot_rchigh: ff, 1.98 V, 85 C, res and cap high, met_r 1.24, met_c 1.19 (fast devices, slow
  passives and metal);
- ss_hot_1v62: ss, 1.62 V, 85 C, res and cap high, met_r 1.24, met_c 1.19 (slow devices hot at
  low supply);
- tt_cold_1v62: tt, 1.62 V, -20 C (typical devices cold at low supply).

| bench: figure | ss_cold | ff_hot | ff_hot_1v62 | ss_cold_rclow | ff_hot_rchigh | ss_hot_1v62 | tt_cold_1v62 |
|---|---|---|---|---|---|---|---|
| tx_tau: width_short / width_long ns | 0.470 / 2.363 | 0.357 / 1.617 | 0.388 / 1.592 | 0.454 / 2.186 | 0.379 / 1.631 | 0.462 / 1.672 | 0.431 / 2.213 |
| tx_tau: width_nom ns | 0.918 | 0.703 | 0.730 | 0.880 | 0.724 | 0.784 | 0.897 |
| tx_tau: balance_frac; far_mv | 0.626; 99.0 | 0.676; 127.8 | 0.668; **94.8** | 0.612; **87.8** | 0.674; 139.7 | 0.664; 101.0 | 0.623; 98.8 |
| tx_tau: skew_ps; lat_pre_ns | 5.3; 0.227 | 1.8; 0.128 | 3.5; 0.169 | 5.2; 0.227 | 1.7; 0.128 | 3.4; 0.225 | 6.0; 0.192 |
| schmitt_dc: h_mv; centre_minus_bias_mv | 34.4; 3.1 | 39.0; -4.3 | 39.6; -0.1 | 34.4; 3.1 | 39.3; -4.6 | 40.4; -0.4 | 33.8; 3.7 |
| schmitt_dc: release_ns | 129.5 | 83.1 | 92.2 | 77.8 | 140.7 | 144.7 | 104.6 |
| amp_dc: tail_margin_mv; pair_margin_mv; gain_dc | 120; 61; 12.3 | 352; 168; 9.2 | 175; 90; 9.1 | 122; 118; 9.8 | 348; 105; 11.3 | 120; **1.5**; 11.3 | 147; 101; 11.2 |
| rx_sens: gain_diff; od_min_30mv_mv; errors_30mv | 9.07; 137; 0 | 7.97; 157; 0 | 7.49; 144; 0 | 8.26; 119; 0 | 5.91; 133; 0 | 7.51; 132; 0 | 8.98; 145; 0 |
| rx_sens: receiver delay, 30 mV (ns); od_min_20mv_mv; errors_20mv | 1.08; 93; 0 | 0.75; 116; 0 | 0.86; 96; 0 | 1.04; 80; 0 | 0.79; 96; 0 | 1.07; 67; 0 | 0.95; 95; 0 |
| rx_sens, 20 samples (X2): errors_30mv; least od_min_30mv_mv; samples losing 20 mV pulses | | | | | | 0; 80.4; **7 of 20** | 0; 97.3; 0 of 20 |
| link_edges: wake_ns; latency_ns; errors | 232; 1.736; 0 | 147; 0.958; 0 | 149; 1.144; 0 | 144; 1.717; 0 | 240; 1.059; 0 | 240; 1.500; 0 | 185; 1.507; 0 |
| link_prbs: errors; power_mw; hold_margin_mv | 0; 1.363; 67.2 | 0; 2.251; 64.4 | 0; 1.481; 78.1 | 0; 1.456; 51.0 | 0; 2.132; 86.2 | 0; 1.333; 100.8 | 0; 1.445; 56.2 |
| link_prbs: gap_in_mv; burst vcm V | -7.8; 1.045 | -6.9; 1.346 | -6.0; 1.097 | -11.9; 1.031 | -3.6; 1.344 | -5.1; 1.087 | -8.2; 1.044 |
| link_prbs at 1 Gb/s: errors | 14 | 0 | 0 | 13 | 0 | 0 | 8 |
| link_eye (X2): eye at rxout, PRBS9, UI; errors | 0.649; 0 (F) | 0.857; 0 (F) | 0.856; 0 | 0.661; 0 | 0.881; 0 | 0.809; 0 | 0.686; 0 |

Every locked row held at every crossing, and no run was void. The rows that the specification
names at one corner print here for reading only: power (2 mW at typical) reads 2.251 mW at
ff_hot and 2.132 mW at ff_hot_rchigh, and the 1 Gb/s stretch (at typical) loses 14, 13 and 8
bits at the slow and cold corners. The 20 mV stretch, which the specification asks at every
corner, is lost in 7 of 20 samples at ss_hot_1v62 (up to 16 of 32 pulses; pending:
okadrop-stretch-20mv-crossing): two samples decode no 20 mV pulse, the others lose some in
dense stretches or after a 300 ns rest; there the half-window is the widest of these corners
(40.4 mV) and the pulse gain 6.5 to 7.7 over the samples. Two plan margins thin: the far-end pulse
(bold) falls below the 95 mV of 10 dB over 30 mV at ss_cold_rclow (low termination and ballast
poly with slow switches) and at ff_hot_1v62, where the link decodes with 51.0 and 78.1 mV of
hold margin (pending: okadrop-crossing-far-end); and at ss_hot_1v62 amp_dc's pair keeps only
1.5 mV of Vds - Vdsat at the top of its vcm sweep (0.7 vdd; the link's burst vcm there is
0.67 vdd), a figure with no row or plan target (the tail's, the R5 row, keeps 120 mV); the
receiver still decodes 30 mV there in all 20 samples. The pre-buffer's delay stays over its
0.15 ns budget at the slow corners (pending). `make crossings` took 24.4 min at J=3 and
`make crossings-drawn` 29.4 min at J=3, side by side on 8 cores. Not run at the crossings:
idle, rx_supply, line_loss; mismatch samples except X2's rx_sens.

An earlier run of `make crossings` (commit 2093518, before the drawing and the receiver's
resizing, the link benches on the schematic core) held every row at the first three crossings;
a run before it (commit be672ee, first-cut receiver) voided link_prbs at ss_cold_rclow with
"timestep too small" at the first data edge, and the link decks now integrate with Gear
(docs/design-notes.md).
