#!/usr/bin/env python3
"""Counter bench: division at the corner's fastest ring, start of injection, lock, and the
select against p0 in the skew deck's ring."""
import argparse
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import skew  # noqa: E402
import spice  # noqa: E402

REFERENCE_PERIOD = 4e-9
FIRST_EDGE = 0.2e-9
INJ_DELAY = 40e-12
MUX_DELAY = 10e-12
# Band 0 at fine 0 from the line bench on the transmission-gate line, rounded up.
# benches/line.py's PERIOD_GUESS runs long on purpose, so it would clock too slow.
FASTEST_RING_GHZ = {"tt": 6.1, "ss": 4.4, "ff": 8.3, "tt_w2": 5.8, "ss_w2": 4.1, "ff_w2": 8.0,
                    "ss_cold": 5.0, "ss_cap_low": 4.4, "ff_hot_low": 6.5, "ff_cap_high": 8.3}
# Lock runs at the reference's own period also run with refi falling this far ahead
# of fb's own fall. Near lock the detector holds refi about 7 ps ahead at ss (capture
# deck of the top), and a reference 10 ps early adds to that, so 20 ps covers it.
REFI_AHEAD = (-2e-12, 20e-12)
# sel and selb edges closer than this are one switching of the select
SELECT_PAIR = 0.1e-9
# The flag samples near refi's fall and early rather than late, so a select that led
# refi by less than this may read as missed; only a lead beyond it must read as captured.
CAPTURE_GUARD = 10e-12
PHASES = 8
START_RATIOS = (8, 16)
PERIOD_FACTORS = (0.95, 1.0)
REFI_SETTLE = 0.2e-9
OFF_GRID = 0.3137e-12
RETRY_STEPS = ("2p", "1.7p", "1.4p", "1p")
POWER_UP = 1e-9
CAPTURE_SETTLE = 0.25e-9


# the skew deck's ring at the 4 GHz and the 2 GHz band, read over a few reference edges
# with fb at the detector's flip
RING_PERIODS = (250e-12, 500e-12)
RING_FINE = 32
RING_EDGES = 3


class MeasurementError(ValueError):
    pass


# measurement

def crossings(time, value, level, rising):
    """Interpolated times at which value crosses level in one direction."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal 1-D vectors of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("vector holds nan or inf")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not increasing")
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, value, instants):
    return np.interp(instants, time, value)


def interval_counts(clock_rises, marks):
    """Clock rising edges in each interval (mark i, mark i+1]."""
    clock_rises = np.asarray(clock_rises, dtype=float)
    marks = np.asarray(marks, dtype=float)
    if marks.size < 2:
        raise MeasurementError("fewer than two marks")
    return [int(np.count_nonzero((clock_rises > start) & (clock_rises <= stop)))
            for start, stop in zip(marks[:-1], marks[1:])]


def division_errors(clock_rises, div_rises, ratio, skip=1, least=2):
    """Intervals between div rising edges whose clock count is not the ratio.

    The first `skip` intervals cover the start from an unknown state and are left out.
    """
    counts = interval_counts(clock_rises, div_rises)[skip:]
    if len(counts) < least:
        raise MeasurementError(f"only {len(counts)} whole intervals after the start")
    return sum(count != ratio for count in counts), counts


def switching_faults(sel_rises, sel_falls, time, fb, refi, threshold):
    """sel edges at which the mux inputs do not allow a clean switch.

    sel may rise only with fb and refi both high, and fall only with both low.
    """
    faults = 0
    for instant in sel_rises:
        if min(value_at(time, fb, instant), value_at(time, refi, instant)) < threshold:
            faults += 1
    for instant in sel_falls:
        if max(value_at(time, fb, instant), value_at(time, refi, instant)) > threshold:
            faults += 1
    return faults


def lead_times(edges, time, signal, threshold, rising):
    """Time from each edge to the next crossing of signal in the given direction."""
    following = crossings(time, signal, threshold, rising)
    leads = []
    for edge in edges:
        later = following[following > edge]
        leads.append(later[0] - edge if later.size else np.nan)
    return leads


def arm_errors(sel_rises, fb_rises, edges):
    """Reference edges (refi falls) without exactly one sel rise in the reference period
    before them, or whose sel rose before fb's last rise ahead of the edge (a cycle early)."""
    sel_rises = np.asarray(sel_rises, dtype=float)
    fb_rises = np.asarray(fb_rises, dtype=float)
    errors = 0
    for edge in edges:
        rise = sel_rises[(sel_rises < edge) & (sel_rises > edge - REFERENCE_PERIOD)]
        if rise.size != 1 or np.any((fb_rises > rise[0]) & (fb_rises < edge)):
            errors += 1
    return errors


