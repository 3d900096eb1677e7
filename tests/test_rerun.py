# ----------------------------------------------------------------------------
# test_rerun.py  --  a block deck stopped by too small a timestep runs again
# ----------------------------------------------------------------------------
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from dalreso import converter, model, ngspice  # noqa: E402


def test_strict_deck_drops_xtrtol_only():
    deck = "* t\n.option method=gear reltol=1e-4 xtrtol=3\nr1 a 0 1k\n"
    assert converter.strict_deck(deck) == "* t\n.option method=gear reltol=1e-4\nr1 a 0 1k\n"
    assert converter.strict_deck("* t\n.option reltol=1e-4\n") is None


def test_strict_deck_sets_plain_trtol_to_one():
    deck = "* t\n.option method=gear reltol=1e-4 trtol=3\nr1 a 0 1k\n"
    assert converter.strict_deck(deck) == "* t\n.option method=gear reltol=1e-4 trtol=1\nr1 a 0 1k\n"
    assert converter.strict_deck("* t\n.option reltol=1e-4 trtol=1\n") is None
    assert converter.strict_deck("* t\n.option reltol=1e-4 trtol=12\n").endswith("trtol=1\n")


def test_deck_that_holds_the_firings_is_not_run_again():
    deck = "* t\n.option method=gear reltol=1e-4 xtrtol=7\nvdecide decide 0 pwl(0 0 1n 1)\n"
    assert converter.strict_deck(deck) is None
    assert converter.strict_deck(deck.replace("vdecide", "vother")) is not None


def test_converter_segment_stop_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(ngspice, "run", fake_run({"seg": "Timestep too small; time = 1e-6"}))
    deck = ".option reltol=1e-4 xtrtol=7\nvdecide decide 0 pwl(0 0 1n 1)\n* seg\n"
    with pytest.raises(ngspice.SimulationError):
        converter.run_segments([(deck, tmp_path / "a", "transient")])


def test_block_deck_runs_again_at_trtol_one():
    deck = model.block_deck("slice_slow", "header.spice", "cells.spice")
    strict = converter.strict_deck(deck)
    assert strict is not None
    assert "trtol=7" not in strict and "trtol=3" not in strict
    assert "trtol=1" in strict


def test_block_deck_with_firing_breakpoints_is_not_run_again():
    deck = model.block_deck("comp_offset", "header.spice", "cells.spice")
    assert "vdecide " in deck
    assert converter.strict_deck(deck) is None


def fake_run(failures):
    """ngspice.run stand-in: decks named in failures stop with the given log."""
    def run(text, folder, name, timeout_s=1800):
        for marker, log in failures.items():
            if marker in text and "xtrtol" in text:
                raise ngspice.SimulationError("%s stopped" % name, log, 5.0)
        return {"value": 1.0 if "xtrtol" in text else 2.0}, 10.0
    return run


def test_timestep_failure_reruns_strict(monkeypatch, tmp_path):
    monkeypatch.setattr(ngspice, "run", fake_run({"seg2": "Timestep too small; time = 1e-6"}))
    deck = ".option reltol=1e-4 xtrtol=3\n"
    jobs = [(deck + "* seg1\n", tmp_path / "a", "transient"),
            (deck + "* seg2\n", tmp_path / "b", "transient")]
    results, cpu, reruns = converter.run_segments(jobs)
    assert [r["value"] for r in results] == [1.0, 2.0]
    assert reruns == 1
    assert cpu == 10.0 + 10.0 + 5.0


def test_other_failure_is_not_rerun(monkeypatch, tmp_path):
    monkeypatch.setattr(ngspice, "run", fake_run({"seg2": "Error: unknown model"}))
    deck = ".option reltol=1e-4 xtrtol=3\n"
    jobs = [(deck + "* seg1\n", tmp_path / "a", "transient"),
            (deck + "* seg2\n", tmp_path / "b", "transient")]
    with pytest.raises(ngspice.SimulationError):
        converter.run_segments(jobs)


def test_strict_failure_is_not_rerun_again(monkeypatch, tmp_path):
    def run(text, folder, name, timeout_s=1800):
        raise ngspice.SimulationError("stopped", "Timestep too small", 1.0)
    monkeypatch.setattr(ngspice, "run", run)
    jobs = [(".option reltol=1e-4 xtrtol=3\n", tmp_path / "a", "transient")]
    with pytest.raises(ngspice.SimulationError):
        converter.run_segments(jobs)
