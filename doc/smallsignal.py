# ==========================================================================
# smallsignal.py    Gain, S11 and NF records from a sign-off run
# ==========================================================================

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from labsweet import noise, sparams, waveform  # noqa: E402

CORNERS = {"tt": 27.0, "ss_hot": 85.0, "ss_hot_lowrc": 85.0, "ss_cold": -40.0, "ff_cold": -40.0}
RS = 50.0


def corner_tables(run, corner, temp):
    """Gain and S11 on the ac deck's grid, NF on the noise deck's, at one corner."""
    ac = waveform.read_wrdata(run / "spec" / "ac" / corner / "ac.txt", complex_default=True)
    band = (ac.frequency >= 0.3e9 * 0.999) & (ac.frequency <= 2.4e9 * 1.001)
    gain = 20 * np.log10(np.abs(ac.column("gain")[band]))
    s11 = 20 * np.log10(np.abs(sparams.s11_from_voltages(ac.column("pin")[band], 1.0)))
    table = waveform.read_wrdata(run / "spec" / "noise" / corner / "noise.txt")
    inoise = table.real_column("inoise_spectrum")
    figure = noise.noise_figure_db(noise.noise_factor_from_input(inoise ** 2, RS, temp))
    return (ac.frequency[band], gain, s11), (table.frequency, figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="the folder of a signoff run or sim with the ac and noise benches")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "records")
    args = parser.parse_args()
    # the revision of the checkout that made the run
    revision = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=args.run, capture_output=True,
                              text=True, check=True).stdout.strip()
    source = (f"drawn core and sensor extracted, the rest schematic; written by doc/smallsignal.py from the "
              f"decks' vectors (signoff, revision {revision})")
    for corner, temp in CORNERS.items():
        (frequency, gain, s11), (noise_frequency, nf) = corner_tables(args.run, corner, temp)
        lines = [f"# gain and S11 at {corner}, {source}", "frequency_ghz,gain_db,s11_db"]
        lines += [f"{f / 1e9:.4f},{g:.3f},{s:.3f}" for f, g, s in zip(frequency, gain, s11)]
        (args.out / f"smallsignal_{corner}.csv").write_text("\n".join(lines) + "\n")
        lines = [f"# NF at {corner}, source at the corner's temperature, {source}", "frequency_ghz,nf_db"]
        lines += [f"{f / 1e9:.4f},{n:.3f}" for f, n in zip(noise_frequency, nf)]
        (args.out / f"noise_{corner}.csv").write_text("\n".join(lines) + "\n")

if __name__ == "__main__":
    main()
