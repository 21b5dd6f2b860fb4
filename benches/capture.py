#!/usr/bin/env python3
"""Capture bench: injection enabled at eight ring phases, ring preset fast and slow, the capture sweep and the early capture limit."""
import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import line  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

REFERENCE = loop.REFERENCE
FIRST_EDGE = loop.FIRST_EDGE
PHASES = 8
EDGES = 6
EARLY = (40e-12, 60e-12, 80e-12, 100e-12, 120e-12)
# inj_en from the logic: a refc flop and the bridge, about 20 ps after the reference edge
INJ_DELAY = 45e-12


def codes_for(errors, ratio, workers):
    """Fine codes at the band of the 4 GHz code whose free ring runs each error per reference cycle."""
    band, _, _, _, _ = loop.preset(ratio, 1)
    table, _, _, _ = line.sweep([(band, fine) for fine in range(0, 64, 3)] + [(band, 63)], workers,
                                "capture_table", )
    fines = np.array(sorted(fine for _, fine in table))
    periods = np.array([table[band, fine] for fine in fines])
    chosen = {}
    for error in errors:
        wanted = (REFERENCE - error) / ratio
        index = int(np.argmin(np.abs(periods - wanted)))
        chosen[error] = (band, int(fines[index]), float(periods[index]))
    return chosen


def deck(band, fine, ratio, vdd, shift, tstop, maxstep, enable=None):
    points = [(0, 0)]
    edge = FIRST_EDGE + shift - 10e-12
    while edge < tstop:
        points += [(edge, 0), (edge + 20e-12, vdd), (edge + REFERENCE / 2, vdd),
                   (edge + REFERENCE / 2 + 20e-12, 0)]
        edge += REFERENCE
    source = " ".join(f"{t:.6g} {v:.4g}" for t, v in points)
    codes = "".join(f"V{name} {name} 0 {vdd if band >> bit & 1 else 0}\n" for bit, name in enumerate(loop.BANDS))
    codes += "".join(f"V{name} {name} 0 {vdd if fine >> bit & 1 else 0}\n" for bit, name in enumerate(loop.FINES))
    codes += "".join(f"V{name} {name} 0 {vdd if ratio >> bit & 1 else 0}\n" for bit, name in enumerate(loop.RATIOS))
    if enable is None:
        enable = FIRST_EDGE + shift + INJ_DELAY
    return f"""kolmad capture bench
{spice.header()}{spice.cells(line.CELLS)}{spice.include("line", "kolmad")}
Vdd vdd 0 {vdd}
Vref refsrc 0 pwl({source})
Rref refsrc ref_in 500
{codes}Vinj injsrc 0 pwl(0 0 {enable:.6g} 0 {enable + 10e-12:.6g} {vdd})
Rinj injsrc inj_en 500

{line.top(vdd)}.control
tran 1p {tstop:.9g} 0 {maxstep:.4g}
wrdata edges.txt v(xtop.p0) v(ref_in) v(clk_out) v(capt) v(div)
wrdata end.txt v(xtop.p0)
.endc
.end
"""


# Capture sweep and the early capture limit
#
# Both runs start with the ring free, so that its own period is measured, and
# then place each reference edge against the ring's natural edge. A held edge
# comes late, so the ring waits for it and restarts from the reference; the
# edge after it is one case, early or late by a chosen amount. Errors are
# positive where the reference is early.

FOLLOW_TOLERANCE = 1e-12
SWEEP_ERRORS = (-2e-12, -1e-12, 0.0, 1e-12, 2e-12, 4e-12, 7e-12, 10e-12)
# A held edge must land after the mux's select has switched even when the case
# before it followed the ring (up to 4 ps after the natural edge at ss), so it
# comes this much late, plus the case's own early amount.
HOLD_LATE = 25e-12
# The floating bottom plates of the band bank drift after the start from rails
# (benches/line.py), so the free window skips its first cycles.
FREE_CYCLES = 20
FREE_SETTLE = 8
AFTER_CYCLES = 10
# capt holds its state from its own sample until the next reference edge
FLAG_DELAY = REFERENCE / 4
TRIALS = 3


