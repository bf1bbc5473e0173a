# ==========================================================================
# stability_post.py    Least mu factor from the stability deck's S-parameters
# ==========================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib as bl  # noqa: E402
from labsweet import sparams, waveform  # noqa: E402

BAND = (10e6, 20e9)



def run():
    table = waveform.read_wrdata(bl.deck_folder() / "sp.txt", complex_default=True)
    if len(table.frequency) < 50:
        raise bl.BenchError("too few S-parameter points")
    matrix = sparams.two_port(table.column("S_1_1"), table.column("S_1_2"),
                              table.column("S_2_1"), table.column("S_2_2"))
    mu, at = sparams.mu_min(table.frequency, matrix, *BAND)

    bl.figure("mu_min", mu)
    bl.figure("mu_min_ghz", at / 1e9)


if __name__ == "__main__":
    bl.post_main(run, "stability_post")
