# kolmad datasheet

kolmad is a multiplying DLL for the PHY of a wide stacked-memory interface. It takes a 250 MHz reference and gives N × 250 MHz for N from 8 to 16 (2.0 to 4.0 GHz), in ASAP7 low-threshold FinFETs at 0.7 V ±5% from −40 to 125 °C. Every figure below names the run that made it and says whether it comes from transistors (schematic, pre-layout) or from the model. Nothing here is extracted from a layout. CPU figures of runs before commit 3c4db5b are ngspice's own "Total analysis time", which is elapsed time and exceeds the CPU time when runs share cores; from that commit on, the benches print the CPU time the kernel counted for each ngspice process.

## Device parasitics and the re-size for them

The ASAP7 cards carry no junctions and no fringe capacitance, so every hand-written cell now carries lumped capacitors by fins and by net, fitted to the kit's extracted cell netlists: 0.018 fF a fin on a gate, 0.0115 fF a fin from gate to drain and 0.0075 fF a fin on a diffusion node off the rails, and 0.031 fF (gate) and 0.027 fF (diffusion) a net for the n devices and again for the p devices on it. The parasitics bench (`benches/parasitics.py`, bench `parasitics`) drives each cell beside its kit counterpart through a source resistance with 25 ps edges and compares the charge they take. At tt, ss and ff (transistors, runs outside CI on the working tree of this re-size) the input, output and switched capacitance of every pair agrees within 7.5% (row `cell_parasitics`, at most 10%); the varactor unit switches 65.0 aF against the kit NOR2xp33's 62.3 aF at tt, where the bare schematic unit switched 33 aF. The output-to-input part alone misses by up to 22% on the smallest gates (INVxp33, NAND2xp33, NOR2xp33), since the kit couples the pin next to the output more than the other, which no rule by fins and nets can carry. It is printed as `worst_miller_error_pct` and listed in `signoff/pending`. The bench takes 4.5 to 5.7 s of CPU a corner.

`doc/floorplan.md` gives the analog top's floorplan and its long nets, with wire capacitance from the ASAP7 platform's RC settings of the OpenROAD flow scripts. Each long net's wire is a capacitor in the block that drives it, with its length as an instance parameter (p0 to p4 at 17.5 to 26.9 µm and 0.16 fF/µm, refi 3.8 µm, refs 2.6 µm, sel 6.1 µm, clk_out 2.0 µm), and each band capacitor carries 4% of its value to ground on each plate. None needs series resistance. The bottom-plate bank of the re-size below carried the bottom plate's share alone, and the bank behind transmission gates that replaced it hides both (next section).

With both in, the line was re-sized once. The varactor's switched charge doubled, so the stages went from 28 to 62 fins (124 in the mux) and the band bank from 1.04 fF to 2.62 fF a step. Each band bit is sized so that its switched capacitance C²/(C + C_bottom) is binary with its 0.15 fF bottom-plate wire taken at 1.5 times its value, which by that rule keeps every carry within 9% of the mean at 1× and 7% at 2× wires (DR-31), and every switch has about one fin a fF, the same RC of about 13 ps on every bit, so that the share of a capacitor that the switch's resistance hides is common to all bits (`doc/failures.md`). The fixed load of 10 fF a node is gone. The band replica on refi follows the bank's arrangement at 0.47 fF a band unit behind a 24-fin driver, and the detector clock's delay has two more stages.

The line bench on the re-sized line (transistors, bench `line` in the two-core sign-off run of `.ci/run` on a clean clone of commit de6833a, which carries p3's wire on to the counter's clock tap):

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Band 0 fine 0 (GHz) | 6.027 | 4.205 | 8.437 | at least 4.0 |
| Band 127 fine 63 (GHz) | 1.201 | 0.767 | 1.885 | at most 2.0 |
| Least band overlap (%) | 28.0 | 22.1 | 34.4 | at least 15 |
| Largest fine step (ps) | 0.170 | 0.236 | 0.135 | at most 0.3 |
| Smallest fine step (ps) | 0.089 | 0.137 | 0.063 | |
| Band steps, largest and smallest (ps) | 5.42, 4.09 | 8.68, 6.50 | 3.34, 2.54 | |
| Band step spread | 1.32 | 1.33 | 1.31 | at most 1.5 (project's own row) |
| CPU (s), time points | 490.7, 52,663 | 610.5, 67,491 | 481.2, 45,710 | |

The least overlap at ss was 7.7% before (DR-22), and this is the third attempt at it, made at the cause that DR-31 found. The line bench's CPU fell by 39 to 45% against the sign-off run of ba1c593, because the parasitics remove the sub-femtofarad nodes that held its caps short. The smallest fine step at ff, 0.061 ps at band 0, makes the loop's 20 ps preset about 16 codes at ff near 4 GHz, which lengthens lock there (the loop at ff is not run on the re-sized line). The range margin at ss, 5.1% above 4.0 GHz at band 0, is smaller than before (13.6%), and two rail cases of the logic bench show it (below).

With the parasitics the counter's small gates slowed more than the ring, whose band code brings it back to 4 GHz. Clocked from p0, sel then rose only about 6 ps ahead of fb at 4 GHz, and the capture flag, which reads sel at refs, missed references in lock (`doc/failures.md`). The counter is now clocked from p3, two ring stages ahead of p0, and p3's wire runs on 10 µm to the counter's clock tap. Its release path was widened (a 4-fin done stack, an 8-fin pull-up on selx and two inverters on refi), because at ss sel was released after fb had risen again and the loop there locked to the wrong code (`doc/failures.md`). The counter bench (`make counter`, outside CI, transistors, on the counter of de6833a) gives no start miss, no lock error and no sel glitch at tt, ss and ff, with sel rising at least 61.2, 31.7 and 81.1 ps ahead of fb falling and released at least 50.0, 30.7 and 64.3 ps ahead of fb rising again (1,427, 1,457 and 1,385 s of CPU). The model bench's bisection of the early capture limit (two-core sign-off run of de6833a, transistors) gives 36.0 ps clean and 41.8 ps lost at tt, 20 ps clean and 29.1 ps lost at ss, and 29.5 ps clean and 80.0 ps lost at ff, against 43.6, 34.2 and at least 48.9 ps before the parasitics. At ss the tap, the arm flop and the sel path take most of the 150 ps between p3 falling and fb falling, so the limit there is what the gates leave. The logic's restart after a band step lands late by construction (DR-32), and the loop's preset is fast.

At ss the mux's own select inverter then put selb 8.2 ps after refi's fall at the 4 GHz band, so the injected edge followed the ring rather than the reference (DR-36, `doc/failures.md`). The counter now drives sel and selb itself, the mux has no select inverter, and the capture flag samples selb on refi's fall (DR-37). The counter bench (outside CI, transistors, on the counter of a2ed8e6, which the product keeps) puts selb's fall 55.1, 24.6, 76.5 and 36.2 ps ahead of refi's fall at tt, ss, ff and ss −40 °C 0.665 V and the release 44.2, 22.4, 58.6 and 31.6 ps ahead of fb's next rise, and at ff, N = 8, sel rises 7.8 ps after fb has risen again. The capture sweep, the flag and the early capture limit are in the model table below. At ss −40 °C 0.665 V, on the product's circuits (`tools/wireload.py --only counter model --corners ss_cold` on db6e2b1, outside CI, transistors, `doc/wireload.md`), the capture sweep kept the injected edge within 0.95 ps of the held edge's delay with no flag error, every early trial was clean up to the 4 GHz band's slowest code (at least 34.96 ps), and the counter bench put selb 36.4 ps ahead of refi's fall and the release 30.9 ps ahead of fb's next rise, with no wrong count, start miss or lock error. The sweep's 0.95 ps there, at the reference 10 ps early, is the thinnest capture margin of the four corners. On the bottom-plate line (model bench on 1e0165a) the same sweep gave 0.99 ps.

## Band bank behind transmission gates

With the node plate's 4% in as well, the bottom-plate bank ran band 0 at ss at 2.56 GHz with doubled wires (DR-39), and no common scale of drive and banks passed about 2.8 GHz there (`doc/failures.md`). Each band capacitor now has one plate on VSS, and its other plate is switched onto the node by a transmission gate, so an off bit shows the node only the gate's drain side and neither plate's share. The bank steps by 1.5 fF (1.5 to 112 fF, each sized so that its switched part, with its own plate share, its wire and the gate's parasitics, is binary), each gate has 3 fins a step on each side, the stages have 65 fins and the mux branches 130. The band replica on refi switches its capacitors the same way, at 0.358 fF a band unit with 11 fF fixed on refi, and the counter's select drivers keep their sizes for the 260 fins of mux gate.

