"""Ring period at one band, from a few measured fine codes, for runs that stay in that band."""
import numpy as np


class LocalDco:
    def __init__(self, band, periods):
        # periods: {fine code: period in s}, with codes 0 and 63 among them
        self.band = int(band)
        codes = sorted(int(code) for code in periods)
        if not codes or codes[0] != 0 or codes[-1] != 63:
            raise ValueError("the band's fine codes 0 and 63 must be measured")
        self.codes = np.array(codes, dtype=float)
        self.periods = np.array([periods[code] if code in periods else periods[str(code)] for code in codes])
        if np.any(np.diff(self.periods) <= 0):
            raise ValueError("the measured periods do not rise with the fine code")

    def period(self, band, fine):
        if int(band) != self.band:
            raise ValueError(f"this model knows band {self.band} only, not {band}")
        if not 0 <= fine <= 63:
            raise ValueError(f"fine code {fine} out of range")
        return float(np.interp(fine, self.codes, self.periods))

    def fine_step(self, band):
        return (self.periods[-1] - self.periods[0]) / 63
