# ==========================================================================
# model.py    Volterra model fitted at the corner, against the transistors
# ==========================================================================

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib as bl  # noqa: E402
import im3_paths  # noqa: E402
import stage  # noqa: E402
from labsweet import twotone, waveform  # noqa: E402
from labsweet import volterra as vt  # noqa: E402

# ------------------------------------------------------------ fit grid
NODES        = ("rf_in", "gate_m", "gate_a", "mid", "gate_c", "out", "fb", "rf_out")
GATE_SPAN    = 0.024
GATE_STEP    = 0.004
MID_SPAN     = 0.024
MID_STEP     = 0.006
OUT_SPAN     = 0.080
OUT_STEP     = 0.016
CASCODE_OFFSETS = (-0.024, -0.016, -0.008, 0.0, 0.008, 0.016, 0.024)
DEGREE       = 5
AC_POINTS    = 50                   # 0.1 to 5.0 GHz in 0.1 GHz steps
AC_START     = 0.1e9
AC_STOP      = 5.0e9
FIT_TOLERANCE = 0.01

# ------------------------------------------------------------ transistor run
SETTLE       = 10e-9
WINDOW       = 20e-9                # two periods of the tone spacing
STEP         = 2e-12

# ------------------------------------------------------------ model figures and records
BAND_POINTS  = np.linspace(stage.BAND[0], stage.BAND[1], 22)
POWERS_DBM   = np.arange(-40.0, -9.5, 1.0)
# The admittances are fitted from 0.1 GHz up, so a record's tones are never
# closer than 100 MHz; the 20 and 50 MHz spacings of im3_paths fall below it.
SPACING      = 0.1e9
CODE_TONES   = (0.3e9, 1.0e9, 2.0e9)


def net(node):
    if node in ("rf_in", "out", "rf_out"):
        return node
    if node == "bleed":
        return "vb_bleed"
    return bl.internal_node("xcore", "ds_core", node)


def fixture(vdd):
    """The core with its bias, regulator, DAC and replica, every node held behind a switch resistor.

    The load is taken out, because the model adds it. Each held node has a
    series pair: vq_ carries the operating point and vs_ the sweep offset and
    the AC drive, so that the sweeps need no absolute values."""
    lines = im3_paths.core_lines(vdd)
    for element in ("rload rf_out 0 200", "cload rf_out 0 150f"):
        if element not in lines:
            raise bl.BenchError(f"the core fixture no longer holds '{element}'")
        lines.remove(element)
    for node in NODES + ("bleed",):
        lines += [f"rh_{node} {net(node)} h_{node} 1e12 noisy=0", f"vq_{node} h_{node} k_{node} dc 0",
                  f"vs_{node} k_{node} 0 dc 0 ac 0"]
    # holder currents as voltages for .noise, in both signs for the sums of pairs
    for node in NODES:
        lines += [f"hn_{node} n_{node} 0 vs_{node} 1", f"hp_{node} p_{node} 0 vs_{node} -1"]
    return lines


NOISE_PAIRS = [(first, None) for first in NODES] + [(first, second) for index, first in enumerate(NODES)
                                                   for second in NODES[index + 1:]]


