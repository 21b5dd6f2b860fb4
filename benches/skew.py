#!/usr/bin/env python3
"""Skew bench: where the injected edge sits against the natural one when the detector balances.

The deck (benches/skew.sp) drives ring stages 3 and 4 with the ring's timing at a
band, so fb falls at a chosen offset after each reference edge, and the counter,
clocked by p3 as in the top, switches the mux's select, so that it injects refi
as in the loop. In lock the loop holds fb where the detector flips, so the
static skew of the injected edge is

    skew = (p0 injected - refs) - (flip + natural delay fb to p0)

positive when the injected edge comes late, which makes the injected cycle long.

Bands 63 and 64, either side of the band code's largest carry, run too, each at
its own ring period from the line deck, because the band replica on refi switches
that carry together with the ring's banks.
"""
import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import line  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

DECK = Path(__file__).resolve().parent / "skew.sp"
CELLS = ["ring_inv", "inject_mux", "nor2_varactor", "band_driver", "band_bank", "fine_driver", "fine_bank",
         "tap_inv", "tspc_dff", "counter", "saff", "vth_replica", "ref_buffer", "out_buffer"]
# The counter divides by 8 to 16, and 8 ring cycles a reference period is the
# shortest run that keeps the select's timing as in the loop.
RATIO = 8
RATIOS = range(8, 17)
FIRST_EDGE = 1e-9
# inj_en rises ahead of the warm-up edge, so that the counter restarts from that
# edge and arms itself before the first edge that is read
INJ_EN_RISE = FIRST_EDGE - 0.25e-9
# The warm-up edge comes a quarter ring period late of the drive. At its own place
# inj_en would reach the counter's synchroniser close to a clock edge, and the
# counter could then arm a cycle apart from one corner or offset to the next.
WARMUP_LATE = 0.25
# After a restart the counter arms a cycle early, and in the loop the ring waits
# at the first injection for that cycle. The drive stops for one ring period after
# the warm-up edge in its place (p2 low, as in the held ring); without it every
# arming came a cycle early and sel fell again before refi.
STALL_CYCLES = 1
SOURCE_EDGE = 20e-12
MAXSTEP = 2.5e-12
STEPS = (MAXSTEP, 1.6e-12)
TARGETS_GHZ = (4.0, 2.0)
# offsets of fb's fall after refs, coarse then fine around the coarse flip; the
# fine sweep spans the coarse bracket (3 ps) with a fine step to spare each side.
# The coarse sweep spans 24 ps around CENTRE, and a miss moves the next sweep by
# what fb really did.
COARSE = np.arange(-4, 5) * 3e-12
FINE = np.arange(-6, 7) * 0.3e-12
WARMUP = 1
# The drive leads fb by two stage delays less the reference's delay to refs, in ring
# periods. With the parasitics and the two added stages on refs, 0.08 put fb 39 ps
# early at tt and 84 ps early at ss, and the offset bench's natural-delay run, which
# has no coarse sweep to correct it, then lost its injected edge.
DRIVE_LEAD = -0.10
# With the device parasitics the drive reached fb 84 ps ahead of the first sweep's
# centre at ss, which took four sweeps of 36 ps to cross.
TRIES = 5
# bands either side of the largest carry of the band code, near 2 GHz
CARRY_BANDS = (63, 64)
CARRY_FINE = 32


COUNTER_SELECT = """* counter clocked by p3 as in the top, with its select wired to the mux,
* inj_en behind 500 ohm and a logic input on div and on capt
Rinj injsrc inj_en 500
Xcount p3 p4 p0 refi refs n0 n1 n2 n3 n4 inj_en sel selb div capt vdd 0 counter
Xdivload div vdd 0 logic_input
Xcaptload capt vdd 0 logic_input
"""

