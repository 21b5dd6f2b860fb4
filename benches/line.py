#!/usr/bin/env python3
"""Line bench: carry-type sweep of the free-running transistor ring, with every tap of the top."""
import argparse
import csv
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

CELLS = ["ring_inv", "inject_mux", "nor2_varactor", "band_driver", "band_bank", "fine_driver", "fine_bank",
         "tap_inv", "tspc_dff", "counter", "saff", "vth_replica", "ref_buffer", "out_buffer"]
RING_CELLS = ["ring_inv", "inject_mux", "nor2_varactor", "band_driver", "band_bank", "fine_driver", "fine_bank",
              "tap_inv", "ref_buffer", "out_buffer"]
BAND_BITS, FINE_BITS = 7, 6

# Rough period model for window lengths only: T0, band step and fine step in ps.
# Windows are made long enough for the slowest corner, and a window that still
# holds too few edges fails the bench.
PERIOD_GUESS = {"tt": (166, 5.0, 0.14), "ss": (236, 7.6, 0.20), "ff": (122, 3.1, 0.095),
                # doubled wires: band 0 ran 1.05 to 1.07 times slower than at 1x on the
                # line with transmission-gate band banks, and band 127 about 4% slower
                "tt_w2": (176, 5.2, 0.15), "ss_w2": (250, 7.9, 0.21), "ff_w2": (128, 3.2, 0.10),
                # the crossings, from short ring sweeps of band 0 fine 0 and band 127
                # fine 63 on the transmission-gate line, kept about 1.5% long at band 0
                "ss_cold": (204, 6.4, 0.17), "ss_cap_low": (232, 6.15, 0.20),
                "ff_hot_low": (158, 3.9, 0.14), "ff_cap_high": (124, 3.6, 0.115)}
# The bands near 4 GHz, where the loop bench looks first, step by less: 4.2, 5.8
# and 2.9 ps a band from band 0 to the 4 GHz band (19, 3 and 44) at tt, ss and
# ff in the model bench's tables on the transmission-gate line, and 4.4, 6.3 and
# 3.0 ps with doubled wires (short ring sweeps to bands 18, 1 and 42), and 5.2,
# 5.2, 3.6 and 3.3 ps at the crossings (to bands 6, 2, 16 and 30).
BAND_STEP_NEAR_4GHZ = {"tt": 4.2, "ss": 5.8, "ff": 2.9, "tt_w2": 4.4, "ss_w2": 6.3, "ff_w2": 3.0,
                       "ss_cold": 5.2, "ss_cap_low": 5.2, "ff_hot_low": 3.6, "ff_cap_high": 3.3}
# Each window drops its settling periods and averages the next ones. After a
# change of the band code the bottom plates of the band switches settle with a
# time constant of about 1.6 cycles (band 63 to 64 at tt leaves about 0.07 ps in
# periods 5 to 8); after a change of the fine code alone the periods agree
# within 0.01 ps from the second one. Window lengths are in guessed cycles. A
# window needs settle + count + 1 rising edges after its start and the 30 ps
# that skip the code edge: at most 9 periods and 30 ps for a band window, 5 and
# 30 ps for a fine window. The guesses run 0.2 to 1.9% long at band 0 and 1.5 to 5.5%
# long at band 127 at the locked corners and their doubled wires, so
# 9.6 and 5.4 guessed cycles hold them with 60 and 30 ps to spare at the
# fastest setting, and a window that still holds too few edges fails the bench.
BAND_WINDOW = dict(settle=4, count=4, cycles=9.6)
FINE_WINDOW = dict(settle=1, count=3, cycles=5.4)
# After the start from rails the floating bottom plates of the band bank drift
# for tens of cycles, and the drift falls off slowly: at band 0, where every
# plate floats, the period is 0.045 ps short after 24 cycles and 0.020 ps short
# after 40 at tt (0.061 and 0.024 ps at ss, 0.024 and 0.011 ps at ff; a single
# setting run for 100 cycles at each corner, doc/failures.md).
LEAD_CYCLES = 40
# Runs group settings of similar period, whatever the number of workers, so
# that the figures do not depend on the machine. Each takes its own cap.
GROUP_SPREAD = 1.6
# Points a cycle at the shortest period of a run, up to a cap of 12 ps. Long
# steps can stop ngspice where a tap or code driver switches a node of a few
# tenths of a fF in about a picosecond, so a run that stops is repeated at 0.6
# and then 0.35 of its cap; the whole top, whose counter and logic are full of
# such nodes, keeps 2.5 ps (doc/failures.md). Periods come from crossings on
# the cubic through the samples, good to a few fs at 50 points a cycle.
POINTS_PER_CYCLE = 50
CAP_LIMIT = 12e-12
# The code drivers of the banks switch nodes of 0.15 fF in about a picosecond,
# and a step of several ps across that edge can end in a non-physical Newton
# solution (doc/failures.md). Where the cap is over SETTLE_CAP, breakpoints every
# 2 ps hold the step short from each code change until the drivers have settled.
# 64 ps covers the code source's 20 ps ramp and the two inverters of each bank
# behind it, and the bench ran through every code change with it at tt, ss and ff.
SETTLE_STEP = 2e-12
SETTLE_SPAN = (-4e-12, 64e-12)
SETTLE_CAP = 3.2e-12
RETRY_FACTORS = (1.0, 0.6, 0.35)
MAXSTEP = 2.5e-12
STEPS = (MAXSTEP, 1.6e-12, 1.0e-12)


