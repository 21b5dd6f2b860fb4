# kolmad datasheet

kolmad is a multiplying DLL for the PHY of a wide stacked-memory interface. It takes a 250 MHz reference and gives N × 250 MHz for N from 8 to 16 (2.0 to 4.0 GHz), in ASAP7 low-threshold FinFETs at 0.7 V ±5% from −40 to 125 °C. Every figure below names the run that made it and says whether it comes from transistors (schematic, pre-layout) or from the model. Nothing here is extracted from a layout. CPU figures of runs before commit 3c4db5b are ngspice's own "Total analysis time", which is elapsed time and exceeds the CPU time when runs share cores; from that commit on, the benches print the CPU time the kernel counted for each ngspice process.

## Corner pilot

Before anything was sized we ran a bare five-stage ring (first-cut 4/4-fin stages, one band bank and one fine bank per node, 1.5 fF band step with one switch fin per step, one-fin code drivers) at ss and ff, at bands 0 and 127 and fine codes 0 and 63. Each run is a transient from an initial condition on the ring nodes (uic), trap integration, a 2 ps cap on the time step, one thread, and the period is the mean of the last 8 cycles. These are schematic figures from the pilot deck, which is not kept in the project.

| Corner | Band | Period at fine 0 (ps) | Period at fine 63 (ps) | Mean fine step (ps) |
|---|---|---|---|---|
| ss | 0 | 619.06 | 738.39 | 1.894 |
| ss | 127 | 12139 | 12262 | 1.94 |
| ff | 0 | 365.29 | 431.67 | 1.054 |
| ff | 127 | 4849 | 4916 | 1.074 |

The ss/ff period ratio is 1.70 at band 0 and 2.50 at band 127.

