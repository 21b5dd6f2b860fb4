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


# Beyond the early capture limit

def test_band_holding_takes_the_band_nearest_its_middle_in_either_order():
    # band 4 holds 262 ps at 0.6 of its span, band 5 at 0.2 and band 3 not at all
    ends = {3: (240e-12, 255e-12), 4: (253e-12, 268e-12), 5: (259e-12, 274e-12)}
    table = {(band, fine): ends[band][fine > 0] for band in ends for fine in (0, 63)}
    assert capture.band_holding(table, 262e-12) == 4
    assert capture.band_holding(dict(reversed(list(table.items()))), 262e-12) == 4
    # nearer the middle of band 5 than of band 4
    assert capture.band_holding(table, 266e-12) == 5
    assert capture.band_holding(table, 250e-12) == 3
    assert capture.band_holding(table, 280e-12) is None
    # a band with one end only is passed over
    assert capture.band_holding({key: value for key, value in table.items() if key != (4, 63)}, 262e-12) == 5


@pytest.mark.parametrize("table, wanted", [
    ({}, 262e-12),
    (None, 262e-12),
    ({(4, 0): 253e-12, (4, 63): float("nan")}, 262e-12),
    ({(4, 0): 253e-12, (4, 63): 268e-12}, -1.0),
    ({(4, 0): 253e-12, (4, 63): 268e-12}, None),
])
def test_band_holding_refuses_missing_or_garbled_tables(table, wanted):
    with pytest.raises(ValueError):
        capture.band_holding(table, wanted)


def test_beyond_schedule_enables_after_the_free_cycles():
    edges, enabling = capture.beyond_schedule(PERIOD)
    assert np.diff(edges) == pytest.approx(capture.REFERENCE)
    assert edges[enabling] == pytest.approx(capture.BEYOND_FREE_CYCLES * PERIOD)
    assert edges[0] >= capture.FIRST_EDGE and edges[0] - capture.REFERENCE < capture.FIRST_EDGE
    assert edges.size - enabling - 1 == capture.BEYOND_EDGES + 1


def select_pulses(t, rises, falls):
    """A 0.7 V select that rises and falls at the given pairs of times, with 10 ps ramps."""
    return sum(pulses(t, [rise], fall - rise) for rise, fall in zip(rises, falls))


def timing_case():
    """Three reference cycles and a fourth edge: a select ahead of refi, one that comes
    after refi with a free p0 rise before it, and a select held from the second cycle on."""
    t = np.arange(0, 17e-9, 0.5e-12)
    references = np.array([1e-9, 5e-9, 9e-9, 13e-9])
    falls = references + REFI_DELAY
    refi = 0.7 - pulses(t, falls, 2e-9)
    sel = select_pulses(t, [falls[0] - 100e-12, falls[1] + 150e-12], [falls[0] + 60e-12, 14e-9])
    selb = 0.7 - select_pulses(t, [falls[0] - 95e-12, falls[1] + 153e-12], [falls[0] + 65e-12, 14.005e-9])
    # p0: 30 ps after refi, a free rise 50 ps after refi with the answer 20 ps after selb,
    # then a p0 that follows refi
    p0 = pulses(t, [falls[0] + 30e-12, falls[1] + 50e-12, falls[1] + 173e-12, falls[2] + 25e-12], 90e-12)
    return t, p0, refi, sel, selb, references, falls


