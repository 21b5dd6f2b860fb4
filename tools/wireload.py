#!/usr/bin/env python3
"""Run the benches at 1x and 2x wires and at the crossings, and write doc/wireload.md."""
import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402

RESULTS = ROOT / "build" / "wireload"
DOC = ROOT / "doc" / "wireload.md"
LOCKED = ("tt", "ss", "ff")
WIRED = tuple(name + spice.WIRE_SUFFIX for name in LOCKED)
CROSSING_NAMES = tuple(corner["name"] for corner in spice.CROSSINGS)

# one thread a run; the heaviest first, so that the long loop runs start at once
BENCHES = {
    "loop": ["benches/loop.py", "--ratio", "16"],
    "mismatch": ["benches/mismatch.py", "--workers", "1"],
    "model": ["benches/model_bench.py", "--workers", "1"],
    "offset": ["benches/offset.py", "--workers", "1"],
    "line": ["benches/line.py", "--workers", "1"],
    "counter": ["benches/counter.py"],
    "detector": ["benches/detector.py"],
    "skew": ["benches/skew.py", "--workers", "1"],
    "divider": ["benches/divider.py"],
}
# each block's shortest bench, run at the crossings (the detector bench holds the
# reference buffer, the mux and the detector), and the model bench's capture
# sweep at the slow and cold one
CROSSING_BENCHES = ("line", "divider", "detector", "counter", "model")
CROSSING_ONLY = {"model": ("ss_cold",)}
# unlimited figures shown at the crossings beside the rows (the capture sweep's rows are among those)
CROSSING_FIGURES = ("counter.sel_setup_ps", "counter.selb_setup_ps", "counter.sel_release_ps",
                    "counter.sel_hold_ps", "model.early_capture_clean_ps", "model.early_capture_lost_ps",
                    "detector.skew_ps")

# bench figures with a limit of the project's own; abs limits bound the magnitude
OWN_LIMITS = {
    "counter.div_errors": {"max": 0},
    "counter.start_misses": {"max": 0},
    "counter.lock_errors": {"max": 0},
    "counter.sel_glitches": {"max": 0},
    "skew.skew_4ghz_ps": {"abs": 1.5},
    "skew.skew_2ghz_ps": {"abs": 1.5},
    "skew.skew_band63_ps": {"abs": 1.5},
    "skew.skew_band64_ps": {"abs": 1.5},
    "loop.skew_ps": {"abs": 1.5},
    "model.skew_ps": {"abs": 1.5},
}
# figures without a limit that say how much a margin moved, shown beside the rows
OTHER_FIGURES = ("line.band_step_max_ps", "line.band_step_min_ps", "line.fine_step_band0_ps",
                 "line.mean_fine_step_band127_ps", "loop.preset_band", "loop.settle_cpu_s",
                 "model.early_capture_clean_ps", "model.fine_step_4ghz_ps", "offset.nominal_skew_ps",
                 "counter.sel_setup_ps", "counter.selb_setup_ps", "counter.sel_release_ps",
                 "counter.sel_hold_ps", "counter.start_margin_ps",
                 "detector.skew_ps", "detector.sample_delay_ps", "detector.window_ps", "detector.power_mw")
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


def jobs():
    """(bench, corner) pairs: every bench at 1x and 2x, mismatch at tt alone, and the crossings."""
    pairs = []
    for bench in BENCHES:
        corners = ("tt", "tt" + spice.WIRE_SUFFIX) if bench == "mismatch" else LOCKED + WIRED
        if bench == "divider":
            corners = ()
        pairs += [(bench, corner) for corner in corners]
        if bench in CROSSING_BENCHES:
            pairs += [(bench, corner) for corner in CROSSING_ONLY.get(bench, CROSSING_NAMES)]
    return pairs


def parse_figures(text):
    """name = value lines of a bench's output; anything else is a comment or a failure."""
    figures = {}
    for line in text.splitlines():
        if not line or line.startswith("#"):
            continue
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError:
            figures[name] = value
    return figures


def commit(root=ROOT):
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                           capture_output=True, text=True)
    if head.returncode:
        raise RuntimeError("not a git checkout")
    return head.stdout.strip() + ("+changes" if dirty.stdout.strip() else "")


def result_path(bench, corner):
    return RESULTS / f"{bench}_{corner}.json"


