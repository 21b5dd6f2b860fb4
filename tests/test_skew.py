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


@pytest.mark.parametrize("period", [250e-12, 180e-12, 489e-12, 754e-12])
def test_reference_holds_eight_ring_cycles_for_the_counter(period):
    assert skew.reference_for(period) == pytest.approx(8 * period)


@pytest.mark.parametrize("period", [0.0, -500e-12, float("nan"), float("inf")])
def test_reference_refuses_a_missing_period(period):
    with pytest.raises(ValueError):
        skew.reference_for(period)


def test_carry_runs_take_each_band_at_its_own_period():
    table = {(63, 32): 499e-12, (64, 32): 506e-12, (63, 0): 490e-12}
    runs = skew.carry_runs(table)
    assert [band for band, _, _ in runs] == [63, 64]
    assert runs[0][1:] == pytest.approx((499e-12, 3992e-12))
    assert runs[1][1:] == pytest.approx((506e-12, 4048e-12))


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
    # band 63 at ss: eight ring cycles of 754 ps a reference period
    period, reference = 754e-12, 6.032e-9
    offsets = [0.0, 3e-12, 6e-12]
    stop = skew.write_inputs(tmp_path, 63, 32, period, offsets, 0.0, VDD, 2.5e-12, reference=reference)
    assert stop == pytest.approx(skew.FIRST_EDGE + 3 * reference + 0.3e-9)
    assert stop == pytest.approx(skew.stop_time(offsets, reference))
    text = (tmp_path / "stimulus.inc").read_text()

    # the reference's rises, the first (the warm-up) a quarter ring period late of the drive
    times, levels = pwl_points(text, "Vref")
    rises = times[1:][np.diff(levels) > 0] - skew.SOURCE_EDGE / 2
    expected = skew.FIRST_EDGE + reference * np.arange(3) + [period / 4, 0, 0]
    assert rises == pytest.approx(expected, abs=1e-16)

    # p2's falls: one a ring period apart up to each reference's own fall, which
    # follows the offsets, and one left out after the warm-up edge for the stall;
    # the first ones would come before the run starts
    times, levels = pwl_points(text, "Vdrive")
    falls = times[1:][np.diff(levels) < 0] - skew.SOURCE_EDGE / 2
    lead = -skew.DRIVE_LEAD * period
    expected = []
    for number, offset in enumerate(offsets):
        fall = skew.FIRST_EDGE + number * reference + offset + lead
        expected += [fall + m * period for m in range(-7 + (number == 1), 1)]
    expected = [when for when in expected if when > skew.SOURCE_EDGE]
    assert falls == pytest.approx(expected, abs=1e-16)
    # p2 stays low for a period and a half after the warm-up edge's fall, and the
    # next edge's offset
    rises = times[1:][np.diff(levels) > 0] - skew.SOURCE_EDGE / 2
    warm = skew.FIRST_EDGE + offsets[0] + lead
    assert rises[rises > warm][0] - warm == pytest.approx(1.5 * period + offsets[1] - offsets[0])

    # the counter divides by 8, and inj_en rises once, ahead of the first reference edge
    codes = {line.split()[0]: float(line.split()[-1]) for line in text.splitlines() if line.startswith("Vn")}
    assert codes == {"Vn0": 0.0, "Vn1": 0.0, "Vn2": 0.0, "Vn3": VDD, "Vn4": 0.0}
    times, levels = pwl_points(text, "Vinj")
    rise = times[1:][np.diff(levels) > 0]
    assert rise.size == 1 and rise[0] < skew.FIRST_EDGE - skew.SOURCE_EDGE
    assert levels[-1] == pytest.approx(VDD)


@pytest.mark.parametrize("reference", [3 * 250e-12, 17 * 250e-12, 8.5 * 250e-12])
def test_stimulus_refuses_a_reference_the_counter_cannot_divide(tmp_path, reference):
    with pytest.raises(ValueError):
        skew.write_inputs(tmp_path, 16, 32, 250e-12, [0.0], 0.0, VDD, 2.5e-12, reference=reference)


