"""Known-answer tests of the bench measurements."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import spice  # noqa: E402

VDD = 0.7
REFERENCE = 4e-9
DELAY = 30e-12
START = 2e-9
PS = 1e-12


# Signal builders

def clock(t, rises, high, edge=20e-12):
    """Trapezoid clock with linear edges centred on the given mid-level rise and fall times."""
    points, values = [], []
    for rise, fall in zip(rises, np.asarray(rises) + high):
        points += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        values += [0.0, VDD, VDD, 0.0]
    return np.interp(t, points, values)


def stepped(t, periods, shape):
    """A clock whose period changes at given times, with phase carried across each change."""
    frequency = np.full(t.size, 1 / periods[0][1])
    for start, period in periods[1:]:
        frequency[t >= start] = 1 / period
    phase = np.concatenate(([0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(t))))
    if shape == "sine":
        return VDD / 2 * (1 + np.sin(2 * np.pi * phase))
    fraction = phase % 1.0
    return VDD * np.interp(fraction, [0, 0.08, 0.5, 0.58, 1.0], [0, 1, 1, 0, 0])


def loop_edges(deviation_ps, n=16, duty=lambda interval: 0.5):
    """Output edges of an injection-locked ring with a given injected-cycle deviation per interval.

    The N - 1 natural periods of interval j are shortened by deviation / N, so
    the injected period is longer than them by exactly the deviation.
    """
    deviation = np.asarray(deviation_ps) * PS
    period = REFERENCE / n
    references = START + REFERENCE * np.arange(deviation.size + 1)
    rises = [references[0] + DELAY - period]
    owner = [0]
    for interval, shift in enumerate(deviation, 1):
        natural = period - shift / n
        rises += [references[interval - 1] + DELAY + m * natural for m in range(n)]
        owner += [interval] * n
    rises += [references[-1] + DELAY, references[-1] + DELAY + period]
    owner += [deviation.size + 1, deviation.size + 1]

    rises = np.array(rises)
    falls = np.array([start + duty(interval) * (end - start)
                      for start, end, interval in zip(rises[:-1], rises[1:], owner)])
    return rises, falls, references


def settling(tail, length=45):
    """20 ps of deviation falling by 2.5 ps a cycle to 0 at interval 9, then the given tail repeated."""
    head = [20 - 2.5 * k for k in range(9)]
    return head + [tail[k % len(tail)] for k in range(length - len(head))]


# Crossings and periods

@pytest.fixture
def square():
    t = np.arange(0, 3e-9, 1.3e-12)
    rises = 100e-12 + 250e-12 * np.arange(11)
    return t, clock(t, rises, high=75e-12), rises


def test_crossings_interpolate_both_edges(square):
    t, v, rises = square
    assert measure.crossings(t, v, VDD / 2, "rise") == pytest.approx(rises, abs=1e-18)
    assert measure.crossings(t, v, VDD / 2, "fall") == pytest.approx(rises + 75e-12, abs=1e-18)


def test_crossings_off_centre_level(square):
    t, v, rises = square
    assert measure.crossings(t, v, 0.2 * VDD, "rise") == pytest.approx(rises - 6e-12, abs=1e-18)
    assert measure.crossings(t, v, 0.2 * VDD, "fall") == pytest.approx(rises + 81e-12, abs=1e-18)


def test_crossings_sample_on_level_counts_once():
    t = np.arange(6) * 1e-12
    v = np.array([0.0, VDD / 2, VDD / 2, 0.0, VDD, 0.0])
    assert measure.crossings(t, v, VDD / 2, "rise") == pytest.approx([1e-12, 3.5e-12])
    assert measure.crossings(t, v, VDD / 2, "fall") == pytest.approx([2.5e-12, 4.5e-12])


def test_periods():
    assert measure.periods([1e-9, 1.25e-9, 1.55e-9]) == pytest.approx([0.25e-9, 0.3e-9])


@pytest.mark.parametrize("t, v, level, edge", [
    (None, [0, 1], 0.5, "rise"),
    ([], [], 0.5, "rise"),
    ([0.0], [0.0], 0.5, "rise"),
    ([0, 1, 2], [0, 1], 0.5, "rise"),
    ([0, 1, 2], [0, math.nan, 1], 0.5, "rise"),
    ([0, 2, 1], [0, 1, 0], 0.5, "rise"),
    ([0, 1, 2], [0, 1, 0], math.inf, "rise"),
    ([0, 1, 2], [0, 1, 0], 0.5, "up"),
    ([[0, 1], [2, 3]], [[0, 1], [0, 1]], 0.5, "rise"),
    ([0, 1, 2], ["low", "high", "low"], 0.5, "rise"),
])
def test_crossings_reject_bad_input(t, v, level, edge):
    with pytest.raises(ValueError):
        measure.crossings(t, v, level, edge)


@pytest.mark.parametrize("times", [None, [], [1e-9], [1e-9, 1e-9], [2e-9, 1e-9], [0, math.nan]])
def test_periods_reject_bad_input(times):
    with pytest.raises(ValueError):
        measure.periods(times)


# Window periods

@pytest.mark.parametrize("shape", ["sine", "trapezoid"])
def test_window_periods_resolve_small_step(shape):
    steps = np.random.default_rng(7).uniform(1e-12, 2e-12, 5000)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    v = stepped(t, [(0.0, 250e-12), (3.5e-9, 250.05e-12)], shape)
    means = measure.window_periods(t, v, VDD / 2, [(0.0, 3.5e-9), (3.5e-9, 7e-9)])
    assert means[0] == pytest.approx(250e-12, abs=0.005 * PS)
    assert means[1] - means[0] == pytest.approx(0.05 * PS, abs=0.005 * PS)


def test_window_periods_drop_settling_periods():
    t = np.arange(0, 4e-9, 1e-12)
    lengths = [260e-12, 270e-12] + [250e-12] * 10
    rises = 200e-12 + np.concatenate(([0.0], np.cumsum(lengths)))
    v = clock(t, rises, high=100e-12)
    window = [(150e-12, 3.9e-9)]
    assert measure.window_periods(t, v, VDD / 2, window)[0] == pytest.approx(250e-12, abs=1e-18)
    assert measure.window_periods(t, v, VDD / 2, window, settle=1)[0] == pytest.approx(252.5e-12)
    assert measure.window_periods(t, v, VDD / 2, window, settle=0, count=4)[0] == pytest.approx(257.5e-12)


@pytest.mark.parametrize("windows", [[], [(1e-9,)], [(2e-9, 1e-9)], [(0.0, math.nan)], [(0.0, 2.5e-9)]])
def test_window_periods_reject_bad_windows(square, windows):
    t, v, _ = square
    with pytest.raises(ValueError):
        measure.window_periods(t, v, VDD / 2, windows)


# Line table

def fine_table(band, steps_ps, first_ps=250.0):
    periods = first_ps + np.concatenate(([0.0], np.cumsum(steps_ps)))
    return {(band, fine): period * PS for fine, period in enumerate(periods)}


@pytest.mark.parametrize("steps, largest, smallest", [
    ([0.15, 0.25, 0.20], 0.25, 0.15),
    ([0.20, 0.12, 0.18], 0.20, 0.12),
    ([0.18, 0.19, -0.30], 0.30, -0.30),
])
def test_fine_step_picks_worst(steps, largest, smallest):
    table = fine_table(0, steps) | fine_table(127, [0.16, 0.17], first_ps=500.0)
    assert measure.fine_step_ps(table) == pytest.approx(largest)
    assert measure.smallest_fine_step_ps(table) == pytest.approx(smallest)


def test_fine_steps_are_keyed_by_lower_code():
    table = fine_table(3, [0.1, 0.2]) | {(3, 10): 300 * PS}
    steps = measure.fine_steps(table)
    assert sorted(steps) == [(3, 0), (3, 1)]
    assert steps[3, 1] == pytest.approx(0.2 * PS)


def test_fine_reversals():
    assert measure.fine_reversals(fine_table(0, [0.15, 0.16, 0.14])) == 0
    assert measure.fine_reversals(fine_table(0, [0.15, 0.0, -0.02, 0.14])) == 2


def band_ends(rows):
    return {(band, fine): period * PS
            for band, (fast, slow) in rows.items()
            for fine, period in ((0, fast), (63, slow))}


@pytest.mark.parametrize("rows, expected", [
    ({0: (250, 260), 1: (255, 266), 64: (350, 351), 126: (480, 500), 127: (497, 519)}, 15.0),
    ({0: (250, 260), 1: (259, 270), 126: (480, 500), 127: (496, 519)}, 10.0),
    ({0: (250, 260), 1: (255, 263)}, 62.5),
])
def test_overlap_picks_least_over_smaller_span(rows, expected):
    assert measure.overlap_pct(band_ends(rows)) == pytest.approx(expected)


def test_overlaps_by_band():
    overlaps = measure.band_overlaps(band_ends({0: (250, 260), 1: (255, 266), 2: (262, 272)}))
    assert overlaps == pytest.approx({0: 50.0, 1: 40.0})


@pytest.mark.parametrize("steps", [(4e-12, 6e-12), (6e-12, 4e-12)])
def test_band_step_spread_is_largest_over_smallest(steps):
    table = {(0, 0): 200e-12, (1, 0): 200e-12 + steps[0], (2, 0): 200e-12 + sum(steps),
             (0, 63): 210e-12, (1, 63): 215e-12}
    assert measure.band_step_spread(table) == pytest.approx(1.5)


def test_band_step_spread_of_a_gap_is_nan():
    table = {(0, 0): 200e-12, (1, 0): 205e-12, (2, 0): 205e-12}
    assert math.isnan(measure.band_step_spread(table))


def test_band_step_spread_needs_adjacent_bands():
    with pytest.raises(ValueError):
        measure.band_step_spread({(0, 0): 200e-12, (2, 0): 210e-12})


def test_frequency_range():
    table = band_ends({0: (250, 260), 127: (497, 500)})
    assert measure.fmax_ghz(table) == pytest.approx(4.0)
    assert measure.fmin_ghz(table) == pytest.approx(2.0)


@pytest.mark.parametrize("function", [
    measure.fine_steps, measure.fine_step_ps, measure.fine_reversals,
    measure.overlap_pct, measure.fmax_ghz, measure.fmin_ghz, measure.position_difference,
])
@pytest.mark.parametrize("table", [
    None, {}, [(0, 0, 250e-12)], {(0, 0): math.nan}, {(0, 0): -250e-12},
    {(0, 64): 250e-12}, {(128, 0): 250e-12}, {(0.5, 0): 250e-12}, {0: 250e-12},
    {(1, 0): 250e-12, (1, 63): 260e-12},
])
def test_line_figures_reject_bad_tables(function, table):
    with pytest.raises(ValueError):
        function(table)


def test_overlap_rejects_collapsed_span():
    with pytest.raises(ValueError):
        measure.overlap_pct(band_ends({0: (250, 250), 1: (255, 266)}))


# Carry types

@pytest.mark.parametrize("bits", [6, 7])
def test_carry_positions_are_extreme_codes_of_their_type(bits):
    for carry in range(bits):
        codes = [code for code in range((1 << bits) - 1) if measure.carry_type(code) == carry]
        expected = (codes[0],) if len(codes) == 1 else (codes[0], codes[-1])
        assert measure.carry_positions(bits, carry) == expected


def test_carry_positions_of_fine_code():
    assert measure.carry_type(31) == 5
    assert measure.carry_positions(6, 0) == (0, 62)
    assert measure.carry_positions(6, 2) == (3, 59)
    assert measure.carry_positions(6, 5) == (31,)
    assert measure.carry_positions(7, 6) == (63,)


@pytest.mark.parametrize("bits, carry", [(6, 6), (6, -1), (0, 0), (6, 1.0), (None, 0)])
def test_carry_positions_reject_bad_type(bits, carry):
    with pytest.raises(ValueError):
        measure.carry_positions(bits, carry)


@pytest.mark.parametrize("changes, expected", [
    ({0: 0.16, 3: 0.17}, 0.02),
    ({62: 0.16, 59: 0.17}, 0.02),
    ({62: 0.18, 3: 0.16}, 0.03),
    ({31: 0.50, 1: 0.16}, 0.01),
])
def test_position_difference_of_fine_steps(changes, expected):
    steps = np.full(63, 0.15)
    for code, step in changes.items():
        steps[code] = step
    table = fine_table(0, steps) | fine_table(127, np.full(63, 0.2), first_ps=500.0)
    assert measure.position_difference(table) == pytest.approx(expected)


def test_position_difference_of_band_steps():
    steps = np.full(127, 5.2)
    steps[7] = 5.3
    periods = 250 + np.concatenate(([0.0], np.cumsum(steps)))
    table = {(band, 0): period * PS for band, period in enumerate(periods)}
    assert measure.position_difference(table, "band") == pytest.approx(0.1)
    with pytest.raises(ValueError):
        measure.position_difference(table, "fine")


# Loop intervals

def test_first_deviation_has_sign_of_ring_speed():
    rises, falls, references = loop_edges([20, 10, 5])
    assert measure.first_deviation(rises, references, 50e-12) == pytest.approx(20.0, abs=1e-6)
    rises, falls, references = loop_edges([-20, -10, -5])
    assert measure.first_deviation(rises, references, 50e-12) == pytest.approx(-20.0, abs=1e-6)


def test_interval_periods_end_with_injected_period():
    rises, falls, references = loop_edges([16, 0], n=8)
    intervals = measure.interval_periods(rises, references, 50e-12)
    assert [interval.size for interval in intervals] == [8, 8]
    assert intervals[0][-1] == pytest.approx(514e-12)
    assert intervals[0][:-1] == pytest.approx(np.full(7, 498e-12))


def test_injected_edge_must_come_within_bound():
    rises, falls, references = loop_edges([20, 10, 5])
    assert measure.injected_edges(rises, references, 50e-12) == pytest.approx(references + DELAY)
    with pytest.raises(ValueError):
        measure.injected_edges(rises, references, 20e-12)
    with pytest.raises(ValueError):
        measure.injected_edges(rises[:-2], references, 50e-12)


def test_injected_edge_follows_reference_strictly():
    rises = [0.75e-9, 1e-9, 1.03e-9, 1.28e-9, 5.03e-9]
    assert measure.injected_edges(rises, [1e-9, 5e-9], 50e-12) == pytest.approx([1.03e-9, 5.03e-9])


def test_count_errors():
    rises, falls, references = loop_edges([0] * 20)
    assert measure.count_errors(rises, references, 16, 50e-12) == 0
    assert measure.count_errors(rises, references, 15, 50e-12) == 20

    interval_5 = 1 + 4 * 16
    interval_12 = 1 + 11 * 16
    extra = 0.5 * (rises[interval_12 + 3] + rises[interval_12 + 4])
    garbled = np.sort(np.append(np.delete(rises, interval_5 + 7), extra))
    assert measure.count_errors(garbled, references, 16, 50e-12) == 2


def test_deviation_needs_two_periods():
    rises, falls, references = loop_edges([0, 0, 0], n=8)
    sparse = np.delete(rises, range(10, 17))
    with pytest.raises(ValueError):
        measure.deviations(sparse, references, 50e-12)


def ring_edges(deviation_ps, n=16):
    """loop_edges with each fall half a natural period after its rise, as the ring's own half cycle.

    loop_edges puts every fall at a duty fraction of its rise-to-rise period, so
    the injected period's longer half would read as a stretched last cycle.
    """
    rises, _, references = loop_edges(deviation_ps, n)
    period = REFERENCE / n
    halves = [period / 2]
    for shift in np.asarray(deviation_ps) * PS:
        halves += [(period - shift / n) / 2] * n
    halves += [period / 2]
    return rises, rises[:-1] + np.array(halves), references


def stretch_last_cycle(falls, references, interval, size_ps):
    """Move the last natural falling edge of an interval later by size_ps, as a stalled p0 fall does."""
    falls = np.array(falls)
    last = np.searchsorted(falls, references[interval] + DELAY) - 1
    falls[last] += size_ps * PS
    return falls


@pytest.mark.parametrize("size", [11.0, -3.0])
def test_last_cycle_excess_of_a_stretched_cycle(size):
    deviation = settling([-3.0, -5.5], length=12)
    rises, falls, references = ring_edges(deviation)
    falls = stretch_last_cycle(falls, references, 5, size)
    excess = measure.last_cycle_excess(rises, falls, references, 50e-12) / PS
    expected = np.zeros(12)
    expected[4] = size
    assert excess == pytest.approx(expected, abs=1e-6)
    # the injected rise hides the stretch from the rising edges
    assert measure.deviations(rises, references, 50e-12) / PS == pytest.approx(deviation, abs=1e-6)


def test_last_cycle_excess_ignores_an_earlier_cycle():
    rises, falls, references = ring_edges([0.0] * 4, n=8)
    falls = np.array(falls)
    # the fall two before the injected edge: the cycle before the last grows and the last shrinks
    falls[np.searchsorted(falls, references[2] + DELAY) - 2] += 4 * PS
    excess = measure.last_cycle_excess(rises, falls, references, 50e-12) / PS
    assert excess == pytest.approx([0.0, -4.0, 0.0, 0.0], abs=1e-6)


def test_last_cycle_excess_reads_falls_not_rises():
    rises, falls, references = ring_edges([0.0] * 4, n=8)
    swapped = measure.last_cycle_excess(rises, rises[1:-1] + 0.5 * (REFERENCE / 8), references, 50e-12)
    assert swapped == pytest.approx(np.zeros(4), abs=1e-18)
    late = stretch_last_cycle(falls, references, 2, 6.0)
    assert measure.last_cycle_excess(rises, late, references, 50e-12)[1] / PS == pytest.approx(6.0, abs=1e-6)
    # the same stretch put on the rises instead moves the injected period, not the excess
    moved = np.array(rises)
    moved[np.searchsorted(moved, references[2] + DELAY) - 1] += 6 * PS
    assert measure.last_cycle_excess(moved, falls, references, 50e-12)[1] == pytest.approx(0.0, abs=1e-18)


@pytest.mark.parametrize("sizes, worst", [((2.0, -4.0), -4.0), ((-4.0, 2.0), -4.0),
                                          ((4.0, -2.0), 4.0), ((-2.0, 4.0), 4.0)])
def test_worst_last_cycle_excess_keeps_sign_of_largest(sizes, worst):
    rises, falls, references = ring_edges([0.0] * 12)
    for interval, size in zip((3, 7), sizes):
        falls = stretch_last_cycle(falls, references, interval, size)
    assert measure.worst_last_cycle_excess_ps(rises, falls, references, 50e-12, (1, 12)) == pytest.approx(worst, abs=1e-6)


def test_worst_last_cycle_excess_is_over_the_window():
    rises, falls, references = ring_edges([0.0] * 12)
    falls = stretch_last_cycle(falls, references, 1, 9.0)
    falls = stretch_last_cycle(falls, references, 5, -1.5)
    falls = stretch_last_cycle(falls, references, 12, 7.0)
    assert measure.worst_last_cycle_excess_ps(rises, falls, references, 50e-12, (2, 11)) == pytest.approx(-1.5, abs=1e-6)
    assert measure.worst_last_cycle_excess_ps(rises, falls, references, 50e-12, (1, 12)) == pytest.approx(9.0, abs=1e-6)
    with pytest.raises(ValueError):
        measure.worst_last_cycle_excess_ps(rises, falls, references, 50e-12, (2, 13))


def test_last_cycle_excess_needs_three_natural_periods():
    rises, falls, references = ring_edges([0.0] * 3, n=4)
    assert measure.last_cycle_excess(rises, falls, references, 50e-12) == pytest.approx(np.zeros(3), abs=1e-18)
    rises, falls, references = ring_edges([0.0] * 3, n=3)
    with pytest.raises(ValueError):
        measure.last_cycle_excess(rises, falls, references, 50e-12)


def test_last_cycle_excess_rejects_garbled_edges():
    rises, falls, references = ring_edges([0.0] * 3)
    broken = np.array(rises)
    broken[10] = np.nan
    with pytest.raises(ValueError):
        measure.last_cycle_excess(broken, falls, references, 50e-12)
    broken = np.array(falls)
    broken[10] = np.nan
    with pytest.raises(ValueError):
        measure.last_cycle_excess(rises, broken, references, 50e-12)
    with pytest.raises(ValueError):
        measure.last_cycle_excess(rises, falls[::-1], references, 50e-12)
    with pytest.raises(ValueError):
        measure.last_cycle_excess(rises, None, references, 50e-12)
    with pytest.raises(ValueError):
        measure.worst_last_cycle_excess_ps(rises, falls, np.append(references[:-1], np.nan), 50e-12, (1, 3))
    with pytest.raises(ValueError):
        measure.last_cycle_excess(rises[:20], falls, references, 50e-12)


# Settled deviation against the skew run's zero

@pytest.mark.parametrize("skew, distance", [(-6e-12, 1.75), (-2.5e-12, -1.75)])
def test_zero_distance_is_settled_deviation_less_skew(skew, distance):
    deviation = [20.0] * 30 + [-3.0, -5.5] * 5
    assert measure.settled_deviation_ps(deviation) == pytest.approx(-4.25)
    assert measure.zero_distance_ps(deviation, skew) == pytest.approx(distance)


def test_zero_distance_takes_the_last_ten_intervals():
    deviation = [-4.0] * 30 + [6.0] + [-4.0] * 9
    assert measure.zero_distance_ps(deviation, -4e-12) == pytest.approx(1.0)
    assert measure.zero_distance_ps(deviation + [-4.0], -4e-12) == pytest.approx(0.0)


@pytest.mark.parametrize("deviation, skew", [([-4.0] * 9, -4e-12), ([-4.0] * 39 + [math.nan], -4e-12),
                                             ([-4.0] * 40, math.nan), (None, -4e-12), ([-4.0] * 40, "skew")])
def test_zero_distance_rejects_bad_input(deviation, skew):
    with pytest.raises(ValueError):
        measure.zero_distance_ps(deviation, skew)


# Lock

def decisions_for(deviation_ps, offset_ps=-4.25):
    """One decision per reference edge; edge j + 1 judges interval j."""
    return np.array([1] + [1 if value > offset_ps else 0 for value in deviation_ps])


def zero_of(deviation_ps):
    """The skew run's zero, in seconds, placed on the settled deviation of the last ten intervals."""
    return float(np.mean(deviation_ps[-10:])) * PS


