# ----------------------------------------------------------------------------
# model.py  --  parameters and runs of the real-number model
# ----------------------------------------------------------------------------
import contextlib
import os
import pathlib
import re
import resource
import subprocess

import numpy

from . import closed_form, converter, ngspice

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "model"
BINARIES = {"verilator": ([], BUILT / "verilator" / "model_tb"),
            "icarus": (["vvp", "-n"], BUILT / "model_tb.vvp")}

# Levels of boot_leak's top plates and input pins, in the order it prints them
LEAK_LEVELS = [(vin, top) for vin in ("05", "50", "95") for top in ("05", "50", "95")]

# Stretch of the slow ramp, in LSB of hits per code
RAMP_OVERDRIVE = 1.03

# Ramp records long enough for 64 hits a code at either speed
RAMP_HITS = 64
RAMP_COUNT = int(RAMP_HITS * 1024 * RAMP_OVERDRIVE)


# ============================================================================
# Block runs
# ============================================================================

# ngspice's own trtol, written out in a deck that sets none, so that a
# block run stopped by too small a timestep runs once more at trtol 1 as a
# converter segment does (doc/failures.rst 6.9).
DEFAULT_TRTOL = ".option method=gear trtol=7"

# Only the offset at 0.5 V enters the model.
OFFSET_SETTINGS = {"cm_points": "1"}

LIBRARY = re.compile(r"^\.lib\s", re.I)


def block_deck(name, header, netlist, settings=None):
    """A plain bench deck of the project with the corner's header and cells.

    settings: .param name -> value, each of which the deck must set.
    """
    lines = (ROOT / "bench" / (name + ".sp")).read_text().splitlines()
    for key, value in (settings or {}).items():
        pattern = re.compile(r"^\.param\s+%s\s*=" % re.escape(key), re.I)
        found = [n for n, line in enumerate(lines) if pattern.match(line)]
        if len(found) != 1:
            raise ngspice.SimulationError("%s sets .param %s %d times, not once"
                                          % (name, key, len(found)))
        lines[found[0]] = ".param %s = %s" % (key, value)
    own = any(line.startswith(".option") and "trtol=" in line for line in lines)
    return "\n".join([lines[0], ".include %s" % header, ".include %s" % netlist]
                      + ([] if own else [DEFAULT_TRTOL]) + lines[1:]) + "\n"


def mismatch_off(text):
    """The header text with every mismatch section of the kit's libraries
    replaced by the nominal section of the same corner.

    Every other line is kept, the seed line too. A .lib line that does not
    read as file and section, a statistical section, a section that the
    library does not hold, or a header with no MOS section stops the run.
    """
    return convert_header(text)[0]


def is_nominal(text):
    return convert_header(text)[1] == 0


def convert_header(text):
    """The converted text and the number of sections changed."""
    lines, sections, changed = [], [], 0
    for line in text.splitlines():
        if not LIBRARY.match(line):
            lines.append(line)
            continue
        fields = line.split()
        if len(fields) != 3:
            raise ngspice.SimulationError("header line '%s' is not .lib FILE SECTION" % line)
        _, path, section = fields
        if section.lower().endswith("_mismatch"):
            section = section[:-len("_mismatch")]
            changed += 1
        if "mismatch" in section.lower() or section.lower().endswith("_stat"):
            raise ngspice.SimulationError("header section %s has no nominal form" % fields[2])
        if not library_holds(path, section):
            raise ngspice.SimulationError("%s holds no section %s" % (path, section))
        sections.append(section.lower())
        lines.append(" ".join([fields[0], path, section]))
    if not any(section.startswith("mos_") for section in sections):
        raise ngspice.SimulationError("the header names no MOS section")
    return "\n".join(lines) + "\n", changed


def library_holds(path, section):
    try:
        text = pathlib.Path(path).read_text(errors="replace")
    except OSError as error:
        raise ngspice.SimulationError("cannot read %s: %s" % (path, error)) from None
    pattern = re.compile(r"^\.lib\s+%s\s*$" % re.escape(section), re.I | re.M)
    return pattern.search(text) is not None


SEED = re.compile(r"^\.option\b.*\bseed=(\d+)", re.I | re.M)