The line bench on this line (transistors, schematic, pre-layout; `signoff sim signoff/kolmad.toml line` at tt, ss and ff and `benches/line.py --workers 1` at tt_w2, ss_w2 and ff_w2, outside CI, on df4f708):

| Figure | tt | ss | ff | tt, 2× wires | ss, 2× wires | ff, 2× wires | Limit |
|---|---|---|---|---|---|---|---|
| Band 0 fine 0 (GHz) | 6.053 | 4.326 | 8.292 | 5.722 | 4.059 | 7.902 | at least 4.0 |
| Band 127 fine 63 (GHz) | 1.300 | 0.857 | 1.949 | 1.250 | 0.822 | 1.879 | at most 2.0 |
| Least band overlap (%) | 34.7 | 31.3 | 37.0 | 20.8 | 16.0 | 23.8 | at least 15 |
| Largest fine step (ps) | 0.168 | 0.225 | 0.118 | 0.153 | 0.218 | 0.111 | at most 0.3 |
| Smallest fine step (ps) | 0.089 | 0.127 | 0.061 | 0.078 | 0.113 | 0.054 | |
| Band steps, largest and smallest (ps) | 5.34, 3.82 | 8.39, 5.79 | 3.39, 2.54 | 5.16, 4.00 | 8.01, 6.23 | 3.34, 2.56 | |
| Band step spread | 1.40 | 1.45 | 1.33 | 1.29 | 1.29 | 1.30 | at most 1.5 (project's own row) |
| CPU (s), time points | 549.3, 51,937 | 622.6, 61,732 | 507.4, 45,591 | 553.4, 52,903 | 635.4, 62,976 | 499.2, 45,630 | |

No fine code reverses at any of the six. The margins are thin at ss with doubled wires, 1.5% on range and one point of overlap, and the band step spread at ss is 0.05 inside its limit. At the four crossings (`benches/line.py --workers 1` at ss_cold, ss_cap_low, ff_hot_low and ff_cap_high, outside CI, on 799fc01, whose ring cells 927bccc carries unchanged, with the period guesses of 78e90b7) band 0 runs at 4.967, 4.378, 6.441 and 8.202 GHz, band 127 fine 63 at 0.978, 0.981, 1.516 and 1.714 GHz, the least overlap is 28.7, 41.2, 41.5 and 27.0%, the largest fine step 0.191, 0.222, 0.145 and 0.163 ps and the band step spread 1.48, 1.36, 1.32 and 1.45, with no reversal.

The counter bench (`benches/counter.py`, outside CI, transistors) clocks each corner's division runs at that corner's own fastest ring, band 0 rounded up. On the counter of 863fd73 (tt, ss and ss −40 °C 0.665 V) and 43e805f (ff at 8.3 GHz and ss with doubled wires at 4.1 GHz) there is no wrong count, start miss, lock error or sel glitch. selb falls 55.4, 24.8, 76.7 and 36.4 ps ahead of refi at tt, ss, ff and ss −40 °C 0.665 V and 17.3 ps at ss with doubled wires, and the release comes 43.7, 21.7, 58.3, 30.9 and 10.8 ps ahead of fb's next rise. At ff, N = 8, sel rises 8.2 ps after fb has risen again. The release at ss with doubled wires is the thinnest margin of the counter (1,842 s of CPU at ff and 1,919 s at ss with doubled wires).

The static skew of the injected edge on this line (skew bench, transistors, outside CI, on the cells of c3b04b5) is −0.02, −2.61 and +1.29 ps at the 4 GHz band and −0.72, −3.72 and +3.24 ps at the 2 GHz band at tt, ss and ff, and −0.73 and −0.77, −3.23 and −3.48, and +1.38 and +1.24 ps at bands 63 and 64. Against the bottom-plate line tt and ss are better and ff's 2 GHz band is 1.0 ps worse, because the ff line spends 81 bands between 4 and 2 GHz where ss spends 33 (`doc/failures.md`, `signoff/pending` skew-static).

In the sections that follow, figures that name a run before this re-size describe the circuits before it.

## Shared code drivers

One code driver set at the head of the code channel serves the five band banks and the five fine banks (`band_driver`, `fine_driver`), in place of a set in every bank. It has five times the fins of a bank's own set, so every gate sees the same drive, and its lines carry the code lines' wire of `doc/floorplan.md`. The line drops from 476 to 260 devices and the whole top from about 1,230 to 1,020, which cut the CPU of the line bench by 26%, the model bench by 23% and the loop bench by 10% in the two-core sign-off run (Benches and their CPU, below).

The shared lines shorten the fine span by 2.7% at the same band step, so the overlap falls (`doc/failures.md`). The line bench on commit 3223d9b (transistors, outside CI, `benches/line.py --workers 2` at ss and ss_w2), with the figures of df4f708 in parentheses:

| Figure | ss | ss, 2× wires | Limit |
|---|---|---|---|
| Band 0 fine 0 (GHz) | 4.298 (4.326) | 4.035 (4.059) | at least 4.0 |
| Band 127 fine 63 (GHz) | 0.855 (0.857) | 0.821 (0.822) | at most 2.0 |
| Least band overlap (%) | 28.9 (31.3) | 13.85 (16.0) | at least 15 |
| Largest fine step (ps) | 0.224 (0.225) | 0.216 (0.218) | at most 0.3 |
| Band step spread | 1.45 (1.45) | 1.28 (1.29) | at most 1.5 (project's own row) |

The overlap at ss with doubled wires missed its limit. The varactors' code input couples to their swinging output, and a bank's own driver let its line follow that coupling, all of it from one ring node, where the shared line is held still by five nodes of different phase. Each bank now takes each code line through a resistor scaled inversely with the bit's units (32 kΩ on bit 0 down to 1 kΩ on bit 5), so that every line has the same time constant of about 6 ps and the weights stay binary (`doc/failures.md`). With it the line bench (transistors, outside CI, on the fine bank of 92187cc) gives a least overlap of 32.9% and 18.5% at ss and ss with doubled wires and 43.9% and 32.4% at ff and ff with doubled wires, the largest fine step at 0.225, 0.217, 0.130 and 0.141 ps, and the same range (band 0 at 4.298 and 4.035 GHz at ss and ss with doubled wires, band 127 fine 63 at 1.940 GHz at ff).

In the two-core sign-off run of `.ci/run` on a clean clone of 1c808a9 (transistors) the line bench gives band 0 fine 0 at 6.013, 4.298 and 8.235 GHz, band 127 fine 63 at 1.296, 0.855 and 1.941 GHz, a least overlap of 32.2, 28.9 and 34.1%, a largest fine step of 0.166, 0.224 and 0.113 ps and a band step spread of 1.40, 1.45 and 1.34 at tt, ss and ff. The model, loop, offset and logic figures of the next paragraph came out the same in that run, with an edge-delay spread of 0.302 ps in the loop.

The model bench refitted the parameter sets in `tests/cases` on the same commit (transistors for the block runs, the model for the rest, outside CI). At tt, ss and ff the 4 GHz code lies at bands 19, 2 and 43, cold start takes 5.156, 4.824 and 5.592 µs, relock 1.424, 1.312 and 1.500 µs, and the fast and slow gears' bandwidths are 21.5, 20.8 and 20.3 MHz and 0.517, 0.465 and 0.430 MHz. The capture sweep spreads 0.457, 0.722 and 0.101 ps with no flag error, the table is 0.032, 0.069 and 0.023 codes off the top, the skew run gives −0.23, −1.35 and +1.16 ps, and the early capture is clean at 65.56, 30.32 and 42.34 ps (lost at 41.78 ps at ss, and at tt and ff clean up to the band's slowest code). The logic bench on these sets gives 461 cases with two listed misses, the tt drift case of before and the ss rail case (`doc/failures.md`). The loop bench at tt (`signoff sim` for the transistor runs, transistors) locks in 17 cycles from a first injected deviation of 19.84 ps, with no count or sign error, 1.995 ps of DJ, 49.40% duty and 1.461 mW, and the model settles in 17 cycles from the same preset (the bench run again with the jitter run at 100 points a cycle, which shares the settling run). The offset bench at tt gives a nominal skew of +0.72 ps, a worst of 4.81 ps (seed 2) and 5.48 ps of dj_mismatch, and the divider at ss no wrong count (both `signoff sim`, transistors).

In the two-core sign-off run of `.ci/run` on a clean clone of 99da39e, after the CPU cuts of "Benches and their CPU" below, the line, divider, parasitics and logic rows and the loop at tt gave the same figures as the run of 1c808a9 (transistors; the logic against the model). The model bench, whose parameter sets are now those in `tests/cases`, gives at tt, ss and ff cold start in 5.128, 4.824 and 6.808 µs, relock in 1.416, 1.584 and 1.500 µs, and bandwidths of 21.5, 21.0 and 20.2 MHz (fast gear) and 0.517, 0.470 and 0.427 MHz (slow gear) (model, fitted from the bench's transistor runs). Its transistor runs give a capture sweep spread of 0.460, 0.733 and 0.101 ps with no flag error, a table 0.032, 0.069 and 0.023 codes off the top, a skew run of −0.256, −1.410 and +1.134 ps, and the early capture clean at 65.56, 30.32 and 42.34 ps (lost at 41.78 ps at ss). The relock at ss and the cold start at ff are longer than on 1c808a9 (1.312 and 5.592 µs) because the table's slow bands now come from the ring deck at 50 points a cycle, which reads them up to 0.7 ps long (`doc/failures.md`). The loop's own skew run gives −0.191 ps, the offset bench a nominal skew of +0.691 ps, a worst of 4.775 ps (seed 2) and 5.479 ps of dj_mismatch, and the logic bench on the refitted sets 461 cases with its two listed misses and 24.9 ps of least capture margin.

With the fine bank's line resistors (commit 4a6afe1), the line bench gives band 0 fine 0 at 6.013, 4.298 and 8.235 GHz, band 127 fine 63 at 1.296, 0.855 and 1.940 GHz, a least overlap of 38.5, 32.9 and 43.9% and a largest fine step of 0.169, 0.225 and 0.130 ps at tt, ss and ff (sign-off run of `.ci/run` on a clean clone of 4a6afe1 on eight cores, transistors). With every wire doubled (`benches/line.py` outside CI on the same circuits, transistors) band 0 runs at 5.688, 4.035 and 7.853 GHz, band 127 fine 63 at 1.246, 0.821 and 1.871 GHz, the least overlap is 26.0, 18.5 and 32.4% and the largest fine step 0.172, 0.217 and 0.141 ps, with no reversal. The model bench refitted the parameter sets in `tests/cases` on these circuits (outside CI on 92187cc, whose circuits 4a6afe1 carries): the 4 GHz code lies at bands 19, 2 and 43, cold start takes 5.128, 4.764 and 6.788 µs, relock 1.404, 1.608 and 1.480 µs, and the gears' bandwidths are 21.3, 21.9 and 20.9 MHz and 0.499, 0.501 and 0.461 MHz (model). The capture sweep spreads 0.458, 0.729 and 0.104 ps with no flag error, the table is 0.022, 0.057 and 0.012 codes off the top, the skew run gives −0.324, −1.469 and +1.068 ps, and the early capture is clean at 63.94, 35.75 and 51.78 ps (lost at 50.30 ps at ss) (transistors). The logic bench on these sets gives 461 cases with its two listed misses and 30.9 ps of least capture margin. In the same sign-off run of 4a6afe1 the loop bench at tt (transistors) locks in 17 cycles from a first injected deviation of 19.52 ps, with no count or sign error, 4.11 ps of DJ (1.995 ps before the resistors), 49.39% duty, 1.448 mW and an edge-delay spread of 0.313 ps, and the model settles within 11.8% of it. The offset bench gives a worst skew of 4.758 ps (seed 2) and 5.061 ps of dj_mismatch.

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

## Benches and their CPU

Every bench is a plain ngspice deck under `benches/` with a script that writes the small files the deck includes and measures what the deck wrote; signoff runs each as a command bench at its corners. The time-step cap of each run follows its own period: 50 points in the shortest period of the run for period figures (at most 12 ps, see `doc/failures.md`), 200 for jitter, and 2.5 ps for runs of the whole top with its counter and logic, whose light logic nodes stop ngspice at longer steps.

| Bench | What it runs | Corners | CPU a corner (s) |
|---|---|---|---|
| line | the ring with every tap of the top, 84 settings in 3 runs, caps 2.4 to 12 ps (51,948, 61,732 and 45,587 points) | tt, ss, ff | 426.7, 479.7, 362.8 |
| loop | preset table (186.7 s) and skew run (69.4 s) of the whole top, settling run at 2.5 ps (1,267.4 s, 71,603 points), jitter run at 1.25 ps (803.5 s, 49,345 points) | tt | 2,327.0 (wall 2,450.9) |
| model | line table at the line bench's caps with the 4 GHz band on the whole top (280.0, 267.0, 299.6 s), skew run (80.8, 131.2, 165.7 s), capture sweep (408.5, 480.1, 536.6 s) and early capture trials (473.1, 562.4, 410.6 s), then the RTL against the fitted model | tt, ss, ff | 1,242.3, 1,440.6, 1,412.5 |
| offset | skew of the injection path over 20 seeds, two workers | tt | 430.0 |
| divider | counter clocked at the corner's fastest ring, N = 16 | tt, ss, ff | 115.6, 123.0, 95.9 |
| parasitics | the hand-written cells beside the kit's extracted cells | tt, ss, ff | 5.8, 5.9, 6.4 |
| logic | `kolmad_ctrl` in Icarus against the three parameter sets, 461 cases | none | 277.7 (wall) |
| counter (outside CI) | division at the corner's own fastest ring for every N, start of injection at 8 phases, lock runs, on 863fd73 (tt, ss) and 43e805f (ff, ss with doubled wires) | tt, ss, ff, ss 2× | 1,896, 1,937, 1,842, 1,919 |
| detector (outside CI) | reference buffer, detector and output buffer, 200 points a ring cycle, `make wireload` on de6833a | tt, ss, ff | 611.7, 611.5, 619.2 |
| skew (outside CI) | the 4 and 2 GHz bands and bands 63 and 64, on the cells of c3b04b5 | tt, ss, ff | 760, 1,044, 853 |
| mismatch (outside CI) | fine steps of band 0 over 20 seeds, one worker, `make wireload` on de6833a | tt | 1,240 |

CPU is the kernel's user and system time of the ngspice processes (and, for the logic bench, of Icarus). The figures above are from the sign-off run of `.ci/run` on a clean clone of commit 99da39e, confined to two cores (`taskset -c 0,1`) with an empty HOME and the other six cores idle. The spec step took 4,481 s, the four planted faults 793 s and the whole `.ci/run` 5,307 s (88.5 minutes), against 100. It ended in SIGNOFF OPEN with exit 0. The same run on 1c808a9 took 6,429 s (107.2 minutes, spec step 5,472 s, faults 908 s), and the cuts between them are in `doc/failures.md`: the skew deck at three ring cycles a reference in place of four, the model bench's line table at the line bench's own caps, its capture sweep placed at the table's period of the 4 GHz code without a free run of its own, and the logic harness with refc clocked inside the simulator. Part of the difference is the machine. The runs whose decks did not change (the line bench, the loop's preset, settling and jitter runs, the model's early trials, the divider and the parasitics) took 5,326 s of CPU against 5,969 s, about 11% less, though the divider took 10% more. The CPU of one deck has differed by up to 1.45 between the machines of these runs, and a deck 13% slower than in this run would use up the 11.5 minutes left. The levers left are time-step caps on the whole top that follow each run's period (the loop's settling run at a 5 ps cap ran off its 2.5 ps preset table and was not kept), and the jitter run keeps 200 points a cycle, since 100 gave a different DJ (`doc/failures.md`). The counter, detector and skew benches, which are outside CI, take 10 to 30 CPU-minutes a corner.

The figures of earlier runs, before the parasitics, are in the history of this file (commit ba1c593: line 694 to 882 s a corner, loop 3,294 s).

## Wire load and crossings

`make wireload` (`tools/wireload.py`) runs every bench with a limited figure at tt, ss and ff with the floorplan's wires and again with every wire doubled, and the line, divider, detector and counter benches at the four crossings of `benches/spice.py` (ss at −40 °C, ff at 125 °C and 0.665 V, and the capacitors 10% low at ss and 10% high at ff), with the model bench's capture sweep at ss −40 °C. It writes `doc/wireload.md`, whose table gives each row's figure at 1× and 2×, its margin and the change, names the commit of every run and lists the planned runs that were not made. The whole run was last made on the bottom-plate line of de6833a, whose 1× runs of the line, model and offset benches and of the loop at tt came from the two-core sign-off run of the same commit, and its tables are in the history of `doc/wireload.md` (as committed in db6e2b1). On the product's circuits only the counter bench and the model bench's capture sweep at ss −40 °C 0.665 V have been run so far (db6e2b1, section "Device parasitics and the re-size for them" above), so `doc/wireload.md` now holds those two runs alone and lists the rest as not run (`signoff/pending`, wireload-rerun). All figures there are transistors, except the model bench's cold start, relock and bandwidths.

At twice the wires the line keeps its overlap (28.8, 22.9 and 35.2% at tt, ss and ff), its fine step (0.162, 0.228 and 0.127 ps) and its band step spread (1.37, 1.38 and 1.39), and band 127 stays below 2 GHz, but band 0 at ss falls to 3.37 GHz against 4.0, so the loop, the offset bench and the model cannot run at 4 GHz there. The static skew of the injected edge moves by −7.1 ps at tt, −11.1 ps at ss and −4.0 ps at ff, because the refs chain's small stages are loaded mostly by their own wires (`doc/failures.md`); at tt the loop then makes 5 code updates away from lock and its jitter is 9.73 ps. The mismatch bench gives 0.107 ps at 1× and 0.109 ps at 2× for its largest fine step, with no reversal, against 0.3 ps. At the four crossings the line bench meets every row (band 0 at 4.43 GHz or more, band 127 at 1.59 GHz or less, overlap 16.4% or more, fine step 0.232 ps or less). What misses is listed in `signoff/pending` under keys beginning with wireload. These figures are from the bottom-plate line of de6833a. On the transmission-gate line band 0 at ss with doubled wires runs at 4.059 GHz ("Band bank behind transmission gates" above), and `make wireload`, which now runs the loop, offset and model benches at ss with doubled wires at N = 16, has not been run on it.

## Line

The line bench (`benches/line.py`, bench `line`) simulates the ring with what the top puts on it: the five stages with their banks, the reference buffer into the mux, the output buffer on p3 into 20 fF, the dummy taps on p1 and p2 and the counter's taps on p0 and fb, each tap driving the gate capacitance of the stage behind it (0.045 fF a fin), and the detector's input pair as its gate capacitance. It sweeps each carry type of the band code at fine 0 and 63, each carry type of the fine code at bands 0 and 127, and the four corners of the code space. Settings are grouped into runs whose guessed periods lie within 1.6 of each other, and each run's cap is a 50th of its shortest guessed period. A setting reached by a band change is the mean of 4 periods after 4 settling periods, one reached by a fine change alone the mean of 3 after 1, with cubic interpolation of the crossings.

The caps against the 2.5 ps whole top, recorded at tt (`benches/line.py` at tt, 84 settings, caps 3.1, 5.07, 10.16 and 12 ps, 970 s of CPU; against `line.sweep(..., whole_top=True)` of the same settings at 2.5 ps, 3,558 s, both transistors): the fine steps agree to 0.0082 ps at most (0.0032 ps rms), 4% of the 0.19 ps fine step, and the periods of the ring deck are 0.1 to 1.4 ps longer (0.7 ps on average) than the whole top's, which is the lumped tap loads rather than the cap. The loop bench therefore finds its preset codes on the whole top.

## Skew of the injected edge

The skew bench (`benches/skew.sp` with `benches/skew.py`, `make skew`) runs the reference buffer, the mux and the detector with their loads at a 1 ns reference, drives fb at swept offsets, and finds the offset at which the detector's decision flips (a coarse sweep of 3 ps steps, then 13 offsets 0.3 ps apart across its bracket). The static skew is the injected p0 edge less the flip plus the natural fb to p0 delay. The band of each frequency comes from the line bench's period guess at the corner. Against 1.5 ps (transistors, `benches/skew.py` at each corner outside CI on the circuits of commit 3c6df47, with the band replica on refi; before it, on the circuits of 5cfea05, which b5c0a48 kept unchanged):

| Corner | 4.0 GHz band | Skew (ps) | Before (ps) | 2.0 GHz band | Skew (ps) | Before (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 16 | +0.26 | −4.85 | 61 | −0.60 | −12.5 | 227 |
| ss | 2 | −0.33 | −4.43 | 29 | −2.36 | −12.30 | 280 |
| ff | 36 | +1.24 | −4.20 | 103 | +1.23 | −10.78 | 291 |
| ss, −40 °C, 0.665 V | 8 | −1.99 | −7.32 | 41 | −5.92 | −18.65 | 188 |

refi reaches the mux with a faster edge than fb, and fb slows as the band rises, so before the replica the injected edge came early, more so at slow bands (DR-19). The band replica in `analog/ref_buffer.sp` switches 0.12 fF a band unit onto refi with the band code, so refi's edge slows with fb's. It holds the 4 GHz bands within 1.5 ps at tt, ss and ff and the 2 GHz bands at tt and ff; the 2 GHz band at ss and both bands at ss −40 °C miss, because the mux's sensitivity to its input's edge grows at slow and cold corners while the replica's correction scales with its driver's resistance times the number of bands (`doc/failures.md`, "Static skew of the injected edge across bands and corners"). The skew before the replica at ss −40 °C is from the bench of 3c6df47 run on the circuits of b5c0a48; the figures listed earlier for that crossing (−4.04 and −11.88 ps) came from bands 0 and 20, which a guess 1.2 times that of ss had picked. The loop bench and the model bench run the same measurement at their own band.

On the re-sized circuits the skew bench also runs bands 63 and 64, either side of the band code's largest carry, each at its own ring period from the line deck (transistors, `make skew` outside CI on the circuits of f4d690d, before the counter's release was widened):

| Corner | 4.0 GHz band, skew (ps) | 2.0 GHz band, skew (ps) | Band 63, skew (ps) | Band 64, skew (ps) | Across the carry (ps) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 15, +0.39 | 63, −0.92 | −0.70 | −0.98 | −0.28 | 764 |
| ss | 1, −1.49 | 30, −4.55 | −3.01 | −3.14 | −0.12 | 1,078 |
| ff | 40, +1.21 | 118, +2.07 | +0.92 | +1.03 | +0.11 | 668 |

The replica follows the carry, so the skew moves across it by no more than the detector's flip repeats (about 0.25 ps). With the counter's release widened, `make wireload` on de6833a gave +0.52, −1.33 and +1.32 ps at the 4 GHz band and −0.79, −4.40 and +2.17 ps at the 2 GHz band at tt, ss and ff (`doc/wireload.md` as committed in db6e2b1). The 2 GHz bands miss 1.5 ps at ss and ff, and `doc/failures.md` gives the cause and what a fix needs. The detector bench (`make detector`, transistors, in `make wireload` on de6833a, about 610 s of CPU a corner) puts the detector's sampling instant −0.55 ps from refi at tt, −3.92 ps at ss, +2.15 ps at ff and −3.18 ps at ss −40 °C (DR-24), with no unsettled decision, 0.076 mW for the reference buffer, detector and output buffer at tt, and clk_out's duty at 49.0 to 49.5%.

## Offset and mismatch

The offset bench (`benches/offset.py`, bench `offset`) gives every transistor of the injection path its own threshold offset (10 mV sigma, seeds 1 to 20) and measures each seed's static skew at the 4 GHz band. The model adds the worst seed's skew to the loop's dither for dj_mismatch. On the re-sized circuits at tt (bench `offset` in the two-core sign-off run of de6833a, 465.4 s of CPU, transistors for the skew, the model for the jitter): nominal skew +1.73 ps, worst +5.58 ps (seed 3), sigma 1.36 ps over the 20 seeds, and dj_mismatch 5.71 ps against 10. The planted fault `tests/faults/refi_driver.patch` gave 18.09 ps in the same run, and `tests/faults/saff_tail.patch` 4.45 ps, which is not caught (`signoff/pending`). The bench also runs at ss and ff and at doubled wires in `make wireload`. Seed 5 found no operating point with KLU and ran without it (`doc/failures.md`). The figures that follow are from before the parasitics. At tt, in the sign-off run of cf014a6 (transistors for the skew, the model for the jitter): nominal skew −4.40 ps, worst −6.72 ps (seed 10), sigma 1.16 ps over the 20 seeds, and dj_mismatch 7.93 ps against 10 (the model's dither between codes 39 and 40; 7.85 ps in the run of 5cfea05, whose line windows were longer). The planted fault `tests/faults/saff_tail.patch` (the detector's tail halved) gives a nominal −6.18 ps, a worst −8.31 ps (seed 10) and 10.28 ps (a run outside CI at tt on the bench of commit 5cfea05, 444 s).

The mismatch bench (`benches/mismatch.py`, `make mismatch`) gives every transistor of the ring and its taps its own offset (10 mV sigma, sigma over the square root of m for a merged device with m units, seeds 1 to 20) and sweeps the fine steps of band 0, one step of each carry type (the bench's comments argue why that covers all 63 steps). It takes 19 minutes of CPU, which the two-core CI cannot hold beside the line and loop benches, so it runs outside CI: at tt (the benches of commit cf014a6, transistors, 1,123 s of CPU with two workers) the largest step was 0.143 ps (seed 17), the smallest 0.111 ps (seed 7), with no reversal, against 0.3 ps; a run while building commit 1ec1500, with the longer windows of then (1,893 s), gave 0.150 ps (seed 19) and 0.104 ps (seed 18), with no reversal, against 0.3 ps. The argument was tested once with all 63 steps of seed 19 (`make mismatch-full SEED=19`, the bench of commit 5e34256 at tt, transistors, 247 s): the largest step was 0.1375 ps (7 to 8) and the smallest 0.1140 ps (9 to 10), with no reversal, where the carry-type sweep of the same seed gave 0.1495 ps (31 to 32) and 0.1170 ps (3 to 4). Steps of one carry type in the full sweep spread by up to 0.010 ps (bit 3: 0.1292 to 0.1375 ps), and the same step measured in the two sweeps differs by up to 0.017 ps (31 to 32), which is the windows' settling after a change of six bits as much as any departure from superposition. The argument therefore holds to about 0.02 ps, a tenth of a step, far inside the margins to 0.3 ps and to a reversal.

## Divider

The divider bench (`benches/divider.py`, bench `divider`) clocks the counter through ring-stage drivers at the corner's fastest ring (band 0, fine 0, from a short ring sweep) at N = 16, whose wrap uses every bit, and counts the intervals whose edge count is not 16 (row `division`). A wrong bit in the counter's wrap logic (fault `tests/faults/wrap_bit.patch`) gave 11 such intervals at tt.

## Model and logic

The model (`model/`) steps the loop edge by edge: the ring period from T(band, fine) fitted to the model bench's own line table, injection that resets the phase each reference cycle unless the ring is more than the early capture limit slow, the detector with the static skew from the skew run and 1.0 ps rms of noise (the plan's budget, not a simulated figure), the counter, and drift as a period ramp. The table holds every band carry type at fine 0 and bands 0, 32, 64 and 127 at fine 63 from the ring deck, and the 4 GHz band at codes 0, 31, 32 and 63 from the whole top. The fine shape comes from that band, with the five low bits weighted apart below and above the MSB, because the varactor's step grows with the code. The logic runs in Icarus under cocotb against it. The model bench (`benches/model_bench.py`, bench `model`) fits the model at its corner and gives cold start (9 ratios by 8 phases, worst), relock (16 to 8, 8 to 16, 12 to 13 and 9 to 16, by 8 phases, worst, with each relock's band moves printed) and the bandwidth of each gear (a sinusoidal period disturbance of two fine codes, the frequency at 3 dB of loss). It also runs the capture sweep and the early capture trials on the whole top (transistors), and compares the table with the top's free run at the 4 GHz code. `make model` writes the fitted parameters to `tests/cases/model_CORNER.toml`.