def test_lock_with_offset_and_one_code_of_dither():
    deviation = settling([-3.0, -5.5])
    rises, falls, references = ring_edges(deviation)
    assert measure.lock_cycles(rises, falls, references, decisions_for(deviation), 50e-12, zero_of(deviation)) == 9.0


def test_lock_with_stuck_code_is_nan():
    deviation = settling([-3.0])
    rises, falls, references = ring_edges(deviation)
    assert math.isnan(measure.lock_cycles(rises, falls, references, decisions_for(deviation), 50e-12, zero_of(deviation)))


def test_lock_must_hold_to_the_end():
    deviation = settling([-3.0, -5.5])
    deviation[41] = 5.0
    rises, falls, references = ring_edges(deviation)
    decisions = decisions_for(deviation)
    assert measure.lock_cycles(rises, falls, references, decisions, 50e-12, zero_of(deviation)) == 43.0

    deviation[41], deviation[-1] = -3.0, 5.0
    rises, falls, references = ring_edges(deviation)
    assert math.isnan(measure.lock_cycles(rises, falls, references, decisions, 50e-12, zero_of(deviation)))


def test_lock_mean_is_over_the_window():
    deviation = settling([-4.0])
    deviation[8] = 0.9
    deviation[40:] = [-8.5] * 5
    rises, falls, references = ring_edges(deviation)
    decisions = np.ones(len(deviation) + 1)
    decisions[35] = 0
    assert measure.lock_cycles(rises, falls, references, decisions, 50e-12, zero_of(deviation)) == 9.0


