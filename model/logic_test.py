"""Self-checking logic bench: kolmad_ctrl closed around the model at tt, ss and ff.

Each case resets the logic, runs a sequence against the model fitted at a
corner, and records what it finds wrong. Results go to results.json with every
failure named; the bench counts them.
"""
import cocotb
import numpy as np
from cocotb.triggers import RisingEdge, Timer

from model import params
from model.cocotb_run import parameters, write_results
from model.harness import Loop
from model.mdll import REFERENCE

ADDR_CTRL, ADDR_NDIV, ADDR_BAND_OVR, ADDR_FINE_OVR, ADDR_STATUS = 0, 1, 2, 3, 4
STATE_SEARCH, STATE_ACQUIRE, STATE_TRACK, STATE_RELOCK, STATE_FAIL = 2, 3, 4, 5, 7
CAUSE_RATIO, CAUSE_RANGE, CAUSE_TIMEOUT = 1, 2, 3
ENABLE = 1
RESTART = 2
GEAR_FAST = 1 << 3
GEAR_SLOW = 2 << 3
COLD_LIMIT = 2500
RELOCK_LIMIT = 500
LOCK_BAND_PS = 5.0
# The flag needs 64 slow-gear cycles, which start after the fast gear's four
# sign changes, so it follows the settled loop by 64 cycles and a little more.
FLAG_DELAY = 96
PHASES = 8
# Drift cases: ratio and carries (in bits) a parameter set. The period scale makes
# the ratio itself immaterial. The 4-bit carry at tt is the band 16 of DR-32.
DRIFTS = {"tt": (16, (3, 4)), "ss": (15, (3,)), "ff": (16, (3,))}


class Findings:
    def __init__(self):
        self.failures = []
        self.cases = 0
        self.missed = 0
        self.margins = []
        self.steps = []

    def check(self, condition, message):
        if not condition:
            self.failures.append(message)
        return condition


def in_lock_band(record, skew_ps):
    return record.deviation is not None and abs(record.deviation * 1e12 - skew_ps) <= LOCK_BAND_PS


def settled_at(records, skew_ps, start, tail=10):
    """First cycle from start after which every injected interval lies in the lock band,
    judged against the mean of the last tail ones as the loop bench does; None if
    the run ends outside it."""
    following = [r for r in records if r.cycle >= start]
    injected = [r for r in following if r.deviation is not None]
    if len(injected) < tail:
        return None
    mean = sum(r.deviation for r in injected[-tail:]) / tail * 1e12
    settled = None
    for record in following:
        inside = record.deviation is not None and abs(record.deviation * 1e12 - mean) <= LOCK_BAND_PS
        if not inside:
            settled = None
        elif settled is None:
            settled = record.cycle
    return settled


def false_locks(records, skew_ps, after=16):
    """Cycles with the lock flag high while the injected error lies outside the lock band,
    counted from `after` cycles into a lock, since the flag follows the slow gear."""
    count, since = 0, 0
    for record in records:
        since = since + 1 if record.lock else 0
        if since > after and record.deviation is not None and not in_lock_band(record, skew_ps):
            count += 1
    return count


async def cold_start(loop, data, ratio, phase, findings, tag, limit=COLD_LIMIT):
    """Reset, enable at the ratio, and run until lock; returns the lock cycle or None."""
    await loop.reset(params.model(data, seed=1 + phase, phase=phase / PHASES))
    loop.write(ADDR_NDIV, ratio)
    loop.write(ADDR_CTRL, ENABLE)
    record = await loop.run(limit, until=lambda r: r.lock or r.fail)
    findings.cases += 1
    if not findings.check(record.lock and not record.fail, f"{tag}: no lock within {limit} cycles "
                          f"(state {record.state}, fail {record.fail} cause {record.cause})"):
        return None
    await loop.run(40)
    skew = data["skew_s"] * 1e12
    findings.check(false_locks(loop.records, skew) == 0, f"{tag}: lock flag high outside the lock band")
    last = loop.records[-1]
    period = loop.mdll.dco.period(last.band, last.fine)
    error = (ratio * period - REFERENCE) * 1e12
    step = loop.mdll.dco.fine_step(last.band) * ratio * 1e12
    findings.check(abs(error + skew) <= 3 * step + 1.0,
                   f"{tag}: locked at band {last.band} fine {last.fine}, {error:+.2f} ps a cycle")
    return record.cycle


