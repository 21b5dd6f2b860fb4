#!/usr/bin/env python3
"""Detector bench: reference buffer, saff with its threshold replica, and output buffer."""
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import skew  # noqa: E402
import spice  # noqa: E402
from measure import crossings  # noqa: E402

REFERENCE_PERIOD = 4e-9
RING_PERIOD = 250e-12
SOURCE_EDGE = 20e-12
SOURCE_RESISTANCE = 500
FIRST_EDGE = 2e-9
# Every run is capped at 200 points a ring cycle (1.25 ps). At 50 points refi fell
# up to 1 ps early against refs at tt, by a different amount in each cycle, and the
# coarse sweep's flip landed 2.4 ps from the fine one.
POINTS = 200
OVERDRIVE = 30e-12
SMALL_SIGNAL = 1e-12
FINE_CODE = 32
COARSE = np.arange(-5, 6) * 4e-12
TRIES = 3
# Every sweep opens with a cycle that is left out. The band replica's off switches
# start at 0 V from the operating point and sit near 0.45 V once refi has toggled,
# so the first refi fall comes 2.3 ps late at tt.
WARMUP = 1

ROOT = Path(__file__).resolve().parent.parent
DETECTOR_CELLS = ["tap_inv", "ring_inv", "inject_mux", "saff", "vth_replica", "ref_buffer", "counter"]
EDGE_CELLS = DETECTOR_CELLS + ["band_driver", "band_bank", "fine_driver", "fine_bank", "nor2_varactor",
                                "out_buffer"]
OUTPUT_CELLS = ["tap_inv", "ring_inv", "out_buffer"]
DETECTOR_VECTORS = ["v(refs)", "v(refi)", "v(refc)", "v(fb)", "v(fbt)", "v(q)",
                    "v(xdet.sn)", "v(xdet.rn)", "v(muxfb)", "v(muxfbn)", "v(fbn)", "i(vref)", "i(vdet)"]
OUTPUT_VECTORS = ["v(p3)", "v(clk_out)", "i(vout)"]


# measurement

def _checked(*arrays, ordered=True):
    arrays = [np.asarray(array, dtype=float) for array in arrays]
    length = len(arrays[0])
    for array in arrays:
        if array.ndim != 1 or len(array) != length:
            raise ValueError("vectors must be one-dimensional and of equal length")
        if not np.all(np.isfinite(array)):
            raise ValueError("vectors hold non-finite values")
    if length < 2:
        raise ValueError("vectors are too short")
    if ordered and np.any(np.diff(arrays[0]) <= 0):
        raise ValueError("time must increase")
    return arrays


def nearest(times, target, within):
    """The element of times closest to target, or nan when none lies within the bound."""
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        return math.nan
    best = times[np.argmin(np.abs(times - target))]
    return float(best) if abs(best - target) <= within else math.nan


def first_after(times, start, stop):
    times = np.asarray(times, dtype=float)
    chosen = times[(times > start) & (times < stop)]
    return float(chosen[0]) if chosen.size else math.nan


def flip_point(offsets, decisions):
    """Offset at which the decision turns from 0 to 1, midway between the two cycles that bracket it.

    Every offset below the flip must give 0 and every one above it 1, otherwise the
    sweep is not a clean decision and the point is refused.
    """
    offsets = np.asarray(offsets, dtype=float)
    decisions = np.asarray(decisions, dtype=float)
    if offsets.size != decisions.size or offsets.size < 2:
        raise ValueError("need at least two offsets with one decision each")
    if not np.all(np.isin(decisions, (0.0, 1.0))):
        raise ValueError("decisions must be 0 or 1")
    order = np.argsort(offsets)
    offsets, decisions = offsets[order], decisions[order]
    changes = np.flatnonzero(np.diff(decisions) != 0)
    if changes.size != 1 or decisions[0] != 0:
        raise ValueError("the decisions do not turn once from 0 to 1 across the sweep")
    index = changes[0]
    return 0.5 * (offsets[index] + offsets[index + 1])