def test_lock_tolerance_is_in_ps():
    deviation = settling([-3.0, -5.5])
    rises, falls, references = ring_edges(deviation)
    decisions = decisions_for(deviation)
    zero = zero_of(deviation)
    assert math.isnan(measure.lock_cycles(rises, falls, references, decisions, 50e-12, zero, tolerance_ps=1.0))
    assert measure.lock_cycles(rises, falls, references, decisions, 50e-12, zero, tolerance_ps=25.0) == 1.0


@pytest.mark.parametrize("flipped, locked", [(30, False), (31, True), (40, True), (41, False)])
def test_lock_reads_decisions_judging_the_window(flipped, locked):
    deviation = settling([-4.0])
    rises, falls, references = ring_edges(deviation)
    decisions = np.ones(len(deviation) + 1)
    decisions[flipped] = 0
    found = measure.lock_cycles(rises, falls, references, decisions, 50e-12, zero_of(deviation))
    assert found == 9.0 if locked else math.isnan(found)


@pytest.mark.parametrize("decisions", [np.ones(45), np.full(46, 2), np.r_[np.zeros(23), -np.ones(23)]])
def test_lock_rejects_bad_decisions(decisions):
    deviation = settling([-3.0, -5.5])
    rises, falls, references = ring_edges(deviation)
    with pytest.raises(ValueError):
        measure.lock_cycles(rises, falls, references, decisions, 50e-12, zero_of(deviation))


