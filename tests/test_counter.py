"""Known-answer tests of the counter bench measurements."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import counter  # noqa: E402
import spice  # noqa: E402

VDD = 0.7
HALF = VDD / 2
PS = 1e-12
CASES = ROOT / "tests" / "cases"


def square(time, rises, falls, edge=10 * PS):
    """A square wave with linear edges centred on the given mid-level times."""
    points, values = [0.0], [0.0]
    for instant, level in sorted([(rise, VDD) for rise in rises] + [(fall, 0.0) for fall in falls]):
        points += [instant - edge / 2, instant + edge / 2]
        values += [values[-1], level]
    return np.interp(time, points, values)


TIME = np.arange(0, 20e-9, 1 * PS)


# Crossings

def test_crossings_find_both_edges_of_a_ramp():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 1.0, 0.0])
    assert counter.crossings(time, value, 0.25, True) == pytest.approx([0.25])
    assert counter.crossings(time, value, 0.25, False) == pytest.approx([2.75])


def test_crossings_of_a_sine_are_half_a_period_apart():
    time = np.linspace(0.05e-9, 3.05e-9, 30001)
    value = HALF * (1 + np.sin(2 * np.pi * time / 1e-9))
    rising = counter.crossings(time, value, HALF, True)
    falling = counter.crossings(time, value, HALF, False)
    assert rising == pytest.approx([1e-9, 2e-9, 3e-9], abs=0.1 * PS)
    assert falling == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9], abs=0.1 * PS)


@pytest.mark.parametrize("time, value", [
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0], [0.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
])
def test_crossings_refuse_garbled_vectors(time, value):
    with pytest.raises(counter.MeasurementError):
        counter.crossings(time, value, 0.5, True)


# Division

def test_division_counts_every_interval():
    clock = np.arange(100) * 1.0
    marks = np.arange(2, 100, 8) + 0.5
    errors, counts = counter.division_errors(clock, marks, 8)
    assert errors == 0
    assert set(counts) == {8}


def test_division_finds_a_short_and_a_long_interval():
    clock = np.arange(200) * 1.0
    marks = np.array([3, 19, 35, 50, 66, 83, 99]) + 0.5
    errors, counts = counter.division_errors(clock, marks, 16)
    assert counts == [16, 15, 16, 17, 16]
    assert errors == 2


def test_division_leaves_out_the_first_interval():
    clock = np.arange(100) * 1.0
    marks = np.array([0.5, 3.5, 11.5, 19.5, 27.5])
    assert counter.division_errors(clock, marks, 8)[0] == 0
    assert counter.division_errors(clock, marks, 8, skip=0)[0] == 1


def test_division_needs_whole_intervals():
    with pytest.raises(counter.MeasurementError):
        counter.division_errors(np.arange(20) * 1.0, [0.5, 8.5, 16.5], 8)
    with pytest.raises(counter.MeasurementError):
        counter.interval_counts(np.arange(20) * 1.0, [0.5])


# sel against the mux inputs

def test_switching_faults_accept_clean_edges_and_catch_each_wrong_one():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9
    fb = np.array([VDD, VDD, 0.0, 0.0, VDD])
    refi = np.array([VDD, VDD, VDD, 0.0, 0.0])
    assert counter.switching_faults([0.5e-9], [3.1e-9], time, fb, refi, HALF) == 0
    assert counter.switching_faults([2.5e-9], [], time, fb, refi, HALF) == 1
    assert counter.switching_faults([], [2.2e-9], time, fb, refi, HALF) == 1
    assert counter.switching_faults([3.5e-9], [3.9e-9], time, fb, refi, HALF) == 2


def test_lead_times_run_to_the_next_edge_of_the_chosen_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0]) * 1e-9
    fb = np.array([VDD, VDD, 0.0, 0.0, VDD, VDD])
    falls = counter.lead_times([0.5e-9], time, fb, HALF, False)
    rises = counter.lead_times([0.5e-9, 4.5e-9], time, fb, HALF, True)
    assert falls == pytest.approx([1.0e-9], abs=0.01 * PS)
    assert rises[0] == pytest.approx(3.0e-9, abs=0.01 * PS)
    assert np.isnan(rises[1])


def test_capture_shows_whether_selb_fell_before_each_refi_fall():
    refi_falls = [1e-9, 5e-9, 9e-9, 13e-9]
    selb = VDD - square(TIME, [4.8e-9, 9.03e-9], [5.3e-9, 9.3e-9])
    capt = square(TIME, [5.05e-9], [9.05e-9])
    assert counter.capture_mismatches(refi_falls, TIME, selb, capt, HALF, 0.25e-9) == 0
    # a flag high after selb fell just behind refi is wrong, and so is one that stays low
    late = square(TIME, [5.05e-9, 9.05e-9], [13.05e-9])
    assert counter.capture_mismatches(refi_falls, TIME, selb, late, HALF, 0.25e-9) == 1
    low = np.zeros_like(TIME)
    assert counter.capture_mismatches(refi_falls, TIME, selb, low, HALF, 0.25e-9) == 1


def test_capture_may_read_a_select_just_ahead_of_refi_as_missed():
    refi_falls = [5e-9]
    selb = VDD - square(TIME, [5e-9 - 5 * PS], [5.3e-9])
    low = np.zeros_like(TIME)
    assert counter.capture_mismatches(refi_falls, TIME, selb, low, HALF, 0.25e-9, guard=10 * PS) == 0
    assert counter.capture_mismatches(refi_falls, TIME, selb, low, HALF, 0.25e-9, guard=2 * PS) == 1


def test_drive_delay_is_the_median_lag_behind_the_source():
    source_falls = np.array([1e-9, 2e-9, 3e-9])
    node = square(TIME, [0.5e-9, 1.5e-9, 2.5e-9], source_falls + np.array([30, 40, 35]) * PS)
    assert counter.drive_delay(TIME, node, HALF, source_falls) == pytest.approx(35 * PS, abs=0.05 * PS)
    with pytest.raises(counter.MeasurementError):
        counter.drive_delay(TIME, node, HALF, source_falls + 5e-9)


def test_hold_runs_from_the_last_fb_rise():
    fb_rises = [1.0e-9, 1.5e-9, 2.0e-9]
    holds = counter.hold_times([1.52e-9, 2.3e-9], fb_rises)
    assert holds == pytest.approx([20 * PS, 300 * PS], abs=0.01 * PS)
    assert np.isnan(counter.hold_times([0.9e-9], fb_rises)[0])


@pytest.mark.parametrize("sel_fall, selb_rise", [(2.00e-9, 2.02e-9), (2.02e-9, 2.00e-9)])
def test_release_is_the_later_of_sel_and_selb(sel_fall, selb_rise):
    edges = counter.release_edges([sel_fall], [0.5e-9, selb_rise])
    assert edges == pytest.approx([2.02e-9], abs=0.01 * PS)


def test_release_without_a_matching_selb_edge_is_nan():
    assert np.isnan(counter.release_edges([2e-9], [2.3e-9])[0])
    assert np.isnan(counter.release_edges([2e-9], [1.99e-9, 2.01e-9])[0])
    assert np.isnan(counter.least(counter.release_edges([2e-9, 4e-9], [2.01e-9])))


def test_corner_without_a_fastest_ring_stops_with_a_plain_message(monkeypatch):
    monkeypatch.setattr(counter, "FASTEST_RING_GHZ", {"tt": 6.5, "ff": 8.0})
    with pytest.raises(counter.MeasurementError, match="no fastest ring clock for corner ss_cold"):
        counter.fastest_ring_ghz("ss_cold")
    assert counter.fastest_ring_ghz("tt") == 6.5


def test_every_crossing_and_doubled_wire_corner_has_its_own_fastest_ring():
    for corner in spice.CROSSINGS:
        assert counter.fastest_ring_ghz(corner["name"]) > 0
    assert counter.fastest_ring_ghz("ss_w2") < counter.fastest_ring_ghz("ss")


def test_least_picks_the_smaller_in_either_order_and_nan_wins():
    assert counter.least([3e-10, 1e-10]) == pytest.approx(1e-10, abs=0)
    assert counter.least([1e-10, 3e-10]) == pytest.approx(1e-10, abs=0)
    assert np.isnan(counter.least([1e-10, np.nan]))
    assert np.isnan(counter.least([]))


# Power

def test_power_of_a_steady_draw_and_its_sign():
    time = np.linspace(0, 10e-9, 101)
    current = np.full(time.size, -20e-6)
    assert counter.mean_power(time, current, VDD, 2e-9, 8e-9) == pytest.approx(14e-6)
    assert counter.mean_power(time, -current, VDD, 2e-9, 8e-9) == pytest.approx(-14e-6)


def test_power_of_a_pulse_train_is_its_mean():
    time = np.linspace(0, 8e-9, 8001)
    current = np.where((time % 1e-9) < 0.25e-9, -40e-6, 0.0)
    assert counter.mean_power(time, current, VDD, 1e-9, 7e-9) == pytest.approx(7e-6, rel=0.01)


def test_power_refuses_a_garbled_current():
    time = np.linspace(0, 10e-9, 11)
    current = np.zeros(11)
    current[4] = np.nan
    with pytest.raises(counter.MeasurementError):
        counter.mean_power(time, current, VDD, 1e-9, 9e-9)
    with pytest.raises(counter.MeasurementError):
        counter.mean_power(time, current[:5], VDD, 1e-9, 9e-9)


def test_power_window_must_lie_in_the_run():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(counter.MeasurementError):
        counter.mean_power(time, np.zeros(11), VDD, 5e-9, 12e-9)
    with pytest.raises(counter.MeasurementError):
        counter.mean_power(time, np.zeros(11), VDD, 5e-9, 5e-9)


# Waveforms

def test_stalled_ring_holds_ratio_cycles_per_reference_interval():
    period = 0.95 * 4e-9 / 16
    rises, falls = counter.clock_edges(0.1e-9, period, 14e-9)
    stall = falls[falls < 7.1e-9].max()
    references = 0.2e-9 + 4e-9 * np.arange(2, 4)
    new_rises, new_falls = counter.stalled_edges(rises, falls, stall, references, period, 16, 14e-9)
    between = (new_rises > references[0]) & (new_rises < references[1])
    assert np.count_nonzero(between) == 16
    assert not np.any((new_rises > stall) & (new_rises < references[0]))
    first = new_rises[new_rises > references[0]][0]
    assert first == pytest.approx(references[0] + counter.MUX_DELAY, abs=0.01 * PS)
    low = references[1] + counter.MUX_DELAY - new_falls[new_falls < references[1]].max()
    assert low == pytest.approx(4e-9 - 15.5 * period, abs=0.01 * PS)


def test_pwl_is_a_square_wave_with_increasing_points():
    text = counter.pwl([1e-9, 3e-9], [2e-9, 4e-9], VDD, 20 * PS, 0.5e-9, 6e-9)
    numbers = np.array(text[4:-1].split(), dtype=float)
    times, volts = numbers[0::2], numbers[1::2]
    assert np.all(np.diff(times) > 0)
    late = 0.5e-9 + counter.OFF_GRID
    rising = counter.crossings(times, volts, HALF, True)
    falling = counter.crossings(times, volts, HALF, False)
    assert rising == pytest.approx(np.array([1e-9, 3e-9]) + late, abs=0.01 * PS)
    assert falling == pytest.approx(np.array([2e-9, 4e-9]) + late, abs=0.01 * PS)


# Start of injection

def start_waves(sel_rise):
    references = 0.2e-9 + 4e-9 * np.arange(3)
    refs = square(TIME, references, references + 2e-9)
    refi = VDD - refs
    period = 0.25e-9
    rises = np.arange(0.1e-9, 20e-9, period)
    p0 = square(TIME, rises, rises + period / 2)
    fb = square(TIME, rises + 0.4 * period, rises + 0.9 * period)
    sel = square(TIME, [sel_rise], [sel_rise + 0.25e-9])
    return dict(time=TIME, p0=p0, fb=fb, refi=refi, refs=refs, sel=sel), period


def test_start_margin_is_the_time_to_the_next_edge():
    waves, period = start_waves(7.0e-9 - 0.1e-9 + 0.0125e-9 + 0.1e-9)
    result = counter.evaluate_start(waves, period, VDD)
    assert result["margin"] == pytest.approx(8.2e-9 - 7.0125e-9, abs=0.5 * PS)
    assert result["after_refi"] == pytest.approx(7.0125e-9 - 6.2e-9, abs=0.5 * PS)
    assert not result["miss"]
    assert result["faults"] == 0


def test_start_too_late_or_before_refi_is_a_miss():
    late, period = start_waves(8.2e-9 - 0.1875e-9)
    assert counter.evaluate_start(late, period, VDD)["miss"]
    early, period = start_waves(6.3e-9 - 0.0375e-9)
    result = counter.evaluate_start(early, period, VDD)
    assert result["miss"]
    assert result["after_refi"] == pytest.approx(0.0625e-9, abs=0.5 * PS)


def test_start_reads_refi_delay_and_hold():
    waves, period = start_waves(7.0e-9 - 0.1e-9 + 0.0125e-9 + 0.1e-9)
    refs = square(TIME, [0.2e-9, 4.215e-9, 8.2e-9], [2.2e-9, 6.2e-9, 10.2e-9])
    waves["refi"] = VDD - refs
    result = counter.evaluate_start(waves, period, VDD)
    assert result["refi_delay"] == pytest.approx(15 * PS - counter.OFF_GRID, abs=0.05 * PS)
    # fb rises 0.4 T after each p0 rise at 0.1 ns + k T
    assert result["hold"] == pytest.approx(7.0125e-9 - (0.1e-9 + 27.4 * period), abs=0.05 * PS)


def test_start_without_a_refi_fall_fails():
    waves, period = start_waves(7.0e-9)
    waves["refi"] = np.full_like(TIME, VDD)
    with pytest.raises(counter.MeasurementError):
        counter.evaluate_start(waves, period, VDD)


def test_start_with_no_sel_is_nan():
    waves, period = start_waves(30e-9)
    result = counter.evaluate_start(waves, period, VDD)
    assert result["miss"] and np.isnan(result["margin"])


# Vector files

def test_a_garbled_vector_file_is_refused():
    with pytest.raises(spice.SimulationError):
        spice.read_vectors(CASES / "counter_waves_garbled.txt")


def test_a_missing_vector_file_is_refused(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_vectors(tmp_path / "waves.txt")


def test_a_written_case_gives_its_known_count():
    time, p0, div = spice.read_vectors(CASES / "counter_division.txt")
    rises = counter.crossings(time, p0, HALF, True)
    marks = counter.crossings(time, div, HALF, True)
    errors, counts = counter.division_errors(rises, marks, 11)
    assert counts == [11, 11, 10]
    assert errors == 1


def test_arm_after_the_last_fb_rise_is_right_and_a_cycle_early_is_not():
    period = 250e-12
    edges = np.array([5e-9, 9e-9])
    fb_rises = np.concatenate([edges - 0.6 * period, edges - 1.6 * period])
    late = edges - 0.5 * period
    assert counter.arm_errors(late, fb_rises, edges) == 0
    early = edges - 1.5 * period
    assert counter.arm_errors(early, fb_rises, edges) == 2
    assert counter.arm_errors([late[0], early[1]], fb_rises, edges) == 1


def test_arm_missing_or_doubled_is_an_error():
    edges = np.array([5e-9])
    fb_rises = edges - 150e-12
    assert counter.arm_errors([], fb_rises, edges) == 1
    assert counter.arm_errors([edges[0] - 100e-12, edges[0] - 50e-12], fb_rises, edges) == 1


def ring(arm_gap=3e-12, release_gap=2e-12, faults=0):
    return {"arm_gap": arm_gap, "release_gap": release_gap, "p0_faults": faults}


def test_a_clean_ring_run_passes():
    assert counter.ring_failures(ring()) == []


@pytest.mark.parametrize("figures", [ring(arm_gap=-1e-12), ring(release_gap=0.0), ring(arm_gap=float("nan")),
                                     ring(release_gap=-4e-12), ring(faults=1)])
def test_break_before_make_or_a_moving_p0_fails_the_ring_run(figures):
    failures = counter.ring_failures(figures)
    assert len(failures) == 1


def test_every_ring_fault_is_listed():
    assert len(counter.ring_failures(ring(arm_gap=-1e-12, release_gap=-1e-12, faults=2))) == 3


def test_a_ring_run_that_cannot_be_measured_prints_nan_and_fails(monkeypatch, capsys):
    figures = {"selb_lead": 60e-12, "sel_lead": 58e-12, "hold": 15e-12, "arm_gap": 2e-12, "release_gap": 1e-12,
               "arm_p0": 0.01, "release_p0": 0.66, "p0_faults": 0, "band": 16, "flip": 17e-12, "cpu": 1.0}

    def ring_run(period):
        if period > 300e-12:
            raise counter.MeasurementError("no injected edge")
        return figures

    monkeypatch.setattr(counter, "ring_run", ring_run)
    failures, cpu = counter.ring_checks(1)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert printed["selb_lead_4ghz_ps"] == "60.0" and printed["arm_gap_4ghz_ps"] == "2.0"
    assert printed["p0_at_arming_4ghz_mv"] == "10.0"
    assert printed["selb_lead_2ghz_ps"] == "nan" and printed["p0_unsteady_edges_2ghz"] == "nan"
    assert len(failures) == 1 and "2ghz" in failures[0]
    assert cpu == pytest.approx(1.0)
