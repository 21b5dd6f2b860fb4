#!/usr/bin/env python3
"""Device and inverter tables from the ASAP7 models, for sizing the kolmad blocks."""
import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402
from spice import SimulationError  # noqa: E402

CORNERS = ("tt", "ss", "ff")
TABLES = ROOT / "tables"
BUILD = ROOT / "build" / "tables"
WORKERS = 2

# Device sweep
GATE_STEP = 0.025
FINE_POINTS = 10
SLOPE_HALF_WINDOW = 5
AC_FREQUENCY = 100e6

# Inverter sweep
SIZES = (1, 2, 4, 8, 16, 32)
LOADS_FF = (0.5, 1, 2, 5, 10, 20, 50, 100)
SOURCE_OHMS = 500
SOURCE_EDGE = 20e-12
FIRST_EDGE = 50e-12
SETTLED = 0.02


# Measurements

def gate_grid(vdd):
    """Gate voltages from 0 to vdd in steps near GATE_STEP, with vdd/2 on the grid."""
    intervals = 2 * max(1, round(vdd / (2 * GATE_STEP)))
    return np.linspace(0.0, vdd, intervals + 1)


def gm_over_id(vgs, current, half_window=SLOPE_HALF_WINDOW):
    """gm/ID as the fitted slope of ln(ID) over 2*half_window+1 points of a uniform sweep.

    A fitted slope is exact for an exponential subthreshold current. We fit rather than
    difference because the model's current comes in steps of about 1e-13 A, which puts
    several percent of noise on a plain difference in the pA range at ff. The half_window
    points at either end get nan.
    """
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    if vgs.ndim != 1 or vgs.shape != current.shape or vgs.size < 2 * half_window + 1:
        raise SimulationError(f"gm/ID needs matching sweeps of at least {2 * half_window + 1} points")
    steps = np.diff(vgs)
    if not np.all(steps > 0) or np.ptp(steps) > 1e-6 * steps.mean():
        raise SimulationError("the gate sweep must rise in equal steps")
    if not np.all(current > 0):
        raise SimulationError("the drain current must be positive over the whole sweep")

    # Symmetric least-squares slope of ln(ID) around each point
    offsets = np.arange(-half_window, half_window + 1)
    weights = offsets[::-1] / (steps.mean() * np.sum(offsets ** 2))
    slope = np.full(vgs.size, np.nan)
    slope[half_window:vgs.size - half_window] = np.convolve(np.log(current), weights, mode="valid")
    return slope


def gate_capacitance(frequency, gate_current_imag, amplitude=1.0):
    """Cgg from the imaginary part of the AC current into the gate."""
    capacitance = np.asarray(gate_current_imag, dtype=float) / (2 * math.pi * frequency * amplitude)
    if not np.all(capacitance > 0):
        raise SimulationError("a gate capacitance came out zero or negative")
    return capacitance


def crossings(time, signal, level, rising):
    """Interpolated times at which the signal passes the level in one direction."""
    time = np.asarray(time, dtype=float)
    above = np.asarray(signal, dtype=float) - level
    if rising:
        found = np.nonzero((above[:-1] < 0) & (above[1:] >= 0))[0]
    else:
        found = np.nonzero((above[:-1] > 0) & (above[1:] <= 0))[0]
    share = above[found] / (above[found] - above[found + 1])
    return time[found] + share * (time[found + 1] - time[found])


def first_crossing(time, signal, level, rising, start, stop):
    times = crossings(time, signal, level, rising)
    times = times[(times >= start) & (times < stop)]
    if times.size == 0:
        direction = "rising" if rising else "falling"
        raise SimulationError(f"no {direction} crossing of {level:.3g} V between "
                              f"{start * 1e12:.0f} and {stop * 1e12:.0f} ps")
    return times[0]


def transition_time(time, signal, vdd, rising, start, stop):
    """10% to 90% transition time of the first edge in the window."""
    low = first_crossing(time, signal, 0.1 * vdd, rising, start, stop)
    high = first_crossing(time, signal, 0.9 * vdd, rising, start, stop)
    return high - low if rising else low - high


def check_settled(time, signal, target, vdd, when, name):
    level = np.interp(when, time, signal)
    if abs(level - target) > SETTLED * vdd:
        raise SimulationError(f"{name} sits at {level:.3f} V instead of {target:.3f} V "
                              f"at {when * 1e12:.0f} ps, so the edge had not settled")


