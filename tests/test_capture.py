"""The capture sweep's edge test and the bisection of the early capture limit, on edges with known answers."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import capture  # noqa: E402
import spice  # noqa: E402

RATIO = 16
PERIOD = 250e-12
HELD_DELAY = 150e-12
PS = 1e-12


def ring_edges(held, cases, landings):
    """p0 rises of a ring that restarts from each held edge and ends its count at the landing."""
    rises = []
    for start, case, landing in zip(held, cases, landings):
        rises += list(start + HELD_DELAY + PERIOD * np.arange(RATIO))
        rises.append(case + landing)
    return np.array(sorted(rises))


def sweep_case(error, follows, offset=3 * PS):
    """One held edge and one case early by error: p0 lands at the held delay when it
    follows, else offset after the ring's own edge."""
    held = np.array([1e-9])
    cases = held + RATIO * PERIOD - error
    landing = HELD_DELAY if follows else HELD_DELAY + error + offset
    return ring_edges(held, cases, [landing]), held, cases


# Edge test

@pytest.mark.parametrize("error", [-2 * PS, 0.0, 4 * PS, 10 * PS])
def test_a_followed_reference_keeps_the_held_delay(error):
    rises, held, cases = sweep_case(error, True)
    results, held_delay, _ = capture.follow_cases(rises, held, cases, RATIO, [PERIOD])
    assert held_delay == pytest.approx(HELD_DELAY)
    assert results[0]["follows"]
    assert results[0]["count"] == RATIO
    assert results[0]["error"] == pytest.approx(error, abs=1e-15)
    assert results[0]["delay"] == pytest.approx(HELD_DELAY)


@pytest.mark.parametrize("error, offset", [(4 * PS, 3 * PS), (10 * PS, 2.3 * PS), (-2 * PS, -2 * PS),
                                           (1.5 * PS, -3 * PS)])
def test_an_edge_that_follows_the_ring_is_lost(error, offset):
    # the ring's own edge, after or before the reference's place
    rises, held, cases = sweep_case(error, False, offset)
    results, _, _ = capture.follow_cases(rises, held, cases, RATIO, [PERIOD])
    assert not results[0]["follows"]
    assert results[0]["delay"] - HELD_DELAY == pytest.approx(error + offset)
    assert results[0]["error"] == pytest.approx(error, abs=1e-15)


def test_the_tolerance_is_one_picosecond_either_side():
    for offset, follows in ((0.9 * PS, True), (-0.9 * PS, True), (1.1 * PS, False), (-1.1 * PS, False)):
        held = np.array([1e-9])
        cases = held + RATIO * PERIOD
        rises = ring_edges(held, cases, [HELD_DELAY + offset])
        results, _, _ = capture.follow_cases(rises, held, cases, RATIO, [PERIOD])
        assert results[0]["follows"] is follows


def test_a_wrong_count_is_lost_even_at_the_held_delay():
    rises, held, cases = sweep_case(0.0, True)
    # one ring edge dropped between the held edge and the case
    rises = np.delete(rises, 5)
    results, _, _ = capture.follow_cases(rises, held, cases, RATIO, [PERIOD])
    assert results[0]["count"] == RATIO - 1
    assert not results[0]["follows"]


def test_the_error_comes_from_the_measured_period():
    # a ring 0.6 ps a period slower than the schedule assumed: the case is 9.6 ps
    # further early than placed
    held = np.array([1e-9])
    cases = held + RATIO * PERIOD
    rises = ring_edges(held, cases, [HELD_DELAY])
    results, _, _ = capture.follow_cases(rises, held, cases, RATIO, [PERIOD + 0.6 * PS])
    assert results[0]["error"] == pytest.approx(9.6 * PS)


def test_the_held_delay_is_the_median_of_the_held_edges():
    held = np.array([1e-9, 10e-9, 20e-9])
    cases = held + RATIO * PERIOD
    rises = []
    for start, extra in zip(held, (0.0, 0.4 * PS, 5 * PS)):
        rises += list(start + HELD_DELAY + extra + PERIOD * np.arange(RATIO))
        rises.append(start + RATIO * PERIOD + HELD_DELAY)
    results, held_delay, held_delays = capture.follow_cases(np.sort(rises), held, cases, RATIO, [PERIOD] * 3)
    assert held_delay == pytest.approx(HELD_DELAY + 0.4 * PS)
    assert held_delays == pytest.approx(HELD_DELAY + np.array([0.0, 0.4, 5.0]) * PS)


