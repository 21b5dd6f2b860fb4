import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import parasitics  # noqa: E402
import spice  # noqa: E402

CASES = ROOT / "tests" / "cases"
FF = 1e-15
VDD = 0.7
RULE = {"cgfin": 0.018 * FF, "cgdfin": 0.0115 * FF, "cdfin": 0.0075 * FF,
        "cgnet": 0.031 * FF, "cdnet": 0.027 * FF}


def plain_capacitor(capacitance, leakage=0.0, step=0.1e-12):
    """Time, voltage and current of a capacitor on the bench's drive, with a steady leakage."""
    time_values = np.arange(0.0, parasitics.STOP + step / 2, step)
    corners = [0.0, parasitics.START, parasitics.START + parasitics.EDGE, parasitics.START + parasitics.HALF,
               parasitics.START + parasitics.HALF + parasitics.EDGE, parasitics.STOP]
    voltage = np.interp(time_values, corners, [0.0, 0.0, VDD, VDD, 0.0, 0.0])
    current = capacitance * np.gradient(voltage, time_values) + leakage
    return time_values, voltage, current


# capacitance from vectors

def test_plain_capacitor_gives_its_value():
    time_values, voltage, current = plain_capacitor(0.5 * FF)
    assert parasitics.input_capacitance(time_values, voltage, current) == pytest.approx(0.5 * FF, rel=0.01)


def test_leakage_is_taken_out():
    time_values, voltage, current = plain_capacitor(0.3 * FF, leakage=50e-9)
    assert parasitics.input_capacitance(time_values, voltage, current) == pytest.approx(0.3 * FF, rel=0.01)


def test_rising_and_falling_swings_both_give_a_positive_value():
    time_values, voltage, current = plain_capacitor(0.2 * FF)
    rise, fall = parasitics.windows()
    assert parasitics.capacitance(time_values, voltage, current, *rise) == pytest.approx(0.2 * FF, rel=0.01)
    assert parasitics.capacitance(time_values, voltage, current, *fall) == pytest.approx(0.2 * FF, rel=0.01)


def test_cycle_capacitance_divides_by_the_supply():
    time_values, voltage, current = plain_capacitor(0.4 * FF)
    # a supply that delivers C*vdd on the rise and nothing on the fall
    supply_current = np.where(np.gradient(voltage, time_values) > 0, current, 0.0)
    supply = np.full_like(time_values, VDD)
    assert parasitics.cycle_capacitance(time_values, supply_current, supply) == pytest.approx(0.4 * FF, rel=0.01)


def test_plain_capacitor_through_ngspice(tmp_path):
    if not spice.OSDI.exists():
        pytest.skip("no BSIM-CMG model on this machine")
    deck = "\n".join([
        "* plain capacitor on the parasitics drive",
        f"Vsrc src 0 {parasitics._drive(VDD)}",
        "Rdrv src drv 8k",
        "Vmin drv in 0",
        "C1 in 0 0.5f",
        f".tran 0.5p {parasitics.STOP:.4e} 0 0.5p",
        ".control", "run", "wrdata end.txt v(in) i(vmin)", "quit", ".endc", ".end", ""])
    spice.run(deck, tmp_path, tstop=parasitics.STOP)
    time_values, voltage, current = spice.read_vectors(tmp_path / "end.txt")
    assert parasitics.input_capacitance(time_values, voltage, current) == pytest.approx(0.5 * FF, rel=0.01)


def test_switched_difference_keeps_its_sign():
    assert parasitics.varactor_figures(0.2 * FF, 0.3 * FF)["switched"] == pytest.approx(0.1 * FF)
    assert parasitics.varactor_figures(0.3 * FF, 0.2 * FF)["switched"] == pytest.approx(-0.1 * FF)
    assert parasitics.gate_figures(0.5 * FF, 0.4 * FF, 0.3 * FF)["miller"] == pytest.approx(0.1 * FF)
    assert parasitics.gate_figures(0.4 * FF, 0.5 * FF, 0.3 * FF)["miller"] == pytest.approx(-0.1 * FF)


def test_error_is_project_against_kit():
    assert parasitics.error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert parasitics.error_pct(1.0, 1.1) == pytest.approx(-9.0909, rel=1e-4)
    assert math.isnan(parasitics.error_pct(1.0, 0.0))
    assert math.isnan(parasitics.error_pct(math.nan, 1.0))


def test_worst_error_in_either_order():
    assert parasitics.worst_error([-12.0, 5.0]) == 12.0
    assert parasitics.worst_error([5.0, -12.0]) == 12.0
    assert parasitics.worst_error([3.0, 7.0]) == parasitics.worst_error([7.0, 3.0]) == 7.0
    assert math.isnan(parasitics.worst_error([2.0, math.nan]))
    assert math.isnan(parasitics.worst_error([]))


def test_missing_or_garbled_vectors_fail(tmp_path):
    with pytest.raises(spice.SimulationError):
        parasitics.read_run(tmp_path / "end.txt", "high")
    with pytest.raises((spice.SimulationError, ValueError)):
        parasitics.read_run(CASES / "parasitics_garbled.txt", "high")
    with pytest.raises(parasitics.MeasurementError):
        parasitics.read_run(CASES / "parasitics_short.txt", "high")


