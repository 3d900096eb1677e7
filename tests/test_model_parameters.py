# ----------------------------------------------------------------------------
# test_model_parameters.py  --  headers, parameter files and the sized model
# ----------------------------------------------------------------------------
import pathlib
import sys
import types

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from dalreso import closed_form, converter, histogram, model, ngspice  # noqa: E402
from tests.test_forms import CASES, read_capacitances  # noqa: E402

SECTIONS = {
    "cornerMOSlv.lib": ["mos_tt", "mos_tt_mismatch", "mos_tt_stat", "mos_ss", "mos_ss_mismatch"],
    "cornerRES.lib": ["res_typ", "res_typ_mismatch", "res_wcs", "res_wcs_mismatch"],
    "cornerCAP.lib": ["cap_typ", "cap_typ_mismatch", "cap_wcs", "cap_wcs_mismatch"],
    "cornerDIO.lib": ["dio_tt", "dio_ss"],
}


@pytest.fixture
def kit(tmp_path):
    """Library files that hold the named sections and nothing else."""
    for name, sections in SECTIONS.items():
        text = "".join(".LIB %s\n* models\n.ENDL %s\n\n" % (s, s) for s in sections)
        (tmp_path / name).write_text(text)
    return tmp_path


def header(kit, mos, res, cap, dio="dio_tt", seed=2):
    return "\n".join(["* corner", ".lib %s/cornerMOSlv.lib %s" % (kit, mos),
                      ".lib %s/cornerRES.lib %s" % (kit, res),
                      ".lib %s/cornerCAP.lib %s" % (kit, cap),
                      ".lib %s/cornerDIO.lib %s" % (kit, dio),
                      ".option seed=%d method=gear reltol=1e-4" % seed,
                      ".temp -40", ".param vdd=1.08"]) + "\n"


def corner_run(tmp_path, text, monkeypatch, corner="slow_cold"):
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    path = tmp_path / "header.spice"
    path.write_text(text)
    return types.SimpleNamespace(header=str(path), netlist="cells.spice", folder=tmp_path,
                                 vref=1.0, vcm=0.5)


# ============================================================================
# Mismatch off
# ============================================================================

def test_mismatch_sections_become_nominal_of_same_corner(kit):
    text = model.mismatch_off(header(kit, "mos_ss_mismatch", "res_wcs_mismatch",
                                     "cap_wcs_mismatch", "dio_ss"))
    sections = [line.split()[-1] for line in text.splitlines() if line.startswith(".lib")]
    assert sections == ["mos_ss", "res_wcs", "cap_wcs", "dio_ss"]
    assert ".lib %s/cornerMOSlv.lib mos_ss\n" % kit in text
    assert ".lib %s/cornerRES.lib res_wcs\n" % kit in text
    assert ".lib %s/cornerCAP.lib cap_wcs\n" % kit in text
    assert ".lib %s/cornerDIO.lib dio_ss\n" % kit in text
    assert ".option seed=2 method=gear reltol=1e-4\n" in text
    assert ".temp -40\n" in text and ".param vdd=1.08\n" in text


def test_nominal_header_is_kept_as_it_is(kit):
    text = header(kit, "mos_tt", "res_typ", "cap_typ")
    assert model.mismatch_off(text) == text
    assert model.is_nominal(text)
    assert not model.is_nominal(header(kit, "mos_tt_mismatch", "res_typ", "cap_typ"))


@pytest.mark.parametrize("mos, res", [
    ("mos_tt_stat", "res_typ"),          # statistical, no nominal form
    ("mos_ff_mismatch", "res_typ"),      # the library holds no mos_ff
    ("mos_tt", "res_typ_mismatch_x"),    # not a mismatch section of the kit
])
def test_header_that_cannot_be_converted_stops(kit, mos, res):
    with pytest.raises(ngspice.SimulationError):
        model.mismatch_off(header(kit, mos, res, "cap_typ"))


def test_garbled_or_incomplete_header_stops(kit):
    with pytest.raises(ngspice.SimulationError):
        model.mismatch_off(".lib %s/cornerMOSlv.lib\n" % kit)
    with pytest.raises(ngspice.SimulationError):
        model.mismatch_off(".lib %s/missing.lib mos_tt\n" % kit)
    with pytest.raises(ngspice.SimulationError):
        model.mismatch_off(".lib %s/cornerRES.lib res_typ\n.temp 27\n" % kit)


