# ==========================================================================
# sweep.py    DC code sweep: core g3, sensor decision, crossings
# ==========================================================================

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib as bl  # noqa: E402
import stage  # noqa: E402

CODES = range(64)
STEP = 0.004          # gate perturbation step, V at the pin
SPAN = 0.024          # +/- span of the g3 fit
SENSE_CAPACITANCE = 1.0e-12 # comparator sampling capacitors and wiring on the sense node
STATE_TIMES = np.array([4, 8, 12, 16]) * 20e-9   # ends of the four ladder states of a bit
STATE_WEIGHTS = np.array([-1, 1, 2, -2])         # (B - A) - 2 (D - C)
STATES = {"m2": (1, 0), "p2": (1, 1), "m1": (0, 0), "p1": (0, 1)}   # (amp, dir)
CONTROLS = (["en", "en_b", "sen", "sen_b", "trial", "trial_b", "amp", "amp_b", "dir", "dir_b", "az", "az_b",
             "laz", "laz_b"]
            + [f"code{b}" for b in range(6)] + [f"code{b}_b" for b in range(6)])


def hold_nodes():
    """The ladder sinks' sampled gates, by their names in the netlist simulated."""
    return tuple(bl.internal_node("xfix.xsens", "g3_sensor", f"{drive}.hold") for drive in ("xdm", "xda"))


def netlist(vdd, km, ka):
    """The DC fixture with the bench's holding sources and logic levels."""
    hold_m, hold_a = hold_nodes()
    lines = [f".include $ROOT/benches/fixture_dc.spice",
             f"vdd vdd 0 {vdd}", f"vddc vddc 0 {vdd}", "iref vdd iref 20u",
             "rin rf_in 0 50", "rout rf_out 0 200", "vpert vpert 0 dc 0 ac 1", "rsense xfix_sense_free sense 1e9", "vsense xfix_sense_free 0 0",
             "rhold xfix.out hold 1e9", "vhold hold 0 0",
             f"rsinkm {hold_m} sinkm 1e9", "vsinkm sinkm 0 0",
             f"rsinka {hold_a} sinka 1e9", "vsinka sinka 0 0"]
    lines += bl.logic_sources(vdd, CONTROLS)
    lines.append("xfix vdd vddc 0 rf_in rf_out iref vpert sense en en_b sen sen_b "
                 + " ".join(f"code{b}" for b in range(6)) + " " + " ".join(f"code{b}_b" for b in range(6))
                 + f" trial trial_b amp amp_b dir dir_b az az_b laz laz_b vmid dc_fixture km={km} ka={ka}")
    return lines


HELD = ("vq", "hm", "ha", "vs")   # the levels settle() finds and holds, as it prints them


def settle(vdd, held=None):
    """Control lines that set the levels and hold what a calibration samples.
    With held, the levels that an earlier settling printed (HELD, to twelve
    digits) go on the holding sources with no operating point, and the deck ends
    in the same state."""
    hold_m, hold_a = hold_nodes()
    control = [".control", "set num_threads=1", "set numdgt=12", "option reltol=1e-5 abstol=1e-13 vntol=1e-8 itl1=300 itl2=300 rshunt=1e12"]
    for net, level in (("en", 1), ("en_b", 0), ("trial", 0), ("trial_b", 1), ("az", 1), ("az_b", 0),
                       ("amp", 1), ("amp_b", 0), ("dir", 0), ("dir_b", 1)):
        control.append(bl.set_logic(net, level, vdd))
    if held is not None:
        return control + bl.set_code(32, vdd) + [
            f"alter vhold dc = {held['vq']!r}", "alter rhold = 1e-3",
            bl.set_logic("sen", 1, vdd), bl.set_logic("sen_b", 0, vdd),
            f"alter vsinkm dc = {held['hm']!r}", f"alter vsinka dc = {held['ha']!r}",
            "alter rsinkm = 1e-3", "alter rsinka = 1e-3",
            bl.set_logic("laz", 0, vdd), bl.set_logic("laz_b", 1, vdd),
            f"alter vsense dc = {held['vs']!r}", "alter rsense = 1e-3"]
    # The output is held at its quiescent voltage, so the g3 is that of the current
    # into the output node and leaves out the drop across RL.
    control += bl.set_code(32, vdd) + [bl.set_logic("sen", 0, vdd), bl.set_logic("sen_b", 1, vdd), "op",
                                      "let vq = v(xfix.out)", "print vq", "alter vhold dc = vq",
                                      "alter rhold = 1e-3", "destroy all"]
    # A DC analysis cannot hold a sampled gate, so the ladder sinks are sampled in one
    # operating point with ladder_az high, then held at that voltage by the bench.
    control += [bl.set_logic("sen", 1, vdd), bl.set_logic("sen_b", 0, vdd),
                bl.set_logic("laz", 1, vdd), bl.set_logic("laz_b", 0, vdd), "op",
                f"let hm = v({hold_m})", f"let ha = v({hold_a})", "print hm ha",
                "alter vsinkm dc = hm", "alter vsinka dc = ha", "alter rsinkm = 1e-3", "alter rsinka = 1e-3",
                bl.set_logic("laz", 0, vdd), bl.set_logic("laz_b", 1, vdd), "destroy all"]
    # The sense node is held where the copier puts it when it samples, with the ladder
    # centers closed and the ladders at -2d, as in the first cycles of every bit.
    control += ["op", "let vs = v(sense)", "print vs", "alter vsense dc = vs", "alter rsense = 1e-3",
                "destroy all"]
    return control