# The offset bench's twenty seeds, run again by two planted faults, cannot afford
# the counter within the CI budget (about 75 s of CPU a seed against 22 s). They
# take the counter's loads and its select drivers, with sel raised a quarter ring
# period before ref_in, in a reference of three ring cycles.
STAND_IN_SELECT = """* the counter's loads on refi, refs, p3, fb and p0, and its select drivers behind a source
Xcrefi refi crefi vdd 0 counter_inv
Xcrefi2 refi crefi vdd 0 counter_inv
Xcrefs refs crefs vdd 0 counter_inv
Xtapclk p3 clkb vdd 0 tap_inv
Cclkb clkb 0 {0.675f*cspread}
Xtapfb p4 fbb vdd 0 tap_inv
Cfbb fbb 0 {0.27f*cspread}
Xtap0 p0 tap0 vdd 0 tap_inv
Ctap0 tap0 0 {0.675f*cspread}
Rsel selsrc selx 500
Nsel1 sel selx 0 0 nmos_lvt l=20n nfin=36
Nsel2 sel selx vdd vdd pmos_lvt l=20n nfin=36
Cwsel sel 0 {0.15f*wirescale*cspread}
Cwiresel sel 0 {6.1*0.176f*wirescale*cspread}
Nselb1 selb sel 0 0 nmos_lvt l=20n nfin=44
Nselb2 selb sel vdd vdd pmos_lvt l=20n nfin=44
Cwselb selb 0 {0.15f*wirescale*cspread}
Cwireselb selb 0 {6.1*0.176f*wirescale*cspread}
"""
STAND_IN_REFERENCE = 0.75e-9
# the stand-in's release, after the injected edge as the counter's release stack does
RELEASE_AFTER = 50e-12
SELECTS = ("counter", "stand-in")


def band_for(period, corner):
    """Band whose mid-span period, by the line's period guess, is nearest the target."""
    return min(range(128), key=lambda band: abs(line.guess_ps(corner, band, 32) * 1e-12 - period))


def reference_for(period, select="counter"):
    """Reference period of RATIO whole ring cycles, which the counter divides by, or
    for the stand-in the whole ring cycles nearest STAND_IN_REFERENCE, two at least."""
    if not (math.isfinite(period) and period > 0):
        raise ValueError(f"no ring period to set the reference from ({period})")
    if select not in SELECTS:
        raise ValueError(f"no select called {select}")
    if select == "stand-in":
        return max(2, round(STAND_IN_REFERENCE / period)) * period
    return RATIO * period


def carry_runs(table):
    """(band, ring period, reference period) for each carry band, from the ring's own periods."""
    runs = []
    for band in CARRY_BANDS:
        period = table.get((band, CARRY_FINE), math.nan)
        if not (math.isfinite(period) and period > 0):
            raise ValueError(f"no ring period at band {band}, fine {CARRY_FINE}")
        runs.append((band, period, reference_for(period)))
    return runs


def carry_figures(results):
    """Skew either side of the carry and its step (upper band less lower band), in ps."""
    skews = {}
    for band in CARRY_BANDS:
        value = results.get(band, {}).get("skew", math.nan)
        if not math.isfinite(value):
            raise ValueError(f"no skew at band {band}")
        skews[band] = value * 1e12
    lower, upper = CARRY_BANDS
    return {f"skew_band{lower}_ps": skews[lower], f"skew_band{upper}_ps": skews[upper],
            "skew_band_carry_ps": skews[upper] - skews[lower]}


def banks(nodes, supply):
    """The line's code drivers and a band and a fine bank on each node, as netlist lines."""
    lines = [f"Xbdrv b0 b1 b2 b3 b4 b5 b6 g0 g1 g2 g3 g4 g5 g6 h0 h1 h2 h3 h4 h5 h6 {supply} 0 band_driver",
             f"Xfdrv f0 f1 f2 f3 f4 f5 c0 c1 c2 c3 c4 c5 {supply} 0 fine_driver"]
    for node in nodes:
        lines += [f"Xband{node} {node} g0 g1 g2 g3 g4 g5 g6 h0 h1 h2 h3 h4 h5 h6 {supply} 0 band_bank",
                  f"Xfine{node} {node} c0 c1 c2 c3 c4 c5 {supply} 0 fine_bank"]
    return lines


def bank_loads():
    """loads.inc with the banks on p3, fb, p0 and p1."""
    return "\n".join(banks(("p3", "p4", "p0", "p1"), "vdd")) + "\n"


