"""The loop bench's choice of a band for its preset, on codes with known answers."""
import sys
from pathlib import Path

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
