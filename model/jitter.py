"""Deterministic jitter in lock from the model, for a given static skew."""
import numpy as np

from model.agreement import CAPTURE_LIMIT
from model.cocotb_run import ModelError, run
from model.mdll import REFERENCE

INTERVALS = 60
WINDOW = 10


def dj_in_lock(periods, band, ratio, skew, folder):
    """Spread of every output period over the last WINDOW intervals of a settled run.

    periods: {fine code: period in s} at the band, codes 0 and 63 among them. The
    run starts at the code nearest the lock, so it settles within a few cycles.
    Each interval holds ratio - 1 natural periods and the injected one, which is
    longer than the others by the injected cycle's deviation.
    """
    codes = sorted(periods)
    target = (REFERENCE - skew) / ratio
    start = min(range(64), key=lambda code: abs(np.interp(code, codes, [periods[c] for c in codes]) - target))
    given = {"band": int(band), "fine": int(start), "ratio": int(ratio), "intervals": INTERVALS,
             "periods": {str(code): value for code, value in periods.items()},
             "skew_s": float(skew), "capture_limit_s": CAPTURE_LIMIT, "codes": True}
    hdl = {"RESET_CTRL": 1, "RESET_NDIV": int(ratio), "RESET_BAND_OVR": 0x8000 | int(band),
           "RESET_FINE_OVR": 0x8000 | int(start)}
    results = run("preset_test", given, folder, hdl_parameters=hdl)
    deviations = np.array(results["deviation_s"][-WINDOW:])
    fines = results["codes"][-WINDOW:]
    if deviations.size < WINDOW or len(fines) < WINDOW:
        raise ModelError("the model run is shorter than the jitter window")
    natural = np.array([np.interp(code, codes, [periods[c] for c in codes]) for code in fines])
    every = np.concatenate([natural, natural + deviations])
    return {"dj_pp_ps": float(np.ptp(every) * 1e12), "codes": sorted(set(int(code) for code in fines))}