def write_inputs(folder, band, fine, period, offsets, centre, vdd, maxstep, reference, loads=None,
                 select="counter"):
    """corner.inc, cells.inc, loads.inc, select.inc and stimulus.inc for one run; returns the stop time.

    The first offset is the warm-up edge's, where the counter restarts. loads
    replaces the banks with other loads.
    """
    if select not in SELECTS:
        raise ValueError(f"no select called {select}")
    counter = select == "counter"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.inc").write_text(spice.header())
    (folder / "cells.inc").write_text(spice.cells(CELLS))
    (folder / "loads.inc").write_text(loads if loads is not None else bank_loads())
    (folder / "select.inc").write_text(COUNTER_SELECT if counter else STAND_IN_SELECT)
    stop = FIRST_EDGE + len(offsets) * reference + 0.3e-9
    per_reference = int(round(reference / period))
    if abs(reference - per_reference * period) > 1e-3 * period or (counter and per_reference not in RATIOS):
        raise ValueError(f"a reference of {reference * 1e12:.1f} ps is not {'8 to 16 ' if counter else ''}whole "
                         f"ring periods of {period * 1e12:.1f} ps")

    reference_edges = [FIRST_EDGE + k * reference for k in range(len(offsets))]
    if counter:
        reference_edges[0] += WARMUP_LATE * period
    source = [(0.0, 0.0)]
    for edge in reference_edges:
        source += [(edge - SOURCE_EDGE / 2, 0.0), (edge + SOURCE_EDGE / 2, vdd),
                   (edge + reference / 2 - SOURCE_EDGE / 2, vdd), (edge + reference / 2 + SOURCE_EDGE / 2, 0.0)]
    lines = ["Vref refsrc 0 pwl(" + " ".join(f"{t:.7e} {v:.4g}" for t, v in source) + ")"]
    lines += [f"Vb{bit} b{bit} 0 {vdd if band >> bit & 1 else 0}" for bit in range(7)]
    lines += [f"Vf{bit} f{bit} 0 {vdd if fine >> bit & 1 else 0}" for bit in range(6)]
    if counter:
        lines += [f"Vn{bit} n{bit} 0 {vdd if per_reference >> bit & 1 else 0}" for bit in range(5)]
        lines.append(f"Vinj injsrc 0 pwl(0 0 {INJ_EN_RISE:.6e} 0 {INJ_EN_RISE + 10e-12:.6e} {vdd})")
        # The enable flop's static slave holds either state at the operating point.
        # Started disabled, the counter restarts from the first reference edge.
        lines.append(f".ic v(xcount.enb)={vdd}")
    else:
        # sel rises a quarter period before each reference edge and is released after the injected edge
        sel = [(0.0, vdd)]
        for edge in reference_edges:
            rise, fall = edge - period / 4, edge + 0.35 * period + max(centre, 0.0) + RELEASE_AFTER
            sel += [(rise - 5e-12, vdd), (rise + 5e-12, 0.0), (fall - 5e-12, 0.0), (fall + 5e-12, vdd)]
        lines.append("Vsel selsrc 0 pwl(" + " ".join(f"{t:.7e} {v:.4g}" for t, v in sel) + ")")

    # drive p2: fb falls two stage delays after it, less the reference's own delay
    # to refs; the coarse sweep moves by what fb really did where this misses
    edges = []
    for k, offset in enumerate(offsets):
        fall = FIRST_EDGE + k * reference + centre + offset - DRIVE_LEAD * period
        first = -per_reference + 1 + (STALL_CYCLES if counter and k == 1 else 0)
        for m in range(first, 1):
            edges.append((fall + m * period - period / 2, 1))
            edges.append((fall + m * period, 0))
    points = [(0.0, vdd)]
    level = 1
    for when, new in sorted(edges):
        if new == level or when - SOURCE_EDGE / 2 <= points[-1][0]:
            continue
        points += [(when - SOURCE_EDGE / 2, vdd * level), (when + SOURCE_EDGE / 2, vdd * new)]
        level = new
    lines.append("Vdrive drivesrc 0 pwl(" + " ".join(f"{t:.7e} {v:.4g}" for t, v in points) + ")")

    lines.append(f".tran 1p {stop:.7e} 0 {maxstep:.4g}")
    (folder / "stimulus.inc").write_text("\n".join(lines) + "\n")
    return stop


