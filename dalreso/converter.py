# ----------------------------------------------------------------------------
# converter.py  --  decks and figures of the whole-converter benches
# ----------------------------------------------------------------------------
import hashlib
import math
import os
import pathlib
import re
import sys
import types

from . import closed_form, ngspice, spectrum

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONVERTER = ROOT / "bench" / "converter.inc"

CLOCK_S = 31.25e-9
# First conversion after power-up and from the stated idle state. RST_N
# rises 0.8 of a clock before each, between clock edges.
FIRST_START_S = 406.25e-9
FIRST_RELEASE_S = 400e-9
IDLE_START_S = 31.25e-9
IDLE_RELEASE_S = 25e-9
CYCLES = 16
SAMPLE_CYCLES = 6
EDGE_S = 200e-12
BITS = range(8, -1, -1)

# Inputs of adc_dc as shares of the full scale. The last two are the far ends
# of the scale, so the last sampling phase refills the reservoirs after the
# conversion that drew most from them.
DC_FRACTIONS = [-0.62, -0.38, -0.13, 0.11, 0.36, 0.61, -0.85, 0.85]


def corner():
    """The files and corner that signoff hands a command bench."""
    return types.SimpleNamespace(
        header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
        folder=pathlib.Path(os.environ["SIGNOFF_DIR"]), vdd=float(os.environ["SIGNOFF_VDD"]),
        vref=float(os.environ["SIGNOFF_VREF"]), vcm=float(os.environ["SIGNOFF_VCM"]))


def conversion_s(slow):
    return CYCLES * CLOCK_S * (8 if slow else 1)


def prepare():
    """The corner, its capacitances from the three block runs, its full
    scale and the CPU seconds of those runs."""
    run = corner()
    sizes, cpu = measure_capacitances(run.header, run.netlist, run.folder)
    scale = closed_form.full_scale(sizes["c_unit"], sizes["c_total"], closed_form.GAIN, run.vref)
    return run, sizes, scale, cpu


# ============================================================================
# Capacitances of the corner
# ============================================================================