def core_sweep(vdd, code, tag):
    """The core's current against the gate step at a code, written to core_TAG.txt.
    The sensor is off and its sinks stay held; with the copiers as diodes the DC
    sweeps needed gmin stepping at every point at ff_cold."""
    control = bl.set_code(code, vdd) + [bl.set_logic("sen", 0, vdd), bl.set_logic("sen_b", 1, vdd)]
    # The output is held at its quiescent voltage at this code.
    control += ["alter rhold = 1e9", "op", f"let vq{tag} = v(xfix.out)", f"alter vhold dc = vq{tag}",
                "alter rhold = 1e-3", "destroy all"]
    return control + [f"dc vpert {-SPAN} {SPAN} {STEP}", "let icore = -i(vhold)",
                      f"wrdata core_{tag}.txt icore", "destroy all"]


def sensor_states(vdd, code, tag):
    """The sense current in the four ladder states at a code, printed as sensor_STATE_TAG."""
    control = bl.set_code(code, vdd) + [bl.set_logic("sen", 1, vdd), bl.set_logic("sen_b", 0, vdd)]
    for state, (amp, direction) in STATES.items():
        control += [bl.set_logic("amp", amp, vdd), bl.set_logic("amp_b", 1 - amp, vdd),
                    bl.set_logic("dir", direction, vdd), bl.set_logic("dir_b", 1 - direction, vdd),
                    "op", f"let sensor_{state}_{tag} = i(vsense)", f"print sensor_{state}_{tag}",
                    f"let aux_v{tag}_{state} = v(xfix.iaux_core)", f"print aux_v{tag}_{state}", "destroy all"]
    return control


def deck(vdd, km, ka, sensor=True, codes=CODES, core=True, held=None):
    control = settle(vdd, held)
    for code in codes:
        if core:
            control += core_sweep(vdd, code, code)
        if sensor:
            control += sensor_states(vdd, code, code)
    control += [".endc"]
    # KLU: the same currents to five digits and 2.3 times faster with the drawn
    # sensor at ff_cold (design notes 5.10); the .noise deck keeps the default solver
    return "\n".join([".options klu"] + netlist(vdd, km, ka) + control)


def gain_weights(vdd):
    """k_m and k_a of the core at 1 GHz, from the same netlist."""
    lines = [f"vdd vdd 0 {vdd}", "iref vdd iref 20u", "vsrc src 0 dc 0 ac 1", "rsrc src rf_in 50",
             "rload rf_out 0 200", "cload rf_out 0 150f",
             "xbias vdd 0 iref vdd 0 0 vdd vb_main vb_casc vb_out vp_unit vn_unit vp_dac icomp vmid bias",
             "xreg vdd 0 out vb_out vn_unit vdd vb_bleed out_reg",
             "iaux vdd iauxn 480u", "xrep 0 iauxn vb_aux aux_replica",
             "xcore vdd 0 rf_in rf_out vb_main vb_casc vb_aux vb_bleed out ds_core",
             ".control", "set num_threads=1", "ac lin 1 1e9 1e9",
             "let kmv = mag(v(xcore.gate_m)/v(rf_in))", "let kav = mag(v(xcore.gate_a)/v(rf_in))",
             "echo \"gain km = $&kmv\"", "echo \"gain ka = $&kav\"", ".endc"]
    found = bl.values(bl.run_deck("weights", "\n".join(lines)), "gain")
    return found["km"], found["ka"]