async def cold_starts(loop, data, findings):
    for ratio in range(8, 17):
        for phase in range(PHASES):
            await cold_start(loop, data, ratio, phase, findings, f"{data['corner']} cold start N={ratio} phase {phase}")


async def relocks(loop, data, findings):
    for old, new in ((16, 8), (8, 16), (12, 13), (9, 16)):
        for phase in range(PHASES):
            tag = f"{data['corner']} relock {old}->{new} phase {phase}"
            if await cold_start(loop, data, old, phase, findings, tag) is None:
                continue
            start = loop.cycle
            loop.write(ADDR_NDIV, new)
            record = await loop.run(RELOCK_LIMIT + 200, until=lambda r: (r.lock and r.ndiv == new
                                                                         and r.cycle > start + 2) or r.fail)
            findings.cases += 1
            if not findings.check(record.lock and record.ndiv == new,
                                  f"{tag}: no relock flag within {RELOCK_LIMIT + 200} cycles, ndiv {record.ndiv}"):
                continue
            await loop.run(20)
            settled = settled_at(loop.records, data["skew_s"] * 1e12, start + 2)
            findings.check(settled is not None and settled - start <= RELOCK_LIMIT,
                           f"{tag}: settled {None if settled is None else settled - start} cycles after the write")
            findings.check(settled is not None and record.cycle - settled <= FLAG_DELAY,
                           f"{tag}: lock flag {record.cycle - start} cycles after the write, more than "
                           f"{FLAG_DELAY} after the loop settled")


def code_at(dco, band, period):
    """Fine code, interpolated, at which the band runs at the given period."""
    periods = [dco.period(band, fine) for fine in range(64)]
    return float(np.interp(period, periods, np.arange(64)))


