# ==========================================================================
# sensor_split.py    Mismatch split of the sensed crossing, Pelgrom estimate
# ==========================================================================

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib as bl  # noqa: E402
import sweep  # noqa: E402

STEP_VOLTS = 1e-3     # threshold step of a device group
STEP_RESISTOR = 0.01  # relative step of a resistor
MODELS = bl.PDK / "continuous"

# Device groups: label, term of the split, side (core g3 or sensor decision),
# model, W and L of one device (um), instance paths. A group whose devices share
# one node moves together, so its sigma is that of one device over sqrt(count).
CORE = [("core M1", "core pair", "xfix.xcore.xm1", "nfet_01v8", 240, 0.18),
        ("core M3", "core M3 against aux_replica", "xfix.xcore.xm3", "nfet_01v8", 360, 0.2),
        ("core M2", "core pair", "xfix.xcore.xm2", "nfet_01v8", 300, 0.15),
        ("core bleeder", "core pair", "xfix.xcore.xmbl", "pfet_01v8", 420, 0.3)]
SLICE = [("xm1", "nfet_01v8", 20, 0.18), ("xm3", "nfet_01v8", 30, 0.2),
         ("xm2", "nfet_01v8", 25, 0.15)]
SENSOR = [("drain-hold P", "drain hold", "xfix.xsens.xcgp", "nfet_03v3_nvt", 400, 0.9),
          ("drain-hold N", "drain hold", "xfix.xsens.xcgn", "nfet_03v3_nvt", 400, 0.9),
          ("drain-hold diode", "drain hold", "xfix.xsens.xcgd", "nfet_03v3_nvt", 5, 0.9),
          ("diode mirror in", "drain hold", "xfix.xsens.xucd", "pfet_01v8_lvt", 800, 2),
          ("diode mirror out", "drain hold", "xfix.xsens.xucg", "pfet_01v8_lvt", 40, 2),
          ("diode level shift", "drain hold", "xfix.xsens.xucl", "pfet_01v8_lvt", 40, 0.5),
          ("P mirror in", "P mirror", "xfix.xsens.xmpp", "pfet_01v8_lvt", 600, 1),
          ("P mirror out", "P mirror", "xfix.xsens.xmpn", "pfet_01v8_lvt", 600, 1),
          ("P level shift", "P mirror", "xfix.xsens.xlsp", "pfet_01v8_lvt", 400, 0.5),
          ("main source 1", "ladder current", "xfix.xsens.xdm.xpsrc1", "pfet_01v8", 64, 4),
          ("main source 2", "ladder current", "xfix.xsens.xdm.xpsrc2", "pfet_01v8", 64, 4),
          ("aux source 1", "ladder current", "xfix.xsens.xda.xpsrc1", "pfet_01v8", 64, 4),
          ("aux source 2", "ladder current", "xfix.xsens.xda.xpsrc2", "pfet_01v8", 64, 4)]
RESISTORS = ([(f"main ladder {index}", "ladder taps", f"xfix.xsens.xlm.xr{index}", 14, 75.6) for index in range(1, 7)]
             + [(f"aux ladder {index}", "ladder taps", f"xfix.xsens.xla.xr{index}", 14, 75.6) for index in range(1, 7)])
DAC_UNIT = ("pfet_01v8", 24, 2)


def matching():
    """The kit's matching constants, read from its global model parameters."""
    text = (MODELS / "models_global.spice").read_text()
    found = dict(re.findall(r"^\+\s*sw_mm_(\w+)\s*=\s*([-+0-9.eE]+)", text, re.M))
    try:
        return {"nfet_01v8": float(found["vth0_sky130_fd_pr__nfet_01v8"]),
                "nfet_01v8_lvt": float(found["vth0_sky130_fd_pr__nfet_01v8_lvt"]),
                "nfet_03v3_nvt": float(found["vth0_sky130_fd_pr__nfet_01v8_nat"]),
                "pfet_01v8": float(found["vth0_sky130_fd_pr__pfet_01v8"]),
                "pfet_01v8_lvt": float(found["vth0_sky130_fd_pr__pfet_01v8_lvt"]),
                "res_generic_po": float(found["sky130_fd_pr__res_generic_po"])}
    except KeyError as exc:
        raise bl.BenchError(f"matching constant {exc} not found in the kit") from exc