def seed_and_label(run):
    """The seed of the run's header, which the model's noise takes too, and
    the label of its parameters: corner and seed, or corner/nominal where
    the header has mismatch off."""
    text = pathlib.Path(run.header).read_text()
    found = SEED.findall(text)
    if len(found) != 1:
        raise ngspice.SimulationError("the header sets the seed %d times, not once" % len(found))
    seed = int(found[0])
    corner = os.environ["SIGNOFF_CORNER"]
    return seed, corner + ("/nominal" if is_nominal(text) else "/seed%d" % seed)


def nominal_header(run):
    """The corner's header with mismatch off, written beside the run's."""
    text = mismatch_off(pathlib.Path(run.header).read_text())
    path = run.folder / "header_nominal.spice"
    # Decks already running may read the file, so an equal one is left alone.
    if not path.is_file() or path.read_text() != text:
        path.write_text(text)
    return str(path)


def block_jobs(run, noise=True):
    """The block runs beside the capacitance runs: (deck, folder, name).

    Only the comparator's offset takes the seed's mismatch. The steps,
    leakage, droop and noise are properties of the switches and the
    comparator at the corner, so they run with mismatch off.
    """
    nominal = nominal_header(run)
    jobs = [(block_deck("comp_offset", run.header, run.netlist, OFFSET_SETTINGS),
             run.folder / "comp_offset", "comp_offset")]
    names = ["boot_leak", "slice_slow"] + (["comp_noise"] if noise else [])
    jobs += [(block_deck(name, nominal, run.netlist), run.folder / name, name)
             for name in names]
    return jobs + [(converter.step_deck(nominal, run.netlist), run.folder / "steps", "steps")]


def leakage_fit(measures, vcm):
    """Top-plate leakage as i0 + g_top (v_top - vcm) + g_input (v_in - vcm).

    Returns g_top and g_input in siemens from boot_leak's nine signed
    currents; i0 is the same on both sides and drops out of the difference.
    """
    rows, currents = [], []
    for vin, top in LEAK_LEVELS:
        name = "leak_in%s_out%s" % (vin, top)
        currents.append(ngspice.require(measures, [name], "boot_leak")[0] * 1e-9)
        rows.append([1.0, int(top) / 100 - vcm, int(vin) / 100 - vcm])
    solution, *_ = numpy.linalg.lstsq(numpy.array(rows), numpy.array(currents), rcond=None)
    return float(solution[1]), float(solution[2])


# ============================================================================
# Parameter file
# ============================================================================

PER_BIT = ["c_dac", "c_reservoir", "c_bottom", "droop", "inject", "shift"]
SINGLE = ["c_total", "vref", "temp_k", "offset", "noise", "leak_top", "leak_input",
          "recharge_tau"]
NAMES = sorted(SINGLE + ["%s%d" % (name, k) for name in PER_BIT for k in converter.BITS])


def array_rows(run, sizes, label):
    """The rows that the capacitance runs and the corner give."""
    rows = []
    for index, k in enumerate(converter.BITS):
        rows += [("c_dac%d" % k, sizes["caps"][index], label + "/array"),
                 ("c_reservoir%d" % k, sizes["reservoirs"][index], label + "/array"),
                 ("c_bottom%d" % k, sizes["loads"][index], label + "/bottom_plate")]
    rows += [("c_total", sizes["c_total"], label + "/top_plate"),
             ("vref", run.vref, label + "/corner"),
             ("temp_k", float(os.environ["SIGNOFF_TEMP"]) + 273.15, label + "/corner")]

    # Every reservoir refills through the two 1 kohm reference pins; the
    # switches' own resistance is left out of this estimate.
    rows.append(("recharge_tau", 2e3 * sum(sizes["reservoirs"]), label + "/array_and_pins"))
    return rows


def terms_off():
    """Zero rows for the leakage and comparator terms."""
    rows = [("offset", 0.0, "none:comparator_terms_off"),
            ("noise", 0.0, "none:comparator_terms_off"),
            ("leak_top", 0.0, "none:leakage_terms_off"),
            ("leak_input", 0.0, "none:leakage_terms_off")]
    return rows + [("droop%d" % k, 0.0, "none:leakage_terms_off") for k in converter.BITS]


