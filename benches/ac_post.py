# ==========================================================================
# ac_post.py    Gain and S11 from the ac deck's vectors
# ==========================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib as bl  # noqa: E402
import stage  # noqa: E402
from labsweet import sparams  # noqa: E402


def run():
    frequency, gain_db, pin = stage.band_gain_db(bl.deck_folder() / "ac.txt")
    s11 = sparams.s11_from_voltages(pin, 1.0)
    s11_db, s11_frequency = sparams.s11_max_db(frequency, s11)

    bl.figure("gain_min_db", gain_db.min())
    bl.figure("gain_0g3_db", gain_db[0])
    bl.figure("s11_max_db", s11_db)
    bl.figure("s11_max_ghz", s11_frequency / 1e9)


if __name__ == "__main__":
    bl.post_main(run, "ac_post")