def capture_mismatches(refi_falls, time, selb, capt, threshold, settle, guard=CAPTURE_GUARD):
    """refi falls after which capt is high with selb still high at the fall, or low
    with selb low from guard before it."""
    wrong = 0
    for instant in refi_falls:
        if instant + settle > time[-1]:
            continue
        shown = value_at(time, capt, instant + settle) > threshold
        if shown and value_at(time, selb, instant) > threshold:
            wrong += 1
        if not shown and value_at(time, selb, instant - guard) < threshold:
            wrong += 1
    return wrong


def hold_times(sel_rises, fb_rises):
    """Time from fb's last rise to each sel rise; nan where fb never rose before it."""
    fb_rises = np.asarray(fb_rises, dtype=float)
    holds = []
    for rise in sel_rises:
        before = fb_rises[fb_rises < rise]
        holds.append(rise - before[-1] if before.size else np.nan)
    return holds


def release_edges(sel_falls, selb_rises, window=SELECT_PAIR):
    """The later of sel falling and selb rising for each release; nan where the two
    are not within the window of each other."""
    selb_rises = np.asarray(selb_rises, dtype=float)
    edges = []
    for fall in sel_falls:
        near = selb_rises[np.abs(selb_rises - fall) < window]
        edges.append(max(fall, near[0]) if near.size == 1 else np.nan)
    return edges


def fastest_ring_ghz(corner):
    """The division runs' clock: the corner's own fastest ring."""
    if corner not in FASTEST_RING_GHZ:
        raise MeasurementError(f"no fastest ring clock for corner {corner}: "
                               "add it to FASTEST_RING_GHZ or give --clock-ghz")
    return FASTEST_RING_GHZ[corner]


