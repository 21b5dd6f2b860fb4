#!/usr/bin/env python3
"""Loop bench: the whole transistor MDLL with its fine loop in d_cosim, from preset codes."""
import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cosim  # noqa: E402
import line  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

REFERENCE = 4e-9
FIRST_EDGE = 1e-9
PRESET_ERROR = 20e-12
INTERVALS = 40
RELEASE = 3
BANDS = [f"b{bit}" for bit in range(7)]
FINES = [f"f{bit}" for bit in range(6)]
RATIOS = [f"n{bit}" for bit in range(5)]


def preset(ratio, sign):
    """Band and fine code whose free ring runs the preset error per reference cycle.

    A short line table at this corner: three bands around the guess at both
    fine ends (again around a better guess if none fits), then five fine codes
    around the interpolated preset period.
    """
    corner = spice.corner_name()
    target = REFERENCE / ratio
    wanted = (REFERENCE - sign * PRESET_ERROR) / ratio
    base, band_step, fine_step = line.PERIOD_GUESS.get(corner, line.PERIOD_GUESS["ss"])
    band_step = line.BAND_STEP_NEAR_4GHZ.get(corner, band_step)
    guess = int(round((target * 1e12 - base - 32 * fine_step) / band_step))
    table, cpu, usable, tried = {}, 0.0, [], []

    # three bands around the guess; if none holds the target, guess again from
    # the measured band step and try once more on each side
    for attempt in range(3):
        bands = [band for band in (guess - 1, guess, guess + 1) if 0 <= band <= 127 and band not in tried]
        if not bands:
            break
        tried += bands
        part, _, seconds, _ = line.sweep([(band, fine) for band in bands for fine in (0, 63)],
                                         1, f"loop_bands{attempt}", parts=1)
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
        guess = low_band + int(round((target - middle) / step))
    if not usable:
        raise spice.SimulationError(f"no band of {sorted(tried)} holds {target * 1e12:.1f} ps "
                                    f"and {wanted * 1e12:.1f} ps in its fine span")
    band = min(usable)[1]
    low, high = table[band, 0], table[band, 63]
    centre = int(round((wanted - low) / (high - low) * 63))
    fines = [fine for fine in range(centre - 2, centre + 3) if 0 <= fine <= 63]
    near, _, seconds, _ = line.sweep([(band, fine) for fine in fines], 1, "loop_fine", parts=1)
    fine = min(fines, key=lambda code: abs(near[band, code] - wanted))
    return band, fine, near[band, fine], near, cpu + seconds


