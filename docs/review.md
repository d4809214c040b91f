# okadrop: design review table

Each finding of the plan's review (R1 to R8), of the second review (C1 to C3), of the review of
the first cut (D1 to D3), of the review of the revised plan (P1 to P5) and the specification's
crossings (X), with the run that shows it handled, its figure and its status. Figures are
from the schematic at commit 845c8df or its parent 2093518 (same cells and benches; `.ci/run`
at commit 67ed27b gave every row's figure again, the hold margins within 0.001 mV), except
where a row names run E or K (the drawn core). Runs:

- **S**: `signoff run signoff/okadrop.toml` (whole sign-off, 2026-12-22, 6 min on 8 cores).
- **S3**: `signoff run signoff/okadrop.toml` at commit aba5102 (the model's rows and its fault;
  every circuit figure as in E).
- **X**, **X2**: `make crossings` and `make crossings-drawn` (2026-12-23, commit 0cac560),
  build/crossings/summary.txt and build/crossings-drawn/.
- **N**: `signoff sim signoff/okadrop.toml rx_sens --corner C --samples 0` (nominal devices).
- **E**: `signoff run signoff/okadrop.toml` at commit 24657f2, the link benches on the extracted
  core (docs/link-budget.md, section E).
- **K**: `signoff run signoff/okadrop_core.toml` (DRC, LVS, extraction, prbs_errors_drawn and
  the layout fault).
- **M**: `signoff sim signoff/okadrop.toml schmitt_dc --corner C --samples 20`.
- **P**: probe decks of link_prbs at ss_cold (scratch, the signoff run's deck with more nodes
  saved; not kept).

| finding | run that shows it | figure | status |
|---|---|---|---|
| R1: a single self-biased copy rests on a threshold | schmitt_dc at each corner (S); row schmitt_centre; M | the decision now has one threshold at its inverter, held by a self-biased copy through which no current flows at rest; window centre against the bias (cp = cn), referred to the decision's input, 0.8 / 4.1 / -1.9 mV (tt / ss_cold / ff_hot); over 20 seeds a corner sigma 4.9 / 4.8 / 5.2 mV | met nominal; spread inside the hold margin (D1) |
| R2: sensitivity is decided at ff_hot; window flat over corners | rx_sens, 20 samples a corner (S, N); schmitt_dc (S, M) | half-window 45.8 / 43.8 / 48.5 mV at the decision's differential input (39.3 to 52.1 over 60 seeds); least overdrive at 30 mV 127 mV over the 60 samples (N: 209 / 190 / 190), at 20 mV 68 mV; gain 8.4 / 8.8 / 7.5 against >= 12 | sensitivity_30mv met in all 60 samples, the 20 mV stretch too; gain short of the plan (pending) |
| R3: a held bit lost after a dense stretch | link_edges (32-bit 1010 burst then 40 ones, S); link_prbs hold_margin_mv (S) | link_edges errors 0 at every corner; the decision input's undershoot before each data edge (gap_in_mv) -7.9 / -7.8 / -7.8 mV at its input; hold margin at least 60.8 mV over 30 samples | met |
| R4: no fixed fraction of vdd gives tau over the corners | tx_tau at each corner (S); link_edges 0110/1001 at ss_cold (S) | NMOS-only starving from one programming current; width_nom 0.79 / 0.92 / 0.70 ns; width_short <= 0.470 ns, width_long >= 1.617 ns; link_edges at ss_cold errors 0 | met |
| R5: under traffic the Tx sets the common mode | tx_tau balance (S); link_prbs vcm figures (S); amp_dc (S) | balance 0.654 / 0.626 / 0.676 vdd; burst vcm 0.656 / 0.635 / 0.671 vdd; tail Vds - Vdsat at least 249 / 133 / 368 mV over vcm 0.55 to 0.7 vdd (row tail_margin, >= 50) | met |
| R6: rx_sens must put 30 mV on the pins | rx_sens (S) | pin peak 30.0 mV in every sample; floating source, no DC path | met |
| R7: a memoryless model cannot fail the eye row | the model bench (S3); tests/test_model.py | the model has memory where the circuit has it: a clipped one-pole amplifier (617 / 712 / 513 ps at tt / ss_cold / ff_hot), the coupling's high-pass (131 / 157 / 107 ns) with a step at each flip (-5.8 and +7.1 mV at tt, both against the new state), a decision stage whose saturating current charges its node through one pole, + and - pulses and rise and fall delays apart; the 1010 burst's first rise comes 0.33 ns after the isolated rise in the model (0.36 ns on the drawn core, tt); the eye is 0.775 / 0.660 / 0.845 UI, not 1.00; tests show a short coupling and a large kick losing bits and the amplifier's pole moving the burst's edges | met |
| R8: a 500 ns wake-up in every bench costs CI time | link_prbs and rx_sens start from the DC point with a 5 ns preset; only link_edges starts cold | CI wall time in the CI log; S took 6 min on 8 cores | met |
| C1: no row held data after a real enable from idle | link_edges from a discharged vcm, first edge 500 ns after rx_en (S); locked row startup, project row wake_errors | errors 0 at every corner; wake 158 / 199 / 125 ns (<= 500) | met |
| C2: the eye row can pass when the model loses data | `linkmeas.py eye` on the model's PRBS9 record (S3); tests/test_eye.py | all 511 bits are compared and the rxout edges counted; a wrong bit, an unmatched edge or a wrong edge count prints no eye width (the row then fails), and an unknown rxout after the preset fails the record; under the planted decision fault the model loses 34 bits and prints no eye width (S3's fault run) | met |
| C3: idle not tested at the top of the tau range | idle at itau_max = 0.3 uA (S) | idle_ua 0.430 uA at ff_hot | met |
| D1: the single-ended decision loses hold margin to common-mode and supply motion | link_prbs with 10 seeds at tt, ss_cold, ff_hot (S, rows hold_margin and prbs_errors_mismatch); rx_supply (S, row supply_hold) | the decision is differential (a pair on the two coupled nodes); hold margin nominal 98.7 / 99.5 / 96.1 mV, least over 10 seeds 68.7 / 60.8 / 76.3 mV (row: >= 30); errors 0 in all 20 samples at ss_cold and ff_hot; a 5% supply step in 1 ns while held costs at most 11 mV of it (psr_margin_mv 102 / 108 / 98 mV against 113 / 116 / 98 undisturbed), no state lost | met |
| D2: the gap figure was taken at the wrong instants, against a moving reference | link_prbs (S) | gap_dev replaced by hold_margin_mv, read at each din edge (before its pulse reaches the decision) against this sample's reference copy, signed by the held state; gap_in_mv is the same instant at the decision's input | met |
| D3: the hold's release kicked the input and data followed 20 ns later | link_prbs (S): release figures | the release is a common-mode step on cp and cn (|cp - cn| at most 0.97 mV in the 50 ns after it), and the decision input is back within 5 mV of its rest 0.51 to 0.65 ns after it; data starts 520 ns after rx_en, three coupling time constants after the latest release; link_edges keeps its cold start | met |
| P1: a differential decision can break the start-up row | link_edges at ss_cold first (S) | wake_ns redefined (bench header); 199 ns at ss_cold | met |
| P2: a device-parameter probe voids link_prbs on an extracted core | link_prbs, link_edges, idle (S) | node figures only; the tail's Vds - Vdsat is read in amp_dc, a schematic block bench | met |
| P3: LVS refuses the estimated wire loads | okadrop_core.spice, benches/lib/okadrop_pins.spice; make lvs-netlist (tools/mklvs.py); K | the core's pin loads are in the link benches; LVS reads build/lvs/okadrop_core.spice, cells/ less the Cw* loads: 126 devices and 12 ports match | met |
| L1: the drawn wiring costs the link its latency margin | E; scratch extractions (docs/design-notes.md) | the first drawing gave 2.192 ns at ss_cold against 2 ns; the decision's out, sin and rxout and the transmitter's d and db redrawn short, and the decision inverter's nfet at 1.5/0.6: 1.938 ns extracted (1.352 ns schematic) | met (stretch 20 mV row misses in one sample of 60, pending) |
| L2: the drawn receiver recovered slowly between opposite pulses | rx_sens, link_eye on the drawn core (docs/link-budget.md, B and F) | drawn eye at ss_cold 0.598 to 0.649 UI; least 30 mV overdrive 44 to 98 mV over 60 samples | met |
| L3: data after power-up assumed a settled tau bias | docs/datasheet.md, operating conditions | C times vcn over itau is too short: vcn still well short, bits lost at tt and ss_cold; no wait given | documented; no bench starts from power-up |
| P4: the model's latency row fitted on its own reference | the model bench (S3); model/okadrop_model.py | the parameters come from block runs only (the drawn transmitter, the drawn receiver, the decision's schematic); the drawn core's run on link_edges's edges is the reference and enters no parameter; error 7.38 / 6.67 / 9.74 % (limit 15); the model's fault is caught by a fixed bound, the project row model_half_window (40 +- 8 mV at tt): 3.9 mV under the fault (S3: faults 2 of 2 caught) | met |
| P5: one order held the decision, the crossings, the power and the drawing | this table, X, S | the decision and the corners closed first, sizes frozen before the drawing | met |
| X: crossings (slow and cold; fast and hot at low supply; passives against transistors; low supply hot and cold) | X, X2 (commit 0cac560): each block's bench at the five crossings, the link benches and rx_sens on the drawn core; link_eye there; rx_sens with 20 samples at the two low-supply crossings | every locked row met at every crossing, no void run (docs/link-budget.md has the table); drawn eye 0.661 to 0.881 UI; far-end pulse 87.8 mV at ss_cold_rclow and 94.8 mV at ff_hot_1v62 against the plan's 95 mV; 20 mV lost in 7 of 20 samples at ss_hot_1v62 | rows met; the plan margin and the 20 mV stretch at one crossing listed (pending); a first run voided link_prbs at ss_cold_rclow (timestep too small), mended with Gear integration |

Review of the first cut, in short:

- **D1.** The first cut's decision took aop alone, so the common-mode climb under traffic, each
  pulse's common-mode part and supply steps reached it; at ss_cold it came within 17 mV of the
  opposite threshold. The decision is now a differential stage (a pair on the two coupled
  nodes, a mirror, a feedback current steered by the output state) into an inverter centred by
  a self-biased copy. The wording of the specification and the architecture ("PMOS-feedback
  Schmitt trigger", "2-copy replica bias") no longer describes the cell: its positive feedback
  is steered by nfet switches, and one copy centres it while a second reads its threshold. Why,
  with the variants tried, is in docs/design-notes.md; the point stands on signoff/pending for
  the steering side.
- **D2.** The figure is now read at the instants that matter, against this sample's own
  threshold, and with mismatch samples.
- **D3.** With a low-impedance decision input, the release has nothing to kick: footer, preset
  and hold still switch on one edge, and the figures above show the input back within 5 mV
  within 0.65 ns.
