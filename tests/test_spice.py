"""The ngspice runner: retries, and the CPU time it reports."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import spice  # noqa: E402


def fake_run(outcomes, calls):
    def run(deck, folder, tstop=None):
        calls.append(deck)
        outcome = outcomes[len(calls) - 1]
        if isinstance(outcome, Exception):
            (folder / "ngspice.log").write_text(f"{spice.CPU_LINE}{len(calls) * 10.5}\n")
            raise outcome
        return outcome
    return run


def test_retries_only_a_timestep_stop(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(spice, "run", fake_run([spice.TimestepStop("stop"), "log"], calls))
    log, step = spice.run_with_retries(lambda step: f"cap {step}", tmp_path, 1e-9, (2e-12, 1e-12))
    assert step == 1e-12
    assert log.startswith("log")
    assert calls == ["cap 2e-12", "cap 1e-12"]
    # the stopped run's CPU is carried into the log that is returned
    assert (tmp_path / "ngspice_stopped0.log").exists()
    assert spice.cpu_seconds(log + f"{spice.CPU_LINE}2.0\n")[0] == pytest.approx(12.5)


def test_other_failures_are_not_retried(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(spice, "run", fake_run([spice.SimulationError("exited 1"), "log"], calls))
    with pytest.raises(spice.SimulationError, match="exited 1"):
        spice.run_with_retries(lambda step: f"cap {step}", tmp_path, 1e-9, (2e-12, 1e-12))
    assert len(calls) == 1


def test_last_stop_is_raised(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(spice, "run", fake_run([spice.TimestepStop("a"), spice.TimestepStop("b")], calls))
    with pytest.raises(spice.TimestepStop, match="b"):
        spice.run_with_retries(lambda step: f"cap {step}", tmp_path, 1e-9, (2e-12, 1e-12))


LOG = ("Total analysis time (seconds) = 30.0\n"
       "Accepted timepoints = 1234\n"
       f"{spice.CPU_LINE}12.5\n")


def test_cpu_is_the_runner_line_not_ngspice_elapsed_time():
    assert spice.cpu_seconds(LOG) == (12.5, 1234)


@pytest.mark.parametrize("log", [
    "Total analysis time (seconds) = 30.0\nAccepted timepoints = 1234\n",
    f"Accepted timepoints = 1234\n{spice.CPU_LINE}twelve\n",
    "",
])
def test_missing_or_garbled_cpu_line_fails(log):
    with pytest.raises(spice.SimulationError, match="CPU line"):
        spice.cpu_seconds(log)


def test_run_appends_its_cpu_time(tmp_path):
    import time
    deck = """cpu line check
V1 a 0 pwl(0 0 1n 1)
R1 a b 1k
C1 b 0 1p
.control
tran 1p 5n
wrdata end.txt v(b)
rusage all
.endc
.end
"""
    started = time.time()
    log = spice.run(deck, tmp_path, tstop=5e-9)
    wall = time.time() - started
    assert log.rstrip().splitlines()[-1].startswith(spice.CPU_LINE)
    cpu, points = spice.cpu_seconds(log)
    assert 0 <= cpu <= wall + 0.05
    assert points > 0


def test_wired_corner_doubles_the_wires_only(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("CORNER", "ss_w2")
    assert spice.corner_settings("ss_w2")["params"] == {"cspread": 1.1, "rspread": 1.15, "wirescale": 2.0}
    assert spice.corner_settings("ss")["params"]["wirescale"] == 1.0
    text = spice.header()
    assert "7nm_SS.pm" in text and ".temp 125" in text and ".param wirescale=2.0" in text
    assert spice.vdd() == pytest.approx(0.665)


def test_unknown_corner_fails():
    with pytest.raises(spice.SimulationError, match="nokit"):
        spice.corner_settings("nokit")


def test_solvers_drop_klu_once_every_cap_stopped(monkeypatch, tmp_path):
    calls = []
    outcomes = [spice.TimestepStop("a"), spice.TimestepStop("b"), "log"]
    monkeypatch.setattr(spice, "run", fake_run(outcomes, calls))
    log, step = spice.run_with_solvers(lambda step: f".options rshunt=1e9 klu\ncap {step}", tmp_path, 1e-9,
                                       (2e-12, 1e-12))
    assert log.startswith("log")
    assert step == 2e-12
    assert ["klu" in deck for deck in calls] == [True, True, False]


def test_solvers_keep_klu_when_a_cap_runs(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(spice, "run", fake_run(["log"], calls))
    spice.run_with_solvers(lambda step: f".options rshunt=1e9 klu\ncap {step}", tmp_path, 1e-9, (2e-12,))
    assert calls == [".options rshunt=1e9 klu\ncap 2e-12"]


def test_solvers_raise_when_neither_solver_runs(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(spice, "run", fake_run([spice.TimestepStop("a"), spice.TimestepStop("b")], calls))
    with pytest.raises(spice.TimestepStop):
        spice.run_with_solvers(lambda step: f".options rshunt=1e9 klu\ncap {step}", tmp_path, 1e-9, (2e-12,))
    assert len(calls) == 2
