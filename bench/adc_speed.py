#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# adc_speed.py  --  code shift between 2 MS/s and 250 kS/s
# ----------------------------------------------------------------------------
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from dalreso import closed_form, converter, ngspice  # noqa: E402

GAIN = 0.985
FRACTIONS = [-0.85, -0.3, 0.3, 0.85]


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    vcm = float(os.environ["SIGNOFF_VCM"])

    sizes, cpu = converter.measure_capacitances(header, netlist, folder)
    inputs, _ = converter.dc_inputs(sizes, FRACTIONS, vref)

    # ---- fast: discarded and counted; slow: discarded and counted
    count = len(inputs)
    modes = [False] * (count + 1) + [True] * (count + 1)
    conversions, end = converter.conversion_starts(modes)
    per_conversion = [0.0] + inputs + [inputs[-1]] + inputs

    # SLOW rises in the last fast conversion and is taken at its end
    last_fast = conversions[count]
    rise = last_fast[0] + last_fast[1] / 2
    slow_pin = "pwl(0 0 %.6g 0 %.6g {vdd})" % (rise, rise + converter.EDGE_S)

    fast = ["f%d" % n for n in range(1, count + 1)]
    slow = ["s%d" % n for n in range(1, count + 1)]
    control = ["tran 0.5n %.6g" % (end + 40e-9)]
    for labels, first in ((fast, 1), (slow, count + 2)):
        for label, (start, length) in zip(labels, conversions[first:first + count]):
            control += converter.readout_lines(label, start + length + converter.CLOCK_S / 2)
    deck = converter.transient_deck(header, netlist, per_conversion, conversions, vcm,
                                    slow_pin, converter.readout_saves(), control)
    result, cpu_tran = ngspice.run(deck, folder, "transient")

    fast_codes = converter.read_codes(result, fast, vdd, "transient")
    slow_codes = converter.read_codes(result, slow, vdd, "transient")
    for n, (a, b) in enumerate(zip(fast_codes, slow_codes), 1):
        print("fast_code_%d = %s" % (n, a))
        print("slow_code_%d = %s" % (n, b))
    if None in fast_codes or None in slow_codes:
        print("adc_speed: a conversion gave no valid code", file=sys.stderr)
        return 1
    print("code_shift_lsb = %d" % converter.code_error(slow_codes, fast_codes))
    print("full_scale_v = %.4f" % closed_form.full_scale(sizes["c_unit"], sizes["c_total"],
                                                         GAIN, vref))
    print("cpu_s = %.0f" % (cpu + cpu_tran))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, KeyError, ValueError) as error:
        print("adc_speed: %s" % error, file=sys.stderr)
        sys.exit(1)
