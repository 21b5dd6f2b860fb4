"""Logic testbenches in Icarus."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import cosim  # noqa: E402

BENCHES = ROOT / "tests" / "rtl"
NAMES = ["tb_latency", "tb_gear", "tb_ndiv", "tb_reset", "tb_loop_host", "tb_band_step", "tb_relock", "tb_divider"]


def test_every_bench_is_listed():
    assert sorted(path.stem for path in BENCHES.glob("tb_*.sv")) == sorted(NAMES)


@pytest.mark.parametrize("name", NAMES)
def test_bench(name, tmp_path):
    target = tmp_path / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-I", str(BENCHES), "-s", name, "-o", str(target)]
    command += [str(path) for path in cosim.sources()] + [str(BENCHES / f"{name}.sv")]
    built = subprocess.run(command, capture_output=True, text=True)
    log = built.stdout + built.stderr
    assert built.returncode == 0, log
    # An unresolved name in a port connection becomes a new wire with only a warning.
    assert not re.search(r"implicit definition", log), log

    ran = subprocess.run(["vvp", "-n", str(target)], capture_output=True, text=True, timeout=300)
    output = ran.stdout + ran.stderr
    assert ran.returncode == 0, output
    assert not re.search(r"(?m)^(FAIL|ERROR)", output), output
    assert re.search(rf"(?m)^PASS {name}$", output), output