def read_raw(path):
    """Every vector of an ngspice ASCII raw file, by name."""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = [lines[first + index].split()[1] for index in range(count)]
        numbers = " ".join(lines[lines.index("Values:") + 1:]).split()
        table = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    except (StopIteration, ValueError, IndexError) as exc:
        raise bl.BenchError(f"{path} is not a complete ASCII raw file") from exc
    return {name: table[:, index] for index, name in enumerate(names)}


def sense_noise(vdd, km, ka, code):
    """Decision noise in volts rms at the sense node, with its thermal and flicker
    parts, and the node's resistance: an estimate from .noise, since ngspice's
    transient is noiseless. The sense node carries the comparator's capacitors and
    the copier holds its sampled gate, as during a decision. The node's voltage
    noise is weighted by the decision's sampling pattern, (B - A) - 2 (D - C) from
    samples 4 cycles apart, which rejects noise slower than a bit."""
    hold_m, hold_a = hold_nodes()
    copier = bl.internal_node("xfix.xsens", "g3_sensor", "cg")
    lines = netlist(vdd, km, ka)
    lines += [f"rcopier {copier} copier 1e9", "vcopier copier 0 0",
              f"cload sense 0 {SENSE_CAPACITANCE}", "itest 0 sense dc 0 ac 0",
              ".control", "set num_threads=1", "option rshunt=1e12 itl1=300"]
    for net, level in (("en", 1), ("en_b", 0), ("trial", 0), ("trial_b", 1), ("az", 1), ("az_b", 0),
                       ("amp", 1), ("amp_b", 0), ("dir", 0), ("dir_b", 1), ("sen", 1), ("sen_b", 0),
                       ("laz", 1), ("laz_b", 0)):
        lines.append(bl.set_logic(net, level, vdd))
    lines += bl.set_code(code, vdd)
    lines += ["op", f"let hm = v({hold_m})", f"let ha = v({hold_a})",
              "alter vsinkm dc = hm", "alter vsinka dc = ha", "alter rsinkm = 1e-3", "alter rsinka = 1e-3",
              bl.set_logic("laz", 0, vdd), bl.set_logic("laz_b", 1, vdd), "destroy all"]
    lines += ["op", f"let gate = v({copier})", "alter vcopier dc = gate", "alter rcopier = 1e-3",
              bl.set_logic("az", 0, vdd), bl.set_logic("az_b", 1, vdd), "destroy all"]
    lines += ["alter @vpert[acmag] = 0", "alter @itest[acmag] = 1", "ac lin 1 1e4 1e4",
              "let zsense = mag(v(sense))", "print zsense", "destroy all",
              "alter @itest[acmag] = 0", "alter @vpert[acmag] = 1",
              "noise v(sense) vpert dec 10 1e5 1e10 1", "setplot noise1", "set filetype=ascii",
              "write sense_noise.raw", ".endc"]
    log = bl.run_deck("sense_noise", "\n".join(lines))
    found = bl.values(log, "")
    if "zsense" not in found:
        raise bl.BenchError("sense node impedance was not measured")
    vectors = read_raw(bl.workdir() / "sense_noise.raw")
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise bl.BenchError("sense_noise.raw holds no noise spectrum")
    frequency = vectors["frequency"]
    total = vectors["onoise_spectrum"] ** 2
    flicker = sum(values ** 2 for name, values in vectors.items() if name.endswith("1overf"))
    pattern = np.abs(np.exp(-2j * np.pi * np.outer(frequency, STATE_TIMES)) @ STATE_WEIGHTS) ** 2
    integrate = getattr(np, "trapezoid", None) or np.trapz
    parts = [np.sqrt(integrate(density * pattern, frequency)) for density in (total, total - flicker, flicker)]
    return parts + [found["zsense"]]


def crossing(codes, quantity):
    """Fractional code of every sign change, by linear interpolation between
    neighbouring codes (the codes must be a run)."""
    points = []
    for index in range(len(codes) - 1):
        first, second = quantity[index], quantity[index + 1]
        if first == 0 or np.sign(first) != np.sign(second):
            points.append(codes[index] + first / (first - second))
    return points


