# kolmad datasheet

kolmad is a multiplying DLL for the PHY of a wide stacked-memory interface. It takes a 250 MHz reference and gives N × 250 MHz for N from 8 to 16 (2.0 to 4.0 GHz), in ASAP7 low-threshold FinFETs at 0.7 V ±5% from −40 to 125 °C. It is pre-layout IP. Every figure below names the run that made it and says whether it comes from transistors (the schematic in ngspice, pre-layout) or from the loop model. No layout has been drawn, so no figure comes from extraction.

## Function

A ring of five inversions, the injection mux and four ring stages, runs at N times the reference. Once every reference cycle the counter switches the mux from the ring's own feedback (fb) to the buffered reference (refi), so the reference edge takes the place of one ring edge and the phase error the ring has built up is thrown away. What is left is a period error. The detector samples fb at refs and tells the logic whether the ring is slow (bb high) or fast, and a digital fine-code loop trims the ring until the injected cycle matches the others. The output is taken from p3 through a buffer of three inversions, so clk_out rises with the injected p0 edge.

```
 ref_in -R- ref_buffer --refi-----------------------------+
               | '-refs--> saff <--fb--+                  v
               |            | bb       |           +------------+ p0       p1       p2       p3       p4=fb
               '-refc-+     v          '-----------| inject_mux |--+-->inv--+-->inv--+-->inv--+-->inv--+
                      v  +-------------+           +---^-----^--+  |                          |        |
          registers <--> | kolmad_ctrl |               |sel  |selb |  every node carries a    |        |
                      |  |    (RTL)    |           +---+-----+--+  |  band and a fine bank    |        |
                      |  |             |<-- div ---|            |<-+ p0 (arming)              |        |
                      |  |             |<-- capt --|  counter   |<-- p3 (clock) --------------+        |
                      |  +-------------+           |            |<-- fb (release) ---------------------+
                      |                            +------------+
                      '-- band, fine, ndiv, inj_en --> banks, counter
                                         out_buffer <-- p3 --> clk_out (20 fF)
```

Every ring node carries a 7-bit band bank for the coarse range and a 6-bit fine bank. In the band bank each capacitor has one plate on VSS, and a transmission gate switches the other plate onto the node, so an off bit shows the node only the gate's drain side. The bank steps by 1.5 fF (1.5 to 112 fF), each bit sized so that its switched part, with its own plate share, its wire and the gate's parasitics, is binary, and each gate has 3 fins a step on each side. The fine bank is built of NOR2 varactor units, one instance a bit with the bit's units as a multiplier. Each fine code line enters its bank through a resistor scaled inversely with the bit's units (32 kΩ on bit 0 down to 1 kΩ on bit 5), so every line has a time constant of about 6 ps and the weights stay binary. One set of code drivers at the head of the code channel (`band_driver`, `fine_driver`) serves the five band banks and the five fine banks. The ring stages have 65 fins and each mux branch 130.

The reference buffer gives three branches: refi into the mux, refs to clock the detector and refc for the logic. refi carries a band replica, capacitors switched by the band code in the band bank's arrangement (0.358 fF a band unit, with 11 fF fixed), so that refi's edge slows with the band as fb's does. The detector (`saff`) compares fb with a copy of the ring's threshold (`vth_replica`) at each refs edge.

The counter is clocked from p3, two ring stages ahead of p0, and also taps fb and p0. It divides by N, arms the select only once its p0 tap reads low, and drives both sel and selb, with selb taken from sel so that sel leads selb on both edges (make before break). The release waits for fb and refi. The counter also gives div, which the band search counts, and capt, the capture flag, which samples selb on refi's fall and tells the logic whether the injected edge followed the reference.

The logic (`kolmad_ctrl`) runs on refc and brings the loop from reset to lock by itself: a band calibration and search with injection off, then the fine loop in a fast gear and a slow one, band steps when drift runs the fine code to a rail, and a relock from a predicted band when N changes. A band step in lock restarts the fine code on the fast side of the learned width (45/64 of it toward a faster band, 91/64 toward a slower one, for band steps that spread by up to 1.42), so that the reference lands late, and an NDIV write or a restart clears the width (DR-32).

## Ports

The analog top is the subcircuit `kolmad` in `analog/kolmad.sp`.

| Port | Direction | Function |
|---|---|---|
| ref_in | input | Reference clock, 250 MHz (driven from a 500 Ω source in the testbenches) |
| clk_out | output | N × f_ref, from p3 through the output buffer, characterized into 20 fF |
| refc | output | Buffered reference, the clock of the logic |
| bb | output | Detector decision at refs, high when the ring is slow |
| capt | output | Capture flag, high when the injected edge followed the reference |
| div | output | Counter output for the band search's counts |
| b0 to b6 | input | Band code |
| f0 to f5 | input | Fine code |
| n0 to n4 | input | Ratio N |
| inj_en | input | Injection enable |
| vdd, vss | supply | 0.7 V ±5% |

The logic is the module `kolmad_ctrl` in `rtl/`, clocked by refc.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | refc |
| rst_n | input | 1 | Asynchronous reset, active low |
| bb, capt, div | input | 1 each | From the analog top |
| addr | input | 4 | Register address |
| wdata | input | 16 | Write data |
| we | input | 1 | Write enable |
| rdata | output | 16 | Read data, registered |
| band | output | 7 | To b0 to b6 |
| fine | output | 6 | To f0 to f5 |
| ndiv | output | 5 | To n0 to n4 |
| inj_en | output | 1 | To inj_en |
| gear | output | 1 | High in the slow gear |
| lock | output | 1 | Lock flag |
| fail | output | 1 | Failure, held until a restart |

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 0.665 to 0.735 V (0.7 V ±5%) |
| Temperature | −40 to 125 °C |
| Reference | 250 MHz |
| Ratio N | 8 to 16 |
| Output | 2.0 to 4.0 GHz into 20 fF |

