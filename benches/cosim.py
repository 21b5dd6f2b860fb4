"""Icarus build of the loop logic and its d_cosim lines for ngspice."""
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / name for name in ("kolmad_pkg.sv", "divider.sv", "div_counter.sv", "band_search.sv", "band_step.sv", "lock_detect.sv", "sequencer.sv", "fine_loop.sv", "regs.sv", "kolmad_ctrl.sv")]
HOST = ROOT / "benches" / "cosim" / "loop_host.sv"
IVLNG = Path("/usr/local/lib/ngspice/ivlng.so")

INPUTS = ("refc", "bb", "capt", "div")
OUTPUTS = tuple([f"band{bit}" for bit in range(7)] + [f"fine{bit}" for bit in range(6)]
                + [f"ndiv{bit}" for bit in range(5)] + ["inj_en", "gear", "lock"])


class CosimError(RuntimeError):
    pass


def sources():
    return RTL + [HOST]


def compile_host(folder, band, fine, ndiv, release=3, gear=0):
    """Compile loop_host with its presets into folder/loop_host.vvp and return that path."""
    if not 0 <= band <= 127 or not 0 <= fine <= 63:
        raise CosimError(f"preset codes out of range: band {band}, fine {fine}")
    if not 8 <= ndiv <= 16:
        raise CosimError(f"ratio {ndiv} is outside 8 to 16")
    if not 1 <= release <= 200:
        raise CosimError(f"release edge {release} is outside 1 to 200")
    if gear not in (0, 1, 2):
        raise CosimError(f"gear {gear} is not 0 (automatic), 1 (fast) or 2 (slow)")
    if shutil.which("iverilog") is None:
        raise CosimError("iverilog is not on PATH")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "loop_host.vvp"
    presets = {"BAND": band, "FINE": fine, "NDIV": ndiv, "RELEASE": release, "GEAR": gear}
    command = ["iverilog", "-g2012", "-Wall", "-s", "loop_host", "-o", str(target)]
    for key, value in presets.items():
        command += ["-P", f"loop_host.{key}={value}"]
    command += [str(path) for path in sources()]
    done = subprocess.run(command, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "iverilog.log").write_text(log)

    # Icarus turns an unresolved name in a port connection into a new wire and
    # only warns, so that warning counts as a failure.
    if done.returncode != 0 or re.search(r"implicit definition|error", log, re.IGNORECASE):
        raise CosimError(f"iverilog failed in {folder}:\n{log}")
    return target


def loop_logic(folder, vdd, band, fine, ndiv, release=3, refc="refc", bb="bb", capt="capt",
               div="div", outputs=OUTPUTS, name="logic", gear=0):
    """Build loop_host and return the ngspice lines that put it between the given nodes.

    folder must be the folder ngspice runs in, since the model names the program
    by its file name there. outputs names the 21 analog nodes in bit order: band0..band6, fine0..fine5,
    ndiv0..ndiv4, inj_en, gear (high in the slow gear) and lock. The outputs swing
    from 0 to vdd and each carries a wire load.
    """
    inputs = [refc, bb, capt, div]
    outputs = list(outputs)
    if len(outputs) != len(OUTPUTS):
        raise CosimError(f"{len(outputs)} output nodes given, {len(OUTPUTS)} needed")
    nodes = inputs + outputs
    if len(set(nodes)) != len(nodes) or any(not re.fullmatch(r"[A-Za-z0-9_.]+", node) for node in nodes):
        raise CosimError(f"node names must be distinct plain words: {nodes}")
    if not vdd > 0:
        raise CosimError(f"vdd must be positive, not {vdd}")
    if not IVLNG.exists():
        raise CosimError(f"{IVLNG} is missing, so ngspice cannot run Icarus")

    vvp = compile_host(folder, band, fine, ndiv, release, gear)
    digital_in = [f"{name}_in_{port}" for port in INPUTS]
    digital_out = [f"{name}_out_{port}" for port in OUTPUTS]
    half = vdd / 2

    # d_cosim takes each vector most significant bit first.
    cosim_in = " ".join(reversed(digital_in))
    cosim_out = " ".join(reversed(digital_out))

    lines = [
        f"* loop logic in d_cosim: BAND {band} FINE {fine} NDIV {ndiv} RELEASE {release} GEAR {gear}",
        f"a{name}_adc [{' '.join(inputs)}] [{' '.join(digital_in)}] {name}_adc",
        f".model {name}_adc adc_bridge in_low={half:.6g} in_high={half:.6g} "
        "rise_delay=1p fall_delay=1p",
        f"a{name} [{cosim_in}] [{cosim_out}] {name}_cosim",
        # ngspice lower-cases netlist lines, sim_args too, so the program is named
        # relative to the run folder, where ngspice runs
        f'.model {name}_cosim d_cosim simulation="ivlng" sim_args=["{vvp.name}"] delay=1p',
        f"a{name}_dac [{' '.join(digital_out)}] [{' '.join(outputs)}] {name}_dac",
        f".model {name}_dac dac_bridge out_low=0 out_high={vdd:.6g} out_undef={half:.6g} "
        "t_rise=10p t_fall=10p",
    ]
    lines += [f"C{name}_{port} {node} 0 {{0.15f*wirescale*cspread}}"
              for port, node in zip(OUTPUTS, outputs)]
    return "\n".join(lines) + "\n"