@pytest.mark.parametrize("size, locked", [(0.8, 9.0), (-0.8, 9.0), (1.5, 21.0), (-1.5, 21.0)])
def test_lock_needs_a_steady_last_cycle(size, locked):
    deviation = settling([-3.0, -5.5])
    rises, falls, references = ring_edges(deviation)
    falls = stretch_last_cycle(falls, references, 20, size)
    assert measure.lock_cycles(rises, falls, references, decisions_for(deviation), 50e-12, zero_of(deviation)) == locked


@pytest.mark.parametrize("size", [1.5, -1.5])
def test_lock_with_a_long_last_cycle_at_the_end_is_nan(size):
    deviation = settling([-3.0, -5.5])
    rises, falls, references = ring_edges(deviation)
    falls = stretch_last_cycle(falls, references, len(deviation), size)
    assert math.isnan(measure.lock_cycles(rises, falls, references, decisions_for(deviation), 50e-12, zero_of(deviation)))


@pytest.mark.parametrize("offset, locked", [(4.5, True), (-4.5, True), (5.5, False), (-5.5, False)])
def test_lock_needs_the_settled_deviation_near_the_skew_zero(offset, locked):
    deviation = settling([-3.0, -5.5])
    rises, falls, references = ring_edges(deviation)
    zero = zero_of(deviation) + offset * PS
    found = measure.lock_cycles(rises, falls, references, decisions_for(deviation), 50e-12, zero)
    assert found == 9.0 if locked else math.isnan(found)


