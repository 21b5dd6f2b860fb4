"""The loop logic in ngspice through d_cosim, and the helpers that read it back."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import cosim, spice  # noqa: E402

CASE = ROOT / "tests" / "cases" / "cosim_loop.sp"
TSTOP = 111e-9
RELEASE = 3
BAND = 37
FINE = 20
NDIV = 12


def integrate(start, release, decisions):
    """Codes after edges 0 to K from the integrator's rules, for decisions of edges 0 to K."""
    accumulator = start * 256
    codes = [start] * (release + 1)
    gears = [0] * (release + 1)
    slow, changes, last = False, 0, None
    for edge in range(release + 1, len(decisions)):
        down = decisions[edge - 1]
        step = 4 if slow else 160
        moved = max(accumulator - step, 0) if down else min(accumulator + step, 16383)
        flipped = last is not None and down != last
        if not slow and flipped and changes == 3:
            slow = True
            accumulator = (moved & ~255) | (2 if down else 254)
        else:
            accumulator = moved
            if flipped and not slow:
                changes += 1
        last = down
        codes.append(accumulator >> 8)
        gears.append(int(slow))
    return codes, gears


# Helpers

def test_rising_edges_known_answer():
    time = np.linspace(0, 10e-9, 10001)
    voltage = np.where((time % 4e-9) < 2e-9, 0.0, 0.7)
    edges = cosim.rising_edges(time, voltage, 0.35)
    assert len(edges) == 2
    assert np.allclose(edges, [2e-9, 6e-9], atol=2e-12)
    falling = cosim.rising_edges(time, 0.7 - voltage, 0.35)
    assert np.allclose(falling, [4e-9, 8e-9], atol=2e-12)


def test_rising_edges_interpolates():
    edges = cosim.rising_edges([0.0, 1e-9, 2e-9], [0.0, 0.2, 0.6], 0.35)
    assert edges == pytest.approx([1.375e-9])


def test_bus_codes_bit_order():
    time = np.array([0.0, 1e-9])
    bits = [np.full(2, 0.7 * ((37 >> weight) & 1)) for weight in range(7)]
    assert list(cosim.bus_codes(time, bits, [0.5e-9], 0.35)) == [37]
    assert list(cosim.bus_codes(time, bits[::-1], [0.5e-9], 0.35)) == [82]


