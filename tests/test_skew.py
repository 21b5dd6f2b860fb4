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


def test_next_sweep_moves_past_the_side_it_saw_and_overlaps_it():
    offsets = np.arange(-6, 7) * 3e-12
    seen = list(offsets + 2e-12)
    # all early: the flip lies later, and the next sweep keeps the last quarter
    later = skew.next_centre(seen, [0] * len(seen), offsets)
    assert later == pytest.approx(20e-12 + 9e-12)
    assert later - 18e-12 < max(seen) < later + 18e-12
    # all late: the flip lies earlier, by the same rule on the other side
    earlier = skew.next_centre(seen, [1] * len(seen), offsets)
    assert earlier == pytest.approx(-16e-12 - 9e-12)
    assert earlier - 18e-12 < min(seen) < earlier + 18e-12


def test_next_sweep_refuses_a_sweep_with_the_flip_or_garbled_input():
    offsets = np.arange(-6, 7) * 3e-12
    with pytest.raises(ValueError):
        skew.next_centre(list(offsets), [0] * 6 + [1] * 7, offsets)
    with pytest.raises(ValueError):
        skew.next_centre(list(offsets), [0] * 5, offsets)


def rows(pairs):
    return [{"fb": offset, "refs": 0.0, "decision": decision} for offset, decision in pairs]


def test_fine_flip_from_a_clean_fine_sweep_ignores_the_coarse_one():
    coarse = rows([(-3e-12, 0), (0.0, 0), (3e-12, 1), (6e-12, 1)])
    fine = rows([(1.2e-12, 0), (1.5e-12, 0), (1.8e-12, 1), (2.1e-12, 1)])
    assert skew.fine_flip(coarse, fine) == pytest.approx(1.65e-12)


def test_fine_flip_that_ends_early_falls_back_on_both_sweeps():
    # the ss case: early to 14.8, late at 15.2, early again at 15.4; coarse late at 15.1 and on
    coarse = rows([(12.1e-12, 0), (15.1e-12, 1), (18.1e-12, 1)])
    fine = rows([(14.5e-12, 0), (14.8e-12, 0), (15.2e-12, 1), (15.4e-12, 0)])
    assert skew.fine_flip(coarse, fine) == pytest.approx(0.5 * (15.1e-12 + 15.4e-12))
    # in the other order of the sweep's rows the answer is the same
    assert skew.fine_flip(coarse[::-1], fine[::-1]) == pytest.approx(0.5 * (15.1e-12 + 15.4e-12))


def test_fine_flip_fails_when_neither_sweep_runs_from_early_to_late():
    coarse = rows([(12.1e-12, 0), (15.1e-12, 0)])
    fine = rows([(14.5e-12, 0), (14.8e-12, 0)])
    with pytest.raises(ValueError):
        skew.fine_flip(coarse, fine)


def test_the_deck_names_the_klu_option_that_the_operating_point_retry_drops():
    # the retry without KLU replaces this text; were it gone, the retry would run the same deck
    assert skew.DECK.read_text().count(" rshunt=1e9 klu") == 1


@pytest.mark.parametrize("period, cycles", [(250e-12, 3), (180e-12, 4), (489e-12, 2), (318e-12, 2),
                                            (754e-12, 2), (1.3e-9, 2)])
def test_reference_holds_whole_ring_cycles_and_never_fewer_than_two(period, cycles):
    assert skew.reference_for(period) == pytest.approx(cycles * period)


@pytest.mark.parametrize("period", [0.0, -500e-12, float("nan"), float("inf")])
def test_reference_refuses_a_missing_period(period):
    with pytest.raises(ValueError):
        skew.reference_for(period)


def test_carry_runs_take_each_band_at_its_own_period():
    table = {(63, 32): 499e-12, (64, 32): 506e-12, (63, 0): 490e-12}
    runs = skew.carry_runs(table)
    assert [band for band, _, _ in runs] == [63, 64]
    assert runs[0][1:] == pytest.approx((499e-12, 998e-12))
    assert runs[1][1:] == pytest.approx((506e-12, 1012e-12))


@pytest.mark.parametrize("table", [{(63, 32): 499e-12}, {(63, 32): 499e-12, (64, 0): 506e-12},
                                   {(63, 32): 499e-12, (64, 32): float("nan")}])
def test_carry_runs_refuse_a_missing_or_garbled_period(table):
    with pytest.raises(ValueError):
        skew.carry_runs(table)


@pytest.mark.parametrize("lower, upper", [(-0.40e-12, 0.26e-12), (0.26e-12, -0.40e-12)])
def test_carry_step_is_the_upper_band_less_the_lower_one(lower, upper):
    figures = skew.carry_figures({63: {"skew": lower}, 64: {"skew": upper}})
    assert figures["skew_band63_ps"] == pytest.approx(lower * 1e12)
    assert figures["skew_band64_ps"] == pytest.approx(upper * 1e12)
    assert figures["skew_band_carry_ps"] == pytest.approx((upper - lower) * 1e12)


@pytest.mark.parametrize("results", [{63: {"skew": 1e-12}}, {63: {"skew": 1e-12}, 64: {}},
                                     {63: {"skew": float("nan")}, 64: {"skew": 1e-12}}])
def test_carry_step_fails_without_both_skews(results):
    with pytest.raises(ValueError):
        skew.carry_figures(results)


def pwl_points(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name))
    values = [float(value) for value in line[line.index("(") + 1:line.rindex(")")].split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_stimulus_runs_the_drive_at_the_ring_period_and_the_reference_at_its_own(tmp_path):
    # band 63 at ss: two ring cycles of 754 ps a reference period
    period, reference = 754e-12, 1.508e-9
    offsets = [0.0, 3e-12, 6e-12]
    stop = skew.write_inputs(tmp_path, 63, 32, period, offsets, 0.0, VDD, 2.5e-12, reference=reference)
    assert stop == pytest.approx(skew.FIRST_EDGE + 3 * reference + 0.3e-9)
    assert stop == pytest.approx(skew.stop_time(offsets, reference))
    text = (tmp_path / "stimulus.inc").read_text()
    pulse = next(line for line in text.splitlines() if line.startswith("Vref"))
    assert float(pulse.rstrip(")").split()[-1]) == pytest.approx(reference)

    # p2's falls: one a ring period ahead of each reference's own fall, and the
    # reference's falls follow the offsets
    times, levels = pwl_points(text, "Vdrive")
    falls = times[1:][np.diff(levels) < 0] - skew.SOURCE_EDGE / 2
    assert falls.size == 6
    lead = -skew.DRIVE_LEAD * period
    expected = []
    for number, offset in enumerate(offsets):
        fall = skew.FIRST_EDGE + number * reference + offset + lead
        expected += [fall - period, fall]
    assert falls == pytest.approx(expected, abs=1e-16)


def test_band_of_a_doubled_wire_corner_is_faster_than_at_its_locked_corner():
    assert skew.band_for(250e-12, "tt") == 16
    assert skew.band_for(500e-12, "tt") == 66
    for corner in ("tt", "ss", "ff"):
        for period in (250e-12, 500e-12):
            assert skew.band_for(period, corner + "_w2") < skew.band_for(period, corner)
    # a faster target never lands on a slower band
    assert skew.band_for(250e-12, "ss_w2") < skew.band_for(500e-12, "ss_w2")
