#!/usr/bin/env python3
"""Divider bench: the counter clocked at the ring's fastest period.

The band search runs the ring free at any band, so the counter must divide by N
at every band, and the fastest band leaves its flops the least time. It is
clocked through ring-stage drivers with 20 fF nodes at the corner's band 0
fine 0 period, from a short sweep of the ring, at N = 16, whose wrap value (0)
uses every bit of the count. make counter runs N = 8 as well.
"""
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import counter  # noqa: E402
import line  # noqa: E402
import spice  # noqa: E402

RATIOS = (16,)


def main():
    started = time.time()
    try:
        table, cpu, _, _ = line.sweep([(0, 0)], 1, "divider_fastest")
        errors = 0
        for code in ((0, 0),):
            for ratio in RATIOS:
                wrong, _, counts, seconds = counter.division_run(ratio, 1e-9 / table[code])
                print(f"# band {code[0]} fine {code[1]} ({1e-9 / table[code]:.3f} GHz), N = {ratio}: counts {counts}")
                errors += wrong
                cpu += seconds
    except (spice.SimulationError, counter.MeasurementError, ValueError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        return 1
    print(f"# corner {spice.corner_name()}: counter on transistors, clocked from ring-stage drivers")
    print(f"div_errors = {errors}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"wall_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
