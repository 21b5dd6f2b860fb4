#!/usr/bin/env python3
"""Offset bench: the static skew of the injected edge over 20 fixed seeds of threshold offset.

The skew deck (benches/skew.sp) runs at the 4 GHz band, with the counter's select
(or, with --select stand-in as in CI, the stand-in select), and every transistor of
the injection path (reference buffer, mux, detector and its threshold replica)
given its own delvtrand from a Gaussian of 10 mV sigma, one seed a sample. The
banks on fb and p0 only load those nodes, so here each node carries one
capacitor that gives the natural delay fb to p0 of the banked deck, measured
first. The band is the one whose fine span holds 4 GHz, from short sweeps of
the ring, and the model, with those periods, adds the worst seed's skew to the
loop's dither for the deterministic jitter in lock.
"""
import argparse
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import line  # noqa: E402
import mismatch  # noqa: E402
import skew  # noqa: E402
import spice  # noqa: E402
from model.cocotb_run import ModelError  # noqa: E402
from model import jitter  # noqa: E402

SEEDS = tuple(range(1, 21))
RATIO = 16
PATH_CELLS = ("ref_buffer", "inject_mux", "saff", "vth_replica")
CANDIDATES_FF = (45, 65, 90, 110, 130)
# The banked natural delay fell outside the candidates at ff (26.20 ps, 25.96 ps
# at 130 fF), so the list grows by its end spacing, a few times at most.
EXTENSIONS = 4
# Each seed sweeps a window around the nominal flip, and a seed whose flip lies
# outside gets another. With the counter each offset costs eight ring cycles, so
# its window is 4 ps; the stand-in select's runs keep 6 ps.
WINDOWS = {"counter": np.arange(-4, 5) * 0.5e-12, "stand-in": np.arange(-6, 7) * 0.5e-12}
# At ss seed 10 flipped at the late end of its window and read early again at the
# last offset, so a seed whose sweep does not run from early to late gets another,
# moved by 3/4 of the window towards the flip, and the flip comes from them all.
SEED_SWEEPS = 3
# With the counter the natural-delay runs place fb where the coarse sweeps start,
# near the flip, so that the counter arms as it does there, and read one reference
# edge: its eight ring cycles hold enough natural edges away from the injection.
# The stand-in's runs place the injection as its sweeps do near the flip: fb falls
# while sel is high and rises after sel's release. The stand-in releases sel 0.35 T
# plus the centre after the reference's source edge, and refi falls 70 to 120 ps
# after that edge from ff to ss. With fb 60 ps ahead at a centre of 0, at ss sel was
# released before refi fell and fb rose 29 ps later, so the run had no injected
# edge. Both are in ring periods.
NATURAL_CENTRE = 0.25
NATURAL_OFFSET = -0.10
BAND_TRIES = 3


def lumped(capacitance):
    return "\n".join(f"Cload{node} {node} 0 {{{capacitance:.4g}*cspread}}" for node in ("p3", "p4", "p0", "p1")) + "\n"


def natural_delay(folder, band, period, vdd, loads, select="counter"):
    """fb to p0 delay with the given loads, from a short run at one offset."""
    if select == "counter":
        rows, delay, cpu = skew.sweep(folder, band, 32, period, [0.0], skew.CENTRE, vdd, loads)
    else:
        rows, delay, cpu = skew.sweep(folder, band, 32, period, [NATURAL_OFFSET * period] * 3,
                                      NATURAL_CENTRE * period, vdd, loads, select=select)
    return delay, cpu