def decided(rows):
    """Offsets and decisions of the cycles whose q settled."""
    rows = [row for row in rows if math.isfinite(row["decision"])]
    return (np.array([row["offset"] for row in rows]), np.array([row["decision"] for row in rows]))


def regeneration_fit(distance, decision_time, lowest=3):
    """Fit decision_time = a - tau * ln(distance) to the points within SMALL_SIGNAL; return (a, tau)."""
    distance, decision_time = _checked(distance, decision_time, ordered=False)
    keep = (distance > 0) & (distance <= SMALL_SIGNAL)
    if keep.sum() < lowest:
        raise ValueError("too few points near the flip for a regeneration fit")
    slope, intercept = np.polyfit(np.log(distance[keep]), decision_time[keep], 1)
    if slope >= 0:
        raise ValueError("decision time does not grow towards the flip")
    return intercept, -slope


def metastable_window(distance, decisions, settle_time, available):
    """Input timing range whose q settles later than available, and the slower side's tau.

    distance is signed (offset less the flip point) and each side of the flip gets its own
    fit, because fb keeps falling while the latch resolves: it speeds a late ring's
    decision (q = 1) and slows a fast ring's, so the two sides do not share one curve.
    """
    distance, decisions, settle_time = _checked(distance, decisions, settle_time, ordered=False)
    if not math.isfinite(available) or available <= 0:
        raise ValueError("the time available must be positive")
    window, slowest = 0.0, 0.0
    for side in (0.0, 1.0):
        chosen = decisions == side
        intercept, tau = regeneration_fit(np.abs(distance[chosen]), settle_time[chosen])
        exponent = (intercept - available) / tau
        window += math.exp(exponent) if exponent > -700 else 0.0
        slowest = max(slowest, tau)
    return window, slowest