def guess_ps(corner, band, fine):
    base, band_step, fine_step = corner_guess(PERIOD_GUESS, corner, "period guess")
    return base + band * band_step + fine * fine_step


def corner_guess(table, corner, what):
    """A corner's entry in one of the guess tables above, or a plain stop."""
    if corner not in table:
        raise spice.SimulationError(f"corner {corner} has no {what} in benches/line.py")
    return table[corner]


def ci_settings():
    """The carry-type sweep: each step type at two positions, plus the corners of the code space."""
    steps = set()
    for carry in range(BAND_BITS):
        for band in measure.carry_positions(BAND_BITS, carry):
            for fine in (0, 63):
                steps.add(((band, fine), (band + 1, fine)))
    for carry in range(FINE_BITS):
        for fine in measure.carry_positions(FINE_BITS, carry):
            for band in (0, 127):
                steps.add(((band, fine), (band, fine + 1)))
    settings = {code for step in steps for code in step}
    settings |= {(0, 0), (0, 63), (127, 0), (127, 63)}
    return sorted(settings)


def full_settings():
    """Every band at both fine ends, and every fine code at bands 0 and 127."""
    settings = {(band, fine) for band in range(128) for fine in (0, 63)}
    settings |= {(band, fine) for band in (0, 127) for fine in range(64)}
    return sorted(settings)


def chunks(settings, corner, spread=GROUP_SPREAD):
    """Split settings into runs whose periods lie within a factor spread of each other.

    Each run's cap follows its shortest period, so a narrow spread keeps every
    setting near POINTS_PER_CYCLE points a cycle, at the price of one lead a run.
    """
    ordered = sorted(settings, key=lambda code: guess_ps(corner, *code))
    groups, current = [], []
    for code in ordered:
        if current and guess_ps(corner, *code) > spread * guess_ps(corner, *current[0]):
            groups.append(current)
            current = []
        current.append(code)
    if current:
        groups.append(current)
    # within a run, code order, so that fine steps follow each other in fine windows
    return [sorted(group) for group in groups]


def pwl(levels, starts, vdd, edge=20e-12):
    points = [(0.0, levels[0] * vdd)]
    for level, start in zip(levels[1:], starts[1:]):
        previous = points[-1][1]
        points += [(start, previous), (start + edge, level * vdd)]
    return " ".join(f"{t:.6g} {v:.4g}" for t, v in points)


def top(vdd):
    """The top with its output load and the loads of its logic outputs, started from rails."""
    bands = " ".join(f"b{bit}" for bit in range(BAND_BITS))
    fines = " ".join(f"f{bit}" for bit in range(FINE_BITS))
    ratios = " ".join(f"n{bit}" for bit in range(5))
    return f"""Xtop ref_in clk_out bb capt div refc {bands} {fines} {ratios} inj_en vdd 0 kolmad
Cout clk_out 0 {{20f*cspread}}

* logic inputs
Xlbb bb lbb vdd 0 tap_inv
Xlcapt capt lcapt vdd 0 tap_inv
Xldiv div ldiv vdd 0 tap_inv
Xlrefc refc lrefc vdd 0 tap_inv

* Started from rails on the ring nodes, since the balanced operating point
* leaves every latch in the deck undecided. The shunt helps the counter's
* dynamic nodes to an operating point; 1 Gohm leaks a 1 fF node in 1 us.
* KLU gave the same periods as the default solver in 7% less CPU.
{ring_start(vdd)}
.options method=trap rshunt=1e9 klu
"""


