#!/usr/bin/env python3
"""Skew bench: where the injected edge sits against the natural one when the detector balances.

The deck (benches/skew.sp) drives ring stages 3 and 4 with the ring's timing at a
band, so fb falls at a chosen offset after each reference edge, and the mux
injects refi while sel is high. In lock the loop holds fb where the detector
flips, so the static skew of the injected edge is

    skew = (p0 injected - refs) - (flip + natural delay fb to p0)

positive when the injected edge comes late, which makes the injected cycle long.

Bands 63 and 64, either side of the band code's largest carry, run too, each at
its own ring period from the line deck, because the band replica on refi switches
that carry together with the ring's banks.
"""
import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import line  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

DECK = Path(__file__).resolve().parent / "skew.sp"
CELLS = ["ring_inv", "inject_mux", "nor2_varactor", "band_driver", "band_bank", "fine_driver", "fine_bank",
         "tap_inv", "tspc_dff", "counter", "saff", "vth_replica", "ref_buffer", "out_buffer"]
# A reference period of three ring cycles at 4 GHz (0.75 ns), not 4 ns, holds one
# injection and the natural edges read between injections. Against four cycles
# it moved the skew by -0.03, -0.06 and -0.02 ps at tt, ss and ff, with the flip
# and the natural delay within 0.004 ps.
REFERENCE = 0.75e-9
FIRST_EDGE = 1e-9
SOURCE_EDGE = 20e-12
MAXSTEP = 2.5e-12
STEPS = (MAXSTEP, 1.6e-12)
TARGETS_GHZ = (4.0, 2.0)
# offsets of fb's fall after refs, coarse then fine around the coarse flip; the
# fine sweep spans the coarse bracket (3 ps) with a fine step to spare each side
COARSE = np.arange(-6, 7) * 3e-12
FINE = np.arange(-6, 7) * 0.3e-12
WARMUP = 1
# The drive leads fb by two stage delays less the reference's delay to refs, in ring
# periods. With the parasitics and the two added stages on refs, 0.08 put fb 39 ps
# early at tt and 84 ps early at ss, and the offset bench's natural-delay run, which
# has no coarse sweep to correct it, then lost its injected edge.
DRIVE_LEAD = -0.10
# With the device parasitics the drive reached fb 84 ps ahead of the first sweep's
# centre at ss, which took four sweeps of 36 ps to cross.
TRIES = 5
# bands either side of the largest carry of the band code, near 2 GHz
CARRY_BANDS = (63, 64)
CARRY_FINE = 32


def band_for(period, corner):
    """Band whose mid-span period, by the line's period guess, is nearest the target."""
    return min(range(128), key=lambda band: abs(line.guess_ps(corner, band, 32) * 1e-12 - period))


def reference_for(period):
    """Reference period of whole ring cycles nearest REFERENCE, and never under two cycles.

    The drive runs whole ring cycles between reference edges, and the carry bands'
    periods divide no round reference. Two cycles at least keep one natural fb
    edge between injections, where natural_delay reads the fb to p0 delay (band 63
    runs at 754 ps at ss).
    """
    if not (math.isfinite(period) and period > 0):
        raise ValueError(f"no ring period to set the reference from ({period})")
    return max(2, round(REFERENCE / period)) * period


def carry_runs(table):
    """(band, ring period, reference period) for each carry band, from the ring's own periods."""
    runs = []
    for band in CARRY_BANDS:
        period = table.get((band, CARRY_FINE), math.nan)
        if not (math.isfinite(period) and period > 0):
            raise ValueError(f"no ring period at band {band}, fine {CARRY_FINE}")
        runs.append((band, period, reference_for(period)))
    return runs


def carry_figures(results):
    """Skew either side of the carry and its step (upper band less lower band), in ps."""
    skews = {}
    for band in CARRY_BANDS:
        value = results.get(band, {}).get("skew", math.nan)
        if not math.isfinite(value):
            raise ValueError(f"no skew at band {band}")
        skews[band] = value * 1e12
    lower, upper = CARRY_BANDS
    return {f"skew_band{lower}_ps": skews[lower], f"skew_band{upper}_ps": skews[upper],
            "skew_band_carry_ps": skews[upper] - skews[lower]}


