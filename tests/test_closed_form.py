# ----------------------------------------------------------------------------
# test_closed_form.py  --  weights, sizing and closed-form codes
# ----------------------------------------------------------------------------
import random

import pytest

from dalreso import closed_form as cf

from .nodal import Array

UNIT = 2.2e-15
CAPS = [n * UNIT for n in cf.UNITS]


def total(parasitic_units):
    return (sum(cf.UNITS) + 1 + parasitic_units) * UNIT


def test_full_scale_of_562_units():
    assert cf.full_scale(UNIT, 562 * UNIT, 0.985, 1.0) == pytest.approx(0.897, abs=5e-4)


def test_sized_betas_match_the_plan_table():
    betas = cf.size_betas(CAPS, total(49), 0.985)
    assert betas[0] == pytest.approx(17.9, abs=0.1)
    assert betas[1] == pytest.approx(13.8, abs=0.1)
    assert betas[-1] == pytest.approx(10.8, abs=0.1)


def test_sized_betas_give_equal_gain():
    c_total = total(49)
    betas = cf.size_betas(CAPS, c_total, 0.9825)
    gains = [cf.array_gain(i, CAPS, c_total, betas) for i in range(len(CAPS))]
    assert gains == pytest.approx([0.9825] * len(CAPS), abs=1e-12)


def test_unreachable_gain_is_refused():
    with pytest.raises(ValueError):
        cf.size_betas(CAPS, total(49), 1.0)


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_array_form_equals_nodal_solution_with_unequal_betas(seed):
    generator = random.Random(seed)
    betas = [generator.uniform(2.0, 20.0) for _ in CAPS]
    decisions = [generator.random() < 0.5 for _ in CAPS]
    parasitic = 37 * UNIT
    array = Array(CAPS, betas, parasitic + UNIT)
    moves = array.run(0.1, decisions)
    expected = cf.steps(CAPS, sum(CAPS) + UNIT + parasitic, betas, 1.0)
    for move, step, down in zip(moves, expected, decisions):
        assert move == pytest.approx(-step if down else step, rel=1e-9)


def test_printed_form_differs_from_nodal_solution_with_unequal_betas():
    betas = cf.size_betas(CAPS, total(49), 0.985)
    moves = Array(CAPS, betas, 50 * UNIT).run(0.0, [False] * len(CAPS))
    printed = cf.steps(CAPS, total(49), betas, 1.0, form="printed")
    assert abs(moves[3] - printed[3]) / printed[3] > 1e-3


def test_printed_form_equals_array_form_with_one_beta():
    betas = [9.0] * len(CAPS)
    c_total = total(49)
    assert cf.steps(CAPS, c_total, betas, 1.0, "printed") == pytest.approx(
        cf.steps(CAPS, c_total, betas, 1.0, "array"), rel=1e-12)


def test_sized_array_has_the_major_carry():
    c_total = total(49)
    betas = cf.size_betas(CAPS, c_total, 0.985)
    step_list = cf.steps(CAPS, c_total, betas, 1.0)
    lsb = 2 * cf.full_scale(UNIT, c_total, 0.985, 1.0) / 1024
    width = cf.edge_of(513, step_list) - cf.edge_of(512, step_list)
    assert width / lsb == pytest.approx(1.0, abs=0.05)


def test_missing_parasitic_moves_the_code():
    c_total = total(49)
    betas = cf.size_betas(CAPS, c_total, 0.985)
    vin = 0.85 * cf.full_scale(UNIT, c_total, 0.985, 1.0)
    right = cf.closed_form_code(vin, CAPS, c_total, betas, 1.0)
    short = cf.closed_form_code(vin, CAPS, c_total - 12 * UNIT, betas, 1.0)
    assert abs(right - short) >= 8


def test_swapped_sign_reads_a_different_code():
    c_total = total(49)
    betas = cf.size_betas(CAPS, c_total, 0.985)
    up = cf.closed_form_code(0.3, CAPS, c_total, betas, 1.0)
    down = cf.closed_form_code(-0.3, CAPS, c_total, betas, 1.0)
    assert up > 512 > down
    assert abs(up + down - 1023) <= 1


def test_code_centres_convert_to_their_codes():
    c_total = total(49)
    betas = cf.size_betas(CAPS, c_total, 0.985)
    step_list = cf.steps(CAPS, c_total, betas, 1.0, "printed")
    wanted = [80, 300, 510, 513, 700, 950]
    for code, vin in zip(wanted, cf.code_centres(wanted, step_list)):
        assert cf.convert(vin, step_list) == code


def test_printed_form_with_sized_betas_misses_the_middle_codes():
    c_total = total(49)
    betas = cf.size_betas(CAPS, c_total, 0.985)
    step_list = cf.steps(CAPS, c_total, betas, 1.0, "printed")
    with pytest.raises(ValueError):
        cf.code_centres([511], step_list)


def test_generated_array_holds_capacitance_ratios():
    sizes = cf.design()
    unit = cf.mim_capacitance(*sizes["dac"][-1])
    for units, (w, l) in zip(cf.UNITS, sizes["dac"]):
        assert cf.mim_capacitance(w, l) / unit == pytest.approx(units, abs=0.05)


def test_each_bit_takes_its_own_gain():
    low, high = 0.980, 0.990
    for first, second in ((low, high), (high, low)):
        gains = [first if k % 2 else second for k in range(len(CAPS))]
        c_total = total(49)
        betas = cf.size_betas(CAPS, c_total, gains)
        made = [cf.array_gain(k, CAPS, c_total, betas) for k in range(len(CAPS))]
        assert made == pytest.approx(gains, abs=1e-9)


def test_shortfall_raises_the_sized_gain():
    plain = cf.design()
    short = cf.design(shortfall=[0.0] * 8 + [0.02])
    assert cf.design(shortfall=[0.01] * 9)["betas"] == pytest.approx(plain["betas"])
    assert short["betas"][:-1] == pytest.approx(plain["betas"][:-1])
    assert short["betas"][-1] > plain["betas"][-1] * 1.2
    with pytest.raises(ValueError):
        cf.size_betas(CAPS, total(49), [0.985] * 3)