SIZING = ROOT / "spice" / "cap_array.spice"
SHORTFALL = re.compile(r"^\* step shortfall in the transistors, %:(.*)$", re.M)


def sized_shortfall(path=SIZING):
    """Each bit's step shortfall that the array was sized for, MSB first,
    as a share of its step (the generated part of cap_array.spice)."""
    found = SHORTFALL.findall(pathlib.Path(path).read_text())
    if len(found) != 1:
        raise ngspice.SimulationError("%s states the sized shortfall %d times, not once"
                                      % (path, len(found)))
    try:
        shares = [float(word) / 100 for word in found[0].split()]
    except ValueError:
        raise ngspice.SimulationError("%s: unreadable shortfall '%s'" % (path, found[0])) from None
    if len(shares) != len(converter.BITS):
        raise ngspice.SimulationError("%s: %d shortfalls for %d bits"
                                      % (path, len(shares), len(converter.BITS)))
    return shares


def sized_switch_rows(run, sizes, path=SIZING):
    """Switch terms at the sizing's figures: each bit's per-bit form step
    falls short by the share that the array was sized for, with no shift."""
    designed = closed_form.steps(sizes["caps"], sizes["c_total"], sizes["betas"], run.vref,
                                 form="array", loads=sizes["loads"])
    source = "sizing:" + pathlib.Path(path).name
    rows = []
    for k, form, share in zip(converter.BITS, designed, sized_shortfall(path)):
        rows += [("inject%d" % k, share * form, source), ("shift%d" % k, 0.0, source)]
    return rows


def parameters(run, sizes, blocks, label, noise=True, nominal=None):
    """Rows of the model's parameter file: (name, value, source).

    sizes: converter.capacitances() of the corner and seed; blocks: measures
    of block_jobs() by name; label: corner and seed, e.g. 'tt/seed2';
    nominal: the capacitances with mismatch off, which the steps runs are
    compared with. Without it the run's own header must be nominal.
    """
    if nominal is None:
        if not is_nominal(pathlib.Path(run.header).read_text()):
            raise ngspice.SimulationError("the steps run with mismatch off, so the per-bit "
                                          "form needs the capacitances with mismatch off")
        nominal = sizes
    corner = os.environ["SIGNOFF_CORNER"] + "/nominal"
    rows = array_rows(run, sizes, label)

    offset_mv = ngspice.require(blocks["comp_offset"], ["offset_mv"], "comp_offset")[0]
    rows.append(("offset", offset_mv * 1e-3, label + "/comp_offset"))
    if noise:
        noise_uv = ngspice.require(blocks["comp_noise"], ["noise_uv"], "comp_noise")[0]
        rows.append(("noise", noise_uv * 1e-6, corner + "/comp_noise_estimate"))
    else:
        rows.append(("noise", 0.0, "none:transistor_runs_are_noiseless"))

    leak_top, leak_input = leakage_fit(blocks["boot_leak"], run.vcm)
    rows += [("leak_top", leak_top, corner + "/boot_leak"),
             ("leak_input", leak_input, corner + "/boot_leak")]

    # Only bits 8 and 7 have a connected reservoir of their own in
    # slice_slow; the smaller bits take bit 7's share.
    share_8, share_7, hold_us = ngspice.require(
        blocks["slice_slow"], ["droop_share_256", "droop_share_128", "hold_us"], "slice_slow")
    for k in converter.BITS:
        share = share_8 if k == 8 else share_7
        source = corner + ("/slice_slow_bit%d" % (8 if k == 8 else 7))
        rows.append(("droop%d" % k, share / (hold_us * 1e-6), source))

    # What each bit's step falls short of the per-bit form in the assembled
    # converter, and the shift that it gives whichever way it switches, is
    # charge that its switches and the comparator put on the top plates.
    # Both sides of the difference are the corner's nominal values.
    designed = closed_form.steps(nominal["caps"], nominal["c_total"], nominal["betas"],
                                 run.vref, form="array", loads=nominal["loads"])
    made, shifts = converter.measured_steps(blocks["steps"])
    for k, form, size, shift in zip(converter.BITS, designed, made, shifts):
        rows += [("inject%d" % k, form - size, corner + "/steps"),
                 ("shift%d" % k, shift, corner + "/steps")]
    return rows