def cycles_of(t, refs, refi, fb, p0, bb, vdd, period, count, warmup=0):
    """Per driven reference edge: refs rise, refi fall, fb fall, injected p0 rise and decision.

    The first warmup edges come before the counter has armed itself and may sit
    apart from the drive, so what is missing there is nan.
    """
    half = vdd / 2
    refs_rise = measure.crossings(t, refs, half, "rise")
    if refs_rise.size < count:
        raise ValueError(f"{refs_rise.size} reference edges in the run, {count} expected")
    refi_fall = measure.crossings(t, refi, half, "fall")
    fb_fall = measure.crossings(t, fb, half, "fall")
    p0_rise = measure.crossings(t, p0, half, "rise")
    rows = []
    for number, edge in enumerate(refs_rise[:count]):
        following = refs_rise[number + 1] if number + 1 < refs_rise.size else t[-1]
        refi_edge = refi_fall[(refi_fall > edge - period / 2) & (refi_fall < edge + period / 2)]
        fb_edge = fb_fall[(fb_fall > edge - period / 2) & (fb_fall < edge + period / 2)]
        if (refi_edge.size != 1 or fb_edge.size != 1) and number >= warmup:
            raise ValueError(f"reference edge {number + 1} has no single refi and fb fall near it")
        injected = p0_rise[:0]
        if refi_edge.size == 1:
            # with sel high the mux holds p0 low until refi falls, so the first p0 rise after it is injected
            injected = p0_rise[(p0_rise > refi_edge[0]) & (p0_rise < refi_edge[0] + period / 2)]
        if injected.size == 0 and number >= warmup:
            raise ValueError(f"reference edge {number + 1} has no injected p0 edge")
        # the decision is read just before the next reference edge
        decision = float(np.interp(following - 0.1e-9, t, bb)) > half
        rows.append({"refs": edge, "refi": refi_edge[0] if refi_edge.size == 1 else math.nan,
                     "fb": fb_edge[0] if fb_edge.size == 1 else math.nan,
                     "injected": injected[0] if injected.size else math.nan, "decision": int(decision)})
    return rows, fb_fall, p0_rise


def natural_delay(fb_fall, p0_rise, references, period):
    """Median delay from fb falling to p0 rising, outside sel's window at each reference edge."""
    delays = []
    for fall in fb_fall:
        if np.min(np.abs(references - fall)) < 0.4 * period:
            continue
        after = p0_rise[(p0_rise > fall) & (p0_rise < fall + period / 2)]
        if after.size == 1:
            delays.append(after[0] - fall)
    if len(delays) < 3:
        raise ValueError("too few natural p0 edges away from the injections")
    return float(np.median(delays))


# p0 counts as settled low below this share of vdd, and as steady high above its complement
SETTLED = 0.1


def select_timing(t, p0, sel, selb, vdd, refi, injected, period, reference):
    """The select's edges (mid-rail) around one injection, with p0 at each of them.

    Each of sel's rise and fall and selb's fall and rise must come once within
    half a reference period of refi's fall, the arming less than a ring period
    ahead of it (a cycle earlier the ring would wait a cycle for refi) and the
    release after the arming. settled is p0's last fall through SETTLED of vdd
    before the injected edge.
    """
    half = vdd / 2
    edges = {}
    for name, signal, kind in (("sel_rise", sel, "rise"), ("sel_fall", sel, "fall"),
                               ("selb_fall", selb, "fall"), ("selb_rise", selb, "rise")):
        found = measure.crossings(t, signal, half, kind)
        found = found[(found > refi - reference / 2) & (found < refi + reference / 2)]
        if found.size != 1:
            raise ValueError(f"{found.size} {name.replace('_', ' ')}s near the refi fall at {refi * 1e9:.4f} ns, "
                             "one expected")
        edges[name] = float(found[0])
    if not (edges["sel_rise"] < edges["sel_fall"] and edges["selb_fall"] < edges["selb_rise"]):
        raise ValueError(f"the select is released before it is armed near the refi fall at {refi * 1e9:.4f} ns")
    if min(edges["sel_rise"], edges["selb_fall"]) < refi - period:
        raise ValueError(f"the select is armed more than a ring period ahead of the refi fall at "
                         f"{refi * 1e9:.4f} ns")
    if not math.isfinite(injected):
        raise ValueError(f"no injected edge after the refi fall at {refi * 1e9:.4f} ns")
    falls = measure.crossings(t, p0, SETTLED * vdd, "fall")
    falls = falls[(falls < injected) & (falls > refi - reference / 2)]
    if falls.size == 0:
        raise ValueError(f"p0 does not settle low ahead of the injected edge at {injected * 1e9:.4f} ns")
    timing = dict(edges, refi=refi, settled=float(falls[-1]))
    for name in edges:
        timing["p0_at_" + name] = float(np.interp(edges[name], t, p0))
    return timing