From the model bench runs of 9b4fca9 outside CI (`signoff sim signoff/kolmad.toml model` at each corner; model, fitted at each corner from that bench's own transistor runs; the sets in `tests/cases` are these runs'). Cold start, relock and the bandwidths are from the same sets against the logic of d42ed58 (`model/figures_test.py` in Icarus), whose slow gear and band search changed after the block runs; with the logic of 9b4fca9 the relock was 1.296, 1.968 and 1.256 µs and cold start 5.252 µs at tt (`doc/failures.md`).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Cold start, worst of 9 ratios by 8 phases (µs) | 5.244 | 4.752 | 5.564 | at most 10 |
| Relock, worst of 4 changes by 8 phases (µs) | 1.296 | 1.368 | 0.768 | at most 2 |
| Fast-gear bandwidth (MHz) | 21.51 | 21.57 | 20.87 | at most 25 |
| Slow-gear bandwidth (MHz) | 0.516 | 0.494 | 0.491 | at most 1 |
| Static skew at the 4 GHz band (ps, transistors) | −0.19 | −2.01 | +1.07 | |
| Capture sweep, largest distance from the held delay (ps, transistors) | 0.49 | 0.71 | 0.14 | at most 1 (project's own row) |
| Capture flag errors (transistors) | 0 | 0 | 0 | 0 (project's own row) |
| Early capture limit, largest clean / smallest lost (ps, transistors) | 49.0 / none | 35.5 / 49.5 | 65.1 / none | |
| Table against the top's free run at the 4 GHz code (fine codes) | 0.04 | 0.24 | 0.04 | at most 0.5 (project's own row) |
| 4 GHz band and fine step there (ps) | 19, 0.124 | 3, 0.146 | 44, 0.095 | |
| Model bench CPU (s) | 1,288 | 1,591 | 1,490 | |

The 65-fin stages make half a fine code only 0.05 to 0.07 ps at the 4 GHz band, so the table error at ss, 0.24 codes, is 0.035 ps. Before the transmission-gate line (model bench on 10df1bc) the table read cold start 6.176, 5.764 and 5.692 µs, relock 1.384, 1.456 and 1.424 µs, capture sweep 0.46, 0.85 and 0.13 ps and early capture limits of at least 38.7, 33.3 and at least 65.3 ps.

At tt and ff every early trial was clean up to the band's slowest code, so the limit there is at least the figure given. Against the two-core sign-off run of de6833a (relock 1.700, 1.892 and 1.776 µs, early capture 36.0, 20.0 and 29.5 ps clean), the relock is shorter for the band search's new rules and the four-bit divider (`doc/failures.md`), and at ss the limit is now measured. In the sign-off run of 754a7af, before the p3 wire and the release change, the relock was 1.872 µs at ss; with the wire alone and the old relock rule it was 2.584 µs. Before the parasitics (sign-off run of cf014a6) the table read cold start 6.76, 5.26 and 7.388 µs, relock 1.04, 1.752 and 1.796 µs, and early capture limits of 43.5, 34.2 and at least 48.9 ps.

In the run of 5e34256 before it, the relock at ff was 3.356 µs (16 to 8, phase 0: bands 119, 120, 118, 120, 832 cycles), over its limit. The band search now brackets the target between the bands it has counted (`doc/failures.md`), and the same case takes 449 cycles. The fast gear's hand-over of f2e44c5 (`doc/failures.md`) leaves these figures unchanged: against the same parameter sets, outside CI, cold start, relock and both bandwidths came out the same at all three corners. At ff all three capture runs were clean and all three ran at fine code 63 of band 42: the trials of 65 and 72 ps lie beyond the slowest code of the 4 GHz band, which is 48.9 ps a cycle slow, so the limit there is at least 48.9 ps and the 80 ps is the bisection's starting bound, not a measured loss. The model takes the clean 48.9 ps, the safe side. The bisection now stops when a trial lands on a code it has already run, which saves the two repeated runs at ff: its capture CPU fell from 316.3 s in the run of 5e34256 to 80.6 s.

The logic bench (`benches/logic.py`, bench `logic`, `make logic`) runs `kolmad_ctrl` against the parameter sets of tt, ss and ff in `tests/cases`: cold start at every N over 8 phases, the four relocks over 8 phases, a drift ramp each way through three band steps across a three-bit carry (and the four-bit carry at band 16 at tt) with the capture flag, the missed injections and the earliest injected error checked against the set's capture limit after every step, the same drift with an NDIV write between two steps, the ring slow at code 0 and fast at code 63 after the search at start-up and in relock, NDIV writes of 7, 17, 0 and 40 and valid writes in search, acquisition, relock and band stepping, a ring whose band 0 is too slow for N = 16, and a reset test that fails on any unknown output. A band step in lock restarts the fine code on the fast side of the learned width (45/64 of it toward a faster band, 91/64 toward a slower one, for band steps that spread by up to 1.42), so that the reference lands late, and an NDIV write or a restart clears the width (DR-32). On the committed parameter sets (model bench outside CI on 9b4fca9), run outside CI on the logic of d42ed58: 461 cases, no failure, no unknown output after reset, no missed injection and 29.3 ps of least capture margin after a band step, 204.7 s of wall time, with one listed miss (`benches/logic.py`, `signoff/pending`): after the NDIV write in the tt drift case the relock ends one band slow, as a count good to one edge allows, and the acquisition's band step out of lock is one the case does not expect (`doc/failures.md`). The two ss rail cases that the range margin used to leave in FAIL "range" now lock. `tests/rtl/tb_relock.sv` covers the relock's rule for a band that counts a little slow. The fine loop's park at the gear change overflowed 15 bits when the lock point lay at the top rail and parked at code 0 (two ss cases on these sets, `tests/rtl/tb_gear.sv` now covers it).

## Loop

The loop bench (`benches/loop.py`, bench `loop`, `make loop`) runs the whole top on transistors with every module of `rtl/` in d_cosim (Icarus), from preset codes (BAND_OVR and FINE_OVR), which skip the start-up and the search. The preset band comes from ring sweeps of three bands at both fine ends, and the preset code from five codes of the whole top around the interpolated period (five more if the whole top's own slope puts the code outside them). Two transistor runs follow: 40 reference cycles of settling from the 20 ps preset at the 2.5 ps cap, for lock, count and correction sign, and 10 cycles started from the middle of the settled codes in the automatic gear at 1.25 ps (200 points a ring cycle), for the deterministic jitter, duty cycle and power. The model, fitted from the bench's own table and skew run, settles from the same preset, and settle_diff_pct compares its settling with the transistors'. d_cosim reports "XSPICE time is behind vtime" after some reference edges, when ngspice rejects a time point the logic had already run; the bench prints their count and the largest gap, and fails if a gap reaches the least time between a refc edge and a change of bb or capt.

On the band bank behind transmission gates, outside CI (transistors; the model where named): tt, ss and ff by `benches/loop.py` on 7e1bd1b, and ss with doubled wires on da64fc6, whose logic hands over at a code and a half. `signoff sim signoff/kolmad.toml loop --corner tt` on df4f708 and the two-core sign-off run of 5db63a6 gave the same figures at tt, and that run's model bench the same model figures as the table in "Model and logic".

| Figure | tt | ss | ff | ss, 2× wires | Limit |
|---|---|---|---|---|---|
| Preset band, fine; free ring a reference cycle fast (ps) | 19, 28; +20.77 | 2, 45; +20.85 | 44, 7; +19.86 | 0, 27; +19.09 | |
| First injected deviation (ps) | 20.54 | 20.00 | 19.74 | 18.08 | 20 ± 2 (preset) |
| Reference cycles to lock | 17 (model 17) | 20 (model 15) | 16 (model 18) | 30 (model 26) | at most 30 |
| Intervals whose edge count is not 16 | 0 | 0 | 0 | 0 | 0 |
| Code moves away from lock while the error exceeds 5 ps | 0 | 3 | 0 | 7 | 0 |
| Captures missed (settling run, jitter run) | 0, 0 | 0, 0 | 0, 0 | 0, 0 | |
| Deterministic jitter in lock, pp (ps) | 2.07 | 5.91 | 5.31 | 18.79 | at most 10 (stretch 6) |
| Duty cycle (%) | 49.45 | 49.28 | 49.35 | 49.37 | 45 to 55 (stretch) |
| Power at 4 GHz (mW) | 1.535 | 1.169 | 2.129 | 1.189 | at most 6 at tt |
| Settling difference, model against transistors (%) | 0 | 25 | 12.5 | 13.3 | at most 20 |
| Spread of the injected edge's delay after ref_in (ps) | 0.31 | 0.39 | 0.34 | 0.38 | at most 1 (project's own row) |
| Static skew at the loop's band (ps, skew run) | −0.10 | −1.67 | +1.49 | −13.29 | within 1.5 |
| d_cosim "time is behind" reports, largest gap (ps) | 6, 0.332 | 6, 0.207 | 25, 0.591 | 15, 0.460 | under the decision margin (125.7, 172.8, 96.8 and 198.6 ps) |
| Settling run: cap (ps), points, CPU (s) | 2.5, 71,608, 1,182.1 | 2.5, 71,615, 1,141.0 | 2.5, 71,634, 1,258.9 | 2.5, 71,621, 1,189.6 | |
| Jitter run: cap (ps), CPU (s) | 1.25, 730.1 | 1.25, 705.7 | 1.25, 759.8 | 1.25, 678.3 | |
| Preset table and skew run CPU (s) | 207.7, 95.8 | 186.9, 138.5 | 216.1, 145.9 | 293.3, 198.4 | |

At ss the slow gear takes over at 121 ns and dithers between codes 57 and 58, where the injected deviation is −4.9 to −7.7 ps, so the detector's zero in the loop lies about 4.6 ps early of the skew run's −1.67 ps. The model, which takes the skew run's figure, settles five cycles sooner. With the hand-over at a code and a half (3d108a9) the fast gear hunted over codes 56 to 58 to the end of the run, and the bench counted lock at 18 cycles, 4 code moves away from lock and a settling difference of 16.7%. At ss with doubled wires the static skew of −13.3 ps puts the lock point 15 ps off zero deviation, so the loop is judged against a point it does not hold (`signoff/pending`, wireload-skew). The first-cycle offset at ff that DR-35 names, +1.9 ps on the bottom-plate line, is −0.12 ps here.

On the re-sized circuits, tt in the two-core sign-off run of de6833a, and ss and ff in `make wireload` on the same commit outside CI (transistors; the model where named):

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Preset band, fine; free ring a reference cycle fast (ps) | 17, 31; +20.97 | 1, 32; +18.80 | 42, 31; +20.66 | |
| First injected deviation (ps) | 21.16 | 17.31 (the bench exits 1) | 20.67 | 20 ± 2 (preset) |
| Reference cycles to lock | 17 (model 15) | 10 (model 14) | 18 (model 18) | at most 30 |
| Intervals whose edge count is not 16 | 0 | 0 | 0 | 0 |
| Code moves away from lock while the error exceeds 5 ps | 0 | 0 | 0 | 0 |
| Captures missed (settling run, jitter run) | 0, 0 | 0, 3 | 0, 0 | |
| Deterministic jitter in lock, pp (ps) | 2.56 | 8.78 | 4.70 | at most 10 (stretch 6) |
| Duty cycle (%) | 49.61 | 49.53 | 49.46 | 45 to 55 (stretch) |
| Power at 4 GHz (mW) | 1.492 | 1.030 | 2.198 | at most 6 at tt |
| Settling difference, model against transistors (%) | 11.76 | 40 | 0 | at most 20 |
| Static skew at the loop's band (ps, skew run) | +0.66 | −1.33 | +1.45 | within 1.5 |
| d_cosim "time is behind" reports, largest gap (ps) | 7, 0.569 | 4, 0.056 | 25, 0.704 | under the decision margin (105.3, 151.4 and 75.7 ps) |
| Settling run: cap (ps), points, CPU (s) | 2.5, 71,611, 1,221.5 | 2.5, 71,591, 1,319.1 | 2.5, 71,649, 1,397.6 | |
| Jitter run: cap (ps), CPU (s) | 1.25, 738.2 | 1.25, 720.4 | 1.25, 759.1 | |
| Preset table and skew run CPU (s) | 353.7, 122.5 | 283.1, 140.4 | 385.4, 195.2 | |

On the complementary select, in the two-core sign-off run of a5cd241 at tt (transistors, the model where named): preset band 17 fine 35, first injected deviation 20.41 ps, lock in 17 reference cycles (model 17, settling difference 0%), no count error, no sign error, no missed capture, 3.24 ps pp of deterministic jitter, 49.39% duty, 1.518 mW, static skew −1.68 ps at band 17, and a spread of 0.33 ps in the injected edge's delay after ref_in over the judged window (the project's row edge_delay_spread, at most 1 ps). d_cosim gave 7 reports, the largest gap 0.58 ps against a decision margin of 130.6 ps. The ss and ff columns above were run before the complementary select. On it, `benches/loop.py` at ss and ff outside CI (commit 1e8c7ae, transistors, the model where named) gave: preset band 1 fine 36 and band 42 fine 35, first injected deviation 20.86 and 19.68 ps, lock in 18 and 17 cycles (model 17 and 18), no count error, 6 and 0 sign errors, no missed capture, 8.24 and 4.75 ps pp of deterministic jitter, 49.31 and 49.32% duty, 1.081 and 2.221 mW, static skew −4.12 and +0.15 ps, and an injected-edge delay spread of 0.43 and 0.34 ps (1,846 and 2,103 s of CPU, 1,863 and 2,117 s of wall time). At ss the static skew puts the lock point near −7.5 ps, and the fast gear's hunt over three codes there counts as sign errors (`signoff/pending`, correction_sign).

