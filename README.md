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
                                           [okadrop_schmitt: MIM coupling, 2-copy replica bias,
                                            P-Schmitt, output]--> rxout
 |<------------------------ okadrop_core (one cell; the line stays outside) ------------------>|
```

## Results

Every figure below is from the **schematic** (all blocks as transistors with estimated wire
loads; the layout is not drawn or extracted yet), from the run `signoff run
signoff/okadrop.toml` of 2026-12-22 at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
-20 C) and ff_hot (ff, 1.98 V, 85 C), except the eye and model rows, which wait for the model.
Worst corner shown; docs/link-budget.md has every corner.

| row | limit | worst | where | status |
|---|---|---|---|---|
| 127-bit PRBS at 500 Mb/s through the line, errors, typical | 0 bits | 0 of 127 | tt | met (schematic) |
| the same at every corner | 0 bits | 0 of 127 | all | met (schematic) |
| 30 mV, 0.6 ns pulses at the pins, errors, 20 mismatch samples a corner | 0 | 0 of 32 | all 60 samples | met (schematic) |
| latency din to rxout, slowest edge | <= 2 ns | 0.914 ns | ss_cold | met (schematic) |
| pulse width, tau at the fast end (itau 0.3 uA) | <= 0.6 ns | 0.488 ns | ss_cold | met (schematic) |
| pulse width, tau at the slow end (itau 0.05 uA) | >= 1.2 ns | 1.628 ns | ff_hot | met (schematic) |
| idle current, data static, receiver off, itau 0.3 uA | <= 1 uA | 0.721 uA | ff_hot | met (schematic) |
| power at 500 Mb/s PRBS, ibias and itau included | <= 2 mW | 1.585 mW | tt | met (schematic) |
| eye width, 511-bit PRBS (model) | >= 0.6 UI | | | not built (pending) |
| model latency against the transistors | <= 15 % | | | not built (pending) |
| stretch: 127-bit PRBS at 1 Gb/s, typical | 0 bits | 0 of 127 | tt | met (schematic) |
| stretch: 20 mV pulses, 20 samples a corner | 0 | 16 | ss_cold | missed in 26 of 60 samples |
| project: errors after a cold start, first edge 500 ns after enable | 0 bits | 0 | all | met (schematic) |
| project: wake-up from a cold start | <= 500 ns | 464 ns | ss_cold | met (schematic) |
| project: Schmitt window centre minus replica bias (R1) | within 10 mV | -2.3 mV | ss_cold | met (schematic, nominal) |

Not yet met or built, all listed in `signoff/pending`: the model and its two rows, the drawn
core and every extracted figure, the datasheet, the crossings run, the model and layout
faults, and plan targets below the rows (amplifier gain, floor, gap deviation, latency and
power budgets).

## Set-up and use

On a fresh machine with the tools below, from the repository root:

    make link     # the main job: the whole link at typical (link_prbs, transistors)
    make test     # the project's own tests (installs pytest if missing)

`make sim BENCH=tx_tau CORNER=ss_cold` runs one bench at one corner; `make signoff` runs the
whole sign-off as CI does (`.ci/run` is CI itself: install, build from source, tests, sign-off,
the pending list).

Tools the project needs, as installed on the `chip` machine: ngspice 45, the sky130A kit under
`$PDK_ROOT`, Python 3 with pytest, GNU make, and **`signoff`**, the project's tested sign-off
command. `signoff run signoff/okadrop.toml` runs every bench at every corner the rows name and
holds each figure to the specification; its last line decides: only **SIGNOFF PASS** is signed
off (SIGNOFF OPEN means every failure is on `signoff/pending`).

## Pins (okadrop_core)

| pin | dir | level | what |
|---|---|---|---|
| din | in | CMOS, 0 / vdd | NRZ data, from a kit standard cell (bench: sky130_fd_sc_hd__buf_2) |
| vcn | in | about 0.75 V at tt | tau bias: gate of a kit nfet diode (w 0.5, l 20) carrying itau, through 10 kOhm; itau 0.05 uA (slow end, 1.6 to 2.4 ns) to 0.3 uA (fast end, 0.36 to 0.49 ns), 0.12 uA nominal (0.71 to 0.94 ns) |
| vcp | in | tie to vss through 10 kOhm | not used: the delay line starves both edges from vcn alone (NMOS-only starving) |
| txp, txn | out | vcm +- 75 mV pulses | to the near end of the line |
| rxp, rxn | in | vcm +- 75 mV pulses | from the far end of the line; 100 Ohm termination inside |
| rx_en | in | CMOS, 0 / vdd | receiver enable, high = on; low switches off the divider, tail and Schmitt, and presets rxout = 0 |
| ibias | in | 20 uA into the pin | receiver reference, from the chip's bias; off with rx_en |
| rxout | out | CMOS, 0 / vdd | restored NRZ, drives a kit standard cell |
| vdd, vss | supply | 1.62 to 1.98 V | |

## Files

- `cells/`: one block a file (okadrop_prebuf, okadrop_delay, okadrop_tx, okadrop_term,
  okadrop_rxamp, okadrop_schmitt) and the levels above (okadrop_tx_top, okadrop_rx_top,
  okadrop_core).
- `line/okadrop_line.spice`: the 5 mm line as an RLGC ladder, generated by `tools/mkline.py`.
- `benches/`: plain ngspice decks, one per figure group; `benches/lib/` bench-side models
  (chip bias, generated stimulus patterns from `tools/mkpattern.py`).
- `tools/linkmeas.py`: error counting, latency and pulse decoding on the benches' records;
  `tools/bincheck.py`: every cell's MOSFET geometries against the kit's model bins, with
  ngspice's model checks on (signoff's runs have them off); both tested in `tests/`.
- `signoff/`: the configuration, the locked limits copy, and `pending` (every row, part and
  fault not yet met or built).
- `docs/`: link budget, design review table, design notes.
