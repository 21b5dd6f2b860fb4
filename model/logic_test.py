"""Self-checking logic bench: kolmad_ctrl closed around the model at tt, ss and ff.

Each case resets the logic, runs a sequence against the model fitted at a
corner, and records what it finds wrong. Results go to results.json with every
failure named; the bench counts them.
"""
import cocotb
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


class Findings:
    def __init__(self):
        self.failures = []
        self.cases = 0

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


async def drift(loop, data, findings):
    """A slow period ramp in lock runs the code to a rail; the band steps, lock drops
    while the fast gear runs, and comes back."""
    for sign in (1, -1):
        tag = f"{data['corner']} drift {'slower' if sign > 0 else 'faster'}"
        await loop.reset(params.model(data, seed=5))
        loop.write(ADDR_NDIV, 16)
        loop.write(ADDR_CTRL, ENABLE)
        record = await loop.run(COLD_LIMIT, until=lambda r: r.lock or r.fail)
        if not findings.check(record.lock, f"{tag}: no lock before the ramp"):
            continue
        band = record.band
        # a fifth of the slow gear's slew, one code in 320 cycles
        rate = loop.mdll.dco.fine_step(band) / 320 / REFERENCE
        loop.mdll.drift_per_s = sign * rate / loop.mdll.dco.period(band, record.fine)
        loop.mdll.drift_from = loop.mdll.time
        first = len(loop.records)
        # a slower ring steps to a faster band, and a faster ring to a slower one
        wanted = (lambda r: r.band < band) if sign > 0 else (lambda r: r.band > band)
        record = await loop.run(25000, until=lambda r: wanted(r) or r.fail)
        findings.cases += 1
        if not findings.check(wanted(record) and not record.fail,
                              f"{tag}: no band step from {band} (band {record.band}, fail {record.fail} "
                              f"cause {record.cause})"):
            continue
        await loop.run(600)
        records = loop.records[first:]
        findings.check(not records[-1].fail, f"{tag}: ended in FAIL cause {records[-1].cause}")
        findings.check(false_locks(records, data["skew_s"] * 1e12) == 0,
                       f"{tag}: lock flag high outside the lock band")
        findings.check(records[-1].lock, f"{tag}: no lock 600 cycles after the band step")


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
    write_results({"failures": findings.failures, "cases": findings.cases, "reset_unknown": unknown})