At ss the first injected cycle is 1.5 ps shorter than the whole top's free run at the preset code predicts, like the offset at ff that DR-35 names, so the bench's 20 ± 2 ps check fails there, and the model, which starts from the free run, locks four cycles later than the transistors. The jitter run at ss starts in the automatic gear, whose hunt missed 3 captures against the 20 ps early capture limit there and sets the 8.78 ps. Both wait for the jitter run in the slow gear and the first-deviation check against the table (`signoff/pending`). Before the counter's release was widened, the same bench at ss gave a first deviation of 1.23 ps and 19.7 ps of jitter, because the late release stretched the half cycle after every injection (`doc/failures.md`). At ff the settling run now finishes at the 2.5 ps cap.

The power doubled from 0.746 mW with the parasitics and the wider stages, which switch about twice the charge a cycle. A run of the same bench outside CI on the same circuits with the sel driver tapered (three inverters of 4, 13 and 42 fins, since reverted) locked in 17 cycles too, with 4.35 ps of jitter and a settling difference of 0%.

Before the parasitics, at tt in the sign-off run of cf014a6 outside CI (transistors; the model where named; the same figures as in the sign-off runs of 5cfea05 and f2e44c5), from band 18 fine 33, whose free ring is 19.07 ps a reference cycle fast:

| Figure | tt | Limit |
|---|---|---|
| First injected deviation (ps) | 18.49 | 20 ± 2 (preset) |
| Reference cycles to lock | 14 | at most 30 |
| Intervals whose edge count is not 16 | 0 | 0 |
| Code moves away from lock while the error exceeds 5 ps | 2 | 0 (unmet) |
| Deterministic jitter in lock, pp (ps) | 9.25 | at most 10 (stretch 6) |
| Duty cycle (%) | 49.83 | 45 to 55 (stretch) |
| Power at 4 GHz (mW) | 0.746 | at most 6 |
| Settling difference, model against transistors (%) | 7.1 (model 15 cycles) | at most 20 |
| Static skew at the loop's band (ps, skew run) | −5.37 | within 1.5 (unmet, DR-19) |
| d_cosim "time is behind" reports, largest gap (ps) | 7, 0.708 | a gap under the 48.55 ps decision margin |

The two sign errors come from the static skew: the detector's zero lies about 5 ps on the early side, so in the first cycles after lock the fast gear's moves around that point count as moves away from zero deviation. The settling is plotted in `doc/plots/settling_tt.png` (model over transistors, from the same run).

The settling at 200 points a cycle (`benches/loop.py --settle-cap 1.25e-12 --no-jitter` at tt, run outside CI on the logic of commit 5cfea05, transistors, 3,322 s of CPU, 142,563 points) locked in 16 cycles with no count error and no sign error, from a first deviation of 20.54 ps; the model locked in 14 (settle_diff 12.5%) and d_cosim gave no report. Against the coarse run's 14 cycles and 2 sign errors, the lock is two cycles later and the sign errors are the skew's, within a cycle of lock, where the finer step moves the lock point by up to a code.