def select_figures(timings, vdd):
    """The select against refi and p0 over a run, in seconds and volts.

    Leads before refi's fall are medians. The hold is the least time from p0
    settling low to sel's rise or selb's fall, and each make-before-break gap the
    least over the run: selb's fall less sel's rise on arming, selb's rise less
    sel's fall on release. p0 must sit below SETTLED of vdd at both arming edges
    and above 1 - SETTLED at both release edges; each edge where it does not is
    a fault.
    """
    if not timings:
        raise ValueError("no select edges to measure")
    keys = ("refi", "settled", "sel_rise", "selb_fall", "sel_fall", "selb_rise",
            "p0_at_sel_rise", "p0_at_selb_fall", "p0_at_sel_fall", "p0_at_selb_rise")
    values = {}
    for key in keys:
        column = np.array([timing.get(key, math.nan) for timing in timings], dtype=float)
        if not np.all(np.isfinite(column)):
            raise ValueError(f"a select timing lacks {key}")
        values[key] = column
    arming = np.concatenate([values["p0_at_sel_rise"], values["p0_at_selb_fall"]])
    release = np.concatenate([values["p0_at_sel_fall"], values["p0_at_selb_rise"]])
    return {"sel_lead": float(np.median(values["refi"] - values["sel_rise"])),
            "selb_lead": float(np.median(values["refi"] - values["selb_fall"])),
            "hold": float(np.min(np.minimum(values["sel_rise"], values["selb_fall"]) - values["settled"])),
            "arm_gap": float(np.min(values["selb_fall"] - values["sel_rise"])),
            "release_gap": float(np.min(values["selb_rise"] - values["sel_fall"])),
            "arm_p0": float(np.max(arming)),
            "release_p0": float(np.min(release)),
            "p0_faults": int(np.count_nonzero(arming >= SETTLED * vdd)
                             + np.count_nonzero(release <= (1 - SETTLED) * vdd))}


