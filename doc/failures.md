# Design failures

Each entry is a failure met while designing, with its cause and the fix.

## First-cut band bank covered 20 times the range
The corner pilot (bare ring, 4/4-fin stages, 1.5 fF band step with one switch fin per step) ran band 127 at 12.1 ns at ss, against about 0.5 ns needed. The band capacitance had been sized without the stage drive. The line was re-sized from the pilot's corner ratios: 28-fin stages, a 1.15 fF band step with two switch fins per step, and 10 fF of fixed load per node.

## Fine MSB step of 0.41 ps at ss, band 127
The step from fine code 31 to 32 was 1.8 times the mean step, above the 0.3 ps limit. Each fine bit was driven by a one-fin inverter, and the 32 varactors of bit 5 pulled their shared b net with their output swing, so a bit-5 varactor switched more charge than a bit-0 one. Each bit driver now has one fin per varactor it drives, and the same step is 0.22 ps.

## Periods drifted 0.1 ps a cycle after a uic start
Started with uic and an initial condition on the ring nodes, the floating bottom plates of the band switches took tens of cycles to settle, so the period at band 0 moved by about 0.03 ps a cycle after 10 cycles. That is close to the 0.05 ps the line bench must resolve. The benches now start from the ring's balanced operating point and release it with one short pulse on the reference input.

## Operating point of the top did not converge
With the counter and the detector in the deck, gmin and source stepping both failed at the balanced operating point. The benches add rshunt=1e9 (1 Gohm on every node), which leaks a 1 fF node in about 1 us and does not disturb a 250 MHz reference cycle.

## Transient stopped with the counter in the deck
With the counter in the top, every transient with a time step cap of 5 ps stopped at about 150 ps with "timestep too small". The internal nodes of series stacks (in the TSPC flops and the counter's gates) had no capacitance of their own, since the kit's model cards carry no junctions, and gate coupling drove them to -0.29 V. Every stack node now carries the same 0.15 fF wire and diffusion estimate as any other net, and the counter alone runs at a 5 ps cap.

## Band overlap below 15% on the slow bands at ss
The band step grows from band 0 to band 127, because at fast bands the switch resistance hides part of each capacitor, while the fine span grows less. With a 1.15 fF band step the least overlap at tt was 15.8%, at the step from band 63 to 64 (line bench, tt). With 1.04 fF, the smallest step that keeps band 127 below 1.9 GHz at ff (1.888 GHz), the step from band 63 to 64 at ss is 14.3 ps against a fine span of 15.25 ps, an overlap of 6.3% (line sweep at ss of bands 63 and 64). Since the ratio of band step to fine span is a ratio of capacitances, the stage width does not help. Meeting 15% at ss with the range at ff needs about 1.25 times the fine bank's switched capacitance for the same fine step, which is a change of the fine bank (for example a larger varactor with a stronger stage). The row stays open at ss, and this note counts as the first two attempts.

## Sign-off run timed out on a two-core machine
On a clean clone on two cores, the loop bench at tt had not finished after its 100 minutes. The earlier sign-off run on eight cores had taken 262 minutes of CPU in 42 minutes, so two cores needed more than two hours. The line bench had taken 295,292, 469,871 and 202,751 time points at tt, ss and ff, with the loop's preset search and the loop itself on top. Most of the top's 1,940 transistors were the 315 repeated NOR2 varactor cells of the five fine banks, and each point evaluates all of them. Each fine bit is now one instance of the unit cell with m= on its four devices, which keeps every device and wire of the repeats. On 15 ns of the line bench at tt the time points stayed at 6,028, the CPU fell from 308 s to 91 s, and the periods moved by 0.012 ps. The line bench now averages 4 periods after 3 settling periods, in windows of 10 guessed cycles instead of 14.5, and each sweep is two runs, so it has two 40-cycle leads instead of six. The loop's preset search runs each of its two short sweeps as a single run.

## Larger time-step caps stop ngspice
Because the line bench's slow settings took up to 520 points a cycle at the 2.5 ps cap, caps of a 50th and a 100th of each run's shortest guessed period were tried at tt (1.6 to 17 ps). Runs at 3.1 and 3.3 ps finished. Those at 5.2 ps and more stopped with "timestep too small" within the first 80 ps after the start from rails, or at 4.5 ns, with nodes of the reference buffer named. The same happened after the bench's source resistors were removed, and with itl4=100, gmin=1e-15, rshunt=1e8, trtol of 1 and 3, xmu=0.45 or gear integration. Against the runs at a 100th, the 2.5 ps and 3.1 ps caps lengthened the periods by 0.11 to 0.34 ps and changed the steps between codes by about 0.02 ps at most. The benches keep the 2.5 ps cap, and a run that stops is repeated at 1.6 ps and then 1.0 ps.

## Why long steps stop ngspice
The node that ngspice names in the stop is not the cause: it is the first node of the deck (ref_in in the top, b0 or p0 in smaller decks), and it was named even with ref_in tied to its source through 1 mohm. Smaller decks narrowed it down. A bare ring of ring_inv stages with 50 fF on each node ran at a 20 ps cap. The counter alone, driven by a 600 ps clock, stopped at a 12 ps cap with trap, gear and backward Euler alike, and so did its clock tree alone: a 2 fin tap into 4, 8 and 16 fin inverters, each output carrying only its 0.15 fF. A single 4 fin inverter into 0.15 fF, driven by a 100 ps ramp, stopped at 3.35 ns at a 12 ps cap. Its vectors show the cause. At 1.31 ns the input was half way up and the output, which should fall, instead followed the input 50 mV above it, with 1.3e7 A drawn from the supply: Newton had converged on a non-physical solution. With igcmod set to 0 in a copy of the TT card, that deck ran clean, so the blow-up is the cards' gate tunnelling current, an exponential that Newton reaches when a step of several ps jumps a node of a few tenths of a fF across a whole edge in one iteration. Once there, no step, however short, gets out. Two things let such steps happen. The schematic carries no device parasitics (the cards have no junctions and the wires are 0.15 fF), so a tap or logic node switches in about a picosecond. And the default charge tolerance, chgtol = 1e-14 C, is about a hundred times the charge of any node here (0.15 fF at 0.7 V is 1e-16 C), so the truncation-error control never shortens the step at such an edge and ngspice takes the cap through it. Setting chgtol to 1e-16 C let the step follow the edges and the runs finish, but at no saving: the points it added cost as much as the 2.5 ps cap (a 5 ns stretch of the top took 74,000 points at a 3.1 ps cap against 75,500 at 2.5 ps). Newton's own tolerance (reltol 3e-4) made a lone inverter safe at 12 ps but not the top.

The fix at the cause is the device parasitics of each cell, calibrated against the kit's extracted cells, which come with the wire loads: a 0.5 fF load still stopped the clock tree and 1 fF ran it at 12 ps. Until then the benches keep every step short wherever such nodes switch. The line bench simulates the ring with what the top puts on it: each tap of the counter drives the gate capacitance of the stage behind it (from the fins it drives at 0.045 fF a fin), and the detector's input pair is its gate capacitance. The dummy taps on p1 and p2 now drive the same gate load as the counter's clock tap, in the top as well, because a tap's Miller charge on its node depends on its load and a bare dummy on 0.15 fF was itself the last node that stopped the ring at a 16 ps cap. Each run's cap is 50 points in its shortest period up to 5 ps, since 9.3 ps still stopped at ff where the counter's fb tap drives 0.18 fF; the counter's division is checked in its own deck at the corner's fastest ring. The top with its counter and logic keeps 2.5 ps.

## The logic runs ahead of the circuit
In the loop bench d_cosim reported "XSPICE time is behind vtime" right after reference edges: after ngspice rejects a time point at which the co-simulator had already run, the logic stays ahead by up to one step (0.65 ps at tt with a 5 ps cap, 2.3 ps with a 50 ps delay in the input bridges). A longer bridge delay did not remove the reports, because the rejected steps come from the same fast nodes that stop long steps. The logic samples bb and capt at refc edges, and those change 30 ps or more after refc, so a gap smaller than that cannot move a decision. The loop bench prints the count and the largest gap of the reports and the least time between a refc edge and a change of bb or capt, and fails when the gap reaches it.

## Logic lost on a path with upper case
A sign-off run in a folder whose path held upper-case letters ended with "the capture flag never rose": d_cosim had started no logic ("mismatched XSPICE/co-simulator input counts: 4/0") because ngspice lower-cases netlist lines, the path in sim_args too, and Icarus could not open the program. The model now names loop_host.vvp relative to the run folder, where ngspice runs, and the cosim test runs in a folder with upper case in its name.

## Skew bench missed the flip at ss
The model bench at ss stopped with "the sweep does not run from an early decision to a late one": the coarse sweep put the detector's flip between fb offsets of 14.8 and 17.8 ps, and the fine sweep around the middle, nine offsets 0.3 ps apart (2.4 ps), started at 15.2 ps, already late. A fine sweep narrower than the coarse step can miss the flip whenever it lies near one end of the bracket. The fine sweep now has 13 offsets (3.6 ps), which spans the 3 ps bracket with a fine step to spare at each end.

## Lock flag late after a noisy gear change
Against the model fitted at tt, ss and ff, the logic bench found 4 of 72 relocks whose lock flag came more than 96 cycles after the loop had settled (403 cycles after the write of 16 to 8 at tt, phase 2, settled at 260). The fine loop parked the slow gear's accumulator just past the boundary on the side of the decision that made the fourth sign change, assuming the next decision repeats it. When that decision was a noisy one, the code sat a whole code from the lock point (−6.6 ps against a lock point of −5.4 ps at N = 8, where a code is 1.4 ps), the detector read the same sign in nine cycles of ten, and the 64-cycle window saw fewer than 16 sign changes until the slow gear had walked one code, 84 cycles later. The accumulator at each sign change is a turning point of the fast gear's swing, and the lock point lies between the last two, so the slow gear now parks at the code boundary nearest their middle. The same case now flags 79 cycles after settling.

## Band step while locked at a rail
At ff, the relock from 16 to 8 in phase 6 locked at band 120 with the lock point at fine code 0: the decisions still changed sign there, but the code sat at 0, and the rule in lock (a code at a rail for 16 cycles steps the band) stepped to band 119 with no width learnt yet, restarting at code 0, 31 ps a cycle away. A band search that ends on the slowest band still fast can put the lock point anywhere from code 0 up, so a loop locked at a rail is normal. A step in lock now needs the detector to push the code against the rail for 16 cycles running, as it does when drift has really run the code out of range; the drift cases still step both ways at every corner.

## Rail cases that did not reach a rail at ss
The logic bench's cases "ring slow at code 0" and "fast at code 63" scaled the period by 3% once injection started. At ss the search left band 3 with code 0 3.6% fast, so a 3% stretch left code 0 still fast, the loop locked without a band step, and the case failed on "the band moved by 0". The case now scales the period so that the band's end code runs 3% slow (or fast) of the target, which is what it is named for.

## Relock past its limit at ff
In the sign-off run of commit 5e34256 the model bench at ff gave a relock of 3.356 µs against 2 µs, for the change from 16 to 8. Near 2 GHz at ff one count of the 128-cycle window is about 1.2 band steps, so the count at one band could not tell it from its neighbours: the search went from band 119 to 120, 118 and 120 again, each jump taken from its own count's estimate, and took 832 cycles. The search now keeps the fastest band it has counted slow of the target and the slowest it has counted fast; a jump always lands strictly between them, and when they are adjacent the search ends on the fast one. The same case, with the parameters fitted in that run, now takes 449 cycles (1.796 µs), and the logic bench passes its 456 cases.

## Planted detector fault stopped the offset bench
The planted fault on the detector's tail (one fin instead of four) stopped ngspice at the operating point of seed 3 in the offset bench ("timestep too small" at the initial time point, with gmin and source stepping failed), so the fault gave no figure and the sign-off counted it as not caught. The operating point converged with a looser voltage tolerance, so it is the solver and not the circuit. The fault now halves the tail to two fins, which the bench runs through: nominal skew −6.18 ps, worst −8.31 ps (seed 10), dj_mismatch 10.28 ps against 10 at tt.

## Skew run swung between two abutting sweeps at ss
The loop bench at ss (band 3, fine 44, outside CI) stopped with "the detector's flip lies outside 3 coarse sweeps". The first coarse sweep (fb −20.6 to 15.2 ps after refs) read early throughout, the second, moved to start where the first ended, read late throughout from 15.1 ps, and the third went back to the first. The flip sat at about 15 ps, the border of the two, where the decision depends a little on the one before. A sweep moved past the side it saw now keeps a quarter of its width over the old one, so a flip at the border falls inside it.

## Lock flag late after noise a code from the lock point
With the parameter sets that `make model` wrote on commit 5cfea05, which differ from the committed ones by less than 0.1% in the ring's periods, the logic bench found 2 of 456 cases failing: at ff, the relock from 12 to 13 in phases 2 and 5 flagged lock 140 and 136 cycles after the loop settled, against 96. At N = 13 a code is 1.63 ps a cycle and the lock point lay 0.2 ps from code 11 and 1.4 ps from code 10. At code 10, noise of 1 ps rms turned the detector's sign four times (phase 5) or twice after one real swing (phase 2), so the last turning points all lay within code 10, the slow gear parked at the boundary below it, walked the code up at 1/64 a decision for 77 cycles, and the 64-cycle lock window saw too few sign changes until it got there. The first fix parked at the middle of all the turns since the load, which broke the drift cases: the first sign change after a band step is the old band's last decision, at code 0. The fast gear now hands over only when its last three turning points span a whole code (or the code is at a rail), and parks at the middle of those three. The two cases now flag 81 and 80 cycles after settling.

## Loop at ff railed from its preset
Outside CI on commit 5cfea05, the loop bench at ff did not lock. The ring deck had swept bands 39 to 41 around the guess, only band 41 held both the preset and the lock point, near its end, and the whole top put the 20 ps preset at code 57; the lock point lay about 10 codes past code 63. The loop ran to code 63 in 11 cycles and stayed there, 10.3 ps a cycle fast, since BAND_OVR holds the band. The bench now estimates the lock code from the whole top's own slope and moves one band, with a new search of the whole top, when the lock or the preset code lies within 3 codes of an end.

## Line bench over its CPU budget
The line bench took 664, 862 and 878 s of CPU at tt, ss and ff in the two-core sign-off run of f2e44c5, against 8 minutes a corner. Three cuts were tried outside CI on the benches of f2e44c5, each at the three corners. First, caps of 50 points a cycle at the slow bands too, without the 12 ps limit (13 ps at tt, 15 and 24 ps at ss, 8.5 ps at ff), with guesses of the period fitted to the measured ends of the range: the time points fell by 10 to 22%, but against the 12 ps limit the fine steps at band 127 moved by up to 0.009 ps at tt, 0.023 ps at ss and 0.063 ps at ff (47% of the 0.13 ps step there, where steps of the same run read 0.09 and 0.19 ps), and periods by up to 2.5 ps. Fifty points a cycle is too coarse for fine steps of 2e-4 of the period, so the 12 ps limit stays, and at ff the slow run keeps its repeat at 0.6 of the cap. Second, a lead of 24 cycles instead of 40: single settings of band 0 fine 0 run for 100 cycles at each corner show that the floating bottom plates of the band bank pull the period short by 0.045 ps after 24 cycles and 0.020 ps after 40 at tt (0.061 and 0.024 ps at ss, 0.024 and 0.011 ps at ff), falling off slower than an exponential, so the first setting of each run would move by up to 15% of a fine step; the lead stays at 40 cycles. Third, windows cut to what they must hold (band windows 9.6 guessed cycles instead of 10.5, fine windows 5.4 instead of 6) and the short steps after each code change held for 64 ps instead of 120: together with the shorter lead these cut the time points by 19 to 22% (tt 61,675 to 48,636, ss 84,336 to 65,334, ff 67,838 to 54,870), with periods within 0.06 ps and fine steps within 0.012 ps at tt and ss and 0.021 ps at ff of the runs before; the shift of the first setting of each run was the shorter lead's, and the rest is not separated from what a moved time-step pattern alone gives. The window and step cuts are kept. They leave the bench above its budget: at 10 to 11 ms of CPU a time point for the 428 devices of the ring deck, 8 minutes holds about 45,000 points a corner.

## Shared code drivers held back by two late lock flags
The code inverters of the band and fine banks are 200 of the ring deck's 428 devices, the same set repeated at each of the five nodes. Commit 641064d put one driver a bit at the head of the line for all five banks of each kind (`band_driver`, `fine_driver`), with five times the fins, which leaves 268 devices. Outside CI, with seven runs sharing the machine, the line bench then took 406, 518 and 456 s of CPU at tt, ss and ff (52,179, 69,760 and 57,792 points, about 7.5 ms a point), within its 8 minutes at tt and ff, and the model bench 485, 554 and 408 s against 773, 940 and 597 s in the sign-off run of f2e44c5. The shared lines moved the periods by up to 0.2 ps (band 0 at tt, 155.03 to 155.24 ps in the model bench's table), the least overlap from 20.5 to 19.9% at tt, 8.3 to 7.5% at ss and 31.0 to 30.5% at ff, and the largest fine step by less than 0.002 ps; in the model bench, cold start moved by up to 1.04 µs (ss, 5.26 to 6.30 µs, against 10), relock by less than 0.01 µs, and the fast and slow bandwidths by up to 0.45 and 0.04 MHz. But on the three parameter sets that `make model` then wrote, the logic bench failed 2 of 456 cases: the lock flag came 140 cycles after the loop settled, against 96, at ss in the relock from 8 to 16 (phase 4) and at ff from 16 to 8 (phase 7). In both, noise on the decisions at the code nearest the lock point widened the fast gear's last swing on one side (at ss a swing of codes 1 to 3 centred on 2.5 with the lock point at 1.69; at ff codes 33 and 34 with the lock point at 32.0), the slow gear parked a code off, and at 1/64 of a code a decision it took about 100 cycles to walk back before the 64-cycle lock window could start. The loop bench at tt on the shared drivers (outside CI, transistors) locked in 16 cycles from code 32 of band 18 (+20.68 ps a reference cycle), with no count error, 1 sign error, 7.49 ps pp of jitter, 0.747 mW and settle_diff 6.3%; its settling run took 1,650 s of CPU for 71,598 points and its jitter run 844 s, with eight runs sharing the machine. The margin was thin before: a park in the right place flags lock about 80 cycles after settling. Parking half a fast step lower (the middle of the last three turns less 5/16 of a code) put both cases right, 76 and 77 cycles after settling, but failed 5 other relocks on the committed parameter sets and 3 on the new ones, where the swing's middle had been right: one offset cannot tell on which side of the lock point the noisy code lies. The change was reverted (da72ddd), and the committed parameter sets stay those of 5cfea05, on which the logic bench passes; the drivers come back once the fast gear's hand-over places the slow gear within a fraction of a code under decision noise.