def test_edge_timing_of_a_known_select():
    t, p0, refi, sel, selb, references, falls = timing_case()
    ahead, late, held = capture.edge_timing(t, p0, refi, sel, selb, references, 0.35)
    assert [row["refi_fall"] for row in (ahead, late, held)] == pytest.approx(falls[:3], abs=0.05 * PS)

    assert ahead["sel_rise"] - falls[0] == pytest.approx(-100 * PS, abs=0.05 * PS)
    assert ahead["selb_fall"] - falls[0] == pytest.approx(-95 * PS, abs=0.05 * PS)
    assert ahead["p0_rise"] - falls[0] == pytest.approx(30 * PS, abs=0.05 * PS)
    assert ahead["selb_low"]

    # the free rise 50 ps after refi is not the answer
    assert late["sel_rise"] - falls[1] == pytest.approx(150 * PS, abs=0.05 * PS)
    assert late["selb_fall"] - falls[1] == pytest.approx(153 * PS, abs=0.05 * PS)
    assert late["p0_rise"] - falls[1] == pytest.approx(173 * PS, abs=0.05 * PS)
    assert not late["selb_low"]

    # a select held from the cycle before
    assert held["sel_rise"] - falls[2] == pytest.approx(-3.85e-9, abs=0.05 * PS)
    assert held["selb_fall"] - falls[2] == pytest.approx(-3.847e-9, abs=0.05 * PS)
    assert held["p0_rise"] - falls[2] == pytest.approx(25 * PS, abs=0.05 * PS)
    assert held["selb_low"]


def test_a_select_after_refi_rises_holds_for_the_next_edge():
    t = np.arange(0, 10e-9, 0.5e-12)
    references = np.array([1e-9, 5e-9, 9e-9])
    falls = references + REFI_DELAY
    refi = 0.7 - pulses(t, falls, 2e-9)
    sel = select_pulses(t, [falls[0] + 2.5e-9], [falls[1] + 60e-12])
    selb = 0.7 - select_pulses(t, [falls[0] + 2.505e-9], [falls[1] + 65e-12])
    p0 = pulses(t, [falls[0] + 200e-12, falls[1] + 30e-12], 90e-12)
    late, held = capture.edge_timing(t, p0, refi, sel, selb, references, 0.35)
    assert late["sel_rise"] - falls[0] == pytest.approx(2.5e-9, abs=0.05 * PS)
    assert late["selb_fall"] - falls[0] == pytest.approx(2.505e-9, abs=0.05 * PS)
    # p0 waits for the next refi fall, after the next reference edge
    assert math.isnan(late["p0_rise"]) and not late["selb_low"]
    assert held["sel_rise"] - falls[1] == pytest.approx(-1.5e-9, abs=0.05 * PS)
    assert held["p0_rise"] - falls[1] == pytest.approx(30 * PS, abs=0.05 * PS)
    assert held["selb_low"]


def test_edge_timing_without_a_select():
    t = np.arange(0, 6e-9, 0.5e-12)
    references = np.array([1e-9, 5e-9])
    refi = 0.7 - pulses(t, references + REFI_DELAY, 2e-9)
    p0 = pulses(t, [1.3e-9, 1.6e-9], 90e-12)
    (free,) = capture.edge_timing(t, p0, refi, np.zeros_like(t), np.full_like(t, 0.7), references, 0.35)
    assert math.isnan(free["sel_rise"]) and math.isnan(free["selb_fall"])
    assert free["p0_rise"] == pytest.approx(1.3e-9, abs=0.05 * PS)


def test_edge_timing_refuses_missing_or_garbled_vectors():
    t, p0, refi, sel, selb, references, _ = timing_case()
    with pytest.raises(ValueError, match="no refi fall"):
        capture.edge_timing(t, p0, np.full_like(t, 0.7), sel, selb, references, 0.35)
    broken = sel.copy()
    broken[500] = np.nan
    for arguments in ((t, p0, refi, broken, selb), (t, p0, refi, sel, selb[:-3]), (t, None, refi, sel, selb),
                      (t[::-1], p0, refi, sel, selb)):
        with pytest.raises(ValueError):
            capture.edge_timing(*arguments, references, 0.35)
    with pytest.raises(ValueError):
        capture.edge_timing(t, p0, refi, sel, selb, references[::-1], 0.35)