def duty_cycle(t, v, level, start, stop):
    """Mean high time over period, in percent, for whole periods between start and stop."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    rises = rises[(rises >= start) & (rises <= stop)]
    shares = []
    for first, second in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > first) & (falls < second)]
        if fall.size != 1:
            raise ValueError("the signal does not fall exactly once in a period")
        shares.append((fall[0] - first) / (second - first))
    if len(shares) < 2:
        raise ValueError("fewer than two whole periods in the window")
    return 100 * float(np.mean(shares))


def edge_delays(t, source, target, level, start, stop, within):
    """Delays from each source crossing in the window to the next target crossing.

    Returns (delays after source rising, delays after source falling). The target's
    direction is whichever comes first, so an inverting chain is measured the same way.
    """
    result = []
    target_times = np.sort(np.concatenate([crossings(t, target, level, "rise"),
                                           crossings(t, target, level, "fall")]))
    for edge in ("rise", "fall"):
        delays = []
        for time in crossings(t, source, level, edge):
            if start <= time <= stop:
                following = first_after(target_times, time, time + within)
                if math.isnan(following):
                    raise ValueError("a source edge has no target edge within the bound")
                delays.append(following - time)
        if not delays:
            raise ValueError(f"no source {edge} edge in the window")
        result.append(np.array(delays))
    return result


def transition_times(t, v, low, high, start, stop, edges=("rise", "fall")):
    """Mean low-to-high transition time of each edge direction inside the window."""
    times = {}
    for edge in edges:
        first = crossings(t, v, low if edge == "rise" else high, edge)
        second = crossings(t, v, high if edge == "rise" else low, edge)
        spans = []
        for time in first[(first >= start) & (first <= stop)]:
            end = first_after(second, time, time + RING_PERIOD / 2)
            if not math.isnan(end):
                spans.append(end - time)
        if not spans:
            raise ValueError(f"no whole {edge} edge in the window")
        times[edge] = float(np.mean(spans))
    return tuple(times[edge] for edge in edges)


def mean_power(t, current, supply, start, stop):
    """Mean power drawn from a supply, from an ngspice source current (negative when it delivers)."""
    t, current = _checked(t, current)
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 2:
        raise ValueError("the power window holds fewer than two points")
    window_t, window_i = t[inside], current[inside]
    energy = -supply * np.sum(0.5 * (window_i[1:] + window_i[:-1]) * np.diff(window_t))
    return energy / (window_t[-1] - window_t[0])


def cycle_table(vectors, supply, count):
    """Per reference cycle: refs, refi and refc edges, fb crossing, decision and its timing."""
    t, refs, refi, refc, fb, fbt, q, sn, rn, injected, natural, fbn = vectors[:12]
    half = supply / 2
    refs_rise = crossings(t, refs, half, "rise")
    refi_fall = crossings(t, refi, half, "fall")
    refc_rise = crossings(t, refc, half, "rise")
    fb_fall = crossings(t, fb, half, "fall")
    twin_fall = crossings(t, fbt, half, "fall")
    natural_fall = crossings(t, fbn, half, "fall")
    sn_fall = crossings(t, sn, half, "fall")
    rn_fall = crossings(t, rn, half, "fall")
    injected_rise = crossings(t, injected, half, "rise")
    natural_rise = crossings(t, natural, half, "rise")
    q_times = np.sort(np.concatenate([crossings(t, q, half, "rise"), crossings(t, q, half, "fall")]))
    if refs_rise.size < count + 1 or refi_fall.size < count or refc_rise.size < count + 1:
        raise ValueError("the run holds fewer reference edges than cycles")

    rows = []
    for k in range(count):
        start = refs_rise[k]
        refi_time = nearest(refi_fall, start, REFERENCE_PERIOD / 4)
        fb_time = nearest(fb_fall, refi_time, RING_PERIOD / 2)
        twin_time = nearest(twin_fall, refi_time, RING_PERIOD / 2)
        natural_time = nearest(natural_fall, refi_time, RING_PERIOD / 2)
        set_time = first_after(sn_fall, start, refs_rise[k + 1])
        reset_time = first_after(rn_fall, start, refs_rise[k + 1])
        if math.isnan(set_time) and math.isnan(reset_time):
            side, decision_at = math.nan, math.nan
        elif math.isnan(reset_time) or set_time < reset_time:
            side, decision_at = 1.0, set_time
        else:
            side, decision_at = 0.0, reset_time
        next_refc = nearest(refc_rise, refs_rise[k + 1], REFERENCE_PERIOD / 4)
        level = np.interp(next_refc, t, q)
        settled = (side == 1.0 and level > 0.9 * supply) or (side == 0.0 and level < 0.1 * supply)
        rows.append({
            "refs": start, "refi": refi_time, "next_refc": next_refc,
            "offset": fb_time - refi_time, "kick": fb_time - twin_time,
            "injected_delay": first_after(injected_rise, refi_time, refi_time + RING_PERIOD / 2) - refi_time,
            "natural_delay": first_after(natural_rise, natural_time, natural_time + RING_PERIOD / 2) - natural_time,
            "decision": side if settled else math.nan,
            "decision_time": decision_at - start,
            "q_time": first_after(q_times, start, refs_rise[k + 1]) - start,
        })
    return rows


# decks

def pwl(name, plus, points):
    pairs = [f"{time:.12e} {value:.6g}" for time, value in points]
    lines = [f"{name} {plus} 0 PWL("]
    lines += ["+ " + " ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)]
    lines.append("+ )")
    return "\n".join(lines)


def ring_drive(offsets, supply, pulses=6):
    """Drive two stages ahead of fb: a 4 GHz square wave that falls, as fb will, offsets[k] after reference edge k."""
    points = [(0.0, supply)]
    for k, offset in enumerate(offsets):
        edge = FIRST_EDGE + k * REFERENCE_PERIOD + offset
        for m in range(-pulses, pulses + 1):
            fall = edge + m * RING_PERIOD
            rise = fall + RING_PERIOD / 2
            points += [(fall - SOURCE_EDGE / 2, supply), (fall + SOURCE_EDGE / 2, 0.0),
                       (rise - SOURCE_EDGE / 2, 0.0), (rise + SOURCE_EDGE / 2, supply)]
    return points


def node_wire(text, stage):
    """A ring stage's node wire length (out_length, in um) from the line's netlist."""
    match = re.search(rf"(?im)^{stage}\s[^\n]*\bout_length\s*=\s*([0-9.]+)", text)
    if not match:
        raise ValueError(f"the line gives {stage} no out_length")
    return float(match.group(1))


def counter_tap(node):
    """The counter's tap on fb, with the gates behind it."""
    return f"""Xtap{node} {node} tap{node} vload 0 tap_inv
Ctap{node} tap{node} 0 {{0.27f*cspread}}
"""