def test_seed_and_label_follow_the_header(kit, tmp_path, monkeypatch):
    run = corner_run(tmp_path, header(kit, "mos_ss_mismatch", "res_wcs", "cap_wcs", seed=3),
                     monkeypatch)
    assert model.seed_and_label(run) == (3, "slow_cold/seed3")
    run = corner_run(tmp_path, header(kit, "mos_ss", "res_wcs", "cap_wcs", seed=1), monkeypatch)
    assert model.seed_and_label(run) == (1, "slow_cold/nominal")
    run = corner_run(tmp_path, header(kit, "mos_ss", "res_wcs", "cap_wcs").replace(
        "seed=2 ", ""), monkeypatch)
    with pytest.raises(ngspice.SimulationError):
        model.seed_and_label(run)


# ============================================================================
# Block decks
# ============================================================================

def test_block_deck_setting_replaces_its_param():
    deck = model.block_deck("slice_slow", "header.spice", "cells.spice", {"hold": "1u"})
    assert ".param hold = 1u" in deck.splitlines()
    assert ".param hold   = 2.1u" not in deck


def test_block_deck_setting_that_the_deck_lacks_stops():
    with pytest.raises(ngspice.SimulationError):
        model.block_deck("slice_slow", "header.spice", "cells.spice", {"no_such_param": "1"})


# ============================================================================
# Parameter file
# ============================================================================

def full_rows():
    sizes = read_capacitances(CASES / "capacitances_tt.txt")
    run = types.SimpleNamespace(vref=1.0)
    return (model.array_rows(run, sizes, "tt/seed1") + model.sized_switch_rows(run, sizes)
            + model.terms_off())


