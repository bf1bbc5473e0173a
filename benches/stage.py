# ==========================================================================
# stage.py    Shared pieces of the stage benches
# ==========================================================================

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib as bl  # noqa: E402
from labsweet import waveform  # noqa: E402

PERIOD = 20e-9                      # 50 MHz clock
TONE_LOW, TONE_HIGH = 2.0e9, 2.1e9
TONE_DBM = -25.0                    # available power per tone
RS = 50.0
BAND = (0.3e9, 2.4e9)               # gain, S11 and NF


def tone_emf():
    """Peak EMF of one tone for its available power from 50 ohm."""
    power = 1e-3 * 10 ** (TONE_DBM / 10)
    return math.sqrt(8 * RS * power)


def core_crossing(vdd):
    """The core's DC g3 crossing at every code: fractional codes and g3 per code."""
    import im3_paths
    import sweep
    # The definition of the sweep bench (equal gate offsets, out held), on the
    # core and its bias alone: with the drawn sensor in the fixture the same
    # sweep took half an hour at ff_cold.
    g3 = im3_paths.dc_crossing(vdd, "core", codes=tuple(range(64)))
    points = sweep.crossing(np.arange(64), g3)
    return points, g3


def crossing_search(vdd):
    """The core's DC g3 crossing as a fractional code, or None: the plain decks'
    search (benches/crossing.inc) on the core fixture alone, about five code
    sweeps in place of 64. It interpolates between the same two codes as
    core_crossing does."""
    lines = [f"vdd vdd 0 {vdd}", "iref vdd iref 20u"]
    # the code sources the search sets on the stage once it has found the code
    lines += [f"v_code{bit}{suffix} code{bit}{suffix} 0 0" for bit in range(6) for suffix in ("", "_b")]
    lines += [f".include {bl.ROOT / 'benches' / 'crossing.inc'}"]
    log = bl.run_deck("crossing", "\n".join(lines))
    found = re.findall(r"^crossing search: crossing at code ([-+0-9.eE]+)\s*$", log, re.MULTILINE)
    if found:
        return float(found[-1])
    if "no g3 crossing" in log:
        return None
    raise bl.BenchError("the crossing search printed neither a crossing nor its note")


def band_gain_db(path):
    """Gain in dB over BAND from an ac deck's wrdata table of gain and pin."""
    table = waveform.read_wrdata(path, complex_default=True)
    band = waveform.select_band(table.frequency, *BAND)
    if band.sum() < 10:
        raise bl.BenchError(f"{path}: too few AC points in the band")
    return table.frequency[band], 20 * np.log10(np.abs(table.column("gain")[band])), table.column("pin")[band]


def gain_at_code(vdd, code):
    """Least gain over BAND of the analog top held at a code: the ac deck with
    the code set in place of its crossing search."""
    text = (bl.ROOT / "benches" / "ac.sp").read_text().splitlines()
    body = [line.replace(".include spice/", f".include {bl.SPICE}/") for line in text[1:]
            if line.strip().lower() != ".end" and "crossing.inc" not in line]
    deck = "\n".join(body)
    levels = [f"alter v_code{bit}{suffix} dc = {vdd * (((code >> bit) & 1) ^ (suffix == '_b'))}"
              for bit in range(6) for suffix in ("", "_b")]
    if "\nac dec" not in deck:
        raise bl.BenchError("benches/ac.sp holds no ac analysis to run at a code")
    deck = deck.replace("\nac dec", "\n" + "\n".join(levels) + "\nac dec", 1)
    bl.run_deck("ac_code", deck)
    _, gain_db, _ = band_gain_db(bl.workdir() / "ac.txt")
    return gain_db.min()


def code_at_crossing(vdd):
    """The code nearest the core's DC g3 crossing."""
    point = crossing_search(vdd)
    if point is None:
        print("note: the core has no g3 crossing within codes 0 to 63; code 63 is used")
        return 63
    return int(min(63, max(0, round(point))))


# ------------------------------------------------------------ whole stage in transient
ENABLE_AT = 20e-9
# The output level settles to 2 mV within 3.3 (tt) to 5.1 us (ss_cold) of
# enable, the regulator slewing its 14 pF after the main gate's 200 ns feed.
CAL_AT = 3.0e-6
# Benches that need no enable edge start warm: enable is high through the
# operating point, so the analog blocks start settled. The sequencer's
# synchroniser holds it in reset until the second clock edge; at the first edge
# its code steps from 0 to the reset code, which the auxiliary feed (Rb_a with
# Cc_a, 0.17 us) and the regulator settle within about 1 us.
WARM_CAL_AT = 1.5e-6
# A warm start spends most of its points on the clock's edges through the input
# buffers (about 64 a cycle with the sequencer idle). The clock therefore runs
# for CLOCK_BURST cycles, which take the sequencer out of reset and flush the
# cal_start synchroniser (five edges), pauses while the stage settles, and runs
# again CLOCK_LEAD cycles before cal_start, on the edges of a free-running clock.
CLOCK_BURST = 8
CLOCK_LEAD = 10
CAL_CYCLES_MAX = 128
# The whole-stage transient with the drawn sensor (each finger a device once
# extracted) took 15 to 29 minutes a corner when eight ran at once; the cal and
# im3 benches are given 45 minutes in signoff/labsweet.toml, and ngspice the same.
TRANSIENT_TIMEOUT = 45 * 60
CODE_PINS = [f"code{bit}" for bit in range(6)]
SEQUENCER = bl.ROOT / "build" / "cosim" / "labsweet_cal_cosim.so"