def test_band_of_a_doubled_wire_corner_is_faster_than_at_its_locked_corner():
    assert skew.band_for(250e-12, "tt") == 16
    assert skew.band_for(500e-12, "tt") == 66
    for corner in ("tt", "ss", "ff"):
        for period in (250e-12, 500e-12):
            assert skew.band_for(period, corner + "_w2") < skew.band_for(period, corner)
    # a faster target never lands on a slower band
    assert skew.band_for(250e-12, "ss_w2") < skew.band_for(500e-12, "ss_w2")


def wave(t, edges, start_high, width=20e-12):
    """A rail-to-rail signal with ramps of the given width centred on each (time, rising) edge."""
    value = np.full(t.shape, VDD if start_high else 0.0)
    for when, rising in sorted(edges):
        ramp = np.clip((t - when) / width + 0.5, 0.0, 1.0)
        value = np.where(t >= when - width / 2, VDD * (ramp if rising else 1.0 - ramp), value)
    return value


REFI = 1.0e-9
INJECTED = 1.02e-9
PERIOD = 250e-12


def injection(sel_rise=0.90e-9, selb_fall=0.93e-9, sel_fall=1.10e-9, selb_rise=1.12e-9, p0_fall=0.85e-9):
    """One injection: p0 falls, the select arms, refi falls, p0 rises and the select releases."""
    t = np.arange(0.0, 2.0e-9, 0.5e-12)
    p0 = wave(t, [(0.35e-9, True), (p0_fall, False), (INJECTED, True)], False)
    sel = wave(t, [(sel_rise, True), (sel_fall, False)], False)
    selb = wave(t, [(selb_fall, False), (selb_rise, True)], True)
    return t, p0, sel, selb


def test_select_timing_of_a_clean_injection():
    t, p0, sel, selb = injection()
    timing = skew.select_timing(t, p0, sel, selb, VDD, REFI, INJECTED, PERIOD, 2e-9)
    assert timing["sel_rise"] == pytest.approx(0.90e-9, abs=1e-15)
    assert timing["selb_fall"] == pytest.approx(0.93e-9, abs=1e-15)
    assert timing["sel_fall"] == pytest.approx(1.10e-9, abs=1e-15)
    assert timing["selb_rise"] == pytest.approx(1.12e-9, abs=1e-15)
    # p0 reaches a tenth of the supply 0.4 of its ramp after its mid-rail crossing
    assert timing["settled"] == pytest.approx(0.858e-9, abs=1e-15)
    assert timing["p0_at_sel_rise"] == pytest.approx(0.0)
    assert timing["p0_at_selb_rise"] == pytest.approx(VDD)

    figures = skew.select_figures([timing], VDD)
    assert figures["sel_lead"] == pytest.approx(100e-12)
    assert figures["selb_lead"] == pytest.approx(70e-12)
    assert figures["hold"] == pytest.approx(42e-12)
    assert figures["arm_gap"] == pytest.approx(30e-12)
    assert figures["release_gap"] == pytest.approx(20e-12)
    assert figures["p0_faults"] == 0


def test_break_before_make_gives_negative_gaps():
    # selb leads sel on both edges
    t, p0, sel, selb = injection(sel_rise=0.93e-9, selb_fall=0.90e-9, sel_fall=1.12e-9, selb_rise=1.10e-9)
    figures = skew.select_figures([skew.select_timing(t, p0, sel, selb, VDD, REFI, INJECTED, PERIOD, 2e-9)], VDD)
    assert figures["arm_gap"] == pytest.approx(-30e-12)
    assert figures["release_gap"] == pytest.approx(-20e-12)
    assert figures["sel_lead"] == pytest.approx(70e-12)
    assert figures["selb_lead"] == pytest.approx(100e-12)