# The release stack takes refi through two inverters, the done stack and the select
# drivers, 40 to 60 ps after refi at tt. Released at refi's own fall, the 12-fin sel
# driver turned the reference branch off under the injected edge and made it 13 ps late.
RELEASE_AFTER = 50e-12


def banks(nodes, supply):
    """The line's code drivers and a band and a fine bank on each node, as netlist lines."""
    lines = [f"Xbdrv b0 b1 b2 b3 b4 b5 b6 g0 g1 g2 g3 g4 g5 g6 h0 h1 h2 h3 h4 h5 h6 {supply} 0 band_driver",
             f"Xfdrv f0 f1 f2 f3 f4 f5 c0 c1 c2 c3 c4 c5 {supply} 0 fine_driver"]
    for node in nodes:
        lines += [f"Xband{node} {node} g0 g1 g2 g3 g4 g5 g6 h0 h1 h2 h3 h4 h5 h6 {supply} 0 band_bank",
                  f"Xfine{node} {node} c0 c1 c2 c3 c4 c5 {supply} 0 fine_bank"]
    return lines


def bank_loads():
    """loads.inc with the banks on p3, fb, p0 and p1."""
    return "\n".join(banks(("p3", "p4", "p0", "p1"), "vdd")) + "\n"


def write_inputs(folder, band, fine, period, offsets, centre, vdd, maxstep, reference, loads=None):
    """corner.inc, cells.inc, loads.inc and stimulus.inc for one run; returns the stop time.

    loads replaces the banks with other loads.
    """
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.inc").write_text(spice.header())
    (folder / "cells.inc").write_text(spice.cells(CELLS))
    (folder / "loads.inc").write_text(loads if loads is not None else bank_loads())
    cycles = len(offsets)
    stop = FIRST_EDGE + cycles * reference + 0.3e-9
    per_reference = int(round(reference / period))

    lines = [f"Vref refsrc 0 pulse(0 {vdd} {FIRST_EDGE - SOURCE_EDGE / 2:.6e} {SOURCE_EDGE:.3e} "
             f"{SOURCE_EDGE:.3e} {reference / 2 - SOURCE_EDGE:.6e} {reference:.6e})"]
    lines += [f"Vb{bit} b{bit} 0 {vdd if band >> bit & 1 else 0}" for bit in range(7)]
    lines += [f"Vf{bit} f{bit} 0 {vdd if fine >> bit & 1 else 0}" for bit in range(6)]

    # drive p2: fb falls two stage delays after it, less the reference's own delay
    # to refs; the coarse sweep moves by what fb really did where this misses
    edges = []
    for k, offset in enumerate(offsets):
        fall = FIRST_EDGE + k * reference + centre + offset - DRIVE_LEAD * period
        for m in range(-per_reference + 1, 1):
            edges.append((fall + m * period - period / 2, 1))
            edges.append((fall + m * period, 0))
    points = [(0.0, vdd)]
    level = 1
    for when, new in sorted(edges):
        if new == level or when - SOURCE_EDGE / 2 <= points[-1][0]:
            continue
        points += [(when - SOURCE_EDGE / 2, vdd * level), (when + SOURCE_EDGE / 2, vdd * new)]
        level = new
    lines.append("Vdrive drivesrc 0 pwl(" + " ".join(f"{t:.7e} {v:.4g}" for t, v in points) + ")")

    # sel rises a quarter period before each reference edge and is released after the
    # injected edge, as the counter's release stack does once fb and refi are low
    sel = [(0.0, vdd)]
    for k in range(cycles):
        edge = FIRST_EDGE + k * reference
        rise, fall = edge - period / 4, edge + 0.35 * period + max(centre, 0.0) + RELEASE_AFTER
        sel += [(rise - 5e-12, vdd), (rise + 5e-12, 0.0), (fall - 5e-12, 0.0), (fall + 5e-12, vdd)]
    lines.append("Vsel selsrc 0 pwl(" + " ".join(f"{t:.7e} {v:.4g}" for t, v in sel) + ")")
    lines.append(f".tran 1p {stop:.7e} 0 {maxstep:.4g}")
    (folder / "stimulus.inc").write_text("\n".join(lines) + "\n")
    return stop


