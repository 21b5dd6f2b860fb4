#!/usr/bin/env python3
"""Loop bench: the whole transistor MDLL with its logic in d_cosim, from preset codes.

Two transistor runs. The settling run starts 20 ps a reference cycle away from
lock and gives lock, count and correction sign, the ring's last cycle before each
injection against its others, and the settled deviation against the skew run's
zero. The jitter run starts in lock from the middle of the codes the first one
settled on, in the automatic gear, at 200 points a ring cycle, and gives the
deterministic jitter, duty cycle and power. The model, fitted from this bench's
own line table and skew run, settles from the same preset, and its settling is
compared with the transistors'.
"""
import argparse
import json
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import cosim  # noqa: E402
import line  # noqa: E402
import measure  # noqa: E402
import skew  # noqa: E402
import spice  # noqa: E402
from model import agreement  # noqa: E402

REFERENCE = 4e-9
FIRST_EDGE = 1e-9
PRESET_ERROR = 20e-12
INTERVALS = 40
RELEASE = 3
# The top with its counter and logic keeps the 2.5 ps cap: larger caps stop
# ngspice where a light logic node switches (doc/failures.md).
SETTLE_CAP = 2.5e-12
JITTER_POINTS_PER_CYCLE = 200
JITTER_INTERVALS = 10
BANDS = [f"b{bit}" for bit in range(7)]
FINES = [f"f{bit}" for bit in range(6)]
RATIOS = [f"n{bit}" for bit in range(5)]


# codes kept between the fine code's ends and both the preset and the lock point,
# for the fast gear's swing of about two codes
PRESET_MARGIN = 3


def band_move(lock_code, preset_code, margin=PRESET_MARGIN):
    """Band to move to so that the lock and preset codes lie inside the fine span.

    A lock point beyond code 63 - margin needs a slower band (+1), one below code
    margin a faster band (-1); 0 when both codes lie inside. A higher band is a
    slower ring, where the same period lies at a lower fine code.
    """
    codes = (float(lock_code), float(preset_code))
    if not all(np.isfinite(codes)):
        raise ValueError(f"codes must be finite: {codes}")
    if max(codes) > 63 - margin and min(codes) < margin:
        raise ValueError(f"codes {codes} span more than a band's fine range")
    if max(codes) > 63 - margin:
        return 1
    if min(codes) < margin:
        return -1
    return 0


def preset_code(band, centre, wanted, target, attempt, name="loop_fine"):
    """Fine code of the whole top nearest the preset period, from sweeps of five codes
    around centre, and the whole top's own estimate of the lock code."""
    table, cpu, measured = {}, 0.0, []
    # the ring deck's periods differ from the whole top's by up to a few fine codes,
    # so a second sweep follows the whole top's own slope when the first misses
    for sweep in range(2):
        fines = [fine for fine in range(centre - 2, centre + 3) if 0 <= fine <= 63 and fine not in measured]
        near, seconds, _, _ = line.sweep([(band, fine) for fine in fines], 1,
                                         f"{name}{attempt}{sweep}" if attempt else f"{name}{sweep}",
                                         whole_top=True)
        table.update(near)
        cpu += seconds
        measured += fines
        codes = sorted(measured)
        slope = (table[band, codes[-1]] - table[band, codes[0]]) / max(1, codes[-1] - codes[0])
        if slope <= 0:
            raise spice.SimulationError(f"band {band}: the whole top's period does not rise with the fine code")
        estimate = codes[0] + (wanted - table[band, codes[0]]) / slope
        if codes[0] - 0.5 <= estimate <= codes[-1] + 0.5:
            break
        centre = int(round(min(max(estimate, 0), 63)))
    fine = min(measured, key=lambda code: abs(table[band, code] - wanted))
    lock_code = fine + (target - table[band, fine]) / slope
    return fine, lock_code, table, cpu


