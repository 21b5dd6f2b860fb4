"""cocotb harness that closes kolmad_ctrl's loops around the edge-by-edge model.

Each refc edge the harness reads the logic's codes, steps the model through the
reference cycle that follows, and drives back what the analog blocks would: the
detector's decision and the capture flag shortly after the next edge (which the
logic reads one edge later), and div edges at the model's times.
"""
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model.mdll import REFERENCE

PERIOD_PS = int(round(REFERENCE * 1e12))
DRIVE_DELAY_PS = 100
DIV_HIGH_PS = 100


def known(signal):
    return signal.value.is_resolvable


class Record:
    __slots__ = ("cycle", "band", "fine", "ndiv", "inj_en", "lock", "fail", "gear", "state", "cause",
                 "bb", "capt", "deviation", "error", "time")


class Loop:
    def __init__(self, dut, mdll):
        self.dut = dut
        self.mdll = mdll
        self.cycle = 0
        self.writes = []
        self.records = []
        self.started = False

    def set_model(self, mdll):
        self.mdll = mdll

    async def start(self, reset_cycles=4):
        dut = self.dut
        dut.rst_n.value = 0
        dut.bb.value = 0
        dut.capt.value = 0
        dut.div.value = 0
        dut.we.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        cocotb.start_soon(Clock(dut.clk, PERIOD_PS, unit="ps").start())
        for _ in range(reset_cycles):
            await RisingEdge(dut.clk)
        await Timer(DRIVE_DELAY_PS, unit="ps")
        dut.rst_n.value = 1
        self.started = True

    async def reset(self, mdll, cycles=3):
        """Hold reset for a few cycles and start again with a new model."""
        dut = self.dut
        await RisingEdge(dut.clk)
        await Timer(DRIVE_DELAY_PS, unit="ps")
        dut.rst_n.value = 0
        dut.we.value = 0
        dut.bb.value = 0
        dut.capt.value = 0
        self.writes.clear()
        for _ in range(cycles):
            await RisingEdge(dut.clk)
        await Timer(DRIVE_DELAY_PS, unit="ps")
        dut.rst_n.value = 1
        self.mdll = mdll
        self.cycle = 0
        self.records = []

    def write(self, address, data):
        """Queue a register write, sampled at the next edge the harness reaches."""
        self.writes.append((address, data))

    async def _div(self, times, edge_ps, start):
        for time in times:
            wait = int(round((time - start) * 1e12)) + edge_ps - int(get_sim_time("ps"))
            if wait > 0:
                await Timer(wait, unit="ps")
            self.dut.div.value = 1
            await Timer(DIV_HIGH_PS, unit="ps")
            self.dut.div.value = 0

    async def step(self):
        dut = self.dut
        await RisingEdge(dut.clk)
        await ReadOnly()
        edge_ps = int(get_sim_time("ps"))
        record = Record()
        record.cycle = self.cycle
        record.time = self.mdll.time
        record.band = int(dut.band.value)
        record.fine = int(dut.fine.value)
        record.ndiv = int(dut.ndiv.value)
        record.inj_en = int(dut.inj_en.value)
        record.lock = int(dut.lock.value)
        record.fail = int(dut.fail.value)
        record.gear = int(dut.gear.value)
        record.state = int(dut.control.state.value)
        record.cause = int(dut.control.cause.value)
        start = self.mdll.time
        bb, capt, div_edges, deviation = self.mdll.step(record.band, record.fine, record.ndiv, record.inj_en)
        record.bb, record.capt, record.deviation = bb, capt, deviation
        record.error = self.mdll.error
        await Timer(DRIVE_DELAY_PS, unit="ps")
        dut.we.value = 0
        if self.writes:
            address, data = self.writes.pop(0)
            dut.addr.value = address
            dut.wdata.value = data
            dut.we.value = 1
        if div_edges:
            cocotb.start_soon(self._div(div_edges, edge_ps, start))
        # the decision of the reference edge that ends this cycle, read one edge after it
        cocotb.start_soon(self._decision(bb, capt))
        self.records.append(record)
        self.cycle += 1
        return record

    async def _decision(self, bb, capt):
        await Timer(PERIOD_PS, unit="ps")
        self.dut.bb.value = bb
        self.dut.capt.value = capt

    async def run(self, cycles, until=None):
        """Step up to cycles reference cycles, or until until(record) is true."""
        for _ in range(cycles):
            record = await self.step()
            if until is not None and until(record):
                return record
        return self.records[-1] if self.records else None
