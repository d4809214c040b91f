# okadrop

okadrop is a pulsed-current-mode link IP for a SKY130 image-sensor chip. It carries
serialized column-ADC data at 500 Mb/s across 5 mm of die on a differential met5 line. Its
stacked-switch return-to-zero transmitter turns each data edge into one signed current pulse
of width tau and draws no static current, so a sensor that sends a burst per row and then idles
pays only for transitions; the receiver, switched off between bursts, amplifies the pulses and
restores NRZ from their polarity. All circuits are hand-written SPICE on the kit's 1.8 V devices
(1.62 to 1.98 V, -20 to 85 C). The technique follows "Highly Energy-Efficient On-Chip
Pulsed-Current-Mode Transmission Line Interconnect" (Maekawa, Amakawa, Ito, Ishihara and Masu,
2010), sections 3.1 to 3.3.

## Block diagram

```
   itau (chip bias)            ibias 20 uA (follows rx_en)            rx_en
        | vcn vcp                     |                                 |
 din -->[okadrop_prebuf]--d,db-->[okadrop_delay: tau]--dd,ddb-->+   +----+-----------+-------+
              |                                                 |   |                |       |
              +------------------d,db---------------->[okadrop_tx]  [okadrop_term]   |       |
                                                       | txp txn  rxp | vcm | rxn     |       |
                                                       +=== 5 mm met5 line (okadrop_line) ===+
                                                                       |     |
                                           [okadrop_rxamp: lvt pair, poly loads, clamp]--aop,aon-->
                                           [okadrop_schmitt: MIM coupling, differential stage with
                                            steered feedback, centred inverter, output]--> rxout
 |<------------------------ okadrop_core (one cell; the line stays outside) ------------------>|
```

## Results

Runs on 2026-12-23, at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C) and
ff_hot (ff, 1.98 V, 85 C). **docs/datasheet.md** has the electrical table (minimum, typical,
maximum, each figure with its run and source), the pins, the operating conditions, the plots
and the model's figures.

