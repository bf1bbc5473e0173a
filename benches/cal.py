# ==========================================================================
# cal.py    Calibration of the whole stage, input terminated
# ==========================================================================

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib as bl  # noqa: E402
import stage  # noqa: E402
from labsweet import waveform  # noqa: E402


def measure_lines(vdd, start, stop, tag=""):
    """meas lines for the cal_start edge, the cal_done edge and the code pins."""
    half = vdd / 2
    lines = [f"meas tran t_start{tag} when v(cal_start)={half} rise=1 from={start - 50e-9}",
             f"meas tran t_done{tag} when v(cal_done)={half} rise=1 from={start}"]
    lines += [f"meas tran code{bit}{tag} find v(code{bit}) at={stop - 2e-9}" for bit in range(6)]
    lines += [f"print t_start{tag} t_done{tag}"] + [f"print code{bit}{tag}" for bit in range(6)]
    return lines


def calibrate(vdd, cal_with_enable=False, trace=False):
    """One whole-stage calibration: the code, the cycles and the time cal_done rose."""
    # With enable, the stage starts cold and a second pulse calibrates once it has
    # settled; otherwise it starts warm (stage.WARM_CAL_AT).
    second = stage.CAL_AT + 200e-9 if cal_with_enable else None
    start = second if cal_with_enable else stage.WARM_CAL_AT
    stop = start + (stage.CAL_CYCLES_MAX + 8) * stage.PERIOD
    lines = stage.top_lines(vdd, cal_at=start, cal_with_enable=cal_with_enable, second_cal_at=second,
                            warm=not cal_with_enable, pause_clock=not cal_with_enable)
    lines += [".save v(cal_start) v(cal_done) " + " ".join(f"v(code{bit})" for bit in range(6)),
              ".control", "set num_threads=1", "set numdgt=10", f"tran 0.1n {stop} 0 1n"]
    if cal_with_enable:
        # the level held from enable on must start nothing: no cal_done before the second pulse
        lines += [f"meas tran early_done max v(cal_done) from={stage.ENABLE_AT} to={start}", "print early_done"]
    # before the measures, whose results take the pins' names
    if trace:
        lines += ["set wr_singlescale", "set wr_vecnames",
                  "wrdata trace.txt v(cal_start) v(cal_done) " + " ".join(f"v(code{bit})" for bit in range(6))]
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


def write_trace(vdd, path):
    """The code and cal_done sampled mid-period, one line a clock cycle."""
    table = waveform.read_wrdata(bl.workdir() / "trace.txt")
    sample_times = np.arange(stage.PERIOD * 0.75, table.time[-1], stage.PERIOD)
    levels = {name: np.interp(sample_times, table.time, table.column(f"v({name})")) > vdd / 2
              for name in ["cal_start", "cal_done"] + stage.CODE_PINS}
    codes = sum(levels[f"code{bit}"].astype(int) << bit for bit in range(6))
    corner, _, _ = bl.corner()
    lines = [f"# code against time at {corner}, whole stage with the sequencer, written by benches/cal.py --trace",
             "# time_us cal_start cal_done code"]
    previous = None
    for index, time in enumerate(sample_times):
        row = (int(levels["cal_start"][index]), int(levels["cal_done"][index]), int(codes[index]))
        if row != previous:
            lines.append(f"{time * 1e6:.3f} {row[0]} {row[1]} {row[2]}")
            previous = row
    Path(path).write_text("\n".join(lines) + "\n")


def run():
    parser = argparse.ArgumentParser()
    parser.add_argument("--with-enable", action="store_true",
                        help="cal_start rises together with enable, then a second pulse calibrates")
    parser.add_argument("--trace", type=Path,
                        help="write the code after every clock edge of the calibration to this file")
    args = parser.parse_args()
    stage.require_sequencer()
    _, vdd, _ = bl.corner()
    point = stage.crossing_search(vdd)
    code, cycles, _ = calibrate(vdd, args.with_enable, trace=args.trace is not None)
    if args.trace:
        write_trace(vdd, args.trace)
    bl.figure("code", code, "{:d}")
    bl.figure("cycles", cycles, "{:d}")
    bl.figure("gain_min_db", stage.gain_at_code(vdd, code))
    if point is None:
        raise bl.BenchError("the core's g3 does not cross zero over codes 0 to 63, so the code error is undefined")
    bl.figure("core_crossing_code", point)
    bl.figure("code_error_lsb", abs(code - point))


if __name__ == "__main__":
    bl.main(run)