def rising_edges(time, voltage, level):
    """Times at which voltage rises through level, interpolated between points."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or time.size < 2:
        raise CosimError("time and voltage must be equal vectors of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))) or np.any(np.diff(time) <= 0):
        raise CosimError("time or voltage is garbled")
    below = voltage[:-1] < level
    above = voltage[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def bus_codes(time, bits, instants, level):
    """Integer codes of a bus at the given instants, bits[0] being the least significant."""
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if len(bits) == 0 or any(np.shape(bit) != time.shape for bit in bits):
        raise CosimError("every bit must be a vector as long as time")
    if not all(np.all(np.isfinite(bit)) for bit in bits):
        raise CosimError("a bit vector is garbled")
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise CosimError("an instant lies outside the simulated time")
    codes = np.zeros(instants.shape, dtype=int)
    for weight, bit in enumerate(bits):
        codes += (np.interp(instants, time, bit) > level).astype(int) << weight
    return codes


BEHIND = re.compile(r"XSPICE time is behind vtime:\s*\n\s*XSPICE\s+(\S+)\s*\n\s*Cosim\s+(\S+)")


def behind_gaps(log):
    """(ngspice time, co-simulator time) of every "XSPICE time is behind vtime" report.

    d_cosim cannot roll back, so after ngspice rejects a time point the logic runs
    ahead of the circuit by the gap. A report whose times cannot be read fails.
    """
    reports = log.count("XSPICE time is behind vtime")
    found = []
    for match in BEHIND.finditer(log):
        try:
            analog, digital = float(match.group(1)), float(match.group(2))
        except ValueError as error:
            raise CosimError(f"garbled time in a d_cosim report: {match.group(0)!r}") from error
        if not (np.isfinite(analog) and np.isfinite(digital)) or digital < analog:
            raise CosimError(f"garbled times in a d_cosim report: {match.group(0)!r}")
        found.append((analog, digital))
    if len(found) != reports:
        raise CosimError(f"{reports} d_cosim reports in the log, {len(found)} of them readable")
    return found


def decision_margin(clock_rises, transitions):
    """Least time between a rising edge of the logic's clock and an input transition.

    An input that the logic sees late by less than this cannot change the edge at
    which it is sampled.
    """
    clock_rises = np.asarray(clock_rises, dtype=float)
    transitions = np.asarray(transitions, dtype=float)
    if clock_rises.size == 0:
        raise CosimError("the logic's clock has no rising edge")
    if transitions.size == 0:
        return float("inf")
    index = np.clip(np.searchsorted(clock_rises, transitions), 1, clock_rises.size - 1)
    nearest = np.minimum(np.abs(transitions - clock_rises[index - 1]), np.abs(transitions - clock_rises[index]))
    if clock_rises.size == 1:
        nearest = np.abs(transitions - clock_rises[0])
    return float(np.min(nearest))