def test_helpers_refuse_garbled_input():
    with pytest.raises(cosim.CosimError):
        cosim.rising_edges([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.5)
    with pytest.raises(cosim.CosimError):
        cosim.rising_edges([0.0, 1.0], [0.0, 1.0, 1.0], 0.5)
    with pytest.raises(cosim.CosimError):
        cosim.rising_edges([], [], 0.5)
    with pytest.raises(cosim.CosimError):
        cosim.bus_codes([0.0, 1.0], [[0.0, 1.0, 0.0]], [0.5], 0.5)
    with pytest.raises(cosim.CosimError):
        cosim.bus_codes([0.0, 1.0], [[0.0, 1.0]], [2.0], 0.5)


def test_integrator_model_known_answer():
    codes, gears = integrate(20, 3, [0, 0, 0, 1, 0, 0, 0, 0])
    assert codes[3:] == [20, 19, 20, 20, 21]
    assert gears[-1] == 0

    # Fourth sign change at edge 17, read at edge 18
    pattern = [0] + [int(bit) for bit in "001000000011100011100011100"]
    codes, gears = integrate(20, 3, pattern)
    assert codes[1:] == [20, 20, 20, 19, 20, 20, 21, 21, 22, 23, 23, 23, 22, 21, 22, 23, 23, 23,
                         22, 22, 22, 23, 23, 23, 22, 22, 22]
    assert gears.index(1) == 18


# Netlist text

def test_loop_logic_lines(tmp_path):
    names = [f"x{bit}" for bit in range(21)]
    text = cosim.loop_logic(tmp_path, 0.7, BAND, FINE, NDIV, refc="rc", bb="dec", capt="cf",
                            div="dv", outputs=names, name="ctl")
    assert (tmp_path / "loop_host.vvp").exists()
    lines = text.splitlines()
    instance = next(line for line in lines if line.startswith("actl "))
    model = next(line for line in lines if line.startswith(".model ctl_cosim "))
    adc = next(line for line in lines if line.startswith("actl_adc "))
    dac = next(line for line in lines if line.startswith("actl_dac "))

    # Most significant bit first on both vectors
    assert instance.split("] [")[0] == "actl [ctl_in_div ctl_in_capt ctl_in_bb ctl_in_refc"
    assert instance.split("] [")[1].startswith("ctl_out_lock ctl_out_gear ctl_out_inj_en ctl_out_ndiv4")
    assert instance.split("] [")[1].split("]")[0].endswith("ctl_out_band1 ctl_out_band0")
    assert adc.startswith("actl_adc [rc dec cf dv]")
    assert dac.endswith(f"[{' '.join(names)}] ctl_dac")

    assert 'simulation="ivlng"' in model
    assert 'sim_args=["loop_host.vvp"]' in model
    assert "delay=1p" in model
    assert "rise_delay=1p fall_delay=1p" in text
    assert "t_rise=10p t_fall=10p" in text
    assert "out_high=0.7 " in text and "in_low=0.35 in_high=0.35" in text
    assert sum(line.startswith("Cctl_") for line in lines) == 21


@pytest.mark.parametrize("change", [{"ndiv": 17}, {"ndiv": 7}, {"fine": 64}, {"band": 128},
                                    {"release": 0}, {"outputs": ["a"] * 21},
                                    {"outputs": [f"y{bit}" for bit in range(20)]}])
def test_loop_logic_refuses(tmp_path, change):
    arguments = dict(vdd=0.7, band=BAND, fine=FINE, ndiv=NDIV)
    arguments.update(change)
    with pytest.raises(cosim.CosimError):
        cosim.loop_logic(tmp_path, **arguments)


# ngspice run

@pytest.fixture(scope="module")
def loop_run(tmp_path_factory):
    # upper case in the path, which ngspice lower-cases in netlist lines
    folder = tmp_path_factory.mktemp("Cosim_Loop")
    vdd = spice.vdd()
    (folder / "header.sp").write_text(spice.header())
    (folder / "logic.sp").write_text(cosim.loop_logic(folder, vdd, BAND, FINE, NDIV, release=RELEASE))
    spice.run(CASE.read_text(), folder, tstop=TSTOP)
    vectors = spice.read_vectors(folder / "cosim.txt")
    assert len(vectors) == 24
    time = vectors[0]
    named = dict(zip(["refc", "bb"] + [f"fine{bit}" for bit in range(6)]
                     + [f"band{bit}" for bit in range(7)] + [f"ndiv{bit}" for bit in range(5)]
                     + ["inj_en", "gear", "lock"], vectors[1:]))
    edges = cosim.rising_edges(time, named["refc"], vdd / 2)
    return time, named, edges, vdd


def bus(run, prefix, width, instants):
    time, named, _, vdd = run
    return list(cosim.bus_codes(time, [named[f"{prefix}{bit}"] for bit in range(width)], instants, vdd / 2))


def test_refc_edges(loop_run):
    _, _, edges, _ = loop_run
    assert len(edges) == 28
    assert edges[0] == pytest.approx(1.01e-9, abs=5e-12)
    assert np.allclose(np.diff(edges), 4e-9, atol=5e-12)


def test_presets_and_inj_en(loop_run):
    _, _, edges, _ = loop_run
    before = [0.5e-9]
    assert bus(loop_run, "band", 7, before) == [BAND]
    assert bus(loop_run, "fine", 6, before) == [FINE]
    assert bus(loop_run, "ndiv", 5, before) == [NDIV]
    time, named, _, vdd = loop_run
    inj_en = cosim.bus_codes(time, [named["inj_en"]], [edges[0] - 100e-12, edges[0] + 100e-12], vdd / 2)
    assert list(inj_en) == [0, 1]
    assert bus(loop_run, "band", 7, edges + 1e-9) == [BAND] * len(edges)
    assert bus(loop_run, "ndiv", 5, edges + 1e-9) == [NDIV] * len(edges)


def test_fine_code_follows_the_decisions(loop_run):
    time, named, edges, vdd = loop_run
    decisions = [0] + list(cosim.bus_codes(time, [named["bb"]], edges + 1e-9, vdd / 2))
    assert "".join(map(str, decisions[1:])) == "0010000000111000111000111000"

    expected, gears = integrate(FINE, RELEASE, decisions)
    before = bus(loop_run, "fine", 6, edges - 100e-12)
    after = bus(loop_run, "fine", 6, edges + 100e-12)
    assert after == expected[1:]
    assert before == expected[:-1]
    assert list(cosim.bus_codes(time, [named["gear"]], edges + 100e-12, vdd / 2)) == gears[1:]


def test_first_change_at_release_plus_one(loop_run):
    _, _, edges, _ = loop_run
    after = bus(loop_run, "fine", 6, edges + 100e-12)
    first = next(index for index, code in enumerate(after, start=1) if code != FINE)
    assert first == RELEASE + 1
    assert after[RELEASE] == FINE - 1


def test_code_steps_up_then_dithers(loop_run):
    time, named, edges, vdd = loop_run
    after = bus(loop_run, "fine", 6, edges + 100e-12)
    climb = after[RELEASE:10]
    assert climb == sorted(climb) and climb[-1] - climb[0] == 4
    gear = list(cosim.bus_codes(time, [named["gear"]], edges + 100e-12, vdd / 2))
    shift = gear.index(1)
    tail = after[shift:]
    assert set(tail) == {22, 23}
    assert sum(1 for a, b in zip(tail, tail[1:]) if a != b) >= 2
    assert not any(cosim.bus_codes(time, [named["lock"]], edges + 100e-12, vdd / 2))


# d_cosim's reports of a rejected time point

def test_behind_gaps_read_every_report():
    log = ("x\nInstance: alogic   Message: XSPICE time is behind vtime:\nXSPICE 1.013847e-09\nCosim  1.0145e-09\n"
           "y\nInstance: alogic   Message: XSPICE time is behind vtime:\nXSPICE 2.0e-09\nCosim  2.0002e-09\n")
    gaps = cosim.behind_gaps(log)
    assert [digital - analog for analog, digital in gaps] == pytest.approx([0.653e-12, 0.2e-12])
    assert cosim.behind_gaps("no reports\n") == []


@pytest.mark.parametrize("log", [
    "XSPICE time is behind vtime:\nXSPICE 1e-9\n",
    "XSPICE time is behind vtime:\nXSPICE abc\nCosim 1e-9\n",
    "XSPICE time is behind vtime:\nXSPICE 2e-9\nCosim 1e-9\n",
])
def test_behind_gaps_refuse_a_garbled_report(log):
    with pytest.raises(cosim.CosimError):
        cosim.behind_gaps(log)


def test_decision_margin_is_the_nearest_input_change_either_side():
    clock = np.array([1e-9, 5e-9, 9e-9])
    assert cosim.decision_margin(clock, [1.04e-9, 4.97e-9, 7e-9]) == pytest.approx(30e-12)
    assert cosim.decision_margin(clock, [4.97e-9, 1.04e-9]) == pytest.approx(30e-12)
    assert cosim.decision_margin(clock, []) == float("inf")
    with pytest.raises(cosim.CosimError):
        cosim.decision_margin([], [1e-9])
