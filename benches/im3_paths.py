# ==========================================================================
# im3_paths.py    IM3 against code and the residual's paths
# ==========================================================================

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib as bl  # noqa: E402
import stage  # noqa: E402
from labsweet import twotone, waveform  # noqa: E402

CODES = (0, 4, 8, 12, 16, 20, 24, 32, 40, 48, 56, 63)
SPAN = 0.024                         # +/- gate offset of the DC g3 fit
STEP = 0.004
SETTLE = 10e-9
TONE_PAIRS = {"0g3": (0.30e9, 0.32e9), "1g0": (1.00e9, 1.05e9), "2g0": (2.00e9, 2.10e9)}

# Diagnostic runs at 2.0/2.1 GHz: each cuts or adds one path of the residual
DIAGNOSTICS = {
    "input_held":  ["rheld rf_in 0 5.56"],
    "output_load": ["cdiag out diag 200p", "rdiag diag 0 15"],
    "mid_plus":    ["cdiag xcore.mid 0 0.5p"],
}


def core_lines(vdd):
    """Bias, regulator, DAC, replica and core, gates offset by vpert at equal weights."""
    lines = [f"vdd vdd 0 {vdd}", "iref vdd iref 20u",
             "xbias vdd 0 iref vdd 0 0 vdd vb_main vb_casc vb_out vp_unit vn_unit vp_dac icomp vmid bias",
             "xreg vdd 0 out vb_out vn_unit vdd vb_bleed out_reg",
             "xdac vdd 0 vp_dac " + " ".join(f"code{b}" for b in range(6)) + " "
             + " ".join(f"code{b}_b" for b in range(6)) + " trial trial_b sensor_en iaux_core iaux_sense aux_dac",
             "vsense_sink iaux_sense 0 0.6",
             "xrep 0 iaux_core vb_aux aux_replica",
             "raoff vb_aux 0 1e12",
             # the auxiliary gate's offset follows the main one's: equal gate offsets
             "vpm vbm_core vb_main 0", "epa vba_core vb_aux vbm_core vb_main 1",
             "xcore vdd 0 rf_in rf_out vbm_core vb_casc vba_core vb_bleed out ds_core",
             "rload rf_out 0 200", "cload rf_out 0 150f",
             "rhold out hold 1e12", "vhold hold 0 0"]
    lines += bl.logic_sources(vdd, ["trial", "trial_b", "sensor_en"] + [f"code{b}" for b in range(6)]
                              + [f"code{b}_b" for b in range(6)])
    return lines


def dc_crossing(vdd, workdir_tag, codes=CODES):
    """The core's DC g3 at every code: out held at its quiescent voltage, equal gate offsets."""
    offsets = np.arange(-SPAN, SPAN + STEP / 2, STEP)
    lines = core_lines(vdd) + ["rsrc rf_in 0 50", ".control", "set num_threads=1", "set numdgt=12",
                               "option reltol=1e-5 abstol=1e-13 vntol=1e-8 itl1=300 itl2=300 rshunt=1e12",
                               bl.set_logic("trial_b", 1, vdd), bl.set_logic("trial", 0, vdd)]
    # one DC sweep a code, each point starting from the last: a cold operating
    # point at every offset cost five times as long and gave the same g3
    for code in codes:
        lines += bl.set_code(code, vdd)
        lines += ["alter rhold=1e12", "op", "let vq = v(out)", "alter vhold dc = vq", "alter rhold = 1e-3",
                  f"dc vpm {-SPAN} {SPAN + STEP / 4} {STEP}", "let icore = -i(vhold)",
                  f"wrdata dc_{workdir_tag}_{code}.txt icore", "destroy all"]
    lines.append(".endc")
    bl.run_deck(f"dc_{workdir_tag}", "\n".join(lines))
    g3 = []
    for code in codes:
        data = np.loadtxt(bl.workdir() / f"dc_{workdir_tag}_{code}.txt", ndmin=2)
        if data.shape != (len(offsets), 2) or np.max(np.abs(data[:, 0] - offsets)) > STEP / 100:
            raise bl.BenchError(f"the g3 sweep at code {code} is not the {len(offsets)} offsets asked for")
        g3.append(np.polyfit(data[:, 0], data[:, 1], 5)[-4])
    return np.array(g3)