def reference_pwl(edges, vdd):
    """A reference source whose rising edges cross half the supply at the given times."""
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge - 10e-12, 0.0), (edge + 10e-12, vdd), (edge + REFERENCE / 2 - 10e-12, vdd),
                   (edge + REFERENCE / 2 + 10e-12, 0.0)]
    return " ".join(f"{time:.9g} {value:.4g}" for time, value in points)


def schedule_deck(band, fine, ratio, vdd, edges, enable, disable, tstop, maxstep):
    """The top at one code with reference edges and inj_en placed by the caller."""
    codes = "".join(f"V{name} {name} 0 {vdd if band >> bit & 1 else 0}\n" for bit, name in enumerate(loop.BANDS))
    codes += "".join(f"V{name} {name} 0 {vdd if fine >> bit & 1 else 0}\n" for bit, name in enumerate(loop.FINES))
    codes += "".join(f"V{name} {name} 0 {vdd if ratio >> bit & 1 else 0}\n" for bit, name in enumerate(loop.RATIOS))
    points = [(0.0, 0.0)]
    if enable is not None and enable < tstop:
        points += [(enable, 0.0), (enable + 10e-12, vdd)]
        if disable is not None and disable < tstop:
            points += [(disable, vdd), (disable + 10e-12, 0.0)]
    enabling = " ".join(f"{time:.9g} {value:.4g}" for time, value in points)
    source = f"pwl({reference_pwl(edges, vdd)})" if len(edges) else "0"
    return f"""kolmad capture sweep
{spice.header()}{spice.cells(line.CELLS)}{spice.include("line", "kolmad")}
Vdd vdd 0 {vdd}
Vref refsrc 0 {source}
Rref refsrc ref_in 500
{codes}Vinj injsrc 0 pwl({enabling})
Rinj injsrc inj_en 500

{line.top(vdd)}.control
tran 1p {tstop:.9g} 0 {maxstep:.4g}
wrdata edges.txt v(xtop.p0) v(ref_in) v(capt)
wrdata end.txt v(xtop.p0)
.endc
.end
"""


def free_period(t, p0, level, start, stop):
    """Mean period of the p0 rises between start and stop."""
    rises = measure.crossings(t, p0, level, "rise", cubic=True)
    inside = rises[(rises >= start) & (rises <= stop)]
    if inside.size < 4:
        raise ValueError(f"{inside.size} free p0 rises between {start * 1e9:.3f} and {stop * 1e9:.3f} ns, 4 needed")
    return float((inside[-1] - inside[0]) / (inside.size - 1))


def follow_cases(p0_rises, held, cases, ratio, periods, tolerance=FOLLOW_TOLERANCE):
    """Delay and error of each case edge, judged against the held edge before it.

    held[k] is the late reference edge before cases[k], and periods[k] the
    ring's free period there. The injected edge of a held reference is the first
    p0 rise after it; that of a case is the p0 rise nearest the case plus the
    held delay (the median over the held edges). A case follows its reference
    when its delay lies within tolerance of the held delay and the ring gives
    exactly ratio p0 rises from the held edge's injected edge to its own.
    """
    p0_rises = measure._times("p0 rises", p0_rises, minimum=2)
    held = measure._times("held reference edges", held, minimum=1)
    cases = measure._vector("case reference edges", cases)
    periods = measure._vector("free periods", periods)
    ratio = measure._integer("ratio", ratio, 1)
    if not held.size == cases.size == periods.size:
        raise ValueError(f"{held.size} held edges, {cases.size} cases and {periods.size} periods")
    if np.any(periods <= 0):
        raise ValueError("a free period is not positive")
    if np.any(cases <= held):
        raise ValueError("a case does not follow its held edge")

    index = np.searchsorted(p0_rises, held, side="right")
    if index.max() >= p0_rises.size:
        raise ValueError("no p0 rise follows the last held edge")
    held_edges = p0_rises[index]
    held_delays = held_edges - held
    late = np.flatnonzero(held_delays > periods)
    if late.size:
        raise ValueError(f"held edge {late[0] + 1} has no p0 rise within a period")
    held_delay = float(np.median(held_delays))

    results = []
    for number, (start, case, period) in enumerate(zip(held_edges, cases, periods), 1):
        expected = case + held_delay
        nearest = int(np.argmin(np.abs(p0_rises - expected)))
        if abs(p0_rises[nearest] - expected) > period / 2:
            raise ValueError(f"case {number} has no p0 rise within half a period of {expected * 1e9:.4f} ns")
        edge = p0_rises[nearest]
        count = int(np.count_nonzero((p0_rises > start) & (p0_rises <= edge)))
        delay = float(edge - case)
        follows = abs(delay - held_delay) <= tolerance and count == ratio
        results.append(dict(error=float(start + ratio * period - expected), delay=delay, count=count,
                            follows=bool(follows)))
    return results, held_delay, held_delays


