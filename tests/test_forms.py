# ----------------------------------------------------------------------------
# test_forms.py  --  printed form against the loaded per-bit form
# ----------------------------------------------------------------------------
"""At the adc_dc inputs the printed closed form, which has no bottom-plate
term, must stay within 1 LSB of the per-bit form with each corner's measured
C_B,k, so that the 3 LSB code-error limit keeps room for the transistors."""

import pathlib

import pytest

from dalreso import closed_form as cf
from dalreso import converter

CASES = pathlib.Path(__file__).parent / "cases"
CORNERS = ["tt", "slow_cold", "fast_hot"]


def read_capacitances(path):
    """C_T and, per bit in switching order, C_k, C_R,k and C_B,k in farads."""
    c_total, rows = None, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] == "c_total_ff" and len(words) == 2:
            c_total = float(words[1]) * 1e-15
        elif len(words) == 4:
            bit, dac, reservoir, load = int(words[0]), *map(float, words[1:])
            rows.append((bit, dac * 1e-15, reservoir * 1e-15, load * 1e-15))
        else:
            raise ValueError("%s:%d: not understood: %r" % (path, number, line))
    if c_total is None or [r[0] for r in rows] != list(converter.BITS):
        raise ValueError("%s: C_T or a bit is missing" % path)
    caps = [r[1] for r in rows]
    return {"c_total": c_total, "caps": caps, "reservoirs": [r[2] for r in rows],
            "betas": [r[2] / r[1] for r in rows], "loads": [r[3] for r in rows],
            "c_unit": caps[-1]}


@pytest.mark.parametrize("corner", CORNERS)
def test_printed_form_within_one_lsb_of_loaded_form(corner):
    sizes = read_capacitances(CASES / ("capacitances_%s.txt" % corner))
    inputs, expected = converter.dc_inputs(sizes, converter.DC_FRACTIONS, 1.0)
    assert converter.form_gap(sizes, inputs, expected, 1.0) <= 1


def test_doubled_bottom_load_is_seen():
    sizes = read_capacitances(CASES / "capacitances_tt.txt")
    sizes["loads"] = [4 * load + 0.1 * c for load, c in zip(sizes["loads"], sizes["caps"])]
    inputs, expected = converter.dc_inputs(sizes, converter.DC_FRACTIONS, 1.0)
    assert converter.form_gap(sizes, inputs, expected, 1.0) >= 2


def test_garbled_capacitance_file_is_refused(tmp_path):
    path = tmp_path / "broken.txt"
    path.write_text("c_total_ff 1169.6\n8 555.0 10000.0\n")
    with pytest.raises(ValueError):
        read_capacitances(path)
