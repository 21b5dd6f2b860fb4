import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import detector  # noqa: E402
import spice  # noqa: E402

CASES = ROOT / "tests" / "cases"
PS = 1e-12


def trapezoid(t, edges, rise, fall, high=0.7):
    """A 0-high wave from (rise start, fall start) pairs with linear ramps."""
    v = np.zeros_like(t)
    for up, down in edges:
        v = np.maximum(v, np.clip((t - up) / rise, 0, 1) * np.clip(1 - (t - down) / fall, 0, 1))
    return high * v


# decision sweep

def test_flip_point_midway_in_any_order():
    offsets = np.array([3.0, -1.0, 1.0, -3.0]) * PS
    decisions = np.array([1, 0, 1, 0])
    assert detector.flip_point(offsets, decisions) == pytest.approx(0.0, abs=1e-18)
    assert detector.flip_point(offsets + 5 * PS, decisions) == pytest.approx(5 * PS)


def test_flip_point_refuses_unclean_sweeps():
    offsets = np.arange(5) * PS
    with pytest.raises(ValueError):
        detector.flip_point(offsets, [0, 1, 0, 1, 1])
    with pytest.raises(ValueError):
        detector.flip_point(offsets, [1, 1, 0, 0, 0])
    with pytest.raises(ValueError):
        detector.flip_point(offsets, [0, 0, 0, 0, 0])
    with pytest.raises(ValueError):
        detector.flip_point(offsets, [0, 0, 0.5, 1, 1])
    with pytest.raises(ValueError):
        detector.flip_point(offsets[:1], [0])


def test_regeneration_fit_recovers_tau():
    distance = np.geomspace(0.01, 1, 9) * PS
    intercept, tau = detector.regeneration_fit(distance, 5 * PS - 3 * PS * np.log(distance))
    assert tau == pytest.approx(3 * PS, rel=1e-6)
    assert intercept == pytest.approx(5 * PS, rel=1e-6)


def test_regeneration_fit_refuses_flat_or_sparse_data():
    distance = np.geomspace(0.01, 1, 9) * PS
    with pytest.raises(ValueError):
        detector.regeneration_fit(distance, 5 * PS + 3 * PS * np.log(distance))
    with pytest.raises(ValueError):
        detector.regeneration_fit(distance[:2], [20 * PS, 10 * PS])
    with pytest.raises(ValueError):
        detector.regeneration_fit(distance * 100, 5 * PS - 3 * PS * np.log(distance))


def window_case(tau_low, tau_high, intercept=100 * PS):
    distance = np.geomspace(0.01, 1, 7) * PS
    signed = np.concatenate([-distance, distance])
    decisions = np.concatenate([np.zeros(7), np.ones(7)])
    taus = np.concatenate([np.full(7, tau_low), np.full(7, tau_high)])
    intercepts = intercept + taus * math.log(PS)
    return signed, decisions, intercepts - taus * np.log(np.abs(signed))


def test_metastable_window_adds_both_sides():
    signed, decisions, settle = window_case(10 * PS, 10 * PS)
    window, tau = detector.metastable_window(signed, decisions, settle, 130 * PS)
    assert window == pytest.approx(2 * math.exp(-3) * PS, rel=1e-6)
    assert tau == pytest.approx(10 * PS, rel=1e-6)


def test_metastable_window_takes_slower_side_either_way():
    for low, high in ((10 * PS, 5 * PS), (5 * PS, 10 * PS)):
        signed, decisions, settle = window_case(low, high)
        window, tau = detector.metastable_window(signed, decisions, settle, 130 * PS)
        assert tau == pytest.approx(10 * PS, rel=1e-6)
        assert window == pytest.approx((math.exp(-3) + math.exp(-6)) * PS, rel=1e-6)


def test_metastable_window_underflows_to_zero_and_refuses_bad_time():
    signed, decisions, settle = window_case(3 * PS, 3 * PS)
    assert detector.metastable_window(signed, decisions, settle, 4e-9)[0] == 0.0
    with pytest.raises(ValueError):
        detector.metastable_window(signed, decisions, settle, -1.0)


# output buffer

def square(duty, periods=6, period=250 * PS, edge=10 * PS, step=0.5 * PS, delay=0.0):
    t = np.arange(0, periods * period, step)
    edges = [(k * period + delay, k * period + delay + duty * period) for k in range(periods)]
    return t, trapezoid(t, edges, edge, edge)