def carry_path(dco, ratio, sign, bits=3):
    """Carry, start band, start code and period scale of a drift whose band steps
    cross a carry of the given number of bits, neither first nor last.

    The carry lies between bands low and low + 1, nearest the ratio's lock band, and
    a slower ring (sign 1) steps to faster bands. The scale puts the lock at the
    start code, standing in for a temperature at which drift has brought the lock
    there. The search can end one band faster than the start when code 0 of the
    start band is within one count of the target (0.8%). The slower ring starts
    1% above code 0 where the band allows, since one band faster would put the
    carry first. The faster ring may start a band early, a step more.
    """
    target = REFERENCE / ratio
    native = next((band for band in range(128) if dco.period(band, 63) >= target), 127)
    period = 1 << (bits + 1)
    low = min(range(period // 2 - 1, 127, period), key=lambda band: abs(band + 0.5 - native))
    start = low + 2 if sign > 0 else low - 1
    below_next = int(np.floor(code_at(dco, start, dco.period(start + 1, 0)) + 1e-6)) - 3
    if sign > 0:
        code = min(below_next, int(np.ceil(code_at(dco, start, 1.01 * dco.period(start, 0)) - 1e-6)))
    else:
        code = below_next
    return low, start, code, float(target / dco.period(start, code))


def band_steps(records, capture_limit):
    """Band steps taken with injection on, each with what followed it up to the
    next step: the restart code, missed injections (capture flag low while
    injecting), the error of the first injected reference and the largest early
    one (positive: reference early), and the first cycle with lock."""
    steps = []
    for index in range(1, len(records)):
        before, after = records[index - 1], records[index]
        if after.band != before.band and before.inj_en and after.inj_en:
            steps.append(index)
    found = []
    for number, index in enumerate(steps):
        window = records[index:steps[number + 1] if number + 1 < len(steps) else len(records)]
        errors = [r.error for r in window if r.error is not None]
        locked = next((r.cycle for r in window if r.lock), None)
        found.append({"cycle": records[index].cycle, "from": records[index - 1].band, "to": records[index].band,
                      "in_lock": bool(records[index - 1].lock), "restart": records[index].fine,
                      "misses": sum(1 for r in window if r.inj_en and not r.capt),
                      "first": errors[0] if errors else None,
                      "early": max(errors) if errors else None,
                      "over": max(errors) > capture_limit if errors else False,
                      "locked": locked})
    return found


def check_steps(steps, sign, data, findings, tag):
    """Every step one band the right way, no injection missed, no early error past
    the capture limit, and lock back before the next step."""
    limit = data["capture_limit_s"]

    def timing(error):
        if error is None:
            return "none"
        return f"{abs(error) * 1e12:.1f} ps {'early' if error > 0 else 'late'}"

    for step in steps:
        where = f"{tag}: step from band {step['from']} to {step['to']} at cycle {step['cycle']}"
        restart = f"restart code {step['restart']}{'' if step['in_lock'] else ' out of lock'}"
        findings.check(step["to"] == step["from"] - sign, f"{where} went the wrong way")
        findings.check(step["misses"] == 0, f"{where}, {restart}: injections missed {step['misses']}")
        findings.check(not step["over"], f"{where}, {restart}: reference {timing(step['early'])} against an "
                       f"early capture limit of {limit * 1e12:.1f} ps")
        findings.check(step["locked"] is not None, f"{where}: no lock before the next step or the end")
        findings.missed += step["misses"]
        findings.steps.append(f"{where}, {restart}: first reference {timing(step['first'])}, earliest "
                              f"{timing(step['early'])}, lock at cycle {step['locked']}")
        if step["in_lock"] and step["early"] is not None:
            findings.margins.append(limit - step["early"])


async def drift_run(loop, data, findings, ratio, sign, bits=3, write=None):
    """Lock, then ramp the period until the band has stepped across the carry and
    once more, and run 600 cycles after. With write, the ratio is written in lock
    after the step across the carry, the run goes on to one step after the relock,
    and a restart ends it."""
    tag = f"{data['corner']} drift {'slower' if sign > 0 else 'faster'} N={ratio} across a {bits}-bit carry"
    if write:
        tag += f", NDIV write of {write}"
    low, start, code, scale = carry_path(data["dco"], ratio, sign, bits)
    await loop.reset(params.model(data, seed=5, scale=scale))
    loop.write(ADDR_NDIV, ratio)
    loop.write(ADDR_CTRL, ENABLE)
    findings.cases += 1
    record = await loop.run(COLD_LIMIT, until=lambda r: r.lock or r.fail)
    if not findings.check(record.lock, f"{tag}: no lock before the ramp"):
        return
    allowed = (start,) if sign > 0 else (start, start - 1)
    if not findings.check(record.band in allowed, f"{tag}: locked at band {record.band}, not {allowed}"):
        return
    first_band = record.band

    # a fifth of the slow gear's slew, one code in 320 cycles
    rate = loop.mdll.dco.fine_step(first_band) / 320 / REFERENCE
    loop.mdll.drift_per_s = sign * rate / loop.mdll.dco.period(first_band, record.fine)
    loop.mdll.drift_from = loop.mdll.time
    first = len(loop.records)
    # at most a whole fine range a step
    limit = 320 * 64 * 4
    last = low - 1 if sign > 0 else low + 2
    across = low if sign > 0 else low + 1
    path = list(range(first_band, last - sign, -sign))
    expected = list(zip(path, path[1:]))

    if write:
        record = await loop.run(limit, until=lambda r: r.band == across or r.fail)
        record = await loop.run(COLD_LIMIT, until=lambda r: r.lock or r.fail)
        learned = int(loop.dut.stepper.width.value)
        if findings.check(record.band == across and record.lock and learned > 0,
                          f"{tag}: band {record.band}, lock {record.lock} and width {learned} before the write"):
            loop.write(ADDR_NDIV, write)
            await loop.run(6)
            width = int(loop.dut.stepper.width.value)
            findings.check(width == 0, f"{tag}: width {width} kept after the write")
            record = await loop.run(RELOCK_LIMIT + 200, until=lambda r: (r.lock and r.ndiv == write) or r.fail)
            findings.check(record.lock and record.ndiv == write, f"{tag}: no relock after the write")
            relocked = record.band
            record = await loop.run(limit, until=lambda r: r.band != relocked or r.fail)
            if findings.check(record.band == relocked - sign, f"{tag}: no band step after the write"):
                findings.check(record.fine == 0, f"{tag}: the first step after the write restarted at code "
                               f"{record.fine}, not 0")
            expected = expected[:path.index(across)] + [(relocked, relocked - sign)]
    else:
        await loop.run(limit, until=lambda r: r.band == last or r.fail)

    await loop.run(600)
    records = loop.records[first:]
    steps = band_steps(records, data["capture_limit_s"])
    taken = [(step["from"], step["to"]) for step in steps]
    findings.check(taken == expected, f"{tag}: band steps {taken}, not {expected}")
    findings.check(not records[-1].fail, f"{tag}: ended in FAIL cause {records[-1].cause}")
    findings.check(false_locks(records, data["skew_s"] * 1e12) == 0, f"{tag}: lock flag high outside the lock band")
    findings.check(records[-1].lock, f"{tag}: no lock 600 cycles after the last band step")
    check_steps(steps, sign, data, findings, tag)

    if write:
        learned = int(loop.dut.stepper.width.value)
        loop.write(ADDR_CTRL, ENABLE | RESTART)
        await loop.run(6)
        width = int(loop.dut.stepper.width.value)
        findings.check(learned > 0 and width == 0, f"{tag}: width {learned} before a restart and {width} after")


async def drift(loop, data, findings):
    """A slow period ramp in lock runs the code to a rail again and again. Each band
    step in lock restarts the fine code from the width the last one learned, on the
    fast side, and drops lock while the fast gear runs (DR-32)."""
    ratio, carries = DRIFTS.get(data["corner"], (16, (3,)))
    for bits in carries:
        for sign in (1, -1):
            await drift_run(loop, data, findings, ratio, sign, bits)
    await drift_run(loop, data, findings, ratio, 1, write=ratio + 1 if ratio < 16 else ratio - 1)


async def rails(loop, data, findings):
    """The ring slow at code 0, or fast at code 63, once injection starts (DR-15).

    The period is scaled the moment injection starts so that the band's end code
    runs 3% slow (code 0) or 3% fast (code 63) of the target, whatever margin
    the search left at that corner.
    """
    for label, end, margin in (("slow at code 0", 0, 1.03), ("fast at code 63", 63, 0.97)):
        for when in ("start-up", "relock"):
            tag = f"{data['corner']} ring {label} after the search, {when}"
            await loop.reset(params.model(data, seed=7))
            loop.write(ADDR_NDIV, 16 if when == "start-up" else 12)
            loop.write(ADDR_CTRL, ENABLE)
            if when == "relock":
                record = await loop.run(COLD_LIMIT, until=lambda r: r.lock or r.fail)
                if not findings.check(record.lock, f"{tag}: no first lock"):
                    continue
                loop.write(ADDR_NDIV, 16)
            # the period steps the moment injection starts after the search
            record = await loop.run(COLD_LIMIT, until=lambda r: r.inj_en == 0 and r.state in (STATE_SEARCH,
                                                                                               STATE_RELOCK))
            record = await loop.run(COLD_LIMIT, until=lambda r: r.inj_en == 1)
            band = record.band
            target = REFERENCE / 16
            factor = margin * target / loop.mdll.dco.period(band, end)
            loop.mdll.scale_from(loop.mdll.time, factor)
            record = await loop.run(COLD_LIMIT, until=lambda r: r.lock or r.fail)
            findings.cases += 1
            moved = record.band - band
            findings.check(record.lock and not record.fail, f"{tag}: no lock (fail {record.fail} "
                           f"cause {record.cause})")
            findings.check(moved < 0 if end == 0 else moved > 0,
                           f"{tag}: the band moved by {moved}, not to the {'fast' if end == 0 else 'slow'} side")


async def ratio_writes(loop, data, findings):
    """Bad ratios fail with ndiv unchanged; good ones in any state relock at the new ratio."""
    for bad in (7, 17, 0, 40):
        tag = f"{data['corner']} NDIV write of {bad} in lock"
        await loop.reset(params.model(data, seed=3))
        loop.write(ADDR_NDIV, 16)
        loop.write(ADDR_CTRL, ENABLE)
        record = await loop.run(COLD_LIMIT, until=lambda r: r.lock or r.fail)
        if not findings.check(record.lock, f"{tag}: no lock first"):
            continue
        loop.write(ADDR_NDIV, bad)
        record = await loop.run(8)
        findings.cases += 1
        findings.check(record.fail and record.cause == CAUSE_RATIO and record.ndiv == 16,
                       f"{tag}: fail {record.fail} cause {record.cause} ndiv {record.ndiv}")
    for state, label in ((STATE_SEARCH, "search"), (STATE_ACQUIRE, "fine acquisition"),
                         (STATE_RELOCK, "relock"), ("step", "band stepping")):
        tag = f"{data['corner']} NDIV write of 9 during {label}"
        await loop.reset(params.model(data, seed=4))
        loop.write(ADDR_NDIV, 16)
        loop.write(ADDR_CTRL, ENABLE)
        if state == STATE_RELOCK:
            record = await loop.run(COLD_LIMIT, until=lambda r: r.lock or r.fail)
            loop.write(ADDR_NDIV, 12)
            record = await loop.run(50, until=lambda r: r.state == STATE_RELOCK)
        elif state == "step":
            record = await loop.run(COLD_LIMIT, until=lambda r: r.lock or r.fail)
            loop.mdll.scale_from(loop.mdll.time, 1.0 + 2 * loop.mdll.dco.fine_step(record.band) * 63
                                 / loop.mdll.dco.period(record.band, record.fine))
            before = record.band
            record = await loop.run(COLD_LIMIT, until=lambda r: r.band != before or r.fail)
        else:
            record = await loop.run(COLD_LIMIT, until=lambda r: r.state == state)
        findings.check(record.state == state or state == "step", f"{tag}: never reached the state")
        loop.write(ADDR_NDIV, 9)
        record = await loop.run(COLD_LIMIT + RELOCK_LIMIT, until=lambda r: (r.lock and r.ndiv == 9) or r.fail)
        findings.cases += 1
        findings.check(record.lock and record.ndiv == 9 and not record.fail,
                       f"{tag}: lock {record.lock} ndiv {record.ndiv} fail {record.fail}")


async def impossible(loop, data, findings):
    """Calibration that cannot succeed ends in the right FAIL cause."""
    tag = f"{data['corner']} ring too slow at band 0 for N=16"
    await loop.reset(params.model(data, seed=2, scale=4e-9 / 16 / data["dco"].period(0, 0) * 1.2))
    loop.write(ADDR_NDIV, 16)
    loop.write(ADDR_CTRL, ENABLE)
    record = await loop.run(3 * COLD_LIMIT, until=lambda r: r.fail)
    findings.cases += 1
    findings.check(record.fail and record.cause == CAUSE_RANGE,
                   f"{tag}: fail {record.fail} cause {record.cause} state {record.state}")

    tag = f"{data['corner']} capture flag stuck low"
    await loop.reset(params.model(data, seed=2))
    loop.mdll.capture_stuck = True
    loop.write(ADDR_NDIV, 16)
    loop.write(ADDR_CTRL, ENABLE)
    record = await loop.run(3 * COLD_LIMIT + 2048, until=lambda r: r.fail or r.lock)
    findings.cases += 1
    findings.check(record.fail and record.cause == CAUSE_TIMEOUT,
                   f"{tag}: fail {record.fail} cause {record.cause} lock {record.lock}")


async def reset_outputs(dut, findings):
    """Every output must be known while reset is held and after it is released."""
    names = ("rdata", "band", "fine", "ndiv", "inj_en", "gear", "lock", "fail")
    unknown = 0
    for name in names:
        if not getattr(dut, name).value.is_resolvable:
            unknown += 1
            findings.failures.append(f"reset: {name} is {getattr(dut, name).value} with reset held")
    return unknown


@cocotb.test()
async def logic_bench(dut):
    given = parameters()
    findings = Findings()
    # reset test: inputs known, reset held from time zero, before the first clock edge
    dut.rst_n.value = 0
    for name in ("bb", "capt", "div", "we", "addr", "wdata"):
        getattr(dut, name).value = 0
    await Timer(500, unit="ps")
    unknown = await reset_outputs(dut, findings)

    sets = [params.read(path) for path in given["parameter_files"]]
    loop = Loop(dut, params.model(sets[0]))
    await loop.start()
    for _ in range(3):
        await RisingEdge(dut.clk)
    unknown += await reset_outputs(dut, findings)

    for data in sets:
        for case in given["cases"]:
            await globals()[case](loop, data, findings)
    write_results({"failures": findings.failures, "cases": findings.cases, "reset_unknown": unknown,
                   "missed_injections": findings.missed, "steps": findings.steps,
                   "capture_margin_s": min(findings.margins) if findings.margins else None})
