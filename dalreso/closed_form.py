# ----------------------------------------------------------------------------
# closed_form.py  --  bit weights, reservoir sizing and closed-form codes
# ----------------------------------------------------------------------------
"""Weights of the reservoir-switched DAC.

Capacitor lists run in switching order, from the 256-unit capacitor down to
the 1-unit one.  All capacitances are one side's, and c_total is the whole
top-plate capacitance of one side when sampling ends.  A step is the
differential top-plate move, twice the single-sided move of the printed form.
"""

import math

BITS = 10
SWITCHED = BITS - 1
UNITS = [2 ** k for k in range(SWITCHED - 1, -1, -1)]

# MIM of the kit at the typical corner, per um^2 and per um of edge
MIM_AREA_F = 1.5e-15
MIM_EDGE_F = 40e-18
UNIT_SIDE_UM = 1.15
GRID_UM = 0.005


# ============================================================================
# Printed and per-bit forms
# ============================================================================

def printed_gain(index, caps, c_total, betas):
    """Gain of one bit by the printed form (equation 4.5, common-beta S_k)."""
    beta = betas[index]
    s_k = sum(caps[: index + 1]) / c_total
    return 2 * beta / (2 * beta + 1 - s_k)


def array_gain(index, caps, c_total, betas):
    """Gain of one bit with every switched bit seen through its reservoir."""
    beta = betas[index]
    shares = sum(c / ((2 * b + 1) * c_total)
                 for c, b in zip(caps[: index + 1], betas[: index + 1]))
    return 2 * beta / (2 * beta + 1 - (2 * beta + 1) * shares)


def steps(caps, c_total, betas, vref, form="array"):
    """Differential top-plate step of each switched bit, in volts."""
    gain = {"array": array_gain, "printed": printed_gain}[form]
    return [gain(i, caps, c_total, betas) * caps[i] / c_total * vref
            for i in range(len(caps))]


def size_betas(caps, c_total, target_gain):
    """Reservoir ratio of each bit for equal gain in the array, MSB first."""
    betas = []
    remaining = 1.0
    for c in caps:
        share = c / c_total
        x = (1 - target_gain * remaining) / (1 - target_gain * share)
        if not 0 < x < 1:
            raise ValueError("gain %.4f cannot be reached" % target_gain)
        betas.append((1 / x - 1) / 2)
        remaining -= x * share
    return betas


def full_scale(c_unit, c_total, target_gain, vref):
    """Peak differential input of the full scale."""
    return target_gain * 512 * c_unit / c_total * vref


# ============================================================================
# Conversion
# ============================================================================

def convert(vin, step_list, offset=0.0):
    """SAR search of a differential input over the given steps."""
    if len(step_list) != SWITCHED:
        raise ValueError("expected %d steps" % SWITCHED)
    residue = vin - offset
    code = 0
    for step in step_list:
        bit = residue > 0
        code = (code << 1) | bit
        residue += -step if bit else step
    return (code << 1) | (residue > 0)


def closed_form_code(vin, caps, c_total, betas, vref):
    """Code of a DC input by the printed form."""
    return convert(vin, steps(caps, c_total, betas, vref, form="printed"))


def code_centres(codes_wanted, step_list):
    """Inputs that sit mid-way between the edges of the wanted codes."""
    inputs = []
    for code in codes_wanted:
        low, high = edge_of(code, step_list), edge_of(code + 1, step_list)
        if high <= low:
            raise ValueError("code %d is missing" % code)
        inputs.append((low + high) / 2)
    return inputs


def edge_of(code, step_list):
    """Lowest input that converts to at least the given code."""
    low, high = -2.0, 2.0
    for _ in range(60):
        middle = (low + high) / 2
        if convert(middle, step_list) >= code:
            high = middle
        else:
            low = middle
    return high


# ============================================================================
# Capacitor sizes
# ============================================================================

def mim_capacitance(width_um, length_um, area_f=MIM_AREA_F):
    return area_f * width_um * length_um + MIM_EDGE_F * 2 * (width_um + length_um)


