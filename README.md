# kolmad

kolmad is a multiplying DLL for the PHY of a wide stacked-memory interface. It multiplies a 250 MHz reference by N (8 to 16) to give 2.0 to 4.0 GHz, in ASAP7 low-threshold FinFETs at 0.7 V ±5% from −40 to 125 °C. A five-inversion ring runs at N times the reference, and once every reference cycle the reference edge takes the place of one ring edge, so the phase error the ring has built up is thrown away. A bang-bang detector sees the sign of what is left, a period error, and a digital fine-code loop trims the ring until the injected cycle matches the others. From reset the logic brings the loop to lock by itself: a band calibration and search with injection off, then the fine loop in a fast gear and a slow one, band steps when temperature runs the fine code to a rail, and a relock from a predicted band when N changes (`doc/registers.md`). It is pre-layout IP: every figure here comes from schematic transistors or, later, from the model, never from a layout.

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

## Results

| Row (limit) | tt | ss | ff | Bench | Source |
|---|---|---|---|---|---|
| Highest frequency, band 0 fine 0 (GHz, at least 4) | 6.013 | 4.298 | 8.235 | line | transistors |
| Lowest frequency, band 127 fine 63 (GHz, at most 2) | 1.296 | 0.855 | 1.940 | line | transistors |
| Least band overlap (%, at least 15) | 38.5 | 33.4 | 43.0 | line | transistors |
| Band steps, largest over smallest (at most 1.5, own row) | 1.41 | 1.45 | 1.36 | line | transistors |
| Largest fine step (ps, at most 0.3) | 0.169 | 0.225 | 0.138 | line | transistors |
| Fine reversals (0) | 0 | 0 | 0 | line | transistors |
| Cells against the kit's extracted cells (%, at most 10, own row) | 7.1 | 7.5 | 6.8 | parasitics | transistors |
| Cycles to lock at N = 16 (at most 30) | 15 | 15 (outside CI) | 15 (outside CI) | loop | transistors |
| Intervals with a wrong edge count (0) | 0 | 0 (outside CI) | 0 (outside CI) | loop | transistors |
| Code moves away from lock above 5 ps (0) | 0 | 0 (outside CI) | 0 (outside CI) | loop | transistors |
| Deterministic jitter in lock, pp (ps, at most 10) | 4.14 | 7.10 (outside CI) | 3.73 (outside CI) | loop | transistors |
| Duty cycle (%, 45 to 55, stretch) | 49.6 | 49.6 (outside CI) | 49.5 (outside CI) | loop | transistors |
| Power at 4 GHz (mW, at most 6) | 1.530 | | | loop | transistors |
| Settling, model against transistors (%, at most 20) | 0 | 13.3 (outside CI) | 0 (outside CI) | loop | model and transistors |
| DJ with the worst of 20 offset seeds (ps, at most 10) | 7.10 | | | offset | model from transistor skews |
| Cold start (µs, at most 10) | 5.116 | 4.852 | 5.740 | model | model |
| Relock after a change of N (µs, at most 2) | 1.516 | 1.668 | 1.564 | model | model |
| Fast-gear bandwidth (MHz, at most 25) | 21.3 | 21.0 | 21.5 | model | model |
| Slow-gear bandwidth (MHz, at most 1) | 0.515 | 0.470 | 0.455 | model | model |
| Capture sweep spread (ps, at most 1, own row), flag errors (0) | 0.578, 0 | 0.186, 0 | 0.241, 0 | model | transistors |
| Logic bench failures, unknown outputs after reset (0, 0) | 0, 0 (2 listed misses) | | | logic | RTL in Icarus |
| Divided intervals with a wrong count at the fastest ring (0) | 0 | 0 | 0 | divider | transistors |
| Largest fine step and reversals, 20 mismatch seeds | not in CI (`signoff/pending`) | | | mismatch | transistors |
| Random jitter, route, setup and hold | not built | | | | |

