# ----------------------------------------------------------------------------
# test_spectrum.py  --  SNDR measurement on known records
# ----------------------------------------------------------------------------
import math
import pathlib

import numpy
import pytest

from dalreso import spectrum

CASES = pathlib.Path(__file__).parent / "cases"


def quantised_tone(bits, count, cycles, amplitude_dbfs=-0.5, phase=0.3, sign=1):
    half = 2 ** bits / 2
    amplitude = half * 10 ** (amplitude_dbfs / 20)
    n = numpy.arange(count)
    value = half + sign * amplitude * numpy.sin(2 * numpy.pi * cycles * n / count + phase)
    return numpy.clip(numpy.floor(value), 0, 2 ** bits - 1).astype(int)


@pytest.mark.parametrize("bits", [6, 8, 10, 12])
def test_ideal_quantiser_follows_its_bit_count(bits):
    codes = quantised_tone(bits, 8192, 2731, amplitude_dbfs=0.0 - 1e-6)
    result = spectrum.analyse(codes, 2731, bits=bits)
    assert result["sndr_db"] == pytest.approx(6.02 * bits + 1.76, abs=0.3)


def test_short_record_of_ten_bits_reads_near_ideal():
    codes = quantised_tone(10, 32, 15)
    result = spectrum.analyse(codes, 15)
    assert 58 < result["sndr_db"] < 66
    assert result["clipped_codes"] == 0


def test_half_amplitude_reads_six_db_lower():
    full = spectrum.analyse(quantised_tone(10, 4096, 1021), 1021)
    half = spectrum.analyse(quantised_tone(10, 4096, 1021, amplitude_dbfs=-6.52), 1021)
    assert full["tone_dbfs"] - half["tone_dbfs"] == pytest.approx(6.02, abs=0.05)
    assert full["sndr_db"] - half["sndr_db"] == pytest.approx(6.0, abs=0.6)


def test_double_frequency_misses_the_expected_bin():
    right = spectrum.analyse(quantised_tone(10, 127, 15), 15)
    doubled = spectrum.analyse(quantised_tone(10, 127, 30), 15)
    assert right["sndr_db"] > 55
    assert doubled["sndr_db"] < 0
    assert doubled["largest_bin"] == 30


def test_swapped_sign_reads_opposite_phase():
    plain = spectrum.analyse(quantised_tone(10, 32, 15), 15)
    swapped = spectrum.analyse(quantised_tone(10, 32, 15, sign=-1), 15)
    difference = (plain["tone_phase_deg"] - swapped["tone_phase_deg"]) % 360
    assert difference == pytest.approx(180, abs=2)


def test_clipped_tone_reads_low_and_is_reported():
    codes = quantised_tone(10, 32, 15, amplitude_dbfs=3.0)
    result = spectrum.analyse(codes, 15)
    assert result["clipped_codes"] > 0
    assert result["sndr_db"] < 30


def test_command_prints_figures(tmp_path, capsys):
    record = tmp_path / "record.txt"
    record.write_text("\n".join(str(c) for c in quantised_tone(10, 32, 15)) + "\n")
    assert spectrum.main([str(record), "--cycles", "15"]) == 0
    out = capsys.readouterr().out
    assert "sndr_db = " in out and "clipped_codes = 0" in out


@pytest.mark.parametrize("name", ["empty_record.txt", "garbled_record.txt",
                                  "out_of_range_record.txt", "no_such_record.txt"])
def test_bad_record_fails(name):
    with pytest.raises(spectrum.RecordError):
        spectrum.read_codes(CASES / name)
    assert spectrum.main([str(CASES / name), "--cycles", "15"]) == 1


def test_record_that_repeats_phases_fails():
    with pytest.raises(spectrum.RecordError):
        spectrum.analyse(quantised_tone(10, 32, 16 - 2), 14)


def test_constant_record_fails():
    with pytest.raises(spectrum.RecordError):
        spectrum.analyse([512] * 32, 15)
