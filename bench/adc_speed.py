#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# adc_speed.py  --  code shift between 2 MS/s and 250 kS/s
# ----------------------------------------------------------------------------
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from dalreso import converter  # noqa: E402

FRACTIONS = [-0.85, -0.3, 0.3, 0.85]

# The slow conversions run two a segment, beside the fast segment, so that
# no segment simulates more than about 8.6 us.
SLOW_SEGMENTS = [[0, 1], [2, 3]]


def segment(run, inputs, slow, label, idle):
    """Deck of one segment: the idle state, one discarded fast conversion,
    then the counted ones in the given mode."""
    modes = [False] + [slow] * len(inputs)
    slow_pin = "0"
    if slow:
        # SLOW rises in the discarded conversion and is taken at its end
        rise = converter.first_start(idle) + converter.conversion_s(False) / 2
        slow_pin = "pwl(0 0 %.6g 0 %.6g {vdd})" % (rise, rise + converter.EDGE_S)
    return converter.readout_deck(
        run, modes, lambda conversions: converter.step_sources([0.0] + inputs, conversions, run.vcm),
        slow_pin, label, idle)


def main():
    run, sizes, full_scale, cpu = converter.prepare()
    inputs, _ = converter.dc_inputs(sizes, FRACTIONS, run.vref)

    # ---- fast segment and slow segments side by side
    idle = os.environ["SIGNOFF_CORNER"]
    jobs, labels = [], []
    deck, names = segment(run, inputs, False, "f", idle)
    jobs.append((deck, run.folder / "fast", "transient"))
    labels.append(names)
    for n, picks in enumerate(SLOW_SEGMENTS, 1):
        deck, names = segment(run, [inputs[i] for i in picks], True, "s", idle)
        jobs.append((deck, run.folder / ("slow%d" % n), "transient"))
        labels.append(names)
    results, cpu_tran, reruns = converter.run_segments(jobs)

    fast_codes = converter.read_codes(results[0], labels[0], run.vdd, "fast segment")
    slow_codes = [None] * len(inputs)
    for result, names, picks in zip(results[1:], labels[1:], SLOW_SEGMENTS):
        for index, code in zip(picks, converter.read_codes(result, names, run.vdd, "slow segment")):
            slow_codes[index] = code

    for n, (a, b) in enumerate(zip(fast_codes, slow_codes), 1):
        print("fast_code_%d = %s" % (n, a))
        print("slow_code_%d = %s" % (n, b))
    if None in fast_codes or None in slow_codes:
        print("adc_speed: a conversion gave no valid code", file=sys.stderr)
        return 1
    print("code_shift_lsb = %d" % converter.code_error(slow_codes, fast_codes))
    print("full_scale_v = %.4f" % full_scale)
    print("reruns = %d" % reruns)
    print("cpu_s = %.0f" % (cpu + cpu_tran))
    return 0


if __name__ == "__main__":
    sys.exit(converter.bench_exit(main, "adc_speed"))