# Gate capacitance behind each tap of the top, from the fins it drives at the
# mean Cgg of tables/nmos_lvt_tt.csv and pmos_lvt_tt.csv over a swing (0.045 fF a fin).
GATE_PER_FIN = 0.045e-15
CLOCK_TAP_FINS = 15
FB_TAP_FINS = 6
DETECTOR_INPUT_FINS = 2
LOGIC_INPUT_FINS = 4


def ring(vdd):
    """The line with every load the top puts on its nodes, started from rails.

    The ring sees the counter through its two taps and its sel driver, and the
    detector through its input pair. The logic behind them switches nodes of
    0.15 fF in about a picosecond, which sets the time step of any transient that
    holds it (doc/failures.md), so here each tap drives the gate capacitance of
    the stage behind it, and the counter's division has a bench of its own
    (benches/divider.py).
    """
    bands = " ".join(f"b{bit}" for bit in range(BAND_BITS))
    fines = " ".join(f"f{bit}" for bit in range(FINE_BITS))
    return f"""Xref ref_in refi refs refc {bands} vdd 0 ref_buffer
Xline refi sel selb p0 p1 p2 p3 p4 {bands} {fines} vdd 0 line

* counter: taps on p3 and fb with the gates behind them, sel held low and selb high by their drivers
Xtapclk p3 clkb vdd 0 tap_inv
Cclkb clkb 0 {{{CLOCK_TAP_FINS * GATE_PER_FIN:.4g}*cspread}}
Xtapfb p4 fbb vdd 0 tap_inv
Cfbb fbb 0 {{{FB_TAP_FINS * GATE_PER_FIN:.4g}*cspread}}
Nsel1 sel vdd 0 0 nmos_lvt l=20n nfin=12
Nsel2 sel vdd vdd vdd pmos_lvt l=20n nfin=12
Cwsel sel 0 {{0.15f*wirescale*cspread}}
Nselb1 selb 0 0 0 nmos_lvt l=20n nfin=32
Nselb2 selb 0 vdd vdd pmos_lvt l=20n nfin=32
Cwselb selb 0 {{0.15f*wirescale*cspread}}

* detector input pair on fb
Cdet p4 0 {{{DETECTOR_INPUT_FINS * GATE_PER_FIN:.4g}*cspread}}

* output buffer on p3, taps on p0, p1 and p2 (p0's for the counter's 3 and 2 fin one), the logic clock's load on refc
Xout p3 clk_out vdd 0 out_buffer
Cout clk_out 0 {{20f*cspread}}
Xtap0 p0 tap0 vdd 0 tap_inv
Ctap0 tap0 0 {{{CLOCK_TAP_FINS * GATE_PER_FIN:.4g}*cspread}}
Xtap1 p1 tap1 vdd 0 tap_inv
Ctap1 tap1 0 {{{CLOCK_TAP_FINS * GATE_PER_FIN:.4g}*cspread}}
Xtap2 p2 tap2 vdd 0 tap_inv
Ctap2 tap2 0 {{{CLOCK_TAP_FINS * GATE_PER_FIN:.4g}*cspread}}
Crefc refc 0 {{{LOGIC_INPUT_FINS * GATE_PER_FIN:.4g}*cspread}}

* Started from rails on the ring nodes. The shunt gives the floating bottom
* plates of the band bank an operating point; 1 Gohm leaks a 1 fF node in 1 us.
.ic v(p0)=0 v(p1)={vdd} v(p2)=0 v(p3)={vdd} v(p4)=0
.options method=trap rshunt=1e9 klu
"""


def ring_start(vdd):
    levels = [0, vdd, 0, vdd, 0]
    return ".ic " + " ".join(f"v(xtop.p{node})={level}" for node, level in enumerate(levels))


def window_kinds(settings):
    """The window of each setting: a band window after a change of the band code
    (and for the first setting of a run), a fine window otherwise."""
    return [BAND_WINDOW if number == 0 or code[0] != settings[number - 1][0] else FINE_WINDOW
            for number, code in enumerate(settings)]


def timeline(settings, corner):
    """Measurement windows of the settings, their kinds, and the transient's end."""
    kinds = window_kinds(settings)
    lengths = [kind["cycles"] * guess_ps(corner, *code) * 1e-12 for kind, code in zip(kinds, settings)]
    # The bottom plates of the band switches settle over about 30 cycles after
    # the start from rails, so the first window waits longer.
    lead = LEAD_CYCLES * guess_ps(corner, *settings[0]) * 1e-12
    ends = list(lead + np.cumsum(lengths))
    starts = [0.0] + ends[:-1]
    windows = [(start + 30e-12, end) for start, end in zip(starts, ends)]
    windows[0] = (lead, ends[0])
    return starts, windows, kinds, ends[-1]


