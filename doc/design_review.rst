Design review
=============

The plan was reviewed before design work by reading and hand calculation (DR-1 to DR-13), a second reading of the plan found DR-14 to DR-18, the first loop was reviewed as netlists and runs (DR-19 to DR-25), the plan for the remaining work was read once more (DR-26 to DR-30), the calibrated loop was reviewed as netlists, RTL, parameter sets and runs (DR-31 to DR-35), and the design after the real loads was reviewed with the capture deck probed (DR-36 to DR-40). The design after the injection re-size was reviewed with the loop deck probed at cases the project had not run (DR-41 to DR-44), and for loss of capture and mode changes (DR-45 to DR-49); of these, DR-42, DR-44 and the release of DR-49 are taken here, and the others stand in ``signoff/pending``. Each row gives the failing case, its severity, the fix, and the test or run that covers it. Where that test or run is not built yet, the row says so, and the item stands in ``signoff/pending``. DR-21, DR-22 and DR-28 were taken together with one re-size of the line. DR-24 and DR-29 are covered by ``make wireload`` and ``doc/wireload.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The first injection after inj_en lands at an arbitrary ring phase, or the band search leaves the ring slow. sel opens after refi has fallen, or an early reference cuts p0 to a runt, and the ring stalls for a cycle with the detector reading the wrong sign.
     - high
     - Acquisition only from a fast ring. The counter restarts from a reference edge, synchronised to p0, and its first count is short by the synchroniser's cycle plus one, so sel is open before the next reference edge. A capture flag (sel sampled at refs) is kept for the lock rule.
     - ``make capture``: at tt all 16 phase and preset runs captured on the first enabled edge (narrowest p0 pulse 108 ps). The model bench measures the early capture limit at each corner by bisection of the capture deck, and the logic bench fails any lock flag raised while the injected error lies outside the lock band. The model's cold start from 100 seeded phases is not run; the logic bench runs 8 phases at each ratio and corner.
   * - DR-2
     - Cold start at N = 10: the first band-search window counts two cycles of the old band and the search ends nine bands slow. Band 0 is never counted, so FAIL "range" can't be decided.
     - high
     - Windows open three cycles after a band write (four more after a ratio change), a final 128-cycle count and a walk to the slowest band whose count exceeds the window, FAIL "range" only when the walk passes 0 or 127.
     - ``rtl/band_search.sv``. Logic bench: cold start at every N from 8 to 16 over 8 phases on the models of tt, ss and ff, and a ring whose band 0 is too slow for N = 16, which must end in FAIL "range".
   * - DR-3
     - With 3 ps of static skew the code dithers and the deviation alternates between -3 and -6.5 ps, so no cycle is "within 5 ps" and lock_cycles is nan.
     - high
     - An interval is in lock when its deviation is within 5 ps of the mean over intervals 31 to 40 and the detector's sign changes there.
     - ``tests/test_measure.py``: a 3 ps offset with one code of dither locks, a stuck code gives nan. Rows lock_tt and lock.
   * - DR-4
     - With a 2.2:1 ss/ff spread, band 127 at ff reaches only 2.36 GHz, and sizing the band step for ff pushes the fine step and the dither up.
     - high
     - Budgets from the measured corner ratios (``doc/failures.md``, "Fine-step and band-step budgets that could not all hold"), band step about 65% of the fine span at ss, range margins 4.2 and 1.9 GHz.
     - Corner pilot in ``doc/failures.md`` ("Corner pilot figures of the first-cut ring"). Rows range_high, range_low, band_overlap, fine_step at every corner in the line bench; dj at tt in the loop bench.
   * - DR-5
     - 10 mV of threshold mismatch gives about 4 ps of static skew at the worst of 20 seeds, which the nominal loop never sees.
     - high
     - An offset bench with 20 fixed seeds, whose worst skew the model adds to the dither.
     - ``benches/offset.py``, row dj_mismatch. The test that the offset's sign flips when refs and refi are swapped is not written.
   * - DR-6
     - A 1,600-transistor line at 4 to 12 ms a time point makes full sweeps 20 to 60 minutes a corner and the loop 13 to 38 minutes.
     - high
     - Carry-type sweeps, the ring with the loads of its taps in the line bench, runs grouped by period with their own caps, parallel single-thread workers.
     - CPU table in ``doc/datasheet.md``. ``tests/test_measure.py`` resolves a 0.05 ps period step.
   * - DR-7
     - The line bench's ring lacks the detector tap of the top, so the loop's 20 ps preset is really 10 to 30 ps.
     - high
     - Every bench's ring carries every tap the top has. The line bench keeps the taps as cells with the gate load behind each; the loop's preset codes come from the whole top. The loop bench fails unless its first injected cycle shows 20 ± 2 ps.
     - Loop bench exit status. The line bench at tt against the whole top at the 2.5 ps cap, in ``doc/datasheet.md``. Row model_agreement.
   * - DR-8
     - At ss the band capacitors follow cspread and the varactors do not, so a fixed band-step width misplaces the fine code by 4 to 8 codes.
     - high
     - The width is learned at the first band step in lock and refreshed after every step, and the fast gear runs after a step with lock held low. In lock a step needs the detector to push the code against a rail for 16 cycles running, so a loop locked at a rail stays in its band.
     - ``rtl/band_step.sv``. Logic bench: a drift ramp each way from lock at tt, ss and ff, through a band step, with no lock flag outside the lock band and lock again within 600 cycles.
   * - DR-9
     - The varactor's Miller charge grows with slower edges, so the fine step is largest at band 127 while the overlap is smallest at band 0.
     - medium
     - The step's spread across bands is measured. Stages are sized from the largest step (ss, band 127) and the band step from the smallest span.
     - Line bench: fine_step_band0_ps, fine_step_band127_ps and fine_spread at every corner.
   * - DR-10
     - The fast gear hands over half a code from a boundary, and the slow gear then needs 32 decisions to move the code.
     - medium
     - The fast gear hands over at the fourth sign change once its last three turning points span a code and a quarter (or the code is at a rail), and the accumulator is parked half a slow step from the code boundary nearest the middle of those turns, on the side of the last decision, so the code moves on the next decision that repeats it. The automatic slow gear starts at 1/8 of a code and halves its step at every fourth sign change down to 1/64, so a park that noisy decisions left a code off is walked back in about ten decisions.
     - ``tests/rtl/tb_gear.sv`` (with a noise-free swing of two steps each way); logic bench relocks over 8 phases at tt, ss and ff with the lock flag within 96 cycles of settling (``doc/failures.md``). The loop run at ss from both preset signs is not run.
   * - DR-11
     - A write of NDIV = 17, 7 or 40 while locked relocks at a wrong ratio with no flag.
     - medium
     - Every write is checked whole. A bad ratio sets the fail flag with cause "ratio" and leaves ndiv and the running loop as they were.
     - ``tests/rtl/tb_ndiv.sv`` and the logic bench: writes of 7, 17, 0 and 40 in lock at tt, ss and ff. The fault ``tests/faults/ndiv_low_bits.patch``.
   * - DR-12
     - Relock from 16 to 8 at ff takes about 600 cycles when a W = 64 decision is a band off.
     - medium
     - A saturated fine code before the first lock steps the band and restarts at code 0, and relock ends with the W = 128 count.
     - Logic bench and model bench: relock 16→8 at tt, ss and ff over 8 phases, row relock.
   * - DR-13
     - One extra cycle of decision latency makes lock at ss fail in about 40% of target positions.
     - medium
     - The code is updated exactly one reference cycle after its decision.
     - ``tests/rtl/tb_latency.sv``, and the d_cosim deck in ``tests/test_cosim.py``.
   * - DR-14
     - Band-width learning at start-up steps the band by one from a lock code between 17 and 46 at ss, where neither neighbour band can lock, so start-up hangs or stores a wrong width.
     - high
     - No learning at start-up. At the first band step in lock the fine code restarts at 0 in the new band, on the fast side, and the width is learned from the code on which the fast gear hands over.
     - ``rtl/sequencer.sv`` and ``rtl/band_step.sv``. Logic bench: cold start at every N on the tt, ss and ff models, and the drift case that takes the first step.
   * - DR-15
     - The band search ends 4 ps fast, the supply then slows the ring by 12 ps a reference cycle, and the ring is slow at code 0. Band stepping before the first lock acts only at code 63, so the loop neither locks nor fails.
     - high
     - Whenever injection runs without lock, a fine code held at a rail by the detector for 8 cycles steps the band at that end and restarts at code 0; 2,048 cycles of injection without lock end in FAIL "timeout".
     - Logic bench: the ring 3% slow at code 0 and 3% fast at code 63 after the search, at start-up and in relock, each ending in lock with the band moved to the right side; a capture flag stuck low ending in FAIL "timeout".
   * - DR-16
     - A free-running counter has no fixed phase to the reference when inj_en rises, so counting one cycle fewer does not put sel ahead of the reference.
     - high
     - The counter samples inj_en at refs, brings it into the p0 domain and restarts there with a count short by the synchroniser's cycle plus one, so sel opens at least one ring period before the next reference edge at every phase. sel is held low while inj_en is low.
     - ``make capture`` over eight phases at tt; ``make counter`` at tt, ss and ff. Each loop and capture run captures on the first enabled edge.
   * - DR-17
     - A change of N from 16 to 8 at tt needs a walk of three 128-cycle counts, so relock takes about 594 cycles.
     - medium
     - The band is predicted from the locked band and code, rounded to the fast side, and checked by one 128-cycle count.
     - ``rtl/band_search.sv``. Model bench: relock for 16→8, 8→16, 12→13 and 9→16 over 8 phases at each corner, with the band moves of each printed; row relock.
   * - DR-18
     - A valid NDIV write while lock is low (during a band step, search or relock) would be ignored, and lock would then rise at the old ratio.
     - medium
     - Outside FAIL a valid NDIV write in any state clears lock, drops inj_en and restarts acquisition at the new ratio.
     - Logic bench: a write of 9 during search, fine acquisition, relock and band stepping, each ending in lock at N = 9.
   * - DR-19
     - In lock the injected edge sits early: refi reaches the mux with a fast edge and fb with the ring's slower one, so the two branches differ in delay, more so toward 2 GHz.
     - high
     - Match the two mux branches, so that the static skew is within 1.5 ps at the 4.0 and 2.0 GHz bands at every corner. A matched buffer ahead of each branch made it worse (``doc/failures.md``); the band replica in ``analog/ref_buffer.sp`` (commit 3c6df47) switches 0.12 fF a band unit onto refi with the band code, so refi's edge slows with fb's.
     - ``benches/skew.py`` (``make skew``) at the 4 and 2 GHz bands, outside CI on 3c6df47: +0.26 and -0.60 ps at tt, -0.33 and -2.36 ps at ss, +1.24 and +1.23 ps at ff, -1.99 and -5.92 ps at ss -40 °C (before: -4.85/-12.5, -4.43/-12.30, -4.20/-10.78, -7.32/-18.65). The 2 GHz band at ss and ss -40 °C miss; the third attempt goes in with the re-size (``signoff/pending``, skew-static). Rows dj and correction_sign in the loop bench at tt in CI, and at ss, ff and N = 8 outside CI (``doc/datasheet.md``).
   * - DR-20
     - CI on two cores took 80 of its 120 minutes with the loop at tt alone; slow settings ran at up to 520 points a cycle.
     - high
     - The cause of the stops at long steps was found (``doc/failures.md``): light nodes and a charge tolerance far above their charge let Newton reach the gate-current exponential. The line bench runs the ring with its tap loads at 50 points a cycle up to 12 ps, repeating a stopped run at 0.4 of its cap; the top keeps 2.5 ps.
     - CPU table and two-core wall time in ``doc/datasheet.md``. The line bench at the new caps against the whole top at 2.5 ps, at tt.
   * - DR-21
     - The schematic carries no device parasitics, so the fine step and every node would grow on layout.
     - high
     - Each cell carries lumped capacitors by fins and by net, fitted to the kit's extracted INV series and checked on the NAND2, NAND3, NOR2, NOR3 and AOI22 series and on NOR2xp33 as a varactor. The line was re-sized once for them and for the floorplan's wires (62-fin stages, band bits sized for binary switched capacitance with equal switch RC).
     - Parasitics bench at tt, ss and ff in CI, row ``cell_parasitics`` (input, output and switched capacitance within 10%; the output-to-input part alone is printed and misses by up to 22%). Rows fine_step, range_high, range_low and band_overlap at every corner.
   * - DR-22
     - Band overlap at ss is 8.2% against 15%. The cause first given, the switch resistance, was wrong: the fixed wire on each bit's bottom plate spreads the carry steps (DR-31).
     - medium
     - Third attempt, at the cause: each bit is sized so that its switched capacitance is binary with the bottom-plate wire at 1.5 times its value, and every switch has the same RC.
     - Line bench at ss, row band_overlap, and the project's row band_step_spread (at most 1.5) at every corner.
   * - DR-23
     - A merged device with m = 32 takes one threshold draw for 32 units, overstating the varactor MSB's mismatch by about 5.7.
     - medium
     - The mismatch bench scales the sigma of a merged device by one over the square root of m.
     - ``benches/mismatch.py``, rows fine_step_mismatch and fine_monotonic_mismatch; ``tests/test_model.py`` checks the scaled sigma.
   * - DR-24
     - The detector's skew is -1.97 ps at ss, -40 °C and 0.665 V, and the three corners never visit slow and cold or fast and hot at low supply.
     - medium
     - The skew bench and each block's shortest bench at the crossings.
     - ``make wireload`` runs the line, divider and detector benches at the four crossings of ``benches/spice.py`` (``doc/wireload.md``). On de6833a the line met every row there, and the detector bench put its sampling instant -3.18 ps from refi at ss -40 °C, which is listed in ``signoff/pending`` with the skew at the 2 GHz bands.
   * - DR-25
     - At ss the injected edge reaches clk_out about 190 ps after ref_in, past the bench's window of 0.75 of a ring period, so no ss figure is computed.
     - high
     - The injected edge is found from the path it takes: the first p0 rise after the reference edge (sel holds p0 low until refi falls), then the first clk_out rise after that, each within a period.
     - ``measure.injected_p0_edges`` with a test whose path from the reference to clk_out is 300 ps at a 250 ps period. The loop bench at ss is not in CI yet.
   * - DR-26
     - Three corners of the 40-cycle loop at 100 to 250 points a cycle are about 130 CPU-minutes, two thirds of the two-core budget.
     - high
     - Two transistor runs: the settling from the preset, and ten cycles started from the middle of the settled codes in the automatic gear at 200 points a cycle for the jitter figures (at the finer step the lock point moves by up to a code, which the fast gear finds before the slow gear's dither).
     - ``benches/loop.py``. The settling run keeps 100 points a cycle (2.5 ps), because the top's logic stops ngspice at longer steps; its CPU is in ``doc/datasheet.md``, with one settling run at 1.25 ps against it.
   * - DR-27
     - A period per band known to about ±5% and steps that grow across bands put the relock prediction up to five bands off; a walk of one band a count takes 16→8 to about 620 cycles.
     - high
     - The period per band comes from 256-cycle counts at bands 32 and 96 at ratio 8 (about 0.5%); the prediction starts from the locked band and code; a disagreeing count jumps by its own estimate. The model's band bank is a least-squares fit of bit weights to the carry-type points with the residual kept. Where one count spans more than a band (near 2 GHz at ff), the search keeps the fastest band counted slow and the slowest counted fast, and every jump lands strictly between them, so it cannot swing across the target.
     - Model bench relock over 8 phases with band moves printed (16→8 at ff with the parameters of the sign-off run of 5e34256: 832 cycles swinging 119, 120, 118, 120 before the bracket, 449 cycles after, ``doc/failures.md``); ``tests/test_model.py`` for the bank fit.
   * - DR-28
     - Long-net wires put into the top alone never reach the benches built from cells.
     - high
     - A long net's wire belongs to the block that drives it, as a capacitor with its length from ``doc/floorplan.md`` as an instance parameter (ring nodes in ``ring_inv`` and ``inject_mux``, refi and refs in ``ref_buffer``, sel in ``counter``, clk_out in ``out_buffer``).
     - Skew, offset, loop and model benches at 1× and 2× in ``make wireload`` (``doc/wireload.md``). On de6833a the static skew missed by up to 11 ps at 2×, which is listed in ``signoff/pending`` (wireload-skew).
   * - DR-29
     - A table of every row at 1× and 2× wires cannot be filled without the model, offset and mismatch benches.
     - medium
     - The wire-load run includes them; the noise bench adds its own figures.
     - ``make wireload``: every row whose bench exists at 1× and 2×, with the mismatch bench at tt; ``doc/wireload.md``. The noise bench is not built.
   * - DR-30
     - The model needs the early capture limit, and a quarter-period guess passes cold-start cases that the transistors would miss.
     - medium
     - The model bench measures the limit itself with a three-run bisection of the capture deck.
     - ``benches/capture.py`` (``early_limit``), printed by the model bench at each corner.
   * - DR-31
     - Every band bit carries the same fixed wire on its bottom plate, so a bit switches C²/(C + Cw): 87% of the LSB but almost all of the MSB, and the carry steps grow across the band code (the cause of the overlap miss at ss).
     - high
     - Each bit is sized so that its switched capacitance is binary with the fixed part of its bottom plate (wire and switch) taken at 1.5 times its 1× value, between the 1× and 2× wires, and every switch has the same RC (about 13 ps at tt). The band replica on refi follows the bank.
     - Line bench at tt, ss and ff: row ``band_step_spread`` (largest carry step over the smallest, at most 1.5) and ``band_overlap`` at ss. ``make wireload`` gives the carry steps and the spread at 2× (1.37 to 1.39). The skew bench runs bands 63 and 64 at their own periods, and the skew moves across the carry by -0.28, -0.12 and +0.11 ps at tt, ss and ff (outside CI).
   * - DR-32
     - A band step in lock restarts the fine code at the width learned at the step before, kept across NDIV writes and restarts, so with unequal carries the restart can land more than the early capture limit early and miss injections.
     - high
     - The restart lies on the fast side of the learned width by a factor of 1.42, the largest spread of the band steps at 2× wires (45/64 of the width toward a faster band, 91/64 toward a slower one), so the reference lands late. The width is cleared one cycle after an NDIV write or a restart.
     - Logic bench drift cases: three band steps each way across a three-bit carry at ss N = 15, tt N = 16 (and the four-bit carry at band 16) and ff N = 16, each with the capture flag, missed injections and the earliest injected error checked against the set's capture limit after every step, and a case with an NDIV write between two steps. ``tests/rtl/tb_band_step.sv`` for the restart codes. The capture deck 10%, 50% and a whole ring period beyond the limit at tt and ss (``benches/capture.py --beyond`` on 3cc5ccf, with the counter of 49fd16a, outside CI, transistors, ``doc/datasheet.md``) gave no stall at +10% and +50%, and a wait for refi's next fall once the select had drifted into refi's high half at +100%.
   * - DR-33
     - The loop rows at ss and ff and both mismatch rows stay outside CI for CPU.
     - high
     - Device parasitics first, then the two-run form at ss and ff.
     - The parasitics are in every cell. The two-run form is not built, and the rows stay in ``signoff/pending``.
   * - DR-34
     - The jitter run starts in the automatic gear, so dj_pp_ps measures the fast gear's hunt rather than the slow gear's dither.
     - high
     - Start the ten cycles at the lock code with the slow gear forced and fail outside the slow gear.
     - Not built (``jitter-slow-gear``).
   * - DR-35
     - The first-cycle check of 20 ± 2 ps passes by construction against a behavioural oscillator, and the +1.9 ps first-cycle offset at ff has no cause yet.
     - medium
     - Check the ten transistor cycles' first deviation against the bench's own table and find the ff offset.
     - Not built (``first-deviation-table``).
   * - DR-36
     - At ss, 4 GHz, the mux's own select inverter put selb 8.2 ps after refi, so p0 followed selb and through the counter the ring's own phase (0.8 ps a ps of ring error), and the reference reset no phase.
     - high
     - The counter drives sel and selb itself (selb through 8 and 32 fin inverters, sel through 12 fins from the same NAND), and the mux has no select inverter.
     - Counter bench (``make counter``, outside CI, transistors, on the counter of 863fd73 at tt, ss and ss −40 °C 0.665 V and of 43e805f at ff): selb falls 55.4, 24.8, 76.7 and 36.4 ps before refi at tt, ss, ff and ss −40 °C 0.665 V, with the release 43.7, 21.7, 58.3 and 30.9 ps before fb's next rise and sel 8.2 ps after fb's rise at ff, N = 8. Capture sweep in the model bench at tt, ss and ff in CI (row capture_spread, references 2 ps late to 10 ps early by the run's own free period), and once at ss −40 °C 0.665 V outside CI on the product's circuits (0.95 ps, no flag error, counter bench and model bench on db6e2b1, ``doc/wireload.md``). The loop bench prints the spread of the injected edge's delay after ref_in (row edge_delay_spread, tt in CI).
   * - DR-37
     - The capture flag read sel at refs, so it read high while p0 followed the ring.
     - high
     - The flag samples selb at the mux, turned active high, on refi's fall.
     - Capture sweep and early capture trials in the model bench: the flag against the edge test at every case (row capture_flag).
   * - DR-38
     - The early capture limit at ss was the bisection's 20 ps lower bound, returned as clean though every trial was lost, with amounts from a table that ran 0.6 ps a period slow of the top.
     - high
     - Amounts from each trial's own free period, a trial at the lower bound, capture judged by the injected edge following the reference, failure when no trial is clean. The model's tables run at the top's 2.5 ps cap, the 4 GHz band's four codes come from the whole top, and the low fine bits are weighted apart below and above the MSB, since the 50-point cap, the ring deck's lumped taps (0.12 ps at ss, band 1) and the varactor's bow each put the table off the top (``doc/failures.md``).
     - ``tests/test_capture.py`` (every trial lost fails, the edge test both ways). The model bench compares its table with the top's free run at the 4 GHz code (row table_error at tt, ss and ff in CI).
   * - DR-39
     - Band 0 at ss runs at 4.205 GHz without the node plates' share and at 3.374 GHz with doubled wires.
     - high
     - A band bank switched onto the node by transmission gates (one plate on VSS, binary capacitors of a 1.5 fF step, 3 gate fins a step a side), 65-fin stages and 130-fin mux branches. The band replica on refi takes the same arrangement at 0.358 fF a band unit with 11 fF fixed, and the counter clocks each corner's division runs at that corner's own fastest ring (``doc/datasheet.md``, ``doc/failures.md``).
     - Line bench at tt, ss and ff in CI, and outside CI at tt, ss and ff with doubled wires (``benches/line.py`` on df4f708, transistors): band 0 at 6.053, 4.326 and 8.292 GHz at 1x and 5.722, 4.059 and 7.902 GHz at 2x, band 127 at ff 1.949 GHz, least overlap 31.3% at 1x and 16.0% at 2x, largest fine step 0.225 and 0.218 ps. Counter bench at ff (8.3 GHz) and at ss with doubled wires (4.1 GHz) on 43e805f. Logic bench on the refitted sets: the two ss rail cases lock. ``make wireload`` has not been run on this line (``wireload-rerun``).
   * - DR-40
     - The loop bench stopped at ss −40 °C 0.665 V with a raw KeyError, and the counter bench was never run at a crossing.
     - medium
     - Every guess table lookup stops with a message naming the corner and the missing figure, and the crossings have their guesses.
     - ``tests/test_loop.py`` and ``tests/test_counter.py`` (the plain message). Counter bench and capture sweep at ss −40 °C 0.665 V on db6e2b1, recorded in ``doc/wireload.md`` (outside CI): selb 36.4 ps before refi, release 30.9 ps before fb, no count, start or lock error, capture sweep 0.95 ps with no flag error. The rest of the wire-load run has not been made on the product's circuits (``wireload-rerun``).
   * - DR-42
     - The skew deck, from which the model takes the detector's zero, raised a stand-in select a quarter period before ref_in, where the counter switches selb about 25 ps before refi at ss, and the mux's reference branch remembers how recently its select switched (3.1 ps at ss, 0.6 ps at tt), so the ss loop's zero lay early of the skew run.
     - high
     - The skew deck takes sel and selb from the counter itself, clocked by p3 as in the top, at eight ring cycles a reference period, and prints the select's lead beside the skew. The model, the loop bench's skew run and ``make skew`` take that run. The offset bench's twenty seeds keep a stand-in select in CI for its CPU (``signoff/pending``, offset-select).
     - ``tests/test_skew.py`` (the counter's stimulus, the stand-in's, the select's edges and figures). The model bench's skew run at tt, ss and ff in CI prints the select's lead (selb 46.7, 20.0 and 61.6 ps ahead of refi, model bench on 26b93fd outside CI), and the loop bench's model takes its zero from the loop's own counter-driven skew run (row model_agreement at tt).
   * - DR-44
     - At ff below 4 GHz and at tt at 2 GHz the counter switched the select while p0 was falling, with selb ahead of sel, so for a few ps neither branch pulled p0 down and the ring's last cycle before each injection came out about 11 ps long; the loop settled 12 to 20 ps away from the skew run's zero, and the loop bench still reported lock.
     - high
     - The arming waits for the counter's own tap on p0, sel holds that term once high, and selb is sel inverted, so sel leads selb on both edges (``doc/failures.md``). The loop bench reads the ring's last cycle before each injection on clk_out's falls and the settled deviation against the skew run's zero, and judges lock by both (within 1 ps and 5 ps).
     - ``tests/test_measure.py`` and ``tests/test_loop.py`` (the last cycle on the falls, the zero distance, the lock rule). Counter bench ring runs (``make counter``, outside CI, transistors, on 26b93fd) at tt, ss, ff and ss −40 °C 0.665 V at the 4 and 2 GHz bands: arming gaps 7.9 to 14.7 ps, release gaps 7.1 to 14.4 ps, p0 below 10% of the supply at every arming edge (hold 3.3 ps at ff at 2 GHz), but still rising at the release at 2 GHz (``signoff/pending``, select-release-rising). Loop bench outside CI on 26b93fd (transistors), as corner and N: ss 16, tt 8, ff 8, 12 and 16 locked in 15, 25, 24, 20 and 15 cycles with no move away from lock, the ring's last cycle before the injection within 0.21 ps of the others, the settled deviation within 2.8 ps of the skew run's zero, dj 7.10, 2.43, 4.84, 4.08 and 3.73 ps, and the model within 13.3% (tt, N = 8: dj 20.4 ps and 17.3 ps of last-cycle excess on c37ae7f).
   * - DR-49
     - A reference beyond the early capture limit could hold the ring for a reference period: p0 rose on the select's own edge, the release (sel lowered once fb and refi are both low) missed the short pulse that left on fb, and the mux passed refi until refi rose again. The loop then read a "fast" capture after each stall and crept the wrong way.
     - high
     - The arm flop's NAND takes armb, so the arm ends at the next clk fall, 0.3 T after p0's rise, and releases the select without fb wherever the cut-short pulse reaches the counter's clock tap. At ff at the 2 GHz band that pulse can die in the ring, so a time-out lowers sel about 107 ps (ff) after the select has switched with refi low, from a NOR of selb and refi (``doc/failures.md``). The counter's restart of its count after a missed capture and the loop's recapture are open (``signoff/pending``, select-release-no-stall).
     - ``tests/test_measure.py``, ``tests/test_loop.py`` and ``tests/test_capture.py`` (stalled intervals, missed-capture runs, the beyond-limit table). Capture bench beyond the limit (``benches/capture.py --beyond`` on 3cc5ccf, with the counter of 49fd16a, outside CI, transistors) at tt and ss, N = 16, 10%, 50% and a whole ring period beyond: no stall at +10% and +50% (longest clk_out interval 1.00 ring periods, narrowest fb pulse 76.0 and 102.6 ps), and a wait for refi's next fall once the select's lag has reached refi's high half at +100% (8.31 and 8.56 ring periods); at ff, N = 9, 304 ps early, the select's own pulse dies in the ring and held it 8.73 ring periods in every other cycle, and with the time-out the cycle that holds it lasts 1.47 ring periods (scratch run of that deck on b5d6ef9's counter). Loop bench from 68 ps slow at tt, N = 16 (``benches/loop.py --preset slow --preset-error-ps 68 --preset-margin 2``, outside CI, transistors), on the counter of 872f877: no stalled interval (longest 1.017 ring periods), every decision slow, 22 missed captures before capture resumes at edge 25, and no lock in 40 cycles; on 49fd16a the same capture flags and decisions.