@pytest.mark.parametrize("rises, held, cases, periods", [
    (None, [1e-9], [5e-9], [PERIOD]),
    ([1e-9, 2e-9, float("nan")], [1e-9], [5e-9], [PERIOD]),
    ([1.15e-9, 1.4e-9], [1e-9], [5e-9], [PERIOD, PERIOD]),
    ([1.15e-9, 1.4e-9], [1e-9], [0.5e-9], [PERIOD]),
    ([1.15e-9, 1.4e-9], [1e-9], [5e-9], [0.0]),
])
def test_the_edge_test_refuses_missing_or_garbled_edges(rises, held, cases, periods):
    with pytest.raises(ValueError):
        capture.follow_cases(rises, held, cases, RATIO, periods)


def test_a_case_without_a_p0_edge_fails():
    rises, held, cases = sweep_case(0.0, True)
    with pytest.raises(ValueError, match="no p0 rise"):
        capture.follow_cases(rises[:-1], held, cases, RATIO, [PERIOD])
    with pytest.raises(ValueError, match="held edge"):
        capture.follow_cases(rises[rises > 1.2e-9], held, cases, RATIO, [PERIOD])


def test_flag_errors_count_both_disagreements():
    cases = [{"follows": True}, {"follows": False}, {"follows": True}, {"follows": False}]
    assert capture.flag_errors(cases, [True, False, True, False]) == 0
    assert capture.flag_errors(cases, [False, True, True, False]) == 2
    assert capture.flag_errors(cases, [True, True, True, True]) == 2


def test_sweep_schedule_places_each_case_from_its_held_edge():
    edges = capture.sweep_schedule(PERIOD, RATIO, 5e-9, errors=(-2 * PS, 10 * PS))
    restart, held1, case1, held2, case2 = edges
    assert held1 - restart == pytest.approx(RATIO * PERIOD + capture.HOLD_LATE)
    assert case1 - held1 == pytest.approx(RATIO * PERIOD + 2 * PS)
    assert held2 - case1 == pytest.approx(RATIO * PERIOD + capture.HOLD_LATE)
    assert case2 - held2 == pytest.approx(RATIO * PERIOD - 10 * PS)


def test_free_period_of_a_known_clock():
    t = np.linspace(0, 5e-9, 5001)
    v = 0.35 + 0.35 * np.sin(2 * np.pi * t / PERIOD)
    assert capture.free_period(t, v, 0.35, 1e-9, 4e-9) == pytest.approx(PERIOD, rel=1e-4)
    with pytest.raises(ValueError, match="free p0 rises"):
        capture.free_period(t, v, 0.35, 1e-9, 1.5e-9)


# Trials on the whole top, with ngspice replaced by written vectors

def pulses(t, rises, width):
    """0.7 V pulses of the given width with 10 ps ramps, crossing half the supply at each rise."""
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - 5e-12, 0.0), (rise + 5e-12, 0.7), (rise + width - 5e-12, 0.7),
                   (rise + width + 5e-12, 0.0)]
    times, values = zip(*points)
    return np.interp(t, times, values)


def write_trial(folder, rises, references, capt_high, end, garble=False):
    t = np.arange(0, end, 0.5e-12)
    p0 = pulses(t, rises, PERIOD / 2)
    ref = pulses(t, references, 2e-9)
    capt = np.full_like(t, 0.7 if capt_high else 0.0)
    rows = np.column_stack([t, p0, t, ref, t, capt])
    text = "\n".join(" ".join(f"{x:.12g}" for x in row) for row in rows)
    if garble:
        text = text.replace("0.7", "x", 1)
    (folder / "edges.txt").write_text(text + "\n")