def tone_run(vdd, name, f1, f2, extra):
    """IM3 phasors at every code and with M3 off, one deck."""
    window = (2 if f1 >= 1e9 else 1) / (f2 - f1)
    stop = SETTLE + window + 0.2e-9
    step = 2e-12 if f1 >= 1e9 else 10e-12
    amplitude = stage.tone_emf()
    lines = core_lines(vdd) + [f"vtone1 emf_mid 0 dc 0 sin(0 {amplitude} {f1})",
                               f"vtone2 emf emf_mid dc 0 sin(0 {amplitude} {f2})", f"rsrc emf rf_in {stage.RS}"]
    lines += extra
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              bl.set_logic("trial_b", 1, vdd), bl.set_logic("trial", 0, vdd)]
    for code in CODES + ("off",):
        if code == "off":
            lines += bl.set_code(32, vdd) + ["alter raoff=1"]
        else:
            lines += bl.set_code(code, vdd)
        lines += [f"tran {step} {stop} 0 {step}", f"wrdata {name}_{code}.txt v(rf_in) v(rf_out)", "destroy all"]
    lines.append(".endc")
    bl.run_deck(name, "\n".join(lines))
    results = {}
    for code in CODES + ("off",):
        table = waveform.read_wrdata(bl.workdir() / f"{name}_{code}.txt")
        out = twotone.tone_phasors(table.time, table.column("v(rf_out)"), SETTLE, window, f1, f2)
        pin = twotone.tone_phasors(table.time, table.column("v(rf_in)"), SETTLE, window, f1, f2)
        # IM3 phasors referred to the tones' phases, so that they add as the g3 terms do
        low = out[2] / (out[0] ** 2 * np.conj(out[1])) * abs(out[0]) ** 2 * abs(out[1])
        high = out[3] / (out[1] ** 2 * np.conj(out[0])) * abs(out[1]) ** 2 * abs(out[0])
        reference = min(abs(out[0]), abs(out[1]))
        gain = min(abs(out[0]) / abs(pin[0]), abs(out[1]) / abs(pin[1]))
        results[code] = (low / reference, high / reference, 20 * np.log10(gain))
    return results


def residual(g3, results, product):
    """IM3 against DC g3 as a complex line: the residual at the crossing, in and out of phase."""
    values = np.array([results[code][product] for code in CODES])
    matrix = np.vstack([np.ones_like(g3), g3]).T.astype(complex)
    (alpha, beta), *_ = np.linalg.lstsq(matrix, values, rcond=None)
    off_equivalent = (results["off"][product] - alpha) / beta
    ratio = (alpha / beta) / abs(off_equivalent)
    improvement = 20 * np.log10(abs(results["off"][product]) / abs(alpha))
    return improvement, ratio.real, ratio.imag


def db(value):
    return 20 * np.log10(abs(value))


def run():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="doc/records")
    args = parser.parse_args()
    corner, vdd, _ = bl.corner()
    g3 = dc_crossing(vdd, corner)
    crossings = [CODES[i] + (CODES[i + 1] - CODES[i]) * g3[i] / (g3[i] - g3[i + 1])
                 for i in range(len(CODES) - 1) if np.sign(g3[i]) != np.sign(g3[i + 1])]
    jobs = {key: (f1, f2, []) for key, (f1, f2) in TONE_PAIRS.items()}
    jobs.update({key: (2.0e9, 2.1e9, extra) for key, extra in DIAGNOSTICS.items()})
    with ThreadPoolExecutor(args.jobs) as pool:
        futures = {key: pool.submit(tone_run, vdd, f"paths_{key}", *job) for key, job in jobs.items()}
        results = {key: future.result() for key, future in futures.items()}

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"im3_paths_{corner}.txt"
    revision = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=bl.ROOT, capture_output=True,
                              text=True).stdout.strip() or "unknown"
    view = "ds_core extracted, the rest schematic" if os.environ.get("LABSWEET_EXTRACTED") else "schematic"
    lines = [f"# im3_paths.py at {corner}, revision {revision}, {view}: core, bias, regulator, DAC and",
             "# replica at static codes, -25 dBm per tone from 50 ohm into 200 ohm || 150 fF.",
             "# DC g3 at equal gate offsets, out held.",
             f"# DC crossing at code {crossings[0]:.2f}" if crossings else "# no DC crossing within the codes run",
             "#",
             "# IM3 (worse product, dBc) against code; the last row is M3 off"]
    lines.append("code     " + "  ".join(f"{key:>12s}" for key in jobs) + "     dc_g3_mA_V3")
    for index, code in enumerate(CODES + ("off",)):
        row = "  ".join(f"{max(db(results[key][code][0]), db(results[key][code][1])):12.2f}" for key in jobs)
        g3_text = f"{g3[index] * 1e3:12.2f}" if code != "off" else ""
        lines.append(f"{str(code):8s} {row}   {g3_text}")
    lines += ["", "# residual at the DC crossing: improvement over M3 off (dB), in-phase and quadrature",
              "# parts in units of the auxiliary-off g3, for the lower and upper products"]
    for key in jobs:
        low = residual(g3, results[key], 0)
        high = residual(g3, results[key], 1)
        lines.append(f"{key:12s} lower {low[0]:6.2f} dB {low[1]:+.3f} {low[2]:+.3f}j   "
                     f"upper {high[0]:6.2f} dB {high[1]:+.3f} {high[2]:+.3f}j")
    lines.append(f"# tone gain at 2.0 GHz, code 32: {results['2g0'][32][2]:.2f} dB")
    path.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if crossings:
        bl.figure("dc_crossing_code", crossings[0])
    worst = min(min(residual(g3, results["2g0"], 0)[0], residual(g3, results["2g0"], 1)[0]), 99)
    bl.figure("improvement_2g0_db", worst)


if __name__ == "__main__":
    bl.main(run)
