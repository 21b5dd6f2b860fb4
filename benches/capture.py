#!/usr/bin/env python3
"""Capture bench: injection enabled at eight ring phases, ring preset fast and slow, the capture sweep and the early capture limit, and references beyond that limit."""
import argparse
import math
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
                                "capture_table", cap_limit=line.MAXSTEP)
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
# then place each reference edge against the ring's natural edge. A restart
# edge comes well late, so the ring waits for it and takes its phase from the
# reference; the edge after it is one case, late or early by a chosen amount.
# Errors are positive where the reference is early. The held delay is that of
# the latest case, a reference a few ps late that the ring waits for. The
# restart edges are not used for it, because after a long wait p0 comes later
# (about 1 ps after 25 ps at tt).

FOLLOW_TOLERANCE = 1e-12
# A captured edge still moves a little with the ring's phase (0.04 ps a ps at
# tt), and one that follows the ring by 0.8 to 1 ps a ps, so the test widens
# by a tenth of the case's early amount over the held case.
FOLLOW_SLOPE = 0.1
SWEEP_ERRORS = (-2e-12, 0.0, 2e-12, 4e-12, 7e-12, 10e-12)
# A restart edge must land after the mux's select has switched even when the
# case before it followed the ring (up to 4 ps after its natural edge at ss),
# so it comes this much late, plus the case's own early amount.
HOLD_LATE = 25e-12
# the late reference of an early capture trial, which gives its held delay
TRIAL_LATE = 3e-12
# The floating bottom plates of the band bank drift after the start from rails:
# at ss band 1 the period over cycles 8 to 20 is 0.24 ps short of the settled
# ring, which moves a case by 3.8 ps. Each case therefore takes the free period
# measured after the injection, when the ring has run over 50 cycles. The sweep
# is placed at the table's period of its code, which comes from the whole top.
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


SWEEP_PROBES = "v(xtop.p0) v(ref_in) v(capt) v(xtop.selb) v(xtop.refi)"


