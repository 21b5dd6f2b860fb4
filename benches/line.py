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

CELLS = ["ring_inv", "inject_mux", "nor2_varactor", "band_bank", "fine_bank", "tap_inv",
         "tspc_dff", "counter", "saff", "vth_replica", "ref_buffer", "out_buffer"]
BAND_BITS, FINE_BITS = 7, 6
RATIO = 16

# Rough period model for window lengths only: T0, band step and fine step in ps.
# Windows are made long enough for the slowest corner, and a window that still
# holds too few edges fails the bench.
PERIOD_GUESS = {"tt": (155, 5.6, 0.14), "ss": (222, 9.3, 0.26), "ff": (115, 3.7, 0.10)}
# The bands near 4 GHz, where the loop bench looks first, step by less.
BAND_STEP_NEAR_4GHZ = {"tt": 5.1, "ss": 7.0, "ff": 3.3}
# Each window drops its settling periods and averages the next ones. After a
# change of the band code the bottom plates of the band switches settle with a
# time constant of about 1.6 cycles (band 63 to 64 at tt leaves about 0.07 ps in
# periods 5 to 8); after a change of the fine code alone the periods agree
# within 0.01 ps from the second one. Window lengths are in guessed cycles;
# guesses run long, and a window that still holds too few edges fails the bench.
BAND_WINDOW = dict(settle=4, count=4, cycles=10.5)
FINE_WINDOW = dict(settle=1, count=3, cycles=6)
LEAD_CYCLES = 40
# Runs a sweep is split into, whatever the number of workers, so that the
# figures do not depend on the machine.
PARTS = 2
FULL_PARTS = 8
# A 5 ps cap stops the transient just after the start from rails, and 2.5 ps
# (100 steps a cycle at 4 GHz) is used in every bench, with smaller caps for a
# run that ngspice still stops.
MAXSTEP = 2.5e-12
STEPS = (MAXSTEP, 1.6e-12, 1.0e-12)


def guess_ps(corner, band, fine):
    base, band_step, fine_step = PERIOD_GUESS.get(corner, tuple(1.2 * x for x in PERIOD_GUESS["ss"]))
    return base + band * band_step + fine * fine_step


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


def chunks(settings, corner, parts):
    """Split settings into runs of similar period and about equal simulated time."""
    ordered = sorted(settings, key=lambda code: guess_ps(corner, *code))
    parts = max(1, min(len(ordered), parts))
    share = sum(guess_ps(corner, *code) for code in ordered) / parts
    groups, current, load = [], [], 0.0
    for code in ordered:
        current.append(code)
        load += guess_ps(corner, *code)
        if load >= share and len(groups) < parts - 1:
            groups.append(current)
            current, load = [], 0.0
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


def deck(settings, corner, vdd, maxstep=MAXSTEP):
    """One transient through the given settings, the top's ring free-running with injection off."""
    starts, _, _, tstop = timeline(settings, corner)

    sources = []
    for bit in range(BAND_BITS):
        levels = [band >> bit & 1 for band, _ in settings]
        sources.append(f"Vb{bit} bs{bit} 0 pwl({pwl(levels, starts, vdd)})\nRb{bit} bs{bit} b{bit} 500")
    for bit in range(FINE_BITS):
        levels = [fine >> bit & 1 for _, fine in settings]
        sources.append(f"Vf{bit} fs{bit} 0 pwl({pwl(levels, starts, vdd)})\nRf{bit} fs{bit} f{bit} 500")
    ratio = "".join(f"Vn{bit} n{bit} 0 {vdd if RATIO >> bit & 1 else 0}\n" for bit in range(5))
    text = f"""kolmad line bench
{spice.header()}{spice.cells(CELLS)}{spice.include("line", "kolmad")}
Vdd vdd 0 {vdd}

* reference held low
Vref refsrc 0 0
Rref refsrc ref_in 500
Vinj inj_en 0 0
{ratio}{chr(10).join(sources)}

{top(vdd)}.control
tran 1p {tstop:.9g} 0 {maxstep:.4g}
wrdata p0.txt v(xtop.p0)
wrdata div.txt v(div)
wrdata end.txt v(xtop.p0)
rusage all
.endc
.end
"""
    return text


def run_chunk(index, settings, corner, vdd, base, check_div):
    folder = base / f"run{index:02d}"
    _, windows, kinds, tstop = timeline(settings, corner)
    log, _ = spice.run_with_retries(lambda step: deck(settings, corner, vdd, step), folder, tstop, STEPS)
    t, p0 = spice.read_vectors(folder / "p0.txt")
    td, div = spice.read_vectors(folder / "div.txt")
    periods = [measure.window_periods(t, p0, vdd / 2, [window], settle=kind["settle"], count=kind["count"])[0]
               for window, kind in zip(windows, kinds)]
    rises = measure.crossings(t, p0, vdd / 2, "rise")
    divs = measure.crossings(td, div, vdd / 2, "rise")
    divs = divs[(divs > rises[0]) & (divs < rises[-1])]
    cpu, points = spice.cpu_seconds(log)
    errors = measure.divider_errors(rises, divs, RATIO) if check_div else 0
    return dict(zip(settings, periods)), errors, cpu, points


def sweep(settings, workers, name="line", check_div=False, parts=None):
    corner = spice.corner_name()
    vdd = spice.vdd()
    base = spice.work_folder(name)
    # every run starts with LEAD_CYCLES of settling, so a sweep has few runs
    groups = chunks(settings, corner, parts or PARTS)
    table, div_errors, cpu, points = {}, 0, 0.0, 0
    with ThreadPoolExecutor(workers) as pool:
        for part, errors, seconds, count in pool.map(
                lambda item: run_chunk(item[0], item[1], corner, vdd, base, check_div), enumerate(groups)):
            table.update(part)
            div_errors += errors
            cpu += seconds
            points += count
    return table, div_errors, cpu, points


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
        # the whole sweep outside CI has about 380 settings, so more runs
        table, div_errors, cpu, points = sweep(settings, args.workers, check_div=True,
                                               parts=FULL_PARTS if args.full else PARTS)
        result = figures(table)
    except (spice.SimulationError, ValueError) as error:
        print(f"line bench failed: {error}", file=sys.stderr)
        return 1

    print(f"# corner {spice.corner_name()}, {len(settings)} settings on transistors, ratio {RATIO}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print(f"div_errors = {div_errors}")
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