def settle_breakpoints(starts, tstop):
    """PWL corners every SETTLE_STEP over SETTLE_SPAN around each start, at 0 V."""
    times = set()
    for start in starts:
        first = max(0.0, start + SETTLE_SPAN[0])
        count = int(round((SETTLE_SPAN[1] - SETTLE_SPAN[0]) / SETTLE_STEP))
        times.update(round(first + index * SETTLE_STEP, 15) for index in range(count + 1))
    times = sorted(time for time in times if time < tstop)
    if not times or times[0] > 0:
        times.insert(0, 0.0)
    return " ".join(f"{time:.6g} 0" for time in times)


def settle_source(starts, tstop, maxstep):
    """A source whose corners hold the step short after each code change, where the
    cap is longer than the code drivers' edges allow."""
    if maxstep <= SETTLE_CAP:
        return ""
    return f"""* short steps around each code change: breakpoints only, no circuit
Vsteps steps 0 pwl({settle_breakpoints(starts, tstop)})
Rsteps steps 0 1meg
"""


def cap(settings, corner, limit=CAP_LIMIT):
    """Time-step cap of a run: POINTS_PER_CYCLE points in its shortest guessed period."""
    shortest = min(guess_ps(corner, *code) for code in settings) * 1e-12
    return min(shortest / POINTS_PER_CYCLE, limit)


def deck(settings, corner, vdd, maxstep):
    """One transient through the given settings, the ring free-running with injection off."""
    starts, _, _, tstop = timeline(settings, corner)

    sources = []
    for bit in range(BAND_BITS):
        levels = [band >> bit & 1 for band, _ in settings]
        sources.append(f"Vb{bit} bs{bit} 0 pwl({pwl(levels, starts, vdd)})\nRb{bit} bs{bit} b{bit} 500")
    for bit in range(FINE_BITS):
        levels = [fine >> bit & 1 for _, fine in settings]
        sources.append(f"Vf{bit} fs{bit} 0 pwl({pwl(levels, starts, vdd)})\nRf{bit} fs{bit} f{bit} 500")
    text = f"""kolmad line bench
{spice.header()}{spice.cells(RING_CELLS)}{spice.include("line")}
Vdd vdd 0 {vdd}

* reference held low
Vref refsrc 0 0
Rref refsrc ref_in 500
{chr(10).join(sources)}

{settle_source(starts, tstop, maxstep)}
{ring(vdd)}.control
tran 1p {tstop:.9g} 0 {maxstep:.4g}
wrdata p0.txt v(p0) i(vdd)
wrdata end.txt v(p0)
rusage all
.endc
.end
"""
    return text


def top_deck(settings, corner, vdd, maxstep):
    """The same settings on the whole top with injection off, for benches whose
    periods must be the loop's to a small fraction of a fine step."""
    starts, _, _, tstop = timeline(settings, corner)
    sources = []
    for bit in range(BAND_BITS):
        levels = [band >> bit & 1 for band, _ in settings]
        sources.append(f"Vb{bit} bs{bit} 0 pwl({pwl(levels, starts, vdd)})\nRb{bit} bs{bit} b{bit} 500")
    for bit in range(FINE_BITS):
        levels = [fine >> bit & 1 for _, fine in settings]
        sources.append(f"Vf{bit} fs{bit} 0 pwl({pwl(levels, starts, vdd)})\nRf{bit} fs{bit} f{bit} 500")
    ratio = "".join(f"Vn{bit} n{bit} 0 {vdd if 16 >> bit & 1 else 0}\n" for bit in range(5))
    return f"""kolmad line on the whole top
{spice.header()}{spice.cells(CELLS)}{spice.include("line", "kolmad")}
Vdd vdd 0 {vdd}

* reference held low
Vref refsrc 0 0
Rref refsrc ref_in 500
Vinj inj_en 0 0
{ratio}{chr(10).join(sources)}

{top(vdd)}.control
tran 1p {tstop:.9g} 0 {maxstep:.4g}
wrdata p0.txt v(xtop.p0) i(vdd)
wrdata end.txt v(xtop.p0)
rusage all
.endc
.end
"""