def test_a_select_switching_while_p0_falls_is_a_fault_with_a_negative_hold():
    # sel rises 2 ps after p0's mid-rail crossing, with p0 still at 0.4 of the supply
    t, p0, sel, selb = injection(sel_rise=0.852e-9, p0_fall=0.85e-9)
    timing = skew.select_timing(t, p0, sel, selb, VDD, REFI, INJECTED, PERIOD, 2e-9)
    assert timing["p0_at_sel_rise"] == pytest.approx(0.4 * VDD)
    figures = skew.select_figures([timing], VDD)
    assert figures["hold"] == pytest.approx(-6e-12)
    assert figures["arm_p0"] == pytest.approx(0.4 * VDD)
    assert figures["p0_faults"] == 1


def test_a_release_before_p0_is_high_is_a_fault():
    # selb rises while p0 is still rising after the injection
    t, p0, sel, selb = injection(sel_fall=1.015e-9, selb_rise=1.025e-9)
    figures = skew.select_figures([skew.select_timing(t, p0, sel, selb, VDD, REFI, INJECTED, PERIOD, 2e-9)], VDD)
    assert figures["release_p0"] == pytest.approx(0.25 * VDD)
    assert figures["p0_faults"] == 2


@pytest.mark.parametrize("order", [1, -1])
def test_select_figures_take_the_worst_injection_in_either_order(order):
    first = skew.select_timing(*injection(), VDD, REFI, INJECTED, PERIOD, 2e-9)
    second = skew.select_timing(*injection(sel_rise=0.88e-9, selb_fall=0.89e-9, sel_fall=1.09e-9,
                                           selb_rise=1.13e-9), VDD, REFI, INJECTED, PERIOD, 2e-9)
    figures = skew.select_figures([first, second][::order], VDD)
    assert figures["arm_gap"] == pytest.approx(10e-12)
    assert figures["release_gap"] == pytest.approx(20e-12)
    assert figures["hold"] == pytest.approx(22e-12)
    # the leads are medians: 100 and 120 ps for sel, 70 and 110 ps for selb
    assert figures["sel_lead"] == pytest.approx(110e-12)
    assert figures["selb_lead"] == pytest.approx(90e-12)


def test_select_timing_refuses_a_missing_or_doubled_edge():
    t, p0, sel, selb = injection()
    with pytest.raises(ValueError):
        skew.select_timing(t, p0, np.zeros_like(sel), selb, VDD, REFI, INJECTED, PERIOD, 2e-9)
    doubled = wave(t, [(0.90e-9, True), (0.95e-9, False), (0.97e-9, True), (1.10e-9, False)], False)
    with pytest.raises(ValueError):
        skew.select_timing(t, p0, doubled, selb, VDD, REFI, INJECTED, PERIOD, 2e-9)
    with pytest.raises(ValueError):
        skew.select_timing(t, p0, sel, selb, VDD, REFI, float("nan"), PERIOD, 2e-9)
    # p0 never settles low ahead of the injected edge
    with pytest.raises(ValueError):
        skew.select_timing(t, np.full_like(p0, VDD), sel, selb, VDD, REFI, INJECTED, PERIOD, 2e-9)
    # armed a ring cycle early
    early_sel = wave(t, [(0.70e-9, True), (1.10e-9, False)], False)
    with pytest.raises(ValueError):
        skew.select_timing(t, p0, early_sel, selb, VDD, REFI, INJECTED, PERIOD, 2e-9)
    # released before it is armed
    backwards = wave(t, [(0.90e-9, True), (0.80e-9, False)], True)
    with pytest.raises(ValueError):
        skew.select_timing(t, p0, backwards, selb, VDD, REFI, INJECTED, PERIOD, 2e-9)


def test_select_figures_refuse_no_timings_or_a_garbled_one():
    timing = skew.select_timing(*injection(), VDD, REFI, INJECTED, PERIOD, 2e-9)
    with pytest.raises(ValueError):
        skew.select_figures([], VDD)
    with pytest.raises(ValueError):
        skew.select_figures([dict(timing, hold=None, sel_rise=float("nan"))], VDD)
    partial = dict(timing)
    del partial["settled"]
    with pytest.raises(ValueError):
        skew.select_figures([partial], VDD)


