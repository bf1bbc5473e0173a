# ==========================================================================
# power.py    Supply power with calibration idle, whole stage
# ==========================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib as bl  # noqa: E402
import stage  # noqa: E402

SETTLE = 1.5e-6       # warm start (stage.WARM_CAL_AT): the code steps to its reset value at 10 ns
AVERAGE = 0.4e-6


def run():
    stage.require_sequencer()
    _, vdd, _ = bl.corner()
    lines = stage.top_lines(vdd, cal_at=10.0, warm=True)
    stop = SETTLE + AVERAGE
    lines += [".control", "set num_threads=1", f"tran 0.1n {stop} 0 1n",
              f"meas tran isupply avg i(vdd) from={SETTLE} to={stop}",
              f"let idle = -isupply * {vdd} * 1e3", "print idle", ".endc"]
    log = bl.run_deck("power", "\n".join(lines))
    found = bl.values(log, "")
    if "idle" not in found:
        raise bl.BenchError("supply current was not measured")
    bl.figure("idle_mw", found["idle"])


if __name__ == "__main__":
    bl.main(run)