def preset(ratio, sign, error=PRESET_ERROR, margin=PRESET_MARGIN):
    """Band and fine code whose free ring runs the preset error per reference cycle.

    A short line table at this corner: three bands around the guess at both fine
    ends on the ring with its taps (again around a better guess if none fits),
    then five fine codes around the interpolated preset period on the whole top,
    whose periods are the loop's.
    """
    corner = spice.corner_name()
    target = REFERENCE / ratio
    wanted = (REFERENCE - sign * error) / ratio
    base, _, fine_step = line.corner_guess(line.PERIOD_GUESS, corner, "period guess")
    band_step = line.corner_guess(line.BAND_STEP_NEAR_4GHZ, corner, "band step near 4 GHz")
    guess = min(127, max(0, int(round((target * 1e12 - base - 32 * fine_step) / band_step))))
    table, cpu, usable, tried = {}, 0.0, [], []

    for attempt in range(3):
        bands = [band for band in (guess - 1, guess, guess + 1) if 0 <= band <= 127 and band not in tried]
        if not bands:
            break
        tried += bands
        part, seconds, _, _ = line.sweep([(band, fine) for band in bands for fine in (0, 63)],
                                         1, f"loop_bands{attempt}", cap_limit=line.MAXSTEP)
        table.update(part)
        cpu += seconds

        # keep the lock code and the preset inside the span, nearest mid-span
        for band in bands:
            low, high = table[band, 0], table[band, 63]
            if low < min(wanted, target) and high > max(wanted, target):
                lock_code = (target - low) / (high - low) * 63
                usable.append((abs(lock_code - 32), band))
        if usable:
            break
        low_band, high_band = min(tried), max(tried)
        step = (table[high_band, 0] - table[low_band, 0]) / max(1, high_band - low_band)
        middle = (table[low_band, 0] + table[low_band, 63]) / 2
        guess = min(127, max(0, low_band + int(round((target - middle) / step))))
    if not usable:
        raise spice.SimulationError(f"no band of {sorted(tried)} holds {target * 1e12:.1f} ps "
                                    f"and {wanted * 1e12:.1f} ps in its fine span")
    band = min(usable)[1]
    low, high = table[band, 0], table[band, 63]
    centre = int(round((wanted - low) / (high - low) * 63))
    measured = {}
    for move in range(2):
        fine, lock_code, part, seconds = preset_code(band, centre, wanted, target, move)
        table.update(part)
        cpu += seconds
        measured[band] = fine
        shift = band_move(lock_code, fine, margin)
        if shift == 0:
            break
        # the ring deck guessed the codes of this band wrong by the same amount as
        # it will those of the next, so the next search starts where the whole top
        # put the preset, less a band's worth of codes
        nearby = band + shift
        if nearby < 0 or nearby > 127 or nearby in measured:
            break
        codes = 63 * band_step * 1e-12 / (table[band, 63] - table[band, 0])
        centre = int(round(min(max(fine - shift * codes, 0), 63)))
        band = nearby
        if (band, 0) not in table:
            # the model's fit needs the ring deck's ends of the band the loop runs at
            part, seconds, _, _ = line.sweep([(band, 0), (band, 63)], 1, f"loop_bands{band}",
                                                cap_limit=line.MAXSTEP)
            table.update(part)
            cpu += seconds
    if band_move(lock_code, fine, margin) != 0:
        raise spice.SimulationError(f"band {band}: the lock code {lock_code:.1f} and the preset code {fine} "
                                    f"do not both lie {margin} codes inside the fine span")
    return band, fine, table[band, fine], table, cpu


