# ==========================================================================
# benchlib.py    Deck assembly and ngspice runs for command benches
# ==========================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))    # the measurement package
SPICE = Path(os.environ.get("LABSWEET_SPICE") or ROOT / "spice")
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"

# Stand-alone corners, as the locked limits name them
CORNERS = {
    "tt":      ("tt", "nom",  "typical", 1.80,  27),
    "ss_hot":  ("ss", "high", "high",    1.62,  85),
    "ss_cold": ("ss", "high", "high",    1.62, -40),
    "ff_cold": ("ff", "low",  "low",     1.98, -40),
    # crossings outside the locked corners, for stand-alone runs only
    "ff_hot_low":   ("ff", "low",  "low",  1.62,  85),
    "ss_cold_lowrc": ("ss", "low",  "low",  1.62, -40),
    "ff_cold_highrc": ("ff", "high", "high", 1.98, -40),
    "ss_hot_lowrc": ("ss", "low",  "low",  1.62,  85),
    "ff_hot_high":  ("ff", "low",  "low",  1.98,  85),
    "tt_hot_low":   ("tt", "nom",  "typical", 1.62, 85),
}

BLOCKS = ["ds_core", "out_reg", "bias", "aux_dac", "aux_replica", "g3_sensor", "comparator", "logic_io"]


class BenchError(RuntimeError):
    pass


def workdir():
    path = Path(os.environ.get("SIGNOFF_DIR") or os.environ.get("LABSWEET_RUN", "build/run"))
    path.mkdir(parents=True, exist_ok=True)
    return path


def corner():
    name = os.environ.get("SIGNOFF_CORNER") or os.environ.get("LABSWEET_CORNER", "tt")
    vdd = float(os.environ.get("SIGNOFF_VDD") or CORNERS[name][3])
    temp = float(os.environ.get("SIGNOFF_TEMP") or CORNERS[name][4])
    return name, vdd, temp


def header_lines():
    """Models, corner and cells: signoff's files when run under it, else the kit's."""
    if os.environ.get("SIGNOFF_HEADER"):
        return [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    name, vdd, temp = corner()
    process, res, rescap = CORNERS[name][:3]
    cont = PDK / "continuous"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {cont}/parameters_fet_{process}.spice",
              f".include {cont}/parameters_res_{res}.spice",
              f".include {cont}/parameters_cap_{res}.spice"]
    for model in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {cont}/models_{model}.spice")
    lines += [f".include {PDK}/corners/{process}.spice",
              f".include {PDK}/corners/{process}/specialized_cells.spice",
              f".include {PDK}/rescap/res_{rescap}__cap_{rescap}.spice",
              f".include {PDK}/rescap/res_{rescap}__cap_{rescap}__lin.spice",
              f".temp {temp}", f".param vdd={vdd}"]
    # Stand-alone records may take a drawn block's extracted netlist (signoff extract)
    extracted = ROOT / "build" / "extracted"
    for block in BLOCKS:
        drawn = extracted / f"{block}.spice"
        if os.environ.get("LABSWEET_EXTRACTED") and drawn.exists():
            lines.append(f".include {drawn}")
        elif (SPICE / (block + ".spice")).exists():
            lines.append(f".include {SPICE / (block + '.spice')}")
    return lines