The figures are judged at three corners and four crossings. Wire loads come from the floorplan (`doc/floorplan.md`) and are also run doubled. The band capacitors and wire loads scale by cspread and the line resistors by rspread.

| Corner | Process | Supply (V) | Temperature (°C) | cspread | rspread |
|---|---|---|---|---|---|
| tt | tt | 0.70 | 25 | 1.0 | 1.0 |
| ss | ss | 0.665 | 125 | 1.1 | 1.15 |
| ff | ff | 0.735 | −40 | 0.9 | 0.85 |
| ss_cold | ss | 0.665 | −40 | 1.1 | 1.15 |
| ff_hot_low | ff | 0.665 | 125 | 0.9 | 0.85 |
| ss_cap_low | ss | 0.665 | 125 | 0.9 | 0.85 |
| ff_cap_high | ff | 0.735 | −40 | 1.1 | 1.15 |

## Start-up and registers

The register map, the start-up sequence, NDIV writes and the overrides are given in `doc/registers.md`. In short, after reset the state is idle, and setting CTRL.enable starts a 64-cycle wait, the band calibration and search with injection off, then acquisition in the fast gear from fine code 0 and tracking in the slow gear, where STATUS.lock rises. A valid NDIV write relocks from a band predicted from the last lock (a full search before the first lock). Failures (ratio, range or timeout) show in STATUS and hold inj_en low until CTRL.restart. CTRL also holds injection off, forces a gear or freezes the fine code, and BAND_OVR and FINE_OVR preset the codes, which is how the loop bench starts the loop at a chosen code. The start-up and relock times are in the model table below.

## Performance

Limits marked as the project's own rows are ours, and the others come from the specification. The loop runs at tt only in CI. Figures outside CI are marked as such, and every row that is not met or not built stands in `signoff/pending`.

### Range and resolution