def array_deck(header, netlist, frequency=1e6):
    """cap_array alone: each DAC and reservoir capacitor from two .ac runs.

    The top plates move differentially, so each bottom plate's current gives
    its coupling to its own top plate less that to the other: the weight of
    the bit in the differential step.  The reservoirs are driven in a second
    run, on their own.
    """
    omega = 2 * math.pi * frequency
    nodes = (["botp%d" % k for k in BITS] + ["botn%d" % k for k in BITS]
             + ["resa%d" % k for k in BITS] + ["resb%d" % k for k in BITS])
    lines = ["* cap_array capacitances", ".include %s" % header, ".include %s" % netlist,
             "xarray topp topn %s vcm 0 cap_array" % " ".join(nodes),
             "vtopp topp 0 dc 0 ac 0.5", "vtopn topn 0 dc 0 ac 0.5 180", "vvcm vcm 0 dc 0"]
    for k in BITS:
        lines += ["vbotp%d botp%d 0 dc 0" % (k, k), "vbotn%d botn%d 0 dc 0" % (k, k),
                  "vresa%d resa%d 0 dc 0 ac 0" % (k, k), "vresb%d resb%d 0 dc 0" % (k, k)]
    lines += [".control", "ac lin 1 %g %g" % (frequency, frequency)]
    for k in BITS:
        for name in ("botp%d" % k, "botn%d" % k):
            lines.append("let c_%s = abs(imag(i(v%s))) / %g / 0.5" % (name, name, omega))
            lines.append("print c_%s" % name)
    lines += ["alter @vtopp[acmag] = 0", "alter @vtopn[acmag] = 0"]
    lines += ["alter @vresa%d[acmag] = 1" % k for k in BITS]
    lines += ["ac lin 1 %g %g" % (frequency, frequency)]
    for k in BITS:
        lines.append("let c_resb%d = abs(imag(i(vresb%d))) / %g" % (k, k, omega))
        lines.append("print c_resb%d" % k)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def assembled_deck(header, netlist, title, levels, probes, measures):
    """The whole macro with every control held by a source, for an .ac run.

    levels: control name -> DC level, 0 where not given; probes: source
    lines on inner nodes; measures: control lines after the run.
    """
    controls = ["ctl_track", "ctl_precharge", "ctl_comp_clk"]
    controls += ["ctl_up%d" % k for k in BITS] + ["ctl_dn%d" % k for k in BITS]
    lines = ["* " + title, ".include %s" % header, ".include %s" % netlist] + upper_levels() + [
             "vdda vdda 0 {vdd}", "vddd vddd 0 {vdd}",
             "vrefp vrp_pin 0 {vref}", "vrefn vrn_pin 0 0", "vcommon vcm_pin 0 {vcm}",
             "rrefp vrp_pin vrp 1k", "rrefn vrn_pin vrn 1k", "rcommon vcm_pin vcm 1k",
             "vinp inp_pin 0 {vcm}", "vinn inn_pin 0 {vcm}",
             "rinp inp_pin inp 1k", "rinn inn_pin inn 1k", "vclock clk 0 0",
             "xadc inp inn vrp vrn vcm clk clk_logic comp_logic %s vdda 0 vddd 0 sar_adc"
             % " ".join(controls)]
    lines += ["v%s %s 0 %s" % (c, c, levels.get(c, "0")) for c in controls]
    # Floating inner nodes (boost and latch nodes, held reservoirs) have no
    # DC path, and at slow_cold ngspice found no operating point without
    # one; at 1 Tohm one mismatch sample at tt still had none. 10 Gohm from
    # every node is below a femtofarad's 0.16 Gohm at 1 MHz by nearly two
    # decades, and moved C_T by 0.006 %.
    lines += [".option rshunt=1e10"]
    lines += probes + [".control"] + measures + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def top_plate_deck(header, netlist, frequency=1e6):
    """The assembled top plate in its state at the end of sampling.

    Switches in hold, bottom plates held at VCM, comparator in reset, inputs
    at the common mode.  A differential test voltage on the top plates gives the
    capacitance that the closed form calls C_T.  Precharge stays on, as in
    sampling, so that no reservoir floats in the operating point: floating,
    they left ngspice with no operating point at slow_cold.
    """
    omega = 2 * math.pi * frequency
    probes = ["vtopp xadc.xcore.topp 0 dc {vcm} ac 0.5",
              "vtopn xadc.xcore.topn 0 dc {vcm} ac 0.5 180"]
    # the plates sit at VCM as at the end of sampling, also where the VCM
    # switches' boosted gates have no operating point of their own
    probes += ["vbot%s%d xadc.xcore.bot%s%d 0 {vcm}" % (side, k, side, k)
               for k in BITS for side in "pn"]
    measures = ["ac lin 1 %g %g" % (frequency, frequency),
                "let c_top_p = abs(imag(i(vtopp))) / %g / 0.5" % omega,
                "let c_top_n = abs(imag(i(vtopn))) / %g / 0.5" % omega,
                "print c_top_p c_top_n"]
    return assembled_deck(header, netlist, "top-plate capacitance at the end of sampling",
                          {"ctl_precharge": "{vdd}"}, probes, measures)


def bottom_plate_deck(header, netlist, frequency=1e6):
    """Every bit connected upward, with its plates at the reservoir levels.

    The bottom plates and the reservoir terminals move together, with the
    top plates held, so the reservoir carries no current and each
    bottom-plate source sees all that sits on the plate side of the
    crossbar.  Less the bit's weight, that is C_B,k, which starts from VCM
    when the bit connects; coupling to the other side's top plate counts
    twice, once as load and once against the weight.  What sits on the
    reservoir side is precharged with the reservoir and adds to its beta, by
    well under 0.1%, so it is left out.
    """
    omega = 2 * math.pi * frequency
    probes = ["vtopp xadc.xcore.topp 0 dc {vcm}", "vtopn xadc.xcore.topn 0 dc {vcm}"]
    measures = ["ac lin 1 %g %g" % (frequency, frequency)]
    for k in BITS:
        probes += ["vbotp%d xadc.xcore.botp%d 0 dc {vref} ac 1" % (k, k),
                   "vbotn%d xadc.xcore.botn%d 0 dc 0 ac 1" % (k, k),
                   "vresa%d xadc.xcore.resa%d 0 dc {vref} ac 1" % (k, k),
                   "vresb%d xadc.xcore.resb%d 0 dc 0 ac 1" % (k, k)]
        for side in "pn":
            measures += ["let c_load%s%d = abs(imag(i(vbot%s%d))) / %g" % (side, k, side, k, omega),
                         "print c_load%s%d" % (side, k)]
    levels = {"ctl_up%d" % k: "{vdd}" for k in BITS}
    return assembled_deck(header, netlist, "bottom-plate load of each connected bit",
                          levels, probes, measures)