def schedule_deck(band, fine, ratio, vdd, edges, enable, disable, tstop, maxstep, probes=SWEEP_PROBES):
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
wrdata edges.txt {probes}
wrdata end.txt v(xtop.p0)
rusage all
.endc
.end
"""


def select_ahead(t, selb, refi, cases, level):
    """Whether selb was already low at the mux when refi fell after each case's reference edge.

    The reference branch pulls p0 up only with refi and selb both low, so where selb
    falls after refi the injected edge is the select's, a few ps late of the held
    one, and not the reference's, whatever its delay.
    """
    t = measure._times("time", t, minimum=2)
    selb = measure._vector("selb", selb, t.size)
    refi = measure._vector("refi", refi, t.size)
    cases = measure._vector("case edges", cases)
    if not (selb.size == refi.size == t.size):
        raise ValueError(f"{t.size} time points against {selb.size} of selb and {refi.size} of refi")
    falls = measure.crossings(t, refi, level, "fall")
    ahead = []
    for case in cases:
        fall = falls[(falls > case) & (falls < case + REFERENCE / 2)]
        if fall.size == 0:
            raise ValueError(f"no refi fall within half a reference period of the edge at {case * 1e9:.4f} ns")
        ahead.append(bool(np.interp(fall[0], t, selb) < level))
    return ahead


def free_period(t, p0, level, start, stop):
    """Mean period of the p0 rises between start and stop."""
    rises = measure.crossings(t, p0, level, "rise", cubic=True)
    inside = rises[(rises >= start) & (rises <= stop)]
    if inside.size < 4:
        raise ValueError(f"{inside.size} free p0 rises between {start * 1e9:.3f} and {stop * 1e9:.3f} ns, 4 needed")
    return float((inside[-1] - inside[0]) / (inside.size - 1))


def follow_cases(p0_rises, restarts, cases, ratio, periods, tolerance=FOLLOW_TOLERANCE, slope=FOLLOW_SLOPE):
    """Error, delay and edge test of each case against the held delay.

    restarts[k] is the reference edge before cases[k], whose injected edge the
    ring counts from, and periods[k] the ring's free period there. The injected
    edge of an edge is the first p0 rise after it, within a period. A case's
    error is how much earlier than the ring's natural edge the reference comes,
    ratio * period less the reference interval. The held delay is the delay of
    the latest case, which must be late. A case follows its reference when its
    delay lies within tolerance, widened by slope times its error over the
    held case's, of the held delay, and the ring gives exactly ratio p0 rises
    from the restart's injected edge to its own.
    """
    p0_rises = measure._times("p0 rises", p0_rises, minimum=2)
    restarts = measure._vector("restart edges", restarts)
    cases = measure._vector("case edges", cases)
    periods = measure._vector("free periods", periods)
    ratio = measure._integer("ratio", ratio, 1)
    if not restarts.size == cases.size == periods.size:
        raise ValueError(f"{restarts.size} restart edges, {cases.size} cases and {periods.size} periods")
    if np.any(periods <= 0):
        raise ValueError("a free period is not positive")
    if np.any(cases <= restarts):
        raise ValueError("a case does not follow its restart edge")

    def injected(edges, what):
        index = np.searchsorted(p0_rises, edges, side="right")
        if index.max() >= p0_rises.size:
            raise ValueError(f"no p0 rise follows the last {what}")
        late = np.flatnonzero(p0_rises[index] - edges > periods)
        if late.size:
            raise ValueError(f"{what} {late[0] + 1} has no p0 rise within a period")
        return p0_rises[index]

    starts = injected(restarts, "restart edge")
    edges = injected(cases, "case")
    delays = edges - cases
    errors = ratio * periods - (cases - restarts)
    held = int(np.argmin(errors))
    if errors[held] >= 0:
        raise ValueError(f"no case came late (the latest was {errors[held] * 1e12:.2f} ps early), "
                         "so the held delay is not measured")
    held_delay = float(delays[held])
    results = []
    for start, edge, delay, error in zip(starts, edges, delays, errors):
        count = int(np.count_nonzero((p0_rises > start) & (p0_rises <= edge)))
        allowed = tolerance + slope * (error - errors[held])
        results.append(dict(error=float(error), delay=float(delay), count=count,
                            follows=bool(abs(delay - held_delay) <= allowed and count == ratio)))
    return results, held_delay, starts - restarts


def flag_errors(cases, flags):
    """Cases where the capture flag disagrees with the edge test."""
    return sum(1 for case, flag in zip(cases, flags) if bool(flag) != case["follows"])


def sweep_schedule(period, ratio, start, errors=SWEEP_ERRORS):
    """Reference edges of the sweep: a first edge, then a restart and a case for each error."""
    first = start + REFERENCE / 8
    edges = [first]
    restart = first + ratio * period + HOLD_LATE
    for error in errors:
        case = restart + ratio * period - error
        edges += [restart, case]
        restart = case + ratio * period + HOLD_LATE + max(error, 0.0)
    return edges


def trial_schedule(period, ratio, start):
    """Reference edges of an early capture trial: a first edge, a restart, a late
    case and a reference period later the early one."""
    first = start + REFERENCE / 8
    restart = first + ratio * period + HOLD_LATE
    late = restart + ratio * period + TRIAL_LATE
    return [first, restart, late, late + REFERENCE]


def run_schedule(folder, band, fine, ratio, vdd, edges, guess):
    """One run of the top: free for FREE_CYCLES, inj_en on for the given reference
    edges, then free again. Returns the vectors, the reference edges, the free
    periods before and after the injection, and the CPU."""
    start = FREE_CYCLES * guess
    disable = edges[-1] + REFERENCE / 2
    tstop = disable + (AFTER_CYCLES + 2) * guess
    log, _ = spice.run_with_solvers(
        lambda step: schedule_deck(band, fine, ratio, vdd, edges, start, disable, tstop, step),
        folder, tstop, line.STEPS)
    t, p0, ref, capt, selb, refi = spice.read_vectors(folder / "edges.txt")
    level = vdd / 2
    references = measure.crossings(t, ref, level, "rise")
    if references.size != len(edges):
        raise ValueError(f"{references.size} reference edges in {folder}, {len(edges)} placed")
    windows = [(FREE_SETTLE * guess, start), (disable + 2 * guess, tstop)]
    free = [free_period(t, p0, level, *window) for window in windows]
    return dict(t=t, p0=p0, capt=capt, selb=selb, refi=refi, references=references, free=free,
                cpu=spice.cpu_seconds(log)[0])


def judge(run, ratio, vdd, restarts, cases):
    """Cases of one run with their capture flags, the held delay and the restarts' delays."""
    level = vdd / 2
    periods = np.full(len(cases), run["free"][1])
    p0_rises = measure.crossings(run["t"], run["p0"], level, "rise")
    results, held_delay, restart_delays = follow_cases(p0_rises, restarts, cases, ratio, periods)
    flags = measure.levels_at(run["t"], run["capt"], cases + FLAG_DELAY, level)
    ahead = select_ahead(run["t"], run["selb"], run["refi"], cases, level)
    for result, flag, early in zip(results, flags, ahead):
        result["capt"] = bool(flag)
        result["select_ahead"] = early
        result["follows"] = result["follows"] and early
    return results, held_delay, restart_delays