## Static skew of the injected edge across bands and corners
The mux passes fb's slow edge later than refi's fast one, and fb slows as the band rises, so the injected edge sat early by an amount that grew toward 2 GHz (skew bench: −4.85 and −12.5 ps at the 4 and 2 GHz bands at tt, against 1.5 ps; DR-19). Two fixes were tried with the skew bench, outside CI.

First, a matched buffer ahead of each mux branch (a 4 fin inverter into a 16 fin one on fb and on refi, so that both branches see the same edge). At tt the skew went to −14.2 and −21.3 ps: the 4 fin inverter passes fb's slow edge 5 ps later at 2 GHz than at 4 GHz, which is the same band dependence as before, now in a light gate, and both inputs lost about 9 ps against refs. The two inverters also added 34 ps to the period of band 0 at ss (3.93 GHz against the 4.0 GHz range). Dropped.

Second, a copy of the band code's capacitance on refi: each band bit switches a binary-weighted capacitor onto refi, so refi's edge slows with the band as fb's does, and refi comes later at slow bands. At tt 0.04, 0.08, 0.14 and 0.18 fF a band unit (switches at the bank's 2 fins a 1.04 fF) gave −3.09/−8.78, −2.24/−5.66, −0.58/−0.12 and +0.52/+3.49 ps at the 4 and 2 GHz bands. At 0.14 fF ss and ff drifted apart (−1.62/−3.11 and +1.01/+2.90 ps), and neither a slower edge into the refi driver (1 or 3 fF on r1, r1 at 2 fins) nor a stacked refi driver moved the difference between the two bands by more than 0.8 ps at ff or at ss −40 °C (these at the bench's old bands for that crossing, below). With switches four times stronger (8 fins a 1.04 fF, so that the switch hides none of the capacitor at ss) and 0.12 fF a band unit the skew is +0.26/−0.60 ps at tt, −0.33/−2.36 ps at ss, +1.24/+1.23 ps at ff and −1.99/−5.92 ps at ss −40 °C 0.665 V, against −4.85/−12.5, −4.43/−12.30, −4.20/−10.78 and −7.32/−18.65 ps before. This is kept (commit 3c6df47). A linear fit of these runs (with ss −40 °C at its old bands) shows that no single capacitor per band unit with a fixed trim holds all eight points within 2.1 ps: the skew to correct is nearly the same in ps at every corner for a given output frequency, while the correction a fixed replica gives scales with the refi driver's resistance times the number of bands between 4 and 2 GHz, 1.6 times larger at ff than at ss. The mux is also more sensitive to its input's edge at slow and cold (0.62 ps of skew a ps of natural delay at ss −40 °C, 0.34 at ff).

The skew bench had picked the bands for ss −40 °C from a period guess 1.2 times that of ss, so the figures listed for that crossing before (−4.04 and −11.88 ps) were at bands 0 and 20, which run at 5.2 GHz and, by the new guess, near 2.9 GHz there. Rings at bands 0, 40 and 80 at that crossing (193.6, 485.5 and 785.0 ps at fine 32) now give the bench its own guess, and bands 8 and 41.

The third attempt goes at the cause, with the re-size for the device parasitics and wire loads: refi shaped by a scaled copy of a ring stage and its node (band and fine banks and fixed load), driven by an edge like the ring's, so that refi's edge equals fb's at every band and corner, with the same copy in the detector's clock path so that its delay cancels.

## Lock flag late after a noisy hand-over at ff, N = 8
The parameter sets that `benches/model_bench.py --write` fitted on the band replica (commit 3c6df47) gave 1 failure in 456 logic-bench cases with the hand-over of b5c0a48: at ff, the relock from 16 to 8 in phase 7 flagged lock 139 cycles after the loop settled, against 96. At N = 8 at ff a code is about 1.05 ps a reference cycle, near the detector's 1 ps of noise. On its way up, the fast gear met four sign changes at codes 24 and 25, 1.4 ps from a lock point near code 26.3, and since those turns spanned a whole code it handed over there; the slow gear then walked up at 1/64 of a code a decision, and the first 64-cycle lock window saw too few sign changes. The hand-over now needs the last three turns to span a code and a half. The logic bench gave, for a span of one code, 1.25, 1.5, 1.75 and 2 codes: 0, –, 0, 0 and 22 failures on the committed sets of 5cfea05; 1, 1, 0, 0 and 21 on the sets fitted on 3c6df47; and 2, –, 1, 1 and – on the sets fitted on the shared code drivers of 641064d, which are not part of the product (at ff, relock 16 to 8, phase 5). Two codes is too many because the fast gear's own swing spans about two codes and sometimes less. The one failure left on the shared-driver sets shows that the margin is thin where a code is as small as the detector's noise; the hand-over is not robust to noise by construction, only by this margin.

## Range lost to the band bank's off-state load
This entry and the ones after it concern the re-size for the device parasitics and floorplan wires (commits a549ea0 and 65b20ff). It was reverted in 2da1969 for the capture fault below and landed again with its fix.

With the kit-fitted device parasitics, the floorplan's node wires and each bottom plate's own 4% of its capacitor, a first re-size (60-fin stages, band switches of 2 fins a fF as before) ran band 0 at 3.94 GHz at ss against the 4.0 GHz limit, with no fixed load left on the nodes. The band bank's off bits load each node with about their bottom-plate capacitance, 20 fF a node, and a switch fin adds about 0.019 fF of drain and overlap to it (line sweeps of 14 settings at tt, ss and ff, outside CI). A switch's share of the off-state load is 0.26 ps over its RC with the capacitor, whatever its size, so the switches now have about 1 fin a fF (an RC of about 13 ps at tt on every bit) and the stages 62 fins. Band 0 then runs at 4.22 GHz at ss and band 127 at 1.89 GHz at ff.

## Large band carries lost to their switches' resistance
Cutting the fins of only the three largest band switches (60, 90 and 140 fins, RC 9 to 16 ps against about 6 ps on the smaller bits) made the carry steps into bands 16, 32 and 64 collapse: 3.00, 1.08 and 0.07 ps at tt, fine 0, against 4.8 to 4.9 ps for the others, and 0.60 ps at fine 63 (14 settings at each corner, outside CI). Each switch's resistance hides a share of its capacitor that grows with its RC and with the edge rate, and a carry is the small difference of the largest bit and all the bits below it, so a share of 1% on the MSB alone removes the whole carry. With the same RC on every bit the hidden share is common to all of them at a given band, and the carries stay within 0.91 to 1.13 of the LSB step at every corner.

## Band overlap at ss, third attempt
The carry steps grew across the band code because every bit's bottom plate carried the same fixed wire, so a bit switched C²/(C + Cw), 87% of the LSB and almost all of the MSB (DR-31; the switch resistance named in the first two attempts above was not the cause). Each bit is now sized so that its switched capacitance is binary with the fixed part of its bottom plate (the 0.15 fF wire and the switch's net term) taken at 1.5 times its 1x value, between the 1x and 2x wires, and every switch has the same RC. The line bench gives a least overlap of 21.9% at ss (7.7% before), 27.8% at tt and 34.3% at ff, and band steps within 1.34 of each other at every corner (runs outside CI on the re-sized line). This meets the row.