def run_job(bench, corner, revision):
    logs = RESULTS / "logs"
    logs.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, CORNER=corner)
    env.pop("SIGNOFF_DIR", None)
    env.pop("SIGNOFF_HEADER", None)
    env.pop("SIGNOFF_CORNER", None)
    env.pop("SIGNOFF_NETLIST", None)
    started = time.time()
    done = subprocess.run([sys.executable] + BENCHES[bench], cwd=ROOT, env=env, capture_output=True, text=True)
    (logs / f"{bench}_{corner}.out").write_text(done.stdout)
    (logs / f"{bench}_{corner}.err").write_text(done.stderr)
    result = {"bench": bench, "corner": corner, "commit": revision, "exit": done.returncode,
              "wall_s": round(time.time() - started, 1), "figures": parse_figures(done.stdout),
              "error": done.stderr.strip().splitlines()[-1] if done.returncode and done.stderr.strip() else ""}
    result_path(bench, corner).write_text(json.dumps(result, indent=1))
    print(f"{bench} at {corner}: exit {done.returncode}, {result['wall_s']:.0f} s", flush=True)
    return result


def import_signoff(folder):
    """The benches the sign-off run made at the locked corners, from their logs.

    signoff keeps each bench's output in spec/BENCH/CORNER/command.log under its
    build folder, which sits three levels inside the clone it ran in. A log with
    no figure is a corner the bench was not run at and is left alone; one with a
    bench's own failure line counts as a failed run.
    """
    folder = Path(folder)
    revision = commit(folder.resolve().parents[2])
    imported = []
    for bench in BENCHES:
        for corner in LOCKED:
            log = folder / "spec" / bench / corner / "command.log"
            if not log.exists():
                continue
            text = log.read_text(errors="replace")
            figures = parse_figures(text)
            if not figures:
                continue
            failure = re.search(r"(?m)^.*\bfailed: .*$", text)
            result = {"bench": bench, "corner": corner, "commit": revision + " (sign-off run)",
                      "exit": 1 if failure else 0, "wall_s": math.nan, "figures": figures,
                      "error": failure.group(0) if failure else ""}
            result_path(bench, corner).write_text(json.dumps(result, indent=1))
            imported.append((bench, corner))
    return imported


def load_results():
    results = {}
    for path in sorted(RESULTS.glob("*.json")):
        result = json.loads(path.read_text())
        results[result["bench"], result["corner"]] = result
    return results


def limits():
    """Rows of the specification and of the project's configuration, as (figure, bound) pairs.

    Rows with the same figure and the same bounds share a line of the table.
    """
    rows = {}
    for name in ("kolmad.limits.toml", "kolmad.toml"):
        for spec in tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", []):
            if spec.get("figure") and ("min" in spec or "max" in spec):
                key = (spec["figure"], spec.get("min"), spec.get("max"))
                rows.setdefault(key, {"rows": [], "min": spec.get("min"), "max": spec.get("max"), "corners": set()})
                rows[key]["rows"].append(spec["name"])
                # a row without a corner list holds at every corner
                corners = rows[key]["corners"]
                rows[key]["corners"] = None if corners is None or "corners" not in spec else corners | set(spec["corners"])
    for figure, bound in OWN_LIMITS.items():
        rows.setdefault((figure, None, None), {"rows": ["own"], "min": None, "max": None, "corners": None, **bound})
    return [(figure, bound) for (figure, _, _), bound in rows.items()]


def margin(value, bound):
    """Distance to the limit, negative when the value misses it."""
    if not isinstance(value, float) or math.isnan(value):
        return math.nan
    if "abs" in bound:
        return bound["abs"] - abs(value)
    candidates = []
    if bound.get("min") is not None:
        candidates.append(value - bound["min"])
    if bound.get("max") is not None:
        candidates.append(bound["max"] - value)
    if not candidates:
        raise ValueError("a limit needs a min, a max or an abs bound")
    return min(candidates)


def shown(value):
    if isinstance(value, float):
        return "nan" if math.isnan(value) else f"{value:.4g}"
    return "failed" if value is None else str(value)


def figure_of(results, bench, corner, name):
    """A figure, "not run", None when the bench failed before printing it, nan when it printed nan.

    A bench that failed one of its own checks after printing its figures keeps
    them; the failure itself is listed among the misses.
    """
    result = results.get((bench, corner))
    if result is None:
        return "not run"
    if result["exit"] != 0 and name not in result["figures"]:
        return None
    return result["figures"].get(name, math.nan)


