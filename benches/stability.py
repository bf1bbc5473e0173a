# ==========================================================================
# stability.py    Two-port S-parameters and the mu factor
# ==========================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib as bl  # noqa: E402
import stage  # noqa: E402
from labsweet import sparams, waveform  # noqa: E402

BAND = (10e6, 20e9)


def run():
    _, vdd, _ = bl.corner()
    code = stage.code_at_crossing(vdd)
    lines = stage.static_stage(vdd, code)
    lines += ["vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50", "vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50"]
    lines += bl.control(f"sp dec 25 {BAND[0]} {1.25 * BAND[1]}", "wrdata sp.txt S_1_1 S_1_2 S_2_1 S_2_2")
    bl.run_deck("stability", "\n".join(lines))
    table = waveform.read_wrdata(bl.workdir() / "sp.txt", complex_default=True)
    matrix = sparams.two_port(table.column("S_1_1"), table.column("S_1_2"),
                              table.column("S_2_1"), table.column("S_2_2"))
    if len(table.frequency) < 50:
        raise bl.BenchError("too few S-parameter points")
    mu, at = sparams.mu_min(table.frequency, matrix, *BAND)
    bl.figure("code", code, "{:d}")
    bl.figure("mu_min", mu)
    bl.figure("mu_min_ghz", at / 1e9)


if __name__ == "__main__":
    bl.main(run)
