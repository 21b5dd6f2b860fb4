#!/usr/bin/env python3
"""Model bench: block runs at the corner, the model fitted from them, and the logic around it.

The block runs are this bench's own: a short line table of the ring with every
tap (bands of each bit alone at fine 0, the fine span at three bands, and the
4 GHz band's ends and mid-span codes, which give the fine shape), the skew bench
at the 4 GHz band, the capture sweep of the whole top at the 4 GHz code, and a
bisection of the early capture limit on the whole top. The logic then runs in
Icarus against the model for cold starts, relocks and the gears' bandwidths.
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
SPAN_BANDS = (0, 32, 64, 127)
SHAPE_CODES = (31, 32, 63)
RATIO = 16
# the detector's random jitter is not simulated yet: the plan's budget for the
# mux and detector (1 ps rms) stands in, and every figure that uses it says so
NOISE = 1e-12


def settings():
    codes = {(band, 0) for band in FAST_BANDS} | {(band, 63) for band in SPAN_BANDS}
    return sorted(codes)


def block_runs(workers, vdd, blocks):
    """Fill blocks as each run ends, so that a failed run leaves the figures before it."""
    blocks["corner"] = spice.corner_name()
    table, line_cpu, points, caps = line.sweep(settings(), workers, "model_line")
    dco = Dco.from_short_table(table)
    period = 4e-9 / RATIO
    band = min(range(128), key=lambda code: abs(dco.period(code, 32) - period))

    # The 4 GHz band comes from the whole top, and the fine shape from that band.
    # The ring deck at the line bench's 50 points a cycle reads periods about 0.2%
    # long, its lumped taps run 0.12 ps slow of the top at ss, band 1, and between
    # the bands the table held the fit was 1.89 and 4.18 fine codes off the top at
    # tt and ff. The binary shape above only finds the band.
    ends, ends_cpu, _, _ = line.sweep([(band, code) for code in (0,) + SHAPE_CODES], workers, "model_band",
                                      whole_top=True)
    table.update(ends)
    line_cpu += ends_cpu
    dco = Dco.from_short_table(table, band)
    blocks.update(table=table, dco=dco, band=band, cpu={"line": line_cpu})
    skewed = skew.measure_skew("model_skew", band, 32, period, vdd)
    blocks["skew"] = skewed
    blocks["cpu"]["skew"] = skewed["cpu"]

    sweep = capture.capture_sweep("model_sweep", dco, band, RATIO, vdd)
    blocks["sweep"] = sweep
    blocks["cpu"]["sweep"] = sweep["cpu"]
    offset = sweep["free_period"] - sweep["model_period"]
    blocks["table_error_codes"] = abs(offset) / dco.fine_step(band)
    print_sweep(sweep, dco)

    trials = blocks["trials"] = []

    def record(trial):
        trials.append(trial)
        blocks["cpu"]["capture"] = sum(one["cpu"] for one in trials)
        print_trial(trial)

    low, high, _, _ = capture.early_limit("model_capture", dco, band, RATIO, vdd, offset, on_trial=record)
    blocks["capture"] = (low, high)


def print_sweep(sweep, dco):
    print(f"# capture sweep at band {sweep['band']} fine {sweep['fine']}: placed at the table's period, "
          f"free period of the top {sweep['free_before'] * 1e12:.3f} ps before the injection (cycles 8 to 20) and "
          f"{sweep['free_period'] * 1e12:.3f} ps after it, the table's {sweep['model_period'] * 1e12:.3f} ps (fine step "
          f"{dco.fine_step(sweep['band']) * 1e12:.3f} ps)")
    print(f"# held delay {sweep['held_delay'] * 1e12:.2f} ps after ref_in (the latest case), restart edges "
          f"{min(sweep['restart_delays']) * 1e12:.2f} to {max(sweep['restart_delays']) * 1e12:.2f} ps")
    for case in sweep["cases"]:
        print(f"# capture case: reference {case['error'] * 1e12:+.2f} ps early, p0 {case['delay'] * 1e12:.2f} ps "
              f"after ref_in ({(case['delay'] - sweep['held_delay']) * 1e12:+.2f} ps from held), "
              f"count {case['count']}, selb {'ahead of' if case['select_ahead'] else 'after'} refi, "
              f"edge {'follows' if case['follows'] else 'lost'}, capt {int(case['capt'])}")


def print_trial(trial):
    print(f"# early trial at fine {trial['fine']}: free period {trial['period'] * 1e12:.3f} ps, reference "
          f"{trial['error'] * 1e12:.2f} ps early, p0 {trial['delay'] * 1e12:.2f} ps after ref_in against "
          f"{trial['held_delay'] * 1e12:.2f} ps held ({-trial['late'] * 1e12:.2f} ps late), count {trial['count']}, "
          f"selb {'ahead of' if trial['select_ahead'] else 'after'} refi, "
          f"{'clean' if trial['follows'] else 'lost'}, capt {int(trial['capt'])}")


def number(value, scale=1.0, digits=3):
    return "nan" if value is None or value != value else f"{value * scale:.{digits}f}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--write", action="store_true",
                        help="write the fitted parameters into tests/cases for the logic bench")
    args = parser.parse_args()
    started = time.time()
    vdd = spice.vdd()
    blocks, results, failure = {}, None, None
    try:
        block_runs(args.workers, vdd, blocks)
        corner = blocks["corner"]
        values = {"skew_s": blocks["skew"]["skew"], "capture_limit_s": blocks["capture"][0], "noise_s": NOISE}
        path = params.path_of(corner) if args.write else spice.work_folder("model") / f"model_{corner}.toml"
        params.write(path, corner, values, blocks["dco"],
                     f"the model bench's line table, skew run, capture sweep and capture bisection on transistors")
        results = run("figures_test", {"parameter_file": str(path)}, spice.work_folder("model_logic"))
    except (spice.SimulationError, ValueError, ModelError) as error:
        failure = error

    corner = blocks.get("corner", spice.corner_name())
    print(f"# corner {corner}: model fitted from this bench's transistor runs, logic in Icarus")
    if "table" in blocks:
        print(f"# line table: " + " ".join(f"{band}/{fine}:{value * 1e12:.2f}"
                                           for (band, fine), value in sorted(blocks["table"].items())))
    if "capture" in blocks:
        print(f"# 4 GHz band {blocks['band']}, early capture clean at {blocks['capture'][0] * 1e12:.1f} ps, "
              f"lost at {number(blocks['capture'][1], 1e12, 1)} ps")
    print(f"# detector noise {NOISE * 1e12:.1f} ps rms, the plan's budget, not a simulated figure")
    if results:
        for problem in results["problems"]:
            print(f"# problem: {problem}")
        for old, new, phase, settled, flag, moves in results["relock"]:
            print(f"# relock {old}->{new} phase {phase}: settled {settled} cycles, flag {flag}, band moves {moves}")
        for name in ("fast", "slow"):
            if name in results:
                print(f"# {name} gear gain: " + " ".join(f"{f:g}MHz:{g:.2f}" for f, g in results[name]))
    for name in ("cold_start_us", "relock_us", "fast_bw_mhz", "slow_bw_mhz"):
        value = results[name] if results else None
        print(f"{name} = {value:.6g}" if value is not None and value == value else f"{name} = nan")
    sweep = blocks.get("sweep")
    print(f"capture_spread_ps = {number(sweep['spread'] if sweep else None, 1e12)}")
    trials = blocks.get("trials", [])
    flags = sweep["flag_errors"] + capture.flag_errors(trials, [trial["capt"] for trial in trials]) if sweep else None
    print(f"capture_flag_errors = {'nan' if flags is None else flags}")
    print(f"table_error_codes = {number(blocks.get('table_error_codes'))}")
    print(f"skew_ps = {number(blocks['skew']['skew'] if 'skew' in blocks else None, 1e12)}")
    if "skew" in blocks:
        print(f"# skew run's select ahead of refi's fall (median): selb {blocks['skew']['selb_lead'] * 1e12:.1f} ps, "
              f"sel {blocks['skew']['sel_lead'] * 1e12:.1f} ps")
    low, high = blocks.get("capture", (None, None))
    print(f"early_capture_clean_ps = {number(low, 1e12, 2)}")
    print(f"early_capture_lost_ps = {number(high, 1e12, 2)}")
    print(f"fine_step_4ghz_ps = {number(blocks['dco'].fine_step(blocks['band']) if 'dco' in blocks else None, 1e12, 4)}")
    for part, seconds in blocks.get("cpu", {}).items():
        print(f"{part}_cpu_s = {seconds:.1f}")
    print(f"cpu_s = {sum(blocks.get('cpu', {}).values()):.1f}")
    print(f"wall_s = {time.time() - started:.1f}")
    if failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
