"""The model and its fits, on tables and signals with known answers."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import params  # noqa: E402
from model.agreement import band_periods, settling_interval  # noqa: E402
from model.dco import Dco, fit_bank, from_short_table  # noqa: E402
from model.figures_test import corner_frequency, response  # noqa: E402
from model.local import LocalDco  # noqa: E402
from model.harness import Record  # noqa: E402
from model.logic_test import Findings, band_steps, carry_path, check_steps  # noqa: E402
from model.mdll import REFERENCE, Mdll  # noqa: E402

import mismatch  # noqa: E402

WEIGHTS = np.array([4.4, 9.3, 19.4, 39.7, 80.5, 162.2, 326.4]) * 1e-12


def linear_table(base=155e-12, span=8e-12, growth=1.4):
    table = {}
    for band in range(128):
        fast = base + sum(WEIGHTS[bit] for bit in range(7) if band >> bit & 1)
        table[band, 0] = fast
        table[band, 63] = fast + span * (1 + (growth - 1) * band / 127)
    for band in (0, 127):
        for fine in range(64):
            table[band, fine] = table[band, 0] + (table[band, 63] - table[band, 0]) * fine / 63
    return table


def test_bank_weights_of_a_binary_bank():
    codes = list(range(128))
    periods = [155e-12 + sum(WEIGHTS[bit] for bit in range(7) if code >> bit & 1) for code in codes]
    base, weights, _, residual = fit_bank(codes, periods, 7)
    assert base == pytest.approx(155e-12)
    assert weights == pytest.approx(WEIGHTS, rel=1e-6)
    assert np.max(np.abs(residual)) < 1e-18


def test_dco_from_table_is_exact_on_its_points_and_binary_between():
    table = linear_table()
    dco = Dco.from_table({key: value for key, value in table.items() if key[1] in (0, 63) or key[0] == 0})
    assert dco.period(37, 0) == pytest.approx(table[37, 0], abs=1e-16)
    assert dco.period(37, 63) == pytest.approx(table[37, 63], abs=1e-16)
    assert dco.period(0, 32) == pytest.approx(table[0, 32], abs=0.02e-12)
    # slower bands and codes are slower, in both orders of the arguments
    assert dco.period(38, 10) > dco.period(37, 10) > dco.period(37, 9)


def test_short_table_interpolates_the_span():
    table = linear_table()
    short = {key: table[key] for key in [(band, 0) for band in (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127)]
             + [(0, 63), (64, 63), (127, 63), (32, 63)]}
    short[32, 31] = table[32, 0] + (table[32, 63] - table[32, 0]) * 31 / 63
    short[32, 32] = table[32, 0] + (table[32, 63] - table[32, 0]) * 32 / 63
    dco = from_short_table(short, 32)
    assert dco.period(100, 63) == pytest.approx(table[100, 63], abs=0.2e-12)
    with pytest.raises(ValueError):
        from_short_table({key: value for key, value in short.items() if key != (127, 63)}, 32)
    with pytest.raises(ValueError):
        from_short_table({key: value for key, value in short.items() if key != (32, 31)}, 32)


def test_short_table_without_a_shape_is_binary():
    table = linear_table()
    short = {key: table[key] for key in [(band, 0) for band in (0, 1, 2, 4, 8, 16, 32, 64, 127)]
             + [(0, 63), (64, 63), (127, 63)]}
    dco = Dco.from_short_table(short)
    span = table[64, 63] - table[64, 0]
    assert dco.period(64, 21) - dco.period(64, 0) == pytest.approx(span * 21 / 63, abs=1e-16)
    assert dco.period(64, 42) > dco.period(64, 21)


@pytest.mark.parametrize("bow", [0.0002e-12, -0.0002e-12])
def test_short_table_shape_holds_a_bowed_fine_curve(bow):
    # steps of 0.144 ps a code growing by the bow each code, as the varactor's do at ss
    table = linear_table()
    short = {key: table[key] for key in [(band, 0) for band in (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127)]
             + [(0, 63), (64, 63), (127, 63)]}
    curve = {code: table[1, 0] + 0.144e-12 * code + bow * code * (code - 1) / 2 for code in range(64)}
    for code in (0, 31, 32, 63):
        short[1, code] = curve[code]
    dco = from_short_table(short, 1)
    for code in (0, 31, 32, 63):
        assert dco.period(1, code) == pytest.approx(curve[code], abs=1e-18)
    chord = max(abs(dco.period(1, code) - curve[code]) for code in range(64))
    assert chord < abs(bow) * 31 * 31 / 8 * 1.01
    # the six-weight binary shape of the same points misses code 43 by several times more
    binary = curve[32] - curve[0] + (curve[31] - curve[0]) * 11 / 31
    normalised = curve[0] + (curve[63] - curve[0]) * binary / (curve[32] - curve[0] + curve[31] - curve[0])
    assert abs(normalised - curve[43]) > 3 * abs(dco.period(1, 43) - curve[43])
    assert dco.period(1, 43) > dco.period(1, 42) > dco.period(0, 42)


def test_short_table_parameters_need_the_upper_weights(tmp_path):
    table = linear_table()
    short = {key: value for key, value in table.items() if key[1] == 0 or key in ((0, 63), (32, 63), (64, 63), (127, 63))}
    short[32, 31] = table[32, 0] + (table[32, 63] - table[32, 0]) * 31 / 63
    short[32, 32] = table[32, 0] + (table[32, 63] - table[32, 0]) * 32 / 63
    dco = from_short_table(short, 32)
    path = tmp_path / "model_ss.toml"
    params.write(path, "ss", {"skew_s": -4e-12, "capture_limit_s": 33e-12, "noise_s": 1e-12}, dco, "a test")
    assert params.read(path)["dco"].period(40, 43) == pytest.approx(dco.period(40, 43), abs=1e-18)
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if not line.startswith("fine_upper_weights")) + "\n")
    with pytest.raises(ValueError):
        params.read(path)


def test_parameters_round_trip(tmp_path):
    dco = Dco.from_table({key: value for key, value in linear_table().items()
                          if key[1] in (0, 63) or key[0] == 0})
    path = tmp_path / "model_tt.toml"
    params.write(path, "tt", {"skew_s": -1e-12, "capture_limit_s": 45e-12, "noise_s": 1e-12}, dco, "a test")
    assert path.read_text().startswith("# generated by benches/model_bench.py --write")
    data = params.read(path)
    assert data["dco"].period(18, 32) == pytest.approx(dco.period(18, 32))
    assert data["skew_s"] == pytest.approx(-1e-12)
    path.write_text(path.read_text().replace("skew_s", "skewness"))
    with pytest.raises(ValueError):
        params.read(path)
    with pytest.raises(FileNotFoundError):
        params.read(tmp_path / "model_xx.toml")


class Flat:
    def __init__(self, period):
        self.value = period

    def period(self, band, fine):
        return self.value + fine * 0.2e-12

    def fine_step(self, band):
        return 0.2e-12


def test_model_deviation_is_the_period_error_and_sign_follows_it():
    # a ring 1 ps a cycle fast at N = 16 waits 16 ps for each reference
    mdll = Mdll(Flat(REFERENCE / 16 - 1e-12), skew=0.0, capture_limit=50e-12)
    mdll.step(0, 0, 16, 1)
    bb, capt, divs, deviation = mdll.step(0, 0, 16, 1)
    assert deviation == pytest.approx(16e-12)
    assert (bb, capt, len(divs)) == (0, 1, 1)
    slow = Mdll(Flat(REFERENCE / 16 + 1e-12), skew=0.0, capture_limit=50e-12)
    slow.step(0, 0, 16, 1)
    bb, capt, _, deviation = slow.step(0, 0, 16, 1)
    assert (bb, capt) == (1, 1) and deviation == pytest.approx(-16e-12)


def test_model_misses_a_reference_earlier_than_the_capture_limit():
    mdll = Mdll(Flat(REFERENCE / 16 + 4e-12), skew=0.0, capture_limit=50e-12)
    mdll.step(0, 0, 16, 1)
    bb, capt, _, deviation = mdll.step(0, 0, 16, 1)
    assert (bb, capt, deviation) == (1, 0, None)


def test_model_balances_at_the_skew():
    # with the injected edge 3 ps early the detector reads fast until the ring is 3 ps a cycle slow
    mdll = Mdll(Flat(REFERENCE / 16 + 0.1e-12), skew=-3e-12)
    mdll.step(0, 0, 16, 1)
    assert mdll.step(0, 0, 16, 1)[0] == 0
    late = Mdll(Flat(REFERENCE / 16 + 0.25e-12), skew=-3e-12)
    late.step(0, 0, 16, 1)
    assert late.step(0, 0, 16, 1)[0] == 1


def test_free_ring_divides_by_n():
    mdll = Mdll(Flat(250e-12), phase=0.0)
    edges = []
    for _ in range(10):
        edges += mdll.step(0, 0, 8, 0)[2]
    assert np.diff(edges) == pytest.approx(8 * 250e-12)


def test_local_dco_interpolates_and_refuses_other_bands():
    dco = LocalDco(18, {0: 243e-12, 32: 248e-12, 63: 253e-12})
    assert dco.period(18, 16) == pytest.approx(245.5e-12)
    with pytest.raises(ValueError):
        dco.period(19, 16)
    with pytest.raises(ValueError):
        LocalDco(18, {0: 243e-12, 63: 240e-12})


def test_settling_interval_known_answer():
    deviation = [20 - 1.5 * k for k in range(15)] + [-4, -2] * 12 + [-4]
    assert settling_interval(deviation) == 13.0
    assert math.isnan(settling_interval(deviation[:-1] + [20.0]))
    with pytest.raises(ValueError):
        settling_interval(deviation[:30])


def test_band_periods_move_the_ring_deck_ends_to_the_whole_top():
    # ring deck: 100 ps at code 0, 163 ps at 63 (1 ps a code); whole top 1.3 ps shorter near code 10
    table = {(5, 0): 100e-12, (5, 63): 163e-12, (5, 9): 107.7e-12, (5, 10): 108.7e-12, (5, 11): 109.7e-12,
             (4, 0): 90e-12, (4, 63): 150e-12}
    periods = band_periods(table, 5)
    assert periods[0] == pytest.approx(98.7e-12)
    assert periods[63] == pytest.approx(161.7e-12)
    assert periods[10] == pytest.approx(108.7e-12)
    assert np.all(np.diff([periods[code] for code in sorted(periods)]) > 0)
    with pytest.raises(ValueError):
        band_periods({(5, 0): 100e-12, (5, 10): 110e-12}, 5)


def test_response_and_corner_frequency():
    frequency = 5e6
    time = np.arange(2000) * REFERENCE
    codes = 30 + 1.2 * np.sin(2 * np.pi * frequency * time + 0.3)
    assert response(codes, frequency) == pytest.approx(1.2, rel=1e-3)
    assert response(codes, 2 * frequency) < 0.05
    gains = [1.0, 0.95, 0.8, 0.6, 0.4]
    frequencies = [1e6, 2e6, 4e6, 8e6, 16e6]
    found = corner_frequency(frequencies, gains)
    assert 4e6 < found < 8e6
    assert math.isnan(corner_frequency(frequencies, [1.0] * 5))
    assert math.isnan(corner_frequency(frequencies, [0.5] * 5))


def test_mismatch_instances_and_their_sigma():
    deck = """* test