def limit_text(bound):
    if "abs" in bound:
        return f"within ±{bound['abs']:g}"
    parts = []
    if bound.get("min") is not None:
        parts.append(f"≥ {bound['min']:g}")
    if bound.get("max") is not None:
        parts.append(f"≤ {bound['max']:g}")
    return " and ".join(parts)


def table(results):
    """Markdown rows: each limited figure at 1x and 2x with margins, and at the crossings."""
    bounds = limits()
    planned = set(jobs())
    lines = ["| Row | Figure | Limit | Corner | 1x | Margin 1x | 2x | Margin 2x | Change |",
             "|---|---|---|---|---|---|---|---|---|"]
    misses = []
    for figure, bound in bounds:
        bench, name = figure.split(".", 1)
        if bench not in BENCHES or not any(key[0] == bench for key in results):
            continue
        for corner in LOCKED:
            single = figure_of(results, bench, corner, name)
            double = figure_of(results, bench, corner + spice.WIRE_SUFFIX, name)
            if (bench, corner) not in results and (bench, corner + spice.WIRE_SUFFIX) not in results:
                continue
            change = double - single if isinstance(single, float) and isinstance(double, float) else math.nan
            if bound["corners"] is not None and corner not in bound["corners"]:
                lines.append(f"| {', '.join(bound['rows'])} | {figure} | {limit_text(bound)} | {corner} | "
                             f"{shown(single)} | row at {', '.join(sorted(bound['corners']))} | {shown(double)} | "
                             f"| {shown(change)} |")
                continue
            single_margin, double_margin = margin(single, bound), margin(double, bound)
            lines.append(f"| {', '.join(bound['rows'])} | {figure} | {limit_text(bound)} | {corner} | "
                         f"{shown(single)} | {shown(single_margin)} | {shown(double)} | {shown(double_margin)} "
                         f"| {shown(change)} |")
            for scale, value, left, name_at in (("1x", single, single_margin, corner),
                                                 ("2x", double, double_margin, corner + spice.WIRE_SUFFIX)):
                if value == "not run" and (bench, name_at) not in planned:
                    continue
                if value is None or not left >= 0:
                    misses.append(f"{figure} at {corner} {scale}: {shown(value)}")
    lines += ["", "| Figure | Corner | 1x | 2x | Change |", "|---|---|---|---|---|"]
    for figure in OTHER_FIGURES:
        bench, name = figure.split(".", 1)
        for corner in LOCKED:
            single = figure_of(results, bench, corner, name)
            double = figure_of(results, bench, corner + spice.WIRE_SUFFIX, name)
            if (bench, corner) not in results and (bench, corner + spice.WIRE_SUFFIX) not in results:
                continue
            change = double - single if isinstance(single, float) and isinstance(double, float) else math.nan
            lines.append(f"| {figure} | {corner} | {shown(single)} | {shown(double)} | {shown(change)} |")
    crossing = ["| Row | Figure | Limit | " + " | ".join(CROSSING_NAMES) + " |",
                "|---|---|---|" + "---|" * len(CROSSING_NAMES)]
    for figure, bound in bounds:
        bench, name = figure.split(".", 1)
        if bench not in CROSSING_BENCHES or not any(key[0] == bench for key in results):
            continue
        cells = []
        for corner in CROSSING_NAMES:
            value = figure_of(results, bench, corner, name)
            if value == "not run" and (bench, corner) not in planned:
                cells.append("not run")
                continue
            left = margin(value, bound)
            cells.append(shown(value) if value is None or left >= 0 else f"{shown(value)} (miss)")
            if value is None or not left >= 0:
                misses.append(f"{figure} at {corner}: {shown(value)}")
        crossing.append(f"| {', '.join(bound['rows'])} | {figure} | {limit_text(bound)} | " + " | ".join(cells) + " |")
    for figure in CROSSING_FIGURES:
        bench, name = figure.split(".", 1)
        if not any(key[0] == bench for key in results):
            continue
        cells = [shown(figure_of(results, bench, corner, name)) for corner in CROSSING_NAMES]
        crossing.append(f"| | {figure} | | " + " | ".join(cells) + " |")
    return lines, crossing, misses


def not_run(results):
    """Planned runs with no stored result, as bench: corners lines."""
    missing = {}
    for bench, corner in jobs():
        if (bench, corner) not in results:
            missing.setdefault(bench, []).append(corner)
    return [f"{bench}: {', '.join(corners)}" for bench, corners in missing.items()]


