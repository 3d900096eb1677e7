# ----------------------------------------------------------------------------
# spectrum.py  --  SNDR of a coherent code record
# ----------------------------------------------------------------------------
"""SNDR of a coherently sampled sine record of output codes."""

import argparse
import os
import math
import sys

import numpy

FULL_CODE = 1023


class RecordError(ValueError):
    pass


# ============================================================================
# Records
# ============================================================================

def read_codes(path, bits=10):
    """Codes of a record, integers apart by white space; '#' starts a comment."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError("cannot read %s: %s" % (path, error)) from error
    top = 2 ** bits - 1
    codes = []
    for number, line in enumerate(lines, 1):
        for text in line.split("#", 1)[0].split():
            try:
                code = int(text)
            except ValueError:
                raise RecordError("%s:%d: not a code: %r" % (path, number, text)) from None
            if not 0 <= code <= top:
                raise RecordError("%s:%d: code %d out of range" % (path, number, code))
            codes.append(code)
    if not codes:
        raise RecordError("%s holds no codes" % path)
    return codes


# ============================================================================
# Measurement
# ============================================================================

def analyse(codes, cycles, bits=10):
    """Tone and SNDR of a record that holds exactly `cycles` periods."""
    samples = numpy.asarray(codes, dtype=float)
    count = len(samples)
    if count < 8:
        raise RecordError("a record of %d codes is too short" % count)
    if not 0 < cycles < count / 2:
        raise RecordError("%d cycles do not fit %d codes" % (cycles, count))
    if math.gcd(int(cycles), count) != 1:
        raise RecordError("%d cycles in %d codes repeat the same phases" % (cycles, count))

    spectrum = numpy.fft.rfft(samples - samples.mean()) / count
    power = 2 * numpy.abs(spectrum) ** 2
    if count % 2 == 0:
        power[-1] /= 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if rest <= 0:
        raise RecordError("the record has no noise at all")

    full_scale_power = (2 ** bits / 2) ** 2 / 2
    top = 2 ** bits - 1
    return {
        "sndr_db": 10 * math.log10(signal / rest),
        "tone_dbfs": 10 * math.log10(signal / full_scale_power),
        "tone_phase_deg": math.degrees(numpy.angle(spectrum[cycles])),
        "largest_bin": int(numpy.argmax(power[1:]) + 1),
        "clipped_codes": int(numpy.sum((samples == 0) | (samples == top))),
    }


def figures(codes, cycles, bits=10):
    """analyse(), refusing a record whose largest tone is not in its bin."""
    result = analyse(codes, cycles, bits)
    if result["largest_bin"] != cycles:
        raise RecordError("largest tone in bin %d, not %d" % (result["largest_bin"], cycles))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="a relative path is taken in $SIGNOFF_DIR when that is set")
    parser.add_argument("--cycles", type=int, required=True)
    args = parser.parse_args(argv)
    record = args.record
    if not os.path.isabs(record) and os.environ.get("SIGNOFF_DIR"):
        record = os.path.join(os.environ["SIGNOFF_DIR"], record)
    try:
        result = figures(read_codes(record), args.cycles)
    except RecordError as error:
        print("spectrum: %s" % error, file=sys.stderr)
        return 1
    print("sndr_db = %.3f" % result["sndr_db"])
    print("tone_dbfs = %.3f" % result["tone_dbfs"])
    print("clipped_codes = %d" % result["clipped_codes"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