def fake_trial(monkeypatch, tmp_path, early, follows, capt_high, garble=False, drop_reference=False):
    """A trial whose ring runs early / RATIO slow of the reference period."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def run(make_deck, folder, tstop, steps):
        period = (capture.REFERENCE + early) / RATIO
        start = capture.FREE_CYCLES * period
        restart = start + capture.REFERENCE / 8
        held = restart + RATIO * period + 2 * capture.HOLD_LATE
        case = held + capture.REFERENCE
        free = list(PERIOD / 4 + period * np.arange(int(restart / period)))
        rises = free + list(held + HELD_DELAY + period * np.arange(RATIO))
        rises.append(case + HELD_DELAY + (0.0 if follows else early + 3 * PS))
        references = [restart, held] if drop_reference else [restart, held, case]
        write_trial(Path(folder), np.array(sorted(rises)), references, capt_high, tstop, garble)
        return f"{spice.CPU_LINE}2.0\n", steps[0]

    monkeypatch.setattr(spice, "run_with_retries", run)
    return capture.early_trial("trial", 1, 40, RATIO, 0.7, (capture.REFERENCE + early) / RATIO)


def test_written_trials_judge_the_edge_and_the_flag(monkeypatch, tmp_path):
    result = fake_trial(monkeypatch, tmp_path, 30 * PS, True, True)
    assert result["follows"] and result["capt"]
    assert result["error"] == pytest.approx(30 * PS, abs=0.1 * PS)
    assert result["delay"] == pytest.approx(HELD_DELAY, abs=0.1 * PS)
    result = fake_trial(monkeypatch, tmp_path, 30 * PS, False, True)
    assert not result["follows"] and result["capt"]
    assert result["delay"] - HELD_DELAY == pytest.approx(33 * PS, abs=0.1 * PS)


def test_a_garbled_or_short_trial_fails(monkeypatch, tmp_path):
    with pytest.raises(ValueError):
        fake_trial(monkeypatch, tmp_path, 30 * PS, True, True, garble=True)
    with pytest.raises(ValueError, match="reference edges"):
        fake_trial(monkeypatch, tmp_path, 30 * PS, True, True, drop_reference=True)


def test_a_missing_vector_file_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(spice, "run_with_retries", lambda make_deck, folder, tstop, steps: (
        f"{spice.CPU_LINE}1.0\n", steps[0]))
    with pytest.raises(spice.SimulationError, match="missing"):
        capture.early_trial("trial", 1, 40, RATIO, 0.7, PERIOD)


# Bisection

class Band:
    """A band whose ring runs 'step' seconds a reference cycle slow per fine code."""

    def __init__(self, step):
        self.step = step

    def period(self, band, code):
        return (capture.REFERENCE + code * self.step) / RATIO


def bisect(monkeypatch, step, limit, offset=0.0, trials=capture.TRIALS):
    """The bisection against a ring whose trials follow up to limit; the top runs
    offset a period away from the table."""
    runs = []

    def trial(name, band, fine, ratio, vdd, period_guess):
        runs.append(fine)
        error = fine * step + RATIO * offset
        return dict(fine=fine, error=error, follows=error <= limit, capt=error <= limit, delay=HELD_DELAY,
                    count=RATIO, period=period_guess, held_delay=HELD_DELAY, cpu=1.0)

    monkeypatch.setattr(capture, "early_trial", trial)
    low, high, results, cpu = capture.early_limit("test", Band(step), 18, RATIO, 0.7, offset, trials=trials)
    return low, high, cpu, runs


def test_the_first_trial_is_at_the_lower_bound(monkeypatch):
    low, high, cpu, runs = bisect(monkeypatch, 1e-12, 47e-12)
    assert runs == [20, 50, 35]
    assert (low, high) == (pytest.approx(35e-12), pytest.approx(50e-12))
    assert low <= 47e-12 < high
    assert cpu == 3.0


def test_the_lower_bound_follows_the_measured_offset(monkeypatch):
    # the top runs 0.5 ps a period fast of the table: code 28 gives 20 ps
    low, high, cpu, runs = bisect(monkeypatch, 1e-12, 47e-12, offset=-0.5e-12, trials=1)
    assert runs == [28]
    assert low == pytest.approx(20e-12)
    assert math.isnan(high)


def test_every_trial_lost_fails(monkeypatch):
    with pytest.raises(ValueError, match="no trial"):
        bisect(monkeypatch, 1e-12, 10e-12)
    with pytest.raises(ValueError, match="no trial"):
        bisect(monkeypatch, 1e-12, -1.0)


def test_the_bisection_stops_at_the_end_code_of_a_short_band(monkeypatch):
    # the band's slowest code is 31.5 ps slow: every trial above it lands on code 63
    low, high, cpu, runs = bisect(monkeypatch, 0.5e-12, 47e-12)
    assert runs == [40, 63]
    assert low == pytest.approx(31.5e-12)
    assert math.isnan(high)
    assert cpu == 2.0