Every figure is pre-layout. Every column not marked outside CI comes from the sign-off run of `.ci/run` on a clean clone of commit b5d6ef9 with an empty HOME, on six cores: SIGNOFF OPEN in 2,411 s of wall time, with every open item in `signoff/pending`. Confined to two cores (`taskset -c 0,1`), the run of e642253, whose counter lacks only the release's time-out, took 4,061 s (67.7 minutes), SIGNOFF OPEN with the same 20 of 34 spec items and 3 of 4 faults. "Transistors" means the schematic in ngspice, with the device parasitics and wires; "model" means the loop model of `model/`, fitted at that corner from the model bench's own transistor runs, with the RTL in Icarus. The loop bench runs at tt alone in CI. Its ss and ff columns come from `benches/loop.py` outside CI on commit 26b93fd, which has the same circuits, and the loop rows at ss and ff stay open in `signoff/pending` until they run in CI. The offset row takes the seeds on a stand-in select in CI; with the counter's own select, outside CI, it gives 7.10 ps as well (`doc/datasheet.md`).

Every cell carries lumped device parasitics by fins and by net, fitted to the kit's extracted cells (`make parasitics`, row `cell_parasitics`), and every long net carries its wire from `doc/floorplan.md` in the block that drives it. The counter is clocked from p3, two ring stages ahead of p0, and arms the select only once its own tap reads p0 low, with selb taken from sel so that sel leads selb on both edges. It releases the select once fb and refi are both low, at the next clk fall, or a fixed delay after the select has switched with refi low, whichever comes first, so a reference beyond the early capture limit cuts one ring cycle short and the select is not held until refi rises again (`doc/failures.md`, `doc/datasheet.md`).

`doc/datasheet.md` gives every figure with its run and each bench's CPU, and `signoff/pending` lists every row that is not met or not built yet.

## Set-up and use

Two commands set everything up on a fresh machine that has the tools below. The first runs the main job, the whole transistor loop at tt (set CORNER, N and PRESET to change it). The second passes the tests.

```
make loop
.ci/run
```

`.ci/run` installs what the project uses (Debian packages and a Python venv under `build/`), then runs the test command `make check`, which runs the unit tests and then the sign-off, and prints `signoff/pending`.

Other targets: `make model CORNER=tt` fits the model from its block runs at the corner, writes `tests/cases/model_tt.toml`, runs the loop bench and plots the model's settling over the transistors' in `doc/plots/settling_tt.png`; `make logic` runs the logic bench against the committed parameter sets; `make line CORNER=ss` sweeps every band at both fine ends and every fine code at bands 0 and 127 and writes `build/line_ss.csv`; `make skew`, `make divider`, `make offset`, `make parasitics`, `make mismatch` and `make mismatch-full SEED=19` run those benches; `make capture CORNER=tt` runs the capture bench, and `benches/capture.py --beyond LIMIT_PS` runs the top with the reference early by that limit plus 10%, 50% and a whole ring period; `make counter` and `make detector` run those block benches; `make wireload` runs every bench at 1× and 2× wires at tt, ss and ff and the block benches at the crossings, one ngspice thread a run on the cores it is given, and writes `doc/wireload.md` (several hours of CPU, outside CI); `make tables` regenerates the device tables in `tables/`.

## Tools the project needs

- `signoff`, the sign-off command, run as `signoff run signoff/kolmad.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 with the ASAP7 BSIM-CMG OSDI model under `$PDK_ROOT/asap7`, and Icarus Verilog 13 with ngspice's `ivlng` library for the d_cosim logic.
- Python 3.11 with numpy, scipy, matplotlib, pytest and cocotb (installed into the venv by `make`).

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | one subcircuit a block, and the line and top that the benches include |
| `rtl/` | the logic, in SystemVerilog, one module a file |
| `model/` | the loop model, its fit and the cocotb benches that run the logic against it |
| `benches/` | bench scripts, their measurements and the d_cosim host |
| `tables/`, `tools/` | gm/ID and delay tables and their generator |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, floorplan, design review, design failures, register map |
| `tests/` | unit tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