# Directions of the bits in step_deck, MSB first, as a conversion of a zero
# input sets them: 1 connects downward. The warm-up conversion and the first
# measured one (a) run this pattern, the second measured one (b) its mirror.
STEP_DIRECTIONS = [1, 0, 0, 0, 0, 0, 0, 0, 0]
STEP_PATTERNS = [STEP_DIRECTIONS, STEP_DIRECTIONS, [1 - d for d in STEP_DIRECTIONS]]
STEP_LABELS = [None, "a", "b"]

# The steps are read to a few microvolts. This deck has no XSPICE logic, and
# reltol 3e-4 with trtol 7 holds them there, but it keeps the 0.5 ns maximum
# step and a smaller chgtol than the readout decks.
STEP_SETTINGS = ".option method=gear reltol=3e-4 trtol=7 chgtol=3e-14"


def step_deck(header, netlist, corner=None):
    """The whole macro from the corner's idle state, its logic replaced by
    sources, running three conversions of a zero input with the bits
    switched in fixed patterns.

    The first conversion warms up as a running converter would; the second
    switches each bit one way (a) and the third the other way (b). The
    top-plate difference just before each firing gives each bit's step as
    the transistors make it, with the charge that its switches inject and
    the comparator's kick. corner names the idle state, SIGNOFF_CORNER when
    not given.
    """
    corner = corner or os.environ["SIGNOFF_CORNER"]
    starts = [IDLE_START_S + n * conversion_s(False) for n in range(len(STEP_PATTERNS))]
    edge = 10e-12
    levels = {}

    def pulse(name, rise, fall):
        levels.setdefault(name, []).append((rise + edge, fall + edge))

    # precharge is on in the idle state until the first sampling phase ends
    pulse("ctl_precharge", -1.0, starts[0] + SAMPLE_CYCLES * CLOCK_S)
    for n, (start, pattern) in enumerate(zip(starts, STEP_PATTERNS)):
        if n:
            pulse("ctl_precharge", start, start + SAMPLE_CYCLES * CLOCK_S)
        pulse("ctl_track", start, start + SAMPLE_CYCLES * CLOCK_S)
        for decision in range(10):
            at = start + (SAMPLE_CYCLES + decision + 0.5) * CLOCK_S
            pulse("ctl_comp_clk", at, at + CLOCK_S / 2)
        for decision, (k, down) in enumerate(zip(BITS, pattern)):
            at = start + (SAMPLE_CYCLES + decision + 1) * CLOCK_S
            pulse(("ctl_dn%d" if down else "ctl_up%d") % k, at, start + CYCLES * CLOCK_S)

    controls = ["ctl_track", "ctl_precharge", "ctl_comp_clk"]
    controls += ["ctl_up%d" % k for k in BITS] + ["ctl_dn%d" % k for k in BITS]
    lines = ["* bit steps of the assembled converter", ".include %s" % header,
             ".include %s" % netlist] + upper_levels() + [
             "vdda vdda 0 {vdd}", "vddd vddd 0 {vdd}",
             "vrefp vrp_pin 0 {vref}", "vrefn vrn_pin 0 0", "vcommon vcm_pin 0 {vcm}",
             "rrefp vrp_pin vrp 1k", "rrefn vrn_pin vrn 1k", "rcommon vcm_pin vcm 1k",
             "vinp inp_pin 0 {vcm}", "vinn inn_pin 0 {vcm}",
             "rinp inp_pin inp 1k", "rinn inn_pin inn 1k",
             "vclock clk_pin 0 pulse(0 {vdd} 0 200p 200p 15.425n 31.25n)",
             "rclock clk_pin clk 1k",
             "xadc inp inn vrp vrn vcm clk clk_logic comp_logic %s vdda 0 vddd 0 sar_adc"
             % " ".join(controls)]
    for name in controls:
        if name not in levels:
            lines.append("v%s %s 0 0" % (name, name))
            continue
        points = ["0 0"]
        for rise, fall in levels[name]:
            if rise < 0:
                points = ["0 {vdd}"]
            else:
                points += ["%.6g 0" % rise, "%.6g {vdd}" % (rise + 100e-12)]
            points += ["%.6g {vdd}" % fall, "%.6g 0" % (fall + 100e-12)]
        lines.append("v%s %s 0 pwl(%s)" % (name, name, " ".join(points)))

    conversions = [(start, conversion_s(False)) for start in starts]
    last = starts[-1] + (CYCLES - 0.5) * CLOCK_S
    lines += [decision_breaks(firing_edges(conversions)), ".include %s" % idle_state_path(corner),
              STEP_SETTINGS, ".control",
              "save v(xadc.xcore.topp) v(xadc.xcore.topn)",
              tran_line(last + 1e-9, uic=False, max_step_s=0.5e-9),
              "let top = v(xadc.xcore.topp) - v(xadc.xcore.topn)"]
    for start, label in zip(starts, STEP_LABELS):
        if label is None:
            continue
        for decision in range(10):
            at = start + (SAMPLE_CYCLES + decision + 0.5) * CLOCK_S - 0.3e-9
            lines.append("meas tran step_%s%d find top at=%.9g" % (label, decision, at))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measured_steps(measures):
    """Each bit's step in the steps deck, MSB first, in volts: its size and
    the shift that it gives the top plates whichever way it switches.

    A bit switched downward moves the top-plate difference by -(size) +
    shift, upward by +(size) + shift.
    """
    names = ["step_%s%d" % (label, n) for label in "ab" for n in range(10)]
    values = ngspice.require(measures, names, "steps")
    first, second = values[:10], values[10:]
    sizes, shifts = [], []
    for n, down in enumerate(STEP_PATTERNS[1]):
        move_a = first[n + 1] - first[n]
        move_b = second[n + 1] - second[n]
        sign = 1 if down else -1
        sizes.append((move_b - move_a) / (2 * sign))
        shifts.append((move_a + move_b) / 2)
    return sizes, shifts


