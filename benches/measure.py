"""Figures of the line and loop benches, computed from written vectors."""
import math
import operator

import numpy as np

FINE_BITS = 6
BAND_BITS = 7
FINE_MAX = (1 << FINE_BITS) - 1
BAND_MAX = (1 << BAND_BITS) - 1
LOCK_WINDOW = (31, 40)
LOCK_INTERVALS = 40

# Lock rule
LOCK_TOLERANCE_PS = 5.0
LAST_CYCLE_TOLERANCE_PS = 1.0
ZERO_TOLERANCE_PS = 5.0
SETTLED_INTERVALS = 10


# Input checks

def _vector(name, values, minimum=1):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric") from error
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds non-finite values")
    return array


def _times(name, values, minimum=2, strict=True):
    array = _vector(name, values, minimum)
    steps = np.diff(array)
    if np.any(steps <= 0) if strict else np.any(steps < 0):
        raise ValueError(f"{name} must {'increase' if strict else 'never decrease'}")
    return array


def _number(name, value, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a number") from error
    if not math.isfinite(number) or (positive and number <= 0):
        raise ValueError(f"{name} must be a finite{' positive' if positive else ''} number, not {value}")
    return number


def _integer(name, value, low, high=None):
    try:
        number = operator.index(value)
    except TypeError as error:
        raise ValueError(f"{name} must be an integer, not {value!r}") from error
    if number < low:
        raise ValueError(f"{name} = {number} is below {low}")
    if high is not None and number > high:
        raise ValueError(f"{name} = {number} is above {high}")
    return number


def _window(window, intervals):
    try:
        first, last = window
    except (TypeError, ValueError) as error:
        raise ValueError(f"window must be a pair of interval numbers, not {window!r}") from error
    first = _integer("window start", first, 1)
    last = _integer("window end", last, first)
    if last > intervals:
        raise ValueError(f"window ends at interval {last} but only {intervals} intervals were given")
    return first, last


# Crossings and periods

def crossings(t, v, level, edge, cubic=False):
    """Times where v crosses level on a 'rise' or 'fall' edge, interpolated between samples.

    With cubic, each crossing is placed on the cubic through the two samples
    either side of it, which keeps the periods of a smooth waveform good to a
    few femtoseconds at 50 points a cycle, where a straight line is off by tens.
    It is meant for simulated ring nodes; a waveform with corners, such as a
    source's ramp, keeps the straight line. Where the cubic is not monotonic
    between the two samples, or there are not four, the line is used. A sample
    that sits exactly on the level counts as high, so rises and falls always
    alternate.
    """
    t = _times("t", t, strict=False)
    v = _vector("v", v, 2)
    if t.size != v.size:
        raise ValueError(f"t has {t.size} samples and v has {v.size}")
    level = _number("level", level)

    high = v >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    elif edge == "fall":
        index = np.flatnonzero(high[:-1] & ~high[1:])
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    linear = t[index] + fraction * (t[index + 1] - t[index])
    if not cubic:
        return linear
    return np.array([_cubic_root(t, v, i, level, guess) for i, guess in zip(index, linear)])


def _cubic_root(t, v, i, level, guess):
    if i < 1 or i + 2 >= t.size:
        return guess
    times = t[i - 1:i + 3]
    if np.any(np.diff(times) <= 0):
        return guess
    origin, scale = times[1], times[2] - times[1]
    x = (times - origin) / scale
    coefficients = np.polyfit(x, v[i - 1:i + 3] - level, 3)
    slope = np.polyder(coefficients)
    # monotonic between the two samples, or the line stands
    probe = np.linspace(0.0, 1.0, 9)
    slopes = np.polyval(slope, probe)
    if np.any(slopes == 0) or np.any(np.sign(slopes) != np.sign(slopes[0])):
        return guess
    point = (guess - origin) / scale
    for _ in range(20):
        step = np.polyval(coefficients, point) / np.polyval(slope, point)
        point = min(max(point - step, 0.0), 1.0)
        if abs(step) < 1e-12:
            break
    return origin + point * scale


def periods(times):
    """Successive differences of edge times."""
    return np.diff(_times("edge times", times))


def window_periods(t, v, level, windows, settle=2, count=8):
    """Mean period in each (t_start, t_end) window of a stepped transient, in seconds.

    In each window the rising crossings after t_start are taken, on the cubic
    through the samples around each, the first `settle` periods are dropped and
    the next `count` periods are averaged.
    """
    settle = _integer("settle", settle, 0)
    count = _integer("count", count, 1)
    try:
        bounds = np.asarray(windows, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError("windows must be (t_start, t_end) pairs") from error
    if bounds.ndim != 2 or bounds.shape[0] == 0 or bounds.shape[1] != 2:
        raise ValueError("windows must be a non-empty list of (t_start, t_end) pairs")
    if not np.all(np.isfinite(bounds)) or np.any(bounds[:, 1] <= bounds[:, 0]):
        raise ValueError("every window must have finite bounds with t_end after t_start")

    rises = crossings(t, v, level, "rise", cubic=True)
    needed = settle + count + 1
    means = []
    for number, (start, end) in enumerate(bounds, 1):
        inside = rises[(rises > start) & (rises <= end)]
        if inside.size < needed:
            raise ValueError(f"window {number} ({start:.6g} s to {end:.6g} s) holds "
                             f"{inside.size} rising crossings, {needed} needed")
        means.append(np.mean(np.diff(inside)[settle:settle + count]))
    return np.array(means)


# Line table

def _table(table):
    if not isinstance(table, dict) or not table:
        raise ValueError("the period table is missing or empty")
    checked = {}
    for key, period in table.items():
        try:
            band, fine = key
        except (TypeError, ValueError) as error:
            raise ValueError(f"table key {key!r} is not a (band, fine) pair") from error
        band = _integer("band", band, 0, BAND_MAX)
        fine = _integer("fine code", fine, 0, FINE_MAX)
        checked[band, fine] = _number(f"period at band {band} fine {fine}", period, positive=True)
    return checked


def _period(table, band, fine):
    if (band, fine) not in table:
        raise ValueError(f"the table has no period at band {band} fine {fine}")
    return table[band, fine]


def fine_steps(table):
    """Period step from each fine code to the next, in seconds, keyed by (band, lower code)."""
    table = _table(table)
    steps = {(band, fine): table[band, fine + 1] - period
             for (band, fine), period in sorted(table.items())
             if (band, fine + 1) in table}
    if not steps:
        raise ValueError("the table holds no two adjacent fine codes")
    return steps


def fine_step_ps(table):
    """Largest fine step, by magnitude, in ps."""
    return max(abs(step) for step in fine_steps(table).values()) * 1e12


def smallest_fine_step_ps(table):
    """Smallest fine step, with its sign, in ps."""
    return min(fine_steps(table).values()) * 1e12


def fine_reversals(table):
    """Adjacent fine codes whose step is not positive.

    Code 0 is the fastest, so the period must rise with the fine code.
    """
    return sum(1 for step in fine_steps(table).values() if step <= 0)


def band_overlaps(table):
    """Overlap of each band with the next, in percent of the smaller fine span, keyed by the lower band."""
    table = _table(table)
    ends = {band for band, fine in table if (band, 0) in table and (band, FINE_MAX) in table}
    overlaps = {}
    for band in sorted(ends):
        if band + 1 not in ends:
            continue
        spans = [table[b, FINE_MAX] - table[b, 0] for b in (band, band + 1)]
        if min(spans) <= 0:
            raise ValueError(f"band {band} or {band + 1} has no positive fine span")
        overlap = table[band, FINE_MAX] - table[band + 1, 0]
        overlaps[band] = overlap / min(spans) * 100
    if not overlaps:
        raise ValueError("the table holds no adjacent bands with both fine ends")
    return overlaps


def overlap_pct(table):
    """Least overlap of adjacent bands, in percent of the smaller fine span."""
    return min(band_overlaps(table).values())


def band_step_spread(table):
    """Largest period step between adjacent bands over the smallest, at each fine code held.

    A band step that is not positive leaves a gap in the code space, and gives nan.
    """
    table = _table(table)
    steps = [table[band + 1, fine] - period for (band, fine), period in table.items()
             if (band + 1, fine) in table]
    if not steps:
        raise ValueError("the table holds no two adjacent bands at one fine code")
    if min(steps) <= 0:
        return float("nan")
    return max(steps) / min(steps)


def fmax_ghz(table):
    return 1e-9 / _period(_table(table), 0, 0)


def fmin_ghz(table):
    return 1e-9 / _period(_table(table), BAND_MAX, FINE_MAX)


# Carry types

def carry_type(code):
    """Type of the binary step from code to code + 1: the number of trailing ones of code."""
    code = _integer("code", code, 0)
    return ((code ^ (code + 1)).bit_length()) - 1


def carry_positions(bits, carry):
    """Codes c whose step to c + 1 is of the given carry type, lowest and highest.

    The top type (bits - 1) has one position only, so a one-element tuple is
    returned for it.
    """
    bits = _integer("bits", bits, 1)
    carry = _integer("carry type", carry, 0, bits - 1)
    low = (1 << carry) - 1
    high = (1 << bits) - 1 - (1 << carry)
    return (low,) if high == low else (low, high)


def position_difference(table, bank="fine"):
    """Largest difference, in ps, between the steps at the two positions of a carry type.

    bank 'fine' compares fine steps within each band of the table, and 'band'
    compares band steps at each fine code.
    """
    table = _table(table)
    if bank == "fine":
        bits, others = FINE_BITS, {band for band, _ in table}

        def key(other, code):
            return other, code
    elif bank == "band":
        bits, others = BAND_BITS, {fine for _, fine in table}

        def key(other, code):
            return code, other
    else:
        raise ValueError(f"bank must be 'fine' or 'band', not {bank!r}")

    differences = []
    for other in sorted(others):
        for carry in range(bits):
            positions = carry_positions(bits, carry)
            steps = [table[key(other, code + 1)] - table[key(other, code)]
                     for code in positions
                     if key(other, code) in table and key(other, code + 1) in table]
            if len(positions) == 2 and len(steps) == 2:
                differences.append(abs(steps[1] - steps[0]))
    if not differences:
        raise ValueError(f"the table holds no {bank} carry type at both of its positions")
    return max(differences) * 1e12


# Pulses and sampled levels

def pulse_widths(t, v, level):
    """Widths of every complete high and low pulse of v about level, in seconds."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    edges = np.sort(np.concatenate([rises, falls]))
    if edges.size < 2:
        raise ValueError("fewer than two edges, so no pulse is complete")
    return np.diff(edges)


def levels_at(t, v, instants, level):
    """Whether v lies above level at each instant (interpolated between samples)."""
    t = _times("t", t, strict=True)
    v = _vector("v", v, 2)
    instants = _vector("instants", instants)
    if t.size != v.size:
        raise ValueError("t and v differ in length")
    if instants.min() < t[0] or instants.max() > t[-1]:
        raise ValueError("an instant lies outside the vectors")
    return np.interp(instants, t, v) > level


# Divider

def divider_errors(rises, divided, n):
    """Pairs of successive divider rising edges that do not hold exactly n ring rising edges.

    Ring edges are counted in (divided edge k, divided edge k + 1].
    """
    rises = _times("ring rising edges", rises)
    divided = _times("divider rising edges", divided)
    n = _integer("ratio", n, 1)
    if divided[0] < rises[0] or divided[-1] > rises[-1]:
        raise ValueError("divider edges fall outside the ring's edges")
    counts = np.diff(np.searchsorted(rises, divided, side="right"))
    return int(np.count_nonzero(counts != n))


# Loop intervals

def injected_edges(rises, references, max_delay):
    """The first output rising edge after each reference edge.

    Every one must follow its reference edge within max_delay, so that a
    natural ring edge is never taken for the injected one.
    """
    rises = _times("output rising edges", rises)
    references = _times("reference edges", references)
    max_delay = _number("max_delay", max_delay, positive=True)
    if max_delay >= np.min(np.diff(references)):
        raise ValueError("max_delay must be shorter than a reference interval")

    index = np.searchsorted(rises, references, side="right")
    if index[-1] >= rises.size:
        raise ValueError("no output edge follows the last reference edge")
    late = np.flatnonzero(rises[index] - references > max_delay)
    if late.size:
        raise ValueError(f"reference edge {late[0] + 1} has no output edge within "
                         f"{max_delay * 1e12:.1f} ps")
    return rises[index]


def injected_p0_edges(p0_rises, references, period):
    """The p0 rising edge that each reference edge injects.

    With sel high the mux holds p0 low until refi falls, so the injected edge is
    the first p0 rise after the reference edge, whatever the path delay. It must
    come within one ring period. The output edges are then found from these
    within a period again, so a path from the reference to clk_out longer than a
    period is still measured.
    """
    p0_rises = _times("p0 rising edges", p0_rises, minimum=1)
    references = _times("reference edges", references)
    period = _number("period", period, positive=True)
    index = np.searchsorted(p0_rises, references, side="right")
    if index[-1] >= p0_rises.size:
        raise ValueError("no p0 edge follows the last reference edge")
    late = np.flatnonzero(p0_rises[index] - references > period)
    if late.size:
        raise ValueError(f"reference edge {late[0] + 1} has no p0 edge within {period * 1e12:.1f} ps")
    return p0_rises[index]


def edge_delays(injected, references, window):
    """Delays of the injected edges after their reference edges over a window of intervals.

    Interval j ends with the injected edge of reference edge j + 1, so the
    window (first, last) takes edges first + 1 to last + 1.
    """
    injected = _times("injected edges", injected)
    references = _times("reference edges", references)
    if injected.size != references.size:
        raise ValueError(f"{injected.size} injected edges for {references.size} reference edges")
    first, last = _window(window, references.size - 1)
    delays = injected[first:last + 1] - references[first:last + 1]
    if np.any(delays <= 0):
        raise ValueError("an injected edge comes before its reference edge")
    return delays


def edge_delay_spread_ps(delays):
    """Largest less smallest of several runs' delays, in ps."""
    delays = np.concatenate([_vector("delays", run) for run in delays])
    return float(delays.max() - delays.min()) * 1e12


def _intervals(rises, references, max_delay):
    injected = injected_edges(rises, references, max_delay)
    rises = np.asarray(rises, dtype=float)
    return rises, np.searchsorted(rises, injected)


def interval_periods(rises, references, max_delay):
    """Output periods that end inside each reference interval, the injected one last.

    Interval j runs from reference edge j to reference edge j + 1, and its
    periods end after the injected edge of reference edge j and up to and
    including the injected edge of reference edge j + 1.
    """
    rises, index = _intervals(rises, references, max_delay)
    return [np.diff(rises[start:stop + 1]) for start, stop in zip(index[:-1], index[1:])]


def deviations(rises, references, max_delay):
    """Injected period less the median of the other periods, for each interval, in seconds.

    A fast ring waits for the reference, so its injected period is long and
    its deviation positive.
    """
    result = []
    for number, interval in enumerate(interval_periods(rises, references, max_delay), 1):
        if interval.size < 2:
            raise ValueError(f"interval {number} holds {interval.size} output period, "
                             "too few for a deviation")
        result.append(interval[-1] - np.median(interval[:-1]))
    return np.array(result)


def last_cycle_excess(rises, falls, references, max_delay):
    """Last natural fall-to-fall period before each injected edge less the median of its interval's others, in seconds.

    We read the ring's own periods on the falling edges, because the select arms
    during the cycle's low half: a select that stalls p0's fall delays the last
    falling edge before the injection, and the injected rise hides it from the
    rises. A positive excess is a ring cycle stretched just before the
    reference takes over.
    """
    injected = injected_edges(rises, references, max_delay)
    falls = _vector("falls", falls, 2)
    if np.any(np.diff(falls) <= 0):
        raise ValueError("falls are not increasing")
    result = []
    for number, (start, stop) in enumerate(zip(injected[:-1], injected[1:]), 1):
        inside = falls[(falls > start) & (falls < stop)]
        natural = np.diff(inside)
        if natural.size < 3:
            raise ValueError(f"interval {number} holds {natural.size} natural fall-to-fall periods, "
                             "too few to compare the last with the others")
        result.append(natural[-1] - np.median(natural[:-1]))
    return np.array(result)


def worst_last_cycle_excess_ps(rises, falls, references, max_delay, window=LOCK_WINDOW):
    """Last-cycle excess of largest magnitude over the window's intervals, with its sign, in ps."""
    excess = last_cycle_excess(rises, falls, references, max_delay)
    first, last = _window(window, excess.size)
    judged = excess[first - 1:last]
    return float(judged[np.argmax(np.abs(judged))]) * 1e12


def settled_deviation_ps(deviation_ps, count=SETTLED_INTERVALS):
    """Mean deviation over the last count intervals of a run, in ps."""
    count = _integer("count", count, 1)
    deviation = _vector("deviations", deviation_ps, count)
    return float(deviation[-count:].mean())


def zero_distance_ps(deviation_ps, skew, count=SETTLED_INTERVALS):
    """Settled deviation less the skew run's zero (skew in seconds), in ps.

    The loop should settle with its injected cycle where the skew run puts the
    detector's flip, so this is near 0 in a healthy lock.
    """
    skew = _number("skew", skew)
    return settled_deviation_ps(deviation_ps, count) - skew * 1e12


def first_deviation(rises, references, max_delay):
    """Deviation of the first interval, in ps."""
    return deviations(rises, references, max_delay)[0] * 1e12


def count_errors(rises, references, n, max_delay):
    """Intervals whose output period count is not n."""
    n = _integer("n", n, 1)
    _, index = _intervals(rises, references, max_delay)
    return int(np.count_nonzero(np.diff(index) != n))


def _codes(codes, intervals):
    codes = _vector("codes", codes)
    if codes.size != intervals:
        raise ValueError(f"{codes.size} codes for {intervals} intervals")
    if np.any(codes != np.round(codes)) or np.any(codes < 0) or np.any(codes > FINE_MAX):
        raise ValueError(f"codes must be integers from 0 to {FINE_MAX}")
    return codes.astype(int)


def _decisions(decisions, edges):
    decisions = _vector("decisions", decisions)
    if decisions.size != edges:
        raise ValueError(f"{decisions.size} decisions for {edges} reference edges")
    values = set(np.unique(decisions))
    if not (values <= {0.0, 1.0} or values <= {-1.0, 1.0}):
        raise ValueError("decisions must be all 0 or 1, or all -1 or 1")
    return np.where(decisions > 0, 1, -1)


# Loop figures

def lock_cycles(rises, falls, references, decisions, max_delay, zero, window=LOCK_WINDOW,
                tolerance_ps=LOCK_TOLERANCE_PS, last_cycle_ps=LAST_CYCLE_TOLERANCE_PS,
                zero_ps=ZERO_TOLERANCE_PS):
    """First interval from which every later one is in lock, or nan.

    An interval is in lock when its deviation lies within tolerance_ps of the
    mean deviation over the window, the detector's decision changes at least
    once in the window, and the last ring period before its injected edge lies
    within last_cycle_ps of the interval's other natural periods. No interval
    is in lock when the settled deviation lies more than zero_ps from zero,
    the skew run's injected-cycle deviation in seconds. Intervals are numbered
    from 1. decisions holds one value per reference edge, and the decision
    that judges interval j is the one at reference edge j + 1, where its
    injected edge arrives.
    """
    deviation = deviations(rises, references, max_delay)
    if deviation.size < LOCK_INTERVALS:
        raise ValueError(f"{deviation.size} intervals given, lock needs {LOCK_INTERVALS}")
    first, last = _window(window, deviation.size)
    tolerance = _number("tolerance_ps", tolerance_ps, positive=True) * 1e-12
    last_cycle = _number("last_cycle_ps", last_cycle_ps, positive=True) * 1e-12
    zero_tolerance = _number("zero_ps", zero_ps, positive=True)
    signs = _decisions(decisions, deviation.size + 1)
    excess = last_cycle_excess(rises, falls, references, max_delay)

    # a loop that settles away from the detector's zero is trimming against a
    # disturbed ring, whatever its deviation does
    if abs(zero_distance_ps(deviation * 1e12, zero)) > zero_tolerance:
        return math.nan

    # signs[j] is reference edge j + 1, which judges interval j
    judged = signs[first:last + 1]
    if np.all(judged == judged[0]):
        return math.nan

    in_lock = np.abs(deviation - deviation[first - 1:last].mean()) <= tolerance
    in_lock &= np.abs(excess) <= last_cycle
    if not in_lock[-1]:
        return math.nan
    out = np.flatnonzero(~in_lock)
    return float(out[-1] + 2) if out.size else 1.0


STALL_LIMIT = 1.5


def stalled_intervals(rises, start, period, limit=STALL_LIMIT):
    """Output intervals after start longer than limit ring periods, and the longest, in periods.

    A reference beyond the early capture limit must give at most one short cycle;
    a select that then holds p0 for the rest of the reference period shows here
    as an interval of several ring periods.
    """
    rises = _times("output rising edges", rises)
    start = _number("start", start)
    period = _number("period", period, positive=True)
    limit = _number("limit", limit, positive=True)
    after = rises[rises >= start]
    if after.size < 2:
        raise ValueError("fewer than two output edges after the start")
    lengths = np.diff(after) / period
    return int(np.count_nonzero(lengths > limit)), float(lengths.max())


def miss_runs(flags):
    """Missed captures after the first capture: count, longest run, and the first edge of steady capture.

    flags holds the capture flag of each reference edge, True where the edge was
    captured. Edges are numbered from 1, and the steady edge is the first from
    which every later edge is captured.
    """
    flags = _vector("flags", flags)
    if not set(np.unique(flags)) <= {0.0, 1.0}:
        raise ValueError("capture flags must be 0 or 1")
    flags = flags.astype(bool)
    if not flags.any():
        raise ValueError("no reference edge was captured")
    after = flags[int(np.argmax(flags)):]
    longest = run = 0
    for captured in after:
        run = 0 if captured else run + 1
        longest = max(longest, run)
    missed = np.flatnonzero(~flags)
    steady = int(missed[-1]) + 2 if missed.size else 1
    if steady > flags.size:
        steady = math.nan
    return int(np.count_nonzero(~after)), longest, steady


def dj_pp_ps(rises, references, codes, max_delay, window=LOCK_WINDOW):
    """Spread of every output period in the window's intervals, in ps.

    nan when the fine code does not change in the window, because a loop that
    has not reached its dither would hide its jitter.
    """
    rises, index = _intervals(rises, references, max_delay)
    first, last = _window(window, index.size - 1)
    codes = _codes(codes, index.size - 1)
    if np.all(codes[first - 1:last] == codes[first - 1]):
        return math.nan
    spread = np.diff(rises[index[first - 1]:index[last] + 1])
    return (spread.max() - spread.min()) * 1e12


def duty_pct(rises, falls, references, max_delay, window=LOCK_WINDOW):
    """Mean high time over period of the output in the window's intervals, in percent.

    Every period must hold exactly one falling edge.
    """
    rises, index = _intervals(rises, references, max_delay)
    falls = _times("output falling edges", falls, minimum=1)
    first, last = _window(window, index.size - 1)

    starts = rises[index[first - 1]:index[last]]
    ends = rises[index[first - 1] + 1:index[last] + 1]
    low = np.searchsorted(falls, starts, side="right")
    high = np.searchsorted(falls, ends, side="left")
    if np.any(high - low != 1):
        raise ValueError("an output period in the window does not hold exactly one falling edge")
    return float(np.mean((falls[low] - starts) / (ends - starts)) * 100)


def power_mw(t, current, voltage, references, current_sign, window=LOCK_WINDOW):
    """Mean power drawn from the supply over the window's reference intervals, in mW.

    current_sign is the sign of the current vector while the supply delivers
    current (-1 for the i() of an ngspice voltage source). The mean is taken
    over time, because the simulator's time steps are uneven.
    """
    t = _times("t", t, strict=False)
    current = _vector("current", current, 2)
    voltage = _vector("voltage", voltage, 2)
    if not t.size == current.size == voltage.size:
        raise ValueError("t, current and voltage differ in length")
    if current_sign not in (1, -1):
        raise ValueError("current_sign must be 1 or -1")
    references = _times("reference edges", references)
    first, last = _window(window, references.size - 1)
    start, stop = references[first - 1], references[last]
    if t[0] > start or t[-1] < stop:
        raise ValueError("the supply vectors do not cover the window")

    power = current_sign * current * voltage
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, power)], power[inside], [np.interp(stop, t, power)]))
    mean = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (stop - start)

    # A supply that takes in power on average means the sign convention is wrong
    if mean < 0:
        raise ValueError("the supply takes in power over the window, so current_sign is wrong")
    return mean * 1e3


def sign_errors(rises, references, codes, max_delay, tolerance_ps=5.0):
    """Code updates that move away from lock while the deviation exceeds tolerance_ps.

    The deviation of interval j is judged by the detector at reference edge
    j + 1, and the logic applies that decision one reference cycle later, so it
    is paired with the change from the code of interval j + 1 to the code of
    interval j + 2 (codes holds one fine code per interval, numbered from 1).
    With a deviation above tolerance_ps (ring fast) that change must not be
    down, and with one below -tolerance_ps (ring slow) it must not be up.
    """
    deviation = deviations(rises, references, max_delay)
    codes = _codes(codes, deviation.size)
    if deviation.size < 3:
        raise ValueError("sign errors need at least 3 intervals")
    tolerance = _number("tolerance_ps", tolerance_ps, positive=True) * 1e-12

    change = np.diff(codes)[1:]
    judged = deviation[:-2]
    wrong = ((judged > tolerance) & (change < 0)) | ((judged < -tolerance) & (change > 0))
    return int(np.count_nonzero(wrong))