def cycles_of(t, refs, refi, fb, p0, bb, vdd, period, count):
    """Per driven reference edge: refs rise, refi fall, fb fall, injected p0 rise and decision."""
    half = vdd / 2
    refs_rise = measure.crossings(t, refs, half, "rise")
    if refs_rise.size < count:
        raise ValueError(f"{refs_rise.size} reference edges in the run, {count} expected")
    refi_fall = measure.crossings(t, refi, half, "fall")
    fb_fall = measure.crossings(t, fb, half, "fall")
    p0_rise = measure.crossings(t, p0, half, "rise")
    rows = []
    for number, edge in enumerate(refs_rise[:count]):
        following = refs_rise[number + 1] if number + 1 < refs_rise.size else t[-1]
        refi_edge = refi_fall[(refi_fall > edge - period / 2) & (refi_fall < edge + period / 2)]
        fb_edge = fb_fall[(fb_fall > edge - period / 2) & (fb_fall < edge + period / 2)]
        if refi_edge.size != 1 or fb_edge.size != 1:
            raise ValueError(f"reference edge {number + 1} has no single refi and fb fall near it")
        # with sel high the mux holds p0 low until refi falls, so the first p0 rise after it is injected
        injected = p0_rise[(p0_rise > refi_edge[0]) & (p0_rise < refi_edge[0] + period / 2)]
        if injected.size == 0:
            raise ValueError(f"reference edge {number + 1} has no injected p0 edge")
        # the decision is read just before the next reference edge
        decision = float(np.interp(following - 0.1e-9, t, bb)) > half
        rows.append({"refs": edge, "refi": refi_edge[0], "fb": fb_edge[0], "injected": injected[0],
                     "decision": int(decision)})
    return rows, fb_fall, p0_rise


def natural_delay(fb_fall, p0_rise, references, period):
    """Median delay from fb falling to p0 rising, outside sel's window at each reference edge."""
    delays = []
    for fall in fb_fall:
        if np.min(np.abs(references - fall)) < 0.4 * period:
            continue
        after = p0_rise[(p0_rise > fall) & (p0_rise < fall + period / 2)]
        if after.size == 1:
            delays.append(after[0] - fall)
    if len(delays) < 3:
        raise ValueError("too few natural p0 edges away from the injections")
    return float(np.median(delays))


