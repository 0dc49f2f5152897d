"""Solver retries and ends of the oscillator transient."""

import pytest

from tiltrim import oscillator, sim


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
    decks = script(monkeypatch, ["Timestep too small", "Timestep too small", None, None])
    plot = sim.oscillator("probe", sim.Codes(), 1.2, 27.0, 100)
    assert [name for name, _ in decks] == ["probe", "probe_retry1", "probe_retry2"]
    assert "option method=gear reltol=1e-3 abstol=1e-14 chgtol=1e-16 klu trtol=1\n" in decks[0][1]
    assert "option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 klu trtol=1\n" in decks[1][1]
    assert "option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 trtol=1\n" in decks[2][1]
    assert plot["path"].name == "probe_retry2.raw"


def test_other_errors_are_not_retried(bench, monkeypatch):
    decks = script(monkeypatch, ["undefined parameter", None, None])
    with pytest.raises(sim.SimulationError, match="undefined parameter"):
        sim.oscillator("probe", sim.Codes(), 1.2, 27.0, 100)
    assert len(decks) == 1


def test_stall_with_every_solver_fails(bench, monkeypatch):
    decks = script(monkeypatch, ["Timestep too small"] * 4)
    with pytest.raises(sim.SimulationError, match="Timestep too small"):
        sim.oscillator("probe", sim.Codes(), 1.2, 27.0, 100)
    assert len(decks) == len(sim.attempts(sim.PERIOD_RELTOL)) == 4


def test_fine_runs_start_at_the_first_fallback(bench, monkeypatch):
    decks = script(monkeypatch, ["Timestep too small", None])
    sim.oscillator("probe", sim.Codes(), 1.2, 27.0, 100, reltol=sim.RELTOL)
    assert "option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 klu trtol=1\n" in decks[0][1]
    assert "option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 trtol=1\n" in decks[1][1]
    assert len(sim.attempts(sim.RELTOL)) == len(sim.SOLVERS)


def test_run_ends_at_the_last_edge(bench, monkeypatch):
    decks = script(monkeypatch, ["Timestep too small", None])
    sim.oscillator("probe", sim.Codes(), 1.08, 27.0, 256.5, edges=7)
    for _, text in decks:
        lines = text.splitlines()
        assert lines.index("stop when v(clk) ge 0.54") < lines.index("tran 20n 256.5u 0 500n uic")
        assert "while rises lt 7" in lines
        assert lines.count("if time[length(time) - 1] ge 0.000256499") == 2
        assert lines.count("resume") == 2


def test_rippled_run_halts_once(bench, monkeypatch):
    decks = script(monkeypatch, [None])
    sim.oscillator("probe", sim.Codes(), 1.2, 27.0, 388.5, ripple_vpp=0.05, after_us=330.25)
    lines = decks[0][1].splitlines()
    assert lines.index("stop when v(clk) ge 0.6 when time gt 0.00033025") < lines.index("tran 20n 388.5u 0 500n uic")
    assert "resume" not in lines


def test_rippled_run_is_not_resumed(bench, monkeypatch):
    decks = script(monkeypatch, [None])
    with pytest.raises(sim.SimulationError, match="rippled"):
        sim.oscillator("probe", sim.Codes(), 1.2, 27.0, 388.5, ripple_vpp=0.05, edges=11)
    assert decks == []


def test_run_without_an_end_goes_to_its_stop_time(bench, monkeypatch):
    decks = script(monkeypatch, [None])
    sim.oscillator("probe", sim.Codes(), 1.2, 27.0, 1500)
    assert "stop when" not in decks[0][1] and "resume" not in decks[0][1]
    assert "tran 20n 1500u 0 500n uic" in decks[0][1]


def test_readings_end_at_their_last_edge(monkeypatch):
    class Measured(Exception):
        pass

    def measure(plot, vdd):
        raise Measured

    calls = []
    monkeypatch.setattr(oscillator.sim, "oscillator", lambda *args, **kwargs: calls.append(kwargs))
    monkeypatch.setattr(oscillator.measure, "oscillator", measure)
    for ripple_vpp, after_us in ((0.0, None), (0.05, 330.25)):
        with pytest.raises(Measured):
            oscillator.run("probe", sim.Codes(), 1.2, 27.0, 4, ripple_vpp=ripple_vpp, after_us=after_us)
    assert calls == [{"edges": 7, "after_us": None, "reltol": "1e-3"}, {"edges": None, "after_us": 330.25, "reltol": "1e-3"}]
