#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# adc_dc.py  --  DC codes of the whole converter against the closed form
# ----------------------------------------------------------------------------
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from dalreso import converter, model, ngspice  # noqa: E402

DECIDING = range(6, 16)
PLATES = (["botp%d" % k for k in converter.BITS] + ["botn%d" % k for k in converter.BITS]
          + ["resa%d" % k for k in converter.BITS] + ["resb%d" % k for k in converter.BITS])


# The eight inputs run in two segments side by side, each with one
# discarded conversion. The first starts from power-up with every capacitor
# empty, the second from the idle state and ends with the -0.85 and +0.85
# pair.
SEGMENTS = [range(0, 4), range(4, 8)]


def segment_deck(header, netlist, vcm, inputs, idle=None, waveforms=False):
    """Deck of one segment and the names of its measures, from power-up or
    from the idle state of the corner named in idle; waveforms writes the
    top plates and two reservoirs for the datasheet's plot."""
    conversions, end = converter.conversion_starts([False] * (len(inputs) + 1),
                                                   converter.first_start(idle))
    counted_from = conversions[1][0]
    sample_end = conversions[-1][0] + converter.SAMPLE_CYCLES * converter.CLOCK_S - 1e-9

    saves = converter.readout_saves() + ["v(vdda)", "v(vddd)", "v(vrp_pin)", "v(vcm_pin)",
                                         "i(vdda)", "i(vddd)", "i(vrefp)", "i(vcommon)"]
    saves += ["v(xadc.xcore.%s)" % node for node in PLATES]
    saves += ["v(xadc.xcore.topp)", "v(xadc.xcore.topn)"]
    control = [converter.tran_line(end + 40e-9, uic=not idle),
               "let p_analog = -(v(vdda)*i(vdda) + v(vrp_pin)*i(vrefp) + v(vcm_pin)*i(vcommon))",
               "let p_interface = -v(vddd)*i(vddd)",
               "meas tran analog_w avg p_analog from=%.6g to=%.6g" % (counted_from, end),
               "meas tran interface_w avg p_interface from=%.6g to=%.6g" % (counted_from, end)]
    for k in converter.BITS:
        control.append("let across%d = v(xadc.xcore.resa%d) - v(xadc.xcore.resb%d)" % (k, k, k))
        control.append("meas tran reservoir%d find across%d at=%.6g" % (k, k, sample_end))

    # ---- plates against the rails, and the top-plate common mode as the
    # comparator fires
    for node in PLATES:
        control.append("meas tran high_%s max v(xadc.xcore.%s) from=%.6g to=%.6g"
                       % (node, node, counted_from, end))
        control.append("meas tran low_%s min v(xadc.xcore.%s) from=%.6g to=%.6g"
                       % (node, node, counted_from, end))
    control.append("let top_cm = (v(xadc.xcore.topp) + v(xadc.xcore.topn)) / 2")
    firings = []
    for n, (start, _) in enumerate(conversions[1:], 1):
        for cycle in DECIDING:
            firings.append("cm_%d_%d" % (n, cycle))
            at = start + (cycle + 0.5) * converter.CLOCK_S - 0.3e-9
            control.append("meas tran %s find top_cm at=%.6g" % (firings[-1], at))
    labels = []
    for n, (start, length) in enumerate(conversions[1:], 1):
        labels.append("c%d" % n)
        control += converter.readout_lines(labels[-1], start + length + converter.CLOCK_S / 2)

    if waveforms:
        control.append("wrdata waveforms.txt v(xadc.xcore.topp) v(xadc.xcore.topn)"
                       " v(xadc.xcore.resa8) v(xadc.xcore.resb8)"
                       " v(xadc.xcore.resa4) v(xadc.xcore.resb4)")

    sources = converter.step_sources([0.0] + inputs, conversions, vcm)
    sources.append(converter.decision_breaks(converter.firing_edges(conversions)))
    deck = converter.transient_deck(header, netlist, sources, "0", saves, control, idle)
    return deck, labels, firings


