# ==========================================================================
# im3.py    Calibrate, then two tones; the same tones with M3 off
# ==========================================================================

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib as bl  # noqa: E402
import cal  # noqa: E402
import stage  # noqa: E402
from labsweet import twotone, waveform  # noqa: E402

SETTLE = 10e-9        # tones settle before the window opens
WINDOW = 20e-9        # two periods of the 100 MHz tone spacing
# Held only in the window: breakpoints every 5 ps from the tones' start made
# ngspice cut each interval again, and took 2.5 times as long for 0.01 dB.
STEP = 10e-12
OFF_TONES_AT = 0.3e-6   # warm start: the level is settled from the operating point
POWER_TOLERANCE = 0.05  # dB, resampling error on the delivered power


def tone_run(name, vdd, tones_at, stop, extra_lines, cal_measure):
    lines = stage.top_lines(vdd, tones_at=tones_at, warm=True, **extra_lines)
    lines += stage.dense_steps(tones_at + SETTLE, stop, STEP)
    lines += [".save v(rf_in) v(rf_out) @rsrc[i] v(cal_start) v(cal_done) "
              + " ".join(f"v(code{bit})" for bit in range(6)),
              ".control", "set num_threads=1", "set numdgt=10", "set wr_singlescale", "set wr_vecnames",
              f"tran 0.1n {stop} 0 1n"]
    if cal_measure:
        lines += cal.measure_lines(vdd, stage.WARM_CAL_AT, stop - 2e-9)
    lines += [f"wrdata {name}.txt v(rf_in) v(rf_out) @rsrc[i]", ".endc"]
    log = bl.run_deck(name, "\n".join(lines), timeout=stage.TRANSIENT_TIMEOUT)
    return log, bl.workdir() / f"{name}.txt"


def analyse(path, t0):
    """Tones at the pin and the load, and the power per tone into the pin."""
    table = waveform.read_wrdata(path)
    tones = twotone.analyze_two_tone(table.time, table.column("v(rf_in)"), table.column("v(rf_out)"),
                                     t0, WINDOW, stage.TONE_LOW, stage.TONE_HIGH, rload=200.0)
    # rsrc runs from the EMF to rf_in, so its current flows into the pin
    power = twotone.delivered_tone_power(table.time, table.column("v(rf_in)"), table.column("@rsrc[i]"),
                                         t0, WINDOW, stage.TONE_LOW, stage.TONE_HIGH)
    return tones, power


def run():
    stage.require_sequencer()
    _, vdd, _ = bl.corner()

    # calibration, then the tones; the window is timed from cal_done. The same
    # tones with M3 off through its bias feed need no calibration, so that deck
    # runs beside it, each ngspice on one thread.
    tones_at = stage.WARM_CAL_AT + (stage.CAL_CYCLES_MAX + 4) * stage.PERIOD
    stop = tones_at + SETTLE + WINDOW + 1e-9
    stop_off = OFF_TONES_AT + SETTLE + WINDOW + 1e-9
    with ThreadPoolExecutor(max_workers=2) as pool:
        calibrated_run = pool.submit(tone_run, "im3_cal", vdd, tones_at, stop,
                                     {"cal_at": stage.WARM_CAL_AT, "pause_clock": True}, cal_measure=True)
        off_run = pool.submit(tone_run, "im3_off", vdd, OFF_TONES_AT, stop_off, {"cal_at": 10.0, "aux_off": True},
                              cal_measure=False)
        log, path = calibrated_run.result()
        _, path_off = off_run.result()
    found = bl.values(log, "")
    if "t_done" not in found:
        raise bl.BenchError("cal_done never rose, so the tones were not measured after a calibration")
    if found["t_done"] > tones_at:
        raise bl.BenchError(f"cal_done rose at {found['t_done']:.4g} s, after the tones started")
    window_at = max(found["t_done"], tones_at) + SETTLE
    calibrated, pin = analyse(path, window_at)

    reference, _ = analyse(path_off, OFF_TONES_AT + SETTLE)

    available = twotone.available_power_dbm(stage.tone_emf(), stage.RS)
    delivered = (pin.tone_f1_dbm, pin.tone_f2_dbm)
    if max(delivered) > available + POWER_TOLERANCE:
        raise bl.BenchError(f"the pin takes {max(delivered):.3f} dBm of {available:.3f} dBm available, "
                            "so the pin voltage or the source current is misread")

    bl.figure("code", stage.read_code(found, vdd), "{:d}")
    bl.figure("available_dbm", available)
    bl.figure("pin_2g0_dbm", delivered[0])
    bl.figure("pin_2g1_dbm", delivered[1])
    bl.figure("tone_gain_db", calibrated.tone_gain_db)
    bl.figure("im3_dbc", calibrated.im3_dbc)
    bl.figure("im3_off_dbc", reference.im3_dbc)
    bl.figure("improvement_db", reference.im3_dbc - calibrated.im3_dbc)


if __name__ == "__main__":
    bl.main(run)