def state_commands(vdd, tag, code, noise=False):
    """Operating point, DC sweeps and the admittance matrix at one code ('off': M3 off)."""
    held = NODES + ("bleed",)
    probes = " ".join(f"v({net(node)})" for node in ("gate_m", "gate_a", "mid", "gate_c", "out"))
    currents = "i(vs_mid) i(vs_out)"
    lines = bl.set_code(32 if code == "off" else code, vdd)
    lines.append(f"alter raoff = {1 if code == 'off' else 1e12}")
    lines += [f"alter rh_{node} = 1e12" for node in held]
    lines.append("op")
    for node in held:
        lines += [f"let q_{node} = v({net(node)})", f"alter vq_{node} dc = q_{node}",
                  f'echo "op {tag}_{node} = $&q_{node}"']
    lines += [f"alter rh_{node} = 1e-3" for node in held]

    # main and auxiliary gates against mid
    for name, gate in (("main", "gate_m"), ("aux", "gate_a")):
        lines += [f"dc vs_{gate} {-GATE_SPAN} {GATE_SPAN + GATE_STEP / 4} {GATE_STEP} "
                  f"vs_mid {-MID_SPAN} {MID_SPAN + MID_STEP / 4} {MID_STEP}",
                  f"wrdata {tag}_{name}.txt {probes} {currents}", f"alter vs_{gate} dc = 0", "alter vs_mid dc = 0"]

    # cascode: gate, mid and out
    for index, offset in enumerate(CASCODE_OFFSETS):
        lines += [f"alter vs_gate_c dc = {offset}",
                  f"dc vs_mid {-MID_SPAN} {MID_SPAN + MID_STEP / 4} {MID_STEP} "
                  f"vs_out {-OUT_SPAN} {OUT_SPAN + OUT_STEP / 4} {OUT_STEP}",
                  f"wrdata {tag}_cascode{index}.txt {probes} {currents}", "alter vs_mid dc = 0", "alter vs_out dc = 0"]
    lines.append("alter vs_gate_c dc = 0")

    # admittance matrix, one driven node a run; the regulator drives the bleeder's gate again
    lines.append("alter rh_bleed = 1e12")
    for node in NODES:
        lines += [f"alter vs_{node} acmag = 1", f"ac lin {AC_POINTS} {AC_START} {AC_STOP}",
                  f"wrdata {tag}_ac_{node}.txt " + " ".join(f"i(vs_{other})" for other in NODES),
                  f"alter vs_{node} acmag = 0"]

    # short-circuit noise currents, a node or the sum of two a run. ngspice
    # leaves the integrated noise as the current plot, so the spectrum is the
    # previous one, and every other plot is destroyed first to keep it so.
    lines.append("destroy all")
    if noise:
        for first, second in NOISE_PAIRS:
            output = f"v(n_{first})" if second is None else f"v(n_{first},p_{second})"
            lines += [f"noise {output} vs_rf_in lin {len(BAND_POINTS)} {stage.BAND[0]} {stage.BAND[1]}",
                      "setplot previous", f"wrdata {tag}_noise_{first}_{second}.txt onoise_spectrum",
                      "destroy all"]
    return lines


def fit_deck(vdd, name, codes, noise=()):
    lines = fixture(vdd)
    lines += bl.control("set numdgt=12",
                        "option reltol=1e-5 abstol=1e-13 vntol=1e-8 itl1=300 itl2=300",
                        bl.set_logic("trial_b", 1, vdd), bl.set_logic("trial", 0, vdd),
                        *[line for code in codes
                          for line in state_commands(vdd, f"{name}_{code}", code, code in noise)])
    log = bl.run_deck(name, "\n".join(lines))
    return bl.values(log, "op")


# ------------------------------------------------------------ reading
def table(path):
    """A wrdata table by column name; a complex vector takes two columns of one name."""
    if not path.is_file():
        raise bl.BenchError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    header = lines[0].split()
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as exc:
        raise bl.BenchError(f"{path.name} holds a line that is not numbers") from exc
    if data.size == 0 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise bl.BenchError(f"{path.name} is empty, ragged or not finite")
    columns = {}
    for index, name in enumerate(header):
        if name in columns:
            columns[name] = columns[name] + 1j * data[:, index]
        else:
            columns[name] = data[:, index].copy()
    return columns


def offsets(data, operating, tag, nodes):
    return [data[f"v({net(node)})"] - operating[f"{tag}_{node}"] for node in nodes]


def admittance(tag):
    """G, C and L of the held nodes from the AC runs: column j is minus the holders' currents with node j driven."""
    frequency = np.linspace(AC_START, AC_STOP, AC_POINTS)
    size = len(NODES)
    matrix = np.zeros((AC_POINTS, size, size), dtype=complex)
    for column, node in enumerate(NODES):
        data = table(bl.workdir() / f"{tag}_ac_{node}.txt")
        if len(data["frequency"]) != AC_POINTS or np.max(np.abs(data["frequency"] - frequency)) > 1:
            raise bl.BenchError(f"{tag}_ac_{node}.txt is not the {AC_POINTS} frequencies asked for")
        for row, other in enumerate(NODES):
            matrix[:, row, column] = -data[f"i(vs_{other})"]
    omega = 2 * np.pi * frequency
    flat = matrix.reshape(AC_POINTS, -1)
    top = omega[-1] ** 2
    (conductance, loss), *_ = np.linalg.lstsq(np.column_stack([np.ones_like(omega), omega ** 2 / top]),
                                              flat.real, rcond=None)
    loss = loss / top
    capacitance = (omega[:, None] * flat.imag).sum(axis=0) / (omega ** 2).sum()
    fitted = conductance + 1j * omega[:, None] * capacitance + omega[:, None] ** 2 * loss
    # error against the largest current of the same driven node
    scale = np.abs(matrix).max(axis=(0, 1))
    error = np.abs(fitted - flat).reshape(AC_POINTS, size, size).max(axis=0)
    residual = float(np.max(error / scale[None, :]))
    shape = (size, size)
    return conductance.reshape(shape), capacitance.reshape(shape), loss.reshape(shape), residual