def test_warm_up_edges_may_lack_an_injection_and_read_ones_may_not():
    period = 250e-12
    t = np.arange(0.0, 2.6e-9, 0.5e-12)
    references = [0.5e-9, 1.5e-9]
    refs = wave(t, [(edge, True) for edge in references] + [(edge + 0.4e-9, False) for edge in references], False)
    refi = wave(t, [(edge + 20e-12, False) for edge in references] + [(edge + 0.42e-9, True) for edge in references],
                True)
    fb = wave(t, [(edge + 15e-12, False) for edge in references] + [(edge + 140e-12, True) for edge in references],
              True)
    # p0 rises after refi at the second edge only
    p0 = wave(t, [(1.5e-9 + 45e-12, True), (1.5e-9 + 170e-12, False)], False)
    bb = np.zeros_like(t)
    rows, _, _ = skew.cycles_of(t, refs, refi, fb, p0, bb, VDD, period, 2, warmup=1)
    assert np.isnan(rows[0]["injected"])
    assert rows[1]["injected"] - rows[1]["refs"] == pytest.approx(45e-12, abs=1e-15)
    with pytest.raises(ValueError):
        skew.cycles_of(t, refs, refi, fb, p0, bb, VDD, period, 2)


def test_drive_centre_takes_out_the_drive_lateness_seen_at_one_edge(monkeypatch, tmp_path):
    # fb fell 80 ps after refs where the centre asked for 12 ps, so the drive runs 68 ps late
    monkeypatch.setattr(skew, "sweep", lambda *args, **kwargs: ([{"fb": 1.080e-9, "refs": 1.0e-9}], 0.0, 7.5))
    centre, cpu = skew.drive_centre(tmp_path, 66, 32, 500e-12, VDD, 12e-12)
    assert centre == pytest.approx(12e-12 - 68e-12)
    assert cpu == pytest.approx(7.5)
    # early by the same amount, the other way
    monkeypatch.setattr(skew, "sweep", lambda *args, **kwargs: ([{"fb": 0.944e-9, "refs": 1.0e-9}], 0.0, 1.0))
    assert skew.drive_centre(tmp_path, 66, 32, 500e-12, VDD, 12e-12)[0] == pytest.approx(12e-12 + 68e-12)