def stand_in(node, load):
    """Two ring stages from the common drive, each into load, so that node's stage sees a ring edge."""
    return f"""Rdrive{node} drive {node}in {SOURCE_RESISTANCE}
Xahead{node} {node}in {node}ahead vring 0 ring_inv
Cahead{node} {node}ahead 0 {{{load:.4g}*cspread}}
Xstage{node} {node}ahead {node} vring 0 ring_inv
C{node} {node} 0 {{{load:.4g}*cspread}}
"""


def ring_node(node, load, mux="idle"):
    """A stand-in ring node with the counter's tap and one mux.

    The mux is the injecting one (sel high, refi from the buffer), the natural one
    (sel low, so its output follows the node), or an idle copy with sel and refi held high.
    """
    inputs = {"inject": "refi vload 0", "natural": "vload 0 vload", "idle": "vload vload 0"}[mux]
    return f"""{stand_in(node, load)}{counter_tap(node)}Xmux{node} {node} {inputs} mux{node} vload 0 inject_mux
Cmux{node} mux{node} 0 {{{load:.4g}*cspread}}
"""


def code_sources(band, fine=None):
    lines = [f"Vb{bit} b{bit} 0 {{vdd*{band >> bit & 1}}}" for bit in range(7)]
    if fine is not None:
        lines += [f"Vf{bit} f{bit} 0 {{vdd*{fine >> bit & 1}}}" for bit in range(6)]
    return "\n".join(lines)


def band_code():
    """The band whose mid-span period is 4 GHz by the line's guess at this corner."""
    return skew.band_for(RING_PERIOD, spice.corner_name())


def reference_branch():
    """Source, reference buffer and the loads the top puts on its three branches."""
    return f"""Vsrc src 0 PULSE(0 {{vdd}} {FIRST_EDGE - SOURCE_EDGE / 2:.6e} {SOURCE_EDGE:.3e} {SOURCE_EDGE:.3e} {REFERENCE_PERIOD / 2 - SOURCE_EDGE:.6e} {REFERENCE_PERIOD:.6e})
Rsrc src in {SOURCE_RESISTANCE}
Xref in refi refs refc b0 b1 b2 b3 b4 b5 b6 vddref 0 ref_buffer
Xcountrefi refi countrefi vload 0 counter_inv
Xcountrefi2 refi countrefi vload 0 counter_inv
Xcountrefs refs countrefs vload 0 counter_inv
Xbridgerefc refc bridgerefc vload 0 tap_inv
"""


