# ==========================================================================
# power_post.py    Idle supply power from the power deck's vectors
# ==========================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib as bl  # noqa: E402
from labsweet import waveform  # noqa: E402

SETTLE = 1.5e-6
AVERAGE = 0.4e-6



def run():
    table = waveform.read_wrdata(bl.deck_folder() / "power.txt")
    power = waveform.window_average(table.time, table.real_column("supply_power"), SETTLE, SETTLE + AVERAGE)
    bl.figure("idle_mw", power * 1e3)


if __name__ == "__main__":
    bl.post_main(run, "power_post")
