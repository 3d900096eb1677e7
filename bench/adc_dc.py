#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# adc_dc.py  --  DC codes of the whole converter against the closed form
# ----------------------------------------------------------------------------
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from dalreso import closed_form, converter, ngspice  # noqa: E402

GAIN = 0.985
FRACTIONS = [-0.85, -0.62, -0.38, -0.13, 0.11, 0.36, 0.61, 0.85]


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    vcm = float(os.environ["SIGNOFF_VCM"])

    # ---- capacitances of this corner
    sizes, cpu = converter.measure_capacitances(header, netlist, folder)
    full_scale = closed_form.full_scale(sizes["c_unit"], sizes["c_total"], GAIN, vref)
    inputs, expected = converter.dc_inputs(sizes, FRACTIONS, vref)

    # ---- one discarded conversion at zero, then the counted ones
    conversions, end = converter.conversion_starts([False] * (len(inputs) + 1))
    stop = end + 40e-9
    counted_from = conversions[1][0]
    sample_end = conversions[-1][0] + converter.SAMPLE_CYCLES * converter.CLOCK_S - 1e-9

    saves = converter.readout_saves() + ["v(vdda)", "v(vddd)", "v(vrp_pin)", "v(vcm_pin)",
                                         "i(vdda)", "i(vddd)", "i(vrefp)", "i(vcommon)"]
    saves += ["v(xadc.xcore.resa%d) v(xadc.xcore.resb%d)" % (k, k) for k in converter.BITS]
    control = ["tran 0.5n %.6g" % stop,
               "let p_analog = -(v(vdda)*i(vdda) + v(vrp_pin)*i(vrefp) + v(vcm_pin)*i(vcommon))",
               "let p_interface = -v(vddd)*i(vddd)",
               "meas tran analog_w avg p_analog from=%.6g to=%.6g" % (counted_from, end),
               "meas tran interface_w avg p_interface from=%.6g to=%.6g" % (counted_from, end)]
    for k in converter.BITS:
        control.append("let across%d = v(xadc.xcore.resa%d) - v(xadc.xcore.resb%d)" % (k, k, k))
        control.append("meas tran reservoir%d find across%d at=%.6g" % (k, k, sample_end))
    labels = []
    for n, (start, length) in enumerate(conversions[1:], 1):
        labels.append("c%d" % n)
        control += converter.readout_lines(labels[-1], start + length + converter.CLOCK_S / 2)
    deck = converter.transient_deck(header, netlist, [0.0] + inputs, conversions, vcm, "0",
                                    saves, control)
    result, cpu_tran = ngspice.run(deck, folder, "transient")

    # ---- figures
    codes = converter.read_codes(result, labels, vdd, "transient")
    valid = [(c, e) for c, e in zip(codes, expected) if c is not None]
    for n, (code, wanted) in enumerate(zip(codes, expected), 1):
        print("code_%d = %s" % (n, "invalid" if code is None else code))
        print("closed_form_code_%d = %d" % (n, wanted))
    if not valid:
        print("adc_dc: no valid conversion", file=sys.stderr)
        return 1
    analog, interface = ngspice.require(result, ["analog_w", "interface_w"], "transient")
    print("code_error_lsb = %d" % converter.code_error(*zip(*valid)))
    print("valid_conversions = %d" % len(valid))
    print("analog_power_uw = %.3f" % (analog * 1e6))
    print("interface_power_uw = %.3f" % (interface * 1e6))
    print("c_total_ff = %.2f" % (sizes["c_total"] * 1e15))
    print("c_unit_ff = %.4f" % (sizes["c_unit"] * 1e15))
    print("full_scale_v = %.4f" % full_scale)
    for k in converter.BITS:
        print("reservoir%d_v = %.5f" % (k, result["reservoir%d" % k]))
    print("cpu_s = %.0f" % (cpu + cpu_tran))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, KeyError, ValueError) as error:
        print("adc_dc: %s" % error, file=sys.stderr)
        sys.exit(1)
