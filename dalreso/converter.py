# ----------------------------------------------------------------------------
# converter.py  --  decks and figures of the whole-converter benches
# ----------------------------------------------------------------------------
import math
import pathlib

from . import closed_form, ngspice

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONVERTER = ROOT / "bench" / "converter.inc"

CLOCK_S = 31.25e-9
FIRST_START_S = 406.25e-9
CYCLES = 16
SAMPLE_CYCLES = 6
EDGE_S = 200e-12
BITS = range(8, -1, -1)


def conversion_s(slow):
    return CYCLES * CLOCK_S * (8 if slow else 1)


# ============================================================================
# Capacitances of the corner
# ============================================================================

def array_deck(header, netlist, frequency=1e6):
    """cap_array alone: each DAC and reservoir capacitor from an .ac run."""
    nodes = (["botp%d" % k for k in BITS] + ["botn%d" % k for k in BITS]
             + ["resa%d" % k for k in BITS] + ["resb%d" % k for k in BITS])
    lines = ["* cap_array capacitances", ".include %s" % header, ".include %s" % netlist,
             "xarray topp topn %s vcm cap_array" % " ".join(nodes),
             "vtopp topp 0 dc 0 ac 1", "vtopn topn 0 dc 0 ac 1", "vvcm vcm 0 dc 0"]
    for k in BITS:
        lines += ["vbotp%d botp%d 0 dc 0" % (k, k), "vbotn%d botn%d 0 dc 0" % (k, k),
                  "vresa%d resa%d 0 dc 0 ac 1" % (k, k), "vresb%d resb%d 0 dc 0" % (k, k)]
    lines += [".control", "ac lin 1 %g %g" % (frequency, frequency)]
    omega = 2 * math.pi * frequency
    for k in BITS:
        for name in ("botp%d" % k, "botn%d" % k, "resb%d" % k):
            lines.append("let c_%s = abs(imag(i(v%s))) / %g" % (name, name, omega))
            lines.append("print c_%s" % name)
    lines += ["let c_dummy = abs(imag(i(vvcm))) / %g / 2" % omega, "print c_dummy",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def top_plate_deck(header, netlist, frequency=1e6):
    """The assembled top plate in its state at the end of sampling.

    Switches in hold, precharge off, bottom plates at VCM, comparator in
    reset, inputs at the common mode.  A differential test voltage on the top
    plates gives the capacitance that the closed form calls C_T.
    """
    omega = 2 * math.pi * frequency
    controls = ["ctl_track", "ctl_precharge", "ctl_comp_clk"]
    controls += ["ctl_up%d" % k for k in BITS] + ["ctl_dn%d" % k for k in BITS]
    lines = ["* top-plate capacitance at the end of sampling",
             ".include %s" % header, ".include %s" % netlist] + upper_levels() + [
             "vdda vdda 0 {vdd}", "vddd vddd 0 {vdd}",
             "vrefp vrp_pin 0 {vref}", "vrefn vrn_pin 0 0", "vcommon vcm_pin 0 {vcm}",
             "rrefp vrp_pin vrp 1k", "rrefn vrn_pin vrn 1k", "rcommon vcm_pin vcm 1k",
             "vinp inp_pin 0 {vcm}", "vinn inn_pin 0 {vcm}",
             "rinp inp_pin inp 1k", "rinn inn_pin inn 1k", "vclock clk 0 0",
             "xadc inp inn vrp vrn vcm clk clk_logic comp_logic %s vdda 0 vddd 0 sar_adc"
             % " ".join(controls)]
    lines += ["v%s %s 0 0" % (c, c) for c in controls]
    lines += ["vtopp xadc.xcore.topp 0 dc {vcm} ac 0.5",
              "vtopn xadc.xcore.topn 0 dc {vcm} ac 0.5 180",
              ".control", "ac lin 1 %g %g" % (frequency, frequency),
              "let c_top_p = abs(imag(i(vtopp))) / %g / 0.5" % omega,
              "let c_top_n = abs(imag(i(vtopn))) / %g / 0.5" % omega,
              "print c_top_p c_top_n", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def capacitances(measures):
    """Mean of the two sides, in switching order."""
    caps = [(measures["c_botp%d" % k] + measures["c_botn%d" % k]) / 2 for k in BITS]
    reservoirs = [measures["c_resb%d" % k] for k in BITS]
    c_total = (measures["c_top_p"] + measures["c_top_n"]) / 2
    return {"caps": caps, "betas": [r / c for r, c in zip(reservoirs, caps)],
            "c_total": c_total, "c_unit": caps[-1], "reservoirs": reservoirs}


def measure_capacitances(header, netlist, folder):
    """C_k, C_R,k and C_T of the corner from two block runs."""
    array, cpu_array = ngspice.run(array_deck(header, netlist), folder, "array")
    top, cpu_top = ngspice.run(top_plate_deck(header, netlist), folder, "top_plate")
    measures = {**array, **top}
    ngspice.require(measures, capacitance_names(), "capacitance runs")
    return capacitances(measures), cpu_array + cpu_top


def capacitance_names():
    names = []
    for k in BITS:
        names += ["c_botp%d" % k, "c_botn%d" % k, "c_resb%d" % k]
    return names + ["c_top_p", "c_top_n"]


# ============================================================================
# Inputs and codes
# ============================================================================

def dc_inputs(sizes, fractions, vref):
    """Code-centre inputs of the closed form near the given full-scale shares."""
    step_list = closed_form.steps(sizes["caps"], sizes["c_total"], sizes["betas"],
                                  vref, form="printed")
    codes = []
    for fraction in fractions:
        code = int(round(511.5 + 512 * fraction))
        # the printed form has no codes 511 and 512
        if code in (511, 512):
            code = 510 if code == 511 else 513
        codes.append(code)
    return closed_form.code_centres(codes, step_list), codes


def input_sources(schedule, vcm):
    """PWL of both input pins: (start time, differential volts) pairs."""
    plus, minus = [], []
    for start, vin in schedule:
        for points, value in ((plus, vcm + vin / 2), (minus, vcm - vin / 2)):
            if points:
                points.append((start, points[-1][1]))
            points.append((start + EDGE_S, value))
    text = []
    for name, points in (("vinp inp_pin", plus), ("vinn inn_pin", minus)):
        pairs = " ".join("%.6g %.6f" % p for p in [(0.0, points[0][1])] + points)
        text.append("%s 0 pwl(%s)" % (name, pairs))
    return text


def code_of(bit_levels, vdd):
    code = 0
    for level in bit_levels:
        if abs(level - vdd / 2) < 0.25 * vdd:
            raise ValueError("data bit at %.3f V is neither 0 nor 1" % level)
        code = (code << 1) | (level > vdd / 2)
    return code


def code_error(codes, expected):
    """Largest |code - expected|, in LSB."""
    if len(codes) != len(expected) or not codes:
        raise ValueError("%d codes against %d expected" % (len(codes), len(expected)))
    return max(abs(c - e) for c, e in zip(codes, expected))


def upper_levels():
    return [".include %s" % (ROOT / "spice" / name) for name in ("sar_core.spice", "sar_adc.spice")]


def converter_text():
    """converter.inc with its paths made absolute, for a deck in a run folder."""
    text = CONVERTER.read_text().replace("$ROOT", str(ROOT))
    return text.replace(".include spice/", ".include %s/spice/" % ROOT)


def readout_lines(label, at_s):
    """Measures of DOUT and DRDY one half clock into the DRDY cycle."""
    lines = ["meas tran %s_rdy find v(drdy) at=%.6g" % (label, at_s)]
    for bit in range(9, -1, -1):
        lines.append("meas tran %s_d%d find v(dout%d) at=%.6g" % (label, bit, bit, at_s))
    return lines


def readout_names(label):
    return ["%s_rdy" % label] + ["%s_d%d" % (label, b) for b in range(9, -1, -1)]


# ============================================================================
# Transient
# ============================================================================

def conversion_starts(slow_flags):
    """Start and length of each conversion, given the mode of each."""
    starts, time = [], FIRST_START_S
    for slow in slow_flags:
        starts.append((time, conversion_s(slow)))
        time += conversion_s(slow)
    return starts, time


def transient_deck(header, netlist, inputs, conversions, vcm, slow_pin, saves, control):
    """Whole converter from power-up; each input arrives mid-way through the
    conversion before its own.

    inputs: differential volts for each conversion, conversions: its start
    and length, slow_pin: PWL text of the SLOW pin.
    """
    schedule = [(0.0, inputs[0])]
    for vin, (start, length) in zip(inputs[1:], conversions[:-1]):
        schedule.append((start + length / 2, vin))
    lines = ["* converter transient", ".include %s" % header, ".include %s" % netlist,
             ".param slow_pin=0", converter_text().replace("{slow_pin}", slow_pin)]
    lines += input_sources(schedule, vcm)
    lines += [".control", "save " + " ".join(saves)] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def readout_saves():
    return ["v(dout%d)" % b for b in range(10)] + ["v(drdy)"]


def read_codes(result, labels, vdd, source):
    """Code of each labelled readout, or None where it is not valid."""
    codes = []
    for label in labels:
        levels = ngspice.require(result, readout_names(label), source)
        try:
            code = code_of(levels[1:], vdd)
        except ValueError:
            code = None
        codes.append(code if levels[0] > vdd / 2 else None)
    return codes