def test_cycle_figures_of_a_held_ring():
    # 16 rises a cycle, held for 3.8 ns from the third rise of the second cycle
    references = np.array([1e-9, 5e-9, 9e-9, 13e-9])
    rises = list(1.1e-9 + PERIOD * np.arange(16)) + list(5.1e-9 + PERIOD * np.arange(3))
    rises += list(9.15e-9 + PERIOD * np.arange(16))
    clk = np.array(rises) + 200e-12
    div = np.array([1.14e-9, 5.14e-9, 9.19e-9])
    first, second, third = capture.cycle_figures(clk, np.array(rises), div, references, PERIOD, 13.5e-9)
    assert first["longest"] == pytest.approx(1.0)
    assert second["longest"] == pytest.approx((9.35e-9 - 5.8e-9) / PERIOD)
    assert third["longest"] == pytest.approx((9.35e-9 - 5.8e-9) / PERIOD)
    assert [first["p0_rises"], second["p0_rises"], third["p0_rises"]] == [16, 3, 16]
    assert first["div"] == pytest.approx([140e-12])
    assert third["div"] == pytest.approx([190e-12])
    # a factor of 2 in the period halves every length
    assert capture.cycle_figures(clk, np.array(rises), div, references, 2 * PERIOD, 13.5e-9)[0]["longest"] \
        == pytest.approx(0.5)


def test_cycle_figures_take_the_longest_interval_first_or_last():
    references = np.array([1e-9, 5e-9])
    short = PERIOD * np.arange(1, 15)
    for rises in (np.concatenate([[1.0e-9], 1.0e-9 + PERIOD + short]),
                  np.concatenate([1.0e-9 + short, [1.0e-9 + 16 * PERIOD]])):
        (row,) = capture.cycle_figures(rises, rises, [], references, PERIOD, 5.2e-9)
        assert row["longest"] == pytest.approx(2.0)
        assert row["div"].size == 0


def test_cycle_figures_close_the_last_interval_at_the_end():
    references = np.array([1e-9, 5e-9])
    rises = 1.0e-9 + PERIOD * np.arange(4)
    (row,) = capture.cycle_figures(rises, rises, [], references, PERIOD, 5e-9)
    assert row["longest"] == pytest.approx((4e-9 - 3 * PERIOD) / PERIOD)


@pytest.mark.parametrize("clk, p0, div, references, end", [
    (None, [1e-9], [], [1e-9, 5e-9], 6e-9),
    ([1e-9, float("nan")], [1e-9], [], [1e-9, 5e-9], 6e-9),
    ([1e-9, 2e-9], [1e-9], [], [5e-9, 1e-9], 6e-9),
    ([1e-9, 2e-9], [], [], [1e-9, 5e-9], 6e-9),
    ([1e-9, 2e-9], [1e-9], None, [1e-9, 5e-9], 6e-9),
    ([1e-9, 2e-9], [1e-9], [], [1e-9, 5e-9], 1.5e-9),
])
def test_cycle_figures_refuse_missing_or_garbled_edges(clk, p0, div, references, end):
    with pytest.raises(ValueError):
        capture.cycle_figures(clk, p0, div, references, PERIOD, end)


def test_narrowest_pulses_find_a_runt_first_or_last():
    references = np.array([1e-9, 5e-9, 9e-9])
    rises = list(1.1e-9 + PERIOD * np.arange(30))
    falls = list(rises[0] + PERIOD / 2 + PERIOD * np.arange(30))
    # a 20 ps high runt in a low half early in the first cycle, and a 30 ps low
    # runt in a high half late in the second
    runt = falls[1] + (PERIOD / 2 - 20 * PS) / 2
    rises.append(runt)
    falls.append(runt + 20 * PS)
    runt = rises[29] + (PERIOD / 2 - 30 * PS) / 2
    assert 8e-9 < runt < 9e-9
    falls.append(runt)
    rises.append(runt + 30 * PS)
    first, second = capture.narrowest_pulses(sorted(rises), sorted(falls), references)
    assert first == pytest.approx(20 * PS)
    assert second == pytest.approx(30 * PS)
    # a clock of twice the period has twice the narrowest pulse
    clean = 1.1e-9 + PERIOD * np.arange(30)
    assert capture.narrowest_pulses(clean, clean + PERIOD / 2, references) == pytest.approx([PERIOD / 2] * 2)
    clean = 1.1e-9 + 2 * PERIOD * np.arange(15)
    assert capture.narrowest_pulses(clean, clean + PERIOD, references) == pytest.approx([PERIOD] * 2)