## Injected edge 14 ps late after the parasitics
With the parasitics in every cell, the skew bench at tt put the injected edge +13.8 ps late at the 4 GHz band and +11.5 ps at the 2 GHz band. The mux's two branches stayed matched (26.6 ps fb to p0 against 26.8 ps refi to p0), but refi fell 30.5 ps after refs while the detector flipped 17.2 ps after it: the replica's decision and the two mux drive stages into 248 fins of gate had slowed more than the four small stages that stand for them on refs. A 24-fin refi driver behind a 6-fin r1 made it later still (+15.3 ps). Two more stages on refs (1 and 2 fins) put it at −0.50 and −0.92 ps at tt, and a replica of 0.47 fF a band unit behind the 24-fin driver took the difference between the bands from −2.3 to −0.4 ps (0.27 fF behind 18 fins gave −2.3, 0.40 fF behind 24 fins −1.6). The two small stages slow more at ss than the mux drive does, and ss gives −3.80 and −4.35 ps, ff +1.01 and +2.03 ps (skew bench, outside CI). A delay stage scaled like the mux drive is the next attempt.

## Offset bench lost its injected edge
The offset bench measures the natural fb to p0 delay with fb 60 ps ahead of refs, from the skew deck's drive, which places fb from a fixed lead of 0.08 of a ring period. With the parasitics and the two added stages on refs, fb came 99 ps ahead instead, rose again before refi fell, and the run had no injected edge ("reference edge 1 has no injected p0 edge"). The skew bench's coarse sweeps had hidden the same error, and at ss they needed four sweeps of 36 ps to reach the flip, one more than they were allowed (the model bench at ss stopped on it). The lead is now −0.10 of a period, and the coarse sweeps may take five tries.

## Logic bench cases at ss past band 0
The logic bench's rail cases make the ring 3% slow of the target at the searched band's code 0 once injection starts. On the re-sized line band 0 runs at 4.22 GHz at ss, so the search for N = 16 ends at band 1, and 3% slow of band 1's code 0 leaves band 0 itself 0.2% slow of 4 GHz. The logic steps to band 0, finds it slow too, and ends in FAIL "range", which is right for that ring, but the case wants lock. The two cases (start-up and relock) stay in the bench as listed misses (`benches/logic.py`, `signoff/pending`). The range margin at ss, 5.5% above 4 GHz at band 0, is what misses; before the parasitics it was 13.6%.

## Capture flag lost in lock after the parasitics
On the re-sized circuits the loop bench at tt (outside CI, commit 65b20ff) missed 27 of its 40 captures, with the deviation held between 7 and 11 ps, 8 code moves away from lock, 10.40 ps of DJ and a settling difference of 50%, and the model bench's bisection lost capture at 20.99, 24.22 and 27.73 ps early at tt, ss and ff (43.6 to 50.7 ps at tt before). The ring was injected at every reference in that loop run, since every interval's periods add up to 4 ns, but the capture flag fell at the 15th reference and stayed low, so the logic took no more decisions. With the parasitics, the arm flop and the sel path (a three-high NAND and the 14 fin driver into the mux's 280 fins of select gates) took 89 ps from p0 falling, so sel rose only about 6 ps ahead of fb's falling edge at 4 GHz, and near lock 2 ps after refs. The capture flop, which reads sel two gates later at refs, then read it low, and an early reference found sel still low.

A first fix clocked only the arm flop from a tap on p3. At ss the terminal count t, clocked from p0 rising through the four-stage clock tree, then settled 12 ps before the arm flop's clock (capture deck at ss), and the flop missed it, so no reference was injected at all. Clocking t from the tree's second stage gained only 16 ps. The counter's clk port is now on p3, so the whole counter runs two ring stages (0.2 T) ahead of p0 and keeps its own timing between t and the arm flop. The model bench's bisection (transistors, two-core sign-off run of 754a7af) then gives an early capture limit of at least 28.5 ps at tt (every trial band 17 reaches was clean) and 65.6 ps clean, 73.5 ps lost at ff, and the loop bench at tt locks in 17 cycles with no missed capture. At ss no trial above 20 ps was clean (lost at 26.6 ps, against 34.2 ps before the parasitics): there the tap, the arm flop, the NAND and the three drivers take 115 ps of the 150 ps between p3 falling and fb falling at 4 GHz. Clocking the arm flop one more stage earlier would let sel rise before fb does near 2 GHz at ff, so that stays open. Three tapered inverters (4, 13 and 42 fins) in place of the 14-fin sel driver gained only 6 ps on the rise at ss and lost 3 ps on the release, which the counter bench at ss (outside CI) shows has no margin: sel falls 122 ps after refi falls, 3 ps after fb has risen again in two of its lock runs at N = 16 (with the bench's 12 ps mux delay), so the 14-fin driver stays and the release is listed in `signoff/pending`.

The capture deck first used to trace this was run after the revert of 2da1969, and it included the reverted line and top beside the re-sized cells, which ran the ring 26 ps a period slow. The lost count seen there was that ring's, not the counter's, so the entry that blamed the counter's flops was wrong.

## Range at ss lost at twice the wires
On the re-sized line at twice the wires (line bench with wirescale = 2, outside CI) band 0 ran at 3.41 GHz at ss against 4.0, where it ran at 4.22 GHz at 1x. The node wires (17.5 to 26.9 µm) and the bottom plates' 4% double with wirescale, and at band 0 the off bits pass their bottom plates to the node almost whole, about 12 fF more on every node. The overlap held (22.7% at ss) because the bits are sized between the two wire loads. Range at 2x needs the ring's fixed load cut or its drive raised further, which goes with the next re-size.

## Offset bench stopped at an operating point with KLU
In the two-core sign-off run of 7847386 the offset bench at tt stopped at seed 5 with "timestep too small" at the initial time point, after gmin and source stepping had failed, at both time-step caps, so dj_mismatch had no figure and both planted faults on it counted as not caught. The same deck found its operating point and ran to the end with ngspice's own sparse solver, and also with uic, while a 1e8 shunt, a looser vntol or a larger gmin did not help. The skew deck, which the offset bench uses, now runs once more without KLU when every cap has stopped.

## Relock at ss past 2 µs after the p3 clock-tap wire
Putting the 10 µm that p3 runs on to the counter's clock tap into `analog/line.sp` (2 fF on one node) shifted the ss band table by about 1 ps at the fast bands. The model bench at ss (outside CI, on f4d690d) then gave a relock of 2.584 µs against 2 µs: from N = 8 to 16 the predicted band was 4, its count said 15 ps slow, the jump of one whole band step plus one landed on band 2, which was 1.3 ps slow, and a third 128-cycle count was needed to reach band 1. The prediction uses the mean band step between bands 32 and 96 (8.3 ps at ss), but near band 0 the steps are 6.5 to 7.2 ps, so a jump from a count falls short there by about a band. A count that finds the band slow by less than 5/8 of the mean step, after one count edge is added to its error, now moves one band faster without counting again (`rtl/band_search.sv`), since the smallest carry step is 0.77 of the mean at every corner. The same bench then gave 1.892 µs at ss (1.700 µs at tt and 1.776 µs at ff). The logic bench on the refitted parameter sets also failed the ss relock from 8 to 16 (no relock flag within 700 cycles) and the ss relock from 12 to 13 at phase 7 (lock flag 598 cycles after the write) on the old rule, and passes every case with it.

The two ff cases that the logic bench listed as misses (the NDIV write between band steps in the drift case, and the NDIV write of 9 during band stepping) passed on the refitted ff parameter set with the old rule too, so they left the list. The cause named for the second, the 0.45 ps gap between bands 95 and 96 in the model's band table, is a property of how the model builds its table from fitted bit weights, and a refit can bring it back.

## Detector bench stopped on its first reference cycle
On the re-sized circuits the detector bench stopped at tt with "the fb timing does not follow the drive". fb followed its drive to 0.01 ps, but the first refi fall came 2.3 ps late (87.90 ps after the source edge against 85.58 ps in every later cycle), because the band replica's off switches start with their bottom plates at 0 V and settle near 0.45 V only once refi has toggled. Every sweep now opens with a warm-up cycle that is not measured. The bench's stand-in fb is now two ring stages into a load chosen so that its fall matches the ring's own at the band (39 ps at tt, not the 25 ps it assumed), because with the old edge the skew at tt read +1.50 ps against −0.64 ps. Its time-step cap is 200 points a ring cycle: at 50 points the coarse flip landed 2.4 ps from the fine one and the skew at tt read −1.19 ps against −0.64 ps at 1 ps.

## Loop at ss held off lock by a late sel release
The loop bench at ss on the re-sized circuits (make wireload on 4c9018c, outside CI) preset the ring 21.2 ps fast, but its first injected cycle showed 1.23 ps, the codes dithered around the preset code instead of walking to lock, and the jitter run gave 19.7 ps of DJ. The p0 edges showed why. The injected edge itself was hardly delayed, but the next half cycle was stretched by 14 ps, because sel was released only after fb had risen again (the counter bench at ss had listed the release as 3 ps late), so the mux held p0 on refi until the release. The stretch took up most of the ring's error in every cycle, so the detector saw little. The release path (refi's inverter, the done stack, selx's pull-up and the sel driver) took 122 ps from refi falling. With the stack at 4 fins, selx's pull-up from doneb at 8 fins and two inverters on refi, the counter bench gives the release 30.7 ps ahead of fb at ss (50.0 at tt, 64.3 at ff) and sel's setup 31.7 ps (61.2, 81.1), with no glitch and no count error at any corner. The loop at ss then locked in 10 cycles with 8.78 ps of DJ (outside CI, transistors). Its first injected cycle showed 17.31 ps against the preset's 18.80 ps, 1.5 ps off like the ff offset of DR-35, which fails the bench's 20 ± 2 ps check, and its jitter run missed 3 captures while the fast gear hunted.

## Static skew at the 2 GHz bands and at twice the wires
The skew bench with the band carry runs (outside CI, on the circuits of f4d690d) gave +0.39, −1.49 and +1.21 ps at the 4 GHz band at tt, ss and ff, but −0.92, −4.55 and +2.07 ps at the 2 GHz band, and −6.57 and −12.97 ps at the 4 GHz band at tt and ss with every wire doubled. The band replica tracks the 63 to 64 carry (the skew moves by −0.28, −0.12 and +0.11 ps across it, within the flip's repeatability). Two causes were found by probing the reference buffer's stages. First, the refs chain is built of 1 and 2 fin stages loaded mostly by their own wires and parasitics, and they slow more than the refi path at ss (1.42 against 1.34 times tt) and at doubled wires (11.1 ps against 7.5 ps at tt), while the detector's flip, which moves with fb's edge, slows with the ring. Second, between 4 and 2 GHz the flip moves 0.19, 0.36 and 0.09 ps a band at tt, ss and ff, and the replica gives 0.16, 0.25 and 0.10, so the spread between the bands exceeds the 3 ps that ±1.5 ps allows at ss. A trial on copies of the cells, with refs stages 3 to 6 replaced by two 2-fin stages each loaded by a dummy inverter, gave +1.03, +1.09 and +0.86 ps at 4 GHz and −0.05, −1.92 and +1.81 ps at 2 GHz, and by probes about −1.2 ps at 4 GHz at tt with doubled wires. It was not adopted, because it still misses at 2 GHz at ss and ff. What the figures ask for is a band correction whose step scales like the detector's flip (about 1.9 times tt at ss and 0.5 at ff), for example the replica's capacitance on a small-device node of the replica path, or refi and the detector clock shaped by scaled copies of a ring stage.

A third attempt went after the corner dependence of the band correction (skew bench, transistors, outside CI; each pair below is the skew at the 4 and the 2 GHz band in ps). On d9d63d5 (−0.02/−0.72, −2.61/−3.72 and +1.29/+3.24 at tt, ss and ff) the injected edge has to move between those bands by the detector's flip plus the natural delay, 25.9, 25.5 and 25.8 ps at tt, ss and ff, but the replica on refi moved it by 25.2, 24.4 and 27.7 ps, because behind refi's 24-fin nmos its step at ff is 1.10 times tt's. The trials ran the bench's two band measurements on copies of the reference buffer. A slower edge into refi's driver (r1 at 2 fins) gave +14.64/+14.82 at tt and +11.64/+14.19 at ff and left that ratio at 1.09. With the replica on r1, whose rise its pmos drives, the step came out equal at tt and ff (+27.31/+38.23 and +25.11/+36.31 with r1 at 16 fins a side, about twice the step needed). A copy of the saff's set inverter on rsn, a 4-fin stage and r1 at 32 pmos fins then gave +4.99/+4.36, +4.99/+5.83 and +3.79/+4.26 at tt, ss and ff, so the band change was within 0.83 ps everywhere and what was left was an offset of about 5 ps, as large at ss as at tt. A plain fin of trim in the refs chain moves the skew at ss and ff by 1.8 and 0.86 times its tt amount (the refs driver at 8 fins gave +2.81 and +2.29 at the 4 GHz band at tt and ff), so d4 was made to fall through a device held at a copy of the ring threshold, whose near-threshold current hardly drops at 125 °C. At 6 fins it read +0.88, +1.31 and +1.01 at the 4 GHz band (−2.72 at tt with 4 fins), and with d2 at 1 fin as well −0.57/−0.81, −1.33/−0.86 and −0.23/+0.39. These scratch runs split d3's Miller term between d4 and the stack node, which put refs about 0.5 to 0.9 ps early against the cells' rule. With the rule's terms the bench gave −0.62/−1.16, −1.40/−1.23 and −0.03/+0.35 with a 0.12 fF trim on d2, −1.11/−0.97 at ss with 0.06 fF, and without a trim, on commit 8acb9dc, +0.24/−0.23, +0.79/+0.39 and +0.34/+1.00, which meets all six points (bands 63 and 64: −0.32/+0.01, +1.81/+1.29 and +0.34/+0.13, band 63 at ss running at 1.47 GHz, below the output range). At ss −40 °C 0.665 V the same cell gave −5.35/−10.29 (bands 63 and 64: −11.56/−11.38), against −0.24/−5.07 on d9d63d5 and +6.69/+2.00 with the new mux drive alone, because the starved stage is slowest where the process is slow and cold. It was reverted (5546774) and the cells stay those of d9d63d5: the three locked corners pass, but the slow and cold crossing, which is inside the specification's range, got twice as bad. Two things carry over to a fourth attempt. On a pmos-driven node the replica's step follows the ring's over tt, ss and ff. And at ss −40 °C the flip itself moves 7.3 to 7.5 ps between the bands, against 4.8 at tt and ss and 3.5 at ff, and the band change there was −4.83, −4.70 and −4.94 ps on d9d63d5, with the new mux drive and on 8acb9dc, so neither replica follows it and the crossing needs the detector's slope sensitivity itself to come down (DR-24). The offset, detector, model and loop benches and the doubled wires were not run on 8acb9dc.

## Counter division at ss with doubled wires
In `make wireload` on de6833a the counter bench at ss with every wire doubled stopped in its first division run, clocked at 5 GHz, with fewer than two div edges. 5 GHz is the fastest ring at ss with the floorplan's wires, but with doubled wires band 0 runs at 3.37 GHz there. The same bench's division at 3.4 GHz (`--division-only --clock-ghz 3.4`) counted every N from 8 to 16 without an error. The cause of the stop at 5 GHz was not traced, and the bench still clocks every corner of a process at that process's fastest ring.

## Relock at tt past 2 µs on the complementary select
The re-size for the injection at ss (DR-36 to DR-38, DR-40, the entries below) was built in commits 181e0f9 to a2ed8e6 and first held back, because on the parameter sets that the model bench fitted on it (tt, ss and ff, transistors for the blocks, outside CI) every capture figure held but the relock at tt took 2.42 µs against 2 µs (1.81 µs at ss, 1.77 µs at ff). From N = 9 to 16 at tt the logic locked at band 55 fine 25, predicted band 19 in six of eight phases and 18 in the others, found 19 slow by one to two mean band steps, jumped to 17, found it fast by more than a band and counted 18 as well, three 128-cycle counts in all (603 to 605 cycles). The target at N = 16 lies within a fine code of band 18's code 0 at tt, and the static skew moved from +0.64 to −1.61 ps with the new select, which moves the lock code at N = 9 by about a code and with it the prediction across that boundary. On the parameter sets of the same run with the skew left at a wrong +13.0 ps the relock was 1.68 µs. With the 4 GHz band's ends in the table the same thing happened from 8 to 16 (bands 19, 18 and 17, 659 cycles): band 18 counted slow by one count edge, which the rule of 5/8 of a band less an edge did not take. Each count cost about 160 cycles, 24 of them in the serial divider, and each jump took another division.

Three changes to the logic fixed it. A fast and a slow count with one band between them now end the search on that band without a count. A band that counts slow by less than 3/4 of the mean band step now goes one band faster without a count, with no edge added: the smallest band step is 0.77 of the mean, and when the band taken is slow at fine code 0 after all, the band step's rail rule moves one band faster within eight cycles, which costs less than another count. And the divider takes four quotient bits a cycle, six cycles for 24 bits. On the parameter sets of a2ed8e6 the relock then took 1.380, 1.448 and 1.424 µs at tt, ss and ff (cocotb against those sets, outside CI).

## Injected edge followed the ring at ss, 4 GHz
At ss at the 4 GHz band (band 1, N = 16) the mux's own select inverter, 16 fins into the 248 fins of select gates, put selb 29 ps behind sel, so selb fell 8.2 ps after refi. p0 can rise on the reference branch only once selb is low, so near lock the injected edge followed selb, and through the counter the ring's own phase: it moved about 0.8 ps for each ps of ring error (DR-36). The counter bench had measured sel against a PWL fb and never saw selb. The counter now drives sel and selb itself, selb through a tapered 8 and 32 fin pair from the select NAND and sel from a 12 fin inverter on the same node, and the mux has no select inverter. The NAND's stack went from 4 to 8 fins to carry both, which slowed the release to 19.7 ps ahead of fb at ss on the top, so the release stack has 6 fins on arm and refib and selx's pull-up from doneb 12. The counter bench (outside CI, transistors) puts selb 55.1, 24.6, 76.5 and 36.2 ps ahead of refi's fall at tt, ss, ff and ss −40 °C 0.665 V. The model bench on 95848eb (capture sweep of references from 2 ps late to 10 ps early by the top's own free period, transistors, outside CI on 95848eb) kept the injected edge within 0.46, 0.85 and 0.13 ps of the held edge's delay at tt, ss and ff, with the flag agreeing at every case, and the early capture limit came out at least 38.7 ps at tt (every trial clean up to the band's slowest code), 35.7 ps clean and 45.4 ps lost at ss, and at least 65.3 ps at ff. On the circuits of f88dee1 the same sweep at ss gave a spread of 6.9 ps with the flag high in four cases the edge had lost, and no early trial was clean.

## Capture flag read a select the mux had not seen
The capture flag was sel through two inverters sampled at refs, so at ss it read high in cases where selb reached the mux after refi and p0 followed the ring (DR-37). It now samples selb itself, turned active high through three inverters, on refi's fall (refib from the release's inverters). A first try with one inverter on selb sampled about 10 ps after refi's fall and read high with selb 10.2 ps late. Three inverters, the first two of 2 fins, put the sampling instant near refi's fall and early rather than late, and the flag read low with selb 10.5 ps late and high with selb 19.1 ps early (capture deck at ss, transistors). An all-1-fin chain read low even with selb 6 ps early.