def coarse_crossings(codes, quantity):
    """Crossings between coarse codes: the root, within its interval, of the
    parabola through the interval's ends and its next code out (the straight
    line where the parabola has no single root there, or only two codes exist)."""
    codes, quantity = np.asarray(codes, dtype=float), np.asarray(quantity, dtype=float)
    points = []
    for index in range(len(codes) - 1):
        first, second = quantity[index], quantity[index + 1]
        if not (first == 0 or np.sign(first) != np.sign(second)):
            continue
        linear = codes[index] + (codes[index + 1] - codes[index]) * first / (first - second)
        inside = []
        if len(codes) >= 3:
            start = index if index + 2 < len(codes) else index - 1
            roots = np.roots(np.polyfit(codes[start:start + 3], quantity[start:start + 3], 2))
            inside = [root.real for root in roots
                      if abs(root.imag) < 1e-12 and codes[index] <= root.real <= codes[index + 1]]
        points.append(inside[0] if len(inside) == 1 else linear)
    return points


def core_g3(directory, codes=CODES):
    g3 = []
    for code in codes:
        data = np.loadtxt(directory / f"core_{code}.txt")
        if data.ndim != 2 or len(data) < 11:
            raise bl.BenchError(f"core sweep at code {code} is short")
        g3.append(np.polyfit(data[:, 0], data[:, 1], 5)[-4])
    return np.array(g3)


def held_levels(vdd, km, ka):
    """The levels settle() holds, from a deck that only settles."""
    found = bl.values(bl.run_deck("settle", deck(vdd, km, ka, sensor=False, codes=[], core=False)), "")
    missing = [name for name in HELD if name not in found]
    if missing:
        raise bl.BenchError("the settling deck printed no " + ", ".join(missing))
    return {name: found[name] for name in HELD}


def sweep_codes(vdd, km, ka, codes, tag, core=True, held=None):
    log = bl.run_deck(tag, deck(vdd, km, ka, codes=codes, core=core, held=held))
    sensor = {key[len("sensor_"):]: value for key, value in bl.values(log, "").items() if key.startswith("sensor_")}
    aux = {key[len("aux_"):]: value for key, value in bl.values(log, "").items() if key.startswith("aux_")}
    try:
        state = {key: np.array([sensor[f"{key}_{code}"] for code in codes]) for key in STATES}
    except KeyError as exc:
        raise bl.BenchError(f"sensor value missing: {exc}") from exc
    return (core_g3(bl.workdir(), codes) if core else None), state, aux


WINDOW = 3          # codes either side of the core's crossing
WIDEN = 4           # codes added toward a crossing still outside
EXTENSIONS = 8      # at most this many widenings


SENSOR_DECKS = 3    # decks that share a batch of sensor codes, side by side


def widening(codes, quantity, falling):
    """The WIDEN codes next to the run toward the crossing that quantity has not
    shown yet, or none once it changes sign; falling says it falls as the code
    rises (the decision does, the core's g3 rises)."""
    if np.any(np.sign(quantity) != np.sign(quantity[0])):
        return []
    if (quantity[0] < 0) != falling:
        return list(range(codes[-1] + 1, min(64, codes[-1] + 1 + WIDEN)))
    return list(range(max(0, codes[0] - WIDEN), codes[0]))


def sensor_states_parallel(vdd, km, ka, batch, tag, held):
    """Sensor states on a batch of codes, split over up to SENSOR_DECKS decks
    that run at once on the held levels of one settling: every state is a cold
    operating point, a few seconds each at ss_cold and ff_cold. Returns the
    states by code."""
    parts = [batch[index::SENSOR_DECKS] for index in range(min(SENSOR_DECKS, len(batch)))]
    with ThreadPoolExecutor(max_workers=len(parts)) as pool:
        runs = [pool.submit(sweep_codes, vdd, km, ka, part, f"{tag}_{index}", False, held)
                for index, part in enumerate(parts)]
        results = [run.result() for run in runs]
    table = {}
    for part, (_, state, _) in zip(parts, results):
        for index, code in enumerate(part):
            table[code] = {key: state[key][index] for key in STATES}
    return table


