# ----------------------------------------------------------------------------
# test_bottom_plate.py  --  bottom-plate load of the reservoirs
# ----------------------------------------------------------------------------
"""A connected reservoir also charges its bit's plate, wiring and switch
capacitance to ground. The per-bit form and the beta sizing leave that load
out, so these cases fail and stand as listed misses until both carry it."""

import pytest

from dalreso import closed_form as cf

from .nodal import Array

UNIT = 2.1677e-15
CAPS = [n * UNIT for n in cf.UNITS]
PARASITIC = 28 * UNIT


class LoadedArray(Array):
    def __init__(self, caps, betas, parasitic, bottom):
        super().__init__(caps, betas, parasitic)
        for side in "pn":
            for k, load in enumerate(bottom):
                self.capacitors.append(("bot%s%d" % (side, k), "gnd", load))
        self.nodes = sorted({n for a, b, _ in self.capacitors for n in (a, b)})


def mid_scale_step(bottom):
    betas = cf.size_betas(CAPS, PARASITIC + sum(CAPS), 0.985)
    moves = [abs(m) for m in LoadedArray(CAPS, betas, PARASITIC, bottom).run(0.0, [True] * 9)]
    lsb = moves[-1]
    return (moves[0] - sum(moves[1:])) / lsb


def test_without_bottom_load_the_major_carry_is_one_lsb():
    assert mid_scale_step([0.0] * 9) == pytest.approx(1.0, abs=0.05)


@pytest.mark.xfail(strict=True, reason="the sizing leaves out the bottom-plate load (listed in signoff/pending)")
def test_major_carry_with_a_third_of_a_unit_of_bottom_load():
    # 0.3 C_u a unit gives about 1.95 LSB, a DNL of +0.95
    assert mid_scale_step([0.3 * c for c in CAPS]) == pytest.approx(1.0, abs=0.7)


@pytest.mark.xfail(strict=True, reason="the sizing leaves out the bottom-plate load (listed in signoff/pending)")
def test_major_carry_with_the_schematic_wire_and_junction_load():
    # estimated wire loads of sar_core plus the slices' junctions, MSB first;
    # held to 0.5 LSB, tighter than the 0.7 LSB DNL limit, to leave room for
    # capacitor mismatch
    bottom = [15e-15, 9e-15, 6.5e-15, 5e-15, 4.3e-15, 3.9e-15, 3.7e-15, 3.6e-15, 3.5e-15]
    assert mid_scale_step(bottom) == pytest.approx(1.0, abs=0.5)
