# ==========================================================================
# power_post.py    Idle supply power from the power deck's vectors
# ==========================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib as bl  # noqa: E402
from labsweet import waveform  # noqa: E402

SETTLE = 1.5e-6
AVERAGE = 0.4e-6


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
    table = waveform.read_wrdata(run_folder() / "power.txt")
    power = waveform.window_average(table.time, table.real_column("supply_power"), SETTLE, SETTLE + AVERAGE)
    bl.figure("idle_mw", power * 1e3)


if __name__ == "__main__":
    try:
        run()
    except (bl.BenchError, OSError, ValueError) as exc:
        print(f"power_post: {exc}", file=sys.stderr)
        sys.exit(1)
