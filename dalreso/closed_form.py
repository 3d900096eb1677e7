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

# Gain of every bit in the array, which sets the reservoir sizes and the
# full scale
GAIN = 0.985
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


def array_gain(index, caps, c_total, betas, loads=None):
    """Gain of one bit with every switched bit seen through its reservoir.

    loads holds each bit's bottom-plate capacitance to ground, one side's,
    which its reservoir charges as well.
    """
    loads = loads or [0.0] * len(caps)
    ratio = [b / c for b, c in zip(loads, caps)]
    beta, load = betas[index], ratio[index]
    earlier = sum(c / ((2 * b + 1 + r) * c_total)
                  for c, b, r in zip(caps[:index], betas[:index], ratio[:index]))
    s_k = caps[index] / c_total + (2 * beta + 1 + load) * earlier
    return 2 * beta / (2 * beta + 1 + load - s_k)


def steps(caps, c_total, betas, vref, form="array", loads=None):
    """Differential top-plate step of each switched bit, in volts."""
    if form == "printed":
        gains = [printed_gain(i, caps, c_total, betas) for i in range(len(caps))]
    elif form == "array":
        gains = [array_gain(i, caps, c_total, betas, loads) for i in range(len(caps))]
    else:
        raise ValueError("unknown form %r" % form)
    return [g * c / c_total * vref for g, c in zip(gains, caps)]


def size_betas(caps, c_total, target_gain, loads=None):
    """Reservoir ratio of each bit for its gain in the array, MSB first.

    target_gain is one gain for every bit or a list of one a bit. With R
    the share of the earlier bits seen through their reservoirs, the gain
    2 beta / ((2 beta + 1 + c_B)(1 - R) - C_k/C_T) is solved for beta.
    """
    loads = loads or [0.0] * len(caps)
    gains = list(target_gain) if hasattr(target_gain, "__len__") else [target_gain] * len(caps)
    if len(gains) != len(caps):
        raise ValueError("expected %d gains" % len(caps))
    betas = []
    earlier = 0.0
    for c, load, target_gain in zip(caps, loads, gains):
        share, ratio = c / c_total, load / c
        free = 1 - earlier
        if target_gain * free >= 1:
            raise ValueError("gain %.4f cannot be reached" % target_gain)
        beta = target_gain * ((1 + ratio) * free - share) / (2 * (1 - target_gain * free))
        if beta <= 0:
            raise ValueError("gain %.4f cannot be reached" % target_gain)
        betas.append(beta)
        earlier += share / (2 * beta + 1 + ratio)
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


def design(target_gain=GAIN, parasitic_units=50.0, loads=None, c_unit=None, shortfall=None):
    """Sizes of one side's array and of the reservoirs at the typical corner.

    loads: each bit's bottom-plate capacitance to ground, MSB first, in F.
    c_unit: the weight of one drawn unit, which its top-plate wiring makes
    larger than the bare MIM; the MIM's own value when not given.
    shortfall: the fraction by which each bit's step in the transistors
    falls short of the per-bit form, MSB first. The MSB keeps target_gain
    and every other bit is sized for target_gain (1 - s_MSB) / (1 - s_k),
    so that all steps in the transistors have the MSB's gain.
    """
    c_unit = c_unit or unit_capacitance()
    caps = [n * c_unit for n in UNITS]
    c_total = (sum(UNITS) + 1 + parasitic_units) * c_unit
    loads = list(loads) if loads else [0.0] * len(caps)
    shortfall = list(shortfall) if shortfall else [0.0] * len(caps)
    gains = [target_gain * (1 - shortfall[0]) / (1 - s) for s in shortfall]
    betas = size_betas(caps, c_total, gains, loads)
    dac = [(UNIT_SIDE_UM, UNIT_SIDE_UM) if n == 1 else mim_for(c)
           for n, c in zip(UNITS, caps)]
    reservoirs = [mim_for(b * c) for b, c in zip(betas, caps)]
    return {"c_unit": c_unit, "caps": caps, "c_total": c_total,
            "betas": betas, "dac": dac, "reservoirs": reservoirs, "loads": loads,
            "gain": target_gain, "parasitic_units": parasitic_units, "shortfall": shortfall}