Before the re-size for the parasitics, outside CI, `benches/loop.py` at each corner on the benches, circuits and logic of commit 3c6df47, with the band replica on refi (transistors; the model where named). The logic of 3c6df47 is that of f2e44c5; the fast gear's hand-over of a59c1d5 (a code and a half) came after these runs. Before the replica, on f2e44c5, ss locked in 24 cycles with 5.95 ps of jitter and a settling difference of 41.7%, and ff in 21 cycles with 2 sign errors and 7.10 ps.

| Figure | ss | ff | Limit |
|---|---|---|---|
| Preset band, fine; free ring a reference cycle fast (ps) | 3, 44; +20.38 | 42, 30; +20.10 | |
| First injected deviation (ps) | 19.96 | 22.02 (the bench exits 1) | 20 ± 2 |
| Reference cycles to lock | 11 | 16 | at most 30 |
| Intervals whose edge count is not 16 | 0 | 0 | 0 |
| Code moves away from lock above 5 ps | 0 | 0 | 0 |
| Deterministic jitter in lock, pp (ps) | 3.32 | 3.74 | at most 10 (stretch 6) |
| Duty cycle (%) | 49.76 | 49.62 | 45 to 55 (stretch) |
| Power (mW) | 0.586 | 1.061 | at most 6 at tt |
| Settling difference, model against transistors (%) | 9.1 (model 12 cycles) | 12.5 (model 14 cycles) | at most 20 |
| Static skew at the loop's band (ps, skew run) | −1.12 | +1.18 | within 1.5 |
| d_cosim reports, largest gap (ps) | 14, 0.137 | 0 | under the decision margin (71.2 ps at ss, 36.3 ps at ff) |
| Settling run: cap (ps), points, CPU (s) | 2.5, 71,603, 1,550.1 | 1.0 (stopped at 2.5 and 1.6), 178,042, 3,853.6 | |
| Jitter run: cap (ps), points, CPU (s) | 1.25, 49,336, 1,007.9 | 1.25, 49,345, 987.2 | |
| Preset table and skew run CPU (s) | 385.4, 175.2 | 672.2, 147.8 | |
| Wall time (s) | 3,123 | 5,667 | |

