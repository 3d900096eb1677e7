# ----------------------------------------------------------------------------
# test_array.py  --  floorplan and reservoir rounding of the drawn array
# ----------------------------------------------------------------------------
import pytest

from dalreso import array, closed_form as cf

STRIPS = array.floorplan()


def tiles(strip):
    """(net, units) of each tile, south to north; the small bits count as one."""
    found, units = [], 0
    for net, columns, rows in strip[1]:
        if rows == array.TILE[1]:
            found.append((net, columns * rows))
        else:
            units += columns * rows
            if units == 16:
                found.append(("small", units))
                units = 0
    return found


def test_each_side_holds_its_units():
    counts = array.unit_counts(STRIPS)
    for side in "pn":
        for bit, units in zip(range(8, -1, -1), cf.UNITS):
            assert counts["bot%s%d" % (side, bit)] == units
        assert counts["dummy" + side] == 1


def test_strips_interleave_the_sides():
    sides = [side for side, _ in STRIPS]
    for left, middle, right in zip(sides, sides[1:], sides[2:]):
        assert (left == middle) != (right == middle)


@pytest.mark.parametrize("bit", [8, 7, 6, 5])
def test_large_bits_centre_on_the_array(bit):
    for side in "pn":
        net = "bot%s%d" % (side, bit)
        places = [(s, t) for s, strip in enumerate(STRIPS) for t, (name, _) in enumerate(tiles(strip)) if name == net]
        assert sum(s for s, _ in places) / len(places) == pytest.approx((len(STRIPS) - 1) / 2)
        assert sum(t for _, t in places) / len(places) == pytest.approx(1.5)


def test_one_unit_bits_stand_next_to_the_centre():
    centre = (len(STRIPS) - 1) / 2
    for side in "pn":
        for net in ("bot%s0" % side, "vcm"):
            found = [s for s, (strip_side, segments) in enumerate(STRIPS)
                     if strip_side == side and any(n == net for n, _, _ in segments)]
            assert len(found) == 1 and abs(found[0] - centre) < 2


def test_reservoir_rounding_keeps_the_steps():
    sizes = cf.design(0.985, 27, [x * 1e-15 for x in (15, 9, 6.5, 5, 4.3, 3.9, 3.7, 3.6, 3.5)])
    plan = array.reservoir_plan(sizes)
    assert plan["worst_lsb"] < 0.1
    assert [count for _, count, _, _ in plan["plan"][-array.OWN_SIZE:]] == [1] * array.OWN_SIZE