def sigma_vt(constants, model, w, l):
    """One device's threshold sigma, with the geometry factors of the kit's cards."""
    area = np.sqrt(w * l)
    if model == "nfet_01v8":
        factor = (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
        return constants[model] * factor / area
    if model == "nfet_03v3_nvt":
        return 1.37 * constants[model] * (0.026 * 10 / w + 0.974) / area
    return constants[model] / area


def dac_units():
    """Sense-side unit pfets of the DAC, by instance path."""
    paths = []

    def walk(prefix, cell):
        if cell == "dac_unit":
            paths.extend([f"{prefix}.xps1", f"{prefix}.xps2"])
        elif cell == "dac_half":
            paths.extend([f"{prefix}.xps{index}" for index in range(1, 5)])
        else:
            half = {"dac_x2": "dac_unit", "dac_x4": "dac_x2", "dac_x8": "dac_x4",
                    "dac_x16": "dac_x8", "dac_x32": "dac_x16"}[cell]
            walk(f"{prefix}.x1", half)
            walk(f"{prefix}.x2", half)

    for name, cell in (("xb1", "dac_x2"), ("xb2", "dac_unit"), ("xb3", "dac_half"), ("xh", "dac_half"),
                       ("xc0", "dac_unit"), ("xc1", "dac_x2"), ("xc2", "dac_x4"), ("xc3", "dac_x8"),
                       ("xc4", "dac_x16"), ("xc5", "dac_x32")):
        walk(f"xfix.xdac.{name}", cell)
    return paths


def device(path, model):
    return f"@m.{path}.msky130_fd_pr__{model}[delvto]"


def resistor(path):
    return f"@r.{path}.rsky130_fd_pr__res_generic_po[resistance]"


def shifted(handles, tag, step, relative):
    """Control lines that store, step and later restore a group of parameters."""
    keep, step_lines, restore = ["setplot const"], [], []
    for index, handle in enumerate(handles):
        name = f"keep_{tag}_{index}"
        keep.append(f"let {name} = {handle}")
        value = f"{name} * {1 + step}" if relative else f"{name} + {step}"
        step_lines.append(f"alter {handle} = {value}")
        restore.append(f"alter {handle} = {name}")
    return keep, step_lines, restore


def run():
    name, vdd, _ = bl.corner()
    constants = matching()
    directory = bl.workdir()

    # crossing of the core, then its neighbourhood
    log = bl.run_deck("split_core", sweep.deck(vdd, 1.0, 1.0, sensor=False))
    g3 = sweep.core_g3(directory)
    points = sweep.crossing(np.arange(64), g3)
    if not points:
        raise bl.BenchError("the core's g3 does not cross within codes 0 to 63")
    code = int(round(min(62, max(1, points[0]))))

    groups = []
    for label, term, path, model, w, l in CORE:
        groups.append((label, term, "core", [device(path, model)], sigma_vt(constants, model, w, l), False))
    groups.append(("aux_replica", "core M3 against aux_replica", "core",
                   [device(f"xfix.xrep.xmr{index}", "nfet_01v8") for index in range(1, 4)],
                   sigma_vt(constants, "nfet_01v8", 360, 0.2) / np.sqrt(3), False))
    groups.append(("sensor replica", "slices' M3 against the sensor's replica", "sensor",
                   [device(f"xfix.xsens.xmra{index}", "nfet_01v8") for index in range(1, 7)],
                   sigma_vt(constants, "nfet_01v8", 360, 0.2) / np.sqrt(6), False))
    for unit in range(1, 9):
        for part, model, w, l in SLICE:
            term = "slices' M3 against the sensor's replica" if part == "xm3" else "slices"
            groups.append((f"slice {unit} {part}", term, "sensor", [device(f"xfix.xsens.xu{unit}.{part}", model)],
                           sigma_vt(constants, model, w, l), False))
    for part, model, w, l in SLICE:
        groups.append((f"level slice {part}", "drain hold", "sensor", [device(f"xfix.xsens.xlev.xul.{part}", model)],
                       sigma_vt(constants, model, w, l), False))
        groups.append((f"hold slice {part}", "drain hold", "sensor", [device(f"xfix.xsens.xuc.{part}", model)],
                       sigma_vt(constants, model, w, l), False))
    for label, term, path, model, w, l in SENSOR:
        groups.append((label, term, "sensor", [device(path, model)], sigma_vt(constants, model, w, l), False))
    for label, term, path, w, l in RESISTORS:
        groups.append((label, term, "sensor", [resistor(path)], constants["res_generic_po"] / np.sqrt(w * l), True))
    # Every sense-side pfet steps together; the units that are on at the crossing
    # set the output, so one pfet's sigma is divided by the root of their count
    # (two pfets a unit on the sense side, one on the core side, which adds its own).
    units_on = code + 4
    groups.append(("DAC sense output", "DAC units", "sensor", [device(path, DAC_UNIT[0]) for path in dac_units()],
                   sigma_vt(constants, *DAC_UNIT) * np.sqrt(1 / (2 * units_on) + 1 / units_on), False))

    control = sweep.settle(vdd)
    for neighbour in (code - 1, code, code + 1):
        control += sweep.core_sweep(vdd, neighbour, f"n{neighbour}")
        control += sweep.sensor_states(vdd, neighbour, f"n{neighbour}")
    for index, (label, term, side, handles, sigma, relative) in enumerate(groups):
        keep, step_lines, restore = shifted(handles, index, STEP_RESISTOR if relative else STEP_VOLTS, relative)
        control += keep + step_lines
        control += (sweep.core_sweep(vdd, code, f"g{index}") if side == "core"
                    else sweep.sensor_states(vdd, code, f"g{index}"))
        control += restore
    control.append(".endc")
    log = bl.run_deck("split", "\n".join(sweep.netlist(vdd, 1.0, 1.0) + control))
    found = bl.values(log, "")

    def decision(tag):
        try:
            state = {key: found[f"sensor_{key}_{tag}"] for key in sweep.STATES}
        except KeyError as exc:
            raise bl.BenchError(f"sense current missing: {exc}") from exc
        return -((state["p2"] - state["m2"]) - 2 * (state["p1"] - state["m1"]))

    def core(tag):
        data = np.loadtxt(directory / f"core_{tag}.txt")
        return np.polyfit(data[:, 0], data[:, 1], 5)[-4]

    core_slope = (core(f"n{code + 1}") - core(f"n{code - 1}")) / 2
    sensor_slope = (decision(f"n{code + 1}") - decision(f"n{code - 1}")) / 2
    core_base, sensor_base = core(f"n{code}"), decision(f"n{code}")

    # error = sensed crossing - core crossing, per unit step of each group
    terms = {}
    print(f"{'group':28s} {'term':42s} {'LSB/step':>10s} {'sigma':>10s} {'LSB rms':>8s}")
    for index, (label, term, side, handles, sigma, relative) in enumerate(groups):
        if side == "core":
            shift = (core(f"g{index}") - core_base) / core_slope
        else:
            shift = -(decision(f"g{index}") - sensor_base) / sensor_slope
        per_step = shift / (STEP_RESISTOR if relative else STEP_VOLTS)
        contribution = abs(per_step * sigma)
        terms[term] = terms.get(term, 0.0) + contribution ** 2
        unit = "" if relative else " V"
        print(f"{label:28s} {term:42s} {per_step:10.4g} {sigma:9.3g}{unit:2s} {contribution:8.3f}")

    total = np.sqrt(sum(terms.values()))
    bl.figure("split_code", code, "{:d}")
    for term, variance in terms.items():
        bl.figure("split_" + re.sub(r"\W+", "_", term).strip("_").lower() + "_lsb", np.sqrt(variance))
    bl.figure("split_total_lsb", total)


if __name__ == "__main__":
    bl.main(run)
