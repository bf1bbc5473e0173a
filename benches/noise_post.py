# ==========================================================================
# noise_post.py    Noise figure from the noise deck's vectors
# ==========================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib as bl  # noqa: E402
import stage  # noqa: E402
from labsweet import noise, waveform  # noqa: E402



def run():
    _, _, temp = bl.corner()
    table = waveform.read_wrdata(bl.deck_folder() / "noise.txt")
    table.require_span(*stage.BAND)
    inoise = table.real_column("inoise_spectrum")
    if len(inoise) < 20:
        raise bl.BenchError("noise analysis returned too few points")

    # inoise_spectrum is referred to the EMF behind the 50 ohm source
    figure = noise.noise_figure_db(noise.noise_factor_from_input(inoise ** 2, stage.RS, temp))

    bl.figure("nf_max_db", float(figure.max()))
    bl.figure("nf_max_ghz", float(table.frequency[int(np.argmax(figure))] / 1e9))
    bl.figure("nf_min_db", float(figure.min()))


if __name__ == "__main__":
    bl.post_main(run, "noise_post")