def test_duty_cycle_known_and_inverted():
    t, v = square(0.4)
    assert detector.duty_cycle(t, v, 0.35, 0, t[-1]) == pytest.approx(40.0, abs=0.01)
    assert detector.duty_cycle(t, 0.7 - v, 0.35, 0, t[-1]) == pytest.approx(60.0, abs=0.01)


def test_duty_cycle_needs_whole_periods():
    t, v = square(0.4, periods=2)
    with pytest.raises(ValueError):
        detector.duty_cycle(t, v, 0.35, 0, 300 * PS)


def test_edge_delays_of_an_inverting_stage():
    t, source = square(0.5)
    rise_edges = [(k * 250 * PS + 125 * PS + 12 * PS, k * 250 * PS + 250 * PS + 20 * PS) for k in range(6)]
    target = trapezoid(t, rise_edges, 10 * PS, 10 * PS)
    after_rise, after_fall = detector.edge_delays(t, source, target, 0.35, 100 * PS, 1200 * PS, 125 * PS)
    assert np.allclose(after_fall, 12 * PS, atol=0.01 * PS)
    assert np.allclose(after_rise, 20 * PS, atol=0.01 * PS)


def test_edge_delays_refuse_a_missing_output():
    t, source = square(0.5)
    with pytest.raises(ValueError):
        detector.edge_delays(t, source, np.zeros_like(t), 0.35, 100 * PS, 1200 * PS, 125 * PS)


def test_transition_times_tell_rise_from_fall():
    t = np.arange(0, 1000, 0.25) * PS
    v = trapezoid(t, [(100 * PS, 500 * PS)], 20 * PS, 40 * PS)
    rise, fall = detector.transition_times(t, v, 0.07, 0.63, 0, t[-1])
    assert rise == pytest.approx(16 * PS, abs=0.01 * PS)
    assert fall == pytest.approx(32 * PS, abs=0.01 * PS)
    with pytest.raises(ValueError):
        detector.transition_times(t, np.zeros_like(t), 0.07, 0.63, 0, t[-1])


def test_mean_power_sign_and_scale():
    t = np.linspace(0, 1e-9, 101)
    current = np.where(t < 0.5e-9, -2e-3, 0.0)
    assert detector.mean_power(t, current, 0.7, 0, 1e-9) == pytest.approx(0.7e-3, rel=0.02)
    assert detector.mean_power(t, -current, 0.7, 0, 1e-9) == pytest.approx(-0.7e-3, rel=0.02)
    with pytest.raises(ValueError):
        detector.mean_power(t, current, 0.7, 2e-9, 3e-9)


# decks and run files

def test_ring_drive_puts_fb_edges_at_the_offsets():
    offsets = [3 * PS, -7 * PS]
    points = np.array(detector.ring_drive(offsets, 0.7, pulses=1))
    falls = detector.crossings(points[:, 0], points[:, 1], 0.35, "fall")
    expected = [detector.FIRST_EDGE + k * detector.REFERENCE_PERIOD + offset + m * detector.RING_PERIOD
                for k, offset in enumerate(offsets) for m in (-1, 0, 1)]
    assert falls == pytest.approx(expected, abs=1e-15)
    assert points[0, 1] == 0.7


# stand-in ring node

def test_matching_load_interpolates_the_fall():
    loads = np.array([10, 20, 40, 80]) * 1e-15
    falls = np.array([12, 16, 24, 40]) * PS
    assert detector.matching_load(loads, falls, 20 * PS) == pytest.approx(30e-15, rel=1e-9)
    assert detector.matching_load(loads, falls, 36 * PS) == pytest.approx(70e-15, rel=1e-9)


def test_matching_load_refuses_unbracketed_or_falling_curves():
    loads = np.array([10, 20, 40, 80]) * 1e-15
    falls = np.array([12, 16, 24, 40]) * PS
    with pytest.raises(ValueError):
        detector.matching_load(loads, falls, 45 * PS)
    with pytest.raises(ValueError):
        detector.matching_load(loads, falls, 10 * PS)
    with pytest.raises(ValueError):
        detector.matching_load(loads, falls[::-1], 20 * PS)
    with pytest.raises(ValueError):
        detector.matching_load(loads, [12 * PS, math.nan, 24 * PS, 40 * PS], 20 * PS)


