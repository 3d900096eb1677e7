# ----------------------------------------------------------------------------
# test_histogram.py  --  DNL and INL on known ramp records
# ----------------------------------------------------------------------------
import pathlib

import numpy
import pytest

from dalreso import histogram
from dalreso.spectrum import RecordError

CASES = pathlib.Path(__file__).parent / "cases"
TOP = 1023
HITS = 64.7


def ideal_levels():
    """Transition into code k at k LSB; entry 0 is not used."""
    return numpy.arange(TOP + 1, dtype=float)


def ramp(levels, hits_per_lsb=HITS, start=-3.0, stop=TOP + 3.0):
    step = 1 / hits_per_lsb
    inputs = start + step * numpy.arange(int((stop - start) / step))
    return numpy.searchsorted(levels[1:], inputs, side="right")


def write_record(path, codes):
    path.write_text("# ramp record\n" + "\n".join(str(code) for code in codes) + "\n")
    return path


# ============================================================================
# Known answers
# ============================================================================

def test_ideal_ramp_reads_flat_within_one_hit():
    result = histogram.analyse(ramp(ideal_levels()))
    resolution = 1 / result["mean_hits"]
    assert result["mean_hits"] == pytest.approx(HITS, abs=0.1)
    assert result["dnl_lsb"] <= 1.5 * resolution
    assert result["inl_lsb"] <= 1.5 * resolution
    assert result["missing_codes"] == 0
    assert numpy.isnan(result["dnl"][0]) and numpy.isnan(result["dnl"][TOP])
    assert result["inl"][1] == 0
    assert result["inl"][TOP] == pytest.approx(0, abs=1e-9)


def test_moved_transition_reads_at_its_codes():
    levels = ideal_levels()
    levels[301] += 0.3
    result = histogram.analyse(ramp(levels))
    dnl, inl = result["dnl"], result["inl"]

    assert dnl[300] == pytest.approx(0.3, abs=0.04)
    assert dnl[301] == pytest.approx(-0.3, abs=0.04)
    for code in (299, 302):
        assert abs(dnl[code]) < 0.04

    assert inl[301] == pytest.approx(0.3, abs=0.04)
    for code in (300, 302):
        assert abs(inl[code]) < 0.04
    assert result["inl_code"] == 301
    assert result["inl_lsb"] == pytest.approx(0.3, abs=0.04)


@pytest.mark.parametrize("missing", [(500,), (17, 500, 1006)])
def test_missing_codes_read_minus_one_and_are_counted(missing):
    levels = ideal_levels()
    for code in missing:
        levels[code + 1] = levels[code]
    levels[801] = levels[800] + 0.02
    result = histogram.analyse(ramp(levels))
    assert result["missing_codes"] == len(missing)
    assert result["dnl"][800] == pytest.approx(-0.98, abs=0.04)
    for code in missing:
        assert result["dnl"][code] == -1
        assert result["dnl"][code + 1] == pytest.approx(1, abs=0.04)
    assert result["dnl_lsb"] == pytest.approx(1, abs=0.04)


@pytest.mark.parametrize("peak", [2.0, -1.5])
def test_parabolic_transfer_reads_its_bow(peak):
    codes = numpy.arange(TOP + 1)
    levels = codes + peak * 4 * (codes - 1) * (TOP - codes) / (TOP - 1) ** 2
    result = histogram.analyse(ramp(levels))
    assert result["inl_lsb"] == pytest.approx(abs(peak), abs=0.04)
    assert result["inl"][result["inl_code"]] == pytest.approx(peak, abs=0.04)
    assert abs(result["inl_code"] - 512) <= 40
    assert result["dnl_lsb"] < 0.05


# ============================================================================
# Worst of unequal values
# ============================================================================

# Values at codes 200 and 700, in that order
PAIRS = [(-0.6, 0.3), (0.3, -0.6), (0.6, -0.3), (-0.3, 0.6)]


def worst_of(first, second):
    return (200, first) if abs(first) > abs(second) else (700, second)


@pytest.mark.parametrize("first, second", PAIRS)
def test_worst_dnl_is_the_largest_magnitude(first, second):
    levels = ideal_levels()
    levels[201:] += first
    levels[701:] += second
    result = histogram.analyse(ramp(levels, stop=levels[TOP] + 3))
    code, value = worst_of(first, second)
    assert result["dnl_code"] == code
    assert result["dnl"][code] == pytest.approx(value, abs=0.04)
    assert result["dnl_lsb"] == pytest.approx(0.6, abs=0.04)


@pytest.mark.parametrize("first, second", PAIRS)
def test_worst_inl_is_the_largest_magnitude(first, second):
    levels = ideal_levels()
    levels[200] += first
    levels[700] += second
    result = histogram.analyse(ramp(levels))
    code, value = worst_of(first, second)
    assert result["inl_code"] == code
    assert result["inl"][code] == pytest.approx(value, abs=0.04)
    assert result["inl_lsb"] == pytest.approx(0.6, abs=0.04)


# ============================================================================
# Refused records
# ============================================================================

@pytest.mark.parametrize("name", ["empty_record.txt", "garbled_record.txt",
                                  "out_of_range_record.txt", "no_such_record.txt"])
def test_bad_record_file_fails(name, capsys):
    with pytest.raises(RecordError):
        histogram.analyse_record(CASES / name)
    assert histogram.main([str(CASES / name)]) == 1
    assert capsys.readouterr().err.startswith("histogram: ")


def test_undecodable_record_fails(tmp_path):
    record = tmp_path / "binary.txt"
    record.write_bytes(b"\xff\xfe\x00\x01512\n")
    with pytest.raises(RecordError):
        histogram.analyse_record(record)
    assert histogram.main([str(record)]) == 1


@pytest.mark.parametrize("start, stop", [(2.5, TOP + 3.0), (-3.0, TOP - 1.5)])
def test_ramp_without_overdrive_fails(start, stop):
    with pytest.raises(RecordError, match="end codes"):
        histogram.analyse(ramp(ideal_levels(), start=start, stop=stop))


def test_too_few_hits_per_code_fail():
    with pytest.raises(RecordError, match="hits per code"):
        histogram.analyse(ramp(ideal_levels(), hits_per_lsb=9.5))
    with pytest.raises(RecordError, match="hits per code"):
        histogram.analyse([0, 1, 2, TOP])
    assert histogram.analyse(ramp(ideal_levels(), hits_per_lsb=10.5))["missing_codes"] == 0


@pytest.mark.parametrize("codes", [[], [0, 512.5, TOP], [0, -1, TOP], [0, TOP + 1]])
def test_codes_that_are_not_ten_bit_integers_fail(codes):
    with pytest.raises(RecordError):
        histogram.analyse(codes)


# ============================================================================
# Command
# ============================================================================

def test_command_prints_figures(tmp_path, capsys):
    levels = ideal_levels()
    levels[501] = levels[500]
    record = write_record(tmp_path / "ramp.txt", ramp(levels))
    assert histogram.main([str(record)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == \
        ["dnl_lsb", "inl_lsb", "missing_codes", "mean_hits"]
    assert "missing_codes = 1" in lines
    assert float(lines[0].split(" = ")[1]) == pytest.approx(1, abs=0.04)


def test_command_takes_a_relative_record_in_signoff_dir(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "ramp.txt", ramp(ideal_levels()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert histogram.main(["ramp.txt"]) == 0
    assert "missing_codes = 0" in capsys.readouterr().out.splitlines()
