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

## Logic lost on a path with upper case
A sign-off run in a folder whose path held upper-case letters ended with "the capture flag never rose": d_cosim had started no logic ("mismatched XSPICE/co-simulator input counts: 4/0") because ngspice lower-cases netlist lines, the path in sim_args too, and Icarus could not open the program. The model now names loop_host.vvp relative to the run folder, where ngspice runs, and the cosim test runs in a folder with upper case in its name.
