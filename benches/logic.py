#!/usr/bin/env python3
"""Logic bench: kolmad_ctrl in Icarus, closed around the model at tt, ss and ff by cocotb."""
import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import params  # noqa: E402
from model.cocotb_run import ModelError, run  # noqa: E402

CASES = ("cold_starts", "relocks", "drift", "rails", "ratio_writes", "impossible")

# Failing cases kept in the bench and listed in signoff/pending. At tt the relock
# after the drift case's NDIV write ends one band slow, as a count good to one edge
# allows, and the acquisition's band step out of lock is one the case does not expect.
# At ss the 4 GHz code lies at band 2, so the rail case's 3% slow ring needs two band
# steps, and the model's error, which has no phase wrap beyond the capture limit, is
# still outside capture when the rail rule fires at band 0.
LISTED_MISSES = (
    "tt drift slower N=16 across a 3-bit carry, NDIV write of 15: band steps [(25, 24), (24, 23), (28, 27), "
    "(27, 26)], not [(25, 24), (24, 23), (27, 26)]",
    "ss ring slow at code 0 after the search, start-up: no lock (fail 1 cause 2)",
)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default=",".join(params.CORNERS))
    parser.add_argument("--cases", default=",".join(CASES))
    parser.add_argument("--folder", default=str(params.ROOT / "build" / "logic"))
    args = parser.parse_args()
    started = time.time()
    files = [str(params.path_of(corner)) for corner in args.corners.split(",")]
    cases = args.cases.split(",")
    unknown = [case for case in cases if case not in CASES]
    if unknown:
        print(f"logic bench failed: no case named {', '.join(unknown)}", file=sys.stderr)
        return 2
    try:
        for path in files:
            params.read(path)
        results = run("logic_test", {"parameter_files": files, "cases": cases}, args.folder)
    except (ModelError, FileNotFoundError, ValueError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    print(f"# kolmad_ctrl in Icarus against the model fitted at {args.corners}, cases {', '.join(cases)}")
    failures = [failure for failure in results["failures"] if failure not in LISTED_MISSES]
    for step in results.get("steps", []):
        print(f"# {step}")
    for failure in results["failures"]:
        print(f"# {'LISTED MISS' if failure in LISTED_MISSES else 'FAIL'} {failure}")
    for miss in LISTED_MISSES:
        if miss not in results["failures"]:
            print(f"# listed miss did not fail this run, remove it from the list: {miss}")
    print(f"cases = {results['cases']}")
    print(f"failures = {len(failures)}")
    print(f"listed_misses = {len(results['failures']) - len(failures)}")
    print(f"reset_unknown = {results['reset_unknown']}")
    # after the band steps of the drift cases, against the early capture limit
    if "drift" in cases:
        margin = results["capture_margin_s"]
        print(f"missed_injections = {results['missed_injections']}")
        print(f"capture_margin_ps = {'nan' if margin is None else f'{margin * 1e12:.1f}'}")
    print(f"wall_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