def edge_deck(loads, supply, maxstep):
    """The ring's own p3 and fb at the 4 GHz band beside stand-in fb nodes with a range of loads.

    The ring's three stages run from the opposite of the stand-ins' drive, so that
    its fb falls with theirs. The reference branch gives refi's delay, which
    centres the sweeps.
    """
    drive = ring_drive([0.0], supply)
    opposite = [(time, supply - value) for time, value in drive]
    tstop = FIRST_EDGE + 300e-12
    line = (ROOT / "analog" / "line.sp").read_text()
    nodes = [f"fb{index}" for index in range(len(loads))]
    stages = "".join(ring_node(node, load) for node, load in zip(nodes, loads))
    banks = "\n".join(skew.banks(("p2", "p3", "p4", "p0"), "vload"))
    vectors = " ".join(["v(p3)", "v(p4)", "v(refi)"] + [f"v({node})" for node in nodes])
    deck = f"""* kolmad fb edge calibration
{spice.header()}
{spice.cells(EDGE_CELLS)}
Vring vring 0 {{vdd}}
Vload vload 0 {{vdd}}
Vref vddref 0 {{vdd}}
{code_sources(band_code(), FINE_CODE)}

* ring stages 2, 3 and 4 with the mux and stage 1, their banks and the top's taps
{pwl("Vchain", "chain", opposite)}
Rchain chain p1 {SOURCE_RESISTANCE}
Xs2 p1 p2 vring 0 ring_inv out_length={node_wire(line, "Xs2")}
Xs3 p2 p3 vring 0 ring_inv out_length={node_wire(line, "Xs3")}
Xs4 p3 p4 vring 0 ring_inv out_length={node_wire(line, "Xs4")}
Xmux p4 refi 0 vload p0 vload 0 inject_mux out_length={node_wire(line, "Xmux")}
Xs1 p0 p1load vring 0 ring_inv out_length={node_wire(line, "Xs1")}
Cp1load p1load 0 {{20f*cspread}}
{banks}
Xtapclk p3 clkb vload 0 tap_inv
Cclkb clkb 0 {{0.675f*cspread}}
Xout p3 clk_out vload 0 out_buffer
Cout clk_out 0 {{20f*cspread}}
{counter_tap("p4")}Xtap0 p0 tap0 vload 0 tap_inv
Ctap0 tap0 0 {{0.675f*cspread}}
Xtap2 p2 tap2 vload 0 tap_inv
Ctap2 tap2 0 {{0.675f*cspread}}
Xvth vth vload 0 vth_replica
Xdet refs p4 vth q qb vload 0 saff

* reference branch
{reference_branch()}
* fb stages
{pwl("Vdrive", "drive", drive)}
{stages}
.options method=trap rshunt=1e9
.control
tran 0.5p {tstop:.6e} 0 {maxstep:.3e}
wrdata edges.txt {vectors}
wrdata end.txt v(p4)
rusage everything
.endc
.end
"""
    return deck, tstop


def detector_deck(offsets, supply, load, maxstep):
    cycles = len(offsets)
    tstop = FIRST_EDGE + cycles * REFERENCE_PERIOD + 200e-12
    drive = ring_drive(list(offsets) + [offsets[-1]], supply)
    vectors = " ".join(DETECTOR_VECTORS)
    deck = f"""* kolmad detector bench
{spice.header()}
{spice.cells(DETECTOR_CELLS)}
* supplies, one for each block measured
Vref vddref 0 {{vdd}}
Vdet vdddet 0 {{vdd}}
Vring vring 0 {{vdd}}
Vload vload 0 {{vdd}}

* reference behind its 500 ohm, with the band replica at the 4 GHz band
{code_sources(band_code())}
{reference_branch()}
* ring node fb with the injecting mux, a twin without the detector for the kickback,
* and a third node whose mux passes the natural edge
{pwl("Vdrive", "drive", drive)}
{ring_node("fb", load, "inject")}
{ring_node("fbt", load)}
{ring_node("fbn", load, "natural")}
* detector
Xvth vth vdddet 0 vth_replica
Xdet refs fb vth q qb vdddet 0 saff
Xbridgeq q bridgeq vload 0 tap_inv

.options method=trap rshunt=1e9
.control
tran 0.5p {tstop:.6e} 0 {maxstep:.3e}
wrdata detector.txt {vectors}
wrdata end.txt v(q)
rusage everything
.endc
.end
"""
    return deck, tstop


def output_deck(supply, load, maxstep, periods=14):
    tstop = 200e-12 + periods * RING_PERIOD
    high = RING_PERIOD / 2 - SOURCE_EDGE
    vectors = " ".join(OUTPUT_VECTORS)
    deck = f"""* kolmad output buffer bench
{spice.header()}
{spice.cells(OUTPUT_CELLS)}
Vout vddout 0 {{vdd}}
Vring vring 0 {{vdd}}

* ring node p3 at 4 GHz
Vdrive drive 0 PULSE(0 {{vdd}} 200p {SOURCE_EDGE:.3e} {SOURCE_EDGE:.3e} {high:.6e} {RING_PERIOD:.6e})
{stand_in("p3", load)}
Xout p3 clk_out vddout 0 out_buffer
Cload clk_out 0 {{20f*cspread}}

.options method=trap rshunt=1e9
.control
tran 0.5p {tstop:.6e} 0 {maxstep:.3e}
wrdata output.txt {vectors}
wrdata end.txt v(clk_out)
rusage everything
.endc
.end
"""
    return deck, tstop