def opening(results, revisions):
    scope = ("Every bench with a figure that a row limits was run on transistors at tt, ss and ff with the "
             "floorplan's wires (1x) and with every wire doubled (2x, wirescale = 2), one ngspice thread a run. "
             "The mismatch bench ran at tt alone. Each block's shortest bench also ran at the crossings of "
             "`benches/spice.py`.")
    if not_run(results):
        scope = ("Only the runs under Runs were made, on transistors, one ngspice thread a run. The others of "
                 "the whole run (every bench with a limited figure at tt, ss and ff with the floorplan's wires "
                 "and with every wire doubled, and each block's shortest bench at the crossings of "
                 "`benches/spice.py`) are listed under Not run. A planned run that was not made shows as "
                 "'not run' in a table and among the misses.")
    return (f"{scope} Commits: {', '.join(revisions) or 'none'}. A margin is the distance to the limit, "
            "negative for a miss. 'failed' marks a bench that stopped before it printed the figure, and "
            "'not run' a bench that was not run at that corner.")


def write_doc(results):
    lines, crossing, misses = table(results)
    misses += [f"{bench} at {corner} failed: {result['error'] or 'exit ' + str(result['exit'])}"
               for (bench, corner), result in sorted(results.items()) if result["exit"] != 0]
    revisions = sorted({result["commit"] for result in results.values()})
    runs = ["| Bench | Corner | Commit | Exit | Wall (s) | CPU (s) |", "|---|---|---|---|---|---|"]
    for (bench, corner), result in sorted(results.items()):
        cpu = result["figures"].get("cpu_s", math.nan)
        runs.append(f"| {bench} | {corner} | {result['commit']} | {result['exit']} | {shown(result['wall_s'])} | "
                    f"{shown(cpu)} |")
    absent = not_run(results)
    text = ["<!-- generated by tools/wireload.py (make wireload); edit the tool, not this file -->",
            "# Wire load and crossings", "", opening(results, revisions), "",
            "## 1x and 2x", ""] + (lines if any(corner.removesuffix(spice.WIRE_SUFFIX) in LOCKED
                                                for _, corner in results) else ["No run at 1x or 2x."]) + [
            "", "## Crossings", ""] + crossing + [
            "", "## Misses", ""] + ([f"- {miss}" for miss in misses] or ["None."]) + [
            "", "## Runs", ""] + runs + ([
            "", "## Not run", ""] + [f"- {line}" for line in absent] if absent else [])
    DOC.write_text("\n".join(text) + "\n")
    return misses


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--only", nargs="*", help="benches to run")
    parser.add_argument("--corners", nargs="*", help="corners to run")
    parser.add_argument("--rerun", action="store_true", help="run again what this commit already ran")
    parser.add_argument("--table", action="store_true", help="write the document from the stored runs alone")
    parser.add_argument("--exclude", nargs="*", default=[], metavar="BENCH:CORNER",
                        help="runs to leave out, for example those a sign-off run of the same commit made")
    parser.add_argument("--signoff", help="take the runs of a sign-off build folder (build/signoff/kolmad)")
    args = parser.parse_args()
    RESULTS.mkdir(parents=True, exist_ok=True)
    revision = commit()
    if args.signoff:
        for bench, corner in import_signoff(args.signoff):
            print(f"wireload: {bench} at {corner} taken from the sign-off run", flush=True)
    if not args.table:
        stored = load_results()
        todo = [(bench, corner) for bench, corner in jobs()
                if (not args.only or bench in args.only) and (not args.corners or corner in args.corners)
                and f"{bench}:{corner}" not in args.exclude
                and (args.rerun or stored.get((bench, corner), {}).get("commit") != revision)]
        print(f"wireload: {len(todo)} runs on {args.workers} workers at {revision}", flush=True)
        with ThreadPoolExecutor(args.workers) as pool:
            list(pool.map(lambda job: run_job(*job, revision), todo))
    results = load_results()
    missing = [job for job in jobs() if job not in results]
    misses = write_doc(results)
    for bench, corner in missing:
        print(f"wireload: {bench} at {corner} has not run", file=sys.stderr)
    failed = [key for key, result in results.items() if result["exit"] != 0]
    for bench, corner in failed:
        print(f"wireload: {bench} at {corner} failed: {results[bench, corner]['error']}", file=sys.stderr)
    print(f"wireload: {len(misses)} misses, {len(failed)} failed runs, written to {DOC.relative_to(ROOT)}")
    return 1 if failed or missing else 0


if __name__ == "__main__":
    sys.exit(main())