## Early capture limit taken from a run that never captured
The model bench's bisection returned its 20 ps lower bound at ss as clean without trying it, although every trial it ran was lost (DR-38). Its trial amounts came from the fitted table, which at ss ran 0.57 to 0.60 ps a period slow of the whole top, and it judged a trial by counting p0 edges from refs + 0.15 ns, which split the ss edge. Each trial now takes its early amount from its own free period after the injection, the first trial is at the lower bound, capture is judged by whether the injected edge's delay after ref_in stays within 1 ps (plus a tenth of the early amount) of a late reference's in the same run, and the bench fails when no trial is clean.

The table ran slow of the top because of the time-step cap, not the lumped taps. At 50 points a cycle trap integration made the ring deck's period about 0.23% long (ss band 1 fine 42: 250.92 ps at a 5.11 ps cap, 250.35 ps at 2.5 ps, 250.21 ps at 1.25 ps, and 250.29 ps on the whole top at 2.5 ps). The lumped taps add 0.06 ps at ss and 0.006 ps at tt. The model bench's table, the loop bench's preset search and the capture bench's codes now run at the top's 2.5 ps cap, and the model bench compares its table with the top's free run at the 4 GHz code (a row table_error of the project's own). The line bench's own figures keep 50 points a cycle, which leaves its periods about 0.23% long. Between the bands it holds, the short table is still off the top at the 4 GHz code, by 1.78 fine codes at tt and 4.21 at ff (model bench outside CI on 95848eb's circuits, transistors). With both ends of the 4 GHz band added to the table the error fell to 0.37 and 0.11 codes, but the band bank's fit then carries a residual at that band, and the relock from 8 to 16 at tt took two band moves and 2.59 µs against 2 µs (1.68 µs on the same table without the ends, cocotb against parameter sets made from that run's table). The ends were first left out for that reason. With the relock rules above they went back in, and at ss the ends alone then left the table 1.18 codes off (0.49 without them), because the fine shape came from band 32: at band 1 fine 43 the table read 250.008 ps against the top's 249.835 ps. Taking the fine shape from codes 31 and 32 of the 4 GHz band itself did not help at ss (1.22 codes, 0.376 and 0.148 at tt and ff, model bench outside CI on 5b25534). Single settings of band 1 at ss (outside CI, transistors, 2.5 ps cap) showed two parts. The ring deck reads fine 43 at 249.933 ps and the whole top at 249.815 ps, so the lumped taps now put 0.118 ps on the deck there, twice what they did before the complementary select. And the six binary weights could not hold the varactor's bow: the step is 0.144 ps a code below the MSB and 0.150 above it, so weights fitted to codes 0, 31, 32 and 63 read fine 43 at 250.014 ps where the deck's own chord gives 249.953 ps. The model bench now runs the 4 GHz band's four codes on the whole top, and the fine shape weights the five low bits separately with the MSB off and on, which holds all four codes. The table then read 0.07, 0.03 and 0.04 codes off the top's free run at tt, ss and ff (model bench outside CI on 10df1bc, transistors). The datasheet had put the 0.7 ps between the ring deck and the top at tt on the lumped taps, which was wrong.

Two things seen on the way bear on the first-cycle offsets of DR-35, and neither is verified as their cause. The first captured edge's delay after ref_in depends on how long the ring waited for it: after a 25 ps wait p0 came about 1 ps later than after a 2 ps wait at tt (0.85 ps at tt, about 2 ps at ss and 0.25 ps at ff for the first restart after a free run). And the band bank's floating plates drift after the start from rails, so cycles 8 to 20 run 0.12, 0.23 and 0.05 ps a period short of the settled ring at tt, ss and ff. The capture sweep therefore places its references from a free run past its first 32 cycles and judges each case on the free period measured after the injection. On the complementary select the loop bench's first injected cycle ran 1.51 ps over the preset's free run at ss (20.86 against 19.35 ps) and 0.17 ps over at ff (19.68 against 19.51 ps), where on de6833a it ran 1.49 ps under at ss (benches/loop.py on 1e8c7ae, transistors, outside CI). The sign at ss and the size at both corners match the later first capture after a long wait, but no run separates that from the plates' drift, so the cause stays open (first-deviation-table).

## Operating point of the top lost with KLU after the select change
With the complementary select the model bench's free run of the top at ss (no reference edge, inj_en low) found no operating point with KLU at any cap, where ngspice's own sparse solver did. Every run of the top (capture, skew, loop, and the line bench's whole-top sweep) now runs once more without KLU when every cap has stopped. The skew deck's stand-in select was also released at refi's own fall, which with the faster 12-fin sel driver turned the reference branch off under the injected edge and read +13.0 ps at tt; released 25, 50, 75 or 100 ps later it read −1.61 ps every time, and 50 ps was kept.

## Range at twice the wires with both plates' share
With the node plates' 4% share added to the bottom-plate bank (0.04 C on the node for every bit, with wirescale and cspread), band 0 at ss with doubled wires ran at 389.99 ps, 2.564 GHz, and band 127 fine 63 at ff at 1.819 GHz (single settings of the line deck, transistors, outside CI on copies of f88dee1). Setting parts to zero one at a time at ss with doubled wires, band 0 fine 0, gave 215.2 ps without either plate share, 359.9 ps without the node wires and 182.2 ps without the band bank, and doubling the fine bank gave 449.5 ps. So the plate shares cost about 175 ps, the node wires about 30 ps and the fine bank's static load about 60 ps. The shares grow with the bank, and range_low at ff needs at least 0.89 of the bank at today's drive, so scaling the drive and both banks together shrinks only the wire part: band 0 at ss with doubled wires stays above about 360 ps (2.8 GHz) for any scale. A smaller share would have to fall under about 0.9% a plate (1% with the bank at 0.93 gave 3.928 GHz at ss with doubled wires and 1.984 GHz at ff), and moving the combs up to M4 to M6 gives about 3.5% by the flow's asap7 RC rules (0.0099 against 0.0112 fF/µm to ground), not 1%.

The arrangement that hides both shares puts one plate of each band capacitor on vss and switches the other onto the node through a transmission gate, so an off bit shows the node only the gate's drain side. Three attempts on copies of f88dee1 (line bench, transistors, outside CI):

1. Today's capacitor values times 0.85 behind transmission gates: 4.351 GHz at band 0 at ss with doubled wires and 1.812 GHz at band 127 at ff, but the ss sweep gave 14.3% overlap and a band step spread of 20.65, because the 63 to 64 carry fell to 0.51 ps. The values had been sized for the bottom-plate rule, so the bits were re-sized binary with the switched plate's own 4%, its wire and the gate's net terms in.
2. A binary 1.814 fF step with 2 gate fins a step: band step spread 1.88 at ss (5.3 ps steps at the fast bands against 9.97 ps at 63 to 64), because the gates hide part of each bit at the fast bands. With 6 fins a step the spread was 1.27, but band 0 at ss slowed to 312.9 ps.
3. A 1.7 fF step, 3 fins a step, stages of 68 fins: ss passed (spread 1.482), but at ss with doubled wires the overlap was 9.39%, since the fine span at band 0 fell to 7.04 ps with the wires while the band step rose to 6.38 ps (1.55 fF gave 14.4%).

A 1.5 fF step (1.5, 3.255, 6.764, 13.78, 27.82, 55.9 and 112 fF), 3 gate fins a step on each side, stages of 65 fins and mux branches of 130 then met every line row at 1x and 2x: fmax 6.038, 4.316 and 8.272 GHz at tt, ss and ff and 5.709, 4.049 and 7.884 GHz with doubled wires; fmin 1.299, 0.856 and 1.948 GHz (1.249, 0.822 and 1.878); least overlap 34.7, 31.3 and 36.9% (20.7, 15.9 and 23.8%); largest fine step 0.165, 0.224 and 0.119 ps (0.155, 0.217 and 0.117 ps); band step spread 1.40, 1.45 and 1.33 (1.29, 1.29 and 1.31); no reversal (line bench, transistors, about 500 to 600 s of CPU a corner; ss, tt_w2 and ff_w2 ran on a netlist equal to the cells element by element before they were written out). Its margins are thin (1.2% on range at ss with doubled wires, 0.9 points on overlap there, 2.6% on range_low at ff, spread 1.446 against 1.5 at ss). It went into the product at 927bccc, with the band replica on refi moved to the same arrangement (next entry) and the counter's select drivers checked at 260 fins of mux gate. On the product the line bench gave the same figures ("Figures of the transmission-gate line before the shared code drivers", below). Two logic-bench cases that the new parameter sets failed, the lock flag late after the hand-over and the relock at ss 32 ns inside 2 µs, were fixed at their causes (entries below).

## Static skew with the transmission-gate replica
The band replica on refi was first moved to the band bank's arrangement with its share of the bank unchanged (0.422 fF a band unit, gates of 1 fin a side a unit, 8.8 fF fixed, which put refi's fall within 0.1 ps of the bottom-plate replica's at tt). The skew bench then gave −0.68, −4.13 and +1.29 ps at the 4 GHz band and +0.01, −4.03 and +4.79 ps at the 2 GHz band at tt, ss and ff, against −1.6, −4.0 and +0.1 ps and −0.8, −4.4 and +2.2 ps before the re-size (transistors, outside CI, on ad370fc). The ff line now spends 81 bands between 4 and 2 GHz (bands 40 and 121) where tt spends 50 and ss 33, and a replica that adds a fixed capacitance a band slows refi by about the same share of the ring's step at every corner, so it overcorrects most at ff. The detector's flip also moves less with the band at ff (3.5 ps from 4 to 2 GHz against 4.9 ps at tt).

A linear fit over the replica's unit and the fixed load showed that no pair holds ff at its old figures without pushing tt's 2 GHz band past 1.5 ps, so the trim trades them. A trial at 0.9 of the unit with 9.8 fF fixed gave +1.15 and +3.61 ps at ff and −3.44 and −4.16 ps at ss. The product takes 0.85 of the unit (0.358 fF) with 11 fF fixed: −0.02, −2.61 and +1.29 ps at the 4 GHz band and −0.72, −3.72 and +3.24 ps at the 2 GHz band at tt, ss and ff (skew bench at bands 16 and 66, 1 and 34, and 40 and 121, transistors, outside CI, on the cells of c3b04b5, 760, 1,044 and 853 s of CPU). The worst figure at each band is smaller than before, but ff's 2 GHz band is 1.0 ps worse, and ss at both bands and ff at 2 GHz still miss 1.5 ps (`signoff/pending`, skew-static).

## Lock flag late after the hand-over, third time
On the parameter sets fitted on the transmission-gate line (model bench outside CI on 9b4fca9), the logic bench flagged lock 364 and 474 cycles after the NDIV write in the relocks from 9 to 16 at tt (phase 0) and ss (phase 5), 140 and more cycles after the loop had settled, against 96. At tt the lock point lay at code 38.45 of band 19, a code is 2.0 ps a reference cycle at N = 16, and the fast gear's last turns centred the park on the boundary between codes 37 and 38, a code below the one the slow gear had to dither about. At 1/64 of a code a decision and about 70% of the decisions one way, the slow gear needed some 90 decisions to walk the code back, and only then could the 64-cycle lock window see its sign changes. This is the margin that the shared code drivers and the hand-over at ff, N = 8, ran into before: the park is a guess from noisy turns and can be a code off. The automatic slow gear now starts at 1/8 of a code and halves its step at every fourth sign change down to 1/64 (`rtl/fine_loop.sv`), so a code-off park is walked back in about ten decisions, while the forced slow gear, whose bandwidth the model bench measures, steps 1/64 from its first decision. The logic bench then passed both relocks on those sets, and every case on the committed sets.

## Relock at ss 32 ns inside its limit on the transmission-gate line
The model bench on the transmission-gate line (outside CI, on 9b4fca9, whose fitted sets are those now in `tests/cases`) gave a relock of 1.968 µs at ss against 2 µs. The worst case, 16 to 8 at every phase, counted three bands (36, 38 and 39, about 145 cycles a count) before the fine loop could start, because the count's estimate at band 36 was 2.6 band steps of the calibrated mean and the jump took the whole part, 2, where the ring needed 3. A fast ring's estimate is now rounded to the nearest band (`rtl/band_search.sv`). Landing slow by less than half a band, the relock's nearly-fast rule takes the faster neighbour without another count, so rounding costs nothing where the floor was right and saves a count where the estimate was short by up to half a band. Against the same sets the relock became 1.296, 1.368 and 0.768 µs at tt, ss and ff (1.296, 1.968 and 1.256 µs with the floor; `model/figures_test.py` in Icarus, outside CI), and the logic bench gave the same result as before, 461 cases with the one listed miss. On the sets fitted before the transmission-gate line, the ff drift case with an NDIV write then ended its relock one band slow and took the same acquisition step as the tt case below, so that case's expectation is met only by chance of the count at either corner.

## Band step out of lock after the NDIV write in the tt drift case
On the sets fitted on the transmission-gate line the logic bench's tt drift case with an NDIV write (16 to 15 after the step across the carry) fails: it expects the band steps (25, 24), (24, 23) and (27, 26) and sees (28, 27) between the last two. After the write the relock counted band 27 fast by more than a band, jumped to 28, and counted 28 fast by less than a band, which a count good to one edge (about 0.4 band near 4 GHz) allows for a band that is slow at fine 0. Injection then started at band 28 with the fine code at 0, the acquisition stepped one band faster eleven cycles later, out of lock, and the loop locked at band 27 before the drift's next step, with no missed injection. This is the relock's designed way out of a count that lands one band slow (`rtl/band_search.sv`), but the case counts every band step taken with injection on and has no place for it, so it stays as a listed miss (`benches/logic.py`, `signoff/pending`).

## Fast gear that never handed over at ss
In the loop bench at ss on the transmission-gate line (`benches/loop.py` on 3d108a9, transistors, outside CI) the fast gear hunted over codes 56 to 58 for the last 18 of the 40 cycles and never handed over. With the decision read a cycle late and no noise on the transistors' decisions, its swing settled into two steps up and two down, which spans a code and a quarter, and the hand-over asked for a code and a half. At tt and ff the swing was three steps each way and the gear changed at 133 ns. The threshold was set at a code and a half to keep noisy turns a code from the lock point from parking the slow gear a code off (the ff, N = 8 entry above), which the slow gear's first steps of 1/8 of a code now walk back, so the hand-over now takes a code and a quarter (`rtl/fine_loop.sv`). `tests/rtl/tb_gear.sv` drives a swing of two decisions each way and fails when the gear does not change within 12 edges of the release. The logic bench gave the same result on the refitted sets (461 cases, the one listed miss), as did cold start, relock and both bandwidths. The loop bench on 7e1bd1b then handed over at 121 ns at ss and dithered between codes 57 and 58, and gave the same figures as before at tt and ff (outside CI, transistors).

## Bench CPU cuts tried on a slower machine
The two-core `.ci/run` on a clean clone of ddd8b5b took 128.3 minutes on a machine about 1.45 times slower a deck than that of 5db63a6's run (86.8 minutes), against a budget of 100. The model bench's line table runs every setting at the top's 2.5 ps cap, so its slowest runs take 300 to 470 points a cycle. With the top's 100 points a cycle at each slow run's shortest period instead (2.5 ps kept up to 250 ps; 3.2 and 8.0 ps at tt, 4.7 and 12 ps at ss), the table took 34% fewer points at tt and 48% fewer at ss, about 3 to 6 CPU-minutes a corner (model bench on a copy outside CI, transistors). The slow bands came out up to 0.5 ps longer (band 127 at tt: 759.09 against 758.61 ps), and the model's relock from 8 to 16 at tt, whose band search crosses them, went from 1.296 to 1.496 µs against 2, with 150 more cycles settling. Why the relock moved that far for so small a change was not traced. The gain was a few minutes where about 30 are needed, so the table keeps the 2.5 ps cap, and the budget waits for the larger levers named in the datasheet. The loop bench's settling run at 50 points a cycle (a 5 ps cap, the rule for period figures) was tried too, on a copy of ddd8b5b at tt outside CI (transistors, `--no-jitter`). Unlike the runs before the parasitics it went through without a stop, in 37,509 points against 71,608 and 1,200 s of CPU, but the first injected deviation read 12.66 ps against the bench's 20 ± 2 ps from its preset table at 2.5 ps, so the bench failed. That is 0.46 ps a ring cycle (0.18%) longer than the table, about the lengthening that trap integration at 50 points a cycle gives a period (above); it was not checked with a table at 5 ps. The run locked in 11 cycles against the model's 17 (settling difference 54.55%) with an edge-delay spread of 0.976 ps against 0.311 ps at 2.5 ps in CI. A larger cap on the whole top would need the preset table, the skew run and the model's table at the same cap, and the edge-delay spread a finer run of its own; it was not kept.

## Shared code drivers, for the CI budget
The two-core `.ci/run` missed its 100 minutes on the slower machine, so the code drivers of the five band banks and the five fine banks are now one set at the head of the code channel (`band_driver`, `fine_driver`), with five times the fins of a bank's own set, and the lines carry the code lines' wire of `doc/floorplan.md`. The hand-over margin that held them back before (above) is now covered by the automatic slow gear's first steps of 1/8 of a code, which walk a park a code off back in about ten decisions. The line loses 216 of its 476 devices. Outside CI, with ten runs sharing the eight cores, the line bench at ss took 518.8 s of CPU against 918.5 s for the deck with a driver set in every bank under a similar load (61,732 points each), and the model bench took 1,701.5, 1,843.8 and 1,577.1 s at tt, ss and ff, where the two-core sign-off run of ddd8b5b on a quiet machine gave 1,771.8, 2,502.8 and 2,287.0 s (transistors). At tt the early capture bisection's three trials took 566.8 s, against 426.1 s in that run.

The shared lines cost range. At ss the fine span at band 0 fell from 8.458 to 8.227 ps at the same band step (5.79 ps), so the least overlap went from 31.3 to 28.9%, and with every wire doubled from 7.52 to 7.32 ps, where the overlap fell from 16.0 to 13.85% against 15 (line bench at ss and ss_w2, transistors). Sharing the band lines alone gave 29.8% and 15.06%, so each kind of line takes about half. The lines' wire is not the cause: short runs of four settings at ss_w2 with 0.75 fF lines in place of 7.45 and 4.15 fF gave the same span (7.319 against 7.315 ps), against 7.522 ps with a driver set in every bank. Band 0 at ss runs at 4.298 GHz (4.326 before) and 4.035 GHz with doubled wires (4.059). The cause of the shorter span is not found, and the 2× overlap at ss is listed (`signoff/pending`, overlap-2x-ss).

On the sets that the model bench then fitted, the 4 GHz code at ss moved from band 1 to band 2, and the logic bench failed one case of 461 besides its listed miss: the ss rail case at start-up, which slows the ring 3% past code 0 of the searched band the moment injection starts. Its reference then comes 120 ps early a cycle, beyond the capture limit, and two band steps are needed to reach band 0. The model keeps no phase wrap while it misses, so the error it carries grows to 1.36 ns over the two steps and is still 0.74 ns out at band 0 when the rail rule fires, and the loop fails with cause 2 (range). With the 4 GHz code at band 1 one step sufficed. On transistors beyond the limit the ring keeps the phase the select's own edge gives it (the capture deck's `--beyond` runs in `doc/datasheet.md`), which the model does not yet follow (model-phase-wrap), so the case stays as a listed miss (`benches/logic.py`, `signoff/pending` logic-rails-ss).

The jitter run at 100 points a cycle in place of 200 was run once at tt on the shared drivers (loop bench, transistors, outside CI, the same settling run and start code): 3.91 ps of DJ against 1.995 ps, with the code sequence 27 27 26 27 27 28 27 27 27 28 28 against 27 27 27 28 28 28 27 27 27 28 28, in 545.9 s of CPU and 24,795 points against 903.8 s and 49,345. They differ by far more than 0.2 ps, so the jitter run keeps 200 points a cycle.

## Model bench cuts measured after the shared drivers
The two-core `.ci/run` on 1c808a9 took 107.2 minutes, still over 100. Two cuts of the model bench were run on a copy of that commit at tt, ss and ff (transistors, outside CI, the three benches on six cores while the CI run's faults step used the other two). The bench's short line table took the line bench's own caps (50 points in each run's shortest period, at most 12 ps) in place of the top's 2.5 ps, and the capture sweep was placed at the table's period of the 4 GHz code in place of its own 48-cycle free run, since the transmission-gate bank no longer drifts after the start (250.045 against 250.038 ps over cycles 32 to 48 and 8 to 20 at ss). The bench took 1,289.8, 1,295.8 and 1,249.2 s of CPU, and its skew run, whose deck is unchanged, 102.1, 145.5 and 158.3 s against 130.1, 158.2 and 169.8 s in the CI run. Scaled by that ratio, the two cuts save about 675 s of CPU over the three corners, about 5.6 minutes of the 7.2 needed. The figures moved: the table's slow bands came out up to 0.7 ps longer (band 32 at tt, 307.73 against 307.01 ps), relock at ss went from 1.312 to 1.584 µs and cold start at ff from 5.592 to 6.808 µs (against 2 and 10), and the capture sweep spread 0.733 ps at ss against 0.722. They did not meet the budget alone, so they waited for the cuts of the next entry, with which they are landed.

## Skew deck, logic harness and model bench cuts, landed together
Three more cuts go with the two above. The skew deck's reference period is now three ring cycles at 4 GHz (0.75 ns) in place of four, since one injection and the natural edges read between injections need no more. Side by side at the model bench's 4 GHz bands (transistors, outside CI), the skew moved from -0.225 to -0.256 ps at tt, from -1.349 to -1.410 ps at ss and from +1.158 to +1.134 ps at ff, the flip and the natural delay stayed within 0.004 ps, and the CPU of a skew run fell by 10 to 21%. The offset bench at tt then gave a nominal skew of 0.691 ps against 0.723, the same worst seed (2, 4.775 against 4.81 ps), the same sigma (1.649 ps) and the same DJ (5.479 ps), in 476 s of CPU against 590 to 606 s. The carry bands keep two cycles, as before. The cocotb harness of the logic now clocks refc inside the simulator, folds each cycle's decision into the next step instead of a task with its own timer, and writes an input only when it changes. The logic bench went from 361 to 190 s with the same output (204 s on the refitted sets below against 344 s with the old harness), and a dump of all 895,884 cycles of its cases was the same byte for byte before and after.

On these cuts the model bench took 1,365.6, 1,356.0 and 1,297.4 s of CPU at tt, ss and ff (skew runs 81.3, 122.1 and 132.9 s), with the same relock, cold start and capture figures as the two cuts alone and a capture sweep spread of 0.460, 0.733 and 0.101 ps. Its parameter sets were written into `tests/cases`, and the logic bench on them has no failure besides its two listed misses (capture margin 24.9 ps). The loop bench at tt gave the CI run's figures again (lock in 17 cycles as the model, DJ 1.995 ps, skew run -0.191 ps) with 85.1 s for its skew run against 131.6 s (benches on a copy outside CI, transistors). The two-core `.ci/run` on a clean clone of 99da39e then took 5,307 s (88.5 minutes) against 100, on a machine whose unchanged decks ran about 11% faster than in the run of 1c808a9 (`doc/datasheet.md`, Benches and their CPU).

## Fine span lost on the shared code line
With the shared code drivers the least overlap at ss with every wire doubled was 13.85% against 15, at the step from band 0 to band 1 (fine span 7.32 ps against a band step of 6.31 ps). Three tries followed, each the line bench's carry-type sweep on a copy (transistors, outside CI). With an ideal source in place of each fine driver inverter the span stayed the same (13.76%), so neither the driver's strength nor the line's wire is the cause. The varactor's code input couples to its swinging output, and a bank's own driver let its line follow that coupling, all of it from one ring node, while the shared line is held still by five nodes of different phase. A 1 kΩ resistor into each bank's line on every bit brought the overlap at ss with doubled wires to 17.15% at the same range, but the MSB's step at band 0 at ff with doubled wires became 0.244 ps against a mean of 0.062 ps, because bit 5's line, with 32 times bit 0's load, moved most. With each bit's resistor scaled inversely with its units (32 kΩ on bit 0 down to 1 kΩ on bit 5), every line has the same time constant. The least overlap is then 32.9% and 18.5% at ss and ss with doubled wires and 43.9% and 32.4% at ff and ff with doubled wires, with the largest fine step at 0.225, 0.217, 0.130 and 0.141 ps, no reversal, band 0 at 4.298 and 4.035 GHz at ss and ss with doubled wires, and band 127 fine 63 at 1.940 GHz at ff. This last form is the product's. In the sign-off run of 4a6afe1 the loop at tt then showed 4.11 ps of DJ against 1.995 ps before (against 10, stretch 6), with the same lock in 17 cycles; why the jitter run's dither moved this much was not traced.

## Select switched while p0 was falling at 2 GHz
The arm flop fires on p3's fall, a fixed number of gates ahead of the mux. At 4 GHz the select then switches well after p0 has fallen, but at 2 GHz p0 falls later in the cycle, and at ff the select switched while p0 was still falling, with selb ahead of sel. For a few ps neither branch of the mux pulled p0 down, and the ring's last cycle before each injection came out about 11 ps long (DR-44). We saw it in a ring deck of the skew deck's construction with the counter clocked by p3 at N = 8 (outside CI, transistors, a scratch deck that is not committed). On the counter of c37ae7f at ff, band 121, sel rose 237 ps before refi with p0 still at 0.62 V and selb 4.8 ps ahead of sel. At ss, band 1, selb also fell 1.6 ps before sel.

The arming now also waits for p0's own tap, sel holds that term once it is high, and selb is sel inverted, so sel leads selb on both edges. In the same deck this put selb 17 ps behind sel at ss and 9 ps at ff, with p0 below 10% of the supply at both edges. The tap's ratio sets the trade between the hold at ff at 2 GHz and selb's lead before refi at ss at 4 GHz:

| p0 tap, n and p fins | sel after p0 reaches 10%, ff, 2 GHz (ps) | selb before refi, ss, 4 GHz (ps) | selb before refi, ss −40 °C 0.665 V (ps) |
|---|---|---|---|
| 3 and 3 | +0.9 | 24.9 | 23.3 |
| 3 and 2 (kept) | +4.2 | 22.0 | 20.0 |
| 3 and 1 | +15.3 | 11.9 | 10.1 |

The old counter put selb 38.2 ps before refi at ss in this deck, with break before make. With sel 28 fins, selb 32 and a 12-fin arming stack, the counter bench's lock run at ss, N = 16, with refi 20.9 ps ahead of fb's own fall missed its select (selb fell after refi, two count errors), and its new ring run put selb only 14.6 ps before refi at the detector's flip. With sel 36 fins, selb 44 and a 16-fin stack, the scratch deck at the flip gave 22.8 against 12.6 ps there, with sel still after p0 reached 9% of the supply at ff at 2 GHz, and that is the counter now. Two other changes were tried in the same deck and not kept. A three-stage taper to sel (6, 16 and 40 fins) made sel later at ss (33 against 35 ps before refi) and the release 11 ps later. Releasing the select also on p0 being high, through a tap that switches high and a buffer, held the release until p0 was up at ff, but at ss the done stack switched 67 ps after p0's rise and sel fell 14 ps after fb had risen again. So the release still waits for fb and refi only. At ff at 2 GHz it comes with p0 about 60% of the way up, where sel falls first and the ring branch joins the reference branch's pull-up.

## Corner pilot figures of the first-cut ring
The first-cut band bank above was found with a corner pilot: a bare five-stage ring (4/4-fin stages, one band bank and one fine bank a node, a 1.5 fF band step with one switch fin a step, one-fin code drivers) at ss and ff, at bands 0 and 127 and fine codes 0 and 63. Each run started from an initial condition on the ring nodes (uic) with trap integration and a 2 ps cap on one thread, and the period was the mean of the last 8 cycles. The deck is not kept in the project.

| Corner | Band | Period at fine 0 (ps) | Period at fine 63 (ps) | Mean fine step (ps) |
|---|---|---|---|---|
| ss | 0 | 619.06 | 738.39 | 1.894 |
| ss | 127 | 12139 | 12262 | 1.94 |
| ff | 0 | 365.29 | 431.67 | 1.054 |
| ff | 127 | 4849 | 4916 | 1.074 |

The ss/ff period ratio was 1.70 at band 0 and 2.50 at band 127, and the re-size took its corner ratios from these runs. The fine step grew by 1.03 (ss) and 1.02 (ff) from band 0 to band 127, but that ring was far too slow for the Miller effect of DR-9 to show. The pilot took 8.0 ms of CPU a time point (36.1 s for 4514 points at ss, band 0) for 1505 transistors. A loop-sized deck (the top of about 1,940 transistors with the logic in d_cosim, at ss with a 2.5 ps cap) took 51.1 s of CPU for its first 2 ns, 823 points with its operating point, while a sign-off run used every core, so its 62 ms a point was an upper bound. A loop run at tt took 17.7 ms a point, which put the 40-cycle loop at about 20 minutes of CPU a corner, inside the 30 minutes that the two-run form would replace. The repeated varactor cells behind that cost were later merged (entry "Sign-off run timed out on a two-core machine"), which left the top with 797 device instances for the same 1,940 transistors.

## Fine-step and band-step budgets that could not all hold
The pilot and the sizing runs after it showed that three of the budgets for the fine and band steps could not hold together. The fine step in ps depends on the stage drive alone (a varactor's charge times dT/dC), not on the node load, so it is set by the stage width. With 28-fin stages the mean step was about 0.24 ps at ss band 127, where the edges are slowest, and 0.09 ps at ff band 0, a ratio near 2.8 against the 2.5 budgeted (0.25 over 0.10), so a window of 0.10 ps at ff and 0.25 ps at ss could not both hold. The mean step at band 127 was also about 1.4 times that at band 0 at ss, above the 1.3 budgeted (DR-9). And band 127 must reach 1.9 GHz at ff, where the drive is strongest, while the band step stays below 75% of the fine span at ss. The 0.3 ps limit was kept at every band and corner, with some margin, and a smallest step of about 0.09 ps at ff was accepted, which made the 20 ps preset about 14 codes there. The line bench holds the step limit at band 127 at ss too, although that band runs near 0.8 GHz, far below the range the loop uses. A 1.15 fF band step with 28-fin stages gave about 65% of the fine span at ss.

## Settling run at ff stopped at the 2.5 ps cap
Before the device parasitics, the loop bench's settling run at ff (`benches/loop.py` outside CI on the benches, circuits and logic of 3c6df47, transistors) stopped with "timestep too small" at the 2.5 ps cap and again at 1.6 ps, and ran at 1.0 ps with 2.5 times the points (178,042 points, 3,853.6 s of CPU). The cause is the light logic and tap nodes of the bare cards (entry "Why long steps stop ngspice"). With the device parasitics in every cell the settling run at ff finished at the 2.5 ps cap (`make wireload` on de6833a).

## First injected cycle off the preset at ff
The loop bench takes its preset code from the whole top's free run with the reference held low, and the first injected cycle of the loop differs from that by a corner-dependent amount. On 3c6df47 (outside CI, transistors) it was +1.92 ps at ff (from +20.10 to 22.02 ps), −0.64 ps at tt and −0.42 ps at ss. At ff the 22.02 ps lay 0.02 ps outside the bench's 20 ± 2 ps, so the bench exited 1, as it had on f2e44c5. A code there is 2.2 ps a reference cycle, so the nearest code can leave the cycle up to 1.1 ps from 20 ps before that offset. The cause was not found (DR-35). The check of the first deviation against the bench's own table is listed in `signoff/pending` (first-deviation-table).

## Loop and capture figures before the device parasitics
These are the last figures of the circuits before the device parasitics and the re-size for them (entry "Varactor switched half the kit's charge on bare model cards"). The failures behind them are the static skew of DR-19, fixed in part by the band replica on refi (entry "Static skew of the injected edge across bands and corners"), and the missing parasitics themselves.

At tt, in the sign-off run of cf014a6 (transistors, the model where named, with the same figures in the sign-off runs of 5cfea05 and f2e44c5), the loop from band 18 fine 33, whose free ring is 19.07 ps a reference cycle fast, gave a first injected deviation of 18.49 ps, lock in 14 cycles, no count error, 2 code moves away from lock against 0, 9.25 ps pp of deterministic jitter, 49.83% duty, 0.746 mW, a settling difference of 7.1% (model 15 cycles), a static skew of −5.37 ps at the loop's band (DR-19), and 7 d_cosim reports with a largest gap of 0.708 ps against a 48.55 ps decision margin. The detector's zero lay about 5 ps on the early side, so in the first cycles after lock the fast gear's moves around it counted as moves away from zero deviation. The offset bench in the same run gave a nominal skew of −4.40 ps, a worst of −6.72 ps (seed 10), sigma 1.16 ps over the 20 seeds and 7.93 ps of dj_mismatch (the model's dither between codes 39 and 40, and 7.85 ps in the run of 5cfea05, whose line windows were longer). The model bench gave cold start in 6.76, 5.26 and 7.388 µs, relock in 1.04, 1.752 and 1.796 µs and early capture limits of 43.5, 34.2 and at least 48.9 ps at tt, ss and ff. In the sign-off run of 5cfea05 the early capture bracket was 43.6 to 50.7 ps at tt and 34.2 to 40.1 ps at ss. The mismatch bench (benches of cf014a6, 1,123 s of CPU with two workers) gave the figures the datasheet keeps, and a run while building 1ec1500, with the longer windows of then (1,893 s), gave 0.150 ps (seed 19) and 0.104 ps (seed 18), with no reversal. The halved detector-tail fault of the offset bench ran in 444 s (outside CI at tt on the bench of 5cfea05).

On f2e44c5, before the band replica, the loop locked in 24 cycles at ss with 5.95 ps of jitter and a settling difference of 41.7%, and in 21 cycles at ff with 2 sign errors and 7.10 ps. At N = 8 at tt on 5e34256 it did not lock within its 40 cycles, with 5 sign errors and 16.7 ps of jitter, because the skew at that band was −13.2 ps. With the replica, on the benches, circuits and logic of 3c6df47 (`benches/loop.py` outside CI, transistors, the logic of f2e44c5 before the hand-over of a59c1d5):

| Figure | ss | ff |
|---|---|---|
| Preset band, fine; free ring a reference cycle fast (ps) | 3, 44; +20.38 | 42, 30; +20.10 |
| First injected deviation (ps) | 19.96 | 22.02 (the bench exits 1) |
| Reference cycles to lock | 11 (model 12, settling difference 9.1%) | 16 (model 14, 12.5%) |
| Wrong edge counts, code moves away from lock above 5 ps | 0, 0 | 0, 0 |
| Deterministic jitter in lock, pp (ps) | 3.32 | 3.74 |
| Duty cycle (%) | 49.76 | 49.62 |
| Power (mW) | 0.586 | 1.061 |
| Static skew at the loop's band (ps, skew run) | −1.12 | +1.18 |
| d_cosim reports, largest gap (ps) | 14, 0.137 (margin 71.2) | 0 (margin 36.3) |
| Settling run: cap (ps), points, CPU (s) | 2.5, 71,603, 1,550.1 | 1.0, 178,042, 3,853.6 |
| Jitter run: cap (ps), points, CPU (s) | 1.25, 49,336, 1,007.9 | 1.25, 49,345, 987.2 |
| Preset table and skew run CPU (s) | 385.4, 175.2 | 672.2, 147.8 |
| Wall time (s) | 3,123 | 5,667 |

With the static skew near zero the fast gear's swing straddled the detector's zero, the slow gear dithered between two adjacent codes (51 and 52 at ss, 41 and 42 at ff), and the transistors and the model locked within two cycles of each other. The skew bench on 3c6df47 ran the 4 and 2 GHz bands at bands 16 and 61 at tt, 2 and 29 at ss, 36 and 103 at ff and 8 and 41 at ss −40 °C 0.665 V, in 227, 280, 291 and 188 s of CPU. Its figures before the replica are from the circuits of 5cfea05, which b5c0a48 kept unchanged, and at ss −40 °C from the bench of 3c6df47 run on the circuits of b5c0a48. The fast gear's hand-over of f2e44c5 left the model bench's cold start, relock and both bandwidths unchanged at all three corners against the same parameter sets (outside CI).

## Early capture bisection ran past the band at ff
In the sign-off run of 5e34256 the model bench's three capture runs at ff were all clean, and all three ran at fine code 63 of band 42: the trials of 65 and 72 ps lay beyond the slowest code of the 4 GHz band, which is 48.9 ps a cycle slow, and the 80 ps reported as lost was the bisection's starting bound, not a measured loss. Two of the runs repeated a code already run. The model takes the clean 48.9 ps, the safe side, and the bisection now stops when a trial lands on a code it has already run, which cut its capture CPU at ff from 316.3 s in that run to 80.6 s.

## Varactor switched half the kit's charge on bare model cards
The ASAP7 cards carry no junctions and no fringe capacitance, so the bare schematic varactor unit switched 33 aF where the kit's NOR2xp33 switches 62.3 aF, and the light nodes also let ngspice step across whole edges (entry "Why long steps stop ngspice"). Every cell now carries lumped capacitors by fins and by net (the unit switches 65.0 aF), with the floorplan's wires, and the line was re-sized once for both. The varactor's switched charge doubled, so the stages went from 28 to 62 fins (124 in the mux) and the band bank from 1.04 fF to 2.62 fF a step, the fixed load of 10 fF a node was removed, the band replica on refi became 0.47 fF a band unit behind a 24-fin driver, and the detector clock's delay took two more stages. The parasitics bench then took 4.5 to 5.7 s of CPU a corner.

On that line, with the band bank switched at its bottom plates, the line bench (two-core sign-off run of de6833a, which carries p3's wire on to the counter's clock tap, transistors) gave at tt, ss and ff:

| Figure | tt | ss | ff |
|---|---|---|---|
| Band 0 fine 0 (GHz) | 6.027 | 4.205 | 8.437 |
| Band 127 fine 63 (GHz) | 1.201 | 0.767 | 1.885 |
| Least band overlap (%) | 28.0 | 22.1 | 34.4 |
| Largest fine step (ps) | 0.170 | 0.236 | 0.135 |
| Smallest fine step (ps) | 0.089 | 0.137 | 0.063 |
| Band steps, largest and smallest (ps) | 5.42, 4.09 | 8.68, 6.50 | 3.34, 2.54 |
| Band step spread | 1.32 | 1.33 | 1.31 |
| CPU (s), time points | 490.7, 52,663 | 610.5, 67,491 | 481.2, 45,710 |

The least overlap at ss had been 7.7% before (DR-22). The line bench's CPU fell by 39 to 45% against the sign-off run of ba1c593 (694 to 882 s a corner, and 3,294 s for the loop), because the parasitics removed the sub-femtofarad nodes that had held its caps short. The smallest fine step at ff, 0.061 ps at band 0, made the loop's 20 ps preset about 16 codes there. The range margin at ss, 5.1% above 4.0 GHz at band 0, fell from 13.6% (entry "Logic bench cases at ss past band 0"). The loop's power at tt doubled from 0.746 mW to 1.492 mW, because the wider stages switch about twice the charge a cycle.

## Bottom-plate line at twice the wires and at the crossings
In `make wireload` on de6833a (transistors, outside CI) the bottom-plate line at twice the wires kept its overlap (28.8, 22.9 and 35.2% at tt, ss and ff), its largest fine step (0.162, 0.228 and 0.127 ps) and its band step spread (1.37, 1.38 and 1.39), and band 127 stayed below 2 GHz, but band 0 at ss fell to 3.37 GHz against 4.0, so the loop, the offset bench and the model could not run at 4 GHz there. At the four crossings the line met every row (band 0 at 4.43 GHz or more, band 127 at 1.59 GHz or less, overlap 16.4% or more, fine step 0.232 ps or less). The cause of the lost range is the plate shares and node wires (entries "Range at ss lost at twice the wires" and "Range at twice the wires with both plates' share"), and the fix is the band bank behind transmission gates (DR-39).

## Static skew on the bottom-plate line
On the re-sized bottom-plate line the skew bench also ran bands 63 and 64, either side of the band code's largest carry, each at its own ring period from the line deck (`make skew` outside CI on the circuits of f4d690d, before the counter's release was widened, transistors):

| Corner | 4.0 GHz band, skew (ps) | 2.0 GHz band, skew (ps) | Band 63 (ps) | Band 64 (ps) | Across the carry (ps) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 15, +0.39 | 63, −0.92 | −0.70 | −0.98 | −0.28 | 764 |
| ss | 1, −1.49 | 30, −4.55 | −3.01 | −3.14 | −0.12 | 1,078 |
| ff | 40, +1.21 | 118, +2.07 | +0.92 | +1.03 | +0.11 | 668 |

The replica follows the carry, so the skew moves across it by no more than the detector's flip repeats (about 0.25 ps). With the release widened, `make wireload` on de6833a gave +0.52, −1.33 and +1.32 ps at the 4 GHz band and −0.79, −4.40 and +2.17 ps at the 2 GHz band. The offset bench in the two-core sign-off run of de6833a (465.4 s of CPU) gave a nominal skew of +1.73 ps, a worst of +5.58 ps (seed 3) and 5.71 ps of dj_mismatch, and the planted faults gave 18.09 ps (`tests/faults/refi_driver.patch`) and 4.45 ps (`tests/faults/saff_tail.patch`, not caught). The causes at the 2 GHz bands are in the entry "Static skew at the 2 GHz bands and at twice the wires". The transmission-gate replica of c3b04b5 is the fix so far, and what still misses is listed (`signoff/pending`, skew-static).

## Select timing and capture on the bottom-plate line
With the counter clocked from p3 and its release widened (entries "Capture flag lost in lock after the parasitics" and "Loop at ss held off lock by a late sel release"), the counter bench on de6833a took 1,427, 1,457 and 1,385 s of CPU at tt, ss and ff. The model bench's bisection in the two-core sign-off run of de6833a (transistors) gave 36.0 ps clean and 41.8 ps lost at tt, 20 ps clean and 29.1 ps lost at ss, and 29.5 ps clean and 80.0 ps lost at ff, against 43.6, 34.2 and at least 48.9 ps before the parasitics. At ss the tap, the arm flop and the sel path took most of the 150 ps between p3 falling and fb falling, and the 20 ps at ss was the bisection's lower bound, returned without a clean trial (entry "Early capture limit taken from a run that never captured"). In the sign-off run of 754a7af, before the p3 wire and the release change, the relock at ss was 1.872 µs.

The complementary select fixed the select's timing at ss (entries "Injected edge followed the ring at ss, 4 GHz" and "Capture flag read a select the mux had not seen"). On the counter of a2ed8e6 the counter bench (outside CI, transistors) put the release 44.2, 22.4, 58.6 and 31.6 ps ahead of fb's next rise at tt, ss, ff and ss −40 °C 0.665 V, and at ff, N = 8, sel rose 7.8 ps after fb had risen again. On the bottom-plate line (model bench on 1e0165a) the capture sweep at ss −40 °C 0.665 V gave 0.99 ps. The model bench on 10df1bc gave cold start in 6.176, 5.764 and 5.692 µs, relock in 1.384, 1.456 and 1.424 µs, a capture sweep of 0.46, 0.85 and 0.13 ps and early capture limits of at least 38.7, 33.3 and at least 65.3 ps at tt, ss and ff.

## Loop at ss on the bottom-plate line hunted in the automatic gear
On the re-sized bottom-plate line the loop bench gave these figures, tt in the two-core sign-off run of de6833a and ss and ff in `make wireload` on the same commit outside CI (transistors, the model where named):

| Figure | tt | ss | ff |
|---|---|---|---|
| Preset band, fine; free ring a reference cycle fast (ps) | 17, 31; +20.97 | 1, 32; +18.80 | 42, 31; +20.66 |
| First injected deviation (ps) | 21.16 | 17.31 (the bench exits 1) | 20.67 |
| Reference cycles to lock | 17 (model 15) | 10 (model 14) | 18 (model 18) |
| Wrong edge counts, code moves away from lock | 0, 0 | 0, 0 | 0, 0 |
| Captures missed (settling run, jitter run) | 0, 0 | 0, 3 | 0, 0 |
| Deterministic jitter in lock, pp (ps) | 2.56 | 8.78 | 4.70 |
| Duty cycle (%) | 49.61 | 49.53 | 49.46 |
| Power at 4 GHz (mW) | 1.492 | 1.030 | 2.198 |
| Settling difference, model against transistors (%) | 11.76 | 40 | 0 |
| Static skew at the loop's band (ps, skew run) | +0.66 | −1.33 | +1.45 |
| d_cosim reports, largest gap (ps) | 7, 0.569 (margin 105.3) | 4, 0.056 (151.4) | 25, 0.704 (75.7) |
| Settling run: cap (ps), points, CPU (s) | 2.5, 71,611, 1,221.5 | 2.5, 71,591, 1,319.1 | 2.5, 71,649, 1,397.6 |
| Jitter run: cap (ps), CPU (s) | 1.25, 738.2 | 1.25, 720.4 | 1.25, 759.1 |
| Preset table and skew run CPU (s) | 353.7, 122.5 | 283.1, 140.4 | 385.4, 195.2 |

At ss the first injected cycle was 1.5 ps shorter than the whole top's free run predicted, so the model, which starts from the free run, locked four cycles later than the transistors. The jitter run starts in the automatic gear, whose hunt missed 3 captures against the 20 ps early capture limit there and set the 8.78 ps. A run of the same bench outside CI on the same circuits with the sel driver tapered (three inverters of 4, 13 and 42 fins, since reverted) locked in 17 cycles at tt, with 4.35 ps of jitter and a settling difference of 0%.

On the complementary select, the two-core sign-off run of a5cd241 at tt gave lock in 17 cycles from band 17 fine 35 (model 17, settling difference 0%) after a first deviation of 20.41 ps, no count or sign error, no missed capture, 3.24 ps of jitter, 49.39% duty, 1.518 mW, a static skew of −1.68 ps at band 17, an injected-edge delay spread of 0.33 ps, and 7 d_cosim reports with a largest gap of 0.58 ps against a margin of 130.6 ps. `benches/loop.py` at ss and ff outside CI on 1e8c7ae gave, from band 1 fine 36 and band 42 fine 35, first deviations of 20.86 and 19.68 ps, lock in 18 and 17 cycles (model 17 and 18), no count error, 6 and 0 sign errors, no missed capture, 8.24 and 4.75 ps of jitter, 49.31 and 49.32% duty, 1.081 and 2.221 mW, a static skew of −4.12 and +0.15 ps and an edge delay spread of 0.43 and 0.34 ps (1,846 and 2,103 s of CPU, 1,863 and 2,117 s of wall time). At ss that skew put the lock point near −7.5 ps, and the fast gear's hunt over three codes there counted as sign errors. The transmission-gate line with its retrimmed replica brought the skew at ss to −1.67 ps at the loop's band, and the jitter run in the slow gear and the first-deviation check against the bench's table are listed (`signoff/pending`, jitter-slow-gear and first-deviation-table).

## Figures of the transmission-gate line before the shared code drivers
The two-core CI run went over its budget on the transmission-gate line, and the shared code drivers that fixed it (entry "Shared code drivers, for the CI budget") changed the figures below. The line bench on df4f708 (transistors, `signoff sim signoff/kolmad.toml line` at tt, ss and ff and `benches/line.py --workers 1` at tt_w2, ss_w2 and ff_w2, outside CI) gave:

| Figure | tt | ss | ff | tt, 2× wires | ss, 2× wires | ff, 2× wires |
|---|---|---|---|---|---|---|
| Band 0 fine 0 (GHz) | 6.053 | 4.326 | 8.292 | 5.722 | 4.059 | 7.902 |
| Band 127 fine 63 (GHz) | 1.300 | 0.857 | 1.949 | 1.250 | 0.822 | 1.879 |
| Least band overlap (%) | 34.7 | 31.3 | 37.0 | 20.8 | 16.0 | 23.8 |
| Largest fine step (ps) | 0.168 | 0.225 | 0.118 | 0.153 | 0.218 | 0.111 |
| Band step spread | 1.40 | 1.45 | 1.33 | 1.29 | 1.29 | 1.30 |
| CPU (s), time points | 549.3, 51,937 | 622.6, 61,732 | 507.4, 45,591 | 553.4, 52,903 | 635.4, 62,976 | 499.2, 45,630 |

No fine code reversed at any of the six. The margins were thin at ss with doubled wires, 1.5% on range and one point of overlap, and the band step spread at ss was 0.05 inside its limit.

The loop bench at tt on 7e1bd1b (outside CI, transistors, with the same figures from `signoff sim` on df4f708 and the two-core sign-off run of 5db63a6) locked in 17 cycles (model 17, settling difference 0%) from a first deviation of 20.54 ps, with 2.07 ps of jitter, 49.45% duty, 1.535 mW, an edge delay spread of 0.31 ps and a static skew of −0.10 ps at its band, and its settling run took 1,182.1 s for 71,608 points, its jitter run 730.1 s, and its preset table and skew run 207.7 and 95.8 s. At ss with the hand-over at a code and a half (3d108a9) the fast gear hunted over codes 56 to 58 to the end of the run, and the bench counted lock at 18 cycles, 4 code moves away from lock and a settling difference of 16.7% (entry "Fast gear that never handed over at ss").

The model bench runs of 9b4fca9 (`signoff sim signoff/kolmad.toml model` at each corner, outside CI), against the logic of d42ed58, gave at tt, ss and ff cold start in 5.244, 4.752 and 5.564 µs, relock in 1.296, 1.368 and 0.768 µs, fast-gear bandwidths of 21.51, 21.57 and 20.87 MHz and slow-gear bandwidths of 0.516, 0.494 and 0.491 MHz (model). Its transistor runs gave a static skew of −0.19, −2.01 and +1.07 ps at the 4 GHz band, a capture sweep of 0.49, 0.71 and 0.14 ps with no flag error, early capture limits of 49.0 ps with no trial lost at tt, 35.5 ps clean and 49.5 ps lost at ss and 65.1 ps with no trial lost at ff, a table 0.04, 0.24 and 0.04 codes off the top at bands 19, 3 and 44, and 1,288, 1,591 and 1,490 s of CPU. The 65-fin stages make half a fine code only 0.05 to 0.07 ps at the 4 GHz band, so the table error at ss, 0.24 codes, is 0.035 ps. With the logic of 9b4fca9 the cold start at tt was 5.252 µs. The logic bench on those sets and the logic of d42ed58 (outside CI) ran 461 cases with no failure, no unknown output after reset, no missed injection and 29.3 ps of least capture margin after a band step, in 204.7 s of wall time, with one listed miss, and the two ss rail cases that the range margin had left in FAIL "range" locked. The shared code drivers later brought the ss rail case back (`signoff/pending`, logic-rails-ss).

## Fine loop's park overflowed at the top rail
On the parameter sets fitted on the transmission-gate line, two ss cases of the logic bench locked with the lock point at the top rail, and the fine loop's park at the gear change overflowed its 15 bits and parked at code 0. The sum of the two turns is now taken in 16 bits, and a boundary at the top rail parks at code 63 (`rtl/fine_loop.sv`). `tests/rtl/tb_gear.sv` covers it.

## Shared code drivers before the line resistors
The shared code drivers shortened the fine span by 2.7% at the same band step until the line resistors of 92187cc (entry "Fine span lost on the shared code line"). With one driver set for the five banks of each kind, the line dropped from 476 to 260 devices and the whole top from about 1,230 to 1,020, which cut the CPU of the line bench by 26%, the model bench by 23% and the loop bench by 10% in the two-core sign-off run. The line bench on 3223d9b (transistors, outside CI, `benches/line.py --workers 2`) gave at ss and at ss with doubled wires band 127 fine 63 at 0.855 and 0.821 GHz (0.857 and 0.822 on df4f708), a largest fine step of 0.224 and 0.216 ps (0.225 and 0.218) and a band step spread of 1.45 and 1.28 (1.45 and 1.29).

In the two-core sign-off run of 1c808a9 (transistors) the line bench gave band 0 fine 0 at 6.013, 4.298 and 8.235 GHz, band 127 fine 63 at 1.296, 0.855 and 1.941 GHz, a least overlap of 32.2, 28.9 and 34.1% and a largest fine step of 0.166, 0.224 and 0.113 ps at tt, ss and ff. The model bench on that commit (outside CI) put the 4 GHz code at bands 19, 2 and 43, cold start at 5.156, 4.824 and 5.592 µs, relock at 1.424, 1.312 and 1.500 µs and the gears' bandwidths at 21.5, 20.8 and 20.3 MHz and 0.517, 0.465 and 0.430 MHz (model), with a capture sweep of 0.457, 0.722 and 0.101 ps and no flag error, a table 0.032, 0.069 and 0.023 codes off the top, a skew run of −0.23, −1.35 and +1.16 ps and the early capture clean at 65.56, 30.32 and 42.34 ps (lost at 41.78 ps at ss, and at tt and ff clean up to the band's slowest code) (transistors). The loop at tt locked in 17 cycles from a first deviation of 19.84 ps, with no count or sign error, 1.995 ps of jitter, 49.40% duty, 1.461 mW and an edge delay spread of 0.302 ps, and the model settled in 17 cycles. The offset bench gave +0.72 ps nominal, 4.81 ps worst (seed 2) and 5.48 ps of dj_mismatch, and the logic bench on the refitted sets 461 cases with two listed misses. The whole `.ci/run` took 6,429 s (107.2 minutes, spec step 5,472 s, faults 908 s).

In the two-core sign-off run of 99da39e, after the CPU cuts, the line, divider, parasitics and logic rows and the loop at tt gave the same figures as on 1c808a9. The model bench gave cold start in 5.128, 4.824 and 6.808 µs, relock in 1.416, 1.584 and 1.500 µs, and bandwidths of 21.5, 21.0 and 20.2 MHz and 0.517, 0.470 and 0.427 MHz (model), with a capture sweep of 0.460, 0.733 and 0.101 ps, a table 0.032, 0.069 and 0.023 codes off the top, a skew run of −0.256, −1.410 and +1.134 ps and the early capture clean at 65.56, 30.32 and 42.34 ps (lost at 41.78 ps at ss) (transistors). The offset bench gave a worst skew of 4.775 ps (seed 2) and 5.479 ps of dj_mismatch, and the logic bench 461 cases with its two listed misses and 24.9 ps of least capture margin. Against the run of 1c808a9, the decks that did not change (the line bench, the loop's preset, settling and jitter runs, the model's early trials, the divider and the parasitics) took 5,326 s of CPU against 5,969 s, about 11% less, though the divider took 10% more, so part of the saving was the machine.

## Capture flag against an edge set by a late select
With the select armed from p0's tap, selb leads refi by 47 ps at tt at 4 GHz instead of 66 ps, and the model bench's bisection of the early capture limit, which runs up to the band's slowest code, tried references 49.4 and 53.6 ps early. There selb fell a few ps after refi, so p0 rose on the select's edge, 2.95 and 5.99 ps later than the held edge, and the capture flag read a miss. The edge test allows a tenth of the early amount either way (6.2 and 6.7 ps there), because a captured edge moves a little with the ring's phase, so it called both trials clean and the row capture_flag counted two errors (model bench at tt on 26b93fd, transistors, outside CI). A captured edge comes earlier as the reference comes earlier (−0.058 ps a ps in the same bench's sweep), where these came later. The capture decks now also record selb and refi at the mux, and a case or trial follows its reference only where selb was already low when refi fell, since the reference branch pulls p0 up only with both low.