def capacitances(measures):
    """Mean of the two sides, in switching order."""
    caps = [(measures["c_botp%d" % k] + measures["c_botn%d" % k]) / 2 for k in BITS]
    reservoirs = [measures["c_resb%d" % k] for k in BITS]
    plates = [(measures["c_loadp%d" % k] + measures["c_loadn%d" % k]) / 2 for k in BITS]
    loads = [plate - weight for plate, weight in zip(plates, caps)]
    c_total = (measures["c_top_p"] + measures["c_top_n"]) / 2
    return {"caps": caps, "betas": [r / c for r, c in zip(reservoirs, caps)], "loads": loads,
            "c_total": c_total, "c_unit": caps[-1], "reservoirs": reservoirs}


def measure_capacitances(header, netlist, folder):
    """C_k, C_R,k, C_B,k and C_T of the corner from three block runs."""
    measures, cpu = {}, 0.0
    for name, deck in (("array", array_deck), ("top_plate", top_plate_deck),
                       ("bottom_plate", bottom_plate_deck)):
        result, seconds = ngspice.run(deck(header, netlist), folder, name)
        measures.update(result)
        cpu += seconds
    ngspice.require(measures, capacitance_names(), "capacitance runs")
    return capacitances(measures), cpu


def capacitance_names():
    names = []
    for k in BITS:
        names += ["c_botp%d" % k, "c_botn%d" % k, "c_resb%d" % k, "c_loadp%d" % k, "c_loadn%d" % k]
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