def unit_capacitance():
    return mim_capacitance(UNIT_SIDE_UM, UNIT_SIDE_UM)


def snap(value_um):
    return round(value_um / GRID_UM) * GRID_UM


def mim_for(capacitance):
    """Near-square MIM of the given capacitance on the 5 nm grid."""
    a, b = MIM_AREA_F, 2 * MIM_EDGE_F
    square = snap((-b + math.sqrt(b * b + 4 * a * capacitance)) / (2 * a))
    best = None
    for offset in range(-20, 21):
        side = square + offset * GRID_UM
        length = snap((capacitance - b * side) / (a * side + b))
        error = abs(mim_capacitance(side, length) - capacitance)
        if best is None or error < best[0]:
            best = (error, side, length)
    return best[1], best[2]


def design(target_gain=0.985, parasitic_units=50.0):
    """Sizes of one side's array and of the reservoirs at the typical corner."""
    c_unit = unit_capacitance()
    caps = [n * c_unit for n in UNITS]
    c_total = (sum(UNITS) + 1 + parasitic_units) * c_unit
    betas = size_betas(caps, c_total, target_gain)
    dac = [(UNIT_SIDE_UM, UNIT_SIDE_UM) if n == 1 else mim_for(c)
           for n, c in zip(UNITS, caps)]
    reservoirs = [mim_for(b * c) for b, c in zip(betas, caps)]
    return {"c_unit": c_unit, "caps": caps, "c_total": c_total,
            "betas": betas, "dac": dac, "reservoirs": reservoirs,
            "gain": target_gain, "parasitic_units": parasitic_units}


# ============================================================================
# cap_array generator
# ============================================================================

BEGIN = "* ---- generated by dalreso/closed_form.py (make array); do not edit ----"
END = "* ---- end of generated part ----"


def array_lines(sizes):
    lines = [BEGIN,
             "* G = %.4f, top-plate parasitic %.0f C_u, C_u = %.3f fF"
             % (sizes["gain"], sizes["parasitic_units"], sizes["c_unit"] * 1e15),
             "",
             "* DAC, in C_u: " + " ".join(str(n) for n in UNITS)]
    for k, (w, l) in zip(range(SWITCHED - 1, -1, -1), sizes["dac"]):
        for side in "pn":
            lines.append("xc%s%d  top%s  bot%s%d  cap_cmim  w=%.3fu  l=%.3fu"
                         % (side, k, side, side, k, w, l))
    lines += ["", "* dummy units"]
    for side in "pn":
        lines.append("xd%s   top%s  vcm     cap_cmim  w=%.3fu   l=%.3fu"
                     % (side, side, UNIT_SIDE_UM, UNIT_SIDE_UM))
    lines += ["", "* reservoirs, beta: " + " ".join("%.2f" % b for b in sizes["betas"])]
    for k, (w, l) in zip(range(SWITCHED - 1, -1, -1), sizes["reservoirs"]):
        lines.append("xr%d   resa%d  resb%d  cap_cmim  w=%.3fu  l=%.3fu"
                     % (k, k, k, w, l))
    lines.append(END)
    return lines


def write_array(path, sizes):
    with open(path) as handle:
        text = handle.read().split("\n")
    if BEGIN not in text or END not in text:
        raise SystemExit("%s has no generated part" % path)
    first, last = text.index(BEGIN), text.index(END)
    text[first:last + 1] = array_lines(sizes)
    with open(path, "w") as handle:
        handle.write("\n".join(text))


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gain", type=float, default=0.985)
    parser.add_argument("--parasitic", type=float, default=50.0,
                        help="top-plate parasitic in C_u")
    parser.add_argument("--write", metavar="SPICE",
                        help="rewrite the generated part of cap_array")
    args = parser.parse_args(argv)
    sizes = design(args.gain, args.parasitic)
    if args.write:
        write_array(args.write, sizes)
    else:
        print("\n".join(array_lines(sizes)))


if __name__ == "__main__":
    main()
