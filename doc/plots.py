# ==========================================================================
# plots.py    Datasheet plots from sign-off runs and records
# ==========================================================================
"""Writes the datasheet's plots in doc/img from the committed records in
doc/records. Run from the repository root."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
IMAGES = ROOT / "doc" / "img"


def im3_against_code():
    """IM3 against code from the residual records, the DC crossing dotted."""
    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    for corner, colour in (("tt", "C0"), ("ss_hot", "C3"), ("ss_cold", "C1")):
        path = ROOT / "doc" / "records" / f"im3_paths_{corner}.txt"
        if not path.exists():
            continue
        lines = path.read_text().splitlines()
        header = next(line for line in lines if line.startswith("code "))
        columns = header.split()
        rows = [line.split() for line in lines[lines.index(header) + 1:] if line and line.split()[0].isdigit()]
        codes = [int(row[0]) for row in rows]
        index = columns.index("2g0")
        axis.plot(codes, [float(row[index]) for row in rows], colour, marker="o", markersize=3, label=corner)
        crossing = next(line for line in lines if "DC crossing at code" in line)
        axis.axvline(float(crossing.split("code")[-1]), color=colour, linestyle=":", linewidth=1)
    axis.set_xlabel("code (dotted: core's DC g3 crossing)")
    axis.set_ylabel("IM3 at 2.0/2.1 GHz (dBc)")
    axis.set_title("Two-tone IM3 against code, -25 dBm per tone, extracted core (im3_paths.py)", fontsize=8)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(IMAGES / "im3_code.png")


def calibration_trace():
    """Code against time in one calibration, from cal.py --trace."""
    path = ROOT / "doc" / "records" / "cal_trace_tt.txt"
    rows = np.loadtxt(path, comments="#", ndmin=2)
    time, start, done, code = rows[:, 0], rows[:, 1], rows[:, 2], rows[:, 3]
    figure, axis = plt.subplots(figsize=(5.5, 3.0), dpi=110)
    axis.step(np.append(time, time[-1] + 0.2), np.append(code, code[-1]), where="post", color="C0")
    for marker, level, label in ((start, "C2", "cal_start"), (done, "C3", "cal_done")):
        rises = time[1:][(marker[1:] > 0) & (marker[:-1] == 0)]
        for rise in rises:
            axis.axvline(rise, color=level, linestyle=":", linewidth=1)
            axis.text(rise, 66, label, color=level, fontsize=7, ha="center")
    axis.set_ylim(-2, 70)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("code")
    axis.set_title("Code during one calibration at tt, drawn core and sensor extracted (cal.py --trace)",
                   fontsize=8)
    figure.tight_layout()
    figure.savefig(IMAGES / "cal_trace.png")


if __name__ == "__main__":
    IMAGES.mkdir(parents=True, exist_ok=True)
    im3_against_code()
    calibration_trace()
    sys.exit(0)