# runs

def caps(points):
    """Time-step caps for a run at points a ring cycle, then finer ones for a run that ngspice stops."""
    return tuple(RING_PERIOD / (points * factor) for factor in (1, 2, 4))


def run(make_deck, folder):
    """Run make_deck(cap) at the first of the caps that ngspice gets through; returns the log."""
    steps = caps(POINTS)
    tstop = make_deck(steps[0])[1]
    log, _ = spice.run_with_retries(lambda step: make_deck(step)[0], folder, tstop, steps)
    return log


def matching_load(loads, falls, target):
    """Node load whose fall time is target, interpolated between calibration loads."""
    loads, falls = _checked(loads, falls, ordered=False)
    if np.any(np.diff(loads) <= 0) or np.any(np.diff(falls) <= 0):
        raise ValueError("the calibration's fall times do not grow with the load")
    if not falls[0] < target < falls[-1]:
        raise ValueError(f"no calibration load gives a {target * 1e12:.1f} ps fall")
    return float(np.interp(target, falls, loads))


def calibration(supply):
    """Loads that give fb and p3 the ring's own fall times at this corner, and the drive's centre.

    The ring's nodes are heavy and their edges slow (about 39 ps from 90 to 10% on fb
    at tt), and the sampling instant moves with the edge, so the stand-in stages must
    match them rather than a fixed fraction of the period. The centre is the drive
    offset at which a matched fb falls with refi.
    """
    loads = np.array([10, 20, 35, 55, 80, 110, 150, 200, 260]) * 1e-15
    folder = spice.work_folder("detector/edge")
    log = run(lambda step: edge_deck(loads, supply, step), folder)
    t, p3, p4, refi, *nodes = spice.read_vectors(folder / "edges.txt")
    if len(nodes) != len(loads):
        raise spice.SimulationError(f"{folder / 'edges.txt'} lacks vectors")
    # Edges are taken once the banks have settled and before the reference edge,
    # whose kickback the detector deck carries itself.
    start, stop = FIRST_EDGE - 2 * RING_PERIOD - 10e-12, FIRST_EDGE - 20e-12

    def fall(node):
        return transition_times(t, node, 0.1 * supply, 0.9 * supply, start, stop, ("fall",))[0]

    # the heaviest stand-ins do not swing in half a period at ss
    falls = []
    for node in nodes:
        try:
            falls.append(fall(node))
        except ValueError:
            falls.append(math.nan)
    falls = np.array(falls)
    swinging = np.isfinite(falls)
    loads, falls, nodes = loads[swinging], falls[swinging], [node for node, keep in zip(nodes, swinging) if keep]
    fb_fall = fall(p4)
    load = matching_load(loads, falls, fb_fall)

    half = supply / 2
    delays = np.array([first_after(crossings(t, node, half, "fall"), FIRST_EDGE, FIRST_EDGE + RING_PERIOD / 2)
                       for node in nodes]) - FIRST_EDGE
    refi_delay = first_after(crossings(t, refi, half, "fall"), FIRST_EDGE, FIRST_EDGE + REFERENCE_PERIOD / 4)
    if not (np.all(np.isfinite(delays)) and math.isfinite(refi_delay)):
        raise ValueError("the calibration run lacks the fb or refi fall after the reference edge")
    centre = refi_delay - FIRST_EDGE - float(np.interp(load, loads, delays))
    return {"load": load, "out_load": matching_load(loads, falls, fall(p3)), "fb_fall": fb_fall,
            "centre": centre, "cpu": spice.cpu_seconds(log)[0]}


def run_sweep(name, offsets, supply, load):
    """Rows of one sweep, after its warm-up cycles, with the vectors and the CPU."""
    offsets = [offsets[0]] * WARMUP + list(offsets)
    folder = spice.work_folder(f"detector/{name}")
    log = run(lambda step: detector_deck(offsets, supply, load, step), folder)
    vectors = spice.read_vectors(folder / "detector.txt")
    if len(vectors) != len(DETECTOR_VECTORS) + 1:
        raise spice.SimulationError(f"{folder / 'detector.txt'} lacks vectors")
    return vectors, cycle_table(vectors, supply, len(offsets))[WARMUP:], spice.cpu_seconds(log)[0]