.subckt unit a y vdd vss units=1 cgfin=0.018f scale=2meg
Nn y a vss vss nmos_lvt l=20n nfin=1 m={units}
Np y a vdd vdd pmos_lvt l=20n nfin=2 m={units*scale/2meg}
.ends unit
.subckt pair a y vdd vss
Xone a y vdd vss unit units=4
Ntwo y a vss vss nmos_lvt l=20n nfin=2
.ends pair
Xtop a y vdd 0 pair
Nlone y a 0 0 nmos_lvt l=20n nfin=1
"""
    found = dict(mismatch.device_instances(deck))
    assert found == {"n.xtop.xone.nn": 4.0, "n.xtop.xone.np": 4.0, "n.xtop.ntwo": 1.0, "nlone": 1.0}
    lines = mismatch.offsets(list(found.items()) * 500, seed=3).splitlines()
    merged = [float(line.split("=")[1]) for line in lines if "xone" in line]
    single = [float(line.split("=")[1]) for line in lines if "ntwo" in line]
    assert np.std(merged) == pytest.approx(mismatch.SIGMA / 2, rel=0.15)
    assert np.std(single) == pytest.approx(mismatch.SIGMA, rel=0.15)
    assert mismatch.offsets(list(found.items()), seed=3) == mismatch.offsets(list(found.items()), seed=3)
    with pytest.raises(ValueError):
        mismatch.device_instances("Xtop a y vdd 0 nowhere\n")


class Linear:
    def period(self, band, fine):
        return 200e-12 + band * 8e-12 + fine * 0.25e-12


def test_carry_path_puts_the_carry_between_the_steps():
    # N = 16 locks in band 5; the nearest 3-bit carry is 7 to 8
    low, start, code, scale = carry_path(Linear(), 16, 1)
    assert (low, start, code) == (7, 9, 11)
    assert scale * Linear().period(9, 11) == pytest.approx(REFERENCE / 16)
    low, start, code, scale = carry_path(Linear(), 16, -1)
    assert (low, start, code) == (7, 6, 29)
    assert scale == pytest.approx(250e-12 / 255.25e-12)
    assert carry_path(Linear(), 16, 1, bits=4)[:2] == (15, 17)


def record(cycle, band, fine=10, inj_en=1, capt=1, error=-5e-12, lock=0):
    made = Record()
    made.cycle, made.band, made.fine, made.inj_en, made.capt, made.error, made.lock = (
        cycle, band, fine, inj_en, capt, error, lock)
    return made


def test_band_steps_counts_misses_and_the_worst_early_error_after_each_step():
    records = [record(0, 9, lock=1), record(1, 8, fine=26, error=-60e-12), record(2, 8, lock=1),
               # a band change with injection off is the search, not a step
               record(3, 8, inj_en=0, error=None), record(4, 5, inj_en=0, error=None), record(5, 5),
               record(6, 4, fine=37, error=40e-12, capt=0), record(7, 4, error=12e-12, capt=1),
               record(8, 4, lock=1)]
    steps = band_steps(records, 34e-12)
    assert [(s["from"], s["to"], s["restart"], s["in_lock"]) for s in steps] == [(9, 8, 26, True), (5, 4, 37, False)]
    assert [s["misses"] for s in steps] == [0, 1]
    assert steps[0]["early"] == pytest.approx(-5e-12) and not steps[0]["over"]
    assert steps[1]["early"] == pytest.approx(40e-12) and steps[1]["over"]
    assert steps[0]["first"] == pytest.approx(-60e-12) and steps[1]["first"] == pytest.approx(40e-12)
    assert [s["locked"] for s in steps] == [2, 8]
    # the worst error is found in either order
    records[6].error, records[7].error = 12e-12, 40e-12
    assert band_steps(records, 34e-12)[1]["early"] == pytest.approx(40e-12)
    assert band_steps(records[:1], 34e-12) == []
    with pytest.raises(AttributeError):
        band_steps([record(0, 9), object()], 34e-12)


def test_check_steps_fails_an_early_miss_a_wrong_way_step_and_no_lock():
    data = {"capture_limit_s": 34e-12}
    clean = {"cycle": 5, "from": 9, "to": 8, "in_lock": True, "restart": 26, "misses": 0,
             "first": -40e-12, "early": -40e-12, "over": False, "locked": 90}
    findings = Findings()
    check_steps([clean], 1, data, findings, "case")
    assert findings.failures == [] and findings.missed == 0
    assert findings.margins == [pytest.approx(74e-12)]
    # late by 40 ps is clean, early by 40 ps is past the limit and missed
    early = dict(clean, early=40e-12, over=True, misses=3, locked=None)
    findings = Findings()
    check_steps([early], 1, data, findings, "case")
    assert len(findings.failures) == 3 and findings.missed == 3
    findings = Findings()
    check_steps([clean], -1, data, findings, "case")
    assert len(findings.failures) == 1 and "wrong way" in findings.failures[0]