def require_sequencer():
    if not SEQUENCER.is_file():
        raise bl.BenchError(f"the sequencer library {SEQUENCER} is missing; build it with make cosim")


def clock_lines(vdd, pause_until=None):
    """The 50 MHz clock into the clk pin's 50 ohm; with pause_until, the clock
    stops after CLOCK_BURST cycles and runs again CLOCK_LEAD cycles before that
    time, on the same edges."""
    width = PERIOD / 2 - 200e-12
    if pause_until is None:
        return [f"vclk clk_src 0 pulse(0 {vdd} {PERIOD / 2} 200p 200p {width} {PERIOD})", "rclk clk_src clk 50"]
    resume = math.floor((pause_until - PERIOD / 2) / PERIOD) - CLOCK_LEAD
    if resume < CLOCK_BURST:
        raise bl.BenchError(f"the clock cannot pause before {pause_until:.3g} s")
    return [f"vclk_burst clk_burst 0 pulse(0 {vdd} {PERIOD / 2} 200p 200p {width} {PERIOD} {CLOCK_BURST})",
            f"vclk clk_src clk_burst pulse(0 {vdd} {PERIOD / 2 + resume * PERIOD:.6e} 200p 200p {width} {PERIOD})",
            "rclk clk_src clk 50"]


def top_lines(vdd, cal_at=CAL_AT, cal_with_enable=False, second_cal_at=None, tones_at=None,
              aux_off=False, terminate=True, warm=False, pause_clock=False):
    """labsweet with real clock, enable and cal_start edges, loads on every pin;
    pause_clock pauses the clock until shortly before cal_at (clock_lines)."""
    require_sequencer()
    # KLU: the same waveforms as the default solver, a third less time (not for .noise)
    lines = [".options klu", f".include {bl.SPICE / 'labsweet_analog.spice'}", f".include {bl.SPICE / 'labsweet.spice'}",
             f'.model labsweet_cal_sim d_cosim simulation="{SEQUENCER}" delay=100p',
             f"vdd vdd 0 {vdd}", "iref vdd iref 20u"]
    lines += clock_lines(vdd, cal_at if pause_clock else None)
    lines += [(f"venable enable_src 0 dc {vdd}" if warm else
              f"venable enable_src 0 pulse(0 {vdd} {ENABLE_AT} 200p 200p 1 2)"), "renable enable_src enable 1k"]
    start = ENABLE_AT if cal_with_enable else cal_at
    pulses = [f"{start} 0 {start + 200e-12} {vdd} {start + 100e-9} {vdd} {start + 100.2e-9} 0"]
    if second_cal_at:
        pulses.append(f"{second_cal_at} 0 {second_cal_at + 200e-12} {vdd} {second_cal_at + 100e-9} {vdd} "
                      f"{second_cal_at + 100.2e-9} 0")
    lines += ["vstart start_src 0 pwl(0 0 " + " ".join(pulses) + ")", "rstart start_src cal_start 1k"]
    if tones_at is not None:
        amplitude = tone_emf()
        lines += [f"vtone1 emf_mid 0 sin(0 {amplitude} {TONE_LOW} {tones_at})",
                  f"vtone2 emf emf_mid sin(0 {amplitude} {TONE_HIGH} {tones_at})",
                  f"rsrc emf rf_in {RS}"]
    elif terminate:
        lines.append(f"rsrc rf_in 0 {RS}")
    lines += ["rload rf_out 0 200", "cload rf_out 0 150f"]
    lines += [f"c{pin} {pin} 0 1p" for pin in CODE_PINS + ["cal_done"]]
    lines.append("xdut vdd 0 rf_in rf_out iref clk enable cal_start " + " ".join(CODE_PINS)
                 + " cal_done labsweet")
    if aux_off:
        # M3 off through its bias feed, behind Rb_a, as in the DS reference measurement
        lines.append("rauxoff xdut.xanalog.vb_aux 0 1")
    return lines


def dense_steps(start, stop, step):
    """A source on no net whose breakpoints hold the time step in [start, stop]."""
    count = int(round((stop - start) / step))
    points = " ".join(f"{start + index * step:.6e} {0 if index % 2 else 1e-3}" for index in range(count + 1))
    return [f"vsteps steps 0 pwl(0 0 {points})", "rsteps steps 0 1meg"]


def read_code(values, vdd):
    code = 0
    for bit in range(6):
        if values[f"code{bit}"] > vdd / 2:
            code |= 1 << bit
    return code
