#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# adc_speed.py  --  code shift between 2 MS/s and 250 kS/s
# ----------------------------------------------------------------------------
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from dalreso import closed_form, converter  # noqa: E402

GAIN = 0.985
FRACTIONS = [-0.85, -0.3, 0.3, 0.85]

# Each slow conversion runs in a segment of its own, beside the fast one,
# so that no segment simulates more than about 5 us.
SLOW_SEGMENTS = [[0], [1], [2], [3]]


def segment(header, netlist, vcm, inputs, slow, label):
    """Deck of one segment: power-up, one discarded fast conversion, then the
    counted ones in the given mode."""
    modes = [False] + [slow] * len(inputs)
    conversions, end = converter.conversion_starts(modes)
    slow_pin = "0"
    if slow:
        # SLOW rises in the discarded conversion and is taken at its end
        first = conversions[0]
        rise = first[0] + first[1] / 2
        slow_pin = "pwl(0 0 %.6g 0 %.6g {vdd})" % (rise, rise + converter.EDGE_S)
    labels = ["%s%d" % (label, n) for n in range(1, len(inputs) + 1)]
    control = [converter.tran_line(end + 40e-9)]
    for name, (start, length) in zip(labels, conversions[1:]):
        control += converter.readout_lines(name, start + length + converter.CLOCK_S / 2)
    sources = converter.step_sources([0.0] + inputs, conversions, vcm)
    deck = converter.transient_deck(header, netlist, sources, slow_pin,
                                    converter.readout_saves(), control)
    return deck, labels


def main():
    run = converter.corner()
    header, netlist, folder = run.header, run.netlist, run.folder
    vdd, vref, vcm = run.vdd, run.vref, run.vcm

    sizes, cpu = converter.measure_capacitances(header, netlist, folder)
    inputs, _ = converter.dc_inputs(sizes, FRACTIONS, vref)

    # ---- fast segment and slow segments side by side
    jobs, labels = [], []
    deck, names = segment(header, netlist, vcm, inputs, False, "f")
    jobs.append((deck, folder / "fast", "transient"))
    labels.append(names)
    for n, picks in enumerate(SLOW_SEGMENTS, 1):
        deck, names = segment(header, netlist, vcm, [inputs[i] for i in picks], True, "s")
        jobs.append((deck, folder / ("slow%d" % n), "transient"))
        labels.append(names)
    results, cpu_tran, reruns = converter.run_segments(jobs)

    fast_codes = converter.read_codes(results[0], labels[0], vdd, "fast segment")
    slow_codes = [None] * len(inputs)
    for result, names, picks in zip(results[1:], labels[1:], SLOW_SEGMENTS):
        for index, code in zip(picks, converter.read_codes(result, names, vdd, "slow segment")):
            slow_codes[index] = code

    for n, (a, b) in enumerate(zip(fast_codes, slow_codes), 1):
        print("fast_code_%d = %s" % (n, a))
        print("slow_code_%d = %s" % (n, b))
    if None in fast_codes or None in slow_codes:
        print("adc_speed: a conversion gave no valid code", file=sys.stderr)
        return 1
    print("code_shift_lsb = %d" % converter.code_error(slow_codes, fast_codes))
    print("full_scale_v = %.4f" % closed_form.full_scale(sizes["c_unit"], sizes["c_total"],
                                                         GAIN, vref))
    print("reruns = %d" % reruns)
    print("cpu_s = %.0f" % (cpu + cpu_tran))
    return 0


if __name__ == "__main__":
    sys.exit(converter.bench_exit(main, "adc_speed"))