def noise_matrices(tag):
    """Short-circuit noise current PSDs: diagonal from single nodes, cross terms from sums of pairs."""
    size = len(NODES)
    spectra = {}
    for first, second in NOISE_PAIRS:
        data = table(bl.workdir() / f"{tag}_noise_{first}_{second}.txt")
        if len(data["frequency"]) != len(BAND_POINTS) or np.max(np.abs(data["frequency"] - BAND_POINTS)) > 1:
            raise bl.BenchError(f"{tag}_noise_{first}_{second}.txt is not the band asked for")
        spectra[(first, second)] = data["onoise_spectrum"] ** 2
    matrix = np.zeros((len(BAND_POINTS), size, size))
    for row, first in enumerate(NODES):
        matrix[:, row, row] = spectra[(first, None)]
    for (first, second), value in spectra.items():
        if second is not None:
            row, column = NODES.index(first), NODES.index(second)
            cross = (value - spectra[(first, None)] - spectra[(second, None)]) / 2
            matrix[:, row, column] = matrix[:, column, row] = cross
    return matrix


def fit_state(tag, operating, temp, noise=False):
    """The model at one operating point."""
    directory = bl.workdir()

    # cascode and output node
    cascode = [table(directory / f"{tag}_cascode{index}.txt") for index in range(len(CASCODE_OFFSETS))]
    merged = {key: np.concatenate([part[key] for part in cascode]) for key in cascode[0]}
    d_gc, d_mid, d_out = offsets(merged, operating, tag, ("gate_c", "mid", "out"))
    i_mid, i_out = merged["i(vs_mid)"], merged["i(vs_out)"]
    # i(vs_mid) = I2 - I1 - I3 and i(vs_out) = h(out) - I2, so their sum holds the
    # drain terms of M1 and M3 in mid and the load's current h in out alone
    total = vt.taylor_fit([d_mid, d_out, d_gc], i_mid + i_out, DEGREE)
    pair_drain = {power: -total[(power, 0, 0)] for power in range(1, DEGREE + 1)}
    load = {power: total[(0, power, 0)] for power in range(1, DEGREE + 1)}
    h_out = sum(value * d_out ** power for power, value in load.items())
    cascode_fit = vt.taylor_fit([d_gc - d_mid, d_out - d_mid, -d_mid], h_out - i_out, DEGREE)

    # main and auxiliary devices against mid; their drain terms cannot be told
    # apart at the shared node, so M1 carries both
    pair = {}
    for name, gate in (("main", "gate_m"), ("aux", "gate_a")):
        data = table(directory / f"{tag}_{name}.txt")
        d_gate, d_mid_pair = offsets(data, operating, tag, (gate, "mid"))
        fit = vt.taylor_fit([d_gate, d_mid_pair], data["i(vs_mid)"], DEGREE)
        pair[name] = {exponents: -value for exponents, value in fit.items() if exponents[0] >= 1}
    for power in range(1, 4):
        pair["main"][(0, power)] = pair_drain[power]
        pair["aux"][(0, power)] = 0.0

    def third_order(coefficients):
        return {exponents: value for exponents, value in coefficients.items() if 1 <= sum(exponents) <= 3}

    m1 = vt.Device("M1", drain="mid", source=None,
                   controls=(vt.Control("vgs", "gate_m"), vt.Control("vds", "mid")),
                   coefficients=third_order(pair["main"]))
    m3 = vt.Device("M3", drain="mid", source=None,
                   controls=(vt.Control("vgs", "gate_a"), vt.Control("vds", "mid")),
                   coefficients=third_order(pair["aux"]))
    m2 = vt.Device("M2", drain="out", source="mid",
                   controls=(vt.Control("vgs", "gate_c", "mid"), vt.Control("vds", "out", "mid"),
                             vt.Control("vbs", None, "mid")),
                   coefficients=third_order(cascode_fit))
    # h(out) is the current into out from RL and the bleeder, a current out of the node
    bleeder = vt.Device("bleeder", drain="out", source=None, controls=(vt.Control("vds", "out"),),
                        coefficients={(power,): -load[power] for power in range(1, 4)})
    devices = (m1, m3, m2, bleeder)

    conductance, capacitance, loss, residual = admittance(tag)
    if residual > FIT_TOLERANCE:
        raise bl.BenchError(f"{tag}: the admittances depart from G + jwC + w^2 L by {residual:.3g} of their scale")
    network = vt.Network(NODES, conductance, capacitance, loss,
                         BAND_POINTS if noise else None, noise_matrices(tag) if noise else None,
                         band=(AC_START, AC_STOP))
    model = vt.Stage(network, devices, "rf_in", "rf_out", stage.RS, 200.0, 150e-15, temp)
    return model, residual