def test_measure_skew_starts_its_coarse_sweep_where_the_probe_puts_fb(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    sweep, calls = fake_sweeps(flip=25.2e-12, late=-19e-12)
    monkeypatch.setattr(skew, "sweep", sweep)
    monkeypatch.setattr(skew, "select_figures", lambda timings, vdd: {})
    original = skew.coarse_flip
    starts = []

    def coarse_flip(base, band, fine, period, vdd, centre, *args):
        starts.append(centre)
        return original(base, band, fine, period, vdd, centre, *args)

    monkeypatch.setattr(skew, "coarse_flip", coarse_flip)
    monkeypatch.setattr(skew, "fine_flip", lambda coarse, fine: 25.2e-12)
    result = skew.measure_skew("probe_test", 1, 32, 250e-12, VDD)
    # the drive lands 19 ps early, so the first coarse sweep asks for CENTRE plus 19 ps
    assert starts == [pytest.approx(skew.CENTRE + 19e-12)]
    assert result["shift"] == pytest.approx(-19e-12)
    # probe, one coarse sweep and the fine sweep at 10 s each
    assert result["cpu"] == pytest.approx(30.0)
    assert result["skew"] == pytest.approx(44e-12 - (25.2e-12 + 27e-12))


def fake_sweeps(flip, late):
    """A sweep whose fb lands late by the given amount and reads late from the flip on."""
    calls = []

    def sweep(folder, band, fine, period, offsets, centre, vdd, *args, **kwargs):
        calls.append(centre)
        rows = [{"refs": 0.0, "refi": 17e-12, "injected": 44e-12, "fb": centre + offset + late,
                 "decision": int(centre + offset + late > flip), "select": {}} for offset in offsets]
        return rows, 27e-12, 10.0
    return sweep, calls


def test_coarse_flip_moves_to_a_far_flip_and_brackets_it(monkeypatch, tmp_path):
    sweep, calls = fake_sweeps(flip=70.5e-12, late=4e-12)
    monkeypatch.setattr(skew, "sweep", sweep)
    rows, flip, shift, cpu = skew.coarse_flip(tmp_path, 16, 32, 250e-12, VDD)
    assert len(calls) > 1 and cpu == pytest.approx(10.0 * len(calls))
    assert shift == pytest.approx(4e-12)
    # the bracket is one coarse step wide around the flip
    assert abs(flip - 70.5e-12) <= 1.5e-12
    assert [row["decision"] for row in rows][0] == 0 and rows[-1]["decision"] == 1


def test_coarse_flip_gives_up_after_its_tries(monkeypatch, tmp_path):
    sweep, calls = fake_sweeps(flip=5e-9, late=0.0)
    monkeypatch.setattr(skew, "sweep", sweep)
    with pytest.raises(ValueError):
        skew.coarse_flip(tmp_path, 16, 32, 250e-12, VDD)
    assert len(calls) == skew.TRIES


@pytest.mark.parametrize("period, cycles", [(250e-12, 3), (180e-12, 4), (500e-12, 2), (754e-12, 2)])
def test_stand_in_reference_holds_the_ring_cycles_nearest_three_quarters_of_a_ns(period, cycles):
    assert skew.reference_for(period, "stand-in") == pytest.approx(cycles * period)
    assert skew.reference_for(period, "counter") == pytest.approx(8 * period)


def test_reference_refuses_an_unknown_select():
    with pytest.raises(ValueError):
        skew.reference_for(250e-12, "pwl")
    with pytest.raises(ValueError):
        skew.write_inputs(Path("unused"), 16, 32, 250e-12, [0.0], 0.0, VDD, 2.5e-12, 2e-9, select="pwl")


def test_stand_in_stimulus_raises_sel_a_quarter_period_ahead_without_the_counter(tmp_path):
    period = 250e-12
    reference = skew.reference_for(period, "stand-in")
    offsets = [0.0, 0.0]
    skew.write_inputs(tmp_path, 16, 32, period, offsets, 10e-12, VDD, 2.5e-12, reference, select="stand-in")
    text = (tmp_path / "stimulus.inc").read_text()
    assert "Vinj" not in text and "Vn3" not in text and "xcount" not in text
    select = (tmp_path / "select.inc").read_text()
    assert "Xcount" not in select and "Rsel selsrc selx 500" in select

    # sel is active high through the driver, so its source falls where sel rises
    times, levels = pwl_points(text, "Vsel")
    falls = times[1:][np.diff(levels) < 0]
    rises = times[1:][np.diff(levels) > 0]
    edges = skew.FIRST_EDGE + reference * np.arange(2)
    assert falls - 5e-12 == pytest.approx(edges - period / 4, abs=1e-16)
    assert rises - 5e-12 == pytest.approx(edges + 0.35 * period + 10e-12 + skew.RELEASE_AFTER, abs=1e-16)

    # the reference has no late warm-up edge and the drive no stall
    times, levels = pwl_points(text, "Vref")
    ref_rises = times[1:][np.diff(levels) > 0] - skew.SOURCE_EDGE / 2
    assert ref_rises == pytest.approx(edges, abs=1e-16)
    times, levels = pwl_points(text, "Vdrive")
    drive_falls = times[1:][np.diff(levels) < 0] - skew.SOURCE_EDGE / 2
    assert np.diff(drive_falls) == pytest.approx(np.full(drive_falls.size - 1, period), abs=1e-16)


def test_counter_stimulus_writes_the_counter_into_the_select(tmp_path):
    skew.write_inputs(tmp_path, 16, 32, 250e-12, [0.0], 0.0, VDD, 2.5e-12, 2e-9)
    select = (tmp_path / "select.inc").read_text()
    assert "Xcount p3 p4 p0 refi refs" in select and "Vsel" not in (tmp_path / "stimulus.inc").read_text()