def form_gap(sizes, inputs, expected, vref):
    """Largest code difference at the given inputs between the printed form
    (expected) and the per-bit form with each bit's bottom-plate load."""
    step_list = closed_form.steps(sizes["caps"], sizes["c_total"], sizes["betas"], vref,
                                  form="array", loads=sizes["loads"])
    return code_error([closed_form.convert(v, step_list) for v in inputs], expected)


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

def conversion_starts(slow_flags, first=FIRST_START_S):
    """Start and length of each conversion, given the mode of each."""
    starts, time = [], first
    for slow in slow_flags:
        starts.append((time, conversion_s(slow)))
        time += conversion_s(slow)
    return starts, time


def firing_edges(conversions):
    """Falling clock edges on which the comparator fires, from the (start,
    length) pairs of conversion_starts."""
    edges = []
    for start, length in conversions:
        clocks = int(round(length / conversion_s(False)))
        for phase in range(SAMPLE_CYCLES, CYCLES):
            edges.append(start + ((phase + 1) * clocks - 0.5) * CLOCK_S)
    return edges


# The comparator's latches flip 1 to 5 ns after each firing edge. Over the
# slow common-mode phase before that the step grows to a few hundred
# picoseconds, and a step that long onto the flip can send Newton to NaN.
# The kit's PSP has no voltage limiting, and every shorter retry starts from
# the NaN, so the run stops with too small a timestep at the first node of
# the list (vrp or vrn). Breakpoints every 0.2 ns over the span keep the
# step short there.
HOLD_FROM_S = 1e-9
HOLD_TO_S = 5e-9
HOLD_STEP_S = 0.2e-9


def decision_breaks(edges):
    """A source on a node of its own, with a corner at every breakpoint."""
    count = int(round((HOLD_TO_S - HOLD_FROM_S) / HOLD_STEP_S)) + 1
    points, level = ["0 0"], 0
    for edge in edges:
        for n in range(count):
            points.append("%.9g %d" % (edge + HOLD_FROM_S + n * HOLD_STEP_S, level))
            level = 1 - level
    return "vdecide decide 0 pwl(%s)" % " ".join(points)


def first_start(idle):
    """Start of the first conversion from power-up (idle None) or from the
    idle state of the corner named."""
    return IDLE_START_S if idle else FIRST_START_S


def step_sources(inputs, conversions, vcm):
    """Input pins for DC inputs, each arriving mid-way through the conversion
    before its own.

    inputs: differential volts for each conversion, conversions: its start
    and length.
    """
    schedule = [(0.0, inputs[0])]
    for vin, (start, length) in zip(inputs[1:], conversions[:-1]):
        schedule.append((start + length / 2, vin))
    return input_sources(schedule, vcm)


def tone_sources(amplitude, frequency, phase_deg, vcm):
    """Input pins for a differential sine of the given peak amplitude."""
    return ["vinp inp_pin 0 sin(%.6g %.6g %.6g 0 0 %.6g)" % (vcm, amplitude / 2, frequency, phase_deg),
            "vinn inn_pin 0 sin(%.6g %.6g %.6g 0 0 %.6g)" % (vcm, -amplitude / 2, frequency, phase_deg)]


def transient_deck(header, netlist, sources, slow_pin, saves, control, idle=None):
    """Whole converter with the given input pin sources and the SLOW pin as
    PWL text, from power-up, or from the idle state of the corner named in
    idle."""
    powered, release = (1, IDLE_RELEASE_S) if idle else (0, FIRST_RELEASE_S)
    lines = ["* converter transient", ".include %s" % header, ".include %s" % netlist,
             ".param slow_pin=0 powered=%d release=%.6g" % (powered, release),
             converter_text().replace("{slow_pin}", slow_pin)]
    if idle:
        lines.append(".include %s" % idle_state_path(idle))
    lines += sources
    lines += [".control", "save " + " ".join(saves)] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def readout_deck(run, modes, sources, slow_pin, label, idle=None):
    """One conversion in each of the given modes, of which the first is
    discarded, from power-up or the idle state (see transient_deck); each
    counted one is read as DRDY rises.

    sources(conversions) gives the input pins. Returns the deck and the
    labels of the readouts.
    """
    conversions, end = conversion_starts(modes, first_start(idle))
    labels = ["%s%d" % (label, n) for n in range(1, len(modes))]
    control = [tran_line(end + 40e-9, uic=not idle)]
    for name, (start, length) in zip(labels, conversions[1:]):
        control += readout_lines(name, start + length + CLOCK_S / 2)
    deck = transient_deck(run.header, run.netlist,
                          sources(conversions) + [decision_breaks(firing_edges(conversions))],
                          slow_pin, readout_saves(), control, idle)
    return deck, labels


