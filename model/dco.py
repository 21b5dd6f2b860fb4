"""Ring period against band and fine code, from a line table of carry-type steps.

Both banks are binary. A step from code c to c + 1 switches on bit k and off
every bit below it, where k is the number of trailing ones of c, so the line
table's carry-type steps pin down a weight for every bit:

    T(b, 0) = T(0, 0) + sum_i b_i w_i + r(b)

The weights are a least-squares fit over every band the table holds at that
fine end. The residual r(b) is what superposition misses (the switch
resistance hides part of each capacitor at fast bands, so steps grow with the
band); it is kept at the measured bands and interpolated between them. The
band bank is fitted at fine 0 and at 63, and between the fine ends the period
follows the fine bank's own binary shape:

    T(b, f) = T(b, 0) + (T(b, 63) - T(b, 0)) * shape(f)
"""
import numpy as np
from scipy.optimize import lsq_linear

BAND_BITS = 7
FINE_BITS = 6
BAND_MAX = (1 << BAND_BITS) - 1
FINE_MAX = (1 << FINE_BITS) - 1


def bits_of(codes, bits):
    codes = np.asarray(codes, dtype=int)
    return ((codes[:, None] >> np.arange(bits)) & 1).astype(float)


def fit_bank(codes, periods, bits):
    """Base period, bit weights and residuals for a binary bank.

    The code 0 must be among the points. Weights are kept positive.
    """
    codes = np.asarray(codes, dtype=int)
    periods = np.asarray(periods, dtype=float)
    if codes.size != periods.size or 0 not in codes:
        raise ValueError("the bank's points must include code 0")
    if np.unique(codes).size != codes.size:
        raise ValueError("a code appears twice")
    base = float(periods[codes == 0][0])
    on = bits_of(codes, bits)
    used = on.any(axis=0)
    if not used.all():
        raise ValueError(f"no point switches bit {int(np.flatnonzero(~used)[0])}")
    scale = float(np.ptp(periods)) or 1.0
    solution = lsq_linear(on, (periods - base) / scale, bounds=(0, np.inf))
    weights = solution.x * scale
    residual = periods - (base + on @ weights)
    order = np.argsort(codes)
    return base, weights, codes[order], residual[order]


class Dco:
    """Period in seconds at any band and fine code."""

    def __init__(self, fast, slow, fine_weights):
        # fast, slow: (base, weights, residual codes, residuals) at fine 0 and 63
        self.fast_fit = fast
        self.slow_fit = slow
        shape = np.asarray(fine_weights, dtype=float)
        if shape.size != FINE_BITS or np.any(shape <= 0):
            raise ValueError("the fine shape needs 6 positive weights")
        self.fine_weights = shape / shape.sum()
        codes = np.arange(BAND_MAX + 1)
        self.fast = self._bank(fast, codes)
        self.slow = self._bank(slow, codes)
        if np.any(self.slow <= self.fast):
            raise ValueError("the fine bank must slow the ring at every band")
        self.shape = bits_of(np.arange(FINE_MAX + 1), FINE_BITS) @ self.fine_weights

    @staticmethod
    def _bank(fit, codes):
        base, weights, measured, residual = fit
        return base + bits_of(codes, BAND_BITS) @ np.asarray(weights) + np.interp(codes, measured, residual)

    def period(self, band, fine):
        band = int(band)
        fine = int(fine)
        if not (0 <= band <= BAND_MAX and 0 <= fine <= FINE_MAX):
            raise ValueError(f"code out of range: band {band}, fine {fine}")
        return self.fast[band] + (self.slow[band] - self.fast[band]) * self.shape[fine]

    def fine_step(self, band):
        """Mean fine step at a band, in seconds."""
        return (self.slow[band] - self.fast[band]) / FINE_MAX

    @classmethod
    def from_table(cls, table, fine_band=None):
        """Fit from a line table {(band, fine): period in s} that holds band 0 and the
        band carry types at fine 0 and 63, and the fine carry types at one band."""
        fits = []
        for end in (0, FINE_MAX):
            points = sorted((band, period) for (band, fine), period in table.items() if fine == end)
            if len(points) < BAND_BITS + 1:
                raise ValueError(f"the table holds {len(points)} bands at fine {end}, at least 8 needed")
            fits.append(fit_bank([band for band, _ in points], [period for _, period in points], BAND_BITS))
        if fine_band is None:
            counts = {}
            for band, _ in table:
                counts[band] = counts.get(band, 0) + 1
            fine_band = max(sorted(counts), key=lambda band: counts[band])
        points = sorted((fine, period) for (band, fine), period in table.items() if band == fine_band)
        _, fine_weights, _, _ = fit_bank([fine for fine, _ in points], [period for _, period in points], FINE_BITS)
        return cls(fits[0], fits[1], np.maximum(fine_weights, 1e-18))

    def to_dict(self):
        def one(fit):
            base, weights, codes, residual = fit
            return {"base_s": float(base), "weights_s": [float(x) for x in weights],
                    "codes": [int(x) for x in codes], "residual_s": [float(x) for x in residual]}
        return {"fine_0": one(self.fast_fit), "fine_63": one(self.slow_fit),
                "fine_weights": [float(x) for x in self.fine_weights]}

    @classmethod
    def from_short_table(cls, table, shape_band=None):
        return from_short_table(table, shape_band)

    @classmethod
    def from_dict(cls, data):
        def one(part):
            return (part["base_s"], np.array(part["weights_s"]), np.array(part["codes"], dtype=int),
                    np.array(part["residual_s"]))
        if "span" in data:
            if "fine_upper_weights" not in data:
                raise ValueError("a short-table fit needs fine_upper_weights")
            return ShortTableDco(one(data["fine_0"]), data["span"]["bands"], data["span"]["span_s"],
                                 data["fine_weights"], data["fine_upper_weights"])
        return cls(one(data["fine_0"]), one(data["fine_63"]), data["fine_weights"])


