"""The offset bench's load bracket and band search, on tables with known answers."""
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import offset  # noqa: E402

PS = 1e-12
PERIOD = 250 * PS


def test_bracketed_delay_needs_no_more_loads():
    assert offset.next_load([45, 65, 90], [20.0, 25.0, 30.0], 27.0) is None
    assert offset.next_load([90, 45, 65], [30.0, 20.0, 25.0], 27.0) is None


def test_delay_past_the_heaviest_load_extends_upward():
    # the ff case: 26.20 ps against 25.96 ps at 130 fF
    loads, delays = [45, 65, 90, 110, 130], [14.7, 17.4, 20.7, 23.3, 25.96]
    assert offset.next_load(loads, delays, 26.20) == pytest.approx(150)
    assert offset.next_load(loads[::-1], delays[::-1], 26.20) == pytest.approx(150)


def test_delay_below_the_lightest_load_extends_downward():
    loads, delays = [45, 65, 90], [31.0, 37.6, 45.0]
    assert offset.next_load(loads, delays, 29.0) == pytest.approx(25)
    assert offset.next_load(loads[::-1], delays[::-1], 29.0) == pytest.approx(25)
    # a step below zero halves the lightest load instead
    assert offset.next_load([25, 45], [24.3, 31.0], 20.0) == pytest.approx(5)
    assert offset.next_load([10, 45], [22.0, 31.0], 20.0) == pytest.approx(5)


def test_a_delay_on_an_end_load_is_not_bracketed():
    assert offset.next_load([45, 65], [20.0, 25.0], 25.0) == pytest.approx(85)
    assert offset.next_load([45, 65], [20.0, 25.0], 20.0) == pytest.approx(25)


@pytest.mark.parametrize("loads, delays, target", [
    ([45, 65, 90], [20.0, 19.0, 30.0], 25.0),
    ([45, 65, 90], [20.0, math.nan, 30.0], 25.0),
    ([45, 65, 90], [20.0, 25.0, 30.0], math.nan),
    ([45, 65], [20.0, 25.0, 30.0], 25.0),
    ([45], [20.0], 25.0),
    ([45, 45, 90], [20.0, 25.0, 30.0], 25.0),
    ([0, 45, 90], [20.0, 25.0, 30.0], 25.0),
])
def test_garbled_loads_or_delays_fail(loads, delays, target):
    with pytest.raises(ValueError):
        offset.next_load(loads, delays, target)


def table_of(spans):
    return {(band, fine): value * PS for band, (low, high) in spans.items() for fine, value in ((0, low), (63, high))}


def test_band_nearest_mid_span_is_picked():
    # 250 ps at 40% of band 10's span and 60% of band 11's: a tie broken by band order
    table = table_of({9: (240.0, 246.0), 10: (246.0, 256.0), 11: (244.0, 254.0), 12: (251.0, 258.0)})
    assert offset.centred_band(table, [9, 10, 11, 12], PERIOD) == 10
    table[11, 0] = 245.5 * PS
    assert offset.centred_band(table, [9, 10, 11, 12], PERIOD) == 11
    assert offset.centred_band(table, [12, 11, 10, 9], PERIOD) == 11
    assert offset.centred_band(table, [9, 12], PERIOD) is None


def test_new_guess_follows_the_measured_band_step():
    # the tt_w2 table: bands 5 to 8 at 224.0 to 237.3 ps at fine 0, band 10 holds 250 ps
    table = table_of({5: (223.99, 230.50), 6: (228.31, 234.94), 7: (232.72, 239.44), 8: (237.31, 244.16)})
    assert offset.next_guess(table, [5, 6, 7, 8], PERIOD) == 10
    assert offset.next_guess(table, [8, 7, 6, 5], PERIOD) == 10
    # band 20 mid-span 23 ps slow with 4 ps a band: 5.75 bands faster
    slow = table_of({20: (270.0, 276.0), 21: (274.0, 280.0)})
    assert offset.next_guess(slow, [20, 21], PERIOD) == 14


def test_band_0_slower_than_the_target_fails_plainly():
    # the ss_w2 table
    table = table_of({0: (296.4, 304.0), 1: (304.0, 312.0), 2: (311.0, 319.0)})
    with pytest.raises(ValueError, match="band 0 is slower than the target"):
        offset.next_guess(table, [0, 1, 2], PERIOD)
    fast = table_of({126: (200.0, 205.0), 127: (204.0, 209.0)})
    with pytest.raises(ValueError, match="band 127 is faster than the target"):
        offset.next_guess(fast, [126, 127], PERIOD)


@pytest.mark.parametrize("table, tried", [
    (table_of({5: (224.0, 230.0)}), [5]),
    (table_of({5: (224.0, 230.0), 6: (math.nan, 235.0)}), [5, 6]),
    (table_of({5: (224.0, 230.0), 6: (220.0, 226.0)}), [5, 6]),
])
def test_a_guess_from_garbled_bands_fails(table, tried):
    with pytest.raises(ValueError):
        offset.next_guess(table, tried, PERIOD)


def test_a_seed_window_holding_the_flip_stays():
    seen = [18.0, 18.5, 19.0, 19.5]
    assert offset.window_move(seen, [0, 0, 1, 1], 4.5) == 0
    assert offset.window_move(seen[::-1], [1, 1, 0, 0], 4.5) == 0
    assert offset.window_move(seen, [0, 1, 0, 1], 4.5) == 0


def test_a_seed_window_ending_early_moves_later():
    # the ss seed 10: late at the end but early again at the last offset
    seen = [16.8 + 0.5 * number for number in range(13)]
    decisions = [0] * 10 + [1, 1, 0]
    assert offset.window_move(seen, decisions, 4.5) == pytest.approx(4.5)
    assert offset.window_move(seen[::-1], decisions[::-1], 4.5) == pytest.approx(4.5)
    # with a later sweep all late the two hold the flip
    assert offset.window_move(seen + [21.3, 23.0, 27.3], decisions + [1, 1, 1], 4.5) == 0


def test_a_seed_window_starting_late_moves_earlier():
    assert offset.window_move([1.0, 2.0, 3.0], [1, 1, 1], 4.5) == pytest.approx(-4.5)
    assert offset.window_move([3.0, 2.0, 1.0], [1, 0, 1], 4.5) == pytest.approx(-4.5)


@pytest.mark.parametrize("seen, decisions", [
    ([1.0, 2.0, 3.0], [1, 0, 0]),
    ([1.0, 2.0, 3.0], [0, 2, 1]),
    ([1.0, 2.0, 3.0], [0, 0.5, 1]),
    ([1.0, math.nan, 3.0], [0, 0, 1]),
    ([1.0, 2.0], [0, 0, 1]),
    ([1.0], [0]),
])
def test_garbled_seed_decisions_fail(seen, decisions):
    with pytest.raises(ValueError):
        offset.window_move(seen, decisions, 4.5)
