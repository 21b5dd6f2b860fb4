#!/usr/bin/env python3
"""Model bench: block runs at the corner, the model fitted from them, and the logic around it.

The block runs are this bench's own: a short line table of the ring with every
tap (bands of each bit alone at fine 0, the fine span at three bands, codes near
mid-span), the skew bench at the 4 GHz band, and a bisection of the early capture
limit in the capture deck. The logic then runs in Icarus against the model for
cold starts, relocks and the gears' bandwidths.
"""
import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import capture  # noqa: E402
import line  # noqa: E402
import skew  # noqa: E402
import spice  # noqa: E402
from model import params  # noqa: E402
from model.cocotb_run import ModelError, run  # noqa: E402
from model.dco import Dco  # noqa: E402

FAST_BANDS = (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127)
SPAN_BANDS = (0, 64, 127)
SHAPE_BAND = 32
SHAPE_CODES = (31, 32, 63)
RATIO = 16
# the detector's random jitter is not simulated yet: the plan's budget for the
# mux and detector (1 ps rms) stands in, and every figure that uses it says so
NOISE = 1e-12


def settings():
    codes = {(band, 0) for band in FAST_BANDS} | {(band, 63) for band in SPAN_BANDS}
    codes |= {(SHAPE_BAND, code) for code in (0,) + SHAPE_CODES}
    return sorted(codes)


def block_runs(workers, vdd):
    corner = spice.corner_name()
    table, line_cpu, points, caps = line.sweep(settings(), workers, "model_line")
    dco = Dco.from_short_table(table, SHAPE_BAND)
    period = 4e-9 / RATIO
    band = min(range(128), key=lambda code: abs(dco.period(code, 32) - period))
    skewed = skew.measure_skew("model_skew", band, 32, period, vdd)
    low, high, capture_cpu = capture.early_limit("model_capture", dco, band, RATIO, vdd)
    return {"table": table, "dco": dco, "band": band, "skew": skewed, "capture": (low, high),
            "cpu": {"line": line_cpu, "skew": skewed["cpu"], "capture": capture_cpu}, "corner": corner}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--write", action="store_true",
                        help="write the fitted parameters into tests/cases for the logic bench")
    args = parser.parse_args()
    started = time.time()
    vdd = spice.vdd()
    try:
        blocks = block_runs(args.workers, vdd)
        corner = blocks["corner"]
        values = {"skew_s": blocks["skew"]["skew"], "capture_limit_s": blocks["capture"][0], "noise_s": NOISE}
        path = params.path_of(corner) if args.write else spice.work_folder("model") / f"model_{corner}.toml"
        params.write(path, corner, values, blocks["dco"],
                     f"the model bench's line table, skew run and capture bisection on transistors")
        results = run("figures_test", {"parameter_file": str(path)}, spice.work_folder("model_logic"))
    except (spice.SimulationError, ValueError, ModelError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    dco = blocks["dco"]
    print(f"# corner {corner}: model fitted from this bench's transistor runs, logic in Icarus")
    print(f"# line table: " + " ".join(f"{band}/{fine}:{value * 1e12:.2f}"
                                       for (band, fine), value in sorted(blocks["table"].items())))
    print(f"# 4 GHz band {blocks['band']}, skew {blocks['skew']['skew'] * 1e12:.2f} ps, early capture clean at "
          f"{blocks['capture'][0] * 1e12:.1f} ps and lost at {blocks['capture'][1] * 1e12:.1f} ps")
    print(f"# detector noise {NOISE * 1e12:.1f} ps rms, the plan's budget, not a simulated figure")
    for problem in results["problems"]:
        print(f"# problem: {problem}")
    for old, new, phase, settled, flag, moves in results["relock"]:
        print(f"# relock {old}->{new} phase {phase}: settled {settled} cycles, flag {flag}, band moves {moves}")
    for name in ("fast", "slow"):
        if name in results:
            print(f"# {name} gear gain: " + " ".join(f"{f:g}MHz:{g:.2f}" for f, g in results[name]))
    for name in ("cold_start_us", "relock_us", "fast_bw_mhz", "slow_bw_mhz"):
        value = results[name]
        print(f"{name} = {value:.6g}" if value == value else f"{name} = nan")
    print(f"skew_ps = {blocks['skew']['skew'] * 1e12:.3f}")
    print(f"early_capture_clean_ps = {blocks['capture'][0] * 1e12:.2f}")
    print(f"early_capture_lost_ps = {blocks['capture'][1] * 1e12:.2f}")
    print(f"fine_step_4ghz_ps = {dco.fine_step(blocks['band']) * 1e12:.4f}")
    for part, seconds in blocks["cpu"].items():
        print(f"{part}_cpu_s = {seconds:.1f}")
    print(f"cpu_s = {sum(blocks['cpu'].values()):.1f}")
    print(f"wall_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
