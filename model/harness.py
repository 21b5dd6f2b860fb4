"""cocotb harness that closes kolmad_ctrl's loops around the edge-by-edge model.

Each refc edge the harness reads the logic's codes, steps the model through the
reference cycle that follows, and drives back what the analog blocks would: the
detector's decision and the capture flag shortly after the next edge (which the
logic reads one edge later), and div edges at the model's times.
"""
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer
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
    """The logic closed around the model, one reference cycle a step.

    Time must move on only through start, step, run and reset, because the
    detector's decision of one cycle is driven with the writes of the next.
    """

    def __init__(self, dut, mdll):
        self.dut = dut
        self.mdll = mdll
        self.cycle = 0
        self.writes = []
        self.records = []
        self.started = False
        self.outputs = [dut.band, dut.fine, dut.ndiv, dut.inj_en, dut.lock, dut.fail, dut.gear,
                        dut.control.state, dut.control.cause]
        self.edge = RisingEdge(dut.clk)
        self.delay = Timer(DRIVE_DELAY_PS, unit="ps")
        self.period = Timer(PERIOD_PS, unit="ps")
        self.driven = {}
        # bb and capt of the last step with the time they are due
        self.decision = None

    def set_model(self, mdll):
        self.mdll = mdll

    def _drive(self, name, value):
        # an input is written only when it changes, which spares the simulator a write phase
        if self.driven.get(name) != value:
            self.driven[name] = value
            getattr(self.dut, name).value = value

    def _due(self, now_ps):
        """The last step's decision, which must fall due now."""
        decision, self.decision = self.decision, None
        if decision is not None and decision[0] != now_ps:
            raise RuntimeError("the loop must be stepped every reference cycle between resets")
        return decision

    async def start(self, reset_cycles=4):
        dut = self.dut
        for name in ("rst_n", "bb", "capt", "div", "we", "addr", "wdata"):
            self._drive(name, 0)
        # the clock toggles inside the simulator, not in a Python task
        Clock(dut.clk, PERIOD_PS, unit="ps", impl="gpi").start()
        for _ in range(reset_cycles):
            await self.edge
        await Timer(DRIVE_DELAY_PS, unit="ps")
        self._drive("rst_n", 1)
        self.started = True

    async def reset(self, mdll, cycles=3):
        """Hold reset for a few cycles and start again with a new model."""
        await self.edge
        await self.delay
        # the last decision falls due now, and reset's values take its place
        self._due(int(get_sim_time("ps")))
        self._drive("rst_n", 0)
        self._drive("we", 0)
        self._drive("bb", 0)
        self._drive("capt", 0)
        self.writes.clear()
        for _ in range(cycles):
            await self.edge
        await self.delay
        self._drive("rst_n", 1)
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
        # A step that follows another waits one period from it, which is the next edge
        # plus the drive delay.
        if self.decision is None:
            await self.edge
            await self.delay
        else:
            await self.period
        now_ps = int(get_sim_time("ps"))
        edge_ps = now_ps - DRIVE_DELAY_PS
        # The outputs are read with the writes, 100 ps after the edge. They have held
        # since the edge, because the other inputs move only after this read and div
        # reaches them only through refc flops.
        record = Record()
        record.cycle = self.cycle
        record.time = self.mdll.time
        (record.band, record.fine, record.ndiv, record.inj_en, record.lock, record.fail, record.gear,
         record.state, record.cause) = [int(output.value) for output in self.outputs]
        start = self.mdll.time
        bb, capt, div_edges, deviation = self.mdll.step(record.band, record.fine, record.ndiv, record.inj_en)
        record.bb, record.capt, record.deviation = bb, capt, deviation
        record.error = self.mdll.error
        # the decision of the reference edge that ended the last cycle, read one edge after it
        decision = self._due(now_ps)
        if decision is not None:
            self._drive("bb", decision[1])
            self._drive("capt", decision[2])
        if self.writes:
            address, data = self.writes.pop(0)
            self._drive("addr", address)
            self._drive("wdata", data)
            self._drive("we", 1)
        else:
            self._drive("we", 0)
        if div_edges:
            cocotb.start_soon(self._div(div_edges, edge_ps, start))
        self.decision = (edge_ps + PERIOD_PS + DRIVE_DELAY_PS, bb, capt)
        self.records.append(record)
        self.cycle += 1
        return record

    async def run(self, cycles, until=None):
        """Step up to cycles reference cycles, or until until(record) is true."""
        for _ in range(cycles):
            record = await self.step()
            if until is not None and until(record):
                return record
        return self.records[-1] if self.records else None