def capture_sweep(name, dco, band, ratio, vdd):
    """References from 2 ps late to 10 ps early against the top's own free ring at
    the band's 4 GHz code, each after a restart edge."""
    fine = min(range(64), key=lambda code: abs(dco.period(band, code) - REFERENCE / ratio))
    guess = dco.period(band, fine)
    edges = sweep_schedule(guess, ratio, FREE_CYCLES * guess)
    run = run_schedule(spice.work_folder(f"{name}/sweep"), band, fine, ratio, vdd, edges, guess)
    references = run["references"]
    results, held_delay, restart_delays = judge(run, ratio, vdd, references[1::2], references[2::2])
    return dict(band=band, fine=fine, model_period=guess, free_before=run["free"][0],
                free_period=run["free"][1],
                cases=results, held_delay=held_delay, restart_delays=restart_delays,
                spread=max(abs(result["delay"] - held_delay) for result in results),
                flag_errors=flag_errors(results, [result["capt"] for result in results]),
                cpu=run["cpu"])


def early_trial(name, band, fine, ratio, vdd, period_guess):
    """One trial of the early capture limit: after a restart, a late reference
    gives the held delay, and a reference period later the next comes early by
    the ring's own slowness."""
    edges = trial_schedule(period_guess, ratio, FREE_CYCLES * period_guess)
    run = run_schedule(spice.work_folder(name), band, fine, ratio, vdd, edges, period_guess)
    references = run["references"]
    results, held_delay, _ = judge(run, ratio, vdd, references[1:3], references[2:4])
    result = results[1]
    result.update(fine=fine, period=run["free"][1], late=results[0]["error"], held_delay=held_delay, cpu=run["cpu"])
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


# Reference beyond the early capture limit
#
# Each run holds the ring at one code whose free period puts every reference
# edge early of the ring's natural edge by the limit plus a share of a ring
# period. The ring runs free long enough to measure that period, then inj_en
# rises from a source and the run follows the reference edges from the first
# one that samples it.

