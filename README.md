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
| Highest frequency, band 0 fine 0 (GHz, at least 4) | 6.027 | 4.205 | 8.437 | line | transistors |
| Lowest frequency, band 127 fine 63 (GHz, at most 2) | 1.201 | 0.767 | 1.885 | line | transistors |
| Least band overlap (%, at least 15) | 28.0 | 22.1 | 34.4 | line | transistors |
| Band steps, largest over smallest (at most 1.5, own row) | 1.32 | 1.33 | 1.31 | line | transistors |
| Largest fine step (ps, at most 0.3) | 0.170 | 0.236 | 0.135 | line | transistors |
| Fine reversals (0) | 0 | 0 | 0 | line | transistors |
| Cells against the kit's extracted cells (%, at most 10, own row) | 7.1 | 7.5 | 6.8 | parasitics | transistors |
| Largest fine step, 20 mismatch seeds (ps, at most 0.3) | 0.107 (outside CI) | | | mismatch | transistors |
| Fine reversals, 20 mismatch seeds (0) | 0 (outside CI) | | | mismatch | transistors |
| Cycles to lock at N = 16 (at most 30) | 17 | 10 (outside CI; first injected cycle 17.31 ps against 20 ± 2) | 18 (outside CI) | loop | transistors |
| Intervals with a wrong edge count (0) | 0 | 0 (outside CI) | 0 (outside CI) | loop | transistors |
| Code moves away from lock above 5 ps (0) | 0 | 0 (outside CI) | 0 (outside CI) | loop | transistors |
| Deterministic jitter in lock, pp (ps, at most 10) | 2.56 | 8.78 (outside CI) | 4.70 (outside CI) | loop | transistors |
| Duty cycle (%, 45 to 55, stretch) | 49.6 | 49.5 (outside CI) | 49.5 (outside CI) | loop | transistors |
| Power at 4 GHz (mW, at most 6) | 1.492 | | | loop | transistors |
| Settling, model against transistors (%, at most 20) | 11.8 | 40 (outside CI) | 0 (outside CI) | loop | model and transistors |
| DJ with the worst of 20 offset seeds (ps, at most 10) | 5.71 | | | offset | model from transistor skews |
| Cold start (µs, at most 10) | 6.252 | 5.764 | 7.796 | model | model |
| Relock after a change of N (µs, at most 2) | 1.700 | 1.892 | 1.776 | model | model |
| Fast-gear bandwidth (MHz, at most 25) | 21.1 | 21.0 | 20.9 | model | model |
| Slow-gear bandwidth (MHz, at most 1) | 0.450 | 0.472 | 0.470 | model | model |
| Logic bench failures, unknown outputs after reset (0, 0) | 0, 0 (2 listed misses) | | | logic | RTL in Icarus |
| Divided intervals with a wrong count at the fastest ring (0) | 0 | 0 | 0 | divider | transistors |
| Random jitter, route, setup and hold | not built | | | | |

Every figure is pre-layout. Every column not marked outside CI comes from `.ci/run` on a clean clone of commit de6833a, confined to two cores (`taskset -c 0,1`) with an empty HOME: SIGNOFF OPEN in 4,010 s (66.8 minutes) of wall time. "Transistors" means the schematic in ngspice, with the device parasitics and wires of the re-size; "model" means the loop model of `model/`, fitted at that corner from the model bench's own transistor runs, with the RTL in Icarus. The loop bench runs at tt alone in CI. Its ss and ff columns and the mismatch figures come from `make wireload` on the same commit, outside CI (`doc/wireload.md`), and the loop rows at ss and ff stay open in `signoff/pending`. `doc/wireload.md` also gives every row at twice the wires and at the crossings.

Every cell carries lumped device parasitics by fins and by net, fitted to the kit's extracted cells (`make parasitics`, row `cell_parasitics`), and every long net carries its wire from `doc/floorplan.md` in the block that drives it. The line, mux, reference buffer and counter were re-sized once for both. The counter is clocked from p3, two ring stages ahead of p0, so that sel rises well ahead of fb with the slower gates (`doc/failures.md`).

`doc/datasheet.md` gives every figure with its run and each bench's CPU, and `signoff/pending` lists every row that is not met or not built yet.

## Set-up and use

Two commands set everything up on a fresh machine that has the tools below. The first runs the main job, the whole transistor loop at tt (set CORNER, N and PRESET to change it). The second passes the tests.

```
make loop
.ci/run
```

`.ci/run` installs what the project uses (Debian packages and a Python venv under `build/`), then runs the test command `make check`, which runs the unit tests and then the sign-off, and prints `signoff/pending`.

Other targets: `make model CORNER=tt` fits the model from its block runs at the corner, writes `tests/cases/model_tt.toml`, runs the loop bench and plots the model's settling over the transistors' in `doc/plots/settling_tt.png`; `make logic` runs the logic bench against the committed parameter sets; `make line CORNER=ss` sweeps every band at both fine ends and every fine code at bands 0 and 127 and writes `build/line_ss.csv`; `make skew`, `make divider`, `make offset`, `make parasitics`, `make mismatch` and `make mismatch-full SEED=19` run those benches; `make capture CORNER=tt` runs the capture bench; `make counter` and `make detector` run those block benches; `make wireload` runs every bench at 1× and 2× wires at tt, ss and ff and the block benches at the crossings, one ngspice thread a run on the cores it is given, and writes `doc/wireload.md` (several hours of CPU, outside CI); `make tables` regenerates the device tables in `tables/`.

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