def least(values):
    """The smallest value, or nan when any value is nan or there is none."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        return np.nan
    return float(values.min())


def mean_power(time, current, supply, start, stop):
    """Mean power drawn from a source whose current flows into its positive node."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 2:
        raise MeasurementError("time and current must be equal vectors of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise MeasurementError("vector holds nan or inf")
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasurementError("power window outside the run")
    inside = (time >= start) & (time <= stop)
    energy = np.trapezoid(-current[inside], time[inside]) * supply
    return energy / (time[inside][-1] - time[inside][0])


# waveforms

def clock_edges(first_rise, period, stop):
    """Rising and falling edge times of a free square wave."""
    count = int(np.ceil((stop - first_rise) / period)) + 2
    rises = first_rise + period * np.arange(-1, count)
    return rises, rises + period / 2


def stalled_edges(rises, falls, stall_fall, reference_edges, period, ratio, stop, restart=MUX_DELAY):
    """The ring as injection leaves it: free until stall_fall, then held low until each
    reference edge, which starts ratio cycles of the given period restart after it."""
    keep = falls <= stall_fall + 1e-15
    new_rises = list(rises[rises < stall_fall])
    new_falls = list(falls[keep])
    for edge in reference_edges:
        if edge <= stall_fall:
            continue
        for cycle in range(ratio):
            rise = edge + restart + cycle * period
            if rise > stop:
                break
            new_rises.append(rise)
            new_falls.append(rise + period / 2)
    return np.array(new_rises), np.array(new_falls)


def pwl(rises, falls, supply, edge, shift, stop):
    """PWL text of a square wave that starts low, with linear edges of the given time.

    Every corner is moved OFF_GRID past its time. ngspice stops now and then with a time
    step too small where a run of 2 ps steps lands within rounding of a source corner.
    """
    shift += OFF_GRID
    events = sorted([(time + shift, 1) for time in rises] + [(time + shift, 0) for time in falls])
    points = [(0.0, 0.0)]
    level = 0
    for time, new in events:
        if time - edge / 2 <= points[-1][0] or time + edge / 2 >= stop:
            continue
        if new == level:
            continue
        points.append((time - edge / 2, supply * level))
        points.append((time + edge / 2, supply * new))
        level = new
    points.append((stop, supply * level))
    body = " ".join(f"{time:.6e} {volts:.6g}" for time, volts in points)
    return f"pwl({body})"


# decks

BENCH_CELLS = """
* 500 ohm source into a 4 fin inverter and a 24 fin one, near the ring stage and the
* reference buffer's refi driver
.subckt bench_drive src out vdd vss
Rsrc src gate 500
Nn1 mid gate vss vss nmos_lvt l=20n nfin=4
Np1 mid gate vdd vdd pmos_lvt l=20n nfin=4
Nn2 out mid vss vss nmos_lvt l=20n nfin=24
Np2 out mid vdd vdd pmos_lvt l=20n nfin=24
Cwmid mid vss {0.15f*wirescale*cspread}
Cwout out vss {0.15f*wirescale*cspread}
.ends bench_drive

* a logic input as the load of div and capt
.subckt bench_logic in vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=2
Np out in vdd vdd pmos_lvt l=20n nfin=2
Cw out vss {0.15f*wirescale*cspread}
.ends bench_logic
"""


def deck(ratio, clock_pwl, fb_pwl, early_pwl, inj_pwl, stop):
    supply = spice.vdd()
    bits = [(ratio >> bit) & 1 for bit in range(5)]
    edge = 20e-12
    start = FIRST_EDGE - edge / 2 + OFF_GRID
    timing = f"{start:.7e} {edge:.1e} {edge:.1e} {REFERENCE_PERIOD / 2 - edge:.4e} {REFERENCE_PERIOD:.1e}"
    reference = f"pulse(0 {supply} {timing})"
    reference_inverted = f"pulse({supply} 0 {timing})"
    lines = [f"* kolmad counter bench, N = {ratio}",
             spice.header(),
             spice.cells(["tap_inv", "tspc_dff", "counter", "inject_mux", "ring_inv"]),
             BENCH_CELLS,
             "* rshunt keeps the first Newton step of BSIM-CMG from a singular matrix",
             ".options rshunt=1e12 method=trap",
             "",
             "* supplies: the counter alone on vdd, the bench drivers on vdrive",
             "Vdd vdd 0 pwl(0 0 50p {vdd})",
             "Vdrive vdrive 0 pwl(0 0 50p {vdd})",
             "",
             "* ring nodes, with 20 fF each for the banks; p0 drives nothing in the counter,",
             "* its edges are the ring's that the counts are judged against",
             f"Vclk clk_src 0 {clock_pwl}",
             "Xclk clk_src p0 vdrive 0 bench_drive",
             "Cp0 p0 0 {20f*cspread}",
             f"Vfb fb_src 0 {fb_pwl}",
             "Xfb fb_src p4 vdrive 0 bench_drive",
             "Cp4 p4 0 {20f*cspread}",
             "* p3 clocks the counter, two ring stages ahead of p0",
             f"Vearly early_src 0 {early_pwl}",
             "Xearly early_src p3 vdrive 0 bench_drive",
             "Cp3 p3 0 {20f*cspread}",
             "",
             "* reference branches: refs rises and refi falls at each edge",
             f"Vrefs refs_src 0 {reference}",
             "Xrefs refs_src refs vdrive 0 bench_drive",
             "Crefs refs 0 {2f*cspread}",
             f"Vrefi refi_src 0 {reference_inverted}",
             "Xrefi refi_src refi vdrive 0 bench_drive",
             "",
             "* ratio and enable",
             *[f"Vn{bit} n{bit} 0 {supply * value}" for bit, value in enumerate(bits)],
             f"Vinj inj_en 0 {inj_pwl}",
             "",
             "Xdut p3 p4 mux_out refi refs n0 n1 n2 n3 n4 inj_en sel selb div capt vdd 0 counter",
             "* sel and selb drive the mux, which drives a ring stage and 20 fF for the banks",
             "Xmux p4 refi sel selb mux_out vdrive 0 inject_mux",
             "Xstage mux_out stage_out vdrive 0 ring_inv",
             "Cmux mux_out 0 {20f*cspread}",
             "Xdivload div vdrive 0 bench_logic",
             "Xcaptload capt vdrive 0 bench_logic",
             "",
             "* ngspice's operating point fails at tt on these models, so the run starts",
             "* from zero with the supplies ramping, as at power-up",
             f".tran 1p {stop:.6e} 0 2p uic",
             ".control",
             "run",
             "wrdata waves.txt v(p0) v(p4) v(refi) v(refs) v(sel) v(selb) v(div) v(capt) i(vdd)",
             "wrdata end.txt v(sel)",
             ".endc",
             ".end", ""]
    return "\n".join(lines)


def simulate(name, text, stop):
    """Run one deck, with shorter maximum steps after a time step too small.

    On these models ngspice now and then stops with a time step near 1e-24 s just after
    a source corner, mostly at ff. A shorter maximum step moves the time points and has
    so far always got through.
    """
    folder = spice.work_folder(f"counter/{name}")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    for step in RETRY_STEPS:
        try:
            spice.run(text.replace(" 0 2p uic", f" 0 {step} uic"), folder, tstop=stop)
            break
        except spice.SimulationError as error:
            log = folder / "ngspice.log"
            if step == RETRY_STEPS[-1] or not log.exists() \
                    or "timestep too small" not in log.read_text().lower():
                raise
            print(f"# {name}: {error} with {step} steps, run again")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    time, p0, fb, refi, refs, sel, selb, div, capt, current = spice.read_vectors(folder / "waves.txt")
    waves = dict(time=time, p0=p0, fb=fb, refi=refi, refs=refs, sel=sel, selb=selb, div=div,
                 capt=capt, current=current)
    return waves, cpu


def low_pwl(stop):
    return f"pwl(0 0 {stop:.6e} 0)"


def enable_pwl(supply, stop):
    start = FIRST_EDGE + INJ_DELAY + OFF_GRID
    return f"pwl(0 0 {start - 5e-12:.6e} 0 {start + 5e-12:.6e} {supply} {stop:.6e} {supply})"


# runs

def division_run(ratio, clock_ghz):
    period = 1e-9 / clock_ghz
    stop = (16 + 4 * ratio) * period + 0.2e-9
    rises, falls = clock_edges(0.1e-9, period, stop)
    supply = spice.vdd()
    text = deck(ratio, pwl(rises, falls, supply, 15e-12, 0, stop),
                pwl(rises, falls, supply, 15e-12, 0.4 * period, stop),
                pwl(falls, rises, supply, 15e-12, 0.3 * period, stop), low_pwl(stop), stop)
    waves, cpu = simulate(f"division_n{ratio}", text, stop)
    half = supply / 2
    clock_rises = crossings(waves["time"], waves["p0"], half, True)
    div_rises = crossings(waves["time"], waves["div"], half, True)
    errors, counts = division_errors(clock_rises, div_rises, ratio)
    references = crossings(waves["time"], waves["refs"], half, True)
    sel_rises = crossings(waves["time"], waves["sel"], half, True)
    if references.size == 0:
        raise MeasurementError("the division run holds no reference edge")
    return errors, int(np.count_nonzero(sel_rises > references[0] + POWER_UP)), counts, cpu


def start_run(ratio, factor, phase):
    """inj_en rises after edge k-1, so the refs flop first reads it at edge k."""
    period = factor * REFERENCE_PERIOD / ratio
    stop = FIRST_EDGE + 2 * REFERENCE_PERIOD + 0.3e-9
    rises, falls = clock_edges(0.1e-9 + phase * period / PHASES, period, stop)
    supply = spice.vdd()
    text = deck(ratio, pwl(rises, falls, supply, 15e-12, 0, stop),
                pwl(rises, falls, supply, 15e-12, 0.4 * period, stop),
                pwl(falls, rises, supply, 15e-12, 0.3 * period, stop), enable_pwl(supply, stop), stop)
    waves, cpu = simulate(f"start_n{ratio}_f{factor:.2f}_p{phase}", text, stop)
    result = evaluate_start(waves, period, supply)
    result["fb_delay"] = drive_delay(waves["time"], waves["fb"], supply / 2,
                                     falls + 0.4 * period + OFF_GRID)
    return result, (rises, falls, period), cpu


def drive_delay(time, signal, threshold, source_falls):
    """Median delay from the source's falls to the driven node's."""
    falls = crossings(time, signal, threshold, False)
    delays = []
    for fall in falls:
        before = source_falls[source_falls < fall]
        if before.size:
            delays.append(fall - before[-1])
    if not delays:
        raise MeasurementError("the driven node never falls after its source")
    return float(np.median(delays))


def evaluate_start(waves, period, supply):
    half = supply / 2
    time = waves["time"]
    references = crossings(time, waves["refs"], half, True)
    refi_rises = crossings(time, waves["refi"], half, True)
    refi_falls = crossings(time, waves["refi"], half, False)
    sel_rises = crossings(time, waves["sel"], half, True)
    if references.size < 3:
        raise MeasurementError("the start run holds fewer than three reference edges")
    edge_k, edge_next = references[1], references[2]
    source_edge = FIRST_EDGE + REFERENCE_PERIOD + OFF_GRID
    refi_fall = refi_falls[(refi_falls > source_edge - REFI_SETTLE) & (refi_falls < source_edge + REFI_SETTLE)]
    if refi_fall.size != 1:
        raise MeasurementError(f"{refi_fall.size} refi falls near the second reference edge, 1 expected")
    refi_delay = refi_fall[0] - source_edge
    early = sel_rises[(sel_rises > references[0] + POWER_UP) & (sel_rises < edge_k)]
    after = sel_rises[sel_rises > edge_k]
    if after.size == 0:
        return dict(rise=np.nan, margin=np.nan, after_refi=np.nan, miss=True,
                    faults=len(early), hold=np.nan, refi_delay=refi_delay)
    rise = after[0]
    refi_rise = refi_rises[(refi_rises > edge_k) & (refi_rises < edge_next)]
    after_refi = rise - refi_rise[0] if refi_rise.size else np.nan
    margin = edge_next - rise
    faults = len(early) + switching_faults([rise], [], time, waves["fb"], waves["refi"], half)
    miss = not (margin >= period and rise > edge_k + REFERENCE_PERIOD / 2 + REFI_SETTLE)
    hold = hold_times([rise], crossings(time, waves["fb"], half, True))[0]
    return dict(rise=rise, margin=margin, after_refi=after_refi, miss=miss, faults=faults,
                hold=hold, refi_delay=refi_delay)


def lock_run(ratio, factor, phase, free, sel_rise, restart=MUX_DELAY, name=None):
    """The start run again, with the clock held low from the edge that raised sel until
    each reference edge, as the ring does under injection. Each edge restarts the ring's
    p0 restart after it."""
    rises, falls, period = free
    supply = spice.vdd()
    stop = FIRST_EDGE + 4 * REFERENCE_PERIOD + CAPTURE_SETTLE + 0.1e-9
    references = FIRST_EDGE + REFERENCE_PERIOD * np.arange(2, 5)
    # sel rises after fb rises (0.1 T before p0 falls) and before fb falls (0.4 T after)
    stall_fall = falls[falls < sel_rise + 0.2 * period].max()
    stalled_rises, stalled_falls = stalled_edges(rises, falls, stall_fall, references, period,
                                                 ratio, stop, restart)
    text = deck(ratio, pwl(stalled_rises, stalled_falls, supply, 15e-12, 0, stop),
                pwl(stalled_rises, stalled_falls, supply, 15e-12, 0.4 * period, stop),
                pwl(stalled_falls, stalled_rises, supply, 15e-12, 0.3 * period, stop),
                enable_pwl(supply, stop), stop)
    waves, cpu = simulate(name or f"lock_n{ratio}_f{factor:.2f}_p{phase}", text, stop)
    return evaluate_lock(waves, ratio, supply), waves, cpu


def evaluate_lock(waves, ratio, supply):
    half = supply / 2
    time = waves["time"]
    references = crossings(time, waves["refs"], half, True)
    if references.size < 5:
        raise MeasurementError("the lock run holds fewer than five reference edges")
    clock_rises = crossings(time, waves["p0"], half, True)
    fb_rises = crossings(time, waves["fb"], half, True)
    div_rises = crossings(time, waves["div"], half, True)
    sel_rises = crossings(time, waves["sel"], half, True)
    sel_falls = crossings(time, waves["sel"], half, False)
    selb_rises = crossings(time, waves["selb"], half, True)
    selb_falls = crossings(time, waves["selb"], half, False)
    refi_falls = crossings(time, waves["refi"], half, False)
    fb_falls = crossings(time, waves["fb"], half, False)
    locked = np.array([refi_falls[refi_falls > edge][0] for edge in references[2:]
                       if np.any(refi_falls > edge)])
    if locked.size != references.size - 2:
        raise MeasurementError("a locked reference edge has no refi fall after it")
    counts = interval_counts(clock_rises, div_rises[div_rises > references[2]])
    errors = sum(count != ratio for count in counts)
    errors += sum(value_at(time, waves["selb"], locked) > half)
    errors += arm_errors(sel_rises, fb_rises, locked)
    # how far refi fell ahead of fb's own fall, the ring's edge that the select blocks;
    # the first locked edge ends the stall and has none
    ahead = [fb_falls[np.argmin(np.abs(fb_falls - fall))] - fall for fall in locked[1:]]
    injected = sel_rises[sel_rises > references[1]]
    released = sel_falls[sel_falls > references[1]]
    injected_b = selb_falls[selb_falls > references[1]]
    released_b = selb_rises[selb_rises > references[1]]
    faults = switching_faults(injected, released, time, waves["fb"], waves["refi"], half)
    faults += switching_faults(injected_b, released_b, time, waves["fb"], waves["refi"], half)
    setup = lead_times(injected, time, waves["fb"], half, False)
    setup_b = lead_times(injected_b, time, waves["refi"], half, False)
    release = lead_times(release_edges(released, released_b), time, waves["fb"], half, True)
    hold = hold_times(injected, fb_rises)
    wrong_capture = capture_mismatches(refi_falls[refi_falls > references[1]], time, waves["selb"],
                                       waves["capt"], half, CAPTURE_SETTLE)
    return dict(count_errors=errors, faults=faults, wrong_capture=wrong_capture,
                references=references, counts=counts, setup=setup, setup_b=setup_b,
                release=release, hold=hold, ahead=ahead)


def ring_run(period):
    """The select against refi and p0 in the skew deck, clocked by the ring at one band.

    A one-edge run places the drive, a coarse sweep finds the detector's flip to
    3 ps, and a run with fb there reads the select over RING_EDGES reference edges.
    """
    vdd = spice.vdd()
    band = skew.band_for(period, spice.corner_name())
    base = spice.work_folder(f"counter/ring_{1e-9 / period:.0f}ghz")
    try:
        centre, cpu = skew.drive_centre(base / "probe", band, RING_FINE, period, vdd)
        _, flip, shift, seconds = skew.coarse_flip(base, band, RING_FINE, period, vdd, centre)
        cpu += seconds
        rows, _, seconds = skew.sweep(base / "flip", band, RING_FINE, period, [0.0] * RING_EDGES,
                                      flip - shift, vdd)
        figures = skew.select_figures([row["select"] for row in rows], vdd)
    except ValueError as error:
        raise MeasurementError(f"ring run at {period * 1e12:.0f} ps: {error}") from error
    figures.update(band=band, flip=flip, cpu=cpu + seconds)
    return figures


def ring_failures(figures):
    """What a ring run shows against make before break and a steady p0."""
    failures = []
    for key, what in (("arm_gap", "selb falls before sel rises"), ("release_gap", "selb rises before sel falls")):
        if not figures[key] > 0:
            failures.append(f"{what} ({figures[key] * 1e12:.1f} ps)")
    if figures["p0_faults"] != 0:
        failures.append(f"p0 is not steady at {figures['p0_faults']} select edges")
    return failures


RING_FIGURES = (("selb_lead", "selb_lead_{}_ps", 1e12), ("sel_lead", "sel_lead_{}_ps", 1e12),
                ("hold", "select_hold_{}_ps", 1e12), ("arm_gap", "arm_gap_{}_ps", 1e12),
                ("release_gap", "release_gap_{}_ps", 1e12), ("arm_p0", "p0_at_arming_{}_mv", 1e3),
                ("release_p0", "p0_at_release_{}_mv", 1e3))


def ring_checks(workers):
    """Ring runs at both bands, printed; returns the failures and the CPU."""
    def attempt(period):
        try:
            return ring_run(period)
        except (MeasurementError, spice.SimulationError) as error:
            return error

    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(attempt, RING_PERIODS))
    failures, cpu = [], 0.0
    for period, figures in zip(RING_PERIODS, results):
        tag = f"{1e-9 / period:.0f}ghz"
        if isinstance(figures, Exception):
            for _, name, _ in RING_FIGURES:
                print(f"{name.format(tag)} = nan")
            print(f"p0_unsteady_edges_{tag} = nan")
            failures.append(f"{tag}: {figures}")
            continue
        print(f"# ring at band {figures['band']} fine {RING_FINE} ({1e-9 / period:.0f} GHz), counter dividing "
              f"by {skew.RATIO}, fb {figures['flip'] * 1e12:.1f} ps after refs at the detector's flip, "
              f"{RING_EDGES} edges, cpu {figures['cpu']:.1f} s")
        for key, name, scale in RING_FIGURES:
            print(f"{name.format(tag)} = {figures[key] * scale:.1f}")
        print(f"p0_unsteady_edges_{tag} = {figures['p0_faults']}")
        failures += [f"{tag}: {failure}" for failure in ring_failures(figures)]
        cpu += figures["cpu"]
    return failures, cpu


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--clock-ghz", type=float, help="clock of the division runs")
    parser.add_argument("--division-only", action="store_true")
    parser.add_argument("--ring-only", action="store_true", help="only the ring runs at both bands")
    parser.add_argument("--workers", type=int, default=2, help="ring runs at once")
    arguments = parser.parse_args()
    corner = spice.corner_name()
    clock_ghz = arguments.clock_ghz or fastest_ring_ghz(corner)
    print(f"# counter bench at {corner}: transistor netlist of analog/counter.sp, "
          "every figure from ngspice runs made here")
    cpu_total = 0.0
    glitches = 0
    if arguments.ring_only:
        failures, cpu = ring_checks(arguments.workers)
        print(f"cpu_s = {cpu:.1f}")
        for failure in failures:
            print(f"counter bench failed: {failure}", file=sys.stderr)
        return 1 if failures else 0

    errors = 0
    for ratio in range(8, 17):
        wrong, sel_pulses, counts, cpu = division_run(ratio, clock_ghz)
        errors += wrong
        glitches += sel_pulses
        cpu_total += cpu
        print(f"# division N={ratio} at {clock_ghz:g} GHz: counts {counts}, cpu {cpu:.1f} s")
    print(f"div_clock_ghz = {clock_ghz:g}")
    print(f"div_errors = {errors}")
    if arguments.division_only:
        print(f"sel_glitches = {glitches}")
        print(f"cpu_s = {cpu_total:.1f}")
        return 0

    margins, after_refi, misses, holds, refi_delays, fb_delays = [], [], 0, [], [], []
    worst = {}
    for ratio in START_RATIOS:
        for factor in PERIOD_FACTORS:
            for phase in range(PHASES):
                result, free, cpu = start_run(ratio, factor, phase)
                cpu_total += cpu
                glitches += result["faults"]
                misses += result["miss"]
                margins.append(result["margin"])
                after_refi.append(result["after_refi"])
                holds.append(result["hold"])
                refi_delays.append(result["refi_delay"])
                fb_delays.append(result["fb_delay"])
                print(f"# start N={ratio} period x{factor} phase {phase}/{PHASES}: "
                      f"sel {result['margin'] * 1e12:.0f} ps before the edge, "
                      f"{result['after_refi'] * 1e12:.0f} ps after refi rose, cpu {cpu:.1f} s")
                key = (ratio, factor)
                if np.isfinite(result["margin"]) and (
                        key not in worst or result["margin"] < worst[key][0]):
                    worst[key] = (result["margin"], phase, free, result["rise"])

    lock_errors, capture_wrong, power = 0, 0, np.nan
    setups, setups_b, releases = [], [], []
    refi_delay = float(np.median(refi_delays))
    fb_delay = float(np.median(fb_delays))
    runs = []
    for (ratio, factor), (_, phase, free, rise) in sorted(worst.items()):
        runs.append((ratio, factor, phase, free, rise, MUX_DELAY, None))
        if factor != 1.0:
            continue
        # fb's own fall comes 0.1 T before p0's restart, and its driver's delay after
        for ahead in REFI_AHEAD:
            restart = refi_delay + ahead + 0.1 * free[2] - fb_delay
            runs.append((ratio, factor, phase, free, rise, restart,
                         f"lock_n{ratio}_p{phase}_refi{ahead * 1e12:+.0f}ps"))
    for ratio, factor, phase, free, rise, restart, name in runs:
        result, waves, cpu = lock_run(ratio, factor, phase, free, rise, restart, name)
        cpu_total += cpu
        lock_errors += result["count_errors"]
        glitches += result["faults"]
        capture_wrong += result["wrong_capture"]
        setups += result["setup"]
        setups_b += result["setup_b"]
        releases += result["release"]
        holds += result["hold"]
        if ratio == 16 and factor == 1.0 and name is None:
            references = result["references"]
            power = mean_power(waves["time"], waves["current"], spice.vdd(),
                               references[2], references[4]) * 1e3
        print(f"# lock N={ratio} period x{factor} phase {phase}, p0 restarted "
              f"{restart * 1e12:.1f} ps after each edge, refi ahead of fb's own fall by "
              f"{min(result['ahead']) * 1e12:.1f} to {max(result['ahead']) * 1e12:.1f} ps: count errors "
              f"{result['count_errors']}, select faults {result['faults']}, "
              f"capt mismatches {result['wrong_capture']}, sel before fb "
              f"{least(result['setup']) * 1e12:.1f} ps, selb before refi "
              f"{least(result['setup_b']) * 1e12:.1f} ps, release before fb "
              f"{least(result['release']) * 1e12:.1f} ps, cpu {cpu:.1f} s")
    missing = len(PERIOD_FACTORS) * len(START_RATIOS) - len(worst)

    print(f"sel_glitches = {glitches}")
    print(f"start_margin_ps = {least(margins) * 1e12:.1f}")
    print(f"start_refi_ps = {least(after_refi) * 1e12:.1f}")
    print(f"start_misses = {misses}")
    print(f"# refi falls {refi_delay * 1e12:.1f} ps after the reference source, "
          f"fb {fb_delay * 1e12:.1f} ps after its own")
    print(f"sel_setup_ps = {least(setups) * 1e12:.1f}")
    print(f"selb_setup_ps = {least(setups_b) * 1e12:.1f}")
    print(f"sel_release_ps = {least(releases) * 1e12:.1f}")
    print(f"sel_hold_ps = {least(holds) * 1e12:.1f}")
    print(f"lock_errors = {lock_errors + missing}")
    print(f"capt_ok = {int(capture_wrong == 0 and missing == 0)}")
    print(f"power_mw = {power:.4f}")
    ring_failed, ring_cpu = ring_checks(arguments.workers)
    print(f"cpu_s = {cpu_total + ring_cpu:.1f}")
    unmeasured = [name for name, values in (("sel_setup_ps", setups), ("selb_setup_ps", setups_b),
                                            ("sel_release_ps", releases), ("sel_hold_ps", holds))
                  if np.isnan(least(values))]
    if unmeasured:
        print(f"counter bench failed: no value for {', '.join(unmeasured)}", file=sys.stderr)
    for failure in ring_failed:
        print(f"counter bench failed: {failure}", file=sys.stderr)
    return 1 if unmeasured or ring_failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, MeasurementError) as error:
        print(f"counter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
