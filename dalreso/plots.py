# ----------------------------------------------------------------------------
# plots.py  --  datasheet plots from a sign-off run
# ----------------------------------------------------------------------------
"""Draws the datasheet's plots from the run folders of `signoff run
signoff/dalreso.toml`: the model's spectrum and linearity at the worst
corner and sample, and one conversion of adc_dc at tt."""

import argparse
import pathlib
import re
import sys

import matplotlib
import numpy

from . import converter, histogram, spectrum

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FIGURE = re.compile(r"^([a-z_0-9]+) = ([-+0-9.eE]+)$", re.M)
SIZE = (6.4, 3.6)


def figures_of(folder):
    text = (folder / "command.log").read_text()
    return {name: float(value) for name, value in FIGURE.findall(text)}


def worst_run(runs, figure, lowest):
    """The run folder whose figure is worst, and the figure."""
    found = []
    for folder in sorted(runs.glob("*")):
        if (folder / "command.log").is_file():
            value = figures_of(folder).get(figure)
            if value is None:
                raise SystemExit("plots: %s printed no %s" % (folder, figure))
            found.append((value, folder))
    if not found:
        raise SystemExit("plots: no model runs in %s" % runs)
    value, folder = (min if lowest else max)(found)
    return folder, value


# ============================================================================
# Plots
# ============================================================================

def spectrum_plot(runs, out):
    folder, sndr = worst_run(runs, "sndr_db", lowest=True)
    codes = numpy.array(spectrum.read_codes(folder / "model" / "sine_codes.txt"), dtype=float)
    count = len(codes)
    power = numpy.abs(numpy.fft.rfft((codes - codes.mean()) * numpy.hanning(count) * 2)) ** 2
    full = (2 ** 9) ** 2 * count ** 2 / 4
    level = 10 * numpy.log10(numpy.maximum(power / full, 1e-20))
    frequency = numpy.arange(len(level)) / count * 2.0
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequency, level, linewidth=0.6)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBFS")
    axes.set_ylim(-140, 5)
    axes.set_title("model, %s, 4096 codes, SNDR %.1f dB" % (folder.name, sndr))
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "model_spectrum.png", dpi=110)
    return folder


def linearity_plot(runs, out):
    folder, dnl_worst = worst_run(runs, "dnl_fast_lsb", lowest=False)
    result = histogram.analyse(spectrum.read_codes(folder / "model" / "ramp_fast_codes.txt"))
    codes = numpy.arange(len(result["dnl"]))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    upper.plot(codes, result["dnl"], linewidth=0.5)
    upper.set_ylabel("DNL (LSB)")
    upper.set_title("model, %s, 2 MS/s ramp, DNL %.2f LSB, INL %.2f LSB"
                    % (folder.name, dnl_worst, result["inl_lsb"]))
    lower.plot(codes, result["inl"], linewidth=0.7)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "model_linearity.png", dpi=110)
    return folder


def conversion_plot(run, out):
    """The first counted conversion of adc_dc's first segment."""
    data = numpy.loadtxt(run / "segment1" / "waveforms.txt")
    time = data[:, 0]
    topp, topn, resa8, resb8, resa4, resb4 = (data[:, 2 * n + 1] for n in range(6))
    start = converter.FIRST_START_S + converter.conversion_s(False)
    stop = start + converter.conversion_s(False)
    keep = (time >= start) & (time <= stop)
    microseconds = (time[keep] - start) * 1e6
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    upper.plot(microseconds, (topp - topn)[keep] * 1e3, linewidth=0.8)
    upper.set_ylabel("top plates, P - N (mV)")
    upper.set_title("adc_dc at tt, schematic with extracted array, one conversion")
    lower.plot(microseconds, (resa8 - resb8)[keep], linewidth=0.8, label="reservoir of bit 8")
    lower.plot(microseconds, (resa4 - resb4)[keep], linewidth=0.8, label="reservoir of bit 4")
    lower.set_ylabel("reservoir (V)")
    lower.set_xlabel("time from the conversion's start (us)")
    lower.legend(loc="lower right", fontsize=8)
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "conversion.png", dpi=110)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff/dalreso",
                        help="output folder of signoff run signoff/dalreso.toml")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    runs, out = pathlib.Path(args.runs) / "spec", pathlib.Path(args.out)
    try:
        print("spectrum from %s" % spectrum_plot(runs / "model", out))
        print("linearity from %s" % linearity_plot(runs / "model", out))
        conversion_plot(runs / "adc_dc" / "tt", out)
        print("conversion from %s" % (runs / "adc_dc" / "tt"))
    except (OSError, spectrum.RecordError) as error:
        print("plots: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
