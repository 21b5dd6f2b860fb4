"""Build kolmad_ctrl in Icarus and run a cocotb test module against the model."""
import json
import os
import re
import shutil
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / name for name in (
    "kolmad_pkg.sv", "divider.sv", "div_counter.sv", "band_search.sv", "band_step.sv", "lock_detect.sv",
    "sequencer.sv", "fine_loop.sv", "regs.sv", "kolmad_ctrl.sv")]


class ModelError(RuntimeError):
    pass


def run(module, parameters, folder, testcase=None, hdl_parameters=None):
    """Run cocotb test module `module` (in model/) with parameters as JSON; return its results.

    The test writes its results to results.json in the folder. A missing tool, a
    failed build, a crashed test or a missing result fails.
    """
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise ModelError("iverilog and vvp must be on PATH")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise ModelError("cocotb is not installed") from error
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "parameters.json").write_text(json.dumps(parameters))
    result_file = folder / "results.json"
    if result_file.exists():
        result_file.unlink()
    runner = get_runner("icarus")
    build = folder / "build"
    runner.build(sources=RTL, hdl_toplevel="kolmad_ctrl", build_dir=build, timescale=("1ps", "1ps"),
                 build_args=["-g2012"], always=True, log_file=folder / "build.log",
                 parameters=dict(hdl_parameters or {}))
    log = (folder / "build.log").read_text(errors="replace") if (folder / "build.log").exists() else ""
    if re.search(r"(?i)implicit definition|error", log):
        raise ModelError(f"the logic did not build cleanly, see {folder / 'build.log'}")
    # the runner passes this process's sys.path to the test as its PYTHONPATH
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    environment = {"KOLMAD_PARAMETERS": str(folder / "parameters.json"),
                   "KOLMAD_RESULTS": str(result_file),
                   "COCOTB_RANDOM_SEED": "1"}
    xml = runner.test(hdl_toplevel="kolmad_ctrl", test_module=f"model.{module}", build_dir=build,
                      test_dir=folder, extra_env=environment, testcase=testcase,
                      log_file=folder / "test.log", results_xml=folder / "results.xml")
    if not result_file.exists():
        raise ModelError(f"the cocotb run wrote no results, see {folder / 'test.log'}")
    results = json.loads(result_file.read_text())
    crashed = [case.get("name") for case in ElementTree.parse(xml).iter("testcase")
               if case.find("error") is not None or case.find("failure") is not None]
    if crashed:
        raise ModelError(f"cocotb test {', '.join(crashed)} crashed, see {folder / 'test.log'}")
    return results


def parameters():
    """The parameters of the running cocotb test."""
    return json.loads(Path(os.environ["KOLMAD_PARAMETERS"]).read_text())


def write_results(results):
    Path(os.environ["KOLMAD_RESULTS"]).write_text(json.dumps(results, indent=1))


if __name__ == "__main__":
    print(json.dumps(run(sys.argv[1], json.loads(sys.argv[2]), sys.argv[3]), indent=1))
