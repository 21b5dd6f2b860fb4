#!/usr/bin/env python3
"""Offset bench: the static skew of the injected edge over 20 fixed seeds of threshold offset.

The skew deck (benches/skew.sp) runs at the 4 GHz band, with every transistor of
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
FINE_WINDOW = np.arange(-6, 7) * 0.5e-12


def lumped(capacitance):
    return "\n".join(f"Cload{node} {node} 0 {{{capacitance:.4g}*cspread}}" for node in ("p3", "p4", "p0", "p1")) + "\n"


def natural_delay(folder, band, period, vdd, loads):
    """fb to p0 delay with the given loads, from a short run with fb far from the flip."""
    rows, delay, cpu = skew.sweep(folder, band, 32, period, [-60e-12] * 3, 0.0, vdd, loads)
    return delay, cpu


def calibrate(band, period, vdd):
    """The capacitor that gives the banked deck's natural delay, interpolated."""
    target, cpu = natural_delay(spice.work_folder("offset/banked"), band, period, vdd, None)
    delays = []
    for value in CANDIDATES_FF:
        delay, seconds = natural_delay(spice.work_folder(f"offset/c{value}"), band, period, vdd,
                                       lumped(value * 1e-15))
        delays.append(delay)
        cpu += seconds
    if not (delays[0] < target < delays[-1]) or np.any(np.diff(delays) <= 0):
        raise ValueError(f"the candidate loads do not bracket the banked natural delay {target * 1e12:.2f} ps")
    return float(np.interp(target, delays, CANDIDATES_FF)) * 1e-15, target, cpu


def path_instances(deck_text):
    """Transistor instances inside the injection path's blocks."""
    wanted = {"xref", "xmux", "xdet", "xvth"}
    return [(name, multiplier) for name, multiplier in mismatch.device_instances(deck_text)
            if name.startswith("n.") and name.split(".")[1] in wanted]


def seed_skew(seed, band, period, vdd, loads, centre):
    folder_name = f"offset/seed{seed:02d}"
    deck = skew.DECK.read_text()
    text = deck.replace(".include cells.inc", spice.cells(list(skew.CELLS)))
    text = text.replace(".include loads.inc", loads)
    instances = path_instances(text)
    if not instances:
        raise ValueError("no transistor found on the injection path")
    extra = mismatch.offsets(instances, seed) + "\n"
    rows, delay, cpu = skew.sweep(spice.work_folder(folder_name), band, 32, period, FINE_WINDOW, centre, vdd,
                                  loads, extra)
    seen = [row["fb"] - row["refs"] for row in rows]
    decisions = [row["decision"] for row in rows]
    flip = skew.flip_offset(seen, decisions)
    injected = float(np.median([row["injected"] - row["refs"] for row in rows]))
    return seed, injected - (flip + delay), cpu, len(instances)


def band_near(period, workers):
    """The band whose fine span holds the period nearest mid-span, and its periods at
    fine 0, 31, 32 and 63, from short sweeps of the ring."""
    guess = skew.band_for(period, spice.corner_name())
    bands = [band for band in (guess - 1, guess, guess + 1, guess + 2) if 0 <= band <= 127]
    table, cpu, _, _ = line.sweep([(band, fine) for band in bands for fine in (0, 63)], workers, "offset/bands")
    inside = [band for band in bands if table[band, 0] < period < table[band, 63]]
    if not inside:
        raise ValueError(f"no band of {bands} holds {period * 1e12:.1f} ps in its fine span")
    band = min(inside, key=lambda band: abs((period - table[band, 0]) / (table[band, 63] - table[band, 0]) - 0.5))
    middle, seconds, _, _ = line.sweep([(band, 31), (band, 32)], workers, "offset/middle")
    table.update(middle)
    return band, {code: table[band, code] for code in (0, 31, 32, 63)}, cpu + seconds


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args()
    started = time.time()
    corner = spice.corner_name()
    vdd = spice.vdd()
    period = 4e-9 / RATIO
    try:
        band, periods, cpu = band_near(period, args.workers)
        capacitance, banked_delay, seconds = calibrate(band, period, vdd)
        cpu += seconds
        loads = lumped(capacitance)
        nominal = skew.measure_skew("offset/nominal", band, 32, period, vdd, loads=loads)
        cpu += nominal["cpu"]
        centre = nominal["flip"] - nominal["shift"]
        with ThreadPoolExecutor(args.workers) as pool:
            results = list(pool.map(lambda seed: seed_skew(seed, band, period, vdd, loads, centre), SEEDS))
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
    print(f"nominal_skew_ps = {nominal['skew'] * 1e12:.3f}")
    print(f"skew_ps = {worst[1] * 1e12:.3f}")
    print(f"worst_seed = {worst[0]}")
    print(f"skew_sigma_ps = {np.std([value for _, value, _, _ in results]) * 1e12:.3f}")
    print(f"dj_pp_ps = {dj['dj_pp_ps']:.4g}")
    print(f"dither_codes = {dj['codes']}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"wall_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
