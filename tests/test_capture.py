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


RESTART_DELAY = HELD_DELAY + 1 * PS


def ring_edges(restarts, cases, landings):
    """p0 rises of a ring that takes its phase from each restart edge and ends its
    count at the case plus the landing (None: at its own edge)."""
    rises = []
    for start, case, landing in zip(restarts, cases, landings):
        rises += list(start + RESTART_DELAY + PERIOD * np.arange(RATIO))
        rises.append(start + RESTART_DELAY + RATIO * PERIOD if landing is None else case + landing)
    return np.array(sorted(rises))


def sweep(errors, landings):
    """A late case (2 ps, held at the held delay) and cases early by errors with their landings."""
    restarts = 1e-9 + 10e-9 * np.arange(len(errors) + 1)
    cases = restarts + RATIO * PERIOD - np.array([-2 * PS] + list(errors))
    rises = ring_edges(restarts, cases, [HELD_DELAY] + list(landings))
    return capture.follow_cases(rises, restarts, cases, RATIO, [PERIOD] * cases.size)


# Edge test

@pytest.mark.parametrize("error", [-1 * PS, 0.0, 4 * PS, 10 * PS, 40 * PS])
def test_a_followed_reference_keeps_the_held_delay(error):
    results, held_delay, restart_delays = sweep([error], [HELD_DELAY])
    assert held_delay == pytest.approx(HELD_DELAY)
    assert restart_delays == pytest.approx([RESTART_DELAY, RESTART_DELAY])
    late, case = results
    assert late["follows"] and case["follows"]
    assert late["error"] == pytest.approx(-2 * PS, abs=1e-15)
    assert case["error"] == pytest.approx(error, abs=1e-15)
    assert case["count"] == RATIO
    assert case["delay"] == pytest.approx(HELD_DELAY)


@pytest.mark.parametrize("error, offset", [(4 * PS, 3 * PS), (10 * PS, 2.3 * PS), (1.5 * PS, 2 * PS), (6 * PS, -1 * PS),
                                           (40 * PS, 3 * PS)])
def test_an_edge_that_follows_the_ring_is_lost(error, offset):
    # the ring's own edge would land error + 1 ps (the restart's longer delay)
    # after the held delay; the lost edge comes offset from there
    landing = HELD_DELAY + error + 1 * PS + offset
    results, _, _ = sweep([error], [landing])
    assert not results[1]["follows"]
    assert results[1]["delay"] - HELD_DELAY == pytest.approx(error + 1 * PS + offset)
    assert results[1]["error"] == pytest.approx(error, abs=1e-15)


def test_the_tolerance_widens_with_the_early_amount():
    # 1 ps at the held case's error, and a tenth of each ps beyond it
    for error, offset, follows in ((-2 * PS, 0.9 * PS, True), (-2 * PS, -1.1 * PS, False),
                                   (8 * PS, -1.9 * PS, True), (8 * PS, 2.1 * PS, False),
                                   (38 * PS, -4.9 * PS, True), (38 * PS, 5.1 * PS, False)):
        results, _, _ = sweep([error], [HELD_DELAY + offset])
        assert results[1]["follows"] is follows, (error, offset)


def test_the_held_delay_is_the_latest_case_in_either_order():
    restarts = np.array([1e-9, 11e-9, 21e-9])
    for order in ((-2 * PS, -0.5 * PS, 3 * PS), (3 * PS, -0.5 * PS, -2 * PS)):
        cases = restarts + RATIO * PERIOD - np.array(order)
        landings = [HELD_DELAY + (0.4 * PS if error == -2 * PS else 0.0) for error in order]
        _, held_delay, _ = capture.follow_cases(ring_edges(restarts, cases, landings), restarts, cases, RATIO,
                                                [PERIOD] * 3)
        assert held_delay == pytest.approx(HELD_DELAY + 0.4 * PS)


def test_without_a_late_case_there_is_no_held_delay():
    restarts = np.array([1e-9])
    cases = restarts + RATIO * PERIOD - 0.5 * PS
    with pytest.raises(ValueError, match="no case came late"):
        capture.follow_cases(ring_edges(restarts, cases, [HELD_DELAY]), restarts, cases, RATIO, [PERIOD])


def test_a_wrong_count_is_lost_even_at_the_held_delay():
    restarts = 1e-9 + 10e-9 * np.arange(2)
    cases = restarts + RATIO * PERIOD + np.array([2 * PS, 0.0])
    rises = ring_edges(restarts, cases, [HELD_DELAY, HELD_DELAY])
    # one ring edge dropped between the second restart and its case
    rises = np.delete(rises, RATIO + 1 + 5)
    results, _, _ = capture.follow_cases(rises, restarts, cases, RATIO, [PERIOD, PERIOD])
    assert results[1]["count"] == RATIO - 1
    assert not results[1]["follows"]