def test_lock_rejects_a_missing_zero():
    deviation = settling([-3.0, -5.5])
    rises, falls, references = ring_edges(deviation)
    for zero in (None, math.nan):
        with pytest.raises(ValueError):
            measure.lock_cycles(rises, falls, references, decisions_for(deviation), 50e-12, zero)


def test_lock_needs_forty_intervals():
    deviation = settling([-3.0, -5.5], length=39)
    rises, falls, references = ring_edges(deviation)
    with pytest.raises(ValueError):
        measure.lock_cycles(rises, falls, references, decisions_for(deviation), 50e-12, zero_of(deviation))


# Jitter, duty and power

def dither_codes(length=45):
    return np.array([20 + (k % 2) for k in range(length)])


@pytest.mark.parametrize("worst, expected", [(None, 5.5), (31, 7.0), (40, 7.0), (30, 5.5), (41, 5.5)])
def test_dj_spans_window_periods(worst, expected):
    deviation = settling([-3.0, -5.5])
    if worst is not None:
        deviation[worst - 1] = -7.0 if worst in (31, 40) else -9.0
    rises, falls, references = loop_edges(deviation)
    assert measure.dj_pp_ps(rises, references, dither_codes(), 50e-12) == pytest.approx(expected)


def test_dj_is_nan_without_code_change():
    deviation = settling([-3.0, -5.5])
    rises, falls, references = loop_edges(deviation)
    codes = dither_codes()
    codes[30:40] = 21
    assert math.isnan(measure.dj_pp_ps(rises, references, codes, 50e-12))
    codes[39] = 20
    assert measure.dj_pp_ps(rises, references, codes, 50e-12) == pytest.approx(5.5)


