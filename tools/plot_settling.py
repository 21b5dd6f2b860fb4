#!/usr/bin/env python3
"""Plot the loop's settling from the preset, transistors and model, from loop.py --trace."""
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    if len(sys.argv) != 3:
        print("usage: plot_settling.py TRACE.json OUT.png", file=sys.stderr)
        return 2
    trace = json.loads(Path(sys.argv[1]).read_text())
    transistor = trace["transistor_deviation_ps"]
    model = trace["model_deviation_ps"]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True, dpi=100)
    top.plot(range(1, len(transistor) + 1), transistor, "o-", markersize=3, label="transistors")
    top.plot(range(1, len(model) + 1), model, "s--", markersize=3, label="model")
    top.axhline(trace["skew_ps"], color="grey", linewidth=0.8, label="static skew (skew run)")
    top.set_ylabel("injected cycle deviation (ps)")
    top.legend(fontsize=8)
    bottom.step(range(1, len(trace["transistor_code"]) + 1), trace["transistor_code"], where="mid")
    bottom.set_ylabel("fine code")
    bottom.set_xlabel("reference interval")
    figure.suptitle(f"kolmad settling from the 20 ps preset, N = {trace['ratio']}, corner {trace['corner']}, "
                    f"band {trace['band']}", fontsize=9)
    figure.tight_layout()
    Path(sys.argv[2]).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(sys.argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main())