With the static skew near zero, the fast gear's swing straddles the detector's zero, the slow gear then dithers between two adjacent codes (51 and 52 at ss, 41 and 42 at ff), and the transistors and the model lock within two cycles of each other. At ff the first injected cycle showed 22.02 ps, 0.02 ps outside the bench's 20 ± 2 ps, so the bench exits 1, as on f2e44c5. The preset code comes from the whole top's free run with the reference held low, and the first injected cycle of the loop differs from it by a corner-dependent amount (+1.92 ps at ff in this run, from +20.10 to 22.02 ps; −0.64 ps at tt and −0.42 ps at ss). At ff a code is 2.2 ps a reference cycle, so the nearest code can leave the cycle up to 1.1 ps from 20 ps before that offset. Its cause is not found yet. The settling run at ff stopped with "timestep too small" at the 2.5 ps cap and at 1.6 ps, and ran at 1.0 ps with 2.5 times the points.

Before that, the first run at ff, on 5cfea05, did not lock: the ring deck swept bands 39 to 41 around the guess, only band 41 held both the preset and the lock point, near its end, and the whole top put the 20 ps preset at code 57, with the lock point about 10 codes past code 63; the loop ran to code 63 within 11 cycles and stayed there. The loop bench now estimates the lock code from the whole top's own slope and moves one band when the lock or the preset code lies within 3 codes of an end (`tests/test_loop.py`).