def deck(band, fine, ratio, vdd, folder, tstop, maxstep):
    logic = cosim.loop_logic(folder, vdd, band, fine, ratio, release=RELEASE,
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
wrdata logic.txt v(bb) v(capt) {' '.join(f'v({name})' for name in FINES)} v(inj_en) v(gear)
wrdata supply.txt i(vdd) v(vdd)
wrdata end.txt v(clk_out)
rusage all
.endc
.end
"""


def analyse(folder, ratio, vdd):
    t, clk, ref, p0 = spice.read_vectors(folder / "edges.txt")
    tl, bb, capt, *rest = spice.read_vectors(folder / "logic.txt")
    fine_bits = rest[:6]
    ts, current, supply = spice.read_vectors(folder / "supply.txt")
    level = vdd / 2

    references = measure.crossings(t, ref, level, "rise")
    rises = measure.crossings(t, clk, level, "rise")
    falls = measure.crossings(t, clk, level, "fall")

    # capture flag and decision of edge k, read just before edge k + 1
    before = references[1:] - 50e-12
    flags = measure.levels_at(tl, capt, before, level)
    decisions_all = measure.levels_at(tl, bb, before, level).astype(int)
    if not flags.any():
        raise ValueError("the capture flag never rose, so no reference edge held the ring")
    start = int(np.argmax(flags))
    edges = references[start:start + INTERVALS + 1]
    if edges.size < INTERVALS + 1:
        raise ValueError(f"only {edges.size - 1} intervals after the first capture at edge {start + 1}")
    decisions = decisions_all[start:start + INTERVALS + 1]
    if decisions.size < INTERVALS + 1:
        raise ValueError("the run ends before the last decision is read")
    middle = edges[:-1] + REFERENCE / 2
    codes = cosim.bus_codes(tl, fine_bits, middle, level)
    max_delay = 0.75 * REFERENCE / ratio

    result = {
        "first_deviation_ps": measure.first_deviation(rises, edges, max_delay),
        "lock_cycles": measure.lock_cycles(rises, edges, decisions, max_delay),
        "dj_pp_ps": measure.dj_pp_ps(rises, edges, codes, max_delay),
        "duty_pct": measure.duty_pct(rises, falls, edges, max_delay),
        "power_mw": measure.power_mw(ts, current, supply, edges, -1),
        "count_errors": measure.count_errors(rises, edges, ratio, max_delay),
        "sign_errors": measure.sign_errors(rises, edges, codes, max_delay),
        "captures_missed": int(np.count_nonzero(~flags[start:start + INTERVALS + 1])),
        "first_capture_edge": start + 1,
    }
    trace = {
        "deviation_ps": measure.deviations(rises, edges, max_delay) * 1e12,
        "code": codes,
        "decision": decisions,
    }
    return result, trace


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--preset", choices=("fast", "slow"), default=os.environ.get("PRESET", "fast"))
    parser.add_argument("--ratio", type=int, default=int(os.environ.get("N", "16")))
    parser.add_argument("--corners", default="", help="comma-separated corners to run at; at any other the bench fails")
    args = parser.parse_args()
    corner = spice.corner_name()
    if args.corners and corner not in args.corners.split(","):
        # A loop run takes about half an hour a corner, so CI runs it at the
        # named corners only and the rows of the others stay open.
        print(f"loop bench: not run at corner {corner}, only at {args.corners}", file=sys.stderr)
        return 1
    started = time.time()
    sign = 1 if args.preset == "fast" else -1
    vdd = spice.vdd()

    try:
        band, fine, period, near, table_cpu = preset(args.ratio, sign)
        folder = spice.work_folder("loop")
        tstop = FIRST_EDGE + (RELEASE + INTERVALS + 1) * REFERENCE + 0.4e-9
        log, maxstep = spice.run_with_retries(
            lambda step: deck(band, fine, args.ratio, vdd, folder, tstop, step), folder, tstop, line.STEPS)
        result, trace = analyse(folder, args.ratio, vdd)
    except (spice.SimulationError, cosim.CosimError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    cpu, points = spice.cpu_seconds(log)

    print(f"# corner {spice.corner_name()}, whole loop on transistors with the RTL in d_cosim, "
          f"N = {args.ratio}, ring preset {args.preset}")
    print(f"# preset band {band} fine {fine}: free period {period * 1e12:.3f} ps, "
          f"{(REFERENCE - args.ratio * period) * 1e12:+.2f} ps a reference cycle")
    print("# nearby codes " + " ".join(f"{code[1]}:{value * 1e12:.3f}" for code, value in sorted(near.items())))
    print("# deviation_ps " + " ".join(f"{value:.2f}" for value in trace["deviation_ps"]))
    print("# code " + " ".join(str(value) for value in trace["code"]))
    print("# decision " + "".join(str(value) for value in trace["decision"]))
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"time_step_cap_ps = {maxstep * 1e12:.2f}")
    print(f"preset_band = {band}")
    print(f"preset_fine = {fine}")
    print(f"loop_cpu_s = {cpu:.1f}")
    print(f"loop_time_points = {points}")
    print(f"table_cpu_s = {table_cpu:.1f}")
    print(f"wall_s = {time.time() - started:.1f}")

    expected = sign * PRESET_ERROR * 1e12
    if not abs(result["first_deviation_ps"] - expected) <= 2.0:
        print(f"loop bench failed: the first injected cycle shows {result['first_deviation_ps']:.2f} ps, "
              f"not {expected:.0f} +- 2 ps", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