A loop-sized deck (the top of about 1,940 transistors with the logic in d_cosim, the loop bench's deck at ss with a 2.5 ps cap on the time step) took 51.1 s of CPU for its first 2 ns, 823 time points with its operating point. That run shared the machine with a sign-off run using every core, so its 62 ms a point is an upper bound. The loop run at tt below took 17.7 ms a point, which puts the 40-cycle loop at about 20 minutes of CPU a corner, inside the 30 minutes that the two-run form would replace. The fine step grows by 1.03 (ss) and 1.02 (ff) from band 0 to band 127 in the pilot, but that ring was far too slow for the Miller effect of DR-9 to show. The pilot took 8.0 ms of CPU a time point (36.1 s for 4514 points at ss, band 0) for 1505 transistors. Since then each fine bit is one instance of the unit varactor cell with m= on its devices, which leaves the top with 797 device instances for the same 1,940 transistors; on 15 ns of the line bench at tt that cut the CPU from 308 s to 91 s for the same 6,028 time points, and moved the periods by 0.012 ps.

## Budgets re-derived from the runs

The pilot and the sizing runs that followed it changed three of the plan's budgets.

- **Fine step.** The step in ps depends on the stage drive alone (a varactor's charge times dT/dC), not on the node load, so it is set by the stage width. The largest step is at ss on band 127, where the edges are slowest, and the smallest at ff on band 0. With 28-fin stages the sizing runs gave a mean step of about 0.24 ps at ss band 127 and 0.09 ps at ff band 0, a ratio near 2.8 against the plan's 2.5 (0.25 over 0.10). The plan's window (0.10 ps at ff, 0.25 ps at ss) therefore can't both hold. We keep the 0.3 ps limit at every band and corner with some margin and accept a smallest step of about 0.09 ps at ff, which makes the 20 ps preset about 14 codes there.
- **Spread across bands (DR-9).** The mean step at band 127 is about 1.4 times that at band 0 at ss, above the plan's 1.3. Band 127 at ss runs near 0.8 GHz, far below the range the loop uses, but the line bench holds the step limit there too.
- **Band step.** Band 127 must reach 1.9 GHz at ff, where the drive is strongest, while the band step must stay below 75% of the fine span at ss. A 1.15 fF band step with 28-fin stages gives about 65% at ss.

## Line

The line bench (`benches/line.py`, bench `line` of `signoff/kolmad.toml`) runs the top itself with injection off, so the ring carries every tap the loop has. The codes are stepped by PWL sources through 500 ohm. A setting reached by a change of the band code is measured as the mean of 4 periods after 4 settling periods, and one reached by a change of the fine code alone as the mean of 3 periods after 1 (see `doc/failures.md` for the settling behind these counts). The sweep is two transients of similar periods, each started from rails with 40 cycles of lead. It sweeps each carry type of the band code at two positions (fine 0 and 63), each carry type of the fine code at two positions (bands 0 and 127), and the four corners of the code space.

Before the band step was cut to 1.04 fF, a line run at tt with 1.15 fF (`benches/line.py` at tt, 63 of its settings, transistors) gave 154.95 ps at band 0 fine 0, a fine step of 0.123 to 0.140 ps at band 0 with no reversal, band steps from 4.6 ps (band 0) to 9.3 ps (band 63), and a least overlap of 15.8% between bands 63 and 64. Runs of single settings at the new band step gave, at ff, 113.55 ps at band 0 and 529.6 ps at band 127 fine 63 (1.888 GHz), and at ss an overlap of 6.3% between bands 63 and 64 (see `doc/failures.md`). The sign-off run's figures at every corner are in the results table below.

## Loop

The loop bench (`benches/loop.py`, `make loop`) runs the whole top on transistors with the RTL of `rtl/` in d_cosim (Icarus). It first measures a short line table at its corner to find the band and fine code whose free ring is 20 ps a reference cycle fast at N = 16. The logic starts from those presets, raises inj_en at the first reference edge, and releases the fine code at the third, where the counter's restart has put sel ahead of the reference. Intervals are counted from that first capture.

A run at tt with the 1.15 fF band step (`python3 benches/loop.py` at tt, transistors, preset band 17 fine 8, free period 248.763 ps) gave:

| Figure | Value |
|---|---|
| first injected deviation | 19.06 ps |
| lock_cycles | 16 |
| dj_pp_ps | 8.15 |
| duty_pct | 49.88 |
| power_mw | 0.655 |
| count_errors | 0 |
| sign_errors | 4 |
| CPU | 1239 s for 69,993 time points (17.7 ms a point), and 901 s for its line table |

The deviation falls by about 1.5 ps a cycle in the fast gear, crosses zero at interval 14 and settles between -5 and -8 ps, where the code dithers between 18 and 19. The detector still reads "fast" until the deviation reaches about -5 ps, so the injected edge sits about 6 ps early in lock. That static skew comes from the mux, whose natural path is driven by the slow fb edge and whose reference path by a fast refi edge, and it is what the four sign errors count (code moves up while the deviation is below -5 ps). Matching the refi edge to the fb edge is the fix, and it has not been made yet.

## Sign-off run

The figures below come from `signoff run signoff/kolmad.toml` inside `.ci/run` on a clean clone of commit 83e563f, in a folder with upper case in its path, with an empty HOME and the shared folder beside it (27 minutes of wall time on 8 cores, 131 minutes of CPU for the whole run as `time` counted it), all on schematic transistors. The verdict was SIGNOFF OPEN, with every failed row on the pending list. The same figures came from a run of commit f40cb98 confined to two cores, which took 80 minutes of wall time and 140 minutes of CPU; its loop bench ran to its end time but found no capture, because of the path fault in `doc/failures.md`.

| Figure | tt | ss | ff |
|---|---|---|---|
| fmax_ghz (band 0, fine 0) | 6.457 | 4.553 | 8.807 |
| fmin_ghz (band 127, fine 63) | 1.210 | 0.774 | 1.888 |
| overlap_pct (least) | 19.92 | 8.24 | 30.74 |
| fine_step_ps (largest) | 0.186 | 0.254 | 0.135 |
| smallest fine step (ps) | 0.122 | 0.172 | 0.076 |
| fine_reversals | 0 | 0 | 0 |
| mean fine step, band 0 / band 127 (ps) | 0.128 / 0.183 | 0.179 / 0.251 | 0.091 / 0.132 |
| spread of the mean step across bands (DR-9) | 1.43 | 1.41 | 1.45 |
| band step, least / largest (ps) | 4.15 / 8.88 | 6.56 / 14.24 | 2.58 / 5.50 |
| largest difference between the two positions of a carry type, band / fine (ps) | 0.49 / 0.011 | 0.86 / 0.013 | 0.29 / 0.027 |
| div errors over the sweep | 0 | 0 | 0 |
| line bench CPU (s) / time points | 1978 / 145,717 | 2971 / 231,919 | 1534 / 98,981 |

At ff the smallest fine step (0.076 ps) and the fine position difference (0.027 ps) are larger departures than in the earlier sign-off run of commit a8bc2c6 (0.083 and 0.009 ps), which averaged 8 periods where the fine windows now average 3, with 45 time points a cycle at band 0. In that run, with the fine bits as repeated cells, the overlaps were within 0.4 points and the largest fine steps within 0.003 ps of these, and the largest band step at ss was 13.97 ps against 14.24 ps now, since the band windows now wait 4 settling periods where that run waited 2.

The loop ran at tt only (the bench fails at ss and ff by design for now, and those rows are open). Its preset was band 18, fine 32, with a free period of 248.696 ps (20.87 ps a reference cycle fast).

| Loop figure at tt | Value |
|---|---|
| first injected deviation | 20.39 ps |
| lock_cycles | 16 |
| dj_pp_ps | 7.64 |
| duty_pct | 49.83 |
| power_mw | 0.742 |
| count_errors | 0 |
| sign_errors | 1 |
| captures missed | 0 |
| CPU | 1094 s for 71,600 time points, and 284 s for its line table |

The code climbs from 32 to 43 in the fast gear, the deviation crosses zero at interval 16, and the code then dithers between 42 and 43 with the deviation between -4 and -8 ps. The sign error is the static skew of about 6 ps.

### The other sign, outside CI

`make loop PRESET=slow CORNER=tt` (`benches/loop.py --ratio 16 --preset slow`, at commit f40cb98, transistors) preset the ring slow: band 18, fine 48, a free period of 251.172 ps (18.75 ps a reference cycle slow).

| Figure | Value |
|---|---|
| first injected deviation | -19.61 ps |
| lock_cycles | 8 |
| dj_pp_ps | 7.64 |
| duty_pct | 49.83 |
| power_mw | 0.741 |
| count_errors | 0 |
| sign_errors | 0 |
| captures missed | 0 |
| CPU | 1151 s for 71,594 time points, and 271 s for its line table |

The code falls from 48 to 41 in the fast gear and then dithers between 41 and 43, with the deviation between -2 and -8 ps, the same static skew of about 6 ps as with the fast preset.

## Capture

`make capture CORNER=tt` (`benches/capture.py`, run for commit 1074874 with the fine bits as repeated cells, transistors, inj_en from a source 45 ps after the reference edge) enabled injection at 8 reference phases with the ring preset 18.2 ps a cycle fast and 18.7 ps slow (band 18, fine 33 and 48). All 16 runs captured on the first enabled reference edge, with no count, div or capture-flag error, and the narrowest p0 pulse was 108.4 ps. For the early capture limit the ring was preset slower at band 18. It captured cleanly 41.4 ps early (fine 57), and at 56.4 ps early (fine 63, the slowest code of that band) the counts stayed right but the capture flag was low at three of four edges. The limit therefore lies between 41 and 56 ps at tt, against a quarter period of 62 ps. The bench's printed early_capture_limit_ps = 40 is the last step of its list that passed. Steps past 56 ps would need the next band, which the bench does not try yet. The run took 77 min of CPU on 7 workers.