def flag_errors(cases, flags):
    """Cases where the capture flag disagrees with the edge test."""
    return sum(1 for case, flag in zip(cases, flags) if bool(flag) != case["follows"])


def sweep_schedule(period, ratio, start, errors=SWEEP_ERRORS):
    """Reference edges of the sweep: a restart, then a held edge and a case for each error."""
    restart = start + REFERENCE / 8
    edges = [restart]
    held = restart + ratio * period + HOLD_LATE
    for error in errors:
        case = held + ratio * period - error
        edges += [held, case]
        held = case + ratio * period + HOLD_LATE + max(error, 0.0)
    return edges


def free_run(name, band, fine, ratio, vdd, cycles, period_guess):
    """Free period of the top at one code, from the same deck with no reference."""
    folder = spice.work_folder(name)
    tstop = cycles * period_guess
    log, _ = spice.run_with_retries(
        lambda step: schedule_deck(band, fine, ratio, vdd, [], None, None, tstop, step), folder, tstop, line.STEPS)
    t, p0, _, _ = spice.read_vectors(folder / "edges.txt")
    period = free_period(t, p0, vdd / 2, FREE_SETTLE * period_guess, tstop)
    return period, spice.cpu_seconds(log)[0]


def run_schedule(folder, band, fine, ratio, vdd, edges, enable, disable, tstop):
    log, _ = spice.run_with_retries(
        lambda step: schedule_deck(band, fine, ratio, vdd, edges, enable, disable, tstop, step),
        folder, tstop, line.STEPS)
    t, p0, ref, capt = spice.read_vectors(folder / "edges.txt")
    level = vdd / 2
    references = measure.crossings(t, ref, level, "rise")
    if references.size != len(edges):
        raise ValueError(f"{references.size} reference edges in {folder}, {len(edges)} placed")
    return t, p0, capt, references, spice.cpu_seconds(log)[0]


def capture_sweep(name, dco, band, ratio, vdd):
    """References from 2 ps late to 10 ps early against the top's own free ring at
    the band's 4 GHz code, each after a held edge."""
    fine = min(range(64), key=lambda code: abs(dco.period(band, code) - REFERENCE / ratio))
    guess = dco.period(band, fine)
    start = FREE_CYCLES * guess
    period, free_cpu = free_run(f"{name}/free", band, fine, ratio, vdd, FREE_CYCLES, guess)

    edges = sweep_schedule(period, ratio, start)
    disable = edges[-1] + REFERENCE / 2
    tstop = disable + (AFTER_CYCLES + 2) * period
    folder = spice.work_folder(f"{name}/sweep")
    t, p0, capt, references, cpu = run_schedule(folder, band, fine, ratio, vdd, edges, start, disable, tstop)
    level = vdd / 2
    before = free_period(t, p0, level, FREE_SETTLE * guess, start)
    after = free_period(t, p0, level, disable + 2 * period, tstop)
    held, cases = references[1::2], references[2::2]
    # the plates still drift, so each case takes the free period interpolated
    # between the windows before and after the injection
    centres = [(FREE_SETTLE * guess + start) / 2, (disable + 2 * period + tstop) / 2]
    periods = np.interp(cases, centres, [before, after])
    p0_rises = measure.crossings(t, p0, level, "rise")
    results, held_delay, held_delays = follow_cases(p0_rises, held, cases, ratio, periods)
    flags = measure.levels_at(t, capt, cases + FLAG_DELAY, level)
    for result, flag in zip(results, flags):
        result["capt"] = bool(flag)
    return dict(band=band, fine=fine, model_period=guess, free_period=after, free_before=before,
                cases=results, held_delay=held_delay, held_delays=held_delays,
                spread=max(abs(result["delay"] - held_delay) for result in results),
                flag_errors=flag_errors(results, flags), cpu=free_cpu + cpu)