def inverter_edges(time, vin, vout, vdd, fall_window, rise_window):
    """Delays (50% to 50%) and slews of an inverter, one output edge in each window.

    fall_window holds the rising input and falling output, rise_window the reverse.
    """
    result = {}
    for edge, (start, stop) in (("fall", fall_window), ("rise", rise_window)):
        output_rises = edge == "rise"
        check_settled(time, vin, vdd if output_rises else 0.0, vdd, start, "the input")
        check_settled(time, vout, 0.0 if output_rises else vdd, vdd, start, "the output")
        check_settled(time, vin, 0.0 if output_rises else vdd, vdd, stop, "the input")
        check_settled(time, vout, vdd if output_rises else 0.0, vdd, stop, "the output")
        input_time = first_crossing(time, vin, vdd / 2, not output_rises, start, stop)
        output_time = first_crossing(time, vout, vdd / 2, output_rises, start, stop)
        result[f"{edge}_delay"] = output_time - input_time
        result[f"{edge}_slew"] = transition_time(time, vout, vdd, output_rises, start, stop)
        input_edge = "fall" if output_rises else "rise"
        result[f"input_{input_edge}_slew"] = transition_time(time, vin, vdd, not output_rises, start, stop)
    return result


def read_run(path, count):
    """Vectors of one wrdata file, failing unless exactly count vectors came back."""
    try:
        vectors = spice.read_vectors(path)
    except ValueError as error:
        raise SimulationError(f"{path} is garbled") from error
    if len(vectors) != count + 1:
        raise SimulationError(f"{path} holds {len(vectors) - 1} vectors, not {count}")
    return vectors


# Corner

def volts(value):
    text = f"{value:.3f}"
    return text[:-1] if text.endswith("0") else text


def corner_label(corner):
    settings = spice.corner_settings(corner)
    model = f"7nm_{settings['process'].upper()}.pm"
    return (f"# generated by tools/tables.py (make tables) from ASAP7 {model}, "
            f"{corner} {volts(settings['vdd'])} V {settings['temp']:g} C; do not edit")


def corner_header(corner):
    os.environ["CORNER"] = corner
    text = spice.header()
    settings = spice.corner_settings(corner)
    if abs(spice.vdd() - settings["vdd"]) > 1e-9:
        raise SimulationError(f"the header for {corner} does not carry its vdd")
    return text, settings


# Device decks

