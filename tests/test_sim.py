"""Solver retries of the oscillator transient."""

import pytest

from tiltrim import sim


@pytest.fixture
def bench(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* models\n.temp 27\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setattr(sim.raw, "read", lambda path: {"path": path})
    return tmp_path


def script(monkeypatch, outcomes):
    decks = []

    def run(name, text):
        decks.append((name, text))
        outcome = outcomes[len(decks) - 1]
        if outcome:
            raise sim.SimulationError(f"{name}: ngspice failed ({outcome}); see {name}.log")
        return ""

    monkeypatch.setattr(sim, "run", run)
    return decks


def test_first_solver_that_runs_is_used(bench, monkeypatch):
    decks = script(monkeypatch, ["Timestep too small", None, None])
    plot = sim.oscillator("probe", sim.Codes(), 1.2, 27.0, 100)
    assert [name for name, _ in decks] == ["probe", "probe_retry1"]
    assert "option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 trtol=1\n" in decks[1][1]
    assert plot["path"].name == "probe_retry1.raw"


def test_other_errors_are_not_retried(bench, monkeypatch):
    decks = script(monkeypatch, ["undefined parameter", None, None])
    with pytest.raises(sim.SimulationError, match="undefined parameter"):
        sim.oscillator("probe", sim.Codes(), 1.2, 27.0, 100)
    assert len(decks) == 1


def test_stall_with_every_solver_fails(bench, monkeypatch):
    decks = script(monkeypatch, ["Timestep too small"] * 3)
    with pytest.raises(sim.SimulationError, match="Timestep too small"):
        sim.oscillator("probe", sim.Codes(), 1.2, 27.0, 100)
    assert len(decks) == len(sim.SOLVERS)
