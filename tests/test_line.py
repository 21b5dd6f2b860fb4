"""The line bench's windows hold the edges that their settle and count periods need."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import line  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402


def ring(settings, corner, scale, phase):
    """A ring whose period in each window is the guess times scale, with no jump of phase."""
    starts, windows, kinds, tstop = line.timeline(settings, corner)
    shortest = min(line.guess_ps(corner, *code) for code in settings) * 1e-12 * scale
    t = np.arange(0.0, tstop, shortest / 40)
    index = np.searchsorted(np.array(starts[1:]), t, side="right")
    periods = np.array([line.guess_ps(corner, *code) * 1e-12 * scale for code in settings])[index]
    cycles = phase + np.concatenate([[0.0], np.cumsum(np.diff(t) / periods[:-1])])
    return t, np.sin(2 * np.pi * cycles), windows, kinds


def measured(settings, corner, scale, phase):
    t, v, windows, kinds = ring(settings, corner, scale, phase)
    periods = [0.0] * len(windows)
    for kind in (line.BAND_WINDOW, line.FINE_WINDOW):
        numbers = [number for number, each in enumerate(kinds) if each is kind]
        if numbers:
            found = measure.window_periods(t, v, 0.0, [windows[number] for number in numbers],
                                           settle=kind["settle"], count=kind["count"])
            for number, period in zip(numbers, found):
                periods[number] = period
    return periods


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_windows_hold_a_ring_slower_than_its_guess(corner):
    # the guesses run long at band 0; a ring 1% slower than its guess still fits
    for group in line.chunks(line.ci_settings(), corner):
        for phase in (0.0, 0.3, 0.7):
            periods = measured(group, corner, 1.01, phase)
            expected = [line.guess_ps(corner, *code) * 1.01e-12 for code in group]
            assert np.allclose(periods, expected, rtol=1e-4)


def test_windows_fail_a_ring_far_slower_than_its_guess():
    # the fine windows keep about 4% to spare at the fastest setting, so a ring
    # 6% slower than the guess there must fail the bench rather than read short
    group = line.chunks(line.ci_settings(), "tt")[0]
    with pytest.raises(ValueError, match="rising crossings"):
        for phase in (0.0, 0.3, 0.7, 0.95):
            measured(group, "tt", 1.06, phase)


def test_every_corner_has_a_guess_and_an_unknown_one_fails():
    for name in ("tt", "ss", "ff", "tt_w2", "ss_w2", "ff_w2") + tuple(c["name"] for c in spice.CROSSINGS):
        spice.corner_settings(name)
        assert line.guess_ps(name, 0, 0) > 100
    # doubled wires run slower than their locked corner
    for name in ("tt", "ss", "ff"):
        assert line.guess_ps(name + "_w2", 0, 0) > 1.04 * line.guess_ps(name, 0, 0)
    with pytest.raises(spice.SimulationError, match="nokit"):
        line.guess_ps("nokit", 0, 0)
