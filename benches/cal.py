# ==========================================================================
# cal.py    Calibration of the whole stage, input terminated
# ==========================================================================

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib as bl  # noqa: E402
import stage  # noqa: E402


def measure_lines(vdd, start, stop, tag=""):
    """meas lines for the cal_start edge, the cal_done edge and the code pins."""
    half = vdd / 2
    lines = [f"meas tran t_start{tag} when v(cal_start)={half} rise=1 from={start - 50e-9}",
             f"meas tran t_done{tag} when v(cal_done)={half} rise=1 from={start}"]
    lines += [f"meas tran code{bit}{tag} find v(code{bit}) at={stop - 2e-9}" for bit in range(6)]
    lines += [f"print t_start{tag} t_done{tag}"] + [f"print code{bit}{tag}" for bit in range(6)]
    return lines


def calibrate(vdd, cal_with_enable=False):
    """One whole-stage calibration: the code, the cycles and the time cal_done rose."""
    # With enable, the stage starts cold and a second pulse calibrates once it has
    # settled; otherwise it starts warm (stage.WARM_CAL_AT).
    second = stage.CAL_AT + 200e-9 if cal_with_enable else None
    start = second if cal_with_enable else stage.WARM_CAL_AT
    stop = start + (stage.CAL_CYCLES_MAX + 8) * stage.PERIOD
    lines = stage.top_lines(vdd, cal_at=start, cal_with_enable=cal_with_enable, second_cal_at=second,
                            warm=not cal_with_enable)
    lines += [".save v(cal_start) v(cal_done) " + " ".join(f"v(code{bit})" for bit in range(6)),
              ".control", "set num_threads=1", "set numdgt=10", f"tran 0.1n {stop} 0 1n"]
    if cal_with_enable:
        # the level held from enable on must start nothing: no cal_done before the second pulse
        lines += [f"meas tran early_done max v(cal_done) from={stage.ENABLE_AT} to={start}", "print early_done"]
    lines += measure_lines(vdd, start, stop) + [".endc"]
    log = bl.run_deck("cal_enable" if cal_with_enable else "cal", "\n".join(lines), timeout=stage.TRANSIENT_TIMEOUT)
    found = bl.values(log, "")
    if cal_with_enable and found.get("early_done", vdd) > vdd / 2:
        raise bl.BenchError("cal_done rose from a cal_start level held through enable")
    missing = [name for name in ["t_start", "t_done"] + [f"code{bit}" for bit in range(6)] if name not in found]
    if missing:
        raise bl.BenchError("calibration not measured (cal_done never rose?): " + ", ".join(missing))
    code = stage.read_code(found, vdd)
    cycles = (found["t_done"] - found["t_start"]) / stage.PERIOD
    return code, math.ceil(cycles - 0.5), found["t_done"]


def run():
    parser = argparse.ArgumentParser()
    parser.add_argument("--with-enable", action="store_true",
                        help="cal_start rises together with enable, then a second pulse calibrates")
    args = parser.parse_args()
    stage.require_sequencer()
    _, vdd, _ = bl.corner()
    points, _, _, _ = stage.core_crossing(vdd)
    code, cycles, _ = calibrate(vdd, args.with_enable)
    bl.figure("code", code, "{:d}")
    bl.figure("cycles", cycles, "{:d}")
    if not points:
        raise bl.BenchError("the core's g3 does not cross zero over codes 0 to 63, so the code error is undefined")
    bl.figure("core_crossing_code", points[0])
    bl.figure("code_error_lsb", abs(code - points[0]))


if __name__ == "__main__":
    bl.main(run)