def sweep_offset(rows, drive_offsets):
    """How far the fb timing seen at the detector sits from the drive's own offset."""
    shifts = [row["offset"] - offset for row, offset in zip(rows, drive_offsets)]
    shifts = np.array([shift for shift in shifts if math.isfinite(shift)])
    if shifts.size < 2 or np.ptp(shifts) > 2e-12:
        raise ValueError("the fb timing does not follow the drive")
    return float(np.median(shifts))


def coarse_search(supply, load, centre):
    """Coarse sweep that brackets the flip, with its rows, drive shift and CPU.

    A sweep that reads one side throughout is moved past that side by what fb really did.
    """
    cpu = 0.0
    for attempt in range(TRIES):
        offsets = centre + COARSE
        _, rows, seconds = run_sweep(f"coarse{attempt}", offsets, supply, load)
        cpu += seconds
        shift = sweep_offset(rows, offsets)
        seen, decisions = decided(rows)
        if decisions.size >= 2 and 0 < decisions.sum() < decisions.size:
            return rows, shift, cpu
        centre = skew.next_centre(list(seen), list(decisions), COARSE) - shift
    raise ValueError(f"the detector's flip lies outside {TRIES} coarse sweeps")


def detector_figures(supply):
    figures, cpu = {}, []
    ring = calibration(supply)
    load = ring["load"]
    cpu.append(ring["cpu"])

    rows, shift, seconds = coarse_search(supply, load, ring["centre"])
    cpu.append(seconds)
    flip = flip_point(*decided(rows))

    # Each finer sweep opens with two far-late and two far-early cycles, so q switches
    # on each of them: clk-to-q is seen both ways at full overdrive, and the power is
    # taken over a dithering decision as in lock.
    centre = flip - shift
    lead = [centre + OVERDRIVE, centre - OVERDRIVE] * 2
    steps = centre + np.arange(-16, 17) * 0.2e-12
    vectors, rows, seconds = run_sweep("fine", np.concatenate([lead, steps]), supply, load)
    cpu.append(seconds)
    lead, near = rows[1:4], rows[4:]
    shift = sweep_offset(near, steps)
    flip = flip_point(*decided(near))

    # The finest steps are swept up and then down, so each side of the flip is reached
    # from the other decision. A latch that leans to its last decision shows positive
    # hysteresis.
    steps = flip - shift + np.arange(-12, 13) * 0.02e-12
    flips = []
    for name, order in (("rising", steps), ("falling", steps[::-1])):
        _, rows, seconds = run_sweep(name, order, supply, load)
        cpu.append(seconds)
        near += rows
        flips.append(flip_point(*decided(rows)))
    flip = float(np.mean(flips))
    figures["hysteresis_ps"] = (flips[0] - flips[1]) * 1e12

    t, reference_current, detector_current = vectors[0], vectors[-2], vectors[-1]
    start = FIRST_EDGE + (WARMUP + 0.5) * REFERENCE_PERIOD
    stop = start + 3 * REFERENCE_PERIOD
    figures["ref_power_mw"] = mean_power(t, reference_current, supply, start, stop) * 1e3
    figures["det_power_mw"] = mean_power(t, detector_current, supply, start, stop) * 1e3

    valid = [row for row in near if math.isfinite(row["decision"])]
    offsets, decisions = decided(valid)
    decision_time = np.array([row["decision_time"] for row in valid])
    latch_delay = float(np.median([row["q_time"] - row["decision_time"] for row in lead]))
    available = float(np.median([row["next_refc"] - row["refs"] for row in near]))
    refi_after_refs = float(np.median([row["refi"] - row["refs"] for row in near]))
    path_difference = float(np.median([row["injected_delay"] - row["natural_delay"] for row in near]))

    figures["skew_ps"] = -flip * 1e12
    figures["inject_error_ps"] = (path_difference - flip) * 1e12
    figures["sample_delay_ps"] = (refi_after_refs + flip) * 1e12
    window, tau = metastable_window(offsets - flip, decisions, decision_time + latch_delay, available)
    figures["window_ps"] = window * 1e12
    figures["tau_ps"] = tau * 1e12
    figures["unsettled_cycles"] = len(near) - len(valid)
    figures["clk_to_q_ps"] = max(row["q_time"] for row in lead) * 1e12
    figures["kick_ps"] = max(abs(row["kick"]) for row in near) * 1e12
    figures["fb_load_ff"] = load * 1e15
    figures["fb_fall_ps"] = ring["fb_fall"] * 1e12
    figures["out_load_ff"] = ring["out_load"] * 1e15
    return figures, cpu


