# ----------------------------------------------------------------------------
# test_converter_decks.py  --  idle state, decks and decision breakpoints
# ----------------------------------------------------------------------------
import pathlib
import re
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from dalreso import converter, ngspice  # noqa: E402

RAW = """Title: * idle state
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(xadc.xcore.topp)\tvoltage
\t2\tv(vdda)\tvoltage
\t3\tv(n.xadc.xm1.nsg13_lv_nmos#gp)\tvoltage
\t4\ti(vdda)\tcurrent
Values:
 0\t1.0e-06
\t0.40
\t1.20
\t0.30
\t-1e-06
 1\t1.5e-06
\t0.4995
\t1.20
\t0.31
\t-2e-06
"""


# ---- raw file
def test_read_raw_takes_the_last_point():
    voltages = converter.read_raw(RAW)
    assert voltages == {"xadc.xcore.topp": 0.4995, "vdda": 1.2,
                        "n.xadc.xm1.nsg13_lv_nmos#gp": 0.31}


def test_read_raw_fails_on_a_short_point():
    with pytest.raises(ValueError):
        converter.read_raw(RAW.rstrip().rsplit("\n", 1)[0] + "\n")


def test_read_raw_fails_on_another_file():
    with pytest.raises(ValueError):
        converter.read_raw("Circuit: * converter transient\nNo. of Data Rows : 10\n")


# ---- .ic lines
def test_idle_state_keeps_only_the_macro_nets():
    voltages = {"xadc.xcore.topp": 0.4995, "xadc.xcore.xslice8.vcm_g": 1.262, "vrp": 0.9993,
                "vdda": 1.2, "ctl_up8": 0.0, "vrp_pin": 1.0, "dout3": 1.2,
                "n.xadc.xm1.nsg13_lv_nmos#gp": 0.3, "xadc.xcore.xslice8.xboost.1": 1.26}
    text = converter.idle_state_text(voltages, "tt")
    nets = re.findall(r"^\.ic v\(([^)]+)\)=(\S+)$", text, re.M)
    assert nets == [("vrp", "0.9993"), ("xadc.xcore.topp", "0.4995"),
                    ("xadc.xcore.xslice8.vcm_g", "1.262")]
    assert text.splitlines()[1].startswith("* tt.ic")


def test_idle_state_without_converter_nets_fails():
    with pytest.raises(ValueError):
        converter.idle_state_text({"vdda": 1.2, "vrp": 1.0}, "tt")


def test_missing_idle_state_stops():
    with pytest.raises(ngspice.SimulationError):
        converter.idle_state_path("no_such_corner")


def test_idle_state_of_other_subcircuits_stops(monkeypatch, tmp_path):
    (tmp_path / "tt.ic").write_text("* spice sources 0123456789abcdef\n.ic v(xadc.xcore.topp)=0.5\n")
    monkeypatch.setattr(converter, "IDLE_DIR", tmp_path)
    with pytest.raises(ngspice.SimulationError):
        converter.idle_state_path("tt")
    text = converter.idle_state_text({"xadc.xcore.topp": 0.5}, "tt")
    (tmp_path / "tt.ic").write_text(text)
    assert converter.idle_state_path("tt") == tmp_path / "tt.ic"


def test_every_corner_has_an_idle_state():
    for corner in ("tt", "slow_cold", "fast_hot"):
        text = converter.idle_state_path(corner).read_text()
        assert "v(xadc.xcore.topp)=" in text and "v(xadc.xcore.resa8)=" in text
        assert not re.search(r"v\((vdda|ctl_\w+|\w+_pin)\)", text)


# ---- decks
def test_idle_deck_has_no_uic_and_no_ramp():
    deck = converter.transient_deck("h.spice", "n.spice", [], "0", ["v(drdy)"],
                                    [converter.tran_line(1e-6, uic=False)], idle="tt")
    assert ".param slow_pin=0 powered=1 release=2.5e-08" in deck
    assert ".include %s" % converter.idle_state_path("tt") in deck
    assert re.search(r"^tran 0\.5n 1e-06 0 2e-09$", deck, re.M)


def test_power_up_deck_ramps_with_uic():
    deck = converter.transient_deck("h.spice", "n.spice", [], "0", ["v(drdy)"],
                                    [converter.tran_line(1e-6)])
    assert ".param slow_pin=0 powered=0 release=4e-07" in deck
    assert ".ic " not in deck and ".include %s" % converter.IDLE_DIR not in deck
    assert re.search(r"^tran 0\.5n 1e-06 0 2e-09 uic$", deck, re.M)


def test_first_conversion_of_each_start():
    assert converter.first_start(None) == pytest.approx(406.25e-9)
    assert converter.first_start("tt") == pytest.approx(31.25e-9)
    starts, end = converter.conversion_starts([False, True], converter.first_start("tt"))
    assert starts == [(pytest.approx(31.25e-9), pytest.approx(0.5e-6)),
                      (pytest.approx(531.25e-9), pytest.approx(4e-6))]
    assert end == pytest.approx(4.53125e-6)