def deck(band, fine, ratio, vdd, folder, tstop, maxstep, gear=0):
    logic = cosim.loop_logic(folder, vdd, band, fine, ratio, release=RELEASE, gear=gear,
                             outputs=BANDS + FINES + RATIOS + ["inj_en", "gear", "lock"])
    points = [(0, 0)]
    edge = FIRST_EDGE - 10e-12
    while edge < tstop:
        points += [(edge, 0), (edge + 20e-12, vdd), (edge + REFERENCE / 2, vdd),
                   (edge + REFERENCE / 2 + 20e-12, 0)]
        edge += REFERENCE
    source = " ".join(f"{t:.6g} {v:.4g}" for t, v in points)
    return f"""kolmad loop bench
{spice.header()}{spice.cells(line.CELLS)}{spice.include("line", "kolmad")}
Vdd vdd 0 {vdd}

* reference, 250 MHz behind 500 ohm
Vref refsrc 0 pwl({source})
Rref refsrc ref_in 500

{logic}
{line.top(vdd)}.control
tran 1p {tstop:.9g} 0 {maxstep:.4g}
wrdata edges.txt v(clk_out) v(ref_in) v(xtop.p0)
wrdata logic.txt v(refc) v(bb) v(capt) {' '.join(f'v({name})' for name in FINES)} v(inj_en) v(gear)
wrdata supply.txt i(vdd) v(vdd)
wrdata end.txt v(clk_out)
rusage all
.endc
.end
"""


def cosim_report(log, folder, vdd):
    """Count and largest gap of d_cosim's reports, and the least margin of a decision input."""
    gaps = cosim.behind_gaps(log)
    t, refc, bb, capt, *_ = spice.read_vectors(folder / "logic.txt")
    level = vdd / 2
    clock = measure.crossings(t, refc, level, "rise")
    inputs = np.sort(np.concatenate([measure.crossings(t, signal, level, edge)
                                     for signal in (bb, capt) for edge in ("rise", "fall")]))
    margin = cosim.decision_margin(clock, inputs)
    largest = max((digital - analog for analog, digital in gaps), default=0.0)
    return len(gaps), largest, margin


def reference_flags(t, ref, tl, capt, bb, level):
    """Reference edges, the capture flag and decision of each, and the first captured edge.

    The flag and decision of edge k are read just before edge k + 1.
    """
    references = measure.crossings(t, ref, level, "rise")
    before = references[1:] - 50e-12
    flags = measure.levels_at(tl, capt, before, level)
    decisions = measure.levels_at(tl, bb, before, level).astype(int)
    if not flags.any():
        raise ValueError("the capture flag never rose, so no reference edge held the ring")
    return references, flags, decisions, int(np.argmax(flags))


def intervals(folder, ratio, vdd, count):
    """Edges of the run and the first count intervals from the first captured reference edge."""
    t, clk, ref, p0 = spice.read_vectors(folder / "edges.txt")
    tl, refc, bb, capt, *rest = spice.read_vectors(folder / "logic.txt")
    fine_bits = rest[:6]
    level = vdd / 2
    period = REFERENCE / ratio
    references, flags, decisions_all, start = reference_flags(t, ref, tl, capt, bb, level)
    rises = measure.crossings(t, clk, level, "rise")
    falls = measure.crossings(t, clk, level, "fall")
    p0_rises = measure.crossings(t, p0, level, "rise")
    edges = references[start:start + count + 1]
    if edges.size < count + 1:
        raise ValueError(f"only {edges.size - 1} intervals after the first capture at edge {start + 1}")
    decisions = decisions_all[start:start + count + 1]
    if decisions.size < count + 1:
        raise ValueError("the run ends before the last decision is read")
    # the injected edge follows the path it takes: reference to p0, then p0 to clk_out
    injected = measure.injected_p0_edges(p0_rises, edges, period)
    codes = cosim.bus_codes(tl, fine_bits, edges[:-1] + REFERENCE / 2, level)
    missed = int(np.count_nonzero(~flags[start:start + count + 1]))
    return dict(rises=rises, falls=falls, injected=injected, edges=edges, decisions=decisions,
                codes=codes, start=start, missed=missed, period=period)


def capture_figures(folder, ratio, vdd):
    """Stalled output intervals and missed captures of a run, from its first captured reference edge.

    A reference beyond the early capture limit must cut one ring cycle short and
    never hold the ring for the rest of its period, and the loop must capture
    again.
    """
    t, clk, ref, _ = spice.read_vectors(folder / "edges.txt")
    tl, refc, bb, capt, *_ = spice.read_vectors(folder / "logic.txt")
    level = vdd / 2
    references, flags, decisions, start = reference_flags(t, ref, tl, capt, bb, level)
    rises = measure.crossings(t, clk, level, "rise")
    stalled, longest = measure.stalled_intervals(rises, references[start], REFERENCE / ratio)
    missed, longest_run, steady = measure.miss_runs(flags[start:])
    return {
        "stalled_intervals": stalled,
        "longest_interval_periods": longest,
        "missed_after_capture": missed,
        "longest_miss_run": longest_run,
        "steady_capture_edge": steady + start if np.isfinite(steady) else math.nan,
    }, "".join("1" if flag else "0" for flag in flags), "".join(str(d) for d in decisions)


