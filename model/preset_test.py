"""The logic around the model from preset codes, as in the loop bench's settling run."""
import cocotb

from model.cocotb_run import parameters, write_results
from model.harness import Loop
from model.local import LocalDco
from model.mdll import Mdll

ADDR_FINE_OVR = 3


@cocotb.test()
async def settle(dut):
    given = parameters()
    dco = LocalDco(given["band"], given["periods"])
    mdll = Mdll(dco, skew=given["skew_s"], capture_limit=given["capture_limit_s"], noise=0.0, seed=1)
    loop = Loop(dut, mdll)
    # the logic comes out of reset enabled with both overrides on, as in the
    # loop bench's d_cosim host, and the fine override is released at edge 3
    await loop.start()
    await loop.run(1)
    loop.write(ADDR_FINE_OVR, given["fine"])
    deviations, codes = [], []
    while len(deviations) < given["intervals"] and loop.cycle < 4 * given["intervals"]:
        record = await loop.step()
        if record.deviation is not None:
            deviations.append(record.deviation)
            codes.append(record.fine)
    write_results({"deviation_s": deviations, "codes": codes})
