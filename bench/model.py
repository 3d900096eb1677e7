#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py  --  block runs, then SNDR, DNL and INL of the model
# ----------------------------------------------------------------------------
import concurrent.futures
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from dalreso import closed_form, converter, histogram, model, spectrum  # noqa: E402

LEVEL_DBFS = -0.5
RECORD = 4096
CYCLES = 2039
RATE_HZ = 2e6

# Ramp records long enough for 64 hits a code at either speed
HITS = 64
RAMP_COUNT = int(HITS * 1024 * model.RAMP_OVERDRIVE)


def main():
    run = converter.corner()
    seed = int(os.environ.get("SIGNOFF_SEED", "1"))
    label = "%s/seed%d" % (os.environ["SIGNOFF_CORNER"], seed)

    # ---- block runs of the corner and seed, the capacitance runs beside
    # the others
    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        capacitance_runs = pool.submit(converter.measure_capacitances,
                                       run.header, run.netlist, run.folder)
        blocks = model.block_jobs(run)
        measures, cpu_blocks, _ = converter.run_segments(blocks)
        sizes, cpu = capacitance_runs.result()
    rows = model.parameters(run, sizes, dict(zip([name for _, _, name in blocks], measures)),
                            label)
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
    cpu_ramps = 0.0
    for mode, slow in (("fast", False), ("slow", True)):
        ramp = model.ramp_input(full_scale, RAMP_COUNT, slow)
        record, seconds = model.run(folder, "ramp_" + mode, params, ramp, RAMP_COUNT, seed)
        linearity[mode] = histogram.analyse(record)
        cpu_ramps += seconds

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
    print("cpu_s = %.0f" % (cpu + cpu_blocks + cpu_tone + cpu_check + cpu_ramps))
    return 0


if __name__ == "__main__":
    sys.exit(converter.bench_exit(main, "model"))