def test_node_wire_reads_each_stage():
    text = "Xs3 p2 p3 vdd vss ring_inv out_length=33.5\nXs4 p3 p4 vdd vss ring_inv out_length=23.2\n"
    assert detector.node_wire(text, "Xs3") == 33.5
    assert detector.node_wire(text, "Xs4") == 23.2
    with pytest.raises(ValueError):
        detector.node_wire(text, "Xs1")
    line = (ROOT / "analog" / "line.sp").read_text()
    assert detector.node_wire(line, "Xs3") > detector.node_wire(line, "Xs4")


# sweeps

def test_caps_follow_the_ring_period():
    assert detector.caps(50)[0] == pytest.approx(5 * PS)
    assert detector.caps(200)[0] == pytest.approx(1.25 * PS)
    assert list(detector.caps(200)) == sorted(detector.caps(200), reverse=True)


def test_sweep_offset_gives_the_drive_shift():
    drive = np.array([-8, -4, 0, 4]) * PS
    rows = [{"offset": offset - 60 * PS + jitter} for offset, jitter in zip(drive, [0, 0.01 * PS, 0, -0.01 * PS])]
    assert detector.sweep_offset(rows, drive) == pytest.approx(-60 * PS, abs=0.011 * PS)
    rows[1]["offset"] = math.nan
    assert detector.sweep_offset(rows, drive) == pytest.approx(-60 * PS, abs=0.011 * PS)


def test_sweep_offset_refuses_a_cycle_that_does_not_follow():
    drive = np.array([-8, -4, 0, 4]) * PS
    rows = [{"offset": offset - 60 * PS} for offset in drive]
    rows[0]["offset"] -= 2.3 * PS
    with pytest.raises(ValueError):
        detector.sweep_offset(rows, drive)
    with pytest.raises(ValueError):
        detector.sweep_offset([{"offset": math.nan}] * 3 + rows[3:], drive)


def fake_sweeps(monkeypatch, flip, shift=-40 * PS):
    """run_sweep stand-in: fb reads shift after the drive and decides late beyond flip."""
    calls = []

    def sweep(name, offsets, supply, load):
        calls.append(np.array(offsets))
        rows = [{"offset": offset + shift, "decision": float(offset + shift > flip)} for offset in offsets]
        return None, rows, 1.0
    monkeypatch.setattr(detector, "run_sweep", sweep)
    return calls


def test_coarse_search_moves_either_way_to_the_flip(monkeypatch):
    for flip in (30 * PS, -25 * PS):
        calls = fake_sweeps(monkeypatch, flip)
        rows, shift, cpu = detector.coarse_search(0.7, 50e-15, 40 * PS)
        seen = [row["offset"] for row in rows]
        assert min(seen) < flip < max(seen)
        assert shift == pytest.approx(-40 * PS)
        assert len(calls) == 2 and cpu == 2.0


def test_coarse_search_gives_up_after_its_tries(monkeypatch):
    fake_sweeps(monkeypatch, 500 * PS)
    with pytest.raises(ValueError):
        detector.coarse_search(0.7, 50e-15, 40 * PS)


def test_run_sweep_leaves_out_the_warm_up(monkeypatch, tmp_path):
    offsets = [-4 * PS, 6 * PS, 2 * PS]
    # the warm-up cycle reads 2.3 ps off, as the first refi fall does
    vectors = cycle_vectors([0, 0, 1, 0], [-6.3 * PS] + offsets)
    monkeypatch.setattr(detector, "run", lambda make, folder: spice.CPU_LINE + "3.5\n")
    monkeypatch.setattr(detector.spice, "work_folder", lambda name: tmp_path)
    monkeypatch.setattr(detector.spice, "read_vectors", lambda path: vectors)
    _, rows, cpu = detector.run_sweep("fine", offsets, 0.7, 50e-15)
    assert [row["offset"] for row in rows] == pytest.approx(offsets, abs=0.01 * PS)
    assert [row["decision"] for row in rows] == [0, 1, 0]
    assert cpu == 3.5


def test_transistor_count_reads_only_named_cells():
    text = (".subckt one a b\nNn1 a b 0 0 nmos_lvt\nNp1 a b 0 0 pmos_lvt\nCw a 0 1f\n.ends one\n"
            ".subckt two a b\nNn1 a b 0 0 nmos_lvt\n.ends two\n")
    assert detector.transistor_count(text, ["one"]) == 2
    assert detector.transistor_count(text, ["one", "two"]) == 3
    with pytest.raises(ValueError):
        detector.transistor_count(text, ["three"])