@pytest.mark.parametrize("codes", [dither_codes(44), dither_codes() + 0.5, dither_codes() + 50, None])
def test_dj_rejects_bad_codes(codes):
    rises, falls, references = loop_edges(settling([-3.0, -5.5]))
    with pytest.raises(ValueError):
        measure.dj_pp_ps(rises, references, codes, 50e-12)


def test_duty_over_window():
    rises, falls, references = loop_edges(
        settling([-3.0, -5.5]), duty=lambda interval: 0.4 if 31 <= interval <= 40 else 0.5)
    assert measure.duty_pct(rises, falls, references, 50e-12) == pytest.approx(40.0)
    swapped = measure.duty_pct(falls, rises, references, 50e-12 + 150e-12)
    assert swapped == pytest.approx(60.0, abs=1.0)


def test_duty_rejects_missing_fall():
    rises, falls, references = loop_edges(settling([-3.0, -5.5]))
    with pytest.raises(ValueError):
        measure.duty_pct(rises, np.delete(falls, 35 * 16), references, 50e-12)
    with pytest.raises(ValueError):
        measure.duty_pct(rises, [], references, 50e-12)


def supply(references):
    """Supply vectors with 2 mA plus a 1 mA ripple inside intervals 31 to 40 and 5 mA outside.

    Samples are 40 times denser where the ripple is positive, so an untimed
    mean would read high.
    """
    start, stop = references[30], references[40]
    dense = np.arange(0, references[-1] + 1e-9, 0.5e-12)
    ripple = np.sin(2 * np.pi * 3 * (dense - start) / REFERENCE)
    t = dense[(ripple >= 0) | (np.arange(dense.size) % 40 == 0)]
    inside = (t >= start) & (t <= stop)
    drawn = np.where(inside, 2e-3 + 1e-3 * np.sin(2 * np.pi * 3 * (t - start) / REFERENCE), 5e-3)
    return t, -drawn, np.full(t.size, VDD)


def test_power_is_time_weighted_and_windowed():
    _, _, references = loop_edges(settling([-3.0, -5.5]))
    t, current, voltage = supply(references)
    assert measure.power_mw(t, current, voltage, references, current_sign=-1) == pytest.approx(1.4, abs=1e-3)


def test_power_rejects_wrong_sign_and_short_vectors():
    _, _, references = loop_edges(settling([-3.0, -5.5]))
    t, current, voltage = supply(references)
    with pytest.raises(ValueError):
        measure.power_mw(t, current, voltage, references, current_sign=1)
    with pytest.raises(ValueError):
        measure.power_mw(t, current, voltage, references, current_sign=0)
    early = t < references[35]
    with pytest.raises(ValueError):
        measure.power_mw(t[early], current[early], voltage[early], references, current_sign=-1)
    with pytest.raises(ValueError):
        measure.power_mw(t, current[:-1], voltage, references, current_sign=-1)


# Correction sign

def codes_from(changes, length=30, first=20):
    """Codes of intervals 1 to length, with changes[j] added from interval j to j + 1."""
    steps = np.zeros(length, dtype=int)
    for interval, change in changes.items():
        steps[interval] = change
    return first + np.cumsum(steps)


