#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# adc_sine.py  --  coherent tone near Nyquist on the whole converter
# ----------------------------------------------------------------------------
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from dalreso import converter, spectrum  # noqa: E402

LEVEL_DBFS = -0.5
RECORD = 32
CYCLES = 15
RATE_HZ = 2e6

# Counted conversions of each segment, run side by side; each segment also
# starts from the idle state with one discarded conversion, so a segment
# simulates at most 3.0 us.
COUNTS = [5, 5, 5, 5, 4, 4, 4]


def main():
    # ---- tone of the corner's full scale
    run, sizes, full_scale, cpu = converter.prepare()
    amplitude = full_scale * 10 ** (LEVEL_DBFS / 20)

    # ---- segments side by side
    # A segment whose first counted entry is entry n of the record starts its
    # tone n conversions further on, so the record stays coherent. The tone
    # is also advanced by the time that the idle start saves, so every entry
    # samples it at the phase that it has after power-up.
    if sum(COUNTS) != RECORD:
        raise ValueError("segments count %d entries, not %d" % (sum(COUNTS), RECORD))
    frequency = CYCLES / RECORD * RATE_HZ
    idle = os.environ["SIGNOFF_CORNER"]
    saved_s = converter.FIRST_START_S - converter.first_start(idle)
    jobs, labels, first = [], [], 0
    for j, count in enumerate(COUNTS):
        shift_s = first * converter.conversion_s(False) + saved_s
        phase_deg = (360.0 * frequency * shift_s) % 360.0
        tone = converter.tone_sources(amplitude, frequency, phase_deg, run.vcm)
        deck, names = converter.readout_deck(run, [False] * (count + 1), lambda _: tone, "0",
                                             "r%d_" % j, idle)
        jobs.append((deck, run.folder / ("segment%d" % j), "transient"))
        labels.append(names)
        first += count
    results, cpu_tran, reruns = converter.run_segments(jobs)

    codes = []
    for j, (result, names) in enumerate(zip(results, labels)):
        codes += converter.read_codes(result, names, run.vdd, "segment %d" % j)
    if None in codes:
        print("adc_sine: entry %d of the record has no valid code" % codes.index(None),
              file=sys.stderr)
        return 1
    (run.folder / "codes.txt").write_text(" ".join(str(c) for c in codes) + "\n")

    result = spectrum.figures(codes, CYCLES)
    print("sndr_db = %.3f" % result["sndr_db"])
    print("tone_dbfs = %.3f" % result["tone_dbfs"])
    print("clipped_codes = %d" % result["clipped_codes"])
    print("amplitude_v = %.4f" % amplitude)
    print("reruns = %d" % reruns)
    print("cpu_s = %.0f" % (cpu + cpu_tran))
    return 0


if __name__ == "__main__":
    sys.exit(converter.bench_exit(main, "adc_sine"))