def analyse_settling(folder, ratio, vdd, skew):
    """Settling figures; skew is the skew run's injected-cycle deviation at the detector's flip, in seconds."""
    run = intervals(folder, ratio, vdd, INTERVALS)
    rises, injected, period = run["rises"], run["injected"], run["period"]
    deviation_ps = measure.deviations(rises, injected, period) * 1e12
    result = {
        "first_deviation_ps": measure.first_deviation(rises, injected, period),
        "lock_cycles": measure.lock_cycles(rises, run["falls"], injected, run["decisions"], period, skew),
        "last_cycle_excess_ps": measure.worst_last_cycle_excess_ps(rises, run["falls"], injected, period, measure.LOCK_WINDOW),
        "zero_distance_ps": measure.zero_distance_ps(deviation_ps, skew),
        "count_errors": measure.count_errors(rises, injected, ratio, period),
        "sign_errors": measure.sign_errors(rises, injected, run["codes"], period),
        "captures_missed": run["missed"],
        "first_capture_edge": run["start"] + 1,
    }
    delays = measure.edge_delays(injected, run["edges"], measure.LOCK_WINDOW)
    trace = {
        "edge_delays": delays,
        "deviation_ps": deviation_ps,
        "last_cycle_excess_ps": measure.last_cycle_excess(rises, run["falls"], injected, period) * 1e12,
        "code": run["codes"],
        "decision": run["decisions"],
    }
    return result, trace


def analyse_jitter(folder, ratio, vdd):
    """Jitter figures over the last JITTER_INTERVALS intervals of the jitter run."""
    run = intervals(folder, ratio, vdd, JITTER_INTERVALS + 1)
    rises, falls, injected, period = run["rises"], run["falls"], run["injected"], run["period"]
    window = (2, JITTER_INTERVALS + 1)
    ts, current, supply = spice.read_vectors(folder / "supply.txt")
    return {
        "dj_pp_ps": measure.dj_pp_ps(rises, injected, run["codes"], period, window=window),
        "duty_pct": measure.duty_pct(rises, falls, injected, period, window=window),
        "jitter_last_cycle_excess_ps": measure.worst_last_cycle_excess_ps(rises, falls, injected, period, window),
        "power_mw": measure.power_mw(ts, current, supply, run["edges"], -1, window=window),
        "jitter_captures_missed": run["missed"],
    }, run["codes"], measure.edge_delays(injected, run["edges"], window)