BEYOND_SHARES = (0.1, 0.5, 1.0)
# The floating bottom plates of the band bank drift for tens of cycles after the
# start from rails, so the free period is taken over cycles 16 to 40.
BEYOND_FREE_CYCLES = 40
BEYOND_SETTLE = 16
# reference edges from the one that samples inj_en, enough for eight cycles
# after a first capture as late as the third
BEYOND_EDGES = 11
AFTER_CAPTURE = 8
POINTS_PER_CYCLE = 50
RETRY_FACTORS = (1.0, 0.64, 0.4)
# capt and bb are read this long before the next reference edge, as in the loop bench
READ_AHEAD = 50e-12
BEYOND_PROBES = ("v(xtop.p0) v(ref_in) v(xtop.refi) v(xtop.sel) v(xtop.selb) v(xtop.p4) v(clk_out) v(div) "
                 "v(capt) v(bb) i(vdd)")
BEYOND_VECTORS = 11


def band_holding(table, wanted):
    """Band of the table whose fine span holds the wanted period nearest its middle code, or None."""
    table = measure._table(table)
    wanted = measure._number("wanted period", wanted, positive=True)
    holding = []
    for band in sorted({band for band, _ in table}):
        if (band, 0) not in table or (band, measure.FINE_MAX) not in table:
            continue
        low, high = table[band, 0], table[band, measure.FINE_MAX]
        if low < wanted < high:
            holding.append((abs((wanted - low) / (high - low) - 0.5), band))
    return min(holding)[1] if holding else None


def ring_code(name, wanted):
    """Band and fine code whose free ring on the whole top runs nearest the wanted period.

    The band comes from the line deck's band ends, three bands around the guess
    and again around a better guess if none holds the period, and the fine code
    from a few codes of that band on the whole top. Returns the band, the fine
    code, the whole top's period there and the CPU.
    """
    corner = spice.corner_name()
    base, _, fine_step = line.corner_guess(line.PERIOD_GUESS, corner, "period guess")
    band_step = line.corner_guess(line.BAND_STEP_NEAR_4GHZ, corner, "band step near 4 GHz")
    guess = min(127, max(0, int(round((wanted * 1e12 - base - 32 * fine_step) / band_step))))
    table, cpu, tried, band = {}, 0.0, [], None
    for attempt in range(3):
        bands = [band for band in (guess - 1, guess, guess + 1) if 0 <= band <= 127 and band not in tried]
        if not bands:
            break
        tried += bands
        part, seconds, _, _ = line.sweep([(band, fine) for band in bands for fine in (0, 63)], 1,
                                         f"{name}/bands{attempt}")
        table.update(part)
        cpu += seconds
        band = band_holding(table, wanted)
        if band is not None:
            break
        low_band, high_band = min(tried), max(tried)
        step = (table[high_band, 0] - table[low_band, 0]) / max(1, high_band - low_band)
        if step <= 0:
            raise spice.SimulationError(f"bands {low_band} to {high_band}: the period does not rise with the band")
        middle = (table[low_band, 0] + table[low_band, 63]) / 2
        guess = min(127, max(0, low_band + int(round((wanted - middle) / step))))
    if band is None:
        raise spice.SimulationError(f"no band of {sorted(tried)} holds {wanted * 1e12:.1f} ps in its fine span")

    low, high = table[band, 0], table[band, 63]
    centre = int(round((wanted - low) / (high - low) * 63))
    fine, _, near, seconds = loop.preset_code(band, centre, wanted, wanted, 0, name=f"{name}/fine")
    return band, fine, near[band, fine], cpu + seconds


