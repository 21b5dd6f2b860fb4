"""The model bench's figures: cold start, relock and the two gears' bandwidths, with the logic in Icarus."""
import math

import cocotb
import numpy as np

from model import params
from model.cocotb_run import parameters, write_results
from model.harness import Loop
from model.logic_test import ADDR_CTRL, ADDR_NDIV, ENABLE, GEAR_FAST, GEAR_SLOW, PHASES, settled_at
from model.mdll import REFERENCE

COLD_RATIOS = (8, 12, 16)
CHANGES = ((16, 8), (8, 16), (12, 13), (9, 16))
FAST_MHZ = (4, 8, 12, 16, 20, 24, 32, 48)
SLOW_MHZ = (0.1, 0.2, 0.3, 0.4, 0.5, 0.7, 1.0, 1.5)
AMPLITUDE_CODES = 2
LIMIT = 4000


async def lock_at(loop, data, ratio, phase, seed):
    await loop.reset(params.model(data, seed=seed, phase=phase / PHASES))
    loop.write(ADDR_NDIV, ratio)
    loop.write(ADDR_CTRL, ENABLE)
    return await loop.run(LIMIT, until=lambda r: r.lock or r.fail)


async def cold_starts(loop, data, found):
    worst = 0.0
    for ratio in COLD_RATIOS:
        for phase in range(PHASES):
            record = await lock_at(loop, data, ratio, phase, 10 + phase)
            await loop.run(20)
            settled = settled_at(loop.records, data["skew_s"] * 1e12, 0) if record.lock else None
            if settled is None:
                found["problems"].append(f"cold start N={ratio} phase {phase} did not settle")
                return math.nan
            worst = max(worst, settled * REFERENCE)
            found["cold"].append([ratio, phase, settled, record.cycle])
    return worst


async def relocks(loop, data, found):
    worst = 0.0
    for old, new in CHANGES:
        for phase in range(PHASES):
            record = await lock_at(loop, data, old, phase, 20 + phase)
            if not record.lock:
                found["problems"].append(f"relock {old}->{new} phase {phase}: no first lock")
                return math.nan
            start = loop.cycle
            loop.write(ADDR_NDIV, new)
            record = await loop.run(LIMIT, until=lambda r: (r.lock and r.ndiv == new and r.cycle > start + 2)
                                    or r.fail)
            moves = int(loop.dut.search.moves.value)
            await loop.run(20)
            settled = settled_at(loop.records, data["skew_s"] * 1e12, start + 2) if record.lock else None
            if settled is None:
                found["problems"].append(f"relock {old}->{new} phase {phase} did not settle")
                return math.nan
            worst = max(worst, (settled - start) * REFERENCE)
            found["relock"].append([old, new, phase, settled - start, record.cycle - start, moves])
    return worst


def response(codes, frequency):
    """Amplitude of the code's component at the disturbance frequency, one sample a cycle."""
    codes = np.asarray(codes, dtype=float)
    time = np.arange(codes.size) * REFERENCE
    basis = np.column_stack([np.sin(2 * np.pi * frequency * time), np.cos(2 * np.pi * frequency * time),
                             np.ones_like(time)])
    solution, *_ = np.linalg.lstsq(basis, codes, rcond=None)
    return float(np.hypot(solution[0], solution[1]))


def corner_frequency(frequencies, gains):
    """Frequency at which the gain first falls through 1/sqrt(2), interpolated in log frequency."""
    gains = np.asarray(gains, dtype=float)
    below = np.flatnonzero(gains < 1 / math.sqrt(2))
    if below.size == 0 or below[0] == 0:
        return math.nan
    index = below[0]
    low, high = math.log(frequencies[index - 1]), math.log(frequencies[index])
    fraction = (gains[index - 1] - 1 / math.sqrt(2)) / (gains[index - 1] - gains[index])
    return math.exp(low + fraction * (high - low))


async def bandwidth(loop, data, gear, frequencies_mhz, found, name):
    gains = []
    for frequency_mhz in frequencies_mhz:
        record = await lock_at(loop, data, 16, 0, 30)
        if not record.lock:
            found["problems"].append(f"{name} gear: no lock before the disturbance")
            return math.nan
        frequency = frequency_mhz * 1e6
        loop.write(ADDR_CTRL, ENABLE | gear)
        band, fine = record.band, record.fine
        step = loop.mdll.dco.fine_step(band)
        loop.mdll.set_disturbance(AMPLITUDE_CODES * step, frequency)
        # settle over two periods of the disturbance, measure over four
        period_cycles = max(1, int(round(1 / (frequency * REFERENCE))))
        await loop.run(max(200, 2 * period_cycles))
        first = len(loop.records)
        await loop.run(max(400, 4 * period_cycles))
        codes = [r.fine + 63 * (r.band - band) for r in loop.records[first:]]
        gains.append(response(codes, frequency) / AMPLITUDE_CODES)
    found[name] = [[f, g] for f, g in zip(frequencies_mhz, gains)]
    return corner_frequency(list(frequencies_mhz), gains)


@cocotb.test()
async def figures(dut):
    given = parameters()
    data = params.read(given["parameter_file"])
    found = {"cold": [], "relock": [], "problems": []}
    loop = Loop(dut, params.model(data))
    await loop.start()
    results = {"cold_start_us": await cold_starts(loop, data, found) * 1e6,
               "relock_us": await relocks(loop, data, found) * 1e6,
               "fast_bw_mhz": await bandwidth(loop, data, GEAR_FAST, FAST_MHZ, found, "fast"),
               "slow_bw_mhz": await bandwidth(loop, data, GEAR_SLOW, SLOW_MHZ, found, "slow")}
    results.update(found)
    write_results(results)
