# ----------------------------------------------------------------------------
# test_bottom_plate.py  --  bottom-plate load of the reservoirs
# ----------------------------------------------------------------------------
"""A connected reservoir also charges its bit's plate, wiring and switch
capacitance to ground. The per-bit form and the beta sizing carry that load."""

import random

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


def mid_scale_step(bottom, sized_for):
    betas = cf.size_betas(CAPS, PARASITIC + sum(CAPS), 0.985, sized_for)
    moves = [abs(m) for m in LoadedArray(CAPS, betas, PARASITIC, bottom).run(0.0, [True] * 9)]
    lsb = moves[-1]
    return (moves[0] - sum(moves[1:])) / lsb


def test_without_bottom_load_the_major_carry_is_one_lsb():
    assert mid_scale_step([0.0] * 9, None) == pytest.approx(1.0, abs=0.05)


def test_major_carry_with_a_third_of_a_unit_of_bottom_load():
    bottom = [0.3 * c for c in CAPS]
    assert mid_scale_step(bottom, bottom) == pytest.approx(1.0, abs=0.05)


def test_major_carry_with_the_schematic_wire_and_junction_load():
    # estimated wire loads of the first cut plus the slices' junctions, MSB first
    bottom = [15e-15, 9e-15, 6.5e-15, 5e-15, 4.3e-15, 3.9e-15, 3.7e-15, 3.6e-15, 3.5e-15]
    assert mid_scale_step(bottom, bottom) == pytest.approx(1.0, abs=0.05)


def test_sizing_that_leaves_out_the_load_misses_the_carry():
    # 0.3 C_u a unit left out of the sizing gives about 1.95 LSB
    bottom = [0.3 * c for c in CAPS]
    assert mid_scale_step(bottom, None) > 1.7


@pytest.mark.parametrize("seed", [4, 5, 6])
def test_loaded_form_equals_nodal_solution(seed):
    generator = random.Random(seed)
    betas = [generator.uniform(2.0, 20.0) for _ in CAPS]
    bottom = [generator.uniform(0.0, 0.5) * c + generator.uniform(0.0, 5e-15) for c in CAPS]
    decisions = [generator.random() < 0.5 for _ in CAPS]
    moves = LoadedArray(CAPS, betas, PARASITIC, bottom).run(0.1, decisions)
    expected = cf.steps(CAPS, PARASITIC + sum(CAPS), betas, 1.0, loads=bottom)
    for move, step, down in zip(moves, expected, decisions):
        assert move == pytest.approx(-step if down else step, rel=1e-9)


def test_loaded_sizing_gives_equal_gain():
    c_total = PARASITIC + sum(CAPS)
    bottom = [0.05 * c + 3e-15 for c in CAPS]
    betas = cf.size_betas(CAPS, c_total, 0.985, bottom)
    gains = [cf.array_gain(i, CAPS, c_total, betas, bottom) for i in range(len(CAPS))]
    assert gains == pytest.approx([0.985] * len(CAPS), abs=1e-12)