def flip_offset(offsets, decisions):
    """Offset at which the decision turns from early (0) to late (1).

    A ring whose fb falls late reads slow (1). Where the decisions change more
    than once near the flip (the latch's own noise and hysteresis), the flip is
    the middle of the span from the earliest 1 to the latest 0. The sweep must
    start early and end late.
    """
    offsets = np.asarray(offsets, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    if offsets.size != decisions.size or offsets.size < 2:
        raise ValueError("one decision is needed for each of two offsets or more")
    if not set(np.unique(decisions)) <= {0, 1}:
        raise ValueError("decisions must be 0 or 1")
    order = np.argsort(offsets)
    offsets, decisions = offsets[order], decisions[order]
    if decisions[0] != 0 or decisions[-1] != 1:
        raise ValueError("the sweep does not run from an early decision to a late one")
    changes = np.flatnonzero(np.diff(decisions) != 0)
    if changes.size == 1:
        return 0.5 * (offsets[changes[0]] + offsets[changes[0] + 1])
    earliest_late = offsets[np.flatnonzero(decisions == 1)[0]]
    latest_early = offsets[np.flatnonzero(decisions == 0)[-1]]
    return 0.5 * (earliest_late + latest_early)


def sweep(folder, band, fine, period, offsets, centre, vdd, loads=None, extra="", reference=None):
    reference = reference or reference_for(period)
    offsets = [offsets[0]] * WARMUP + list(offsets)
    stop = None

    def make(step):
        nonlocal stop
        stop = write_inputs(folder, band, fine, period, offsets, centre, vdd, step, reference, loads)
        # extra control lines (alter, for instance) go ahead of the analysis
        return DECK.read_text().replace("\nrun\n", "\n" + extra + "run\n")

    # the deck is the same for every run; stimulus.inc carries the cap
    log, _ = spice.run_with_solvers(make, folder, stop_time(offsets, reference), STEPS)
    t, refs, refi, fb, p0, bb, sel = spice.read_vectors(folder / "skew.txt")
    rows, fb_fall, p0_rise = cycles_of(t, refs, refi, fb, p0, bb, vdd, period, len(offsets))
    references = np.array([row["refs"] for row in rows])
    delay = natural_delay(fb_fall, p0_rise, references, period)
    return rows[WARMUP:], delay, spice.cpu_seconds(log)[0]


def stop_time(offsets, reference):
    return FIRST_EDGE + len(offsets) * reference + 0.3e-9


def fine_flip(coarse, fine):
    """The flip from the fine sweep, or from both sweeps where the fine one does
    not run from early to late.

    Within a few tenths of a ps of the flip the decision is not the same each
    time (at ss the loop's band read early at 14.8, late at 15.2 and early again
    at 15.4 ps), so the fine sweep can end early. Its bracketing coarse decisions
    still hold the flip, and the middle of the span from the earliest late to the
    latest early decision of the two sweeps together is the flip.
    """
    seen = [row["fb"] - row["refs"] for row in fine]
    decisions = [row["decision"] for row in fine]
    try:
        return flip_offset(seen, decisions)
    except ValueError:
        seen += [row["fb"] - row["refs"] for row in coarse]
        decisions += [row["decision"] for row in coarse]
        return flip_offset(seen, decisions)


def next_centre(seen, decisions, offsets):
    """Centre, in fb's offset after refs, of the coarse sweep that follows one whose
    decisions were all early (0) or all late (1).

    The next sweep moves past the side this one saw, by what fb really did, and
    keeps a quarter of its width over this one: the decision at an offset depends
    a little on the one before, so a flip at the very end of a sweep can read
    early there and late at the start of a sweep that only abuts it (at ss the
    loop's band flipped at 15.2 ps, the end of one sweep and the start of the next).
    """
    if len(seen) != len(decisions) or len(seen) < 2:
        raise ValueError("one decision is needed for each of two offsets or more")
    width = float(offsets[-1] - offsets[0])
    if not any(decisions):
        return max(seen) + width / 4
    if all(decisions):
        return min(seen) - width / 4
    raise ValueError("the sweep already holds the flip")


def measure_skew(name, band, fine, period, vdd, centre=12e-12, loads=None, extra="", reference=None):
    """Static skew of the injected edge at one band, with its parts, in seconds.

    A coarse sweep brackets the detector's flip (moved by what fb really did when
    it misses), and a fine sweep around it resolves the flip to 0.3 ps.
    """
    base = spice.work_folder(name)
    cpu = 0.0
    for attempt in range(TRIES):
        coarse, delay, seconds = sweep(base / f"coarse{attempt}", band, fine, period, COARSE, centre, vdd,
                                       loads, extra, reference)
        cpu += seconds
        decisions = [row["decision"] for row in coarse]
        seen = [row["fb"] - row["refs"] for row in coarse]
        # the drive's own delay to fb, as seen in this run
        shift = float(np.mean([when - offset - centre for when, offset in zip(seen, COARSE)]))
        if all(decisions) or not any(decisions):
            centre = next_centre(seen, decisions, COARSE) - shift
            continue
        break
    else:
        raise ValueError(f"the detector's flip lies outside {TRIES} coarse sweeps")
    seen = [row["fb"] - row["refs"] for row in coarse]
    flip = flip_offset(seen, [row["decision"] for row in coarse])
    fine_rows, delay, cpu_fine = sweep(base / "fine", band, fine, period, FINE, flip - shift, vdd, loads, extra,
                                       reference)
    cpu_coarse = cpu
    flip = fine_flip(coarse, fine_rows)
    injected = float(np.median([row["injected"] - row["refs"] for row in fine_rows]))
    refi = float(np.median([row["refi"] - row["refs"] for row in fine_rows]))
    return {"skew": injected - (flip + delay), "flip": flip, "natural_delay": delay,
            "injected_after_refs": injected, "refi_after_refs": refi,
            "cpu": cpu_coarse + cpu_fine, "shift": shift}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args()
    started = time.time()
    corner = spice.corner_name()
    vdd = spice.vdd()
    jobs = []
    for target in TARGETS_GHZ:
        period = 1e-9 / target
        jobs.append((target, band_for(period, corner), period))

    # the carry bands wait for their periods from the ring; the target bands run meanwhile
    pool = ThreadPoolExecutor(args.workers)
    try:
        ring = pool.submit(line.sweep, [(band, CARRY_FINE) for band in CARRY_BANDS], 1, "skew/carry_periods")
        pending = [pool.submit(measure_skew, f"skew/{target:.0f}ghz", band, 32, period, vdd)
                   for target, band, period in jobs]
        table, ring_cpu, _, _ = ring.result()
        carries = carry_runs(table)
        pending += [pool.submit(measure_skew, f"skew/band{band}", band, CARRY_FINE, period, vdd,
                                reference=reference) for band, period, reference in carries]
        results = [future.result() for future in pending]
        carry = carry_figures({band: result for (band, _, _), result in zip(carries, results[len(jobs):])})
    except (spice.SimulationError, ValueError) as error:
        pool.shutdown(cancel_futures=True)
        print(f"skew bench failed: {error}", file=sys.stderr)
        return 1
    pool.shutdown()

    print(f"# corner {corner}: reference buffer, mux and detector on transistors, fb from ring stages "
          "at the band")
    for (target, band, period), result in zip(jobs, results):
        tag = f"{target:.0f}ghz"
        print(f"# {target:.1f} GHz at band {band}, fine 32, {reference_for(period) / period:.0f} ring cycles "
              "a reference period")
        print(f"skew_{tag}_ps = {result['skew'] * 1e12:.3f}")
        for key in ("flip", "natural_delay", "injected_after_refs", "refi_after_refs"):
            print(f"{key}_{tag}_ps = {result[key] * 1e12:.3f}")
    for (band, period, reference), result in zip(carries, results[len(jobs):]):
        tag = f"band{band}"
        print(f"# band {band}, fine {CARRY_FINE}, at its ring period from the line deck, "
              f"{reference / period:.0f} ring cycles a reference period")
        print(f"period_{tag}_ps = {period * 1e12:.3f}")
        print(f"skew_{tag}_ps = {result['skew'] * 1e12:.3f}")
        for key in ("flip", "natural_delay", "injected_after_refs", "refi_after_refs"):
            print(f"{key}_{tag}_ps = {result[key] * 1e12:.3f}")
    print(f"skew_band_carry_ps = {carry['skew_band_carry_ps']:.3f}")
    print(f"worst_skew_ps = {max(abs(result['skew']) for result in results) * 1e12:.3f}")
    for (target, _, _), result in zip(jobs, results):
        print(f"cpu_{target:.0f}ghz_s = {result['cpu']:.1f}")
    for (band, _, _), result in zip(carries, results[len(jobs):]):
        print(f"cpu_band{band}_s = {result['cpu']:.1f}")
    print(f"cpu_carry_periods_s = {ring_cpu:.1f}")
    print(f"cpu_s = {sum(result['cpu'] for result in results) + ring_cpu:.1f}")
    print(f"wall_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