def test_complete_parameter_file_is_written(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    path = tmp_path / "params.txt"
    model.write_parameters(path, full_rows())
    lines = path.read_text().splitlines()
    assert len(lines) == len(model.NAMES) == 62
    assert sorted(line.split()[0] for line in lines) == model.NAMES


@pytest.mark.parametrize("change", ["drop", "double", "unknown", "nan", "spaced"])
def test_incomplete_or_garbled_parameter_file_stops(tmp_path, monkeypatch, change):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    rows = full_rows()
    if change == "drop":
        rows = rows[1:]
    elif change == "double":
        rows = rows + rows[:1]
    elif change == "unknown":
        rows[0] = ("c_dac9", rows[0][1], rows[0][2])
    elif change == "nan":
        rows[0] = (rows[0][0], float("nan"), rows[0][2])
    else:
        rows[0] = (rows[0][0], rows[0][1], "tt seed1")
    with pytest.raises(ngspice.SimulationError):
        model.write_parameters(tmp_path / "params.txt", rows)


def fake_blocks(made):
    """Measures of the block runs, with steps of the given sizes and no shift."""
    blocks = {"comp_offset": {"offset_mv": 1.5},
              "slice_slow": {"droop_share_256": 2e-5, "droop_share_128": 4e-5, "hold_us": 2.0},
              "boot_leak": {"leak_in%s_out%s" % pair: 0.0 for pair in model.LEAK_LEVELS}}
    blocks["steps"] = {}
    for label in "ab":
        top, levels = 0.0, [0.0]
        for size, down in zip(made, converter.STEP_PATTERNS["ab".index(label) + 1]):
            top += -size if down else size
            levels.append(top)
        blocks["steps"].update({"step_%s%d" % (label, n): v for n, v in enumerate(levels)})
    return blocks


def test_switch_shortfall_is_taken_against_the_nominal_capacitances(tmp_path, monkeypatch):
    nominal = read_capacitances(CASES / "capacitances_tt.txt")
    seeded = dict(nominal, caps=[c * 1.01 for c in nominal["caps"]])
    seeded["betas"] = [r / c for r, c in zip(seeded["reservoirs"], seeded["caps"])]
    run = corner_run(tmp_path, "* tt\n.lib x mos_tt_mismatch\n", monkeypatch, "tt")
    form = closed_form.steps(nominal["caps"], nominal["c_total"], nominal["betas"], 1.0,
                             loads=nominal["loads"])
    made = [f - 2e-4 for f in form]

    rows = {n: (v, s) for n, v, s in model.parameters(run, seeded, fake_blocks(made),
                                                      "tt/seed1", noise=False, nominal=nominal)}
    for k in converter.BITS:
        assert rows["inject%d" % k][0] == pytest.approx(2e-4, abs=1e-9)
        assert rows["shift%d" % k][0] == pytest.approx(0, abs=1e-12)
        assert rows["inject%d" % k][1] == "tt/nominal/steps"
    assert rows["c_dac8"][0] == pytest.approx(seeded["caps"][0])
    assert rows["offset"] == (1.5e-3, "tt/seed1/comp_offset")
    assert rows["droop8"][0] == pytest.approx(1e-5 / 1e-6)
    assert rows["droop7"][0] == pytest.approx(2e-5 / 1e-6)

    # a mismatch header with no nominal capacitances stops
    with pytest.raises(ngspice.SimulationError):
        model.parameters(run, seeded, fake_blocks(made), "tt/seed1", noise=False)


# ============================================================================
# Sized switch shortfall
# ============================================================================

def test_sized_shortfall_reads_the_generated_sizing():
    shares = model.sized_shortfall()
    assert len(shares) == 9
    assert shares[0] == pytest.approx(0.0011)
    assert shares[-1] == pytest.approx(-0.0071)


@pytest.mark.parametrize("text", [
    "* G = 0.9850\n",
    "* step shortfall in the transistors, %: 0.11 0.17 0.2\n",
    "* step shortfall in the transistors, %: 0.11 0.17 0.2 0.64 0.75 1.55 1.63 1.23 x\n",
    "* step shortfall in the transistors, %: 1 1 1 1 1 1 1 1 1\n" * 2,
])
def test_missing_or_garbled_sizing_stops(tmp_path, text):
    path = tmp_path / "cap_array.spice"
    path.write_text(text)
    with pytest.raises(ngspice.SimulationError):
        model.sized_shortfall(path)


def test_sized_switch_rows_shorten_each_step_by_its_share(tmp_path):
    sizes = read_capacitances(CASES / "capacitances_tt.txt")
    path = tmp_path / "cap_array.spice"
    path.write_text("* step shortfall in the transistors, %: 0 0 2 0 0 0 0 0 -1\n")
    run = types.SimpleNamespace(vref=1.0)
    rows = {n: v for n, v, _ in model.sized_switch_rows(run, sizes, path)}
    form = closed_form.steps(sizes["caps"], sizes["c_total"], sizes["betas"], 1.0,
                             loads=sizes["loads"])
    assert rows["inject6"] == pytest.approx(0.02 * form[2])
    assert rows["inject0"] == pytest.approx(-0.01 * form[8])
    assert rows["inject8"] == 0.0 and rows["shift6"] == 0.0


# ============================================================================
# The fault's model run
# ============================================================================

def ramp_dnl(tmp_path, sizes, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    run = types.SimpleNamespace(vref=1.0)
    rows = (model.array_rows(run, sizes, "tt/nominal") + model.sized_switch_rows(run, sizes)
            + model.terms_off())
    tmp_path.mkdir()
    params = tmp_path / "params.txt"
    model.write_parameters(params, rows)
    scale = closed_form.full_scale(sizes["c_unit"], sizes["c_total"], closed_form.GAIN, 1.0)
    codes, _ = model.run(tmp_path / "model", "ramp", params,
                         model.ramp_input(scale, model.RAMP_COUNT), model.RAMP_COUNT, 1)
    return histogram.analyse(codes)["dnl_lsb"]


def test_quarter_reservoir_fails_the_sized_model_and_the_design_passes(tmp_path, monkeypatch):
    sizes = read_capacitances(CASES / "capacitances_tt.txt")
    assert ramp_dnl(tmp_path / "design", sizes, monkeypatch) < 0.35

    sizes["reservoirs"][2] /= 4
    sizes["betas"] = [r / c for r, c in zip(sizes["reservoirs"], sizes["caps"])]
    assert ramp_dnl(tmp_path / "fault", sizes, monkeypatch) > 2