# ------------------------------------------------------------ transistors
def transistor_off(vdd):
    """Two tones on the core with M3 off, as im3_paths.tone_run."""
    amplitude = stage.tone_emf()
    stop = SETTLE + WINDOW + 0.2e-9
    lines = im3_paths.core_lines(vdd) + [
        f"vtone1 emf_mid 0 dc 0 sin(0 {amplitude} {stage.TONE_LOW})",
        f"vtone2 emf emf_mid dc 0 sin(0 {amplitude} {stage.TONE_HIGH})", f"rsrc emf rf_in {stage.RS}"]
    lines += bl.control(bl.set_logic("trial_b", 1, vdd), bl.set_logic("trial", 0, vdd),
                        *bl.set_code(32, vdd), "alter raoff = 1",
                        f"tran {STEP} {stop} 0 {STEP}", "wrdata tones_off.txt v(rf_in) v(rf_out)")
    bl.run_deck("tones_off", "\n".join(lines))
    data = waveform.read_wrdata(bl.workdir() / "tones_off.txt")
    return twotone.analyze_two_tone(data.time, data.column("v(rf_in)"), data.column("v(rf_out)"),
                                    SETTLE, WINDOW, stage.TONE_LOW, stage.TONE_HIGH, rload=200.0)


# ------------------------------------------------------------ paths
PATHS = {
    "direct":        lambda device, kind: device in ("M1", "M3") and kind == "gate",
    "output_swing":  lambda device, kind: kind == "drain",
    "return_100mhz": lambda device, kind: kind == "difference",
    "return_4ghz":   lambda device, kind: kind == "sum",
    "mid_node":      lambda device, kind: device == "M2" and kind in ("gate", "body"),
}


def path_breakdown(result):
    product = result.worse_product
    grouped = {name: 0j for name in PATHS}
    for (device, kind), phasors in result.paths.items():
        owners = [name for name, test in PATHS.items() if test(device, kind)]
        if len(owners) != 1:
            raise bl.BenchError(f"the model's term {device} {kind} belongs to {len(owners)} paths")
        grouped[owners[0]] += phasors[product]
    main = result.paths[("M1", "gate")][product]
    return {name: (value / main, 20 * np.log10(max(abs(value), 1e-300) / result.reference))
            for name, value in grouped.items()}


# ------------------------------------------------------------ records
def write_records(directory, corner, view, models, crossing):
    directory.mkdir(parents=True, exist_ok=True)
    available = twotone.available_power_dbm(stage.tone_emf(), stage.RS)
    head = (f"# Volterra model (labsweet.volterra), not a simulation, written by benches/model.py --records: "
            f"corner {corner}, fitted on the {view} core")
    crossing_model = models[crossing]

    rows = []
    for f1 in np.arange(0.3e9, 2.45e9, SPACING):
        at_code = crossing_model.two_tone(f1, f1 + SPACING, stage.tone_emf())
        off = models["off"].two_tone(f1, f1 + SPACING, stage.tone_emf())
        rows.append(f"{f1 / 1e9:.1f},{(f1 + SPACING) / 1e9:.1f},{at_code.im3_dbc:.2f},"
                    f"{vt.iip3_dbm(available, at_code.im3_dbc):.2f},{off.im3_dbc:.2f},"
                    f"{vt.iip3_dbm(available, off.im3_dbc):.2f}")
    (directory / f"model_im3_frequency_{corner}.csv").write_text(
        "\n".join([head, f"# code {crossing} and M3 off, {available:.1f} dBm available a tone",
                   "f1_ghz,f2_ghz,im3_dbc,iip3_dbm,im3_off_dbc,iip3_off_dbm"] + rows) + "\n")

    rows, intercepts = [], []
    for power in POWERS_DBM:
        emf = np.sqrt(8 * stage.RS * 1e-3 * 10 ** (power / 10))
        result = crossing_model.two_tone(stage.TONE_LOW, stage.TONE_HIGH, emf)
        off = models["off"].two_tone(stage.TONE_LOW, stage.TONE_HIGH, emf)
        intercepts.append((vt.iip3_dbm(power, result.im3_dbc), vt.iip3_dbm(power, off.im3_dbc)))
        rows.append(f"{power:.1f},{result.im3_dbc:.2f},{off.im3_dbc:.2f}")
    (directory / f"model_im3_power_{corner}.csv").write_text(
        "\n".join([head, f"# 2.0/2.1 GHz, code {crossing} and M3 off; extrapolated IIP3 "
                         f"{np.mean([i[0] for i in intercepts]):.2f} dBm at the code, "
                         f"{np.mean([i[1] for i in intercepts]):.2f} dBm with M3 off",
                   "pin_dbm_per_tone,im3_dbc,im3_off_dbc"] + rows) + "\n")

    codes = sorted(key for key in models if key != "off")
    rows = []
    for code in codes:
        values = [models[code].two_tone(f1, f1 + SPACING, stage.tone_emf()).im3_dbc for f1 in CODE_TONES]
        rows.append(f"{code}," + ",".join(f"{value:.2f}" for value in values))
    names = ",".join(f"im3_{f1 / 1e9:.1f}ghz_dbc" for f1 in CODE_TONES)
    pairs = ", ".join(f"{f1 / 1e9:g}/{(f1 + SPACING) / 1e9:g}" for f1 in CODE_TONES)
    (directory / f"model_im3_code_{corner}.csv").write_text(
        "\n".join([head, f"# tones {pairs} GHz, {available:.1f} dBm available a tone; "
                         f"code nearest the DC g3 crossing {crossing}", f"code,{names}"] + rows) + "\n")