def test_the_error_comes_from_the_measured_period():
    # a ring 0.6 ps a period slower than the placement assumed: the case is
    # 9.6 ps further early than placed
    restarts = 1e-9 + 10e-9 * np.arange(2)
    cases = restarts + RATIO * PERIOD + np.array([12 * PS, 0.0])
    rises = ring_edges(restarts, cases, [HELD_DELAY, HELD_DELAY])
    results, _, _ = capture.follow_cases(rises, restarts, cases, RATIO, [PERIOD + 0.6 * PS] * 2)
    assert results[0]["error"] == pytest.approx(-2.4 * PS)
    assert results[1]["error"] == pytest.approx(9.6 * PS)


@pytest.mark.parametrize("rises, restarts, cases, periods", [
    (None, [1e-9], [5e-9], [PERIOD]),
    ([1e-9, 2e-9, float("nan")], [1e-9], [5e-9], [PERIOD]),
    ([1.15e-9, 1.4e-9], [1e-9], [5e-9], [PERIOD, PERIOD]),
    ([1.15e-9, 1.4e-9], [1e-9], [0.5e-9], [PERIOD]),
    ([1.15e-9, 1.4e-9], [1e-9], [5e-9], [0.0]),
])
def test_the_edge_test_refuses_missing_or_garbled_edges(rises, restarts, cases, periods):
    with pytest.raises(ValueError):
        capture.follow_cases(rises, restarts, cases, RATIO, periods)


def test_a_case_without_a_p0_edge_fails():
    restarts = np.array([1e-9])
    cases = restarts + RATIO * PERIOD + 2 * PS
    rises = ring_edges(restarts, cases, [HELD_DELAY])
    with pytest.raises(ValueError, match="no p0 rise follows the last case"):
        capture.follow_cases(rises[:-1], restarts, cases, RATIO, [PERIOD])
    with pytest.raises(ValueError, match="restart edge 1 has no p0 rise"):
        capture.follow_cases(rises[rises > 1.3e-9], restarts, cases, RATIO, [PERIOD])


def test_flag_errors_count_both_disagreements():
    cases = [{"follows": True}, {"follows": False}, {"follows": True}, {"follows": False}]
    assert capture.flag_errors(cases, [True, False, True, False]) == 0
    assert capture.flag_errors(cases, [False, True, True, False]) == 2
    assert capture.flag_errors(cases, [True, True, True, True]) == 2


def test_sweep_schedule_places_each_case_from_its_restart():
    edges = capture.sweep_schedule(PERIOD, RATIO, 5e-9, errors=(-2 * PS, 10 * PS))
    first, restart1, case1, restart2, case2 = edges
    assert first == pytest.approx(5e-9 + capture.REFERENCE / 8)
    assert restart1 - first == pytest.approx(RATIO * PERIOD + capture.HOLD_LATE)
    assert case1 - restart1 == pytest.approx(RATIO * PERIOD + 2 * PS)
    assert restart2 - case1 == pytest.approx(RATIO * PERIOD + capture.HOLD_LATE)
    assert case2 - restart2 == pytest.approx(RATIO * PERIOD - 10 * PS)


def test_trial_schedule_ends_with_a_late_and_a_reference_period():
    first, restart, late, early = capture.trial_schedule(PERIOD, RATIO, 5e-9)
    assert late - restart == pytest.approx(RATIO * PERIOD + capture.TRIAL_LATE)
    assert early - late == pytest.approx(capture.REFERENCE)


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


REFI_DELAY = 80e-12


def write_trial(folder, rises, references, capt_high, end, garble=False, select_late=False):
    """The trial's vectors, with refi falling REFI_DELAY after each reference edge and selb
    falling 20 ps before refi, or 3 ps after the last one's where select_late."""
    t = np.arange(0, end, 0.5e-12)
    p0 = pulses(t, rises, PERIOD / 2)
    ref = pulses(t, references, 2e-9)
    capt = np.full_like(t, 0.7 if capt_high else 0.0)
    refi = 0.7 - pulses(t, np.array(references) + REFI_DELAY, 2e-9)
    leads = [20e-12] * len(references)
    if select_late:
        leads[-1] = -3e-12
    selb = 0.7 - pulses(t, np.array(references) + REFI_DELAY - np.array(leads), 1e-9)
    rows = np.column_stack([t, p0, t, ref, t, capt, t, selb, t, refi])
    text = "\n".join(" ".join(f"{x:.12g}" for x in row) for row in rows)
    if garble:
        text = text.replace("0.7", "x", 1)
    (folder / "edges.txt").write_text(text + "\n")


