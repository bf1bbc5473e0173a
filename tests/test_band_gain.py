# ---------------------------------------------------------------------------
# test_band_gain.py  Gain over the band from an ac deck's table
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import benchlib as bl  # noqa: E402
import stage  # noqa: E402


def write_table(path, frequency, gain, pin):
    """A wrdata table with one scale and the vector names, as the ac deck writes."""
    rows = [" frequency gain gain pin pin"]
    for f, g, p in zip(frequency, gain, pin):
        rows.append(f" {f:.8e} {g.real:.8e} {g.imag:.8e} {p.real:.8e} {p.imag:.8e}")
    path.write_text("\n".join(rows) + "\n")


def test_least_gain_is_taken_inside_the_band_only(tmp_path):
    frequency = np.logspace(8, np.log10(3e9), 60)
    # 10 dB falling to 7 dB at 3 GHz, with a deep notch at 100 MHz outside the band
    gain_db = 10 - 3 * (frequency - 1e8) / (3e9 - 1e8)
    gain_db[0] = -20
    gain = 10 ** (gain_db / 20) * np.exp(-1j * frequency / 3e9)
    write_table(tmp_path / "ac.txt", frequency, gain, np.full(60, 0.5 + 0j))
    band, db, pin = stage.band_gain_db(tmp_path / "ac.txt")
    assert band.min() >= 0.3e9 and band.max() <= 2.4e9
    inside = (frequency >= 0.3e9) & (frequency <= 2.4e9)
    assert db.min() == pytest.approx(gain_db[inside].min(), abs=1e-6)
    assert db.min() > 7.5
    assert np.allclose(pin, 0.5)


def test_too_few_points_in_the_band_fail(tmp_path):
    frequency = np.array([1e8, 1e9, 2e9, 3e9])
    write_table(tmp_path / "ac.txt", frequency, np.ones(4, dtype=complex), np.ones(4, dtype=complex))
    with pytest.raises(bl.BenchError):
        stage.band_gain_db(tmp_path / "ac.txt")


def test_a_table_without_the_gain_fails(tmp_path):
    (tmp_path / "ac.txt").write_text(" frequency pin pin\n 1e9 1 0\n")
    with pytest.raises((bl.BenchError, ValueError, KeyError)):
        stage.band_gain_db(tmp_path / "ac.txt")