class ShortTableDco(Dco):
    """A Dco from a short table: the band bank at fine 0, the fine span at a few bands
    (interpolated between them), and the fine shape from codes 0, 31, 32 and 63 at one band.

    The varactor's step grows with the code (at ss, band 1: 0.144 ps a code below
    the MSB, 0.150 above it), so the five low bits take one set of weights with
    the MSB off and another with it on:

        shape(f) = (sum_k f_k (f_5 u_k + (1 - f_5) l_k) + f_5 m) / (m + sum_k u_k)
    """

    def __init__(self, fast, span_bands, spans, fine_weights, upper_weights):
        self.fast_fit = fast
        codes = np.arange(BAND_MAX + 1)
        self.fast = self._bank(fast, codes)
        self.span_bands = [int(band) for band in span_bands]
        self.spans = [float(span) for span in spans]
        self.slow = self.fast + np.interp(codes, self.span_bands, self.spans)
        shape = np.asarray(fine_weights, dtype=float)
        upper = np.asarray(upper_weights, dtype=float)
        if shape.size != FINE_BITS or np.any(shape <= 0):
            raise ValueError("the fine shape needs 6 positive weights")
        if upper.size != FINE_BITS - 1 or np.any(upper <= 0):
            raise ValueError("the fine shape needs 5 positive weights for the low bits with the MSB on")
        total = shape[-1] + upper.sum()
        self.fine_weights = shape / total
        self.upper_weights = upper / total
        bits = bits_of(np.arange(FINE_MAX + 1), FINE_BITS)
        msb = bits[:, -1]
        low = bits[:, :-1]
        self.shape = (low @ self.upper_weights) * msb + (low @ self.fine_weights[:-1]) * (1 - msb) \
            + msb * self.fine_weights[-1]

    def to_dict(self):
        base, weights, codes, residual = self.fast_fit
        return {"fine_0": {"base_s": float(base), "weights_s": [float(x) for x in weights],
                           "codes": [int(x) for x in codes], "residual_s": [float(x) for x in residual]},
                "span": {"bands": self.span_bands, "span_s": self.spans},
                "fine_weights": [float(x) for x in self.fine_weights],
                "fine_upper_weights": [float(x) for x in self.upper_weights]}


def from_short_table(table, shape_band=None):
    """Fit a ShortTableDco; see its docstring for what the table must hold.

    Without a shape band the fine code is taken as binary, which is good enough
    to find a band but not to fit the loop.
    """
    fast_points = sorted((band, period) for (band, fine), period in table.items() if fine == 0)
    fast = fit_bank([band for band, _ in fast_points], [period for _, period in fast_points], BAND_BITS)
    span_bands = sorted(band for (band, fine) in table if fine == FINE_MAX and (band, 0) in table)
    if len(span_bands) < 2 or span_bands[0] != 0 or span_bands[-1] != BAND_MAX:
        raise ValueError("the fine span must be measured at band 0, band 127 and between")
    spans = [table[band, FINE_MAX] - table[band, 0] for band in span_bands]
    if min(spans) <= 0:
        raise ValueError("a fine span is not positive")
    binary = 2.0 ** np.arange(FINE_BITS - 1)
    if shape_band is None:
        return ShortTableDco(fast, span_bands, spans, np.append(binary, 32.0), binary)
    low, below, above, high = (table.get((shape_band, code)) for code in (0, 31, 32, FINE_MAX))
    if None in (low, below, above, high) or not (low < below < above < high):
        raise ValueError(f"the fine shape needs codes 0, 31, 32 and 63 at band {shape_band}, in order")
    lower = (below - low) * binary / 31
    upper = (high - above) * binary / 31
    return ShortTableDco(fast, span_bands, spans, np.append(lower, above - low), upper)

