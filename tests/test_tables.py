"""Measurement code of tools/tables.py on synthetic inputs."""
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

# Loaded under its own name because "tables" is also a PyPI package
spec = importlib.util.spec_from_file_location("kolmad_tables", ROOT / "tools" / "tables.py")
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)
SimulationError = tables.SimulationError


def ramp(time, middle, slew, vdd, rising):
    """A straight edge through vdd/2 at middle with the given 10% to 90% time."""
    full = slew / 0.8
    share = np.clip((time - middle) / full + 0.5, 0.0, 1.0)
    return vdd * (share if rising else 1.0 - share)


# gm/ID

def test_gm_over_id_exponential():
    thermal = 0.025852
    slope_factor = 1.3
    vgs = np.linspace(-0.05, 0.3, 141)
    current = 1e-12 * np.exp(vgs / (slope_factor * thermal))
    result = tables.gm_over_id(vgs, current)
    inner = result[5:-5]
    assert np.allclose(inner, 1 / (slope_factor * thermal), rtol=1e-9, atol=0)
    assert np.all(np.isnan(result[:5])) and np.all(np.isnan(result[-5:]))


def test_gm_over_id_square_law():
    threshold = 0.25
    vgs = np.linspace(0.35, 0.7, 141)
    current = 2e-4 * (vgs - threshold) ** 2
    result = tables.gm_over_id(vgs, current)[5:-5]
    assert np.allclose(result, 2 / (vgs[5:-5] - threshold), rtol=5e-3, atol=0)


@pytest.mark.parametrize("vgs, current", [
    (np.linspace(0, 0.7, 29), np.linspace(-1e-9, 1e-5, 29)),
    (np.linspace(0, 0.7, 29) ** 1.2, np.linspace(1e-9, 1e-5, 29)),
    (np.linspace(0.7, 0, 29), np.linspace(1e-9, 1e-5, 29)),
    (np.linspace(0, 0.7, 29), np.linspace(1e-9, 1e-5, 28)),
    (np.linspace(0, 0.7, 5), np.linspace(1e-9, 1e-5, 5)),
])
def test_gm_over_id_rejects_bad_sweeps(vgs, current):
    with pytest.raises(SimulationError):
        tables.gm_over_id(vgs, current)


# Gate capacitance

def test_gate_capacitance():
    frequency = 100e6
    imag = 2 * math.pi * frequency * np.array([22.6e-18, 41.4e-18])
    assert np.allclose(tables.gate_capacitance(frequency, imag), [22.6e-18, 41.4e-18], rtol=1e-12, atol=0)
    with pytest.raises(SimulationError):
        tables.gate_capacitance(frequency, -imag)


# Inverter edges

def test_inverter_edges_known_ramps():
    vdd = 0.7
    time = np.arange(0, 1000e-12, 0.25e-12)
    vin = np.where(time < 350e-12,
                   ramp(time, 100e-12, 8e-12, vdd, True),
                   ramp(time, 600e-12, 12e-12, vdd, False))
    vout = np.where(time < 350e-12,
                    ramp(time, 140e-12, 20e-12, vdd, False),
                    ramp(time, 625e-12, 30e-12, vdd, True))
    edges = tables.inverter_edges(time, vin, vout, vdd, (50e-12, 350e-12), (350e-12, 999e-12))
    assert edges["fall_delay"] == pytest.approx(40e-12, abs=1e-15)
    assert edges["rise_delay"] == pytest.approx(25e-12, abs=1e-15)
    assert edges["fall_slew"] == pytest.approx(20e-12, abs=1e-15)
    assert edges["rise_slew"] == pytest.approx(30e-12, abs=1e-15)
    assert edges["input_rise_slew"] == pytest.approx(8e-12, abs=1e-15)
    assert edges["input_fall_slew"] == pytest.approx(12e-12, abs=1e-15)


def test_inverter_edges_output_ahead_is_negative():
    vdd = 0.7
    time = np.arange(0, 1000e-12, 0.25e-12)
    vin = np.where(time < 350e-12, ramp(time, 150e-12, 40e-12, vdd, True),
                   ramp(time, 650e-12, 40e-12, vdd, False))
    vout = np.where(time < 350e-12, ramp(time, 145e-12, 5e-12, vdd, False),
                    ramp(time, 660e-12, 5e-12, vdd, True))
    edges = tables.inverter_edges(time, vin, vout, vdd, (50e-12, 350e-12), (350e-12, 999e-12))
    assert edges["fall_delay"] == pytest.approx(-5e-12, abs=1e-15)
    assert edges["rise_delay"] == pytest.approx(10e-12, abs=1e-15)