def tran_line(stop_s, uic=True, max_step_s=2e-9):
    """Transient from power-up (uic) or from a stated initial condition.

    uic starts every node at zero, which with the supplies rising from zero
    is the power-up state, so ngspice solves no operating point and never
    falls back to a transient one that leaves latches undecided. Without
    uic, the .ic lines of the idle state hold every latch, boosted and
    floating node of the macro while ngspice solves the operating point of
    the rest, so no latch is left to the solver either.
    """
    # A 2 ns maximum step in place of the 0.5 ns that the print step sets
    # moves a top-plate level by tens of microvolts, which no code sees.
    return "tran 0.5n %.6g 0 %.6g%s" % (stop_s, max_step_s, " uic" if uic else "")


# ============================================================================
# Idle state
# ============================================================================

# The idle state comes from a run from power-up: two conversions of a zero
# input bring every boosted gate up, RST_N falls in the third sampling phase
# and the macro idles for 100 ns, with the reservoirs precharged, the boost
# capacitors charged and the comparator in reset. It is taken where a clock
# edge starts, as in every deck that starts from it at t=0.
IDLE_DIR = ROOT / "bench" / "idle"
IDLE_RESET_S = 1.4625e-6
IDLE_TAKEN_S = 50 * CLOCK_S

# Nets that the testbench's sources and bridges drive; inner nodes of the
# devices and capacitors are left to the operating point.
BENCH_NETS = re.compile(r"^(vdda|vddd|\w+_pin|rst_n|en|slow|ctl_\w+|dout\d|drdy)$")
INNER_NODE = re.compile(r"#|^n\.|\.\d+$")