def device_deck(polarity, corner):
    header, settings = corner_header(corner)
    vdd = settings["vdd"]
    grid = gate_grid(vdd)
    step = grid[1] / FINE_POINTS
    start = -SLOPE_HALF_WINDOW * step
    stop = vdd + (SLOPE_HALF_WINDOW + 0.25) * step
    sign = 1 if polarity == "nmos" else -1
    lines = [f"* {polarity}_lvt one fin at l=20n, {corner}", header.rstrip()]

    # The swept device sits at VDS = vdd/2 and a second one at VDS = vdd gives the on-current.
    # The swept gate is fed through its own 0 V source, so the AC current read there excludes
    # the second device.
    if polarity == "nmos":
        lines += ["Vg g 0 dc 0 ac 1",
                  "Vgate g gate 0",
                  "Vd d 0 {vdd/2}",
                  "Vdon don 0 {vdd}",
                  "Nmain d gate 0 0 nmos_lvt l=20n nfin=1",
                  "Non don g 0 0 nmos_lvt l=20n nfin=1"]
    else:
        lines += ["Vs s 0 {vdd}",
                  "Vg g s dc 0 ac 1",
                  "Vgate g gate 0",
                  "Vd d 0 {vdd/2}",
                  "Vdon don 0 0",
                  "Nmain d gate s s pmos_lvt l=20n nfin=1",
                  "Non don g s s pmos_lvt l=20n nfin=1"]

    # The sweep runs a half fit window past both ends of the grid, and a quarter step more at
    # the top so that a rounded step can't drop the last point.
    points = " ".join(f"{sign * value:.6g}" for value in grid)
    lines += [".control",
              f"dc vg {sign * start:.10g} {sign * stop:.10g} {sign * step:.10g}",
              "wrdata iv.txt i(vd) i(vdon)",
              "set appendwrite",
              f"foreach bias {points}",
              "  alter vg dc = $bias",
              f"  ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
              "  let gate_imag = imag(i(vgate))",
              "  let gate_bias = $bias",
              "  wrdata cgg.txt gate_imag gate_bias",
              "end",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def device_table(polarity, corner, folder):
    settings = spice.corner_settings(corner)
    vdd = settings["vdd"]
    grid = gate_grid(vdd)
    sign = 1 if polarity == "nmos" else -1

    # Drain current
    sweep, drain, drain_on = read_run(folder / "iv.txt", 2)
    vgs = sign * sweep
    current = -sign * drain
    coarse = slice(SLOPE_HALF_WINDOW, None, FINE_POINTS)
    expected = (grid.size - 1) * FINE_POINTS + 1 + 2 * SLOPE_HALF_WINDOW
    if sweep.size != expected or not np.allclose(vgs[coarse], grid, atol=1e-6):
        raise SimulationError(f"the DC sweep in {folder} did not cover 0 to {vdd} V")
    on_index = SLOPE_HALF_WINDOW + (grid.size - 1) * FINE_POINTS
    on_current = -sign * drain_on[on_index]
    if on_current <= 0:
        raise SimulationError(f"the on-current in {folder} is not positive")
    slope = gm_over_id(vgs, current)
    current, slope = current[coarse], slope[coarse]

    # Gate capacitance
    frequency, gate_imag, bias = read_run(folder / "cgg.txt", 2)
    if bias.size != grid.size or not np.allclose(sign * bias, grid, atol=1e-6):
        raise SimulationError(f"the AC points in {folder} do not match the gate grid")
    if not np.allclose(frequency, AC_FREQUENCY, rtol=1e-9):
        raise SimulationError(f"the AC runs in {folder} were not at {AC_FREQUENCY:g} Hz")
    cgg = gate_capacitance(AC_FREQUENCY, gate_imag)

    return {"vgs": grid, "id": current, "gm": slope * current, "gm_id": slope,
            "cgg": cgg, "on_current": on_current}


def write_device_table(polarity, corner, table):
    vdd = spice.corner_settings(corner)["vdd"]
    magnitudes = " (VSG, ISD and VSD given as vgs, id and VDS)" if polarity == "pmos" else ""
    lines = [corner_label(corner),
             f"# {polarity}_lvt, one fin, l=20n, VDS = {vdd / 2:.4g} V{magnitudes}, "
             f"Cgg from AC at {AC_FREQUENCY / 1e6:g} MHz",
             f"# ion_ua = {table['on_current'] * 1e6:.2f} at VGS = VDS = {volts(vdd)} V",
             "vgs_v,id_ua,gm_us,gm_id_per_v,cgg_ff"]
    for row in zip(table["vgs"], table["id"], table["gm"], table["gm_id"], table["cgg"]):
        vgs, current, gm, slope, cgg = row
        lines.append(f"{vgs:.4f},{current * 1e6:.5g},{gm * 1e6:.5g},{slope:.4g},{cgg * 1e15:.4f}")
    (TABLES / f"{polarity}_lvt_{corner}.csv").write_text("\n".join(lines) + "\n")


# Inverter decks

def half_period(nfin):
    return max(0.4e-9, 10e-9 / nfin)


def inverter_deck(nfin, corner):
    header, settings = corner_header(corner)
    half = half_period(nfin)
    tstop = FIRST_EDGE + 2 * half
    step = min(1e-12, max(0.1e-12, half / 2000))
    lines = [f"* balanced inverter nfin={nfin}/{nfin} into {len(LOADS_FF)} loads, {corner}",
             header.rstrip(),
             ".subckt table_inv in out vdd vss",
             f"Nn out in vss vss nmos_lvt l=20n nfin={nfin}",
             f"Np out in vdd vdd pmos_lvt l=20n nfin={nfin}",
             "Cw out vss {0.15f*wirescale*cspread}",
             ".ends table_inv",
             "Vdd vdd 0 {vdd}",
             f"Vsrc src 0 pwl(0 0 {FIRST_EDGE:.6g} 0 {FIRST_EDGE + SOURCE_EDGE:.6g} {{vdd}} "
             f"{FIRST_EDGE + half:.6g} {{vdd}} {FIRST_EDGE + half + SOURCE_EDGE:.6g} 0)"]

    # Each load gets its own chain: source resistance, a shaping inverter, the driver and the inverter under test
    for index, load in enumerate(LOADS_FF):
        lines += [f"Rsrc{index} src shape_in{index} {SOURCE_OHMS}",
                  f"Xshape{index} shape_in{index} drive_in{index} vdd 0 table_inv",
                  f"Xdrive{index} drive_in{index} in{index} vdd 0 table_inv",
                  f"Xtest{index} in{index} out{index} vdd 0 table_inv",
                  f"Cload{index} out{index} 0 {{{load:g}f*cspread}}"]

    # Without a starting point the operating point can hit a singular matrix on an internal node
    # of the larger devices and only recovers through gmin stepping.
    nodesets = " ".join(f"v(shape_in{index})=0 v(drive_in{index})={{vdd}} v(in{index})=0 v(out{index})={{vdd}}"
                        for index in range(len(LOADS_FF)))
    probes = " ".join(f"v(in{index}) v(out{index})" for index in range(len(LOADS_FF)))
    lines += [f".nodeset {nodesets}",
              ".options method=trap",
              ".control",
              f"tran {step / 2:.4g} {tstop:.6g} 0 {step:.4g}",
              "wrdata end.txt v(src)",
              f"wrdata edges.txt {probes}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", tstop


def inverter_rows(nfin, corner, folder):
    vdd = spice.corner_settings(corner)["vdd"]
    half = half_period(nfin)
    vectors = read_run(folder / "edges.txt", 2 * len(LOADS_FF))
    time = vectors[0]
    fall_window = (FIRST_EDGE, FIRST_EDGE + half)
    rise_window = (FIRST_EDGE + half, FIRST_EDGE + 2 * half - 1e-15)
    rows = []
    for index, load in enumerate(LOADS_FF):
        vin, vout = vectors[1 + 2 * index], vectors[2 + 2 * index]
        edges = inverter_edges(time, vin, vout, vdd, fall_window, rise_window)
        rows.append((nfin, load, edges))
    return rows


def write_inverter_table(corner, rows):
    settings = spice.corner_settings(corner)
    cspread = settings.get("params", {}).get("cspread", 1.0)
    lines = [corner_label(corner),
             f"# balanced inverter (nfin n = p, l=20n) driven by two equal inverters from a "
             f"{SOURCE_EDGE * 1e12:g} ps edge behind {SOURCE_OHMS} ohm, load = cload_ff x cspread "
             f"({cspread:.2f}) plus 0.15 fF wire, delays 50% to 50%, slews 10% to 90%, rise = output rising",
             "nfin,cload_ff,rise_delay_ps,fall_delay_ps,rise_slew_ps,fall_slew_ps,"
             "input_rise_slew_ps,input_fall_slew_ps"]
    for nfin, load, edges in rows:
        figures = [edges[key] * 1e12 for key in ("rise_delay", "fall_delay", "rise_slew", "fall_slew",
                                                  "input_rise_slew", "input_fall_slew")]
        lines.append(f"{nfin},{load:g}," + ",".join(f"{value:.4g}" for value in figures))
    (TABLES / f"inverter_delay_{corner}.csv").write_text("\n".join(lines) + "\n")


# Runs

def clean_folder(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.txt"):
        old.unlink()
    return folder


def run_job(job):
    deck, folder, tstop = job
    spice.run(deck, folder, tstop=tstop)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=CORNERS, action="append",
                        help="corner to build (repeatable, all three by default)")
    corners = parser.parse_args().corner or list(CORNERS)

    # The tables always follow the locked corner table, so a header left by a signoff run is dropped.
    os.environ.pop("SIGNOFF_HEADER", None)
    os.environ.pop("SIGNOFF_CORNER", None)

    jobs = []
    for corner in corners:
        for polarity in ("nmos", "pmos"):
            folder = clean_folder(BUILD / corner / polarity)
            jobs.append((device_deck(polarity, corner), folder, None))
        for nfin in SIZES:
            deck, tstop = inverter_deck(nfin, corner)
            jobs.append((deck, clean_folder(BUILD / corner / f"inverter_{nfin}"), tstop))
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        list(pool.map(run_job, jobs))

    TABLES.mkdir(exist_ok=True)
    for corner in corners:
        for polarity in ("nmos", "pmos"):
            table = device_table(polarity, corner, BUILD / corner / polarity)
            write_device_table(polarity, corner, table)
            middle = np.argmin(abs(table["vgs"] - table["vgs"][-1] / 2))
            print(f"{corner}.{polarity}.ion_ua = {table['on_current'] * 1e6:.2f}")
            print(f"{corner}.{polarity}.gm_id_half_vdd = {table['gm_id'][middle]:.3f}")
            print(f"{corner}.{polarity}.cgg_half_vdd_ff = {table['cgg'][middle] * 1e15:.4f}")
        rows = []
        for nfin in SIZES:
            rows += inverter_rows(nfin, corner, BUILD / corner / f"inverter_{nfin}")
        write_inverter_table(corner, rows)
        for nfin, load, edges in rows:
            if nfin == SIZES[-1] and load == 50:
                average = (edges["rise_delay"] + edges["fall_delay"]) / 2
                print(f"{corner}.inverter_{nfin}_50ff_delay_ps = {average * 1e12:.2f}")


if __name__ == "__main__":
    main()
