# ----------------------------------------------------------------------------
# model.py  --  parameters and runs of the real-number model
# ----------------------------------------------------------------------------
import os
import pathlib
import subprocess
import time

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


# ============================================================================
# Block runs
# ============================================================================

# ngspice's own trtol, written out in a deck that sets none, so that a
# block run stopped by too small a timestep runs once more at trtol 1 as a
# converter segment does (doc/failures.rst 6.9).
DEFAULT_TRTOL = ".option method=gear trtol=7"


def block_deck(name, header, netlist):
    """A plain bench deck of the project with the corner's header and cells."""
    lines = (ROOT / "bench" / (name + ".sp")).read_text().splitlines()
    own = any(line.startswith(".option") and "trtol=" in line for line in lines)
    return "\n".join([lines[0], ".include %s" % header, ".include %s" % netlist]
                      + ([] if own else [DEFAULT_TRTOL]) + lines[1:]) + "\n"


def block_jobs(run, noise=True):
    """The block runs beside the capacitance runs: (deck, folder, name)."""
    names = ["comp_offset", "boot_leak", "slice_slow"] + (["comp_noise"] if noise else [])
    jobs = [(block_deck(name, run.header, run.netlist), run.folder / name, name)
            for name in names]
    return jobs + [(converter.step_deck(run.header, run.netlist, label), run.folder / name, name)
                   for label, name in (("a", "steps_a"), ("b", "steps_b"))]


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


def parameters(run, sizes, blocks, label, noise=True):
    """Rows of the model's parameter file: (name, value, source).

    sizes: converter.capacitances() of the corner; blocks: measures of
    block_jobs() by name; label: corner and seed, e.g. 'tt/seed2'.
    """
    rows = []
    for index, k in enumerate(converter.BITS):
        rows += [("c_dac%d" % k, sizes["caps"][index], label + "/array"),
                 ("c_reservoir%d" % k, sizes["reservoirs"][index], label + "/array"),
                 ("c_bottom%d" % k, sizes["loads"][index], label + "/bottom_plate")]
    rows += [("c_total", sizes["c_total"], label + "/top_plate"),
             ("vref", run.vref, label + "/corner"),
             ("temp_k", float(os.environ["SIGNOFF_TEMP"]) + 273.15, label + "/corner")]

    offset_mv = ngspice.require(blocks["comp_offset"], ["offset_mv"], "comp_offset")[0]
    rows.append(("offset", offset_mv * 1e-3, label + "/comp_offset"))
    if noise:
        noise_uv = ngspice.require(blocks["comp_noise"], ["noise_uv"], "comp_noise")[0]
        rows.append(("noise", noise_uv * 1e-6, label + "/comp_noise_estimate"))
    else:
        rows.append(("noise", 0.0, "none:transistor_runs_are_noiseless"))

    leak_top, leak_input = leakage_fit(blocks["boot_leak"], run.vcm)
    rows += [("leak_top", leak_top, label + "/boot_leak"),
             ("leak_input", leak_input, label + "/boot_leak")]

    # Only bits 8 and 7 have a connected reservoir of their own in
    # slice_slow; the smaller bits take bit 7's share.
    share_8, share_7, hold_us = ngspice.require(
        blocks["slice_slow"], ["droop_share_256", "droop_share_128", "hold_us"], "slice_slow")
    for k in converter.BITS:
        share = share_8 if k == 8 else share_7
        source = label + ("/slice_slow_bit%d" % (8 if k == 8 else 7))
        rows.append(("droop%d" % k, share / (hold_us * 1e-6), source))

    # What each bit's step falls short of the per-bit form in the assembled
    # converter, and the shift that it gives whichever way it switches, is
    # charge that its switches and the comparator put on the top plates.
    designed = closed_form.steps(sizes["caps"], sizes["c_total"], sizes["betas"], run.vref,
                                 form="array", loads=sizes["loads"])
    made, shifts = converter.measured_steps({**blocks["steps_a"], **blocks["steps_b"]})
    for k, form, size, shift in zip(converter.BITS, designed, made, shifts):
        rows += [("inject%d" % k, form - size, label + "/steps_a_b"),
                 ("shift%d" % k, shift, label + "/steps_a_b")]

    # Every reservoir refills through the two 1 kohm reference pins; the
    # switches' own resistance is left out of this estimate.
    rows.append(("recharge_tau", 2e3 * sum(sizes["reservoirs"]), label + "/array_and_pins"))
    return rows


def write_parameters(path, rows):
    with open(path, "w") as handle:
        for name, value, source in rows:
            handle.write("%-14s %.9e %s\n" % (name, value, source))


# ============================================================================
# Model runs
# ============================================================================

def run(folder, name, params, stimulus, count, seed, simulator="verilator", timeout_s=600):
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
        deadline = time.monotonic() + timeout_s
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() > deadline:
                process.kill()
                os.wait4(process.pid, 0)
                raise ngspice.SimulationError("model %s ran past %d s" % (name, timeout_s))
            time.sleep(0.05)
    cpu = usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")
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
