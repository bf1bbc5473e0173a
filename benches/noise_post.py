# ==========================================================================
# noise_post.py    Noise figure from the noise deck's vectors
# ==========================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib as bl  # noqa: E402
import stage  # noqa: E402
from labsweet import noise, waveform  # noqa: E402


def run_folder():
    if not os.environ.get("SIGNOFF_DIR"):
        raise bl.BenchError("SIGNOFF_DIR is not set; run the deck through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    log = folder / "run.log"
    if not log.is_file():
        raise bl.BenchError(f"{log} is missing")
    failed = [line.strip() for line in log.read_text().splitlines() if bl.LOAD_FAILURES.search(line)]
    if failed:
        raise bl.BenchError("ngspice did not load everything: " + "; ".join(failed[:5]))
    return folder


def run():
    _, _, temp = bl.corner()
    table = waveform.read_wrdata(run_folder() / "noise.txt")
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
    try:
        run()
    except (bl.BenchError, OSError, ValueError) as exc:
        print(f"noise_post: {exc}", file=sys.stderr)
        sys.exit(1)