## Ring held until refi rose when the select's own pulse died
A reference beyond the early capture limit falls before the select has switched, and p0 then rises on the select's own edge, a short low pulse after its natural fall. The release waited for fb and refi both low, so where that pulse never reached fb whole the select stayed high and the mux passed refi until refi rose again (DR-49, on the loop deck at tt, N = 16, on the counter before the p0-armed select, with a 20 ps runt on fb). With the select armed from p0's tap the pulse is longer, 76 ps at tt and 103 ps at ss at the 4 GHz band, and the capture bench's `--beyond` runs there showed no missed release (`doc/datasheet.md`). At ff at the 2 GHz band it still died. The same runs at ff with N = 9 (2.25 GHz, the limit taken as 80 ps, `benches/capture.py --beyond 80 --ratio 9` on 3cc5ccf with the counter of 872f877, outside CI, transistors) held the ring for 8.73 ring periods in every other reference cycle with the reference 304 ps early. p0 fell 103 ps after refi, the select raised it again 85 ps later, and neither fb nor p3 moved, because two ring stages of about 46 ps with the slow band's slews swallow an 85 ps pulse.

The arm flop's NAND now takes armb, so the arm ends at the next clk fall whatever the count reads. That fall comes 0.3 T after p0's rise and releases the select wherever the pulse reaches p3, but at ff at 2.25 GHz it gave the same 8.73-period hold (the same run on 3cc5ccf, with the counter of 49fd16a). We also tried a time-out that lowers sel a fixed delay after sel and p0 are both high: a NOR of the select and a tap on p0, two inverters, and a branch in the done stack. The delay is a trade. It must come after fb's fall for an early reference still inside the capture range, up to about a quarter period (115 ps) at 2.25 GHz, and the cycle that holds the dead pulse, from the last natural rise of p0 to the first after the release, should stay within 1.5 ring periods. On the deck of the ff run at 304 ps early, with the counter swapped (scratch, transistors, NOR on selx and p0b in the first four rows):

