# ==========================================================================
# ac.py    Gain and S11 at the core's DC g3 crossing
# ==========================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib as bl  # noqa: E402
import stage  # noqa: E402
from labsweet import sparams, waveform  # noqa: E402


def run():
    _, vdd, _ = bl.corner()
    code, lines = stage.driven_stage(vdd)
    lines += bl.control("ac dec 40 100e6 3e9", "let gain = v(rf_out)/v(rf_in)", "let pin = v(rf_in)",
                        "wrdata ac.txt gain pin")
    bl.run_deck("ac", "\n".join(lines))
    table = waveform.read_wrdata(bl.workdir() / "ac.txt", complex_default=True)
    frequency = table.frequency
    gain = table.column("gain")
    pin = table.column("pin")
    band = (frequency >= stage.BAND[0] * 0.999) & (frequency <= stage.BAND[1] * 1.001)
    if band.sum() < 10:
        raise bl.BenchError("too few AC points in the band")
    gain_db = 20 * np.log10(np.abs(gain[band]))
    s11_db, s11_freq = sparams.s11_max_db(frequency[band], sparams.s11_from_voltages(pin[band], 1.0))
    bl.figure("code", code, "{:d}")
    bl.figure("gain_min_db", gain_db.min())
    bl.figure("gain_0g3_db", gain_db[0])
    bl.figure("s11_max_db", s11_db)
    bl.figure("s11_max_ghz", s11_freq / 1e9)


if __name__ == "__main__":
    bl.main(run)