def early_trial(name, band, fine, ratio, vdd, period_guess):
    """One trial of the early capture limit: the ring free, a restart, a held edge,
    then a reference a reference period later, early by the ring's own slowness."""
    folder = spice.work_folder(name)
    start = FREE_CYCLES * period_guess
    restart = start + REFERENCE / 8
    # the held edge must come late even where the guess is a few codes off
    held = restart + ratio * period_guess + 2 * HOLD_LATE
    edges = [restart, held, held + REFERENCE]
    tstop = edges[-1] + FLAG_DELAY + 0.1e-9
    t, p0, capt, references, cpu = run_schedule(folder, band, fine, ratio, vdd, edges, start, None, tstop)
    level = vdd / 2
    period = free_period(t, p0, level, FREE_SETTLE * period_guess, start)
    p0_rises = measure.crossings(t, p0, level, "rise")
    results, held_delay, _ = follow_cases(p0_rises, references[1:2], references[2:3], ratio, [period])
    result = results[0]
    result["capt"] = bool(measure.levels_at(t, capt, references[2:3] + FLAG_DELAY, level)[0])
    result.update(fine=fine, period=period, held_delay=held_delay, cpu=cpu)
    return result


def early_limit(name, dco, band, ratio, vdd, offset=0.0, low=20e-12, high=80e-12, trials=TRIALS, on_trial=None):
    """Bisection of the early capture limit in trials of the top.

    Each trial presets the ring slow at the fine code whose period, from dco
    plus offset (the top's free period less the table's, measured at this
    band), puts the reference early by the wanted amount; the amount itself is
    taken from the trial's own free period. The first trial is at the lower
    bound. Returns the largest clean amount, the smallest lost one (nan when no
    trial was lost), the trials and the CPU, and raises when no trial is clean.
    """
    results, cpu = [], 0.0
    clean, lost = [], []
    wanted = low
    for number in range(trials):
        fine = min(range(64), key=lambda code: abs(ratio * (dco.period(band, code) + offset) - REFERENCE - wanted))
        if any(result["fine"] == fine for result in results):
            # past the band's slowest code, or a bracket narrower than a code
            break
        result = early_trial(f"{name}/trial{number}", band, fine, ratio, vdd, dco.period(band, fine) + offset)
        results.append(result)
        cpu += result["cpu"]
        if on_trial:
            on_trial(result)
        if result["follows"]:
            clean.append(result["error"])
        else:
            lost.append(result["error"])
        if not clean:
            break
        upper = min(lost) if lost else high
        wanted = 0.5 * (max(clean) + upper)
    if not clean:
        amounts = ", ".join(f"{result['error'] * 1e12:.1f}" for result in results)
        raise ValueError(f"no trial of the early capture limit at corner {spice.corner_name()} was clean "
                         f"(early by {amounts} ps)")
    return max(clean), min(lost) if lost else float("nan"), results, cpu


