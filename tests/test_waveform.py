# ---------------------------------------------------------------------------
# test_waveform.py  wrdata reader layouts and input faults
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from labsweet.waveform import check_span, read_wrdata, select_band, window_average

CASES = Path(__file__).parent / "cases"


def write(tmp_path, text, name="table.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# ------------------------------------------------------------------ ngspice layouts
def test_plain_and_single_scale_agree():
    plain = read_wrdata(CASES / "tran_plain.txt")
    named = read_wrdata(CASES / "tran_vecnames_single.txt")
    assert plain.names == ("1", "2")
    assert named.names == ("v(a)", "v(b)")
    assert named.scale_name == "time"
    np.testing.assert_array_equal(plain.time, named.time)
    np.testing.assert_array_equal(plain.column(1), named.column("V(A)"))
    np.testing.assert_array_equal(plain.column("2"), named.column("v(b)"))


def test_complex_plain_and_named_agree():
    plain = read_wrdata(CASES / "ac_plain.txt", complex_default=True)
    named = read_wrdata(CASES / "ac_vecnames.txt")
    assert named.names == ("v(a)", "v(emf)")
    assert np.iscomplexobj(named.column("v(a)"))
    np.testing.assert_array_equal(plain.column(1), named.column("v(a)"))
    assert plain.column(1)[0] == pytest.approx(9.99793637e-01 - 3.12797814e-03j)
    np.testing.assert_array_equal(named.column("v(emf)"), np.ones(len(named.frequency)))


def test_header_with_repeated_scale(tmp_path):
    path = write(tmp_path, " time v(x) time v(y)\n 0 1 0 2\n 1 3 1 4\n")
    wave = read_wrdata(path)
    assert wave.names == ("v(x)", "v(y)")
    np.testing.assert_array_equal(wave.column("v(y)"), [2, 4])


def test_headerless_single_scale_three_vectors(tmp_path):
    path = write(tmp_path, "0 1 2 3\n1 4 5 6\n")
    wave = read_wrdata(path)
    assert wave.names == ("1", "2", "3")
    np.testing.assert_array_equal(wave.column(3), [3, 6])


def test_names_override(tmp_path):
    path = write(tmp_path, "0 1 0 2\n1 3 1 4\n")
    wave = read_wrdata(path, names=["in", "out"])
    np.testing.assert_array_equal(wave.column("out"), [2, 4])
    with pytest.raises(ValueError, match="3 names given for 2 vectors"):
        read_wrdata(path, names=["a", "b", "c"])


# ------------------------------------------------------------------ input faults
def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError, match="absent.txt"):
        read_wrdata(tmp_path / "absent.txt")


def test_empty_file(tmp_path):
    with pytest.raises(ValueError, match="file is empty"):
        read_wrdata(write(tmp_path, "\n\n"))


def test_binary_file(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(b"Title: x\n\xff\xfe\x00\x01")
    with pytest.raises(ValueError, match="not a text table"):
        read_wrdata(path)


def test_header_only(tmp_path):
    with pytest.raises(ValueError, match="no data rows"):
        read_wrdata(write(tmp_path, " time v(a)\n"))


def test_truncated_last_row(tmp_path):
    text = (CASES / "tran_plain.txt").read_text()
    cut = text[: text.rstrip().rfind(" ")]
    with pytest.raises(ValueError, match=r"line 27 has 3 fields where 4 are expected"):
        read_wrdata(write(tmp_path, cut))


def test_truncated_number(tmp_path):
    with pytest.raises(ValueError, match="line 2 holds a field that is not a number"):
        read_wrdata(write(tmp_path, "0 1\n1 2.5e\n"))


@pytest.mark.parametrize("bad", ["nan", "-nan", "inf", "-inf"])
def test_non_finite(tmp_path, bad):
    with pytest.raises(ValueError, match="NaN or infinite value at line 2, column 2"):
        read_wrdata(write(tmp_path, f"0 1\n1 {bad}\n2 3\n"))


def test_time_not_increasing(tmp_path):
    with pytest.raises(ValueError, match="not strictly increasing at line 3"):
        read_wrdata(write(tmp_path, "0 1\n2 2\n1 3\n"))


def test_repeated_time(tmp_path):
    with pytest.raises(ValueError, match="not strictly increasing at line 3"):
        read_wrdata(write(tmp_path, "0 1\n1 2\n1 3\n"))


def test_scale_columns_disagree(tmp_path):
    with pytest.raises(ValueError, match="scale column 3 differs"):
        read_wrdata(write(tmp_path, "time a time b\n0 1 0 2\n1 3 2 4\n"))


def test_unknown_vector():
    wave = read_wrdata(CASES / "tran_vecnames_single.txt")
    with pytest.raises(ValueError, match=r"no vector 'v\(c\)'"):
        wave.column("v(c)")
    with pytest.raises(ValueError, match="no vector '3'"):
        wave.column(3)


def test_complex_vector_refused_as_real():
    wave = read_wrdata(CASES / "ac_vecnames.txt")
    with pytest.raises(ValueError, match="is complex"):
        wave.real_column("v(a)")


def test_window_longer_than_data():
    wave = read_wrdata(CASES / "tran_plain.txt")
    wave.require_span(0.0, 200e-9)
    with pytest.raises(ValueError, match="shorter than the window"):
        wave.require_span(100e-9, 210e-9)
    with pytest.raises(ValueError, match="after the window start"):
        check_span(wave.time + 1e-9, 0.0, 100e-9)


def test_band_coverage():
    frequency = np.array([1e8, 3e8, 1e9, 2.4e9, 3e9])
    np.testing.assert_array_equal(select_band(frequency, 3e8, 2.4e9), [False, True, True, True, False])
    with pytest.raises(ValueError, match="does not cover"):
        select_band(frequency, 3e8, 4e9)


# ------------------------------------------------------------------ window average
def test_window_average_of_a_ramp_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    # ends at 0.5 and 3.5 fall between samples: mean of 2t + 1 over them is 5
    assert window_average(time, 2 * time + 1, 0.5, 3.5) == pytest.approx(5.0, rel=1e-12)


def test_window_average_uneven_steps():
    time = np.array([0.0, 0.1, 0.15, 0.4, 1.0, 1.7, 2.0])
    values = np.sin(time)
    expected = (np.cos(0.2) - np.cos(1.8)) / 1.6
    assert window_average(time, values, 0.2, 1.8) == pytest.approx(expected, rel=0.05)
    dense = np.linspace(0, 2, 20001)
    assert window_average(dense, np.sin(dense), 0.2, 1.8) == pytest.approx(expected, rel=1e-7)


def test_window_average_refuses_short_data_and_nan():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError, match="shorter than the window"):
        window_average(time, np.ones(11), 0.5e-6, 1.2e-6)
    values = np.ones(11)
    values[4] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        window_average(time, values, 0.0, 1e-6)
