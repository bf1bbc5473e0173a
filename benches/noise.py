# ==========================================================================
# noise.py    Noise figure at the core's DC g3 crossing
# ==========================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib as bl  # noqa: E402
import stage  # noqa: E402
from labsweet import noise, waveform  # noqa: E402


def run():
    _, vdd, temp = bl.corner()
    # KLU breaks .noise, so the default solver is kept. The mixer's 200 ohm is the
    # next stage's input, so its own noise is left out.
    code, lines = stage.driven_stage(vdd, load_noise=False)
    lines += bl.control(f"noise v(rf_out) vsrc lin 22 {stage.BAND[0]} {stage.BAND[1]}", "setplot noise1",
                        "wrdata noise.txt inoise_spectrum onoise_spectrum")
    bl.run_deck("noise", "\n".join(lines))
    table = waveform.read_wrdata(bl.workdir() / "noise.txt")
    inoise = table.column("inoise_spectrum")
    if len(inoise) < 20:
        raise bl.BenchError("noise analysis returned too few points")
    factor = noise.noise_factor_from_input(inoise ** 2, 50.0, temp)
    figure = noise.noise_figure_db(factor)
    bl.figure("code", code, "{:d}")
    bl.figure("nf_max_db", float(figure.max()))
    bl.figure("nf_max_ghz", float(table.frequency[int(np.argmax(figure))] / 1e9))
    bl.figure("nf_min_db", float(figure.min()))


if __name__ == "__main__":
    bl.main(run)