def block_text(block):
    """The text of the subcircuit `block` in the netlist this run simulates."""
    if os.environ.get("SIGNOFF_NETLIST"):
        source = Path(os.environ["SIGNOFF_NETLIST"])
    elif os.environ.get("LABSWEET_EXTRACTED") and (ROOT / "build" / "extracted" / f"{block}.spice").exists():
        source = ROOT / "build" / "extracted" / f"{block}.spice"
    else:
        source = SPICE / f"{block}.spice"
    text = source.read_text()
    match = re.search(rf"^\.subckt\s+{block}\b.*?^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError(f"{source} holds no subcircuit {block}")
    return match.group(0)


def internal_node(instance, block, path):
    """The ngspice name of net `path` (dotted, as in the schematic) inside `instance` of
    `block`. An extracted block is flat and names a sub-block's net sub_net, and
    ngspice makes a new, unconnected node of a name that is not there, so a name
    that the netlist does not hold fails the bench."""
    text = block_text(block)
    flat = path.replace(".", "_")
    if "." in path and re.search(rf"\s{re.escape(flat)}\s", text):
        return f"{instance}.{flat}"
    head = path.split(".")[0]
    if "." in path:
        if not re.search(rf"^{re.escape(head)}\s", text, re.MULTILINE | re.IGNORECASE):
            raise BenchError(f"{block} has neither a net {flat} nor an instance {head}")
        return f"{instance}.{path}"
    if not re.search(rf"\s{re.escape(path)}\s", text):
        raise BenchError(f"{block} has no net {path}")
    return f"{instance}.{path}"


# ngspice can report a failed load and run on without the device or the
# sequencer (a d_cosim library that is not found leaves exit status 0), so
# every such message fails the run.
LOAD_FAILURES = re.compile(
    r"failed to load|cannot open shared (library|object)|couldn't be loaded|no entry function"
    r"|could not find a valid modelname|unable to find definition of model|can't find model"
    r"|could not find (include|library) file|unknown subckt|too many parameters for subcircuit"
    r"|mismatched XSPICE/co-simulator",
    re.IGNORECASE)
RUN_FAILURES = re.compile(r"^\s*(Error|Fatal)|Simulation interrupted|singular matrix|Timestep too small")


def run_deck(name, body, timeout=1800, header=True):
    """Write DIR/name.sp, run ngspice on it there, and return its output.

    header=False writes the body alone, for a deck that needs no kit.
    """
    directory = workdir()
    environment = dict(os.environ)
    # the kit's start-up (BSIM nf and W as HSPICE reads them), as under the sign-off
    environment.setdefault("SPICE_USERINIT_DIR", str(ROOT / "benches" / "spiceinit"))
    deck = directory / f"{name}.sp"
    lines = header_lines() if header else []
    deck.write_text(f"* {name}\n" + "\n".join(lines) + "\n" + body.replace("$ROOT", str(ROOT)) + "\n.end\n")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, capture_output=True,
                                stdin=subprocess.DEVNULL, env=environment,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise BenchError(f"{name}: ngspice ran past {timeout} s") from exc
    log = result.stdout + result.stderr
    (directory / f"{name}.log").write_text(log)
    bad = [line.strip() for line in log.splitlines() if LOAD_FAILURES.search(line) or RUN_FAILURES.search(line)]
    if result.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice failed ({result.returncode}): " + "; ".join(bad[:5]))
    return log


def values(log, tag):
    """Lines 'tag name = number' echoed or printed by a deck, as a dict."""
    found = {}
    prefix = rf"{tag}\s+" if tag else ""
    for line in log.splitlines():
        match = re.match(rf"^{prefix}(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def control(*commands):
    """A control block on one thread whose wrdata tables carry one scale and the vector names."""
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *commands, ".endc"]


def figure(name, value, fmt="{:.4g}"):
    print(f"{name} = {fmt.format(value)}")
    sys.stdout.flush()


def logic_sources(vdd, names, resistance=1000):
    """Logic levels for static controls: a DC source behind a resistor for each net."""
    lines = []
    for net in names:
        lines.append(f"v_{net} {net}_drv 0 0")
        lines.append(f"r_{net} {net}_drv {net} {resistance}")
    return lines


def set_logic(net, level, vdd):
    return f"alter v_{net} dc={vdd if level else 0}"


def set_code(code, vdd, suffix=""):
    lines = []
    for bit in range(6):
        level = (code >> bit) & 1
        lines.append(set_logic(f"code{bit}{suffix}", level, vdd))
        lines.append(set_logic(f"code{bit}_b{suffix}", 1 - level, vdd))
    return lines


def deck_folder():
    """The folder of the plain deck that a post script reads, once its log shows every load."""
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR is not set; run the deck through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    log = folder / "run.log"
    if not log.is_file():
        raise BenchError(f"{log} is missing")
    failed = [line.strip() for line in log.read_text().splitlines() if LOAD_FAILURES.search(line)]
    if failed:
        raise BenchError("ngspice did not load everything: " + "; ".join(failed[:5]))
    return folder


def post_main(function, name):
    """Run a post script; a missing, short or garbled vector file fails it."""
    try:
        function()
    except (BenchError, OSError, ValueError) as exc:
        print(f"{name}: {exc}", file=sys.stderr)
        sys.exit(1)


def main(function):
    try:
        function()
    except BenchError as exc:
        print(f"bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