def run_chunk(index, settings, corner, vdd, base, whole_top=False, cap_limit=CAP_LIMIT):
    folder = base / f"run{index:02d}"
    _, windows, kinds, tstop = timeline(settings, corner)
    if whole_top:
        log, step = spice.run_with_solvers(lambda step: top_deck(settings, corner, vdd, step), folder, tstop,
                                           STEPS)
    else:
        steps = tuple(cap(settings, corner, cap_limit) * factor for factor in RETRY_FACTORS)
        log, step = spice.run_with_retries(lambda step: deck(settings, corner, vdd, step), folder, tstop, steps)
    t, p0, current = spice.read_vectors(folder / "p0.txt")
    spice.check_supply(current, folder)
    periods = [measure.window_periods(t, p0, vdd / 2, [window], settle=kind["settle"], count=kind["count"])[0]
               for window, kind in zip(windows, kinds)]
    cpu, points = spice.cpu_seconds(log)
    return dict(zip(settings, periods)), cpu, points, step


def sweep(settings, workers, name="line", whole_top=False, cap_limit=CAP_LIMIT):
    """Periods of the settings, in runs of similar period, with the CPU, points and caps.

    whole_top runs the settings as one run on the whole top at the 2.5 ps cap.
    A table whose periods must match the whole top's passes cap_limit=MAXSTEP.
    """
    corner = spice.corner_name()
    vdd = spice.vdd()
    base = spice.work_folder(name)
    # every run starts with LEAD_CYCLES of settling, so a sweep has few runs
    groups = [sorted(settings)] if whole_top else chunks(settings, corner)
    table, cpu, points, caps = {}, 0.0, 0, []
    with ThreadPoolExecutor(workers) as pool:
        for part, seconds, count, step in pool.map(
                lambda item: run_chunk(item[0], item[1], corner, vdd, base, whole_top, cap_limit),
                enumerate(groups)):
            table.update(part)
            cpu += seconds
            points += count
            caps.append(step)
    return table, cpu, points, caps


def figures(table):
    bands = {0: {k: v for k, v in table.items() if k[0] == 0},
             127: {k: v for k, v in table.items() if k[0] == 127}}
    band_steps = [table[b + 1, f] - table[b, f] for (b, f) in table if (b + 1, f) in table]
    step0, step127 = (measure.fine_step_ps(bands[band]) for band in (0, 127))
    span0, span127 = ((table[band, 63] - table[band, 0]) / 63 * 1e12 for band in (0, 127))
    return {
        "fmax_ghz": measure.fmax_ghz(table),
        "fmin_ghz": measure.fmin_ghz(table),
        "overlap_pct": measure.overlap_pct(table),
        "fine_step_ps": measure.fine_step_ps(table),
        "fine_reversals": measure.fine_reversals(table),
        "smallest_fine_step_ps": measure.smallest_fine_step_ps(table),
        "fine_step_band0_ps": step0,
        "fine_step_band127_ps": step127,
        "mean_fine_step_band0_ps": span0,
        "mean_fine_step_band127_ps": span127,
        "fine_spread": span127 / span0,
        "band_step_max_ps": max(band_steps) * 1e12,
        "band_step_min_ps": min(band_steps) * 1e12,
        "band_step_spread": measure.band_step_spread(table),
        "band_position_diff_ps": measure.position_difference(table, "band"),
        "fine_position_diff_ps": measure.position_difference(table, "fine"),
    }


def write_table(table, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# written by benches/line.py --full at corner {spice.corner_name()}\n")
        writer = csv.writer(handle)
        writer.writerow(["band", "fine", "period_ps"])
        for (band, fine), period in sorted(table.items()):
            writer.writerow([band, fine, f"{period * 1e12:.4f}"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--full", action="store_true", help="sweep every code and write the period table")
    parser.add_argument("--workers", type=int, default=int(os.environ.get("LINE_WORKERS", "2")))
    args = parser.parse_args()

    started = time.time()
    settings = full_settings() if args.full else ci_settings()
    try:
        table, cpu, points, caps = sweep(settings, args.workers)
        result = figures(table)
    except (spice.SimulationError, ValueError) as error:
        print(f"line bench failed: {error}", file=sys.stderr)
        return 1

    print(f"# corner {spice.corner_name()}, {len(settings)} settings of the ring on transistors "
          f"with every tap of the top, in {len(caps)} runs")
    print("# time-step caps (ps): " + " ".join(f"{step * 1e12:.2f}" for step in caps))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"time_points = {points}")
    print(f"wall_s = {time.time() - started:.1f}")
    if args.full:
        path = spice.ROOT / "build" / f"line_{spice.corner_name()}.csv"
        write_table(table, path)
        print(f"# period table in {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
