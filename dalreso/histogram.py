# ----------------------------------------------------------------------------
# histogram.py  --  DNL and INL from a ramp code histogram
# ----------------------------------------------------------------------------
"""DNL and INL of a slow ramp record that overdrives both ends of the range."""

import argparse
import os
import sys

import numpy

from dalreso.spectrum import RecordError, read_codes

MIN_MEAN_HITS = 10


# ============================================================================
# Measurement
# ============================================================================

def analyse(codes, bits=10):
    """DNL per code and INL per transition, both in LSB and indexed by code."""
    values = numpy.asarray(codes)
    if values.size == 0:
        raise RecordError("the record holds no codes")
    if values.dtype.kind not in "iu":
        raise RecordError("the record holds codes that are not integers")
    top = 2 ** bits - 1
    if values.min() < 0 or values.max() > top:
        raise RecordError("the record holds codes outside 0..%d" % top)

    hits = numpy.bincount(values.ravel(), minlength=top + 1)
    if hits[0] == 0 or hits[top] == 0:
        raise RecordError("the ramp does not reach both end codes 0 and %d" % top)
    used = hits[1:top].astype(float)
    mean_hits = used.mean()
    if mean_hits < MIN_MEAN_HITS:
        raise RecordError("%.2f hits per code cannot resolve 0.1 LSB, at least %d are needed"
                          % (mean_hits, MIN_MEAN_HITS))

    # Per code, with the two overdriven end codes left as NaN
    dnl = numpy.full(top + 1, numpy.nan)
    dnl[1:top] = used / mean_hits - 1

    # Dividing by the mean over the used codes puts the gain line through the
    # lower edge of code 1 and the upper edge of code top-1, so the running
    # sum is already end-point corrected. INL of code k is that of its lower
    # transition, which makes it zero at codes 1 and top.
    inl = numpy.full(top + 1, numpy.nan)
    inl[1] = 0.0
    inl[2:] = numpy.cumsum(dnl[1:top])

    dnl_code = int(numpy.nanargmax(numpy.abs(dnl)))
    inl_code = int(numpy.nanargmax(numpy.abs(inl)))
    return {
        "dnl": dnl,
        "inl": inl,
        "dnl_lsb": float(abs(dnl[dnl_code])),
        "dnl_code": dnl_code,
        "inl_lsb": float(abs(inl[inl_code])),
        "inl_code": inl_code,
        "missing_codes": int(numpy.sum(used == 0)),
        "mean_hits": float(mean_hits),
    }


def analyse_record(path, bits=10):
    return analyse(read_codes(path, bits), bits)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="a relative path is taken in $SIGNOFF_DIR when that is set")
    args = parser.parse_args(argv)
    record = args.record
    if not os.path.isabs(record) and os.environ.get("SIGNOFF_DIR"):
        record = os.path.join(os.environ["SIGNOFF_DIR"], record)
    try:
        result = analyse_record(record)
    except RecordError as error:
        print("histogram: %s" % error, file=sys.stderr)
        return 1
    print("dnl_lsb = %.3f" % result["dnl_lsb"])
    print("inl_lsb = %.3f" % result["inl_lsb"])
    print("missing_codes = %d" % result["missing_codes"])
    print("mean_hits = %.1f" % result["mean_hits"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