def test_bad_vectors_fail_the_measurement():
    time_values, voltage, current = plain_capacitor(0.5 * FF)
    broken = current.copy()
    broken[100] = np.nan
    with pytest.raises(parasitics.MeasurementError):
        parasitics.input_capacitance(time_values, voltage, broken)
    with pytest.raises(parasitics.MeasurementError):
        parasitics.input_capacitance(time_values, voltage, current[:-5])
    with pytest.raises(parasitics.MeasurementError):
        parasitics.input_capacitance(time_values[:50], voltage[:50], current[:50])
    with pytest.raises(parasitics.MeasurementError):
        parasitics.input_capacitance(time_values, np.zeros_like(voltage), current)


# kit cells

def test_kit_cell_comes_out_renamed_without_widths():
    text = parasitics.extract_cell((CASES / "parasitics_kit.sp").read_text(), "INVtest")
    devices = [line for line in text.splitlines() if line[:1] in "MmNn"]
    assert [line.split()[0] for line in devices] == ["NM0", "NM1"]
    assert "w=" not in text.lower() and "$" not in text
    assert ".subckt PM_INVtest_ASAP7_75t_L%A" in text and ".subckt PM_INVtest_ASAP7_75t_L%Y" in text
    assert "OTHERtest" not in text
    assert text.index("PM_INVtest_ASAP7_75t_L%Y vss") < text.index(".subckt INVtest_ASAP7_75t_L")
    assert "x_PM_INVtest_ASAP7_75t_L%A vss A N_M0_g N_M1_g N_A_1 PM_INVtest_ASAP7_75t_L%A" in text


def test_kit_cell_must_exist():
    with pytest.raises(spice.SimulationError):
        parasitics.extract_cell((CASES / "parasitics_kit.sp").read_text(), "INVnone")
    with pytest.raises(spice.SimulationError):
        parasitics.extract_cell((CASES / "parasitics_kit.sp").read_text(), "BROKENtest")
    with pytest.raises(spice.SimulationError):
        parasitics.kit_cell("INVx1", library="nokit")


def test_kit_inverter_from_the_kit():
    if not parasitics.kit_path().is_file():
        pytest.skip("no kit netlist on this machine")
    text = parasitics.kit_cell("INVx1")
    devices = [line.split() for line in text.splitlines() if line[:1] in "MmNn"]
    assert len(devices) == 2 and all(words[0].startswith("N") for words in devices)
    assert "nfin=3" in text and "w=" not in text.lower()
    assert parasitics.ports(text, "INVx1_ASAP7_75t_L") == ["VSS", "VDD", "A", "Y"]


# the rule

def test_rule_is_read_from_the_cell():
    text = (".subckt tap_inv in out vdd vss cgfin=0.018f cgdfin=11.5a cdfin=0.0075f\n"
            ".param cgnet=0.031f cdnet=2.7e-17\n"
            ".ends tap_inv\n")
    rule = parasitics.read_rule(text)
    assert rule["cgfin"] == pytest.approx(0.018 * FF)
    assert rule["cgdfin"] == pytest.approx(0.0115 * FF)
    assert rule["cdnet"] == pytest.approx(0.027 * FF)
    with pytest.raises(parasitics.MeasurementError):
        parasitics.read_rule(text.replace(" cdnet=2.7e-17", ""))
    with pytest.raises(parasitics.MeasurementError):
        parasitics.read_rule(text, "counter_inv")


def test_project_cells_state_the_rule():
    for name in ("nor2_varactor", "tap_inv", "counter", "tspc_dff", "saff", "out_buffer", "fine_bank", "band_driver",
                 "fine_driver", "vth_replica"):
        text = (ROOT / "analog" / f"{name}.sp").read_text()
        for subcircuit in re.findall(r"(?im)^\.subckt\s+(\S+)", text):
            assert parasitics.read_rule(text, subcircuit) == pytest.approx(RULE), subcircuit


def caps(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("Cp"):
            key = (words[1], words[2])
            found[key] = found.get(key, 0.0) + float(words[3])
    return found


def test_rule_inverter_caps():
    _, text = parasitics.rule_inverter(3, RULE)
    found = caps(text)
    assert found[("a", "vss")] == pytest.approx(6 * RULE["cgfin"] + 2 * RULE["cgnet"])
    assert found[("y", "vss")] == pytest.approx(6 * RULE["cdfin"] + 2 * RULE["cdnet"])
    assert found[("a", "y")] == pytest.approx(6 * RULE["cgdfin"])
    assert "Cwy y vss" in text


def test_rule_stack_node_gets_both_devices():
    _, text = parasitics.rule_nand3(RULE)
    found = caps(text)
    assert found[("m1", "vss")] == pytest.approx(6 * RULE["cdfin"] + RULE["cdnet"])
    assert found[("y", "vss")] == pytest.approx(9 * RULE["cdfin"] + 2 * RULE["cdnet"])
    assert found[("b", "m1")] == pytest.approx(3 * RULE["cgdfin"])