def flip_offset(offsets, decisions):
    """Offset at which the decision turns from early (0) to late (1).

    A ring whose fb falls late reads slow (1). Where the decisions change more
    than once near the flip (the latch's own noise and hysteresis), the flip is
    the middle of the span from the earliest 1 to the latest 0. The sweep must
    start early and end late.
    """
    offsets = np.asarray(offsets, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    if offsets.size != decisions.size or offsets.size < 2:
        raise ValueError("one decision is needed for each of two offsets or more")
    if not set(np.unique(decisions)) <= {0, 1}:
        raise ValueError("decisions must be 0 or 1")
    order = np.argsort(offsets)
    offsets, decisions = offsets[order], decisions[order]
    if decisions[0] != 0 or decisions[-1] != 1:
        raise ValueError("the sweep does not run from an early decision to a late one")
    changes = np.flatnonzero(np.diff(decisions) != 0)
    if changes.size == 1:
        return 0.5 * (offsets[changes[0]] + offsets[changes[0] + 1])
    earliest_late = offsets[np.flatnonzero(decisions == 1)[0]]
    latest_early = offsets[np.flatnonzero(decisions == 0)[-1]]
    return 0.5 * (earliest_late + latest_early)


def sweep(folder, band, fine, period, offsets, centre, vdd, loads=None, extra="", reference=None,
          select="counter"):
    reference = reference or reference_for(period, select)
    offsets = [offsets[0]] * WARMUP + list(offsets)
    stop = None

    def make(step):
        nonlocal stop
        stop = write_inputs(folder, band, fine, period, offsets, centre, vdd, step, reference, loads, select)
        # extra control lines (alter, for instance) go ahead of the analysis
        return DECK.read_text().replace("\nrun\n", "\n" + extra + "run\n")

    # the deck is the same for every run; stimulus.inc carries the cap
    log, _ = spice.run_with_solvers(make, folder, stop_time(offsets, reference), STEPS)
    t, refs, refi, fb, p0, bb, sel, selb = spice.read_vectors(folder / "skew.txt")
    rows, fb_fall, p0_rise = cycles_of(t, refs, refi, fb, p0, bb, vdd, period, len(offsets), WARMUP)
    references = np.array([row["refs"] for row in rows])
    delay = natural_delay(fb_fall, p0_rise, references, period)
    for row in rows[WARMUP:] if select == "counter" else ():
        row["select"] = select_timing(t, p0, sel, selb, vdd, row["refi"], row["injected"], period, reference)
    return rows[WARMUP:], delay, spice.cpu_seconds(log)[0]


def stop_time(offsets, reference):
    return FIRST_EDGE + len(offsets) * reference + 0.3e-9


def fine_flip(coarse, fine):
    """The flip from the fine sweep, or from both sweeps where the fine one does
    not run from early to late.

    Within a few tenths of a ps of the flip the decision is not the same each
    time (at ss the loop's band read early at 14.8, late at 15.2 and early again
    at 15.4 ps), so the fine sweep can end early. Its bracketing coarse decisions
    still hold the flip, and the middle of the span from the earliest late to the
    latest early decision of the two sweeps together is the flip.
    """
    seen = [row["fb"] - row["refs"] for row in fine]
    decisions = [row["decision"] for row in fine]
    try:
        return flip_offset(seen, decisions)
    except ValueError:
        seen += [row["fb"] - row["refs"] for row in coarse]
        decisions += [row["decision"] for row in coarse]
        return flip_offset(seen, decisions)


def next_centre(seen, decisions, offsets):
    """Centre, in fb's offset after refs, of the coarse sweep that follows one whose
    decisions were all early (0) or all late (1).

    The next sweep moves past the side this one saw, by what fb really did, and
    keeps a quarter of its width over this one: the decision at an offset depends
    a little on the one before, so a flip at the very end of a sweep can read
    early there and late at the start of a sweep that only abuts it (at ss the
    loop's band flipped at 15.2 ps, the end of one sweep and the start of the next).
    """
    if len(seen) != len(decisions) or len(seen) < 2:
        raise ValueError("one decision is needed for each of two offsets or more")
    width = float(offsets[-1] - offsets[0])
    if not any(decisions):
        return max(seen) + width / 4
    if all(decisions):
        return min(seen) - width / 4
    raise ValueError("the sweep already holds the flip")


# fb's offset after refs where the coarse sweeps start. The flips lay at 17 ps at
# tt and 24 ps at ss at 4 GHz, and at 23 ps at tt and 16.5 ps at ff at 2 GHz.
CENTRE = 18e-12


def drive_centre(folder, band, fine, period, vdd, centre=CENTRE, loads=None, extra="", reference=None,
                 select="counter"):
    """The centre at which fb falls that long after refs, from a run at one edge, and
    that run's CPU seconds.

    The drive's own delay to fb moves with the corner and the band (fb fell 19 ps
    early at ss and 68 ps late at tt at 2 GHz), which the coarse sweeps would
    otherwise take a try or more to cross.
    """
    rows, _, cpu = sweep(folder, band, fine, period, [0.0], centre, vdd, loads, extra, reference, select)
    return centre - (rows[0]["fb"] - rows[0]["refs"] - centre), cpu


def coarse_flip(base, band, fine, period, vdd, centre=CENTRE, loads=None, extra="", reference=None,
                select="counter"):
    """The detector's flip from coarse sweeps, each moved by what fb really did when
    the one before missed it, as (rows, flip, shift of the drive, CPU seconds)."""
    cpu = 0.0
    for attempt in range(TRIES):
        coarse, _, seconds = sweep(base / f"coarse{attempt}", band, fine, period, COARSE, centre, vdd,
                                   loads, extra, reference, select)
        cpu += seconds
        decisions = [row["decision"] for row in coarse]
        seen = [row["fb"] - row["refs"] for row in coarse]
        # the drive's own delay to fb, as seen in this run
        shift = float(np.mean([when - offset - centre for when, offset in zip(seen, COARSE)]))
        if all(decisions) or not any(decisions):
            centre = next_centre(seen, decisions, COARSE) - shift
            continue
        return coarse, flip_offset(seen, decisions), shift, cpu
    raise ValueError(f"the detector's flip lies outside {TRIES} coarse sweeps")


def measure_skew(name, band, fine, period, vdd, loads=None, extra="", reference=None, select="counter"):
    """Static skew of the injected edge at one band, with its parts and, with the
    counter, the select's timing (select_figures), in seconds.

    A run at one edge places the drive, a coarse sweep brackets the detector's
    flip, and a fine sweep around it resolves the flip to 0.3 ps.
    """
    base = spice.work_folder(name)
    centre, cpu_probe = drive_centre(base / "probe", band, fine, period, vdd, CENTRE, loads, extra, reference,
                                     select)
    coarse, flip, shift, cpu_coarse = coarse_flip(base, band, fine, period, vdd, centre, loads, extra, reference,
                                                  select)
    fine_rows, delay, cpu_fine = sweep(base / "fine", band, fine, period, FINE, flip - shift, vdd, loads, extra,
                                       reference, select)
    flip = fine_flip(coarse, fine_rows)
    injected = float(np.median([row["injected"] - row["refs"] for row in fine_rows]))
    refi = float(np.median([row["refi"] - row["refs"] for row in fine_rows]))
    result = {"skew": injected - (flip + delay), "flip": flip, "natural_delay": delay,
              "injected_after_refs": injected, "refi_after_refs": refi,
              "cpu": cpu_probe + cpu_coarse + cpu_fine, "shift": shift}
    if select == "counter":
        result.update(select_figures([row["select"] for row in fine_rows], vdd))
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args()
    started = time.time()
    corner = spice.corner_name()
    vdd = spice.vdd()
    jobs = []
    for target in TARGETS_GHZ:
        period = 1e-9 / target
        jobs.append((target, band_for(period, corner), period))

    # the carry bands wait for their periods from the ring; the target bands run meanwhile
    pool = ThreadPoolExecutor(args.workers)
    try:
        ring = pool.submit(line.sweep, [(band, CARRY_FINE) for band in CARRY_BANDS], 1, "skew/carry_periods")
        pending = [pool.submit(measure_skew, f"skew/{target:.0f}ghz", band, 32, period, vdd)
                   for target, band, period in jobs]
        table, ring_cpu, _, _ = ring.result()
        carries = carry_runs(table)
        pending += [pool.submit(measure_skew, f"skew/band{band}", band, CARRY_FINE, period, vdd,
                                reference=reference) for band, period, reference in carries]
        results = [future.result() for future in pending]
        carry = carry_figures({band: result for (band, _, _), result in zip(carries, results[len(jobs):])})
    except (spice.SimulationError, ValueError) as error:
        pool.shutdown(cancel_futures=True)
        print(f"skew bench failed: {error}", file=sys.stderr)
        return 1
    pool.shutdown()

    print(f"# corner {corner}: reference buffer, mux, detector and counter on transistors, fb from ring "
          f"stages at the band, the counter dividing by {RATIO}")
    for (target, band, period), result in zip(jobs, results):
        tag = f"{target:.0f}ghz"
        print(f"# {target:.1f} GHz at band {band}, fine 32, {reference_for(period) / period:.0f} ring cycles "
              "a reference period")
        print(f"skew_{tag}_ps = {result['skew'] * 1e12:.3f}")
        for key in ("selb_lead", "sel_lead", "flip", "natural_delay", "injected_after_refs", "refi_after_refs"):
            print(f"{key}_{tag}_ps = {result[key] * 1e12:.3f}")
    for (band, period, reference), result in zip(carries, results[len(jobs):]):
        tag = f"band{band}"
        print(f"# band {band}, fine {CARRY_FINE}, at its ring period from the line deck, "
              f"{reference / period:.0f} ring cycles a reference period")
        print(f"period_{tag}_ps = {period * 1e12:.3f}")
        print(f"skew_{tag}_ps = {result['skew'] * 1e12:.3f}")
        for key in ("selb_lead", "sel_lead", "flip", "natural_delay", "injected_after_refs", "refi_after_refs"):
            print(f"{key}_{tag}_ps = {result[key] * 1e12:.3f}")
    print(f"skew_band_carry_ps = {carry['skew_band_carry_ps']:.3f}")
    print(f"worst_skew_ps = {max(abs(result['skew']) for result in results) * 1e12:.3f}")
    for (target, _, _), result in zip(jobs, results):
        print(f"cpu_{target:.0f}ghz_s = {result['cpu']:.1f}")
    for (band, _, _), result in zip(carries, results[len(jobs):]):
        print(f"cpu_band{band}_s = {result['cpu']:.1f}")
    print(f"cpu_carry_periods_s = {ring_cpu:.1f}")
    print(f"cpu_s = {sum(result['cpu'] for result in results) + ring_cpu:.1f}")
    print(f"wall_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
