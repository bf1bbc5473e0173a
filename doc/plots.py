# ==========================================================================
# plots.py    Datasheet plots from sign-off runs and records
# ==========================================================================
"""Writes doc/img/im3_code.png from the records of `make records` at tt, ss_hot
and ss_cold. Run from the repository root."""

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


if __name__ == "__main__":
    IMAGES.mkdir(parents=True, exist_ok=True)
    im3_against_code()
    sys.exit(0)
