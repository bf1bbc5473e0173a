# ==========================================================================
# crossings.py    Shortest bench of each block at the range crossings
# ==========================================================================

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib as bl  # noqa: E402

# ss at -40 C and ss_hot_lowrc are locked corners; the others lie outside the
# locked set. Fast and typical silicon at 85 C set the highest crossing code.
CROSSINGS = ["ss_cold", "ss_cold_lowrc", "ss_hot_lowrc", "ff_hot_low", "ff_hot_high", "tt_hot_low",
             "ff_cold_highrc"]

# block: the bench that exercises it soonest
BENCHES = {
    "ds_core, bias":          ["ac"],
    "out_reg":                ["loop"],
    "g3_sensor, aux_dac, aux_replica": ["benches/sweep.py"],
    "comparator, logic_io":   ["benches/cal.py"],
}


def loop_deck(corner):
    """The regulator's loop deck, run stand-alone with the kit's models at the corner."""
    os.environ["LABSWEET_CORNER"] = corner
    text = (bl.ROOT / "benches" / "out_reg_loop.sp").read_text().splitlines()
    body = [line for line in text[1:] if line.strip().lower() != ".end"]
    log = bl.run_deck(f"loop_{corner}", "\n".join(body))
    return {key: value for key, value in bl.values(log, "").items() if key in ("pm_deg", "ugf_hz", "loop_dc_db")}


def plain_deck(name, corner, folder):
    """A plain bench deck and its post script, stand-alone with the kit's models at the corner."""
    os.environ["LABSWEET_CORNER"] = corner
    text = (bl.ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    body = "\n".join(line for line in text[1:] if line.strip().lower() != ".end")
    for folder_name in ("spice", "benches"):
        body = body.replace(f".include {folder_name}/", f".include {bl.ROOT / folder_name}/")
    # the post script reads the deck's log as run.log
    found = bl.values(bl.run_deck("run", body), "")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=corner)
    result = subprocess.run([sys.executable, f"benches/{name}_post.py"], cwd=bl.ROOT, env=environment,
                            capture_output=True, text=True)
    if result.returncode != 0:
        return {"failed": result.stderr.strip().splitlines()[-1] if result.stderr.strip() else "exit 1"}
    found.update(bl.values(result.stdout, ""))
    return found


def script(path, corner, folder):
    environment = dict(os.environ, LABSWEET_CORNER=corner, LABSWEET_RUN=str(folder))
    result = subprocess.run([sys.executable, path], cwd=bl.ROOT, env=environment, capture_output=True, text=True)
    if result.returncode != 0:
        return {"failed": result.stderr.strip().splitlines()[-1] if result.stderr.strip() else "exit 1"}
    return bl.values(result.stdout, "")


def corner_lines(corner):
    """Every block's shortest bench at one corner, as the record's lines."""
    process, res, _, vdd, temp = bl.CORNERS[corner]
    lines = [f"\n## {corner}: {process}, {res} R and C, {vdd} V, {temp} C"]
    for block, benches in BENCHES.items():
        for bench in benches:
            folder = bl.ROOT / "build" / "crossings" / corner / Path(bench).stem
            folder.mkdir(parents=True, exist_ok=True)
            os.environ["LABSWEET_RUN"] = str(folder)
            try:
                if bench == "loop":
                    found = loop_deck(corner)
                elif bench == "ac":
                    found = plain_deck(bench, corner, folder)
                else:
                    found = script(bench, corner, folder)
            except bl.BenchError as exc:
                found = {"failed": str(exc)}
            text = ", ".join(f"{key} {value:.4g}" if isinstance(value, float) else f"{key} {value}"
                             for key, value in found.items())
            lines.append(f"{block:34s} {Path(bench).stem:8s} {text}")
            print(lines[-1], flush=True)
    return lines


def run():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default=",".join(CROSSINGS))
    parser.add_argument("--out", default="doc/records/crossings.txt")
    parser.add_argument("--jobs", type=int, default=1, help="corners run at once, each in its own process")
    args = parser.parse_args()
    corners = args.corners.split(",")
    lines = ["# crossings.py, schematic, stand-alone benches at the crossings of the specification's ranges",
             "# corner: process, resistors and capacitors, supply, temperature"]
    if args.jobs > 1 and len(corners) > 1:
        # one process a corner, since the benches set the corner in the environment
        parts = [bl.ROOT / "build" / "crossings" / f"{corner}.txt" for corner in corners]
        for part in parts:
            part.parent.mkdir(parents=True, exist_ok=True)
        commands = [[sys.executable, __file__, "--corners", corner, "--out", str(part)]
                    for corner, part in zip(corners, parts)]
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = list(pool.map(lambda command: subprocess.run(command, cwd=bl.ROOT), commands))
        for corner, part, result in zip(corners, parts, results):
            if result.returncode != 0:
                raise bl.BenchError(f"the crossings at {corner} failed")
            lines += part.read_text().splitlines()[2:]
        Path(args.out).write_text("\n".join(lines) + "\n")
        return
    for corner in corners:
        lines += corner_lines(corner)
    Path(args.out).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    bl.main(run)
