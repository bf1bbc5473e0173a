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


def paths_record(corner, column):
    """IM3 at each code of an im3_paths record, with M3 off, and the DC crossing."""
    lines = (ROOT / "doc" / "records" / f"im3_paths_{corner}.txt").read_text().splitlines()
    header = next(line for line in lines if line.startswith("code "))
    index = header.split().index(column)
    rows = [line.split() for line in lines[lines.index(header) + 1:] if line.strip()]
    points = [(int(row[0]), float(row[index])) for row in rows if row[0].isdigit()]
    off = next(float(row[index]) for row in rows if row[0] == "off")
    crossing = float(next(line for line in lines if "DC crossing at code" in line).split("code")[-1])
    return points, off, crossing


def im3_against_code():
    """IM3 against code from the residual records, the DC crossing dotted."""
    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    for corner, colour in (("tt", "C0"), ("ss_hot", "C3"), ("ss_cold", "C1")):
        points, _, crossing = paths_record(corner, "2g0")
        axis.plot([code for code, _ in points], [value for _, value in points], colour, marker="o",
                  markersize=3, label=corner)
        axis.axvline(crossing, color=colour, linestyle=":", linewidth=1)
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


def read_csv(path):
    """A record's header lines and its table by column name."""
    lines = path.read_text().splitlines()
    header = [line for line in lines if line.startswith("#")]
    body = [line for line in lines if line and not line.startswith("#")]
    names = body[0].split(",")
    table = np.array([[float(value) for value in line.split(",")] for line in body[1:]])
    return header, {name: table[:, index] for index, name in enumerate(names)}


def im3_against_code_model():
    """The model's IM3 against code at three tone pairs, transistor points beside it."""
    _, table = read_csv(ROOT / "doc" / "records" / "model_im3_code_tt.csv")
    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    for (column, label, colour, spot) in (("im3_0.3ghz_dbc", "0.3/0.4 GHz", "C0", None),
                                          ("im3_1.0ghz_dbc", "1.0/1.1 GHz", "C1", None),
                                          ("im3_2.0ghz_dbc", "2.0/2.1 GHz", "C3", "2g0")):
        axis.plot(table["code"], table[column], colour, label=f"model {label}")
        if spot:
            points, _, _ = paths_record("tt", spot)
            axis.plot([code for code, _ in points], [value for _, value in points], colour, marker="o",
                      linestyle="none", markersize=4, label=f"transistors {label}")
    axis.set_xlabel("code")
    axis.set_ylabel("IM3 (dBc)")
    axis.set_title("IM3 against code at tt, -25 dBm per tone: model lines, extracted core points", fontsize=8)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(IMAGES / "im3_code_model.png")


def im3_against_power():
    """The model's IM3 against input power at 2.0/2.1 GHz, with the transistors at -25 dBm."""
    _, table = read_csv(ROOT / "doc" / "records" / "model_im3_power_tt.csv")
    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    axis.plot(table["pin_dbm_per_tone"], table["im3_dbc"], "C3", label="model, code at the crossing")
    axis.plot(table["pin_dbm_per_tone"], table["im3_off_dbc"], "C7", label="model, M3 off")
    points, off, _ = paths_record("tt", "2g0")
    for (code, value), marker in zip([point for point in points if point[0] in (20, 24)], ("v", "^")):
        axis.plot([-25], [value], "C3", marker=marker, linestyle="none", label=f"transistors, code {code}")
    axis.plot([-25], [off], "C7", marker="o", linestyle="none", label="transistors, M3 off")
    axis.set_xlabel("input power per tone, available (dBm)")
    axis.set_ylabel("IM3 at 2.0/2.1 GHz (dBc)")
    axis.set_title("IM3 against input power at tt, extracted core: model lines, transistor points", fontsize=8)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(IMAGES / "im3_power.png")


def small_signal():
    """Gain, S11 and NF against frequency at the five corners."""
    figure, axes = plt.subplots(1, 3, figsize=(8.5, 3.0), dpi=110)
    for corner, colour in (("tt", "C0"), ("ss_hot", "C3"), ("ss_hot_lowrc", "C4"), ("ss_cold", "C1"),
                           ("ff_cold", "C2")):
        _, table = read_csv(ROOT / "doc" / "records" / f"smallsignal_{corner}.csv")
        _, noise = read_csv(ROOT / "doc" / "records" / f"noise_{corner}.csv")
        axes[0].plot(table["frequency_ghz"], table["gain_db"], colour, label=corner)
        axes[1].plot(table["frequency_ghz"], table["s11_db"], colour, label=corner)
        axes[2].plot(noise["frequency_ghz"], noise["nf_db"], colour, label=corner)
    for axis, label, limit in zip(axes, ("gain (dB)", "S11 (dB)", "NF (dB)"), (6, -7, 5.5)):
        axis.axhline(limit, color="k", linestyle=":", linewidth=1)
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel(label)
    axes[0].legend(fontsize=7)
    figure.suptitle("Small-signal figures, drawn core and sensor extracted (ac and noise decks)", fontsize=8)
    figure.tight_layout()
    figure.savefig(IMAGES / "smallsignal.png")


if __name__ == "__main__":
    IMAGES.mkdir(parents=True, exist_ok=True)
    im3_against_code()
    calibration_trace()
    im3_against_code_model()
    im3_against_power()
    small_signal()
    sys.exit(0)