- **F**: `signoff sim` of every bench whose circuit the receiver's resizing touched, on the
  circuits, layout and model of commit 0cac560: rx_sens (20 fixed-seed samples a
  corner), link_prbs (10 seeds a corner for the mismatch rows), link_edges, idle, amp_dc,
  schmitt_dc, rx_supply and the model bench in signoff/okadrop.toml, link_eye in
  signoff/okadrop_core.toml. tx_tau and line_loss were not rerun (the transmitter and the line
  are unchanged; their figures are S3's).
- **CI**: `.ci/run` on a clean clone at commit 5f10053 (2026-12-23, empty HOME, 8 cores): 220 tests
  passed; `signoff run` ends in SIGNOFF PASS for signoff/okadrop.toml and
  signoff/okadrop_core.toml (both planted faults of the first and the layout fault of the second
  caught); 31.2 min.
- **S3**: `signoff run signoff/okadrop.toml` at commit aba5102, before the receiver's resizing
  (tx_tau's figures below).
- **ES**: the link benches on the schematic core at the cells of 24657f2
  (`signoff sim signoff/okadrop.toml link_prbs link_edges idle --schematic --samples 0`),
  before the receiver's resizing.

The rows marked extracted ran on okadrop_core as drawn (layout/okadrop_core.py) and extracted
by Magic (capacitance): the link benches, rx_sens (a pulse source at the core's pins, the
transmitter idle) and link_eye. The block rows ran on the leaf schematics, whose wire loads
carry the drawn figures of the extraction. The model rows ran the real-number model (model/),
its parameters from that corner's block runs. signoff's table says "configured" for the
benches on the core and "schematic" for the block rows and the model's (its bench lists the
decision's schematic beside the drawn core). Each row shows its worst corner; docs/link-budget.md
has every corner, and the crossings.

| row | limit | extracted (F) | schematic | status |
|---|---|---|---|---|
| 127-bit PRBS at 500 Mb/s through the line, errors, typical | 0 bits | 0 | 0 (ES) | met, extracted |
| the same at every corner | 0 bits | 0, all corners | 0 (ES) | met, extracted |
| 30 mV, 0.6 ns pulses at the pins, errors, 20 mismatch samples a corner | 0 | 0 in all 60 samples | | met, extracted |
| latency din to rxout, slowest edge | <= 2 ns | 1.736 ns at ss_cold | 1.352 ns at ss_cold (ES) | met, extracted |
| pulse width, tau at the fast end (itau 0.3 uA) | <= 0.6 ns | 0.622 ns at ss_cold (run T, not a row; pending) | 0.470 ns at ss_cold (S3) | met, schematic block |
| pulse width, tau at the slow end (itau 0.05 uA) | >= 1.2 ns | 1.86 ns at ff_hot (run T, not a row) | 1.617 ns at ff_hot (S3) | met, schematic block |
| idle current, data static, receiver off, itau 0.3 uA | <= 1 uA | 0.432 uA at ff_hot | 0.430 uA (ES) | met, extracted |
| power at 500 Mb/s PRBS, ibias and itau included | <= 2 mW | 1.758 mW at tt | | met, extracted |
| receiver start-up from a cold start (startup) | <= 500 ns | 232 ns at ss_cold | 198 ns (ES) | met, extracted |
| prbs_errors_drawn (signoff/okadrop_core.toml), every corner | 0 bits | 0 | | met, extracted |
| eye width, 511-bit PRBS9 at 500 Mb/s (model) | >= 0.6 UI | | 0.656 UI at ss_cold (0.769 / 0.844 at tt / ff_hot) | met, model |
| model latency against the drawn core, same edges | <= 15 % | | 3.72 % at ss_cold (2.72 / 1.84 at tt / ff_hot) | met, model against extracted |
| stretch: 127-bit PRBS at 1 Gb/s, typical | 0 bits | 0 | 0 (ES) | met, extracted |
| stretch: 20 mV pulses, 20 samples a corner | 0 | 0 in all 60 samples | | met, extracted |
| project: the drawn core's eye (eye_width_drawn, signoff/okadrop_core.toml) | >= 0.6 UI | 0.649 UI at ss_cold (0.768 / 0.857 at tt / ff_hot) | | met, extracted |
| project: the model's eye against the drawn core's, same PRBS9 (model_eye) | <= 0.03 UI | | 0.012 UI at ff_hot (0.002 / 0.006 at tt / ss_cold) | met, model against extracted |
| project: least overdrive at the decision, 30 mV, 20 samples a corner (R2) | >= 20 mV | 98.4 mV at ss_cold | | met, extracted |
| project: errors after a cold start, first edge 500 ns after enable | 0 bits | 0, all corners | 0 (ES) | met, extracted |
| project: decision window centre against its bias (R1) | within 10 mV | | -4.3 mV at ff_hot | met, schematic block |
| project: hold margin before each data edge, 10 seeds a corner (D1) | >= 30 mV | 39.5 mV at ss_cold | | met, extracted |
| project: PRBS errors with 10 seeds at ss_cold and ff_hot | 0 bits | 0 in all 20 samples | | met, extracted |
| project: states lost under a 5% supply step in 1 ns | 0 | | 0 | met, schematic block |
| project: amplifier tail Vds - Vdsat over vcm 0.55 to 0.7 vdd | >= 50 mV | | 120 mV at ss_cold | met, schematic block |
| project: the model's decision half-window, tt (the plan's 40 +- 8 mV) | 32 to 48 mV | | 36.2 mV | met, model |

On the drawn core before the receiver was resized (commit 5df6282's circuits, the same
benches): the drawn eye was 0.598 UI at ss_cold, 30 mV decoded with a least overdrive of
44.0 mV over the 60 samples, and 20 mV pulses were lost in 28 of them. At the crossings, outside
CI, on 0cac560 (`make crossings` and `make crossings-drawn`, docs/link-budget.md): every
locked row held at the five crossings; the drawn eye 0.661 to 0.881 UI there; 30 mV decoded in
all 20 samples at each low-supply crossing (least overdrive 80.4 mV, at ss, 1.62 V, 85 C);
there 20 mV pulses were lost in 7 of 20 samples (pending).

**The drawn core.** `signoff run signoff/okadrop_core.toml` ends in SIGNOFF PASS:
- DRC: no violation, in KLayout and in Magic;
- LVS: 126 devices and 12 ports match;
- extraction: 1,311 fF of wiring;
- prbs_errors_drawn: 0 at every corner;
- the planted layout fault (the pair's cross-over to the wrong finger) is caught.

Area 127.9 x 112.8 um (14,431 um2, the bounding box). docs/layout.md has the floorplan and the matching, with the layout picture.

**Still open, all listed in `signoff/pending`:**
- the drawn transmitter's fast-end pulse, 0.622 ns at ss_cold against the 0.6 ns row (the row
  itself is judged on the schematic block bench, 0.470 ns): design review E1, the next order;
- the decision's feedback form against the specification's "PMOS-feedback" wording (design
  review E3, the order after);
- plan targets below the rows: amplifier gain, the floor, the latency and delay budgets
  (1.736 ns extracted against a 1.4 ns budget), the power target (1.758 mW extracted against
  1.4), and the far-end margin at two crossings;
- the 20 mV stretch at one crossing (ss devices, 1.62 V, 85 C): lost in 7 of 20 samples on the
  drawn core (30 mV decodes in all 20);
- one `tool:` row (signoff's ngspice runs without model checks; tools/bincheck.py stands in).

## Set-up and use

On a fresh machine with the tools below, from the repository root:

    make link     # the main job: the whole link at typical (link_prbs, on the extracted core)
    make test     # the project's own tests (installs pytest, numpy and matplotlib if missing)

`make model CORNER=tt` runs the model bench at one corner (block runs, parameters, Icarus, the
drawn core's references); `make model-long` sends a 32767-bit PRBS15 through the model at the
three corners and writes its table into docs/datasheet.md (outside CI, about 12 minutes);
`make datasheet-runs` repeats the datasheet's own runs (outside CI, about 40 minutes) and
`make plots` draws its PNGs (installs pytest, numpy and matplotlib if missing).

`make gds` draws the core (build/gds/okadrop_core.gds, from layout/okadrop_core.py) and writes its
LVS schematic; `make layout-png` renders docs/okadrop_core_layout.png from it. `make link`,
`make sim` and `make signoff` run `make gds` first. `make sim BENCH=tx_tau CORNER=ss_cold` runs one bench at one corner; `make crossings` runs each
block's shortest bench at the specification's crossings (outside CI, about 25 minutes; results
in build/crossings/summary.txt), and `make crossings-drawn` runs the drawn core's receiver rows
there (rx_sens with 20 samples at the two low-supply crossings, link_eye at every crossing;
outside CI, about 30 minutes; results in build/crossings-drawn/); `make signoff` runs the whole sign-off as CI does (`.ci/run` is CI itself: install, build from source, tests, sign-off,
the pending list).

Tools the project needs, as installed on the `chip` machine: ngspice 45, the sky130A kit under
`$PDK_ROOT`, Python 3 with pytest, NumPy and the klayout module (matplotlib for the plots
only), Icarus Verilog (iverilog, vvp) for the model, Magic and Netgen (which signoff runs for
DRC, LVS and extraction), KLayout, GNU make, and **`signoff`**, the project's tested sign-off
command. `signoff run signoff/okadrop.toml` runs every bench at every corner the rows name and
holds each figure to the specification, and `signoff run signoff/okadrop_core.toml` judges the
drawn core (DRC, LVS, extraction, its row); the last line of each decides: only **SIGNOFF PASS** is signed
off (SIGNOFF OPEN means every failure is on `signoff/pending`).

## Pins (okadrop_core)

| pin | dir | level | what |
|---|---|---|---|
| din | in | CMOS, 0 / vdd | NRZ data, from a kit standard cell (bench: sky130_fd_sc_hd__buf_2) |
| vcn | in | about 0.75 V at tt | tau bias: gate of a kit nfet diode (w 0.5, l 20) carrying itau, through 10 kOhm; itau 0.05 uA (slow end, 1.6 to 2.4 ns) to 0.3 uA (fast end, 0.36 to 0.47 ns), 0.12 uA nominal (0.70 to 0.92 ns); settle before the first data edge after power-up (microseconds: docs/datasheet.md, operating conditions) |
| vcp | in | tie to vss through 10 kOhm | not used: the delay line starves both edges from vcn alone (NMOS-only starving) |
| txp, txn | out | signed pulses, 132 to 160 mV differential (tx_tau, three corners) | to the near end of the line |
| rxp, rxn | in | 99 to 128 mV differential at the far end in the link (tx_tau); 30 mV decodes | from the far end of the line; 100 Ohm termination inside |
| rx_en | in | CMOS, 0 / vdd | receiver enable, high = on; low switches off the divider, tail and Schmitt, and presets rxout = 0 |
| ibias | in | 20 uA into the pin | receiver reference, from the chip's bias; off with rx_en |
| rxout | out | CMOS, 0 / vdd | restored NRZ, drives a kit standard cell |
| vdd, vss | supply | 1.62 to 1.98 V | |

## Files

- `cells/`: one block a file (okadrop_prebuf, okadrop_delay, okadrop_tx, okadrop_term,
  okadrop_rxamp, okadrop_schmitt) and the levels above (okadrop_tx_top, okadrop_rx_top,
  okadrop_core).
- `layout/okadrop_core.py`: the drawn core, one klayout.db script (devices drawn from the kit's
  layers; the transmitter, decision and amplifier blocks and the core's assembly);
  `tools/mklvs.py` writes the LVS schematic, `tools/layout_png.py` the picture.
- `line/okadrop_line.spice`: the 5 mm line as an RLGC ladder, generated by `tools/mkline.py`.
- `benches/`: plain ngspice decks, one per figure group (tx_tau, amp_dc, schmitt_dc, rx_sens,
  rx_supply, line_loss, link_prbs, link_edges, link_eye, idle); `benches/lib/` bench-side models (chip
  bias, the core's pin wire loads, the link benches' shared harness okadrop_link.spice,
  generated stimulus patterns from `tools/mkpattern.py`).
- `crossings/`: the side configurations with the specification's crossings as corners (one
  for each configuration in signoff/), and the script behind `make crossings` and
  `make crossings-drawn` (outside CI).
- `tools/linkmeas.py`: error counting, latency, the eye width, pulse decoding, the decision's hold margin and
  the receiver's wake-up on the benches' records;
  `tools/bincheck.py`: every cell's MOSFET geometries against the kit's model bins, with
  ngspice's model checks on (signoff's runs have them off); both tested in `tests/`.
- `signoff/`: the configurations (okadrop.toml for the link, okadrop_core.toml for the drawn
  core), the locked limits' copies, and `pending` (every row, part and fault not yet met or
  built). `tests/faults/` holds the planted faults (the delay line's starving gates on the
  wrong pins; the decision's feedback sink at a tenth of its width, caught by the model's
  half-window row; the pair's cross-over drawn to the wrong finger).
- `model/`: the real-number SystemVerilog model (okadrop_core.sv, one module a block; the line
  okadrop_line.sv; the Icarus bench tb_okadrop.sv), its command bench okadrop_model.py (block
  runs in model/decks/, parameters, Icarus, the drawn core's references on link_edges's edges
  and on the model's PRBS9) and the side
  configuration of its long records (okadrop_model_long.toml, outside CI).
- `datasheet/`: the datasheet's own runs, outside CI: side configurations okadrop_tx.toml
  (energy per transition against tau, the constant-current reference, the usable tau range)
  and okadrop_rx.toml (the decision's transfer curve, the link's waveforms), their decks and
  run records; `tools/plot_tx.py`, `tools/plot_rx.py`, `tools/plot_eye.py` draw the plots and
  `tools/datasheet_long.py` writes the long records' table.
- `docs/`: the datasheet, link budget, design review table, design notes, the layout note and
  the datasheet's PNGs.