def cycle_vectors(decisions, offsets, supply=0.7, step=1 * PS):
    """Synthetic run with the bench's vector order and known decisions."""
    period = detector.REFERENCE_PERIOD
    count = len(decisions)
    t = np.arange(0, detector.FIRST_EDGE + (count + 0.5) * period, step)
    edges = [detector.FIRST_EDGE + k * period for k in range(count + 1)]
    refs = trapezoid(t, [(e + 20 * PS, e + period / 2) for e in edges], 6 * PS, 6 * PS, supply)
    refc = trapezoid(t, [(e + 10 * PS, e + period / 2) for e in edges], 6 * PS, 6 * PS, supply)
    refi = supply - trapezoid(t, [(e + 30 * PS, e + period / 2) for e in edges], 10 * PS, 10 * PS, supply)
    fb = supply - trapezoid(t, [(e + 22.5 * PS + o, e + 147.5 * PS + o) for e, o in zip(edges, offsets + [0])],
                            25 * PS, 25 * PS, supply)
    # refs crosses half supply 23 ps after each edge, sn 10 ps later for q = 1 and rn 30 ps later for q = 0
    sets = [(e + 30.5 * PS, e + period / 2) for e, d in zip(edges, decisions) if d == 1]
    resets = [(e + 50.5 * PS, e + period / 2) for e, d in zip(edges, decisions) if d == 0]
    sn = supply - trapezoid(t, sets, 5 * PS, 5 * PS, supply)
    rn = supply - trapezoid(t, resets, 5 * PS, 5 * PS, supply)
    q = np.zeros_like(t)
    for k, d in enumerate(decisions):
        q[t >= edges[k] + 60 * PS] = supply * d
    injected = supply - refi
    natural = supply - fb
    current = np.full_like(t, -1e-6)
    return [t, refs, refi, refc, fb, fb, q, sn, rn, injected, natural, fb, current, current]


def test_cycle_table_reads_decisions_and_offsets():
    offsets = [-4 * PS, 6 * PS, 2 * PS]
    rows = detector.cycle_table(cycle_vectors([0, 1, 0], offsets), 0.7, 3)
    assert [row["decision"] for row in rows] == [0, 1, 0]
    assert [row["offset"] for row in rows] == pytest.approx(offsets, abs=0.01 * PS)
    assert [row["decision_time"] for row in rows] == pytest.approx([30 * PS, 10 * PS, 30 * PS],
                                                                   abs=0.01 * PS)
    assert rows[1]["q_time"] == pytest.approx(37 * PS, abs=1 * PS)


def test_cycle_table_marks_an_unsettled_decision():
    vectors = cycle_vectors([0, 1, 0], [0, 0, 0])
    t, q = vectors[0], vectors[6]
    second = detector.FIRST_EDGE + 2 * detector.REFERENCE_PERIOD
    q[(t > second - 100 * PS) & (t < second + 60 * PS)] = 0.35
    rows = detector.cycle_table(vectors, 0.7, 3)
    assert math.isnan(rows[1]["decision"])
    assert rows[0]["decision"] == 0 and rows[2]["decision"] == 0


def test_cycle_table_refuses_a_short_run():
    with pytest.raises(ValueError):
        detector.cycle_table(cycle_vectors([0, 1], [0, 0]), 0.7, 3)


def test_truncated_run_file_is_refused():
    vectors = spice.read_vectors(CASES / "detector_truncated.txt")
    with pytest.raises(ValueError):
        detector.cycle_table(vectors, 0.7, 2)


def test_garbled_and_missing_run_files_are_refused():
    with pytest.raises(spice.SimulationError):
        spice.read_vectors(CASES / "detector_garbled.txt")
    with pytest.raises(spice.SimulationError):
        spice.read_vectors(CASES / "detector_missing.txt")


def test_failed_measurement_prints_nan_and_fails(monkeypatch, capsys):
    def broken(supply):
        raise ValueError("no flip in the sweep")
    monkeypatch.setattr(detector, "detector_figures", broken)
    assert detector.main() == 1
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["skew_ps"] == "nan" and printed["power_mw"] == "nan"
    assert set(printed) == set(detector.FIGURES)