| Delay after the NOR | sel's fall after p0's rise (ps) | Cycle holding the dead pulse (ring periods) |
|---|---|---|
| 8 inverters of 1 fin into 2 fF | 266 | 1.86 |
| 2 inverters into 2 fF | 115 | 1.56 |
| 2 inverters into 1 fF | 96 | 1.52 |
| 2 plain inverters | 77 | 1.47 |
| 2 plain inverters, NOR on selb and its own 1 fin tap on p0 | 74 | 1.46 |

With the capture bench's `--beyond` run on the last of these (e45a2ae) the cycle lasted 1.40 ring periods at ff, N = 9, 304 ps early. It was not kept. On selx and p0b the NOR put selb 2.4 to 2.6 ps later before refi at every corner (counter bench ring runs), and the tap of its own on p0 slowed the ring by about 0.1 ps a period. That moved the model bench's first early trial at ss, at the slowest code of band 2, from 18.94 to 21.18 ps early, past selb's 20.2 ps lead, so no trial was clean and the ss model bench failed in the two-core sign-off run of 4a7c8ff. A time-out from the select and refi's fall keeps its load off the ring, because refi and selb drive far larger loads than one NOR input. With a NOR of selb and refi and two inverters into 2.5 fF, sel falls 107 ps after selb at ff at 2.25 GHz and the cycle that holds the dead pulse lasts 1.47 ring periods (the same scratch deck), and at ss the counter bench's ring run puts selb 20.4 ps ahead of refi and the model bench's first early trial is clean at 18.92 ps, with cold start in 4.852 µs and no flag error (outside CI, transistors, on the counter of b5d6ef9). That is the counter now. It releases an early reference that is still inside the capture range about 107 ps after refi's fall at ff, which sets the early capture limit at the 2 GHz band to about 0.23 of a period there.
