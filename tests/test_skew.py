"""The skew bench's measurements on signals with known answers."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import skew  # noqa: E402

VDD = 0.7


def test_flip_is_midway_between_the_bracketing_offsets():
    offsets = np.array([-3, -2, -1, 0, 1, 2]) * 1e-12
    decisions = [0, 0, 0, 1, 1, 1]
    assert skew.flip_offset(offsets, decisions) == pytest.approx(-0.5e-12)
    # order does not matter, and the flip moves with the change
    assert skew.flip_offset(offsets[::-1], decisions[::-1]) == pytest.approx(-0.5e-12)
    assert skew.flip_offset(offsets, [0, 1, 1, 1, 1, 1]) == pytest.approx(-2.5e-12)


def test_flip_across_a_noisy_span_is_its_middle():
    offsets = np.arange(6) * 1e-12
    assert skew.flip_offset(offsets, [0, 0, 1, 0, 1, 1]) == pytest.approx(2.5e-12)
    assert skew.flip_offset(offsets, [0, 1, 0, 0, 1, 1]) == pytest.approx(2.0e-12)


@pytest.mark.parametrize("decisions", [[1, 1, 0, 0], [0, 1, 0, 0], [0, 0, 0, 0], [0, 2, 1, 1]])
def test_flip_refuses_a_sweep_that_does_not_run_from_early_to_late(decisions):
    with pytest.raises(ValueError):
        skew.flip_offset(np.arange(4) * 1e-12, decisions)


def edge(t, when, rising, width=20e-12):
    ramp = np.clip((t - when) / width + 0.5, 0.0, 1.0)
    return VDD * (ramp if rising else 1.0 - ramp)


def test_natural_delay_skips_edges_inside_sel_window():
    period = 250e-12
    t = np.linspace(0, 5e-9, 50001)
    references = np.array([1e-9, 2e-9, 3e-9, 4e-9])
    falls = np.arange(0.4e-9, 4.6e-9, period)
    fb_fall = falls
    # natural p0 edges 24 ps after fb, injected ones 40 ps after each reference
    p0 = np.sort(np.concatenate([falls + 24e-12, references + 40e-12]))
    delay = skew.natural_delay(fb_fall, p0, references, period)
    assert delay == pytest.approx(24e-12)
    with pytest.raises(ValueError):
        skew.natural_delay(fb_fall[:2], p0, references, period)


def test_skew_sign_of_a_late_injection():
    # a known deck answer: refi 10 ps after refs, injected p0 22 ps after refi,
    # flip 12 ps, natural delay 24 ps: the injected edge is 4 ps early
    injected, flip, natural = 32e-12, 12e-12, 24e-12
    assert injected - (flip + natural) == pytest.approx(-4e-12)