def test_sign_errors_pair_deviation_with_next_update():
    deviation = np.zeros(30)
    deviation[[4, 9, 19, 24]] = [10.0, 10.0, -10.0, 4.0]
    rises, falls, references = loop_edges(deviation)

    # The fast ring of interval 5 moves up and that of 10 moves down, and the
    # slow ring of 20 moves down. The moves one interval earlier are wrong only
    # under a pairing shifted by one.
    codes = codes_from({6: 1, 10: -1, 11: -1, 20: 1, 21: -1, 26: -1})
    assert measure.sign_errors(rises, references, codes, 50e-12) == 1
    assert measure.sign_errors(rises, references, codes, 50e-12, tolerance_ps=3.0) == 2


def test_sign_errors_count_none_for_correct_moves():
    deviation = np.zeros(30)
    deviation[[4, 19]] = [10.0, -10.0]
    rises, falls, references = loop_edges(deviation)
    codes = codes_from({6: 1, 21: -1})
    assert measure.sign_errors(rises, references, codes, 50e-12) == 0


def test_sign_errors_reject_short_codes():
    rises, falls, references = loop_edges(np.zeros(30))
    with pytest.raises(ValueError):
        measure.sign_errors(rises, references, np.full(29, 20), 50e-12)


# Written vectors

def test_written_clock_case():
    t, clock_out, inverse = spice.read_vectors(ROOT / "tests" / "cases" / "measure_clock.txt")
    rises = measure.crossings(t, clock_out, VDD / 2, "rise")
    falls = measure.crossings(t, clock_out, VDD / 2, "fall")
    assert rises.size == 10
    assert measure.periods(rises) == pytest.approx(np.full(9, 250e-12), abs=1e-6 * PS)
    assert falls - rises == pytest.approx(np.full(10, 100e-12), abs=1e-6 * PS)
    assert measure.crossings(t, inverse, VDD / 2, "fall") == pytest.approx(rises, abs=1e-6 * PS)


# Divider

def test_divider_errors_count_wrong_ratios():
    rises = np.arange(200) * 250 * PS
    divided = rises[5::16] + 10 * PS
    assert measure.divider_errors(rises, divided, 16) == 0
    assert measure.divider_errors(rises, divided, 8) == len(divided) - 1
    skipped = np.concatenate([divided[:3], divided[3:] + 250 * PS])
    assert measure.divider_errors(rises, skipped, 16) == 1


@pytest.mark.parametrize("divided", [[], [1e-9], [np.nan, 2e-9], [3e-9, 2e-9]])
def test_divider_errors_reject_bad_edges(divided):
    rises = np.arange(100) * 250 * PS
    with pytest.raises(ValueError):
        measure.divider_errors(rises, np.asarray(divided, dtype=float), 16)


# Pulses and sampled levels

def test_pulse_widths_of_known_clock():
    t = np.arange(0, 2e-9, 1e-12)
    v = clock(t, [0.2e-9, 0.45e-9, 0.7e-9], 100e-12)
    widths = measure.pulse_widths(t, v, VDD / 2) * 1e12
    assert widths == pytest.approx([100, 150, 100, 150, 100], abs=0.01)


def test_pulse_widths_need_two_edges():
    t = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(ValueError):
        measure.pulse_widths(t, clock(t, [0.2e-9], 2e-9), VDD / 2)


def test_levels_at_reads_both_states():
    t = np.arange(0, 2e-9, 1e-12)
    v = clock(t, [0.5e-9], 0.5e-9)
    assert list(measure.levels_at(t, v, [0.2e-9, 0.7e-9, 1.5e-9], VDD / 2)) == [False, True, False]
    with pytest.raises(ValueError):
        measure.levels_at(t, v, [3e-9], VDD / 2)
    with pytest.raises(ValueError):
        measure.levels_at(t, v[:-5], [1e-9], VDD / 2)


# Injected edges through p0

def test_injected_p0_edges_path_longer_than_a_period():
    period = 250e-12
    references = 1e-9 + 4e-9 * np.arange(4)
    # p0 rises 90 ps after each reference and every 250 ps between, and clk_out
    # follows p0 by 210 ps, so the reference to clk_out path is 300 ps, over a period
    p0 = np.sort(np.concatenate([references[:-1, None] + 90e-12 + period * np.arange(16)[None, :]]).ravel())
    p0 = np.append(p0, references[-1] + 90e-12)
    out = p0 + 210e-12
    with pytest.raises(ValueError, match="no output edge"):
        measure.injected_edges(out, references, 0.75 * period)
    edges = measure.injected_p0_edges(p0, references, period)
    assert edges == pytest.approx(references + 90e-12)
    assert measure.injected_edges(out, edges, period) == pytest.approx(references + 300e-12)


def test_injected_p0_edges_refuse_a_missing_edge():
    references = np.array([1e-9, 5e-9])
    with pytest.raises(ValueError, match="within"):
        measure.injected_p0_edges([1.05e-9, 5.4e-9], references, 250e-12)
    with pytest.raises(ValueError, match="follows"):
        measure.injected_p0_edges([1.05e-9], references, 250e-12)


