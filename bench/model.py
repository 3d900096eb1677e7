#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py  --  block runs, then SNDR, DNL and INL of the model
# ----------------------------------------------------------------------------
import concurrent.futures
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from dalreso import closed_form, converter, histogram, model, spectrum  # noqa: E402

LEVEL_DBFS = -0.5
RECORD = 4096
CYCLES = 2039
RATE_HZ = 2e6


def capacitance_runs(run):
    """The seed's capacitances, then the corner's with mismatch off."""
    sizes, cpu = converter.measure_capacitances(run.header, run.netlist, run.folder)
    if model.is_nominal(pathlib.Path(run.header).read_text()):
        return sizes, sizes, cpu, 0.0
    nominal, cpu_nominal = converter.measure_capacitances(
        model.nominal_header(run), run.netlist, run.folder / "nominal")
    return sizes, nominal, cpu, cpu_nominal


def main():
    run = converter.corner()
    seed, label = model.seed_and_label(run)

    # ---- block runs, with the capacitance runs beside them
    blocks = model.block_jobs(run)
    with concurrent.futures.ThreadPoolExecutor(len(blocks) + 1) as pool:
        capacitances = pool.submit(capacitance_runs, run)
        futures = [pool.submit(converter.run_segments, [job]) for job in blocks]
        done = [future.result() for future in futures]
        sizes, nominal, cpu_array, cpu_nominal = capacitances.result()
    measures = {name: result[0][0] for (_, _, name), result in zip(blocks, done)}
    cpu_blocks = {name: result[1] for (_, _, name), result in zip(blocks, done)}
    rows = model.parameters(run, sizes, measures, label, nominal=nominal)
    params = run.folder / "model_parameters.txt"
    model.write_parameters(params, rows)
    for name, value, source in rows:
        print("parameter %-14s %.6e from %s" % (name, value, source))
    full_scale = closed_form.full_scale(
        sizes["c_unit"], sizes["c_total"], closed_form.GAIN, run.vref)

    # ---- tone near Nyquist, in both simulators
    tone = model.sine_input(full_scale * 10 ** (LEVEL_DBFS / 20), CYCLES / RECORD * RATE_HZ)
    folder = run.folder / "model"
    codes, cpu_tone = model.run(folder, "sine", params, tone, RECORD, seed)
    check, cpu_check = model.run(folder, "sine_icarus", params, tone, RECORD, seed,
                                 simulator="icarus")
    tone_figures = spectrum.figures(codes, CYCLES)

    # ---- slow ramps at both speeds
    linearity = {}
    cpu_ramps = {}
    for mode, slow in (("fast", False), ("slow", True)):
        ramp = model.ramp_input(full_scale, model.RAMP_COUNT, slow)
        record, cpu_ramps[mode] = model.run(folder, "ramp_" + mode, params, ramp,
                                            model.RAMP_COUNT, seed)
        linearity[mode] = histogram.analyse(record)

    print("full_scale_v = %.4f" % full_scale)
    print("sndr_db = %.3f" % tone_figures["sndr_db"])
    print("tone_dbfs = %.3f" % tone_figures["tone_dbfs"])
    print("simulator_mismatch_codes = %d" % sum(a != b for a, b in zip(codes, check)))
    for mode in ("fast", "slow"):
        print("dnl_%s_lsb = %.3f" % (mode, linearity[mode]["dnl_lsb"]))
        print("dnl_%s_code = %d" % (mode, linearity[mode]["dnl_code"]))
        print("inl_%s_lsb = %.3f" % (mode, linearity[mode]["inl_lsb"]))
        print("missing_codes_%s = %d" % (mode, linearity[mode]["missing_codes"]))
    print("inl_lsb = %.3f" % max(linearity[mode]["inl_lsb"] for mode in linearity))

    # ---- CPU by run
    print("cpu_capacitance_s = %.1f" % cpu_array)
    print("cpu_capacitance_nominal_s = %.1f" % cpu_nominal)
    for name, seconds in cpu_blocks.items():
        print("cpu_%s_s = %.1f" % (name, seconds))
    print("cpu_tone_s = %.1f" % cpu_tone)
    print("cpu_tone_icarus_s = %.1f" % cpu_check)
    print("cpu_ramp_fast_s = %.1f" % cpu_ramps["fast"])
    print("cpu_ramp_slow_s = %.1f" % cpu_ramps["slow"])
    total = (cpu_array + cpu_nominal + sum(cpu_blocks.values()) + cpu_tone + cpu_check
             + sum(cpu_ramps.values()))
    print("cpu_s = %.0f" % total)
    return 0


if __name__ == "__main__":
    sys.exit(converter.bench_exit(main, "model"))
