Design review
=============

The plan was reviewed before design work by reading and hand calculation (DR-1 to DR-13), and a second reading of the plan found DR-14 to DR-18. Each row gives the failing case, its severity, the fix, and the test or run that covers it. Where that test or run is not built yet, the row says so, and the item stands in ``signoff/pending``.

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
     - ``make capture`` (``benches/capture.py``): eight reference phases with the ring preset fast and slow, and the early capture limit. At tt all 16 runs captured on the first enabled edge, the narrowest p0 pulse was 108 ps and the early limit lies between 41 and 56 ps. ss and ff not run yet. Rows count and correction_sign in the loop bench at tt. The model's cold start from 100 phases is not built yet.
   * - DR-2
     - Cold start at N = 10: the first band-search window counts two cycles of the old band and the search ends nine bands slow. Band 0 is never counted, so FAIL "range" can't be decided.
     - high
     - Windows open three cycles after a band write, a final W = 128 count and walk to the slowest band whose count exceeds W, FAIL "range" only when the walk passes 0 or 127.
     - Not built yet: the band search and the logic bench.
   * - DR-3
     - With 3 ps of static skew the code dithers and the deviation alternates between -3 and -6.5 ps, so no cycle is "within 5 ps" and lock_cycles is nan.
     - high
     - An interval is in lock when its deviation is within 5 ps of the mean over intervals 31 to 40 and the detector's sign changes there.
     - ``tests/test_measure.py``: a 3 ps offset with one code of dither locks, a stuck code gives nan. Rows lock_tt and lock.
   * - DR-4
     - With a 2.2:1 ss/ff spread, band 127 at ff reaches only 2.36 GHz, and sizing the band step for ff pushes the fine step and the dither up.
     - high
     - Budgets from the measured corner ratios (``doc/datasheet.md``), band step about 65% of the fine span at ss, range margins 4.2 and 1.9 GHz.
     - Corner pilot in ``doc/datasheet.md``. Rows range_high, range_low, band_overlap, fine_step and dj at every corner.
   * - DR-5
     - 10 mV of threshold mismatch gives about 4 ps of static skew at the worst of 20 seeds, which the nominal loop never sees.
     - high
     - An offset bench with 20 fixed seeds, whose worst skew the model adds to the dither.
     - Not built yet: the offset bench (row dj_mismatch).
   * - DR-6
     - A 1,600-transistor line at 4 to 12 ms a time point makes full sweeps 20 to 60 minutes a corner and the loop 13 to 38 minutes.
     - high
     - Carry-type sweeps in two transients a corner, 4 periods after 4 settling periods where the band code changed and 3 after 1 where only the fine code did, each fine bit as one unit-cell instance with m= on its devices, single-thread workers, ``minutes`` for a two-core machine, and the loop at the typical corner in CI.
     - CPU times in ``doc/datasheet.md``. ``tests/test_measure.py`` resolves a 0.05 ps period step.
   * - DR-7
     - The line bench's ring lacks the detector tap of the top, so the loop's 20 ps preset is really 10 to 30 ps.
     - high
     - The line, loop and capture benches all instantiate the top itself, so every tap is present. The loop bench fails unless its first injected cycle shows 20 ± 2 ps.
     - Loop bench exit status. The run with and without the tap is not made, because no bench has a ring without it. Row model_agreement is not built yet.
   * - DR-8
     - At ss under drift the band capacitors follow cspread and the varactors do not, so a fixed band-step width misplaces the fine code by 4 to 8 codes.
     - high
     - The width is learned and refreshed after every band step, and the fast gear runs after a step with lock held low.
     - Not built yet: band stepping and the logic bench's drift case.
   * - DR-9
     - The varactor's Miller charge grows with slower edges, so the fine step is largest at band 127 while the overlap is smallest at band 0.
     - medium
     - The step's spread across bands is measured. Stages are sized from the largest step (ss, band 127) and the band step from the smallest span.
     - Line bench: fine_step_band0_ps, fine_step_band127_ps and fine_spread at every corner.
   * - DR-10
     - The fast gear hands over half a code from a boundary, and the slow gear then needs 32 decisions to move the code.
     - medium
     - At the change of gear the fraction is set on the far side of the boundary from the last decision, so the code moves on the next decision.
     - ``tests/rtl/tb_gear.sv``: the code toggles within four cycles of the gear change. The loop run at ss from both preset signs is not run yet.
   * - DR-11
     - A write of NDIV = 17, 7 or 40 while locked relocks at a wrong ratio with no flag.
     - medium
     - Every write is checked whole. A bad ratio sets FAIL "ratio" and leaves ndiv unchanged.
     - ``tests/rtl/tb_ndiv.sv``: writes of 7, 17, 0 and 40 while locked.
   * - DR-12
     - Relock from 16 to 8 at ff takes about 600 cycles when a W = 64 decision is a band off.
     - medium
     - A saturated fine code before the first lock steps the band and restarts at code 0, and relock ends with the W = 128 count.
     - Not built yet: the model and its relock row.
   * - DR-13
     - One extra cycle of decision latency makes lock at ss fail in about 40% of target positions.
     - medium
     - The code is updated exactly one reference cycle after its decision.
     - ``tests/rtl/tb_latency.sv``, and the d_cosim deck in ``tests/test_cosim.py``.
   * - DR-14
     - Band-width learning at start-up steps the band by one from a lock code between 17 and 46 at ss, where neither neighbour band can lock (it needs code 77 or -17), so start-up hangs or stores a wrong width.
     - high
     - No learning at start-up. At the first drift step the fine code restarts at 0 in the new band, on the fast side, and the width is learned from that step.
     - Not built yet: the sequencer and band stepping. Listed in ``signoff/pending``.
   * - DR-15
     - The band search ends 4 ps fast, the supply then slows the ring by 12 ps a reference cycle, and the ring is slow at code 0. Before the first lock band stepping acts only at code 63, so the loop neither locks nor fails, in relock as well.
     - high
     - Whenever injection runs without lock, relock included, step the band at either end (faster at 0, slower at 63), restart at code 0, and set FAIL after a time limit.
     - Not built yet: band stepping and the logic bench. Listed in ``signoff/pending``.
   * - DR-16
     - A free-running counter has no fixed phase to the reference when inj_en rises, so counting one cycle fewer does not put sel ahead of the reference, and the first reference can be missed.
     - high
     - The counter samples inj_en at refs, brings it into the p0 domain and restarts there with a count short by the synchroniser's cycle plus one, so sel opens at least one ring period before the next reference edge at every phase. sel is also held low while inj_en is low.
     - ``make capture`` sweeps eight reference phases with inj_en 45 ps after the reference edge, as the logic gives it. At tt every phase captured on the first enabled reference edge with no count error. The counter's own bench (``make counter``) checks the restart window at N = 8 and 16 over 8 phases at tt, ss and ff. The loop bench at tt captures on its first enabled reference edge.
   * - DR-17
     - A change of N from 16 to 8 at tt needs a walk of three W = 128 counts, so relock takes about 594 cycles against 500.
     - medium
     - One W = 128 count at the predicted band, the band computed from its error and the period per band (rounded to the fast side), then one confirming count.
     - Not built yet: the band search and the model's relock row. Listed in ``signoff/pending``.
   * - DR-18
     - A valid NDIV write while lock is low (during a band step, search or relock) would be ignored, and lock would then rise at the old ratio.
     - medium
     - Outside FAIL a valid NDIV write in any state clears lock, drops inj_en and restarts acquisition at the new ratio.
     - The logic of the first loop applies a valid write in every state it has (``tests/rtl/tb_ndiv.sv``). Writes during search, relock and band stepping are not tested yet, because those states are not built.