def beyond_schedule(period):
    """Reference edges of a run beyond the limit, every reference period, and the
    index of the edge after which inj_en rises, about BEYOND_FREE_CYCLES ring
    periods into the run."""
    enabling = BEYOND_FREE_CYCLES * period
    before = int((enabling - FIRST_EDGE) // REFERENCE)
    return enabling + REFERENCE * np.arange(-before, BEYOND_EDGES + 2), before


def _armed(edges, fall, bound, switched):
    """The select edge of one reference cycle: the last before refi's fall where the
    select had switched by then, otherwise the first after it and before bound."""
    if switched:
        before = edges[edges <= fall]
        return float(before[-1]) if before.size else math.nan
    after = edges[(edges > fall) & (edges < bound)]
    return float(after[0]) if after.size else math.nan


def edge_timing(t, p0, refi, sel, selb, references, level):
    """refi's fall after each reference edge but the last, the select edges that armed
    the mux for it, and the p0 rise that answered.

    With the select switched after refi's fall, p0 rises on the select's own
    edge, so the answering rise is the first after both refi's fall and the
    earlier select edge, before the next reference edge (nan where none). A
    select that comes after refi has risen again holds p0 for the next edge, and
    shows in both cycles. Returns one dict a cycle with refi_fall, sel_rise, selb_fall and p0_rise in
    seconds, and selb_low, whether selb was low at refi's fall.
    """
    t = measure._times("t", t)
    vectors = {}
    for name, values in (("p0", p0), ("refi", refi), ("sel", sel), ("selb", selb)):
        vectors[name] = measure._vector(name, values, 2)
        if vectors[name].size != t.size:
            raise ValueError(f"{t.size} time points against {vectors[name].size} of {name}")
    references = measure._times("reference edges", references)
    level = measure._number("level", level)
    refi_falls = measure.crossings(t, vectors["refi"], level, "fall")
    sel_rises = measure.crossings(t, vectors["sel"], level, "rise")
    selb_falls = measure.crossings(t, vectors["selb"], level, "fall")
    p0_rises = measure.crossings(t, vectors["p0"], level, "rise")

    rows = []
    for edge, bound in zip(references[:-1], references[1:]):
        falls = refi_falls[(refi_falls > edge) & (refi_falls < min(bound, edge + REFERENCE / 2))]
        if falls.size == 0:
            raise ValueError(f"no refi fall within half a reference period of the edge at {edge * 1e9:.4f} ns")
        fall = float(falls[0])
        sel_high = np.interp(fall, t, vectors["sel"]) > level
        selb_low = np.interp(fall, t, vectors["selb"]) < level
        later = refi_falls[refi_falls > fall]
        next_fall = later[0] if later.size else fall + REFERENCE
        sel_rise = _armed(sel_rises, fall, next_fall, sel_high)
        selb_fall = _armed(selb_falls, fall, next_fall, selb_low)
        select = [edge for edge in (sel_rise, selb_fall) if math.isfinite(edge)]
        after = max(fall, min(select)) if select else fall
        answers = p0_rises[(p0_rises > after) & (p0_rises < bound)]
        rows.append(dict(refi_fall=fall, sel_rise=sel_rise, selb_fall=selb_fall,
                         p0_rise=float(answers[0]) if answers.size else math.nan, selb_low=bool(selb_low)))
    return rows


def cycle_figures(clk_rises, p0_rises, div_rises, references, period, end):
    """Longest clk_out interval in ring periods, p0 rises and div rises of each reference cycle.

    An interval belongs to every cycle it overlaps, so a ring held across a
    reference edge shows in both cycles. The run's end closes the last interval,
    so a ring still held at the end shows too. The p0 and div rises are those
    from the cycle's reference edge up to the next, and div's are given after
    the edge, in seconds.
    """
    clk = measure._times("clk_out rises", clk_rises)
    p0 = measure._times("p0 rises", p0_rises, minimum=1)
    div = measure._times("div rises", div_rises, minimum=0)
    references = measure._times("reference edges", references)
    period = measure._number("period", period, positive=True)
    end = measure._number("end", end)
    if end < clk[-1]:
        raise ValueError("the run ends before its last clk_out rise")
    closes = np.append(clk[1:], end) if end > clk[-1] else clk[1:]
    opens = clk[:closes.size]
    rows = []
    for start, stop in zip(references[:-1], references[1:]):
        overlapping = (opens < stop) & (closes > start)
        lengths = (closes[overlapping] - opens[overlapping]) / period
        rows.append(dict(longest=float(lengths.max()) if lengths.size else math.nan,
                         p0_rises=int(np.count_nonzero((p0 >= start) & (p0 < stop))),
                         div=div[(div >= start) & (div < stop)] - start))
    return rows


def narrowest_pulses(rises, falls, references):
    """Narrowest high or low pulse that starts in each reference cycle, in seconds (nan where none)."""
    rises = measure._times("rises", rises, minimum=1)
    falls = measure._times("falls", falls, minimum=1)
    references = measure._times("reference edges", references)
    edges = np.concatenate([rises, falls])
    order = np.argsort(edges, kind="stable")
    kinds = np.concatenate([np.ones(rises.size), np.zeros(falls.size)])[order]
    edges = edges[order]
    if np.any(kinds[1:] == kinds[:-1]) or np.any(np.diff(edges) <= 0):
        raise ValueError("rises and falls do not alternate")
    starts, widths = edges[:-1], np.diff(edges)
    narrowest = []
    for start, stop in zip(references[:-1], references[1:]):
        inside = widths[(starts >= start) & (starts < stop)]
        narrowest.append(float(inside.min()) if inside.size else math.nan)
    return np.array(narrowest)


def _flags(name, values):
    values = measure._vector(name, values)
    if not set(np.unique(values)) <= {0.0, 1.0}:
        raise ValueError(f"{name} must be 0 or 1")
    return values.astype(bool)


def capture_counts(flags, decisions):
    """Captures, misses and decisions of each sign from the first captured edge on
    (from the first edge where none was captured), with that edge's index.

    bb high reads the ring slow.
    """
    flags = _flags("capture flags", flags)
    decisions = _flags("decisions", decisions)
    if flags.size != decisions.size:
        raise ValueError(f"{flags.size} capture flags and {decisions.size} decisions")
    first = int(np.argmax(flags)) if flags.any() else 0
    judged, decided = flags[first:], decisions[first:]
    return dict(first=first, captures=int(np.count_nonzero(judged)), misses=int(np.count_nonzero(~judged)),
                decisions_slow=int(np.count_nonzero(decided)), decisions_fast=int(np.count_nonzero(~decided)))


def beyond_run(name, band, fine, ratio, vdd, period):
    """One run of the top at a fixed code, free and then with inj_en on, and its
    table of reference cycles. period is the whole top's at the code, which
    places the run and sets its time-step cap."""
    folder = spice.work_folder(name)
    edges, enabling = beyond_schedule(period)
    enable = edges[enabling] + INJ_DELAY
    tstop = edges[-1] + REFERENCE / 8
    cap = period / POINTS_PER_CYCLE
    log, step = spice.run_with_solvers(
        lambda maxstep: schedule_deck(band, fine, ratio, vdd, edges, enable, None, tstop, maxstep, BEYOND_PROBES),
        folder, tstop, tuple(cap * factor for factor in RETRY_FACTORS))
    vectors = spice.read_vectors(folder / "edges.txt")
    if len(vectors) != BEYOND_VECTORS + 1:
        raise spice.SimulationError(f"{folder / 'edges.txt'} holds {len(vectors) - 1} vectors, "
                                    f"{BEYOND_VECTORS} written")
    t, p0, ref, refi, sel, selb, fb, clk, div, capt, bb, current = vectors
    spice.check_supply(current, folder)
    cpu, points = spice.cpu_seconds(log)

    level = vdd / 2
    references = measure.crossings(t, ref, level, "rise")
    if references.size != edges.size:
        raise ValueError(f"{references.size} reference edges in {folder}, {edges.size} placed")
    free = free_period(t, p0, level, BEYOND_SETTLE * period, references[enabling])
    judged = references[enabling + 1:]
    flags = measure.levels_at(t, capt, judged[1:] - READ_AHEAD, level)
    decisions = measure.levels_at(t, bb, judged[1:] - READ_AHEAD, level)
    counts = capture_counts(flags, decisions)
    if judged.size - 2 - counts["first"] < AFTER_CAPTURE:
        raise ValueError(f"the first capture at edge {counts['first'] + 1} leaves "
                         f"{judged.size - 2 - counts['first']} reference cycles in {folder}, {AFTER_CAPTURE} needed")

    clk_rises = measure.crossings(t, clk, level, "rise")
    timing = edge_timing(t, p0, refi, sel, selb, judged, level)
    cycles = cycle_figures(clk_rises, measure.crossings(t, p0, level, "rise"),
                           measure.crossings(t, div, level, "rise"), judged, free, t[-1])
    # the run's end closes the last interval here too
    closed = np.append(clk_rises, t[-1]) if t[-1] > clk_rises[-1] else clk_rises
    stalled, longest = measure.stalled_intervals(closed, judged[counts["first"]], free)
    fb_pulses = narrowest_pulses(measure.crossings(t, fb, level, "rise"), measure.crossings(t, fb, level, "fall"),
                                 judged)
    rows = [dict(edge=number, reference=float(reference), flag=bool(flag), decision=bool(decision),
                 fb_pulse=float(pulse), **one, **other)
            for number, (reference, flag, decision, pulse, one, other)
            in enumerate(zip(judged, flags, decisions, fb_pulses, timing, cycles), 1)]
    return dict(free=free, early=ratio * free - REFERENCE, rows=rows, stalled=stalled, longest=longest,
                narrowest_fb=float(np.nanmin(fb_pulses[counts["first"]:])), cpu=cpu, points=points, cap=step,
                **counts)


def _ps(value):
    return f"{value * 1e12:8.1f}" if math.isfinite(value) else "     nan"


def beyond_table(name, rows):
    """The per-reference table of one run as comment lines."""
    lines = [f"# {name}  edge  refi fall  sel-refi selb-refi  p0-refi   p0-sel  p0-selb  selb  capt  bb  "
             "longest  p0  fb pulse  div after edge"]
    for row in rows:
        fall = row["refi_fall"]
        select = [row["sel_rise"] - fall, row["selb_fall"] - fall]
        answer = [row["p0_rise"] - fall, row["p0_rise"] - row["sel_rise"], row["p0_rise"] - row["selb_fall"]]
        longest = f"{row['longest']:7.2f}" if math.isfinite(row["longest"]) else "    nan"
        divided = " ".join(f"{value * 1e12:.0f}" for value in row["div"]) or "-"
        lines.append(f"# {name}  {row['edge']:4d}  {fall * 1e9:9.4f} " + " ".join(_ps(x) for x in select + answer)
                     + f"  {'low ' if row['selb_low'] else 'high'}  {int(row['flag']):4d}  {int(row['decision']):2d}"
                     + f"  {longest}  {row['p0_rises']:2d}  {_ps(row['fb_pulse'])}  {divided}")
    return lines


def beyond(limit_ps, ratio, workers):
    """Three runs of the top with the reference early by the limit plus a tenth, half
    and a whole ring period; exits 1 when a run fails or the ring stalls."""
    started = time.time()
    if not math.isfinite(limit_ps) or limit_ps < 0 or not 8 <= ratio <= 16:
        print(f"capture bench failed: a limit of {limit_ps} ps at N = {ratio} is out of range", file=sys.stderr)
        return 1
    limit = limit_ps * 1e-12
    vdd = spice.vdd()
    ring = REFERENCE / ratio
    cases = [(f"beyond{share * 100:.0f}", limit + share * ring) for share in BEYOND_SHARES]

    def case(item):
        name, wanted = item
        band, fine, period, search = ring_code(f"{name}", (REFERENCE + wanted) / ratio)
        result = beyond_run(f"{name}/run", band, fine, ratio, vdd, period)
        result.update(band=band, fine=fine, table_period=period, search_cpu=search)
        return result

    results, failures = {}, []
    with ThreadPoolExecutor(workers) as pool:
        futures = {name: pool.submit(case, (name, wanted)) for name, wanted in cases}
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except (spice.SimulationError, ValueError) as error:
                failures.append(f"{name}: {error}")

    print(f"# corner {spice.corner_name()}, whole top on transistors at fixed codes, inj_en from a source "
          f"{INJ_DELAY * 1e12:.0f} ps after a reference edge, N = {ratio}, early capture limit {limit_ps} ps")
    print("# Times in ps against refi's fall, which stays low for about half a reference period, its answering "
          "p0 rise and the select edges that armed the mux for it. capt and bb are read 50 ps before the next "
          "edge (bb high reads slow). The longest clk_out interval is in free ring periods, the fb pulse is the "
          "narrowest at half the supply in the cycle, and div's rises are in ps after the edge.")
    for name, wanted in cases:
        if name not in results:
            continue
        result = results[name]
        print(f"# {name}: band {result['band']} fine {result['fine']} ({result['table_period'] * 1e12:.2f} ps "
              f"in the fine search), free period {result['free'] * 1e12:.3f} ps before injection, reference "
              f"{result['early'] * 1e12:.2f} ps early a cycle (wanted {wanted * 1e12:.2f} ps)")
        print(f"# {name}: time-step cap {result['cap'] * 1e12:.2f} ps, {result['points']} points, "
              f"first capture at edge {result['first'] + 1}")
        for text in beyond_table(name, result["rows"]):
            print(text)
    for name, wanted in cases:
        if name not in results:
            continue
        result = results[name]
        figures = dict(wanted_early_ps=wanted * 1e12, early_ps=result["early"] * 1e12,
                       free_period_ps=result["free"] * 1e12, band=result["band"], fine=result["fine"],
                       longest_interval_periods=result["longest"], stalled_intervals=result["stalled"],
                       narrowest_fb_pulse_ps=result["narrowest_fb"] * 1e12,
                       captures=result["captures"], misses=result["misses"],
                       decisions_slow=result["decisions_slow"], decisions_fast=result["decisions_fast"],
                       cpu_s=result["cpu"], search_cpu_s=result["search_cpu"], time_points=result["points"])
        for figure, value in figures.items():
            print(f"{name}_{figure} = {value:.6g}" if isinstance(value, float) else f"{name}_{figure} = {value}")
    done = list(results.values())
    if len(done) == len(cases):
        print(f"longest_interval_periods = {max(result['longest'] for result in done):.6g}")
        for figure in ("stalled", "captures", "misses", "decisions_slow", "decisions_fast"):
            label = "stalled_intervals" if figure == "stalled" else figure
            print(f"{label} = {sum(result[figure] for result in done)}")
    else:
        for label in ("longest_interval_periods", "stalled_intervals", "captures", "misses",
                      "decisions_slow", "decisions_fast"):
            print(f"{label} = nan")
    print(f"wall_s = {time.time() - started:.1f}")

    for failure in failures:
        print(f"capture bench failed: {failure}", file=sys.stderr)
    stalled = sum(result["stalled"] for result in done)
    if stalled:
        print(f"capture bench failed: {stalled} clk_out intervals longer than {measure.STALL_LIMIT} ring periods "
              "after the first capture", file=sys.stderr)
    return 1 if failures or stalled else 0


def one(name, band, fine, ratio, vdd, shift):
    folder = spice.work_folder("capture") / name
    tstop = FIRST_EDGE + shift + EDGES * REFERENCE + 0.3e-9
    spice.run_with_solvers(lambda step: deck(band, fine, ratio, vdd, shift, tstop, step), folder, tstop,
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
    parser.add_argument("--beyond", type=float, metavar="LIMIT_PS",
                        help="run the top with the reference early by this limit plus a tenth, half and a whole "
                             "ring period, instead of the capture runs")
    args = parser.parse_args()
    if args.beyond is not None:
        return beyond(args.beyond, args.ratio, args.workers)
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
