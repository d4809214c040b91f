# okadrop: design review table

Each finding of the plan's review (R1 to R8) and of the second review (C1 to C3), the run that
shows it handled, its figure and its status. All figures are from the schematic (no layout is
extracted yet). Runs: **S** is `signoff run signoff/okadrop.toml` (2026-12-22); **N**, **L**
and **M** are the `signoff sim` runs named in docs/link-budget.md.

| finding | run that shows it | figure | status |
|---|---|---|---|
| R1: a single self-biased copy rests on a threshold | schmitt_dc at each corner (S); row schmitt_centre | centre_minus_bias_mv -2.0 / -2.3 / -2.0 (tt / ss_cold / ff_hot); with mismatch at tt (M) sigma 8.6 mV, -22.5 to +11.0 mV | met nominal; mismatch spread open (pending) |
| R2: sensitivity is decided at ff_hot; window flat over corners | rx_sens, 20 samples a corner (S, N); schmitt_dc (S) | h 40.0 / 39.7 / 45.2 mV; least overdrive at 30 mV 40.6 mV over the ff_hot samples (>= 20); gain 8.6 / 9.5 / 7.4 against >= 12 | sensitivity_30mv met in all 60 samples; gain and floor short of the plan (pending) |
| R3: a held bit lost after a dense stretch | link_edges (32-bit 1010 burst then 40 ones) and link_prbs gap figures (S) | link_edges errors 0 at every corner; Schmitt input minus bias in the gaps +11.6/-50.5, +31.5/-65.8, +9.5/-40.4 mV against +-25 mV | no bit lost; gap deviation over budget (pending) |
| R4: no fixed fraction of vdd gives tau over the corners | tx_tau at each corner (S); link_edges 0110/1001 at ss_cold (S) | NMOS-only starving from one programming current; width_nom 0.80 / 0.94 / 0.71 ns (0.6 to 1.4); width_short <= 0.488 ns, width_long >= 1.628 ns; slow end 2.36 ns at ss_cold (finite); link_edges at ss_cold: errors 0, latency 0.86 (rise) / 0.91 (fall) ns | met |
| R5: under traffic the Tx sets the common mode | tx_tau balance (S); link_prbs vcm figures (S) | balance 0.657 / 0.629 / 0.659 vdd; burst vcm 0.663 / 0.643 / 0.661 vdd; step over 20 bits +94 / +55 / +97 mV; tail Vds - Vdsat at least 326 / 198 / 455 mV in the burst | met |
| R6: rx_sens must put 30 mV on the pins | rx_sens (S) | pin peak 29.96 to 30.05 mV, FWHM 0.600 ns, every corner and sample; floating source, no DC path | met |
| R7: a memoryless model cannot fail the eye row | the model bench, not built yet | none yet | not built (pending: the model) |
| R8: a 500 ns wake-up in every bench costs CI time | link_prbs and rx_sens start from the DC point with a 5 ns preset; only link_edges starts cold | CI wall time in the CI log; cold start (link_edges) and warm start (link_prbs) both give 0 errors at tt, latency 0.609 and 0.615 ns | met |
| C1: no row held data after a real enable from idle | link_edges from a discharged vcm, first edge 500 ns after rx_en (S); project rows wake_errors and wake_time | errors 0 at every corner; wake 313 / 464 / 222 ns (<= 500) | fixed: divider at 5.5 kOhm, tail at half the current density (docs/design-notes.md) |
| C2: the eye row can pass when the model loses data | the model bench, not built yet | none yet | not built: the rule (compare all 511 bits, print no eye width on any bit error or wrong edge count) stands in the model's pending entry |
| C3: idle not tested at the top of the tau range | idle at itau_max = 0.3 uA, the top of the stated range (S) | idle_ua 0.721 uA at ff_hot (itau included; vcp takes no branch) | met |

Second review, in short (cases that held for the plan):

- **C1.** link_prbs's 5 ns preset never lets vcm fall, so only a cold start shows whether the
  receiver is ready when data comes after a real idle. It held: at tt the Schmitt input was
  still 16 mV off its bias 500 ns after enable, with vcm 14 mV low, and at ss_cold worse. Kept
  as two project rows on link_edges (errors, wake_ns), which now hold at every corner.
- **C2.** An eye taken from rxout's edge times alone cannot see a lost pulse. Holds for the
  plan; the model is not built, and its entry on signoff/pending carries the rule.
- **C3.** itau counts in idle, and the chip may be set to the fast end of the tau range. The
  idle bench runs at the top of the stated range (0.3 uA) and still holds 1 uA.
