#!/usr/bin/env python3
"""Capture bench: injection enabled at eight ring phases, ring preset fast and slow, and the early capture limit."""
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


def early_clean(name, band, fine, ratio, vdd):
    """Whether the second injected reference edge, early by the ring's own period
    error, is captured: the flag high and the count right. The first injected
    edge always holds the ring, because the counter restarts short. inj_en rises
    half a reference period before the first edge, so that edge restarts the
    counter and the next one is the first injected."""
    folder = spice.work_folder(name)
    tstop = FIRST_EDGE + 2 * REFERENCE + 0.4e-9
    enable = FIRST_EDGE - REFERENCE / 8
    log, _ = spice.run_with_retries(lambda step: deck(band, fine, ratio, vdd, 0.0, tstop, step, enable), folder,
                                    tstop, line.STEPS)
    t, p0, ref, clk, capt, div = spice.read_vectors(folder / "edges.txt")
    level = vdd / 2
    references = measure.crossings(t, ref, level, "rise")
    if references.size < 3:
        raise ValueError(f"{references.size} reference edges in {folder}, 3 needed")
    # the flop samples sel at each edge, so the flag just after edge k tells edge k
    flags = measure.levels_at(t, capt, references[1:3] + 0.3e-9, level)
    if not flags[0]:
        raise ValueError(f"the second reference edge did not hold the ring in {folder}")
    p0_rises = measure.crossings(t, p0, level, "rise")
    count = int(np.diff(np.searchsorted(p0_rises, references[1:3] + 0.15e-9))[0])
    clean = bool(flags[1]) and count == ratio
    return clean, spice.cpu_seconds(log)[0]


def early_limit(name, dco, band, ratio, vdd, low=20e-12, high=80e-12, runs=3):
    """Bisection of the early capture limit in runs of the capture deck.

    The ring is preset slow by the trial amount a reference cycle at the band's
    fine code nearest to it (from the fitted line model dco). Returns the largest
    clean amount, the smallest one that failed, and the CPU.
    """
    cpu = 0.0
    tried = set()
    for run in range(runs):
        trial = 0.5 * (low + high)
        fine = min(range(64), key=lambda code: abs(ratio * dco.period(band, code) - REFERENCE - trial))
        if fine in tried:
            # the trial lies past the band's end code, which has run: its answer
            # is known and would leave the bracket as it is
            break
        tried.add(fine)
        amount = ratio * dco.period(band, fine) - REFERENCE
        clean, seconds = early_clean(f"{name}/run{run}", band, fine, ratio, vdd)
        cpu += seconds
        if clean:
            low = max(low, amount)
        else:
            high = min(high, amount)
    return low, high, cpu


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