def fake_trial(monkeypatch, tmp_path, early, follows, capt_high, garble=False, drop_reference=False,
               select_late=False):
    """A trial whose ring runs early / RATIO slow of the reference period, placed from the right period."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    period = (capture.REFERENCE + early) / RATIO

    def run(make_deck, folder, tstop, steps):
        first, restart, late, case = capture.trial_schedule(period, RATIO, capture.FREE_CYCLES * period)
        rises = list(PERIOD / 4 + period * np.arange(int(first / period)))
        rises += list(restart + RESTART_DELAY + period * np.arange(RATIO))
        rises += list(late + HELD_DELAY + period * np.arange(RATIO))
        rises.append(case + HELD_DELAY + (0.0 if follows else early + 3 * PS))
        rises += list(rises[-1] + period * np.arange(1, int((tstop - rises[-1]) / period)))
        references = [first, restart, late] if drop_reference else [first, restart, late, case]
        write_trial(Path(folder), np.array(sorted(rises)), references, capt_high, tstop, garble, select_late)
        return f"{spice.CPU_LINE}2.0\n", steps[0]

    monkeypatch.setattr(spice, "run_with_retries", run)
    return capture.early_trial("trial", 1, 40, RATIO, 0.7, period)


def test_written_trials_judge_the_edge_and_the_flag(monkeypatch, tmp_path):
    result = fake_trial(monkeypatch, tmp_path, 30 * PS, True, True)
    assert result["follows"] and result["capt"]
    assert result["error"] == pytest.approx(30 * PS, abs=0.1 * PS)
    assert result["late"] == pytest.approx(-capture.TRIAL_LATE, abs=0.1 * PS)
    assert result["delay"] == pytest.approx(HELD_DELAY, abs=0.1 * PS)
    assert result["held_delay"] == pytest.approx(HELD_DELAY, abs=0.1 * PS)
    result = fake_trial(monkeypatch, tmp_path, 30 * PS, False, True)
    assert not result["follows"] and result["capt"]
    assert result["delay"] - HELD_DELAY == pytest.approx(33 * PS, abs=0.1 * PS)


def test_an_edge_after_a_late_select_is_lost_whatever_its_delay(monkeypatch, tmp_path):
    result = fake_trial(monkeypatch, tmp_path, 30 * PS, True, False, select_late=True)
    assert result["delay"] == pytest.approx(HELD_DELAY, abs=0.1 * PS)
    assert not result["select_ahead"] and not result["follows"]
    result = fake_trial(monkeypatch, tmp_path, 30 * PS, True, True)
    assert result["select_ahead"] and result["follows"]


def test_select_ahead_reads_selb_at_each_refi_fall():
    t = np.arange(0, 4e-9, 0.5e-12)
    cases = np.array([0.5e-9, 2.5e-9])
    refi = 0.7 - pulses(t, cases + REFI_DELAY, 1e-9)
    early_then_late = 0.7 - pulses(t, cases + REFI_DELAY + np.array([-10e-12, 4e-12]), 0.5e-9)
    late_then_early = 0.7 - pulses(t, cases + REFI_DELAY + np.array([4e-12, -10e-12]), 0.5e-9)
    assert capture.select_ahead(t, early_then_late, refi, cases, 0.35) == [True, False]
    assert capture.select_ahead(t, late_then_early, refi, cases, 0.35) == [False, True]
    # the cases may come in either order
    assert capture.select_ahead(t, early_then_late, refi, cases[::-1], 0.35) == [False, True]


def test_select_ahead_refuses_missing_or_garbled_vectors():
    t = np.arange(0, 2e-9, 0.5e-12)
    cases = np.array([0.5e-9])
    refi = 0.7 - pulses(t, cases + REFI_DELAY, 1e-9)
    selb = 0.7 - pulses(t, cases + REFI_DELAY - 10e-12, 0.5e-9)
    with pytest.raises(ValueError, match="no refi fall"):
        capture.select_ahead(t, selb, np.full_like(t, 0.7), cases, 0.35)
    broken = selb.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        capture.select_ahead(t, broken, refi, cases, 0.35)
    with pytest.raises(ValueError):
        capture.select_ahead(t, selb[:-5], refi, cases, 0.35)
    with pytest.raises(ValueError):
        capture.select_ahead(t, selb, refi, None, 0.35)


def test_a_garbled_or_short_trial_fails(monkeypatch, tmp_path):
    with pytest.raises(ValueError):
        fake_trial(monkeypatch, tmp_path, 30 * PS, True, True, garble=True)
    with pytest.raises(ValueError, match="reference edges"):
        fake_trial(monkeypatch, tmp_path, 30 * PS, True, True, drop_reference=True)


def test_a_missing_vector_file_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(spice, "run_with_retries", lambda make_deck, folder, tstop, steps: (
        f"{spice.CPU_LINE}1.0\n", steps[0]))
    (tmp_path / "trial").mkdir()
    (tmp_path / "trial" / "edges.txt").unlink(missing_ok=True)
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
                    count=RATIO, period=period_guess, late=-capture.TRIAL_LATE, held_delay=HELD_DELAY, cpu=1.0)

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