@pytest.mark.parametrize("rises, falls", [
    (None, [1.2e-9]), ([1.1e-9], []), ([1.1e-9, 1.2e-9], [1.3e-9, 1.4e-9]), ([1.1e-9, float("nan")], [1.2e-9]),
])
def test_narrowest_pulses_refuse_garbled_edges(rises, falls):
    with pytest.raises(ValueError):
        capture.narrowest_pulses(rises, falls, [1e-9, 5e-9])


def test_capture_counts_start_at_the_first_capture():
    counts = capture.capture_counts([0, 1, 1, 0, 1, 1], [1, 0, 1, 1, 1, 0])
    assert counts == dict(first=1, captures=4, misses=1, decisions_slow=3, decisions_fast=2)
    # never captured: every edge is judged
    assert capture.capture_counts([0, 0, 0], [1, 1, 0]) == dict(first=0, captures=0, misses=3, decisions_slow=2,
                                                                decisions_fast=1)


@pytest.mark.parametrize("flags, decisions", [
    (None, [1, 0]), ([0, 1], None), ([0, 2], [1, 0]), ([0, float("nan")], [1, 0]), ([0, 1], [1, 0, 1]), ([], []),
])
def test_capture_counts_refuse_missing_or_garbled_flags(flags, decisions):
    with pytest.raises(ValueError):
        capture.capture_counts(flags, decisions)


# A run beyond the limit, with ngspice replaced by written vectors

BEYOND_EARLY = 75e-12


def write_beyond(folder, edges, period, stall=None, garble=False, drop=False):
    """Vectors of a run at a ring early by BEYOND_EARLY a reference cycle, captured from the
    second edge after inj_en on, with the select 100 ps ahead of refi's fall (selb 95 ps)
    and p0 answering 30 ps after it. With stall, the select holds from that edge's cycle
    to the next refi fall, and the ring follows refi."""
    t = np.arange(0, edges[-1] + capture.REFERENCE / 8, 2e-12)
    falls = edges + REFI_DELAY
    enabling = int(np.argmin(np.abs(edges - capture.BEYOND_FREE_CYCLES * period)))
    injected = list(range(enabling + 2, edges.size))
    answers = [falls[k] + 30e-12 for k in injected]
    rises = [rise for rise in PERIOD / 4 + period * np.arange(int(answers[0] / period))
             if rise < answers[0] - period / 2 - 20e-12]
    for k, answer in zip(injected, answers):
        count = 1 if k == stall else RATIO if k + 1 < edges.size else 3
        rises += list(answer + period * np.arange(count))
    rises = np.array(rises)
    sel_rises, sel_falls = falls[injected] - 100e-12, falls[injected] + 60e-12
    if stall is not None:
        sel_falls[injected.index(stall)] = falls[stall + 1] + 60e-12
        sel_rises = np.delete(sel_rises, injected.index(stall) + 1)
        sel_falls = np.delete(sel_falls, injected.index(stall) + 1)
    sel = select_pulses(t, sel_rises, sel_falls)
    selb = 0.7 - select_pulses(t, sel_rises + 5e-12, sel_falls + 5e-12)
    captured = np.interp(t, [0, edges[enabling + 2] + 100e-12, edges[enabling + 2] + 110e-12, t[-1]], [0, 0, 0.7, 0.7])
    # bb high in every other cycle from the first capture on
    cycle = np.searchsorted(edges + 100e-12, t)
    decision = np.where((cycle > enabling + 2) & (cycle % 2 == 0), 0.7, 0.0)
    columns = [pulses(t, rises, period / 2), pulses(t, edges, 2e-9), 0.7 - pulses(t, falls, 2e-9), sel, selb,
               pulses(t, rises + 100e-12, period / 2), pulses(t, rises + 200e-12, period / 2),
               pulses(t, np.array(answers) + 40e-12, period), captured, decision, np.full_like(t, -1e-3)]
    if drop:
        columns = columns[:-2] + columns[-1:]
    rows = np.column_stack([value for column in columns for value in (t, column)])
    text = "\n".join(" ".join(f"{x:.12g}" for x in row) for row in rows)
    if garble:
        text = text.replace("0.7", "x", 1)
    (folder / "edges.txt").write_text(text + "\n")


