"""The capture bench's bisection of the early capture limit, on a ring with a known answer."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import capture  # noqa: E402

RATIO = 16


class Band:
    """A band whose ring runs 'step' seconds a reference cycle slow per fine code."""

    def __init__(self, step):
        self.step = step

    def period(self, band, code):
        return (capture.REFERENCE + code * self.step) / RATIO


def bisect(monkeypatch, step, limit):
    runs = []

    def clean(name, band, fine, ratio, vdd):
        runs.append(fine)
        return fine * step <= limit, 1.0

    monkeypatch.setattr(capture, "early_clean", clean)
    low, high, cpu = capture.early_limit("test", Band(step), 18, RATIO, 0.7)
    return low, high, cpu, runs


def test_bisection_brackets_a_known_limit(monkeypatch):
    low, high, cpu, runs = bisect(monkeypatch, 1e-12, 47e-12)
    assert runs == [50, 35, 42]
    assert (low, high) == (pytest.approx(42e-12), pytest.approx(50e-12))
    assert low <= 47e-12 < high
    assert cpu == 3.0


def test_bisection_stops_at_the_end_code_of_a_short_band(monkeypatch):
    # the band's slowest code is 31.5 ps slow: every trial above it lands on code 63
    low, high, cpu, runs = bisect(monkeypatch, 0.5e-12, 47e-12)
    assert runs == [63]
    assert (low, high) == (pytest.approx(31.5e-12), pytest.approx(80e-12))
    assert cpu == 1.0