def write_parameters(path, rows):
    """The parameter file; every parameter of the model exactly once."""
    names = sorted(name for name, _, _ in rows)
    if names != NAMES:
        missing = sorted(set(NAMES) - set(names))
        doubled = sorted({name for name in names if names.count(name) > 1})
        unknown = sorted(set(names) - set(NAMES))
        raise ngspice.SimulationError("parameter file: missing %s, doubled %s, unknown %s"
                                      % (missing, doubled, unknown))
    for name, value, source in rows:
        if not numpy.isfinite(value) or not source or any(c.isspace() for c in source):
            raise ngspice.SimulationError("parameter %s: %r from '%s'" % (name, value, source))
    with open(path, "w") as handle:
        for name, value, source in rows:
            handle.write("%-14s %.9e %s\n" % (name, value, source))


# ============================================================================
# Model runs
# ============================================================================

def run(folder, name, params, stimulus, count, seed, simulator="verilator", cpu_limit_s=600):
    """One record of the model; returns its codes and CPU seconds."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stimulus_file = folder / (name + "_input.txt")
    stimulus_file.write_text(stimulus)
    codes_file = folder / (name + "_codes.txt")
    if codes_file.exists():
        codes_file.unlink()
    prefix, binary = BINARIES[simulator]
    if not binary.is_file():
        raise ngspice.SimulationError("the model is not built: %s is missing" % binary)
    command = prefix + [str(binary), "+params=%s" % params, "+seed=%d" % seed,
                        "+input=%s" % stimulus_file, "+codes=%s" % codes_file,
                        "+count=%d" % count]
    log = folder / (name + ".log")
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL)
        # a spinning model is stopped by its own CPU time, which a loaded
        # machine does not stretch
        with contextlib.suppress(ProcessLookupError):
            resource.prlimit(process.pid, resource.RLIMIT_CPU, (cpu_limit_s, cpu_limit_s + 10))
        _, status, usage = os.wait4(process.pid, 0)
    cpu = usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")
    if cpu >= cpu_limit_s:
        raise ngspice.SimulationError("model %s stopped after %d s of CPU" % (name, cpu_limit_s))
    if os.waitstatus_to_exitcode(status) != 0 or "Fatal" in text or "FATAL" in text:
        raise ngspice.SimulationError("model %s failed, see %s" % (name, log))
    try:
        codes = [int(line) for line in codes_file.read_text().split()]
    except (OSError, ValueError) as error:
        raise ngspice.SimulationError("model %s wrote no codes: %s" % (name, error)) from None
    if len(codes) != count:
        raise ngspice.SimulationError("model %s wrote %d codes of %d" % (name, len(codes), count))
    return codes, cpu


def sine_input(amplitude, frequency, slow=False):
    return "sine %.9e %.9e 0\n%s" % (amplitude, frequency, "slow 1\n" if slow else "")


def ramp_input(full_scale, count, slow=False):
    """A ramp over RAMP_OVERDRIVE of the full scale each way in count
    conversions, starting as the first conversion does."""
    span = 2 * RAMP_OVERDRIVE * full_scale
    length = count * converter.conversion_s(slow)
    slope = span / length
    start = -RAMP_OVERDRIVE * full_scale - slope * converter.FIRST_START_S
    return "ramp %.9e %.9e\n%s" % (start, slope, "slow 1\n" if slow else "")


def steps_input(schedule):
    """Inputs that change at the given (time s, volts) pairs."""
    return "steps\n" + "".join("%.9e %.9e\n" % pair for pair in schedule)


def dc_schedule(inputs):
    """The adc_dc sequence: input 0 for the unflagged first conversion, then
    each input from mid-way through the conversion before its own."""
    conversions, _ = converter.conversion_starts([False] * (len(inputs) + 1))
    schedule = [(0.0, 0.0)]
    for vin, (start, length) in zip(inputs, conversions[:-1]):
        schedule.append((start + length / 2, vin))
    return schedule