def one(name, band, fine, ratio, vdd, shift):
    folder = spice.work_folder("capture") / name
    tstop = FIRST_EDGE + shift + EDGES * REFERENCE + 0.3e-9
    spice.run_with_retries(lambda step: deck(band, fine, ratio, vdd, shift, tstop, step), folder, tstop,
                           line.STEPS)
    t, p0, ref, clk, capt, div = spice.read_vectors(folder / "edges.txt")
    level = vdd / 2
    references = measure.crossings(t, ref, level, "rise")
    flags = measure.levels_at(t, capt, references[1:] - 50e-12, level)
    if not flags.any():
        return dict(name=name, captured=0)
    start = int(np.argmax(flags))
    edges = references[start:]
    rises = measure.crossings(t, clk, level, "rise")
    period = REFERENCE / ratio
    after = t > edges[0] - period
    widths = measure.pulse_widths(t[after], p0[after], level)
    p0_rises = measure.crossings(t, p0, level, "rise")
    # the injected edge follows its path, reference to p0 and then p0 to clk_out,
    # which is longer than 0.75 of a ring period on the whole top
    injected = measure.injected_p0_edges(p0_rises, edges, period)
    deviation = measure.deviations(rises, injected, period) * 1e12
    divided = measure.crossings(t, div, level, "rise")
    divided = divided[(divided > edges[0]) & (divided < p0_rises[-1])]
    return dict(name=name, captured=1, first_capture_edge=start + 1,
                count_errors=measure.count_errors(rises, injected, ratio, period),
                missed=int(np.count_nonzero(~flags[start:])),
                narrowest_p0_ps=float(widths.min() * 1e12),
                deviation_ps=[float(x) for x in deviation],
                div_errors=measure.divider_errors(p0_rises, divided, ratio) if divided.size > 1 else 0)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ratio", type=int, default=int(os.environ.get("N", "16")))
    parser.add_argument("--workers", type=int, default=int(os.environ.get("LINE_WORKERS", "4")))
    args = parser.parse_args()
    started = time.time()
    vdd = spice.vdd()
    ring = REFERENCE / args.ratio
    try:
        errors = [20e-12, -20e-12] + [-early for early in EARLY]
        chosen = codes_for(errors, args.ratio, args.workers)
        runs = []
        for phase in range(PHASES):
            # the ring starts from the same rails each time, so moving the
            # reference moves the phase at which injection is enabled
            shift = phase * ring / PHASES
            runs.append((f"fast_phase{phase}", *chosen[20e-12][:2], shift))
            runs.append((f"slow_phase{phase}", *chosen[-20e-12][:2], shift))
        # the slow presets stay in the 4 GHz band, so steps past its slowest
        # code would repeat that code's run and are left out
        for early in EARLY:
            band, fine, period = chosen[-early]
            if abs(REFERENCE - args.ratio * period + early) > 5e-12:
                print(f"# early {early * 1e12:.0f} ps: not reachable in band {band}, not run")
                continue
            runs.append((f"early{early * 1e12:.0f}", band, fine, 0.0))
        with ThreadPoolExecutor(args.workers) as pool:
            results = list(pool.map(lambda run: one(run[0], run[1], run[2], args.ratio, vdd, run[3]), runs))
    except (spice.SimulationError, ValueError) as error:
        print(f"capture bench failed: {error}", file=sys.stderr)
        return 1

    print(f"# corner {spice.corner_name()}, top on transistors with inj_en from a source "
          f"{INJ_DELAY * 1e12:.0f} ps after the reference, N = {args.ratio}")
    for error, (band, fine, period) in chosen.items():
        print(f"# preset {error * 1e12:+.0f} ps a cycle: band {band} fine {fine}, "
              f"free period {period * 1e12:.3f} ps ({(REFERENCE - args.ratio * period) * 1e12:+.1f} ps)")
    clean = []
    for result in results:
        if not result["captured"]:
            print(f"# {result['name']}: never captured")
            continue
        ok = result["count_errors"] == 0 and result["missed"] == 0 and result["div_errors"] == 0
        print(f"# {result['name']}: first capture at edge {result['first_capture_edge']}, "
              f"count errors {result['count_errors']}, missed {result['missed']}, div errors {result['div_errors']}, "
              f"narrowest p0 {result['narrowest_p0_ps']:.1f} ps, deviations "
              + " ".join(f"{x:.1f}" for x in result["deviation_ps"]))
        clean.append((result, ok))
    phased = [result for result, _ in clean if "phase" in result["name"]]
    phases_ok = sum(1 for result, ok in clean if ok and "phase" in result["name"])
    limit = 0.0
    for early in EARLY:
        match = [ok for result, ok in clean if result["name"] == f"early{early * 1e12:.0f}"]
        if match and match[0]:
            limit = early
        else:
            break
    print(f"phases_captured = {phases_ok}")
    print(f"phase_runs = {2 * PHASES}")
    print(f"narrowest_p0_ps = {min(result['narrowest_p0_ps'] for result in phased):.2f}" if phased else "narrowest_p0_ps = nan")
    print(f"early_capture_limit_ps = {limit * 1e12:.0f}")
    print(f"div_errors = {sum(result['div_errors'] for result, _ in clean)}")
    print(f"count_errors = {sum(result['count_errors'] for result, _ in clean)}")
    print(f"wall_s = {time.time() - started:.1f}")
    return 0 if phases_ok == 2 * PHASES else 1


if __name__ == "__main__":
    sys.exit(main())