def sources_digest():
    """Digest of the macro's own subcircuits, which the idle state is of."""
    digest = hashlib.sha256()
    for path in sorted((ROOT / "spice").glob("*.spice")):
        digest.update(path.name.encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()[:16]


def idle_state_path(corner):
    """The idle state of the corner, which must be of today's subcircuits."""
    path = IDLE_DIR / ("%s.ic" % corner)
    if not path.is_file():
        raise ngspice.SimulationError("no idle state for corner %s: %s" % (corner, path))
    stamp = "* spice sources %s" % sources_digest()
    if stamp not in path.read_text().splitlines():
        raise ngspice.SimulationError("%s is of other subcircuits than spice/ holds; write it "
                                      "again (python3 -m dalreso.converter)" % path)
    return path


def idle_state_deck(header, netlist):
    """Power-up, two conversions of a zero input, then RST_N low; writes
    every node voltage at IDLE_TAKEN_S to idle.raw."""
    release = "pwl(0 0 {release} 0 {release+200p} {vdd})"
    reset = "pwl(0 0 {release} 0 {release+200p} {vdd} %.6g {vdd} %.6g 0)" % (
        IDLE_RESET_S, IDLE_RESET_S + EDGE_S)
    text = converter_text()
    if release not in text:
        raise ValueError("converter.inc has no RST_N source of the form %s" % release)
    lines = ["* idle state", ".include %s" % header, ".include %s" % netlist,
             ".param slow_pin=0 powered=0 release=%.6g" % FIRST_RELEASE_S,
             text.replace("{slow_pin}", "0").replace(release, reset),
             "vinp inp_pin 0 {vcm}", "vinn inn_pin 0 {vcm}"]
    # Only the last half nanosecond is kept; tmax is given, because a short
    # kept span would otherwise set it.
    lines += [".control", "save all",
              "tran 0.5n %.6g %.6g 0.5n uic" % (IDLE_TAKEN_S, IDLE_TAKEN_S - 0.5e-9),
              "set filetype=ascii", "write idle.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_raw(text):
    """Node voltages at the last point of an ASCII raw file."""
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        first = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise ValueError("not an ASCII raw file")
    names = [lines[first + n].split() for n in range(count)]
    tokens = " ".join(lines[values:]).split()
    if not tokens or len(tokens) % (count + 1):
        raise ValueError("raw file holds %d values for %d variables" % (len(tokens), count))
    last = [float(value) for value in tokens[-count:]]
    return {name[1][2:-1]: value for name, value in zip(names, last)
            if name[2] == "voltage" and name[1].startswith("v(")}


def idle_state_text(voltages, corner):
    """The .ic lines of the macro's nets, from every node voltage."""
    nets = sorted(n for n in voltages if not BENCH_NETS.match(n) and not INNER_NODE.search(n))
    if "xadc.xcore.topp" not in nets:
        raise ValueError("the voltages hold no converter nets")
    lines = ["* " + "-" * 76, "* %s.ic  --  idle state of the converter at %s" % (corner, corner),
             "* " + "-" * 76, "* Generated by make idle (python3 -m dalreso.converter); not edited.",
             "* spice sources %s" % sources_digest()]
    return "\n".join(lines + [".ic v(%s)=%.7g" % (n, voltages[n]) for n in nets]) + "\n"


def write_idle_state(corner, header, netlist, folder):
    """Runs idle_state_deck and writes bench/idle/CORNER.ic from it."""
    _, cpu = ngspice.run(idle_state_deck(header, netlist), folder, "idle_state")
    text = idle_state_text(read_raw((pathlib.Path(folder) / "idle.raw").read_text()), corner)
    IDLE_DIR.mkdir(exist_ok=True)
    (IDLE_DIR / ("%s.ic" % corner)).write_text(text)
    return cpu


XTRTOL = re.compile(r"^(\.option [^\n]*?) xtrtol=\d+", re.M)
TRTOL = re.compile(r"^(\.option [^\n]*?) trtol=([2-9]|\d\d+)\b", re.M)


def strict_deck(text):
    """The same deck at trtol 1: an xtrtol dropped, so that ngspice keeps
    the 1 that it sets beside XSPICE devices, or a plain trtol above 1 set
    to 1. None when the deck sets neither, or when it holds the step at
    every firing (decision_breaks): such a deck has no known cause left to
    stop, so a stop there fails the bench."""
    if re.search(r"^vdecide ", text, re.M):
        return None
    strict = XTRTOL.sub(r"\1", text)
    if strict == text:
        strict = TRTOL.sub(r"\1 trtol=1", text)
    return strict if strict != text else None


def run_segments(jobs):
    """Segments side by side, one ngspice each. A block deck that stops
    with too small a timestep runs once more at trtol 1 (strict_deck); a
    converter deck does not.

    Returns the measures of each segment, the CPU seconds of all runs and
    the number of segments run again.
    """
    done = ngspice.run_side_by_side(jobs, rerun=strict_deck)
    for _, folder, name in jobs:
        for log in (pathlib.Path(folder) / (name + ".log"),
                    pathlib.Path(folder) / "rerun" / (name + ".log")):
            if log.is_file() and "IC on non-existent node" in log.read_text(errors="replace"):
                raise ngspice.SimulationError("%s: the idle state names a node that the netlist "
                                              "lacks, see %s" % (name, log))
    return done


def bench_exit(main, name):
    """Exit code of a converter bench's main: a failed run, a missing
    measure or a bad record prints its reason and gives 1."""
    try:
        return main()
    except (ngspice.SimulationError, spectrum.RecordError, KeyError, ValueError) as error:
        print("%s: %s" % (name, error), file=sys.stderr)
        return 1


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


if __name__ == "__main__":
    # python3 -m dalreso.converter CORNER HEADER NETLIST FOLDER
    print("cpu_s = %.0f" % write_idle_state(*sys.argv[1:5]))
