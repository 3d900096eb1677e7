#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_array.py  --  DNL of the model on the extracted array
# ----------------------------------------------------------------------------
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from dalreso import closed_form, converter, histogram, model  # noqa: E402


def main():
    run, sizes, full_scale, cpu_array = converter.prepare()
    seed, label = model.seed_and_label(run)

    # ---- parameters: the array, the sized switch shortfall, nothing else
    rows = (model.array_rows(run, sizes, label) + model.sized_switch_rows(run, sizes)
            + model.terms_off())
    params = run.folder / "model_parameters.txt"
    model.write_parameters(params, rows)
    for name, value, source in rows:
        print("parameter %-14s %.6e from %s" % (name, value, source))

    # ---- ramp at 2 MS/s
    ramp = model.ramp_input(full_scale, model.RAMP_COUNT)
    record, cpu_ramp = model.run(run.folder / "model", "ramp_fast", params, ramp,
                                 model.RAMP_COUNT, seed)
    linearity = histogram.analyse(record)

    print("full_scale_v = %.4f" % full_scale)
    print("dnl_lsb = %.3f" % linearity["dnl_lsb"])
    print("dnl_code = %d" % linearity["dnl_code"])
    print("inl_lsb = %.3f" % linearity["inl_lsb"])
    print("missing_codes = %d" % linearity["missing_codes"])
    for k, gain in zip(converter.BITS, closed_form_gains(sizes)):
        print("gain%d = %.5f" % (k, gain))
    print("cpu_capacitance_s = %.1f" % cpu_array)
    print("cpu_ramp_s = %.1f" % cpu_ramp)
    print("cpu_s = %.0f" % (cpu_array + cpu_ramp))
    return 0


def closed_form_gains(sizes):
    """Each bit's gain in the per-bit form with its bottom-plate load."""
    return [closed_form.array_gain(index, sizes["caps"], sizes["c_total"], sizes["betas"],
                                   sizes["loads"]) for index in range(len(sizes["caps"]))]


if __name__ == "__main__":
    sys.exit(converter.bench_exit(main, "model_array"))
