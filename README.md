# kolmad

kolmad is a multiplying DLL for the PHY of a wide stacked-memory interface. It multiplies a 250 MHz reference by N (8 to 16) to give 2.0 to 4.0 GHz, in ASAP7 low-threshold FinFETs at 0.7 V ±5% from −40 to 125 °C. A five-inversion ring runs at N times the reference, and once every reference cycle the reference edge takes the place of one ring edge, so the phase error the ring has built up is thrown away. A bang-bang detector sees the sign of what is left, a period error, and a digital fine-code loop trims the ring until the injected cycle matches the others. It is pre-layout IP: every figure here comes from schematic transistors or, later, from the model, never from a layout.

```
 ref_in -R- ref_buffer --refi--------------------------+
               | '-refs--> saff <--fb--+               v
               |            | bb       |          +----------+  p0   p1   p2   p3   p4=fb
               '-refc-+     v          '----------|inject_mux|-->inv-->inv-->inv-->inv--+
                      v  +-----------+            +----^-----+   every node carries a     |
          registers <--> kolmad_ctrl |   sel ----------'          band bank and a fine bank|
                      |  (RTL)       |<--div-- counter <-- p0, fb <-----------------------+
                      '-- band, fine, ndiv, inj_en --> banks, counter
                                         out_buffer <-- p3 --> clk_out (20 fF)
```

## Results

| Figure | tt | ss | ff | Run | Source |
|---|---|---|---|---|---|
| Lock at N = 16 from the 20 ps preset (cycles, limit 30) | 16 | not run | not run | loop bench in the sign-off run | transistors |
| First injected deviation (ps, 20 ± 2) | 20.39 | not run | not run | loop bench | transistors |
| Deterministic jitter in lock (ps pp, limit 10) | 7.64 | not run | not run | loop bench | transistors |
| Duty cycle in lock (%) | 49.8 | not run | not run | loop bench | transistors |
| Power at 4 GHz (mW, limit 6) | 0.74 | not run | not run | loop bench | transistors |
| Count errors, sign errors (limits 0) | 0, 1 | not run | not run | loop bench | transistors |
| Highest frequency, band 0 fine 0 (GHz, at least 4) | 6.46 | 4.55 | 8.81 | line bench | transistors |
| Lowest frequency, band 127 fine 63 (GHz, at most 2) | 1.21 | 0.77 | 1.89 | line bench | transistors |
| Largest fine step (ps, at most 0.3) | 0.186 | 0.254 | 0.135 | line bench | transistors |
| Fine reversals | 0 | 0 | 0 | line bench | transistors |
| Least band overlap (%, at least 15) | 19.9 | 8.2 (open) | 30.7 | line bench | transistors |

Every figure is from the schematic, pre-layout, in the sign-off run of `.ci/run` on a clean clone of commit 83e563f. The loop bench runs at tt alone for now; with the ring preset slow (`make loop PRESET=slow`, commit f40cb98) it locked in 8 cycles from -19.6 ps. Confined to two cores, `.ci/run` took 80 minutes for commit f40cb98.

`doc/datasheet.md` gives every figure with its run, and `signoff/pending` lists every row that is not met or not built yet.

## Set-up and use

Two commands set everything up on a fresh machine that has the tools below. The first runs the main job, the whole transistor loop at tt (set CORNER, N and PRESET to change it). The second passes the tests.

```
make loop
.ci/run
```

`.ci/run` installs what the project uses (Debian packages and a Python venv under `build/`), then runs the test command `make check`, which runs the unit tests and then the sign-off, and prints `signoff/pending`.

Other targets: `make line CORNER=ss` sweeps every band at both fine ends and every fine code at bands 0 and 127 and writes `build/line_ss.csv`; `make capture CORNER=tt` runs the capture bench; `make tables` regenerates the device tables in `tables/`.

## Tools the project needs

- `signoff`, the sign-off command, run as `signoff run signoff/kolmad.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 with the ASAP7 BSIM-CMG OSDI model under `$PDK_ROOT/asap7`, and Icarus Verilog 13 with ngspice's `ivlng` library for the d_cosim logic.
- Python 3.11 with numpy and pytest (installed into the venv by `make`).

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | one subcircuit a block, and the line and top that the benches include |
| `rtl/` | the logic, in SystemVerilog |
| `benches/` | bench scripts, their measurements and the d_cosim host |
| `tables/`, `tools/` | gm/ID and delay tables and their generator |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design failures, register map |
| `tests/` | unit tests, with their inputs in `tests/cases/` |
