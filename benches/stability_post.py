# ==========================================================================
# stability_post.py    Least mu factor from the stability deck's S-parameters
# ==========================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib as bl  # noqa: E402
from labsweet import sparams, waveform  # noqa: E402

BAND = (10e6, 20e9)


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
    table = waveform.read_wrdata(run_folder() / "sp.txt", complex_default=True)
    if len(table.frequency) < 50:
        raise bl.BenchError("too few S-parameter points")
    matrix = sparams.two_port(table.column("S_1_1"), table.column("S_1_2"),
                              table.column("S_2_1"), table.column("S_2_2"))
    mu, at = sparams.mu_min(table.frequency, matrix, *BAND)

    bl.figure("mu_min", mu)
    bl.figure("mu_min_ghz", at / 1e9)


if __name__ == "__main__":
    try:
        run()
    except (bl.BenchError, OSError, ValueError) as exc:
        print(f"stability_post: {exc}", file=sys.stderr)
        sys.exit(1)