def transistor_run(name, band, fine, ratio, vdd, intervals_needed, cap, gear=0):
    folder = spice.work_folder(name)
    tstop = FIRST_EDGE + (RELEASE + intervals_needed + 1) * REFERENCE + 0.4e-9
    log, step = spice.run_with_solvers(
        lambda step: deck(band, fine, ratio, vdd, folder, tstop, step, gear), folder, tstop,
        (cap, cap * 0.64, cap * 0.4))
    _, current, _ = spice.read_vectors(folder / "supply.txt")
    spice.check_supply(current, folder)
    return folder, log, step


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--preset", choices=("fast", "slow"), default=os.environ.get("PRESET", "fast"))
    parser.add_argument("--ratio", type=int, default=int(os.environ.get("N", "16")))
    parser.add_argument("--preset-error-ps", type=float, default=PRESET_ERROR * 1e12,
                        help="ring error a reference cycle at the preset; the specification's 20 ps is the default, "
                             "and the first injected cycle is judged against it only there")
    parser.add_argument("--preset-margin", type=int, default=PRESET_MARGIN,
                        help="codes kept between the fine span's ends and both the preset and the lock code")
    parser.add_argument("--settle-cap", type=float, default=SETTLE_CAP,
                        help="time-step cap of the settling run, for a record against the default")
    parser.add_argument("--no-jitter", action="store_true", help="leave out the jitter run")
    parser.add_argument("--jitter-points", type=int, default=JITTER_POINTS_PER_CYCLE,
                        help="time points a ring cycle of the jitter run, for a record against the default")
    parser.add_argument("--trace", help="write the transistor and model settling to this JSON file")
    parser.add_argument("--corners", default="", help="comma-separated corners to run at; at any other the bench fails")
    args = parser.parse_args()
    if args.corners and spice.corner_name() not in args.corners.split(","):
        # The two transistor runs take about 45 CPU-minutes a corner, so CI runs
        # them at the named corners only and the rows of the others stay open.
        print(f"loop bench: not run at corner {spice.corner_name()}, only at {args.corners}", file=sys.stderr)
        return 1
    started = time.time()
    sign = 1 if args.preset == "fast" else -1
    vdd = spice.vdd()
    corner = spice.corner_name()
    period = REFERENCE / args.ratio

    try:
        error = args.preset_error_ps * 1e-12
        if not 0 < error < period:
            raise ValueError(f"the preset error must lie between 0 and a ring period, not {args.preset_error_ps} ps")
        band, fine, free_period, table, table_cpu = preset(args.ratio, sign, error, args.preset_margin)
        skewed = skew.measure_skew("loop_skew", band, fine, period, vdd)

        folder, log, settle_cap = transistor_run("loop", band, fine, args.ratio, vdd, INTERVALS, args.settle_cap)
        captured, flags, decided = capture_figures(folder, args.ratio, vdd)
        print("# capture flag by reference edge " + flags)
        print("# decision by reference edge " + decided)
        for name, value in captured.items():
            print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
        stalled = captured["stalled_intervals"]
        result, trace = analyse_settling(folder, args.ratio, vdd, skewed["skew"])
        delays = [trace["edge_delays"]]
        reports, largest_gap, margin = cosim_report(log, folder, vdd)
        settle_cpu, settle_points = spice.cpu_seconds(log)

        jitter = {}
        jitter_cpu = jitter_points = 0
        jitter_cap = period / args.jitter_points
        if not args.no_jitter:
            # in lock from the middle of the settled codes, in the automatic gear: the
            # finer step moves the lock point by up to a code, which the fast gear finds
            # within a few cycles before it hands over to the slow gear's dither
            settled = int(round(float(np.mean(trace["code"][-JITTER_INTERVALS:]))))
            folder_j, log_j, jitter_cap = transistor_run("loop_jitter", band, settled, args.ratio, vdd,
                                                         JITTER_INTERVALS + 1, jitter_cap)
            jitter, jitter_codes, jitter_delays = analyse_jitter(folder_j, args.ratio, vdd)
            delays.append(jitter_delays)
            jitter_reports, jitter_gap, jitter_margin = cosim_report(log_j, folder_j, vdd)
            reports += jitter_reports
            largest_gap = max(largest_gap, jitter_gap)
            margin = min(margin, jitter_margin)
            jitter_cpu, jitter_points = spice.cpu_seconds(log_j)

    except (spice.SimulationError, cosim.CosimError, ValueError, agreement.ModelError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        return 1

    # the transistor figures are printed even where the model cannot settle
    model_failure = None
    try:
        fitted = agreement.settle(table, band, fine, args.ratio, skewed["skew"], trace["deviation_ps"],
                                  spice.work_folder("loop_model"))
    except (ValueError, agreement.ModelError) as failure:
        model_failure = str(failure)
        fitted = {"deviation_ps": [], "settle_diff_pct": math.nan, "model_lock_cycles": math.nan}

    print(f"# corner {corner}, whole loop on transistors with the RTL in d_cosim, "
          f"N = {args.ratio}, ring preset {args.preset}")
    print(f"# preset band {band} fine {fine}: free period {free_period * 1e12:.3f} ps, "
          f"{(REFERENCE - args.ratio * free_period) * 1e12:+.2f} ps a reference cycle")
    print("# deviation_ps " + " ".join(f"{value:.2f}" for value in trace["deviation_ps"]))
    print("# code " + " ".join(str(value) for value in trace["code"]))
    print("# decision " + "".join(str(value) for value in trace["decision"]))
    print("# last cycle excess (ps): " + " ".join(f"{value:.2f}" for value in trace["last_cycle_excess_ps"]))
    print("# model deviation_ps " + " ".join(f"{value:.2f}" for value in fitted["deviation_ps"]))
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    for name, value in jitter.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print("# injected edge after ref_in (ps): " + " ".join(f"{value * 1e12:.2f}" for run in delays for value in run))
    print(f"edge_delay_spread_ps = {measure.edge_delay_spread_ps(delays):.3f}")
    print(f"settle_diff_pct = {fitted['settle_diff_pct']:.4g}")
    print(f"model_lock_cycles = {fitted['model_lock_cycles']:.6g}")
    print(f"skew_ps = {skewed['skew'] * 1e12:.3f}")
    print(f"# skew run's select ahead of refi's fall (median): selb {skewed['selb_lead'] * 1e12:.1f} ps, "
          f"sel {skewed['sel_lead'] * 1e12:.1f} ps")
    print(f"cosim_reports = {reports}")
    print(f"cosim_largest_gap_ps = {largest_gap * 1e12:.3f}")
    print(f"decision_margin_ps = {margin * 1e12:.3f}")
    print(f"settle_cap_ps = {settle_cap * 1e12:.3f}")
    print(f"jitter_cap_ps = {jitter_cap * 1e12:.3f}")
    print(f"preset_band = {band}")
    print(f"preset_fine = {fine}")
    print(f"settle_cpu_s = {settle_cpu:.1f}")
    print(f"settle_time_points = {settle_points}")
    print(f"jitter_cpu_s = {jitter_cpu:.1f}")
    print(f"jitter_time_points = {jitter_points}")
    print(f"table_cpu_s = {table_cpu:.1f}")
    print(f"skew_cpu_s = {skewed['cpu']:.1f}")
    print(f"wall_s = {time.time() - started:.1f}")
    if args.trace:
        Path(args.trace).parent.mkdir(parents=True, exist_ok=True)
        Path(args.trace).write_text(json.dumps({
            "corner": corner, "ratio": args.ratio, "band": band, "fine": fine,
            "transistor_deviation_ps": [float(x) for x in trace["deviation_ps"]],
            "transistor_code": [int(x) for x in trace["code"]],
            "last_cycle_excess_ps": [float(x) for x in trace["last_cycle_excess_ps"]],
            "model_deviation_ps": [float(x) for x in fitted["deviation_ps"]],
            "skew_ps": skewed["skew"] * 1e12}, indent=1))

    failed = False
    if model_failure:
        print(f"loop bench failed: {model_failure}", file=sys.stderr)
        failed = True
    expected = sign * PRESET_ERROR * 1e12
    if error != PRESET_ERROR:
        print(f"# first injected cycle not judged: the preset is {sign * args.preset_error_ps:+.1f} ps, "
              f"not the specification's {expected:+.0f} ps")
    elif not abs(result["first_deviation_ps"] - expected) <= 2.0:
        print(f"loop bench failed: the first injected cycle shows {result['first_deviation_ps']:.2f} ps, "
              f"not {expected:.0f} +- 2 ps", file=sys.stderr)
        failed = True
    if stalled:
        print(f"loop bench failed: {stalled} output intervals longer than {measure.STALL_LIMIT} ring periods "
              f"after the first capture", file=sys.stderr)
        failed = True
    if largest_gap >= margin:
        print(f"loop bench failed: d_cosim ran {largest_gap * 1e12:.3f} ps ahead of the circuit, as much as "
              f"the {margin * 1e12:.3f} ps between a refc edge and a change of bb or capt", file=sys.stderr)
        failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
