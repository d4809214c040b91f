# okadrop datasheet

okadrop is a pulsed-current-mode on-chip link for a SKY130 image-sensor chip: 500 Mb/s NRZ data
across 5 mm of differential met5, transistor-level on the kit's 1.8 V devices. Its stacked-switch
return-to-zero transmitter turns each data edge into one signed current pulse of width tau, set
by a programming current, and draws no static current, so a sensor that sends a burst per row
and then idles pays only for transitions. The receiver (a 100 Ohm centre-tapped termination, an
lvt amplifier and a differential decision with hysteresis behind AC coupling) restores NRZ from
the pulses' polarity and is switched off between bursts. Transmitter and receiver are drawn as
one cell, okadrop_core; the line is the chip's, outside the cell. The technique follows "Highly
Energy-Efficient On-Chip Pulsed-Current-Mode Transmission Line Interconnect" (Maekawa, Amakawa,
Ito, Ishihara and Masu, 2010), sections 3.1 to 3.3.

Every figure below names its run and says where it comes from: **extracted** (okadrop_core as
drawn by layout/okadrop_core.py, extracted by Magic, capacitance only, with the kit's standard
cells extracted from the kit's layout), **schematic** (the leaf cells of cells/ with their
wire loads, in block benches that must force inner nodes: the receiver's loads carry the drawn
figures of the extraction, the transmitter's still the first estimates), or **model** (the real-number SystemVerilog model in Icarus). Min, typ and max
are over the corners below, nominal devices unless a figure says "samples".

## Runs

- **F**: `signoff sim` on the circuits, layout and model of commit 0cac560, 2026-12-23:
  `signoff/okadrop.toml rx_sens --corner tt,ss_cold,ff_hot` (20 samples a corner, and
  `--samples 0` for the nominal figures), `link_prbs link_edges idle` (with the rows' samples),
  `amp_dc schmitt_dc rx_supply`, `model`; `signoff/okadrop_core.toml link_eye`. Every row of
  these benches is met at the corners it names.
- **X**, **X2**: `make crossings` and `make crossings-drawn` on the same commit: each block's
  bench at the five crossings with nominal devices (the link benches and rx_sens on the drawn
  core), rx_sens with 20 samples at ss 1.62 V 85 C and tt 1.62 V -20 C, and link_eye at the
  five crossings (docs/link-budget.md, Crossings).
- **S3**: `signoff run signoff/okadrop.toml` at commit aba5102, 2026-12-22 (every locked and
  project row at every corner it names; 14.6 min on 8 cores beside other runs). Its tables:
  build/signoff/okadrop/spec/table.md and values.csv.
- **K3**: `signoff run signoff/okadrop_core.toml` at commit aba5102 (DRC, LVS, extraction and the
  drawn core's PRBS row): SIGNOFF PASS. The drawing of 0cac560: DRC clean in KLayout and
  Magic and LVS match (`signoff run signoff/okadrop_core.toml --only drc,lvs,pex`).
- **T**: `signoff sim datasheet/okadrop_tx.toml tx_energy --corner tt,ss_cold,ff_hot -j 1`, commit
  aba5102 (the itau sweep; datasheet/tx_results.md has every point).
- **C**: `signoff sim datasheet/okadrop_tx.toml cml_ref --corner tt,ss_cold,ff_hot -j 1`, commit
  d001fc7 (the circuits as at aba5102).
- **R**: link_prbs at the usable tau range's ends, `signoff sim datasheet/okadrop_tx.toml
  link_prbs --corner C --at itau_link=I --samples 0` (datasheet/tx_results.md), on the circuits
  of 0cac560.
- **D**: `signoff sim datasheet/okadrop_rx.toml dec_curve` and `link_wave` on the circuits of
  0cac560 (datasheet/rx_results.md).
- **L**: `make model-long` (below).

`make datasheet-runs` repeats T, C, R, D and the model bench, then `make plots`; `make signoff`
runs the whole sign-off. T and C ran on the transmitter as it still is (the receiver off); S3's
tx_tau figures stand for the same reason.

## Pins

| pin | dir | level | function |
|---|---|---|---|
| din | in | CMOS 0 / vdd | NRZ data, from a kit standard cell (benches: sky130_fd_sc_hd__buf_2) |
| vcn | in | 0.62 to 0.92 V | tau bias: gate of a kit nfet diode (w 0.5, l 20 um) carrying itau, through 10 kOhm; settle before the first data edge after power-up |
| vcp | in | tie to vss through 10 kOhm | not used (the delay line starves both edges from vcn) |
| txp, txn | out | 125 to 165 mV differential pulses at the near end (model block run, extracted) | to the line's near end |
| rxp, rxn | in | 99 to 125 mV differential pulses in the link; 30 mV decoded | from the line's far end; 100 Ohm termination inside |
| rx_en | in | CMOS, high = on | receiver enable; low switches off divider, tail and decision and presets rxout = 0 |
| ibias | in | 20 uA into the pin | receiver reference from the chip's bias, off with rx_en |
| rxout | out | CMOS 0 / vdd | restored NRZ, drives a kit standard cell (benches: sky130_fd_sc_hd__inv_2) |
| vdd, vss | supply | 1.62 to 1.98 V | one supply for transmitter and receiver |

## Operating conditions

| condition | value |
|---|---|
| supply vdd | 1.62 to 1.98 V (1.8 V typical) |
| temperature | -20 to 85 C |
| corners run | tt (1.8 V, 27 C); ss_cold (ss devices, 1.62 V, -20 C, res and cap high, line metal x1.24 R, x1.19 C); ff_hot (ff, 1.98 V, 85 C, res and cap low, line metal x0.72 R, x0.885 C) |
| data | NRZ at 500 Mb/s (2 ns bit), from a kit standard cell |
| line | 5 mm of met5, 10 um lines 5 um apart: 14.5 Ohm and 0.61 pF a line, 96 Ohm differential, 37 ps (line/okadrop_line.spice, an RLGC ladder from tools/mkline.py) |
| tau programming current itau | stated range 0.05 to 0.3 uA, nominal 0.12 uA; usable at 500 Mb/s: 0.085 to 0.3 uA (below) |
| receiver bias ibias | 20 uA, on with rx_en |
| start of data after rx_en | 500 ns (wake-up below) |
| first data after power-up | once vcn has settled: its 0.8 pF (cap_mim_m3_1 in okadrop_delay) is charged by itau alone, which takes microseconds, longest at the slow end of itau. C times vcn over itau is too short a wait: vcn is then still well short of its value, as the diode takes a growing share of itau, and data sent at that time loses bits at tt and ss_cold (a power-up run of the drawn core, not one of the project's benches). No wait is given in figures: no bench of the project starts from power-up |

## Electrical characteristics

| parameter | min | typ (tt) | max | unit | run, source | notes |
|---|---|---|---|---|---|---|
| data rate, error-free 127-bit PRBS7 through the line | | 500 | | Mb/s | F, extracted | 0 errors at every corner (prbs_errors), and in 10 mismatch samples at ss_cold and at ff_hot |
| data rate, stretch | | 1000 | | Mb/s | F, extracted | 0 errors at tt (prbs_1g) and at ff_hot; 14 of 127 bits lost at ss_cold (not a row there) |
| latency din to rxout, slowest edge | 0.958 (ff_hot) | 1.241 | 1.736 (ss_cold) | ns | F link_edges, extracted | rising edges are the slow ones; the falling: 1.006 (tt), 1.378 (ss_cold), 0.816 ns (ff_hot); limit 2 ns |
| power at 500 Mb/s PRBS7, ibias and itau included | 1.363 (ss_cold) | 1.758 | 2.251 (ff_hot) | mW | F link_prbs, extracted | the power row (2 mW) is held at tt |
| energy per bit at 500 Mb/s, whole link | 2.73 (ss_cold) | 3.52 | 4.50 (ff_hot) | pJ/bit | F, the power over 500 Mb/s | transmitter, receiver and biases |
| transmitter energy per bit, PRBS7 at 500 Mb/s | 1.368 (ss_cold) | 1.628 | 1.900 (ff_hot) | pJ/bit | C, extracted | receiver off; itau included |
| constant-current reference, energy per bit, same far-end swing | 16.99 | 20.57 | 23.71 | pJ/bit | C, schematic (bench-side reference) | source-terminated CML, 5.2 mA tail, into the same line and okadrop_term |
| ratio, constant-current over pulsed | 12.4 (ss_cold) | 12.6 | 12.6 (tt) | | C | 12.5 at ff_hot |
| transmitter energy per transition, nominal itau | 2.73 (ss_cold) | 3.24 | 3.79 (ff_hot) | pJ | T, extracted | rises with tau: docs/tx_energy_tau.png |
| idle current, data static high or low, receiver off, itau 0.3 uA | | | 0.432 (ff_hot) | uA | F idle, extracted | itau (0.3 uA) is most of it; limit 1 uA at ff_hot; 0.303 uA at tt and ss_cold |
| wake-up, rx_en to ready, cold start (vcm discharged, tau bias settled) | 147 (ff_hot) | 185 | 232 (ss_cold) | ns | F link_edges, extracted | limit 500 ns; data 500 ns after rx_en decodes with 0 errors at every corner |
| sensitivity, 0.6 ns pulses at the pins | | 30 | | mV | F rx_sens, extracted (a floating source at the core's pins, the transmitter idle) | 0 errors in all 60 samples (20 a corner); least overdrive at the decision 98.4 mV (ss_cold); 0 errors in 20 samples at each low-supply crossing, least overdrive 80.4 mV at ss, 1.62 V, 85 C (X2); receiver delay, pins to rxout, at most 0.94 (tt), 1.19 (ss_cold), 0.81 ns (ff_hot) over the samples; with nominal devices at ss_cold 14 mV still decodes (13 mV loses 5 of 32 pulses) |
| sensitivity, stretch | | 20 | | mV | F rx_sens, extracted | 0 errors in all 60 samples; least overdrive at the decision 61.4 mV (ss_cold); at ss, 1.62 V, 85 C (X2) lost in 7 of 20 samples (signoff/pending) |
| hold margin before each data edge, least | 39.5 (ss_cold) | 48.8 | | mV | F link_prbs, extracted, 10 samples a corner | 52.5 at ff_hot; with nominal devices 73.4 (tt), 67.2 (ss_cold), 64.4 mV (ff_hot); limit 30 mV |
| supply rejection: a 5% vdd step in 1 ns, down and up, in each held state | | 0 states lost | | | F rx_supply, schematic | least hold margin under the step 73.1 / 71.7 / 70.0 mV (tt / ss_cold / ff_hot) |
| decision half-window, at its differential input | 34.4 (ss_cold) | 36.2 | 39.0 (ff_hot) | mV | F schmitt_dc, schematic | centre against the bias -1.0 / +3.1 / -4.3 mV: docs/decision_transfer.png |
| pulse width at the fast end (itau 0.3 uA) | 0.357 (ff_hot) | 0.394 | 0.470 (ss_cold) | ns | S3 tx_tau, schematic | extracted (T, mean of + and -): 0.499 (tt), 0.614 (ss_cold), 0.431 ns (ff_hot); the wider pulse 0.622 ns at ss_cold, over the row's 0.6 (signoff/pending) |
| pulse width at the slow end (itau 0.05 uA) | 1.617 (ff_hot) | 1.875 | 2.363 (ss_cold) | ns | S3 tx_tau, schematic | extracted (T, mean of + and -): 2.42 (tt), 3.32 (ss_cold), 1.97 ns (ff_hot) |
| pulse width at nominal itau (0.12 uA) | 0.703 (ff_hot) | 0.790 | 0.918 (ss_cold) | ns | S3 tx_tau, schematic | extracted (T, mean of + and -): 1.025 (tt), 1.296 (ss_cold), 0.854 ns (ff_hot) |
| usable itau at 500 Mb/s, slow end (both pulses under the 2 ns bit, link decodes) | 0.055 (ff_hot) | 0.065 | 0.085 (ss_cold) | uA | T (widths), R (link_prbs) | the fast end is 0.3 uA at every corner, so 0.085 to 0.3 uA serves every corner; link_prbs at both ends of each corner's range: 0 errors, hold margin 52 to 79 mV; at the slow ends the link draws 2.16 mW at tt (over the power row's 2 mW, which holds at nominal itau) and its slowest edge is 1.96 ns at ss_cold |
| near-end pulse, nominal itau | 125 (ss_cold) | 150 | 165 (ff_hot) | mV | S3 model block run (blk_tx), extracted | far end 116 (tt), 99 (ss_cold), 125 mV (ff_hot): line gain 0.77, 0.79, 0.76 |
| eye width at rxout, 511-bit PRBS9 at 500 Mb/s, the drawn core | 0.649 (ss_cold) | 0.768 | 0.857 (ff_hot) | UI | F link_eye, extracted | every bit and edge right at every corner; 0.661 to 0.881 at the five crossings, least at ss, 1.62 V, -20 C with low passives (X2); limit 0.6 UI |
| eye width at rxout, 511-bit PRBS9 at 500 Mb/s, the model | 0.656 (ss_cold) | 0.769 | 0.844 (ff_hot) | UI | F model bench, model | every bit and edge right at every corner; within 0.002 / 0.006 / 0.012 UI of the drawn core's (tt / ss_cold / ff_hot, row model_eye, 0.03 UI); limit 0.6 UI: docs/model_eye.png |
| the model's latency against the drawn core's, same edges | 1.84 (ff_hot) | 2.72 | 3.72 (ss_cold) | % | F model bench, model against extracted | limit 15% |
| area of the drawn core | | 127.9 x 112.8 = 14,431 | | um, um2 | K3 (okadrop_core.area_um2), extracted | bounding box; DRC clean in KLayout and Magic, LVS match: docs/layout.md |

How the energy comparison is made (run C): one deck holds the core's transmitter (receiver
off, nominal itau) and a bench-side current-mode driver built from kit devices
(datasheet/lib/okadrop_cml_ref.spice: an nfet pair steering a mirrored tail, 48 Ohm kit poly
back-termination at the near end), each sending the same 127-bit PRBS7 through its own
okadrop_line into the termination. The reference's tail (0.545 mA reference, about 5.2 mA) is
set so its far-end level equals the pulsed link's far-end pulse peak at tt (110.9 against
110.8 mV) and held at the other corners. The pulsed transmitter pays only at the 64 edges; the
constant-current driver pays for every bit, twice over for its back-termination. A reference
without back-termination would need about half the current (an estimate, not run).

## Plots

- docs/tx_energy_tau.png: transmitter energy per transition against tau at the three corners,
  extracted (run T).
- docs/model_eye.png: the model's eye at 500 Mb/s, the decision's input folded on 2 UI with its
  thresholds and rxout's edges, three corners (F's model bench).
- docs/decision_transfer.png: the decision's transfer curve with its window, schematic (run D).
- docs/link_waveforms.png: din, the line's far end, the amplifier, the decision's input and
  rxout for 29 bits of PRBS7, extracted, tt (run D).
- docs/okadrop_core_layout.png: the drawn core (`make layout-png`).

## The model

model/okadrop_core.sv is a real-number SystemVerilog model of okadrop_core with the same ports
(the line nodes real-valued), one module a block: okadrop_tx_top (din to the line's near end:
+ and - pulses each with its own delay, amplitude and width, cut short by the next edge),
okadrop_rxamp (one pole, the clamp that pulls a clipped output back through its own time
constant, and the hard clip), okadrop_schmitt (the coupling's high-pass with one kick of either
sign at each flip; the decision node driven by the pair's current, limited by its tail, and by
the feedback current steered by rxout beyond that limit, falling through the pair device at
once and rising through the mirror a mirror delay later; the decision inverter, which switches
once the node's distance past its trip point, integrated from the crossing, reaches its swing;
the output delay, rise and fall apart; the enable's preset and the hold's release).
model/okadrop_line.sv is the line (delay and loss), bench side. Parameters come in through
okadrop_params.svh, one file a corner; the model holds no circuit figure.

The model bench (`model` in signoff/okadrop.toml, model/okadrop_model.py) makes that file at
each corner from that corner's block runs only: the drawn transmitter (din to the near end,
and near end to far end for the line), the drawn receiver (pins to rxout: ramps, steps, long
and short pulses at two amplitudes, and a link-like bit sequence in which each pulse meets the
last one's tail), and the decision's schematic (schmitt_dc: thresholds, hysteresis, release);
each block is fitted on its own recorded input. It then runs link_edges's edges and a 511-bit
PRBS9 through the model in Icarus, and the drawn core on the same edges and the same PRBS9 as
the references for the latency and the eye, which never enter the parameters.

| corner | latency rise, model / drawn (ns) | latency fall, model / drawn (ns) | error (%) | eye, PRBS9, model / drawn (UI) |
|---|---|---|---|---|
| tt | 1.211 / 1.241 | 0.978 / 1.006 | 2.72 | 0.769 / 0.768 |
| ss_cold | 1.696 / 1.727 | 1.319 / 1.370 | 3.72 | 0.656 / 0.650 |
| ff_hot | 0.963 / 0.964 | 0.807 / 0.822 | 1.84 | 0.844 / 0.856 |

(F's model bench, the drawn core's figures from its own reference runs; the error is the
larger of the rising and falling slowest edges'.) After a decision in a dense stretch the drawn
decision input stays nearer its threshold than the model's (the mirror's diode node recovers
over 2 to 3 ns), so the model's eye is 0.012 UI narrower at ff_hot; docs/design-notes.md has the
forms tried.

A project row holds the model's half-window within the plan's 40 +- 8 mV at tt (36.2 mV); the
planted fault tests/faults/decision_feedback_tenth.patch (the decision's feedback sink at a
tenth of its width) collapses the decision's window (schmitt_dc h_mv 3.4 mV at tt) and fails
that row. A second project row holds the model's eye within 0.03 UI of the drawn core's at
every corner.

### Long records through the model (make model-long)

`make model-long` sends a 32767-bit PRBS15 at 500 Mb/s through the model at each corner, each
with its own parameters from its own block runs (model/okadrop_model_long.toml; about 7 minutes
of Icarus a corner, outside CI), and writes this table.

<!-- model-long: begin -->
<!-- GENERATED by tools/datasheet_long.py (make model-long); do not edit. -->

Run: `make model-long` (signoff sim model/okadrop_model_long.toml model_long) at commit 6204354, 2026-12-23. Model (real-number SystemVerilog in Icarus), with each corner's parameters from its own block runs.

| corner | bits (PRBS15) | bit errors | din edges | rxout edges | eye width |
|---|---|---|---|---|---|
| tt | 32767 | 0 | 16384 | 16384 | 0.772 UI |
| ss_cold | 32767 | 0 | 16384 | 16384 | 0.659 UI |
| ff_hot | 32767 | 0 | 16384 | 16384 | 0.847 UI |

<!-- model-long: end -->

## Not run, and limits of these figures

- Resistance extraction (the drawn core is extracted for capacitance only), density fill near
  the decision's and the amplifier's nodes, and separate supplies or supply resistance at the
  line's two ends: not run.
- Antenna rules: signoff runs none; rxp and rxn reach only gates through the termination's poly
  (design review E8; not yet mended).
- The block benches tx_tau, rx_supply, schmitt_dc and amp_dc run the leaf schematics, not the
  drawn core (the receiver's with the drawn wire loads, tx_tau with the first estimates); the
  extracted transmitter's pulses are wider (the fast end 0.622 ns at ss_cold, listed in
  signoff/pending).
- Mismatch on the drawn core: the link rows with 10 samples at the corners they name (hold
  margin at tt, ss_cold and ff_hot; errors at ss_cold and ff_hot) and rx_sens with 20 samples
  at tt, ss_cold and ff_hot and at the two low-supply crossings (X2); no post-layout Monte Carlo
  of the other block benches. Noise: ngspice's devices are silent in transient; no noise figure is given.
- The specification's crossings ran with nominal devices (X), and with mismatch samples only in
  rx_sens at the two low-supply crossings (X2); idle, rx_supply and line_loss did not run there.
- The idle current is run at ff_hot only (its row's corner).
