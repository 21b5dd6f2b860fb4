"""The loop bench's preset band on codes, and its figures on written vectors, with known answers."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402


def test_both_codes_inside_keep_the_band():
    assert loop.band_move(41.5, 33) == 0
    assert loop.band_move(33, 41.5) == 0


def test_a_lock_point_past_the_top_code_needs_a_slower_band():
    # the ff run: preset at code 57, lock point about 67
    assert loop.band_move(67.0, 57) == 1
    assert loop.band_move(57, 67.0) == 1
    assert loop.band_move(61.0, 50, margin=3) == 1


def test_a_code_below_the_margin_needs_a_faster_band():
    assert loop.band_move(10.0, 2) == -1
    assert loop.band_move(2, 10.0) == -1


def test_garbled_or_impossible_codes_fail():
    with pytest.raises(ValueError):
        loop.band_move(float("nan"), 30)
    with pytest.raises(ValueError):
        loop.band_move(70.0, -5)


# Corners

@pytest.mark.parametrize("corner", ["ss_cold", "ff_hot_low", "ss_cap_low", "ff_cap_high", "tt_w2", "ss_w2", "ff_w2"])
def test_crossings_and_doubled_wires_have_their_guesses(corner):
    line = loop.line
    assert line.corner_guess(line.PERIOD_GUESS, corner, "period guess")
    assert line.corner_guess(line.BAND_STEP_NEAR_4GHZ, corner, "band step near 4 GHz") > 0
    assert loop.spice.corner_settings(corner)["name"] == corner


def test_a_corner_without_a_guess_stops_with_a_plain_message(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setenv("CORNER", "ss_cold")
    monkeypatch.delitem(loop.line.BAND_STEP_NEAR_4GHZ, "ss_cold")
    monkeypatch.setattr(loop.line, "sweep", lambda *args, **kwargs: pytest.fail("no run may start"))
    with pytest.raises(loop.spice.SimulationError, match="corner ss_cold has no band step near 4 GHz"):
        loop.preset(16, 1)
    monkeypatch.setenv("CORNER", "nowhere")
    with pytest.raises(loop.spice.SimulationError, match="corner nowhere has no period guess"):
        loop.preset(16, 1)


# Settling and jitter figures from written vectors

VDD = 0.7
PS = 1e-12


def ramps(t, rises, high, edge=20e-12):
    points, values = [], []
    for rise in rises:
        points += [rise - edge / 2, rise + edge / 2, rise + high - edge / 2, rise + high + edge / 2]
        values += [0.0, VDD, VDD, 0.0]
    return np.interp(t, points, values, left=0.0, right=0.0)


def loop_vectors(deviation_ps, stretch_ps, ratio=8):
    """Vectors of an injection-locked loop as its run folder holds them.

    Interval j's injected period is longer than its natural ones by
    deviation_ps[j], and its last natural output edge then comes stretch_ps[j]
    late. The capture flag is always high and the decision toggles every edge.
    """
    count = len(deviation_ps)
    references = loop.FIRST_EDGE + loop.REFERENCE * np.arange(count + 3)
    clk = [references[0] + 45e-12]
    for interval in range(count + 2):
        deviation = deviation_ps[interval] * PS if interval < count else 0.0
        natural = (loop.REFERENCE - deviation) / ratio
        start = references[interval] + 45e-12
        edges = start + natural * np.arange(1, ratio)
        if interval < count:
            edges[-1] += stretch_ps[interval] * PS
        clk += list(edges) + [references[interval + 1] + 45e-12]
    clk = np.array(clk)
    t = np.arange(0, references[-1] + 1e-9, 1e-12)
    decisions = np.arange(references.size) % 2

    edges = [t, ramps(t, clk, 200e-12), ramps(t, references, loop.REFERENCE / 2), ramps(t, clk - 30e-12, 200e-12)]
    logic = [t, ramps(t, references, loop.REFERENCE / 2),
             np.interp(t, references + 100e-12, decisions * VDD, left=0.0), np.full(t.size, VDD)]
    logic += [np.zeros(t.size)] * 8
    supply = [t, np.full(t.size, -1e-3), np.full(t.size, VDD)]
    return {"edges.txt": edges, "logic.txt": logic, "supply.txt": supply}


@pytest.fixture
def written(monkeypatch):
    def write(deviation_ps, stretch_ps):
        vectors = loop_vectors(deviation_ps, stretch_ps)
        monkeypatch.setattr(loop.spice, "read_vectors", lambda path: vectors[Path(path).name])
    return write


@pytest.mark.parametrize("size", [11.0, -2.0])
def test_settling_reports_the_long_last_cycle(written, size):
    deviation = [20.0 - 2.5 * k for k in range(9)] + [-3.0, -5.5] * 15 + [-3.0]
    stretch = [0.0] * 40
    stretch[33] = size
    stretch[12] = 20.0
    written(deviation, stretch)
    result, trace = loop.analyse_settling(Path("run"), 8, VDD, -4.5e-12)

    assert result["last_cycle_excess_ps"] == pytest.approx(size, abs=0.01)
    assert trace["last_cycle_excess_ps"][33] == pytest.approx(size, abs=0.01)
    assert trace["last_cycle_excess_ps"][12] == pytest.approx(20.0, abs=0.01)
    settled = np.mean(trace["deviation_ps"][-10:])
    assert result["zero_distance_ps"] == pytest.approx(settled + 4.5, abs=1e-9)
    assert result["lock_cycles"] == 35.0


def test_settling_locks_with_a_steady_last_cycle_on_the_skew_zero(written):
    deviation = [20.0 - 2.5 * k for k in range(9)] + [-3.0, -5.5] * 15 + [-3.0]
    written(deviation, [0.0] * 40)
    result, _ = loop.analyse_settling(Path("run"), 8, VDD, -4.5e-12)
    assert result["last_cycle_excess_ps"] == pytest.approx(0.0, abs=0.01)
    assert result["zero_distance_ps"] == pytest.approx(0.25, abs=0.01)
    assert result["lock_cycles"] == 9.0

    # the same run judged against a zero 12 ps away is not in lock
    result, _ = loop.analyse_settling(Path("run"), 8, VDD, -16.5e-12)
    assert result["zero_distance_ps"] == pytest.approx(12.25, abs=0.01)
    assert math.isnan(result["lock_cycles"])


def test_jitter_run_reports_its_own_window(written):
    stretch = [0.0] * 12
    stretch[0], stretch[4], stretch[11] = 9.0, 1.5, -7.0
    written([-4.0] * 12, stretch)
    jitter, _, _ = loop.analyse_jitter(Path("run"), 8, VDD)
    assert jitter["jitter_last_cycle_excess_ps"] == pytest.approx(1.5, abs=0.01)