def output_figures(supply, load):
    folder = spice.work_folder("detector/output")
    log = run(lambda step: output_deck(supply, load, step), folder)
    tstop = output_deck(supply, load, caps(POINTS)[0])[1]
    t, ring, out, current = spice.read_vectors(folder / "output.txt")
    start, stop = tstop - 9 * RING_PERIOD, tstop - RING_PERIOD / 2
    rise_delays, fall_delays = edge_delays(t, ring, out, supply / 2, start, stop - RING_PERIOD / 2,
                                           RING_PERIOD / 2)
    rise_time, fall_time = transition_times(t, out, 0.1 * supply, 0.9 * supply, start, stop)
    rises = crossings(t, out, supply / 2, "rise")
    rises = rises[rises >= start]
    if rises.size < 2:
        raise ValueError("clk_out has fewer than two rising edges in the window")
    duty = duty_cycle(t, out, supply / 2, start, stop)
    in_duty = duty_cycle(t, ring, supply / 2, start, stop)
    inverting = np.corrcoef(ring[t >= start], out[t >= start])[0, 1] < 0
    return {"duty_pct": duty,
            "in_duty_pct": in_duty,
            "duty_shift_pct": duty - (100 - in_duty if inverting else in_duty),
            "out_delay_ps": 0.5 * (rise_delays.mean() + fall_delays.mean()) * 1e12,
            "out_edge_ps": max(rise_time, fall_time) * 1e12,
            "out_power_mw": mean_power(t, current, supply, rises[0], rises[-1]) * 1e3}, spice.cpu_seconds(log)[0]


def transistor_count(text, names):
    """Devices inside the named subcircuits of a netlist."""
    count = 0
    for name in names:
        match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends", text)
        if not match:
            raise ValueError(f"the netlist has no subcircuit {name}")
        count += len(re.findall(r"(?im)^n\S*\s", match.group(0)))
    return count


FIGURES = ["skew_ps", "inject_error_ps", "sample_delay_ps", "hysteresis_ps", "window_ps", "tau_ps",
           "unsettled_cycles", "clk_to_q_ps", "kick_ps", "duty_pct", "in_duty_pct", "duty_shift_pct",
           "out_delay_ps", "out_edge_ps", "ref_power_mw", "det_power_mw", "out_power_mw", "power_mw",
           "fb_fall_ps", "fb_load_ff", "out_load_ff", "transistors", "cpu_s", "vdd", "temp_c"]


def main():
    supply = spice.vdd()
    figures = {"vdd": supply, "temp_c": spice.temperature()}
    failure = None
    try:
        detector, cpu = detector_figures(supply)
        figures.update(detector)
        output, seconds = output_figures(supply, detector["out_load_ff"] * 1e-15)
        figures.update(output)
        figures["power_mw"] = figures["ref_power_mw"] + figures["out_power_mw"]
        figures["cpu_s"] = sum(cpu) + seconds
        blocks = ["saff", "vth_replica", "ref_buffer", "out_buffer", "tap_inv"]
        figures["transistors"] = transistor_count(spice.cells(blocks), blocks)
    except (ValueError, spice.SimulationError) as error:
        failure = error
    for name in FIGURES:
        value = figures.get(name, math.nan)
        print(f"{name} = {value:.6g}" if math.isfinite(value) else f"{name} = nan")
    if failure is not None:
        print(f"detector: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