def sensor_window(vdd, km, ka, core_points, held=None):
    """Sensor states on the codes within WINDOW of the core's crossing, widened
    WIDEN codes at a time toward the side the decision's sign points to until it
    changes sign; held as for settle(). Returns the codes and the states."""
    center = int(round(core_points[0])) if core_points else 32
    batch = list(range(max(0, center - WINDOW), min(64, center + WINDOW + 1)))
    table = {}
    for extension in range(EXTENSIONS + 1):
        table.update(sensor_states_parallel(vdd, km, ka, batch, f"sweep_{extension}", held))
        codes = sorted(table)
        batch = widening(codes, np.array([decision_of(table[c]) for c in codes]), falling=True)
        if not batch:
            break
    codes = sorted(table)
    return np.array(codes), {key: np.array([table[c][key] for c in codes]) for key in STATES}


FINE_MARGIN = 1      # codes either side of the two crossings the coarse pass interpolates


def decision_of(state):
    """The decision current, which falls as the composite g3 rises."""
    return -((state["p2"] - state["m2"]) - 2 * (state["p1"] - state["m1"]))


def sample_window(vdd, km, ka):
    """Core g3 and sensor states of a mismatch sample on the run of codes that
    holds both crossings. A coarse pass every 16 codes interpolates the two
    crossings (both quantities are within a few per cent of straight lines in
    the code, so the estimates fall within about half a code); the fine pass
    takes the codes from FINE_MARGIN below the lower to FINE_MARGIN above the
    higher, and widens toward any crossing still outside (widening), at most
    EXTENSIONS times. Returns the codes, g3 and states."""
    coarse = [0, 16, 32, 48, 63]
    g3, state, _ = sweep_codes(vdd, km, ka, coarse, "sweep_coarse")
    found = coarse_crossings(coarse, g3) + coarse_crossings(coarse, decision_of(state))
    if not found:
        # neither crosses: every code, so the bound printed is the true one
        batch = list(CODES)
    else:
        batch = list(range(max(0, int(np.floor(min(found))) - FINE_MARGIN),
                           min(64, int(np.floor(max(found))) + 2 + FINE_MARGIN)))
    table = {}
    for extension in range(EXTENSIONS + 1):
        g3, state, _ = sweep_codes(vdd, km, ka, batch, "sweep" if extension == 0 else f"sweep_{extension}")
        for index, code in enumerate(batch):
            table[code] = (g3[index], {key: state[key][index] for key in STATES})
        codes = sorted(table)
        g3 = np.array([table[c][0] for c in codes])
        decision = np.array([decision_of(table[c][1]) for c in codes])
        batch = sorted(set(widening(codes, g3, falling=False)) | set(widening(codes, decision, falling=True)))
        if not batch:
            break
    codes = sorted(table)
    return (np.array(codes), np.array([table[c][0] for c in codes]),
            {key: np.array([table[c][1][key] for c in codes]) for key in STATES})


def replica_levels(vdd):
    """The auxiliary replica's gate at codes 0, 1, 62 and 63, from the core's deck."""
    import im3_paths
    lines = im3_paths.core_lines(vdd) + ["rsrc rf_in 0 50", ".control", "set num_threads=1", "set numdgt=12",
                                         bl.set_logic("trial_b", 1, vdd), bl.set_logic("trial", 0, vdd)]
    for code in (0, 1, 62, 63):
        lines += bl.set_code(code, vdd) + ["op", f"let aux_{code} = v(iaux_core)", f"print aux_{code}"]
    found = bl.values(bl.run_deck("replica", "\n".join(lines + [".endc"])), "")
    try:
        return tuple(found[f"aux_{code}"] for code in (0, 1, 62, 63))
    except KeyError as exc:
        raise bl.BenchError(f"replica level missing: {exc}") from exc


def core_figures(points, g3):
    """The figures of the core's g3 over every code."""
    bl.figure("g3_falls", int(np.sum(np.diff(g3) < 0)), "{:d}")
    bl.figure("g3_crossings", len(points), "{:d}")
    bl.figure("g3_code0_ma_v3", g3[0] * 1e3)
    bl.figure("g3_code63_ma_v3", g3[-1] * 1e3)