def test_step_deck_measures_a_then_b_from_the_idle_state():
    deck = converter.step_deck("h.spice", "n.spice", "tt")
    assert deck.count("\n.end\n") == 1 and " uic" not in deck
    assert ".include %s" % converter.idle_state_path("tt") in deck
    times = {name: float(at) for name, at in
             re.findall(r"^meas tran (step_[ab]\d) find top at=(\S+)$", deck, re.M)}
    assert sorted(times) == sorted("step_%s%d" % (label, n) for label in "ab" for n in range(10))
    conversion = converter.conversion_s(False)
    first = converter.IDLE_START_S + conversion
    assert times["step_a0"] == pytest.approx(first + 6.5 * converter.CLOCK_S - 0.3e-9)
    assert times["step_b9"] == pytest.approx(first + conversion + 15.5 * converter.CLOCK_S - 0.3e-9)


def test_step_deck_needs_a_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(KeyError):
        converter.step_deck("h.spice", "n.spice")


def test_measured_steps_known_answer():
    # bit 8 by 0.44 V and bit 0 by 1.7 mV, each shifted by +2 mV
    sizes = [0.44 / 2 ** n for n in range(9)]
    sizes[-1] = 1.7e-3
    shift = 2e-3
    measures, top_a, top_b = {}, 1e-6, 1e-6
    measures["step_a0"], measures["step_b0"] = top_a, top_b
    for n, (size, down) in enumerate(zip(sizes, converter.STEP_PATTERNS[1]), 1):
        sign = -1 if down else 1
        top_a += sign * size + shift
        top_b += -sign * size + shift
        measures["step_a%d" % n], measures["step_b%d" % n] = top_a, top_b
    made, shifts = converter.measured_steps(measures)
    assert made == pytest.approx(sizes, abs=1e-12)
    assert shifts == pytest.approx([shift] * 9, abs=1e-12)


def test_measured_steps_missing_measure_fails():
    measures = {"step_%s%d" % (label, n): 0.0 for label in "ab" for n in range(10)}
    del measures["step_b4"]
    with pytest.raises(ngspice.SimulationError):
        converter.measured_steps(measures)


# ---- decision breakpoints
def test_firing_edges_in_both_modes():
    conversions, _ = converter.conversion_starts([False, True], converter.IDLE_START_S)
    edges = converter.firing_edges(conversions)
    assert len(edges) == 20
    clock = converter.CLOCK_S
    assert edges[0] == pytest.approx(converter.IDLE_START_S + 6.5 * clock)
    assert edges[9] == pytest.approx(converter.IDLE_START_S + 15.5 * clock)
    slow_start = converter.IDLE_START_S + 16 * clock
    assert edges[10] == pytest.approx(slow_start + (6 * 8 + 7.5) * clock)
    assert edges[19] == pytest.approx(slow_start + (15 * 8 + 7.5) * clock)


def test_decision_breaks_every_corner_after_each_edge():
    line = converter.decision_breaks([100e-9, 131.25e-9])
    assert line.startswith("vdecide decide 0 pwl(0 0 ")
    values = [float(v) for v in line[line.index("(") + 1:-1].split()]
    times, levels = values[2::2], values[3::2]
    assert len(times) == 42
    assert times[0] == pytest.approx(101e-9) and times[20] == pytest.approx(105e-9)
    assert times[21] == pytest.approx(132.25e-9)
    assert all(b - a == pytest.approx(0.2e-9) for a, b in zip(times[:20], times[1:21]))
    assert all(a != b for a, b in zip(levels, levels[1:]))


def test_readout_deck_holds_each_firing():
    run = type("Run", (), {"header": "h.spice", "netlist": "n.spice", "vcm": 0.5})()
    deck, labels = converter.readout_deck(run, [False, False], lambda _: [], "0", "r", "tt")
    assert labels == ["r1"]
    line = next(l for l in deck.splitlines() if l.startswith("vdecide "))
    assert line.count(" ") == 4 + 2 * 2 * 10 * 21


# ---- runs
def test_unknown_idle_node_fails_the_run(monkeypatch, tmp_path):
    def side_by_side(jobs, rerun=None):
        for _, folder, name in jobs:
            folder.mkdir(parents=True)
            (folder / (name + ".log")).write_text(
                "Warning : IC on non-existent node - xadc.gone, ignored\n")
        return [{}], 1.0, 0
    monkeypatch.setattr(ngspice, "run_side_by_side", side_by_side)
    with pytest.raises(ngspice.SimulationError):
        converter.run_segments([("deck", tmp_path / "a", "transient")])