def main():
    run, sizes, full_scale, cpu = converter.prepare()
    header, netlist, folder = run.header, run.netlist, run.folder
    vdd, vref, vcm = run.vdd, run.vref, run.vcm
    inputs, expected = converter.dc_inputs(sizes, converter.DC_FRACTIONS, vref)

    # ---- segments side by side, with the model's block runs beside them
    jobs, names = [], []
    for n, picks in enumerate(SEGMENTS, 1):
        idle = os.environ["SIGNOFF_CORNER"] if n > 1 else None
        deck, labels, firings = segment_deck(header, netlist, vcm, [inputs[i] for i in picks],
                                             idle, waveforms=n == 1)
        jobs.append((deck, folder / ("segment%d" % n), "transient"))
        names.append((labels, firings))
    blocks = model.block_jobs(run, noise=False)
    measures, cpu_tran, reruns = converter.run_segments(jobs + blocks)
    results = measures[:len(jobs)]

    # ---- the model on the same inputs, noise off as in the transistor runs
    rows = model.parameters(run, sizes, dict(zip([name for _, _, name in blocks],
                                                 measures[len(jobs):])),
                            os.environ["SIGNOFF_CORNER"], noise=False)
    params = folder / "model_parameters.txt"
    model.write_parameters(params, rows)
    model_codes, cpu_model = [], 0.0
    for n, picks in enumerate(SEGMENTS, 1):
        stimulus = model.steps_input(model.dc_schedule([inputs[i] for i in picks]))
        codes, seconds = model.run(folder / "model", "segment%d" % n, params, stimulus,
                                   len(picks), seed=1)
        model_codes += codes
        cpu_model += seconds

    codes, common, high, low, analog, interface = [], [], [], [], [], []
    for n, (result, (labels, firings)) in enumerate(zip(results, names), 1):
        source = "segment %d" % n
        codes += converter.read_codes(result, labels, vdd, source)
        common += ngspice.require(result, firings, source)
        high += ngspice.require(result, ["high_" + node for node in PLATES], source)
        low += ngspice.require(result, ["low_" + node for node in PLATES], source)
        power = ngspice.require(result, ["analog_w", "interface_w"], source)
        analog.append(power[0])
        interface.append(power[1])
    # reservoirs at the end of the sampling phase after the -0.85 conversion
    refilled = ngspice.require(results[-1], ["reservoir%d" % k for k in converter.BITS],
                               "segment %d" % len(SEGMENTS))

    # ---- figures
    valid = [(c, e) for c, e in zip(codes, expected) if c is not None]
    for n, (code, wanted) in enumerate(zip(codes, expected), 1):
        print("code_%d = %s" % (n, "invalid" if code is None else code))
        print("closed_form_code_%d = %d" % (n, wanted))
    if not valid:
        print("adc_dc: no valid conversion", file=sys.stderr)
        return 1
    print("code_error_lsb = %d" % converter.code_error(*zip(*valid)))
    compared = [(c, m) for c, m in zip(codes, model_codes) if c is not None]
    for n, code in enumerate(model_codes, 1):
        print("model_code_%d = %d" % (n, code))
    print("model_diff_lsb = %.3f" % (sum(abs(c - m) for c, m in compared) / len(compared)))
    print("valid_conversions = %d" % len(valid))
    print("analog_power_uw = %.3f" % (sum(analog) / len(analog) * 1e6))
    print("interface_power_uw = %.3f" % (sum(interface) / len(interface) * 1e6))
    print("c_total_ff = %.2f" % (sizes["c_total"] * 1e15))
    print("c_unit_ff = %.4f" % (sizes["c_unit"] * 1e15))
    print("full_scale_v = %.4f" % full_scale)
    for k, level in zip(converter.BITS, refilled):
        print("reservoir%d_v = %.5f" % (k, level))
    # a reservoir short of the reference shrinks its bit's step in proportion
    residue = max((1 - level / vref) * 2 ** k for k, level in zip(converter.BITS, refilled))
    print("recharge_residue_lsb = %.4f" % max(residue, 0.0))
    for k, dac, reservoir, load in zip(converter.BITS, sizes["caps"], sizes["reservoirs"],
                                       sizes["loads"]):
        print("c_dac%d_ff = %.3f" % (k, dac * 1e15))
        print("c_reservoir%d_ff = %.1f" % (k, reservoir * 1e15))
        print("c_bottom%d_ff = %.2f" % (k, load * 1e15))
    print("form_gap_lsb = %d" % converter.form_gap(sizes, inputs, expected, vref))
    print("top_cm_min_v = %.4f" % min(common))
    print("top_cm_max_v = %.4f" % max(common))
    print("plate_high_v = %.4f" % max(high))
    print("plate_low_v = %.4f" % min(low))
    print("rail_excursion_v = %.4f" % max(max(high) - vdd, -min(low), 0.0))
    print("reruns = %d" % reruns)
    print("cpu_s = %.0f" % (cpu + cpu_tran + cpu_model))
    return 0


if __name__ == "__main__":
    sys.exit(converter.bench_exit(main, "adc_dc"))