def next_load(loads, delays, target):
    """A load one end spacing past the end of the loads beyond which the target
    delay lies, or None when the loads bracket it. A step down to zero or below
    halves the lightest load instead."""
    loads = np.asarray(loads, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if loads.size != delays.size or loads.size < 2:
        raise ValueError("one delay is needed for each of two loads or more")
    if not (np.all(np.isfinite(loads)) and np.all(np.isfinite(delays)) and np.isfinite(target)):
        raise ValueError("a load or a delay is not a number")
    order = np.argsort(loads)
    loads, delays = loads[order], delays[order]
    if loads[0] <= 0 or np.any(np.diff(loads) <= 0):
        raise ValueError("the loads must be positive and distinct")
    if np.any(np.diff(delays) <= 0):
        raise ValueError("the natural delay does not rise with the load")
    if delays[0] < target < delays[-1]:
        return None
    if target >= delays[-1]:
        return float(2 * loads[-1] - loads[-2])
    lower = 2 * loads[0] - loads[1]
    return float(lower if lower > 0 else loads[0] / 2)


def calibrate(band, period, vdd, select="counter"):
    """The capacitor that gives the banked deck's natural delay, interpolated."""
    target, cpu = natural_delay(spice.work_folder("offset/banked"), band, period, vdd, None, select)
    loads, delays = [], []

    def add(value):
        nonlocal cpu
        delay, seconds = natural_delay(spice.work_folder(f"offset/c{value:g}"), band, period, vdd,
                                       lumped(value * 1e-15), select)
        loads.append(value)
        delays.append(delay)
        cpu += seconds

    for value in CANDIDATES_FF:
        add(value)
    for _ in range(EXTENSIONS):
        value = next_load(loads, delays, target)
        if value is None:
            break
        add(value)
    if next_load(loads, delays, target) is not None:
        raise ValueError(f"loads of {min(loads):g} to {max(loads):g} fF do not bracket the banked natural "
                         f"delay {target * 1e12:.2f} ps")
    order = np.argsort(loads)
    return float(np.interp(target, np.array(delays)[order], np.array(loads)[order])) * 1e-15, target, cpu


def path_instances(deck_text):
    """Transistor instances inside the injection path's blocks."""
    wanted = {"xref", "xmux", "xdet", "xvth"}
    return [(name, multiplier) for name, multiplier in mismatch.device_instances(deck_text)
            if name.startswith("n.") and name.split(".")[1] in wanted]


def seed_skew(seed, band, period, vdd, loads, centre, select="counter"):
    folder_name = f"offset/seed{seed:02d}"
    deck = skew.DECK.read_text()
    text = deck.replace(".include cells.inc", spice.cells(list(skew.CELLS)))
    text = text.replace(".include loads.inc", loads)
    instances = path_instances(text)
    if not instances:
        raise ValueError("no transistor found on the injection path")
    extra = mismatch.offsets(instances, seed) + "\n"
    window = WINDOWS[select]
    rows, delays, cpu, move = [], [], 0.0, 0.0
    for attempt in range(SEED_SWEEPS):
        folder = spice.work_folder(f"{folder_name}_{attempt}" if attempt else folder_name)
        part, delay, seconds = skew.sweep(folder, band, 32, period, window, centre + move, vdd, loads, extra,
                                          select=select)
        rows += part
        delays.append(delay)
        cpu += seconds
        seen = [row["fb"] - row["refs"] for row in rows]
        decisions = [row["decision"] for row in rows]
        step = window_move(seen, decisions, 0.75 * (window[-1] - window[0]))
        if step == 0:
            break
        move += step
    else:
        raise ValueError(f"seed {seed}: the flip lies outside {SEED_SWEEPS} sweeps")
    flip = skew.flip_offset(seen, decisions)
    injected = float(np.median([row["injected"] - row["refs"] for row in rows]))
    return seed, injected - (flip + float(np.median(delays))), cpu, len(instances)


def window_move(seen, decisions, step):
    """0 when the decisions run from early (0) to late (1) over the offsets seen,
    else the step towards the flip: later when they end early, earlier when they
    start late."""
    seen = np.asarray(seen, dtype=float)
    decisions = np.asarray(decisions)
    if seen.size != decisions.size or seen.size < 2 or not np.all(np.isfinite(seen)):
        raise ValueError("one decision is needed for each of two offsets or more")
    if not set(np.unique(decisions)) <= {0, 1}:
        raise ValueError("decisions must be 0 or 1")
    ordered = decisions[np.argsort(seen, kind="stable")]
    if ordered[0] == 0 and ordered[-1] == 1:
        return 0.0
    if ordered[0] == 0:
        return step
    if ordered[-1] == 1:
        return -step
    raise ValueError("the decisions run from late to early")


def centred_band(table, bands, period):
    """The band whose fine span holds the period nearest mid-span, or None."""
    inside = [band for band in bands if table[band, 0] < period < table[band, 63]]
    if not inside:
        return None
    return min(inside, key=lambda band: abs((period - table[band, 0]) / (table[band, 63] - table[band, 0]) - 0.5))


def next_guess(table, tried, period):
    """A better band guess from the bands measured so far, by their mean step at fine 0."""
    periods = [table[band, fine] for band in tried for fine in (0, 63)]
    if len(set(tried)) < 2 or not np.all(np.isfinite(periods)):
        raise ValueError("two measured bands or more are needed for a new guess")
    if 0 in tried and table[0, 0] >= period:
        raise ValueError(f"band 0 is slower than the target ({table[0, 0] * 1e12:.1f} ps at fine 0 "
                         f"against {period * 1e12:.1f} ps)")
    if 127 in tried and table[127, 63] <= period:
        raise ValueError(f"band 127 is faster than the target ({table[127, 63] * 1e12:.1f} ps at fine 63 "
                         f"against {period * 1e12:.1f} ps)")
    low, high = min(tried), max(tried)
    step = (table[high, 0] - table[low, 0]) / (high - low)
    if step <= 0:
        raise ValueError(f"the period does not rise from band {low} to band {high}")
    middle = (table[low, 0] + table[low, 63]) / 2
    return min(127, max(0, low + int(round((period - middle) / step))))


def band_near(period, workers):
    """The band whose fine span holds the period nearest mid-span, and its periods at
    fine 0, 31, 32 and 63, from short sweeps of the ring around the guess (and
    around a better guess from those when none fits)."""
    guess = skew.band_for(period, spice.corner_name())
    table, cpu, tried, band = {}, 0.0, [], None
    for attempt in range(BAND_TRIES):
        bands = [band for band in (guess - 1, guess, guess + 1, guess + 2) if 0 <= band <= 127 and band not in tried]
        if not bands:
            break
        part, seconds, _, _ = line.sweep([(band, fine) for band in bands for fine in (0, 63)], workers,
                                         f"offset/bands{attempt}" if attempt else "offset/bands")
        table.update(part)
        cpu += seconds
        tried += bands
        band = centred_band(table, tried, period)
        if band is not None:
            break
        guess = next_guess(table, tried, period)
    if band is None:
        raise ValueError(f"no band of {sorted(tried)} holds {period * 1e12:.1f} ps in its fine span")
    middle, seconds, _, _ = line.sweep([(band, 31), (band, 32)], workers, "offset/middle")
    table.update(middle)
    return band, {code: table[band, code] for code in (0, 31, 32, 63)}, cpu + seconds


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--seeds", type=int, nargs="+", default=SEEDS,
                        help="seeds to run, for a quick look; the figures need all 20")
    parser.add_argument("--select", choices=skew.SELECTS, default="counter",
                        help="the counter itself, or the stand-in select that the CI budget holds")
    args = parser.parse_args()
    started = time.time()
    corner = spice.corner_name()
    vdd = spice.vdd()
    period = 4e-9 / RATIO
    try:
        band, periods, cpu = band_near(period, args.workers)
        capacitance, banked_delay, calibration_cpu = calibrate(band, period, vdd, args.select)
        cpu += calibration_cpu
        loads = lumped(capacitance)
        nominal = skew.measure_skew("offset/nominal", band, 32, period, vdd, loads=loads, select=args.select)
        cpu += nominal["cpu"]
        centre = nominal["flip"] - nominal["shift"]
        with ThreadPoolExecutor(args.workers) as pool:
            results = list(pool.map(lambda seed: seed_skew(seed, band, period, vdd, loads, centre, args.select),
                                    args.seeds))
        worst = max(results, key=lambda result: abs(result[1]))
        dj = jitter.dj_in_lock(periods, band, RATIO, worst[1], spice.work_folder("offset/model"))
    except (spice.SimulationError, ValueError, ModelError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        return 1
    cpu += sum(result[2] for result in results)
    print(f"# corner {corner}, band {band} (4 GHz), injection path on transistors with {results[0][3]} "
          f"instances of 10 mV threshold sigma, fb and p0 loaded by {capacitance * 1e15:.2f} fF for the "
          f"banked natural delay of {banked_delay * 1e12:.2f} ps")
    print("# skew by seed (ps): " + " ".join(f"{seed}:{value * 1e12:.2f}" for seed, value, _, _ in results))
    if args.select == "counter":
        print(f"# nominal run's select ahead of refi's fall (median): selb {nominal['selb_lead'] * 1e12:.1f} ps, "
              f"sel {nominal['sel_lead'] * 1e12:.1f} ps")
    else:
        print("# stand-in select: the counter's select drivers, sel raised a quarter ring period before ref_in, "
              f"{skew.reference_for(period, 'stand-in') / period:.0f} ring cycles a reference period")
    if tuple(args.seeds) != SEEDS:
        print(f"# seeds {' '.join(str(seed) for seed in args.seeds)} only: the figures below are not the bench's")
    print(f"nominal_skew_ps = {nominal['skew'] * 1e12:.3f}")
    print(f"skew_ps = {worst[1] * 1e12:.3f}")
    print(f"worst_seed = {worst[0]}")
    print(f"skew_sigma_ps = {np.std([value for _, value, _, _ in results]) * 1e12:.3f}")
    print(f"dj_pp_ps = {dj['dj_pp_ps']:.4g}")
    print(f"dither_codes = {dj['codes']}")
    print(f"# cpu (s): calibration {calibration_cpu:.1f}, nominal {nominal['cpu']:.1f}, seeds "
          f"{sum(result[2] for result in results):.1f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"wall_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
