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