At N = 8 (2.0 GHz), `benches/loop.py --ratio 8` at tt outside CI on the benches, circuits and logic of commit 3c6df47 (transistors; preset band 66 fine 11, +20.27 ps a reference cycle; settling at 2.5 ps, 71,629 points, 1,533.5 s; jitter at 2.5 ps, 200 points a 2 GHz cycle, 24,786 points, 548.9 s; table 689.7 s and skew run 82.9 s of CPU; 2,859 s of wall time): first deviation 20.04 ps, lock in 22 cycles, no count error, no sign error, 4.21 ps pp of deterministic jitter, 49.63% duty and 0.610 mW; the skew run gave +0.06 ps at band 66, and the model locked in 20 cycles (settle_diff 9.1%); 24 d_cosim reports, the largest gap 0.790 ps against a margin of 48.8 ps. On 5e34256, before the replica, the same run did not lock within its 40 cycles, with 5 sign errors and 16.7 ps of jitter, because the skew at that band was −13.2 ps. Judged by the limits of the N = 16 rows, this run meets lock, count, correction sign and jitter at 2.0 GHz at tt.

## Capture

`make capture CORNER=tt` (`benches/capture.py`, run for commit 1074874 with the fine bits as repeated cells, transistors, inj_en from a source 45 ps after the reference edge) enabled injection at 8 reference phases with the ring preset 18.2 ps a cycle fast and 18.7 ps slow (band 18, fine 33 and 48). All 16 runs captured on the first enabled reference edge, with no count, div or capture-flag error, and the narrowest p0 pulse was 108.4 ps. The model bench now brackets the early capture limit at each corner with three runs of the capture deck, each a ring preset slow by the trial amount; the model takes the largest clean amount as its limit. In the sign-off run of 5cfea05 (transistors) the bracket was 43.6 to 50.7 ps at tt and 34.2 to 40.1 ps at ss, and at ff at least 48.9 ps (above). The loop's 20 ps preset is fast, on the side where capture is not limited; a ring slower than the limit is not captured on that edge, and the model, which carries the limit, reaches lock in every cold start and relock above.
