"""Retries of the ngspice runner."""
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
            raise outcome
        return outcome
    return run


def test_retries_only_a_timestep_stop(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(spice, "run", fake_run([spice.TimestepStop("stop"), "log"], calls))
    log, step = spice.run_with_retries(lambda step: f"cap {step}", tmp_path, 1e-9, (2e-12, 1e-12))
    assert (log, step) == ("log", 1e-12)
    assert calls == ["cap 2e-12", "cap 1e-12"]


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