def test_cubic_crossings_of_a_coarsely_sampled_sine():
    period = 800e-12
    t = np.arange(0, 8e-9, period / 50) + 0.37e-12
    v = VDD / 2 + VDD / 2 * np.sin(2 * np.pi * t / period)
    exact = np.arange(1, 10) * period
    exact = exact[(exact > t[1]) & (exact < t[-3])]
    cubic = measure.crossings(t, v, VDD / 2, "rise", cubic=True)
    linear = measure.crossings(t, v, VDD / 2, "rise")
    cubic = cubic[(cubic > t[1]) & (cubic < t[-3])]
    assert cubic == pytest.approx(exact, abs=0.005 * PS)
    # the straight line is off by much more at this sampling, on a fall too
    assert np.max(np.abs(linear[1:len(exact) + 1] - exact)) > 0.02 * PS
    falls = measure.crossings(t, v, VDD / 2, "fall", cubic=True)
    expected = (np.arange(10) + 0.5) * period
    expected = expected[(expected > t[1]) & (expected < t[-3])]
    assert falls[(falls > t[1]) & (falls < t[-3])] == pytest.approx(expected, abs=0.005 * PS)


# Delay of the injected edge after its reference

def test_edge_delays_take_the_window_of_intervals():
    references = 1e-9 + 4e-9 * np.arange(6)
    delays = 150e-12 + np.array([9, 0.5, 0.2, 0.8, 0.1, 0.3]) * PS
    edges = measure.edge_delays(references + delays, references, (2, 4))
    # intervals 2 to 4 end with reference edges 3 to 5
    assert edges == pytest.approx(delays[2:5])
    assert measure.edge_delay_spread_ps([edges]) == pytest.approx(0.7)


def test_edge_delay_spread_spans_every_run_in_both_orders():
    first, second = np.array([150.1, 150.4]) * PS, np.array([151.3, 150.2]) * PS
    assert measure.edge_delay_spread_ps([first, second]) == pytest.approx(1.2)
    assert measure.edge_delay_spread_ps([second, first]) == pytest.approx(1.2)


@pytest.mark.parametrize("injected, references, window", [
    ([1.15e-9, 5.15e-9], [1e-9, 5e-9, 9e-9], (1, 1)),
    ([1.15e-9, 5.15e-9, 9.15e-9], [1e-9, 5e-9, 9e-9], (1, 3)),
    ([1.15e-9, 4.9e-9, 9.15e-9], [1e-9, 5e-9, 9e-9], (1, 2)),
    ([1.15e-9, float("nan"), 9.15e-9], [1e-9, 5e-9, 9e-9], (1, 2)),
])
def test_edge_delays_refuse_bad_edges(injected, references, window):
    with pytest.raises(ValueError):
        measure.edge_delays(injected, references, window)


def test_edge_delay_spread_refuses_a_missing_run():
    with pytest.raises(ValueError):
        measure.edge_delay_spread_ps([np.array([150e-12]), None])


# Stalled intervals and missed captures

def test_stalled_intervals_counts_a_held_ring():
    period = 250e-12
    rises = np.arange(40) * period
    # the ring held for a reference period from the 20th edge on
    rises[20:] += 3.8e-9
    count, longest = measure.stalled_intervals(rises, 0.0, period)
    assert count == 1
    assert longest == pytest.approx(1 + 3.8e-9 / period)
    # one short cycle and one 1.4-period cycle do not stall
    rises = np.arange(40) * period
    rises[10:] -= 0.5 * period
    rises[11:] += 0.4 * period
    assert measure.stalled_intervals(rises, 0.0, period) == (0, pytest.approx(1.4))
    # a factor of 2 in the period reads every interval as 2 periods long, or as half
    assert measure.stalled_intervals(np.arange(40) * period, 0.0, period / 2)[0] == 39
    assert measure.stalled_intervals(np.arange(40) * period, 0.0, period * 2) == (0, pytest.approx(0.5))


def test_stalled_intervals_start_leaves_out_the_start_of_injection():
    period = 250e-12
    rises = np.arange(40) * period
    rises[5:] += 1e-9
    assert measure.stalled_intervals(rises, 0.0, period)[0] == 1
    assert measure.stalled_intervals(rises, rises[5], period)[0] == 0


@pytest.mark.parametrize("bad", [[], [1e-9], [2e-9, 1e-9, 3e-9], [0.0, float("nan"), 1e-9]])
def test_stalled_intervals_rejects_garbled_edges(bad):
    with pytest.raises(ValueError):
        measure.stalled_intervals(bad, 0.0, 250e-12)


def test_miss_runs_of_a_known_pattern():
    flags = [0, 0, 1, 1, 0, 0, 0, 1, 0, 1, 1, 1]
    assert measure.miss_runs(flags) == (4, 3, 10)
    # the run before the first capture is the start of injection, not a miss
    assert measure.miss_runs([0, 0, 0, 0, 1, 1]) == (0, 0, 5)
    assert measure.miss_runs([1, 0, 1, 0, 1, 0, 1, 1]) == (3, 1, 7)
    # unequal runs in both orders give the longer
    assert measure.miss_runs([1, 0, 0, 1, 0, 1, 1])[1] == 2
    assert measure.miss_runs([1, 0, 1, 0, 0, 1, 1])[1] == 2


def test_miss_runs_without_steady_capture():
    count, longest, steady = measure.miss_runs([1, 1, 0, 1, 0])
    assert (count, longest) == (2, 1)
    assert math.isnan(steady)


@pytest.mark.parametrize("bad", [[], [0, 0, 0], [1, 2, 1], [1, float("nan")]])
def test_miss_runs_rejects_garbled_flags(bad):
    with pytest.raises(ValueError):
        measure.miss_runs(bad)