def test_inverter_edges_unsettled_output_fails():
    vdd = 0.7
    time = np.arange(0, 1000e-12, 0.25e-12)
    vin = np.where(time < 350e-12, ramp(time, 100e-12, 8e-12, vdd, True),
                   ramp(time, 600e-12, 8e-12, vdd, False))
    vout = np.where(time < 350e-12, ramp(time, 300e-12, 200e-12, vdd, False),
                    ramp(time, 625e-12, 30e-12, vdd, True))
    with pytest.raises(SimulationError, match="not settled"):
        tables.inverter_edges(time, vin, vout, vdd, (50e-12, 340e-12), (340e-12, 999e-12))


def test_inverter_edges_missing_edge_fails():
    vdd = 0.7
    time = np.arange(0, 1000e-12, 0.25e-12)
    vin = np.where(time < 350e-12, ramp(time, 100e-12, 8e-12, vdd, True),
                   ramp(time, 600e-12, 8e-12, vdd, False))
    vout = np.full(time.size, vdd)
    with pytest.raises(SimulationError):
        tables.inverter_edges(time, vin, vout, vdd, (50e-12, 350e-12), (350e-12, 999e-12))


# Device table from written vectors

def write_pairs(path, scale, *vectors):
    columns = []
    for vector in vectors:
        columns += [scale, vector]
    np.savetxt(path, np.column_stack(columns))


@pytest.mark.parametrize("polarity", ["nmos", "pmos"])
def test_device_table_signs(tmp_path, polarity):
    vdd = tables.spice.corner_settings("tt")["vdd"]
    grid = tables.gate_grid(vdd)
    step = grid[1] / tables.FINE_POINTS
    half = tables.SLOPE_HALF_WINDOW
    sweep = np.arange(-half, (grid.size - 1) * tables.FINE_POINTS + half + 1) * step
    slope = 1 / (1.2 * 0.025852)
    current = 1e-10 * np.exp(sweep * slope)

    # The nmos sweep rises with its drain currents negative, the pmos sweep falls with them positive
    sign = 1 if polarity == "nmos" else -1
    write_pairs(tmp_path / "iv.txt", sign * sweep, -sign * current, -sign * 2 * current)
    frequency = np.full(grid.size, tables.AC_FREQUENCY)
    write_pairs(tmp_path / "cgg.txt", frequency,
                2 * math.pi * tables.AC_FREQUENCY * 40e-18 * np.ones(grid.size), sign * grid)

    table = tables.device_table(polarity, "tt", tmp_path)
    assert np.allclose(table["gm_id"], slope, rtol=1e-6, atol=0)
    assert np.allclose(table["id"], 1e-10 * np.exp(grid * slope), rtol=1e-6, atol=0)
    assert table["on_current"] == pytest.approx(2e-10 * math.exp(vdd * slope), rel=1e-6)
    assert np.allclose(table["cgg"], 40e-18, rtol=1e-9, atol=0)


def test_device_table_short_sweep_fails(tmp_path):
    vdd = tables.spice.corner_settings("tt")["vdd"]
    grid = tables.gate_grid(vdd)
    sweep = np.linspace(0, vdd, (grid.size - 1) * tables.FINE_POINTS + 1)
    write_pairs(tmp_path / "iv.txt", sweep, -np.exp(sweep), -np.exp(sweep))
    write_pairs(tmp_path / "cgg.txt", np.full(grid.size, tables.AC_FREQUENCY), np.ones(grid.size), grid)
    with pytest.raises(SimulationError):
        tables.device_table("nmos", "tt", tmp_path)


# Input files

@pytest.mark.parametrize("name", ["tables_missing.txt", "tables_ragged.txt", "tables_nan.txt"])
def test_read_run_bad_file_fails(name):
    with pytest.raises(SimulationError):
        tables.read_run(CASES / name, 2)


def test_read_run_wrong_vector_count_fails():
    with pytest.raises(SimulationError):
        tables.read_run(CASES / "tables_one_vector.txt", 2)
    assert len(tables.read_run(CASES / "tables_one_vector.txt", 1)) == 2