# ------------------------------------------------------------ bench
def run():
    parser = argparse.ArgumentParser()
    parser.add_argument("--records", type=Path)
    args = parser.parse_args()
    corner, vdd, temp = bl.corner()

    with ThreadPoolExecutor(max_workers=2) as pool:
        transistors = pool.submit(transistor_off, vdd)
        crossing = stage.code_at_crossing(vdd)
        states = ["off", crossing]
        operating = fit_deck(vdd, "fit", states, noise=(crossing,))
        off = transistors.result()

    models = {}
    residual = 0.0
    for state in states:
        models[state], state_residual = fit_state(f"fit_{state}", operating, temp, noise=state == crossing)
        residual = max(residual, state_residual)

    emf = stage.tone_emf()
    model_off = models["off"].two_tone(stage.TONE_LOW, stage.TONE_HIGH, emf)
    model_code = models[crossing].two_tone(stage.TONE_LOW, stage.TONE_HIGH, emf)
    gain_db = 20 * np.log10(np.abs(models[crossing].gain(BAND_POINTS)))
    s11_db = 20 * np.log10(np.abs(models[crossing].s11(BAND_POINTS)))
    nf_db = models[crossing].noise_figure_db(BAND_POINTS)

    bl.figure("im3_off_dbc_model", model_off.im3_dbc)
    bl.figure("im3_off_dbc", off.im3_dbc)
    bl.figure("im3_off_error_db", abs(model_off.im3_dbc - off.im3_dbc))
    bl.figure("tone_gain_off_db_model", model_off.tone_gain_db)
    bl.figure("tone_gain_off_db", off.tone_gain_db)
    bl.figure("code", crossing, "{:d}")
    bl.figure("gain_min_db", float(gain_db.min()))
    bl.figure("s11_max_db", float(s11_db.max()))
    bl.figure("nf_max_db", float(nf_db.max()))
    bl.figure("im3_code_dbc_model", model_code.im3_dbc)
    for name, (fraction, level) in path_breakdown(model_code).items():
        bl.figure(f"path_{name}_re", fraction.real)
        bl.figure(f"path_{name}_im", fraction.imag)
        bl.figure(f"path_{name}_dbc", level)
    bl.figure("admittance_fit_residual", residual)

    if args.records:
        # the drawn core's extracted netlist numbers its devices, the schematic names M1 xm1
        view = "schematic" if re.search(r"^xm1\s", bl.block_text("ds_core"), re.MULTILINE | re.IGNORECASE) \
            else "extracted"
        codes = list(range(64))
        halves = [codes[0::2], codes[1::2]]
        with ThreadPoolExecutor(max_workers=2) as pool:
            found = [pool.submit(fit_deck, vdd, f"records{index}", half) for index, half in enumerate(halves)]
            for index, (future, half) in enumerate(zip(found, halves)):
                values = future.result()
                for code in half:
                    models[code], _ = fit_state(f"records{index}_{code}", values, temp)
        write_records(args.records, corner, view, models, crossing)


if __name__ == "__main__":
    bl.main(run)