def fake_beyond(monkeypatch, tmp_path, **options):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    period = (capture.REFERENCE + BEYOND_EARLY) / RATIO

    def run(make_deck, folder, tstop, steps):
        deck = make_deck(steps[0])
        assert "v(xtop.sel) v(xtop.selb) v(xtop.p4) v(clk_out) v(div) v(capt) v(bb)" in deck
        edges, _ = capture.beyond_schedule(period)
        write_beyond(Path(folder), edges, period, **options)
        return f"{spice.CPU_LINE}3.0\n", steps[0]

    monkeypatch.setattr(spice, "run_with_retries", run)
    return capture.beyond_run("beyond", 20, 30, RATIO, 0.7, period)


def test_a_written_run_beyond_the_limit(monkeypatch, tmp_path):
    result = fake_beyond(monkeypatch, tmp_path)
    assert result["early"] == pytest.approx(BEYOND_EARLY, abs=0.05 * PS)
    assert result["free"] == pytest.approx((capture.REFERENCE + BEYOND_EARLY) / RATIO, abs=0.01 * PS)
    assert result["first"] == 1 and result["captures"] == capture.BEYOND_EDGES - 1 and result["misses"] == 0
    assert result["decisions_slow"] == 5 and result["decisions_fast"] == 5
    assert result["stalled"] == 0 and result["longest"] == pytest.approx(1.0, abs=1e-3)
    assert result["cpu"] == 3.0 and len(result["rows"]) == capture.BEYOND_EDGES
    row = result["rows"][1]
    assert row["flag"] and row["selb_low"] and row["p0_rises"] == RATIO
    assert row["sel_rise"] - row["refi_fall"] == pytest.approx(-100 * PS, abs=0.1 * PS)
    assert row["selb_fall"] - row["refi_fall"] == pytest.approx(-95 * PS, abs=0.1 * PS)
    assert row["p0_rise"] - row["refi_fall"] == pytest.approx(30 * PS, abs=0.1 * PS)
    assert row["div"] == pytest.approx([REFI_DELAY + 70 * PS], abs=0.1 * PS)
    assert not result["rows"][0]["flag"]


def test_a_written_run_that_stalls(monkeypatch, tmp_path):
    edges, enabling = capture.beyond_schedule((capture.REFERENCE + BEYOND_EARLY) / RATIO)
    result = fake_beyond(monkeypatch, tmp_path, stall=enabling + 4)
    assert result["stalled"] == 1
    held = result["rows"][3]
    assert held["p0_rises"] == 1
    assert held["longest"] == pytest.approx(capture.REFERENCE * RATIO / (capture.REFERENCE + BEYOND_EARLY),
                                            abs=0.01)
    after = result["rows"][4]
    assert after["selb_low"] and after["sel_rise"] - after["refi_fall"] == pytest.approx(-4.1e-9, abs=0.1 * PS)


def test_a_garbled_or_short_run_beyond_the_limit_fails(monkeypatch, tmp_path):
    with pytest.raises(ValueError):
        fake_beyond(monkeypatch, tmp_path, garble=True)
    with pytest.raises(spice.SimulationError, match="10 vectors"):
        fake_beyond(monkeypatch, tmp_path, drop=True)
