"""The model's settling from the loop bench's preset, against the transistor loop's."""
import math

import numpy as np

from model.cocotb_run import ModelError, run

__all__ = ["ModelError", "settling_interval", "settle"]

# The quarter period that bounds early capture at 4 GHz. A run from a fast
# preset never reaches it.
CAPTURE_LIMIT = 62.5e-12


def settling_interval(deviation_ps, window=(31, 40), tolerance_ps=5.0):
    """First interval (from 1) from which every deviation lies within tolerance of the
    window's mean, or nan when the last one does not."""
    deviation = np.asarray(deviation_ps, dtype=float)
    first, last = window
    if deviation.ndim != 1 or deviation.size < last or not np.all(np.isfinite(deviation)):
        raise ValueError(f"{deviation.size} deviations given, {last} finite ones needed")
    settled = np.abs(deviation - deviation[first - 1:last].mean()) <= tolerance_ps
    if not settled[-1]:
        return math.nan
    outside = np.flatnonzero(~settled)
    return float(outside[-1] + 2) if outside.size else 1.0


def band_periods(table, band):
    """The model's ring at one band from the loop bench's table.

    Codes 0 and 63 come from sweeps of the ring deck and the codes near the preset
    from the whole top, whose periods are shorter by up to a couple of ps. The ends
    are moved by their mean offset from the whole top at the codes near the preset,
    so the ring deck gives the span's shape and the whole top its level.
    """
    periods = {code: value for (line_band, code), value in table.items() if line_band == band}
    if 0 not in periods or 63 not in periods:
        raise ValueError(f"band {band}: fine codes 0 and 63 must be in the table")
    low, high = periods[0], periods[63]
    near = {code: value for code, value in periods.items() if code not in (0, 63)}
    if near:
        offset = float(np.mean([value - (low + (high - low) * code / 63) for code, value in near.items()]))
        low, high = low + offset, high + offset
    return {0: low, 63: high, **near}


def settle(table, band, fine, ratio, skew, transistor_ps, folder, intervals=40):
    """Run the logic against the model from the preset and compare settling intervals.

    table holds the bench's own periods {(band, fine): s}; the preset band's codes
    0 and 63 and those near the preset give the model's ring (band_periods).
    """
    periods = band_periods(table, band)
    given = {"band": int(band), "fine": int(fine), "ratio": int(ratio), "intervals": int(intervals),
             "periods": {str(code): value for code, value in periods.items()},
             "skew_s": float(skew), "capture_limit_s": CAPTURE_LIMIT}
    hdl = {"RESET_CTRL": 1, "RESET_NDIV": int(ratio), "RESET_BAND_OVR": 0x8000 | int(band),
           "RESET_FINE_OVR": 0x8000 | int(fine)}
    results = run("preset_test", given, folder, hdl_parameters=hdl)
    model_ps = np.array(results["deviation_s"]) * 1e12
    if model_ps.size < intervals:
        raise ModelError(f"the model gave {model_ps.size} injected intervals, {intervals} needed")
    model_lock = settling_interval(model_ps[:intervals])
    transistor_lock = settling_interval(np.asarray(transistor_ps)[:intervals])
    if math.isnan(model_lock) or math.isnan(transistor_lock):
        difference = math.nan
    else:
        difference = abs(model_lock - transistor_lock) / transistor_lock * 100
    return {"deviation_ps": list(model_ps[:intervals]), "model_lock_cycles": model_lock,
            "transistor_settling": transistor_lock, "settle_diff_pct": difference}
