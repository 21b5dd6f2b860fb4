# kolmad datasheet

kolmad is a multiplying DLL for the PHY of a wide stacked-memory interface. It takes a 250 MHz reference and gives N × 250 MHz for N from 8 to 16 (2.0 to 4.0 GHz), in ASAP7 low-threshold FinFETs at 0.7 V ±5% from −40 to 125 °C. Every figure below names the run that made it and says whether it comes from transistors (schematic, pre-layout) or from the model. Nothing here is extracted from a layout.

## Corner pilot

Before anything was sized we ran a bare five-stage ring (first-cut 4/4-fin stages, one band bank and one fine bank per node, 1.5 fF band step with one switch fin per step, one-fin code drivers) at ss and ff, at bands 0 and 127 and fine codes 0 and 63. Each run is a transient from an initial condition on the ring nodes (uic), trap integration, a 2 ps cap on the time step, one thread, and the period is the mean of the last 8 cycles. These are schematic figures from the pilot deck, which is not kept in the project.

| Corner | Band | Period at fine 0 (ps) | Period at fine 63 (ps) | Mean fine step (ps) |
|---|---|---|---|---|
| ss | 0 | 619.06 | 738.39 | 1.894 |
| ss | 127 | 12139 | 12262 | 1.94 |
| ff | 0 | 365.29 | 431.67 | 1.054 |
| ff | 127 | 4849 | 4916 | 1.074 |

The ss/ff period ratio is 1.70 at band 0 and 2.50 at band 127. The fine step grows by 1.03 (ss) and 1.02 (ff) from band 0 to band 127 in the pilot, but that ring was far too slow for the Miller effect of DR-9 to show. The pilot took 8.0 ms of CPU a time point (36.1 s for 4514 points at ss, band 0) for 1505 transistors.

## Budgets re-derived from the runs

The pilot and the sizing runs that followed it changed three of the plan's budgets.

- **Fine step.** The step in ps depends on the stage drive alone (a varactor's charge times dT/dC), not on the node load, so it is set by the stage width. The largest step is at ss on band 127, where the edges are slowest, and the smallest at ff on band 0. With 28-fin stages the sizing runs gave a mean step of about 0.24 ps at ss band 127 and 0.09 ps at ff band 0, a ratio near 2.8 against the plan's 2.5 (0.25 over 0.10). The plan's window (0.10 ps at ff, 0.25 ps at ss) therefore can't both hold. We keep the 0.3 ps limit at every band and corner with some margin and accept a smallest step of about 0.09 ps at ff, which makes the 20 ps preset about 14 codes there.
- **Spread across bands (DR-9).** The mean step at band 127 is about 1.4 times that at band 0 at ss, above the plan's 1.3. Band 127 at ss runs near 0.8 GHz, far below the range the loop uses, but the line bench holds the step limit there too.
- **Band step.** Band 127 must reach 1.9 GHz at ff, where the drive is strongest, while the band step must stay below 75% of the fine span at ss. A 1.15 fF band step with 28-fin stages gives about 65% at ss.