def run():
    parser = argparse.ArgumentParser()
    parser.add_argument("--core", action="store_true", help="the core's g3 and its crossings alone")
    args = parser.parse_args()
    name, vdd, temp = bl.corner()
    if args.core:
        points, g3 = stage.core_crossing(vdd)
        core_figures(points, g3)
        if points:
            bl.figure("core_crossing_code", points[0])
        return
    # The core's DC g3 is defined at equal gate offsets; the RF weights only show
    # the divider trim k_a / k_m.
    km_rf, ka_rf = gain_weights(vdd)
    km = ka = 1.0
    directory = bl.workdir()
    sample = bool(os.environ.get("SIGNOFF_SEED"))

    if sample:
        # A mismatch sample needs its own core crossing from the same deck, since
        # the draws follow the deck: a coarse pass, then the codes around the
        # two crossings it puts between its points.
        codes, g3, state = sample_window(vdd, km, ka)
    else:
        # With no mismatch the core's g3 at every code comes from the core with
        # its bias, regulator, DAC and replica (stage.core_crossing): the same
        # sweeps in the whole fixture took 12 minutes a code at ff_cold. The
        # crossing search of the calibration benches places the sensor's window
        # and the noise deck's code first, beside one settling of the fixture,
        # so that the 64 code sweeps, the sensor's window, the noise deck and
        # the replica levels, which need nothing from each other, run side by
        # side, each ngspice on one thread.
        with ThreadPoolExecutor(max_workers=2) as pool:
            center_run = pool.submit(stage.crossing_search, vdd)
            held_run = pool.submit(held_levels, vdd, km, ka)
            center, held = center_run.result(), held_run.result()
        near = 32 if center is None else int(min(63, max(0, round(center))))
        with ThreadPoolExecutor(max_workers=4) as pool:
            core_run = pool.submit(stage.core_crossing, vdd)
            window_run = pool.submit(sensor_window, vdd, km, ka, [] if center is None else [center], held)
            noise_run = pool.submit(sense_noise, vdd, km, ka, near)
            replica_run = pool.submit(replica_levels, vdd)
            all_points, g3_all = core_run.result()
            codes, state = window_run.result()
            noise_volts = noise_run.result()
            replica = replica_run.result()
        g3 = g3_all[codes]

    decision = decision_of(state)
    reversal = -(state["p1"] - state["m1"])

    core_points = crossing(codes, g3)
    sensor_points = crossing(codes, decision)
    reversal_points = crossing(codes, reversal)
    np.savetxt(directory / "sweep.csv", np.column_stack([codes, g3, decision, reversal]),
               header="code g3_A_per_V3 decision_A reversal_A", fmt="%.9g")

    if not sample:
        core_points = all_points
        core_figures(core_points, g3_all)
        bl.figure("k_main", km_rf)
        bl.figure("k_aux", ka_rf)
    if core_points:
        bl.figure("core_crossing_code", core_points[0])
    if sensor_points:
        bl.figure("sensor_crossing_code", sensor_points[0])
    if reversal_points:
        bl.figure("reversal_crossing_code", reversal_points[0])
    if core_points and sensor_points:
        bl.figure("sensor_error_lsb", abs(sensor_points[0] - core_points[0]))
    elif core_points:
        # The sensor's decision keeps one sign over the range, so its crossing lies
        # beyond the end that sign points to; the distance to that end is a lower bound.
        print("note: the sensor does not cross within the codes swept; the error printed is a lower bound")
        beyond = codes[-1] if np.all(decision > 0) else codes[0]
        bl.figure("sensor_error_lsb", abs(beyond - core_points[0]))
    else:
        print("sensor_error_lsb not measured: the core's g3 does not cross within codes 0 to 63")

    if sample:
        return

    # inversion coefficient of M3 at code 63, EKV estimate from gm/Id of the replica
    v0, v1, v62, v63 = replica
    unit = 3e-6
    current63 = (3.5 + 63 + 0.5) * unit
    current0 = 4.0 * unit
    nut = (v1 - v0) / np.log((current0 + unit) / current0)
    gm_id = np.log((current63) / (current63 - unit)) / (v63 - v62) if v63 > v62 else float("nan")
    ratio = gm_id * nut
    inversion = ((2 / ratio - 1) ** 2 - 1) / 4 if 0 < ratio < 1 else float("nan")
    bl.figure("inversion_code63", inversion)

    slope = np.median(np.abs(np.diff(decision)))
    bl.figure("sensor_lsb_na", slope * 1e9)
    total, thermal, flicker, resistance = noise_volts
    lsb_volts = slope * resistance
    bl.figure("sense_kohm", resistance * 1e-3)
    bl.figure("sense_lsb_mv", lsb_volts * 1e3)
    bl.figure("noise_lsb_estimate", total / lsb_volts)
    bl.figure("noise_thermal_lsb", thermal / lsb_volts)
    bl.figure("noise_flicker_lsb", flicker / lsb_volts)


if __name__ == "__main__":
    bl.main(run)