Line bench, transistors, in the two-core sign-off run of 964bb2b, where the fine bank's line resistors take the corners' rspread (1.0, 1.15 and 0.85).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Band 0 fine 0 (GHz) | 6.013 | 4.298 | 8.235 | at least 4.0 |
| Band 127 fine 63 (GHz) | 1.296 | 0.855 | 1.940 | at most 2.0 |
| Least band overlap (%) | 38.5 | 33.4 | 43.0 | at least 15 |
| Largest fine step (ps) | 0.169 | 0.225 | 0.138 | at most 0.3 |
| Band step spread, largest over smallest | 1.41 | 1.45 | 1.36 | at most 1.5 (project's own row) |
| Smallest fine step (ps) | 0.092 | 0.135 | 0.039 | |
| Band steps, largest and smallest (ps) | 5.35, 3.80 | 8.39, 5.79 | 3.45, 2.54 | |
| Fine codes that reverse | 0 | 0 | 0 | 0 |

With every wire doubled (`benches/line.py`, outside CI, transistors):

| Figure | tt, 2× | ss, 2× | ff, 2× | Limit | Run |
|---|---|---|---|---|---|
| Band 0 fine 0 (GHz) | 5.688 | 4.035 | 7.853 | at least 4.0 | circuits of 4a6afe1 |
| Band 127 fine 63 (GHz) | 1.246 | 0.821 | 1.871 | at most 2.0 | circuits of 4a6afe1 |
| Least band overlap (%) | 26.0 | 18.5 | 32.4 | at least 15 | circuits of 4a6afe1 |
| Largest fine step (ps) | 0.172 | 0.217 | 0.141 | at most 0.3 | circuits of 4a6afe1 |
| Fine codes that reverse | 0 | 0 | 0 | 0 | circuits of 4a6afe1 |
| Band step spread | 1.29 | 1.28 | 1.30 | at most 1.5 (project's own row) | df4f708 (tt, ff), 3223d9b (ss) |
| Smallest fine step (ps) | 0.078 | 0.113 | 0.054 | | df4f708 |
| Band steps, largest and smallest (ps) | 5.16, 4.00 | 8.01, 6.23 | 3.34, 2.56 | | df4f708 |
| CPU (s), time points | 553.4, 52,903 | 635.4, 62,976 | 499.2, 45,630 | | df4f708 |

At the four crossings (`benches/line.py --workers 1`, outside CI, transistors, on 799fc01, whose ring cells 927bccc carries unchanged, with the period guesses of 78e90b7), on the transmission-gate bank before the shared code drivers:

| Figure | ss_cold | ss_cap_low | ff_hot_low | ff_cap_high | Limit |
|---|---|---|---|---|---|
| Band 0 fine 0 (GHz) | 4.967 | 4.378 | 6.441 | 8.202 | at least 4.0 |
| Band 127 fine 63 (GHz) | 0.978 | 0.981 | 1.516 | 1.714 | at most 2.0 |
| Least band overlap (%) | 28.7 | 41.2 | 41.5 | 27.0 | at least 15 |
| Largest fine step (ps) | 0.191 | 0.222 | 0.145 | 0.163 | at most 0.3 |
| Band step spread | 1.48 | 1.36 | 1.32 | 1.45 | at most 1.5 (project's own row) |
| Fine codes that reverse | 0 | 0 | 0 | 0 | 0 |

With threshold mismatch (10 mV sigma, 20 seeds, band 0 at tt, transistors, outside CI), the largest fine step is 0.107 ps with the floorplan's wires and 0.109 ps with doubled wires, with no reversal (`make wireload` on de6833a, the bottom-plate band bank). The smallest step was last recorded on the benches of cf014a6, before the re-size for the device parasitics: 0.111 ps (seed 7), beside a largest step of 0.143 ps (seed 17), against 0.3 ps.

### Loop

Loop bench (`benches/loop.py`), transistors with the RTL in d_cosim, the model where named, outside CI on 26b93fd with the counter's p0-armed select and the counter-driven skew run. The tt column at N = 16 is the run that CI repeats. A cycle counts as locked when its injected-cycle deviation lies within 5 ps of the mean over intervals 31 to 40, the ring's last cycle before the injection (read on clk_out's falls) lies within 1 ps of its other cycles, and the settled deviation lies within 5 ps of the skew run's zero.

| Figure | tt, N = 16 | ss, N = 16 | ff, N = 16 | tt, N = 8 | ff, N = 8 | ff, N = 12 | Limit (N = 16) |
|---|---|---|---|---|---|---|---|
| Preset band, fine | 19, 28 | 2, 47 | 43, 33 | 72, 16 | 123, 33 | 70, 27 | |
| First injected deviation (ps) | 19.30 | 18.78 | 18.89 | 19.85 | 19.51 | 19.26 | 20 ± 2 (preset) |
| Reference cycles to lock (model) | 15 (15) | 15 (17) | 15 (15) | 25 (23) | 24 (23) | 20 (18) | at most 30 |
| Wrong edge counts, code moves away from lock | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| Ring's last cycle before the injection, against the others (ps) | +0.03 | −0.06 | +0.04 | −0.05 | −0.21 | +0.02 | within 1 (project's own) |
| Settled deviation less the skew run's zero (ps) | +0.39 | +2.77 | +0.05 | −1.09 | −0.99 | −1.00 | within 5 (project's own) |
| Static skew at the loop's band (ps, skew run) | −0.052 | −4.563 | +2.003 | +0.268 | +4.009 | +2.250 | |
| selb ahead of refi's fall in the skew run (ps) | 46.7 | 19.9 | 61.6 | 146.2 | 164.8 | 93.3 | |
| Deterministic jitter in lock, pp (ps) | 4.14 | 7.10 | 3.73 | 2.43 | 4.84 | 4.08 | at most 10 (stretch 6) |
| Duty cycle (%) | 49.65 | 49.56 | 49.45 | 49.53 | 49.25 | 49.37 | 45 to 55 (stretch) |
| Settling difference, model against transistors (%) | 0 | 13.3 | 0 | 8 | 4.2 | 10 | at most 20 |
| Spread of the injected edge's delay after ref_in (ps) | 0.322 | 0.117 | 0.314 | 0.227 | 0.479 | 0.390 | at most 1 (project's own) |
| Power (mW) | 1.530 | 1.172 | 2.284 | 1.357 | 2.110 | 2.169 | at most 6 at tt |
| d_cosim "time is behind" reports, largest gap (ps) | 5, 0.076 | 1, 0.049 | 20, 0.596 | 0, 0 | 0, 0 | 24, 0.375 | under the decision margin |
| CPU (s): settling, jitter, table, skew run | 986, 603, 248, 287 | 925, 584, 233, 291 | 1,005, 674, 265, 306 | 884, 362, 554, 519 | 934, 362, 534, 547 | 969, 536, 379, 375 | |

The same bench on the counter of c37ae7f, before the p0-armed select, gave at tt, N = 8, a last cycle 17.3 ps long, the settled deviation 19.7 ps from the skew run's zero, 6 code moves away from lock and 20.4 ps of dj, and no lock by this rule (Design failures, "Select switched while p0 was falling at 2 GHz"). The loop at ss with doubled wires was last run on da64fc6 (`signoff/pending`, wireload-skew).

### Start-up, relock and tracking

Model bench (`benches/model_bench.py --write`), outside CI on 60ac846, whose circuits are those of 26b93fd. Cold start, relock and the bandwidths come from the model, fitted at each corner from the bench's own transistor runs, with the RTL in Icarus. The other rows are transistor runs of the whole top. The parameter sets in `tests/cases` are those of this run.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Cold start, worst of 9 ratios by 8 phases (µs, model) | 5.116 | 4.860 | 5.740 | at most 10 |
| Relock, worst of 4 changes of N by 8 phases (µs, model) | 1.516 | 1.668 | 1.564 | at most 2 |
| Fast-gear bandwidth (MHz, model) | 21.3 | 24.2 | 21.5 | at most 25 |
| Slow-gear bandwidth (MHz, model) | 0.512 | 0.468 | 0.441 | at most 1 |
| Table against the top's free run at the 4 GHz code (fine codes) | 0.037 | 0.032 | 0.043 | at most 0.5 (project's own row) |
| Static skew at the 4 GHz band (ps, counter-driven skew run) | −0.089 | −4.468 | +2.029 | |
| selb and sel ahead of refi's fall in that run (ps) | 46.7, 57.4 | 20.0, 34.7 | 61.6, 69.6 | |
| Capture sweep, largest distance from the held delay (ps) | 0.578 | 0.191 | 0.241 | at most 1 (project's own row) |
| Capture flag errors | 0 | 0 | 0 | 0 (project's own row) |
| Early capture limit, largest clean trial (ps) | 34.56 (lost at 49.37) | 18.94 (the band's slowest code) | 29.06 (the band's slowest code) | |
| Fine step at the 4 GHz band (ps) | 0.131 | 0.148 | 0.101 | |
| CPU (s) | 1,206 | 946 | 1,139 | |

A case or trial counts as captured only where selb was already low at the mux when refi fell (Design failures, "Capture flag against an edge set by a late select"). At ss −40 °C 0.665 V (`tools/wireload.py --only counter model --corners ss_cold` on db6e2b1, outside CI, transistors, before the p0-armed select) the capture sweep kept the injected edge within 0.95 ps of the held edge's delay with no flag error.

The logic bench on these parameter sets runs 461 cases with two listed misses (`signoff/pending`, logic-drift-ndiv-tt and logic-rails-ss), no missed injection and 7.8 ps of least capture margin after a band step (RTL in Icarus against the model, run outside CI on 964bb2b's sets). No output is unknown after reset.

### Capture and select timing

The loop's 20 ps preset puts the ring fast, on the side where capture is not limited. A ring slower than the early capture limit is not captured on that edge, and the model, which carries the limit, reaches lock in every cold start and relock above. The capture bench (`make capture CORNER=tt`, run for commit 1074874 with the fine bits as repeated cells, transistors, inj_en from a source 45 ps after the reference edge) enabled injection at 8 reference phases with the ring preset 18.2 ps a cycle fast and 18.7 ps slow (band 18, fine 33 and 48). All 16 runs captured on the first enabled reference edge, with no count, div or capture-flag error, and the narrowest p0 pulse was 108.4 ps.

The select is armed only once the counter's tap reads p0 low, and selb is sel inverted, so sel leads selb on both edges. The counter bench's ring runs (`make counter`, `benches/counter.py --ring-only`, outside CI, transistors, on the counter of 49fd16a, and at ss −40 °C 0.665 V on 26b93fd, before the arm's end at the next clk fall) put the counter, clocked by p3, into the skew deck at the 4 GHz and the 2 GHz band, with fb at the detector's flip and eight ring cycles a reference, and read three injections each. The hold is the least time from p0's fall through 10% of the supply to the first select edge. The gaps are selb's fall less sel's rise on arming and selb's rise less sel's fall on release.

| Figure | tt | ss | ff | ss −40 °C 0.665 V (26b93fd) |
|---|---|---|---|---|
| selb and sel ahead of refi's fall, 4 GHz (ps) | 47.6, 58.4 | 20.3, 34.9 | 62.5, 70.5 | 30.6, 44.1 |
| selb and sel ahead of refi's fall, 2 GHz (ps) | 148.1, 158.7 | 127.5, 142.1 | 165.3, 173.1 | 129.3, 142.8 |
| Hold after p0 is down, 4 and 2 GHz (ps) | 24.4, 16.1 | 42.2, 26.7 | 14.9, 3.3 | 36.2, 26.9 |
| Arming gap, 4 and 2 GHz (ps) | 10.8, 10.7 | 14.7, 14.6 | 8.0, 7.9 | 13.5, 13.4 |
| Release gap, 4 and 2 GHz (ps) | 10.6, 10.0 | 14.4, 13.9 | 7.8, 7.1 | 13.0, 12.5 |
| p0 at the arming edges, highest, 4 and 2 GHz (mV) | 17.0, 36.0 | 10.3, 23.8 | 27.7, 60.7 | 12.4, 24.1 |
| p0 at the release edges, lowest, 4 and 2 GHz (mV) | 652.8, 535.8 | 639.2, 569.7 | 645.6, 462.3 | 638.1, 558.3 |
| CPU (s) | 467.4 | 651.2 | 477.8 | 493.8 |

Both select edges come in the right order everywhere, and p0 is below 10% of the supply at every arming edge. The release waits for fb and refi only, so at the 2 GHz band, and at ff at 4 GHz, it comes while p0 is still rising (63 to 86% of the supply at 2 GHz and 88% at ff at 4 GHz, against 90%); sel falls first there, and the ring branch's pull-up joins the reference branch's before that one leaves (`signoff/pending`, select-release-rising). selb's 20.0 ps lead at ss at 4 GHz is also the early capture margin there.

The counter bench's division, start and lock runs (`benches/counter.py`, outside CI, transistors) clock each corner's division runs at that corner's own fastest ring, band 0 rounded up. On the counters of 863fd73 (tt, ss and ss −40 °C 0.665 V) and 43e805f (ff at 8.3 GHz, ss with doubled wires at 4.1 GHz), before the p0 tap, they gave no wrong count, start miss, lock error or sel glitch, with selb 55.4, 24.8, 76.7 and 36.4 ps ahead of refi and the release 43.7, 21.7, 58.3 and 30.9 ps ahead of fb's next rise. On the counter of 26b93fd at ss (outside CI, transistors, 4.4 GHz division clock) they give no wrong count, start miss, lock error or sel glitch, but in the lock run with refi 20 ps ahead of fb's own fall selb leads refi by only 4.5 ps, and the release comes 8.2 ps ahead of fb's next rise (`signoff/pending`, early-capture-ss). The other corners were not rerun.

### Beyond the early capture limit

A reference that comes earlier than the early capture limit falls before the select has switched. p0 then rises on the select's own edge, which cuts that ring cycle short, and the capture flag reads a miss. The select is released once fb and refi are both low, at the next clk fall (0.3 T after p0's rise), or about 107 ps (ff) after the select has switched with refi low, whichever comes first, so it is never held until refi rises again. The capture bench's `--beyond` runs (`benches/capture.py --beyond` on 3cc5ccf, with the counter of 49fd16a, outside CI, transistors, inj_en from a source) held the ring at a fixed code with the reference early by the model bench's limit (49.37 ps lost at tt, 18.94 ps clean at ss, N = 16) plus 10%, 50% and a whole ring period, for eleven reference edges:

| Figure | tt, +10% | tt, +50% | tt, +100% | ss, +10% | ss, +50% | ss, +100% |
|---|---|---|---|---|---|---|
| Reference early a cycle, from the run's own free period (ps) | 81.8 | 183.5 | 308.1 | 52.7 | 154.1 | 277.2 |
| p0's rise after selb's fall on a miss (ps) | 21.0 | 21.2 | 21.7 | 24.0 | 24.2 | 24.6 |
| Select's lag after refi's fall, added each cycle (ps) | 26.8 | 125.4 | 246.0 | 25.6 | 123.8 | 243.3 |
| Narrowest fb pulse on a miss (ps) | 76.0 | 76.1 | 76.2 | 102.6 | 102.9 | 103.0 |
| Captures and misses after the first capture | 0, 9 | 0, 9 | 1, 8 | 0, 10 | 0, 10 | 1, 9 |
| Longest clk_out interval (ring periods) | 1.00 | 1.00 | 8.31 | 1.00 | 1.00 | 8.56 |

Every missed cycle gives N or N − 1 ring edges and one div edge, with no runt on fb and no stall, and the detector's decisions beat (0111000011 at tt, +10%), because it compares a free ring with the reference. The ring keeps the phase the select gave it, so the select's lag grows each cycle by the reference's early amount less what the cut-short cycle advanced the ring (55 to 62 ps at tt, 27 to 34 ps at ss). Once the lag reaches refi's high half, as in the +100% runs after seven and eight cycles, the select waits for refi's next fall like a late reference, and that edge is captured after a hold of about half a reference period. The same runs on the counter of 872f877 (on fe0b1ba) behaved alike, with one such hold at +100% (7.84 ring periods at tt and 8.56 at ss). At ff with N = 9 (2.25 GHz, `--beyond 80 --ratio 9`) the select's own pulse dies in the ring at 304 ps early, before fb or the clk tap sees it, and on the counters of 872f877 and 49fd16a the ring was held for 8.73 ring periods in every other reference cycle. The time-out after the select with refi low now releases it, and the cycle that holds the dead pulse lasts 1.47 ring periods (a scratch run of that deck on b5d6ef9's counter, `doc/failures.md`). The loop itself recovers only as fast as its fine loop moves the ring, and the counter does not restart its count after a miss (`signoff/pending`, select-release-no-stall).

### Static skew of the injected edge

Skew bench, outside CI, transistors, on the cells of c3b04b5:

| Corner | 4 GHz band (ps) | 2 GHz band (ps) | Band 63 (ps) | Band 64 (ps) | CPU (s) |
|---|---|---|---|---|---|
| tt | −0.02 | −0.72 | −0.73 | −0.77 | 760 |
| ss | −2.61 | −3.72 | −3.23 | −3.48 | 1,044 |
| ff | +1.29 | +3.24 | +1.38 | +1.24 | 853 |

The limit is 1.5 ps either way, so ss at both bands and ff at the 2 GHz band miss (`signoff/pending`, skew-static). The ff line spends 81 bands between 4 and 2 GHz where ss spends 33, and a replica that adds a fixed capacitance a band overcorrects most at ff. With every wire doubled on the bottom-plate line of de6833a (`make wireload`, outside CI) the skew moved by −7.1 ps at tt, −11.1 ps at ss and −4.0 ps at ff, because the refs chain's small stages are loaded mostly by their own wires (`signoff/pending`, wireload-skew). The detector bench (`make detector`, transistors, in `make wireload` on de6833a) puts the detector's sampling instant −0.55 ps from refi at tt, −3.92 ps at ss, +2.15 ps at ff and −3.18 ps at ss −40 °C (DR-24), with no unsettled decision, and clk_out's duty at 49.0 to 49.5%.

### Offset and planted faults

The offset bench gives every transistor of the injection path its own threshold offset (10 mV sigma, seeds 1 to 20) and measures each seed's static skew at the 4 GHz band. The model adds the worst seed's skew to the loop's dither for dj_mismatch (transistors for the skew, the model for the jitter).

| Figure | Stand-in select, in CI | Counter's own select, outside CI | Limit |
|---|---|---|---|
| Nominal skew (ps) | +2.105 | +1.063 (selb 47.3 ps ahead of refi) | |
| Worst skew of 20 seeds (ps) | 6.224 (seed 2) | 5.218 (seed 2) | |
| Sigma over the 20 seeds (ps) | 1.668 | 1.686 | |
| Deterministic jitter with the worst seed's skew, dj_mismatch (ps) | 7.096 | 7.096 | at most 10 |
| CPU (s) | 328.7 | 2,252.3 | |

Both columns are at tt, transistors for the skew and the model for the jitter. The CI column is the two-core sign-off run of 964bb2b, where the seeds take the counter's select drivers behind a source with sel a quarter ring period before ref_in, in a reference of three ring cycles, because the counter-driven seeds cost seven times the CPU and the bench runs three times in CI (`signoff/pending`, offset-select). The other column is `make offset` on the circuits of 26b93fd.

The sign-off run plants four faults, each a patch applied to a copy. In the two-core sign-off run of 964bb2b `tests/faults/refi_driver.patch` moved dj_mismatch to 27.44 ps, while `tests/faults/saff_tail.patch` (the detector's tail at two fins) gave 5.06 ps and is not caught (`signoff/pending`, kolmad:faults:saff_tail). A wrong bit in the counter's wrap logic (`tests/faults/wrap_bit.patch`) gave 9 intervals with a wrong count at each corner in the divider bench, and `tests/faults/ndiv_low_bits.patch` three logic bench failures.

### Power

Supply power in lock, from the loop bench's jitter run (transistors):

| Condition | Power (mW) | Run |
|---|---|---|
| tt, N = 16 (4.0 GHz) | 1.448 | sign-off run of 4a6afe1 |
| ss, N = 16 | 1.169 | `benches/loop.py` on 7e1bd1b, outside CI |
| ff, N = 16 | 2.129 | `benches/loop.py` on 7e1bd1b, outside CI |
| ss with doubled wires, N = 16 | 1.189 | `benches/loop.py` on da64fc6, outside CI |
| tt, N = 8 (2.0 GHz) | 0.610 | `benches/loop.py --ratio 8` on 3c6df47, before the re-size for the device parasitics |
| Reference buffer, detector and output buffer alone, tt | 0.076 | detector bench in `make wireload` on de6833a |

The limit is 6 mW at tt.

### Other rows

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Hand-written cells against the kit's extracted cells, switched, input and output capacitance (%) | within 7.5 | within 7.5 | within 7.5 | at most 10 (project's own row) | parasitics bench on the working tree of the re-size for the device parasitics, outside CI |
| Divided intervals with a wrong count at the fastest ring | | 0 | | 0 | divider bench, `signoff sim` on 1c808a9; the two-core sign-off run of 99da39e gave the same |

## Not built or not met

`signoff/pending` is the list of record. At the time of writing it holds these items:

| Item | State |
|---|---|
| Random jitter (rj) | The noise bench is not built, so random jitter has no figure |
| Route, setup and hold of the logic | The OpenROAD flow script for the logic is not built |
| Layout | None, so no figure is extracted and the layout fault has no run |
| Lock, count, correction sign, jitter, model agreement and edge delay at ss and ff | The loop runs at tt alone in CI, since the two-run form of DR-33 is not built. Outside CI on 26b93fd every one of these rows is met at ss and ff |
| Fine step under mismatch | Outside CI for its CPU |
| Static skew | Misses 1.5 ps at ss at both bands, at ff at the 2 GHz band and at ss −40 °C (skew-static, detector-skew-ss-cold), and with doubled wires (wireload-skew) |
| Whole wire-load run | Not made on the product's circuits (wireload-rerun) |
| Planted detector-tail fault | Not caught by dj_mismatch |
| Miller part of the cell parasitics | Up to 22% off the kit on the smallest gates (cell-parasitics-miller) |
| Jitter run in the slow gear | Not built, the jitter run starts in the automatic gear (DR-34) |
| First-deviation check | Not built, and the cause of the first-cycle offset is not found (DR-35) |
| Logic bench | Two listed misses, the tt drift case with an NDIV write and the ss rail case |
| Offset seeds with the counter's own select | The seeds run on a stand-in select in CI for its CPU (offset-select) |
| Select release at 2 GHz | Comes while p0 is still rising, in the right order (select-release-rising) |
| Early capture at ss | selb leads refi by 20.0 ps at 4 GHz, which the capture limit and the logic bench's margin follow (early-capture-ss) |
| Review items DR-41, DR-43 and DR-45 to DR-48 | Reference path scaling, the band-step kick, and the loss of capture and mode changes are not built |
| Beyond the limit (DR-49) | The counter does not restart its count after a missed capture, and from 68 ps slow at tt the loop misses 22 captures before it captures again (select-release-no-stall) |
| make pnr, noise and datasheet | Not built |

## How the figures were obtained

"Transistors" means the schematic in ngspice 45 with the ASAP7 BSIM-CMG cards, the device parasitics and the floorplan's wires. "Model" means the loop model of `model/`, fitted at each corner from the model bench's own transistor runs, with the RTL in Icarus. Runs in CI come from `.ci/run` on a clean clone, confined to two cores (`taskset -c 0,1`) with an empty HOME, unless a run is named as an eight-core one.

### Device parasitics and wires

The ASAP7 cards carry no junctions and no fringe capacitance, so every hand-written cell carries lumped capacitors by fins and by net, fitted to the kit's extracted cell netlists: 0.018 fF a fin on a gate, 0.0115 fF a fin from gate to drain and 0.0075 fF a fin on a diffusion node off the rails, and 0.031 fF (gate) and 0.027 fF (diffusion) a net for the n devices and again for the p devices on it. The parasitics bench (`benches/parasitics.py`, bench `parasitics`) drives each cell beside its kit counterpart through a source resistance with 25 ps edges and compares the charge they take. The varactor unit switches 65.0 aF against the kit NOR2xp33's 62.3 aF at tt. The output-to-input part alone misses by up to 22% on the smallest gates (INVxp33, NAND2xp33, NOR2xp33), because the kit couples the pin next to the output more than the other, which no rule by fins and nets can carry. The bench prints it as `worst_miller_error_pct`.

`doc/floorplan.md` gives the analog top's floorplan and its long nets, with wire capacitance from the ASAP7 platform's RC settings of the OpenROAD flow scripts. Each long net's wire is a capacitor in the block that drives it, with its length as an instance parameter (p0 to p4 at 17.5 to 26.9 µm and 0.16 fF/µm, refi 3.8 µm, refs 2.6 µm, sel 6.1 µm, clk_out 2.0 µm), and each band capacitor carries 4% of its value to ground on each plate. p3's wire runs on 10 µm to the counter's clock tap. None of the wires needs series resistance.

### Benches and their CPU

Every bench is a plain ngspice deck under `benches/` with a script that writes the small files the deck includes and measures what the deck wrote, and the sign-off runs each as a command bench at its corners. The time-step cap of each run follows its own period: 50 points in the shortest period of the run for period figures (at most 12 ps), 200 for jitter, and 2.5 ps for runs of the whole top with its counter and logic, whose light logic nodes stop ngspice at longer steps. A run that stops is repeated at shorter caps, and a run of the top that finds no operating point with KLU is repeated without it.

| Bench | What it runs | Corners | CPU a corner (s) |
|---|---|---|---|
| line | the ring with every tap of the top, 84 settings in 3 runs, caps 2.4 to 12 ps (51,947, 61,732 and 45,592 points) | tt, ss, ff | 324.3, 374.5, 278.8 |
| loop | preset table (255.9 s) and counter-driven skew run (280.0 s) of the whole top, settling run at 2.5 ps (1,012.7 s, 71,601 points), jitter run at 1.25 ps (605.1 s, 49,354 points) | tt | 2,153.7 (wall 2,274.7) |
| model | line table at the line bench's caps with the 4 GHz band on the whole top (204.0, 218.8, 197.2 s), counter-driven skew run (299.5, 298.8, 331.7 s), capture sweep (350.7, 308.1, 379.2 s) and early capture trials (390.2, 112.2, 263.6 s), then the RTL against the fitted model | tt, ss, ff | 1,244.4, 937.9, 1,171.7 |
| offset | skew of the injection path over 20 seeds on the stand-in select, two workers | tt | 328.7 |
| divider | counter clocked at the corner's fastest ring, N = 16 | tt, ss, ff | 92.4, 117.6, 69.1 |
| parasitics | the hand-written cells beside the kit's extracted cells | tt, ss, ff | 4.1, 4.6, 4.0 |
| logic | `kolmad_ctrl` in Icarus against the three parameter sets, 461 cases | none | 136.4 (wall) |
| counter (outside CI) | ring runs at the 4 and 2 GHz bands on 26b93fd; division at the corner's own fastest ring for every N, start of injection at 8 phases and lock runs on 26b93fd (ss) and earlier counters | tt, ss, ff, ss −40 °C | ring runs 502.7, 688.5, 514.5, 493.8 |
| offset with the counter (outside CI) | `make offset`, the seeds on the counter's own select, on 26b93fd | tt | 2,252.3 |
| detector (outside CI) | reference buffer, detector and output buffer, 200 points a ring cycle, `make wireload` on de6833a | tt, ss, ff | 611.7, 611.5, 619.2 |
| skew (outside CI) | the 4 and 2 GHz bands and bands 63 and 64, on the cells of c3b04b5 with the stand-in select | tt, ss, ff | 760, 1,044, 853 |
| mismatch (outside CI) | fine steps of band 0 over 20 seeds, one worker, `make wireload` on de6833a | tt | 1,240 |

CPU is the kernel's user and system time of the ngspice processes (and, for the logic bench, of Icarus). The figures above are from the sign-off run of `.ci/run` on a clean clone of commit 964bb2b, confined to two cores with an empty HOME, with two of the other six cores running the counter-driven offset bench for its first 23 minutes. Its spec step took 3,931 s, the four planted faults 514 s and the whole `.ci/run` 4,475 s (74.6 minutes), against a budget of 100 minutes, and it ended in SIGNOFF OPEN with exit 0. The CPU of one deck has differed by up to 1.45 between the machines of these runs, so a machine 34% slower would use up the margin. The counter, detector and skew benches take 10 to 30 CPU-minutes a corner, and the mismatch bench 19 CPU-minutes, which the two-core CI cannot hold beside the line and loop benches, so these run outside CI.

### Line

The line bench (`benches/line.py`, bench `line`) simulates the ring with what the top puts on it: the five stages with their banks, the reference buffer into the mux, the output buffer on p3 into 20 fF, the dummy taps on p1 and p2 and the counter's taps, each tap driving the gate capacitance of the stage behind it (0.045 fF a fin), and the detector's input pair as its gate capacitance. It sweeps each carry type of the band code at fine 0 and 63, each carry type of the fine code at bands 0 and 127, and the four corners of the code space. Settings are grouped into runs whose guessed periods lie within 1.6 of each other, and each run's cap is a 50th of its shortest guessed period. A setting reached by a band change is the mean of 4 periods after 4 settling periods, one reached by a fine change alone the mean of 3 after 1, with cubic interpolation of the crossings.

The caps were checked against the whole top at 2.5 ps at tt (`benches/line.py` at tt, 84 settings, caps 3.1, 5.07, 10.16 and 12 ps, 970 s of CPU, against `line.sweep(..., whole_top=True)` of the same settings at 2.5 ps, 3,558 s, both transistors). The fine steps agree to 0.0082 ps at most (0.0032 ps rms), 4% of the 0.19 ps fine step. The periods of the ring deck are 0.1 to 1.4 ps longer (0.7 ps on average) than the whole top's, mostly from trap integration at 50 points a cycle (Design failures, "Early capture limit taken from a run that never captured"). The loop bench and the model bench therefore take their preset codes and tables from the whole top at 2.5 ps.

### Skew and detector

The skew bench (`benches/skew.sp` with `benches/skew.py`, `make skew`) runs the reference buffer, the mux and the detector with their loads, drives fb at swept offsets, and finds the offset at which the detector's decision flips (a coarse sweep of 3 ps steps, then 13 offsets 0.3 ps apart across its bracket). The static skew is the injected p0 edge less the flip plus the natural fb to p0 delay. The band of each frequency comes from the line bench's period guess at the corner, and the loop and model benches run the same measurement at their own band. The detector bench (`make detector`) runs the reference buffer, the detector and the output buffer at 200 points a ring cycle and gives the detector's sampling instant against refi.

### Offset and mismatch

The offset bench (`benches/offset.py`, bench `offset`) also runs at ss and ff and at doubled wires in `make wireload`. The mismatch bench (`benches/mismatch.py`, `make mismatch`) gives every transistor of the ring and its taps its own offset (10 mV sigma, sigma over the square root of m for a merged device with m units, seeds 1 to 20) and sweeps the fine steps of band 0, one step of each carry type (the bench's comments argue why that covers all 63 steps). The argument was tested once with all 63 steps of seed 19 (`make mismatch-full SEED=19`, the bench of commit 5e34256 at tt, transistors, 247 s): the largest step was 0.1375 ps (7 to 8) and the smallest 0.1140 ps (9 to 10), with no reversal, where the carry-type sweep of the same seed gave 0.1495 ps (31 to 32) and 0.1170 ps (3 to 4). Steps of one carry type in the full sweep spread by up to 0.010 ps (bit 3: 0.1292 to 0.1375 ps), and the same step measured in the two sweeps differs by up to 0.017 ps (31 to 32), which is the windows' settling after a change of six bits as much as any departure from superposition. The argument therefore holds to about 0.02 ps, a tenth of a step, far inside the margins to 0.3 ps and to a reversal.

### Divider and counter

The divider bench (`benches/divider.py`, bench `divider`) clocks the counter through ring-stage drivers at the corner's fastest ring (band 0, fine 0, from a short ring sweep) at N = 16, whose wrap uses every bit, and counts the intervals whose edge count is not 16 (row `division`). The counter bench (`benches/counter.py`, `make counter`) runs the division at every N, the start of injection at 8 phases and lock runs, and measures sel and selb against fb and refi.

### Model and logic

The model (`model/`) steps the loop edge by edge: the ring period from T(band, fine) fitted to the model bench's own line table, injection that resets the phase each reference cycle unless the ring is more than the early capture limit slow, the detector with the static skew from the skew run and 1.0 ps rms of noise (a budget figure, not a simulated one), the counter, and drift as a period ramp. The table holds every band carry type at fine 0 and bands 0, 32, 64 and 127 at fine 63 from the ring deck, and the 4 GHz band at codes 0, 31, 32 and 63 from the whole top. The fine shape comes from that band, with the five low bits weighted apart below and above the MSB, because the varactor's step grows with the code. The logic runs in Icarus under cocotb against it.

The model bench (`benches/model_bench.py`, bench `model`) fits the model at its corner and gives cold start (9 ratios by 8 phases, worst), relock (16 to 8, 8 to 16, 12 to 13 and 9 to 16, by 8 phases, worst, with each relock's band moves printed) and the bandwidth of each gear (a sinusoidal period disturbance of two fine codes, the frequency at 3 dB of loss). On the whole top (transistors) it runs the capture sweep, references from 2 ps late to 10 ps early by the top's own free period, and brackets the early capture limit with three runs of the capture deck, each a ring preset slow by the trial amount. A trial counts as clean when the injected edge's delay after ref_in stays within 1 ps (plus a tenth of the early amount) of a late reference's in the same run, and the model takes the largest clean amount as its limit. The bisection stops when a trial lands on a code it has already run. The bench also compares the table with the top's free run at the 4 GHz code. `make model` writes the fitted parameters to `tests/cases/model_CORNER.toml`.

The logic bench (`benches/logic.py`, bench `logic`, `make logic`) runs `kolmad_ctrl` against the parameter sets of tt, ss and ff in `tests/cases`: cold start at every N over 8 phases, the four relocks over 8 phases, a drift ramp each way through three band steps across a three-bit carry (and the four-bit carry at band 16 at tt) with the capture flag, the missed injections and the earliest injected error checked against the set's capture limit after every step, the same drift with an NDIV write between two steps, the ring slow at code 0 and fast at code 63 after the search at start-up and in relock, NDIV writes of 7, 17, 0 and 40 and valid writes in search, acquisition, relock and band stepping, a ring whose band 0 is too slow for N = 16, and a reset test that fails on any unknown output. `tests/rtl/tb_relock.sv` covers the relock's rule for a band that counts a little slow, and `tests/rtl/tb_gear.sv` the fine loop's park at the gear change and its hand-over.

### Loop

The loop bench (`benches/loop.py`, bench `loop`, `make loop`) runs the whole top on transistors with every module of `rtl/` in d_cosim (Icarus), from preset codes (BAND_OVR and FINE_OVR), which skip the start-up and the search. The preset band comes from ring sweeps of three bands at both fine ends, and the preset code from five codes of the whole top around the interpolated period (five more if the whole top's own slope puts the code outside them). The bench moves one band when the lock or the preset code lies within 3 codes of an end. Two transistor runs follow: 40 reference cycles of settling from the 20 ps preset at the 2.5 ps cap, for lock, count and correction sign, and 10 cycles started from the middle of the settled codes in the automatic gear at 1.25 ps (200 points a ring cycle), for the deterministic jitter, duty cycle and power. The model, fitted from the bench's own table and skew run, settles from the same preset, and settle_diff_pct compares its settling with the transistors'.

d_cosim reports "XSPICE time is behind vtime" after some reference edges, when ngspice rejects a time point the logic had already run. The bench prints their count and the largest gap, and fails if a gap reaches the least time between a refc edge and a change of bb or capt. The settling was checked once at 200 points a cycle (`benches/loop.py --settle-cap 1.25e-12 --no-jitter` at tt, outside CI on the logic of commit 5cfea05, before the re-size for the device parasitics, transistors, 3,322 s of CPU, 142,563 points). It locked in 16 cycles with no count error and no sign error, from a first deviation of 20.54 ps, the model locked in 14 (settle_diff 12.5%), and d_cosim gave no report. Against the 2.5 ps run of the same time, 14 cycles with 2 sign errors, the lock is two cycles later and the sign errors are the skew's, within a cycle of lock, where the finer step moves the lock point by up to a code. `make model` plots the model's settling over the transistors' in `doc/plots/settling_tt.png`, and the committed plot is from the sign-off run of cf014a6, before the device parasitics.

### Wire load and crossings

`make wireload` (`tools/wireload.py`) runs every bench with a limited figure at tt, ss and ff with the floorplan's wires and again with every wire doubled, the line, divider, detector and counter benches at the four crossings, and the model bench's capture sweep at ss −40 °C. It writes `doc/wireload.md`, whose table gives each row's figure at 1× and 2×, its margin and the change, names the commit of every run and lists the planned runs that were not made. All figures there are transistors, except the model bench's cold start, relock and bandwidths. On the product's circuits only the counter bench and the model bench's capture sweep at ss −40 °C 0.665 V have been run so far (db6e2b1), so the rest is listed as not run (`signoff/pending`, wireload-rerun). The last whole run was on the bottom-plate band bank of de6833a, and its tables are in the history of `doc/wireload.md` (as committed in db6e2b1).

Figures of earlier commits are in the history of this file, and the design failures behind each change, with the figures of the circuits before it, are in `doc/failures.md`.
