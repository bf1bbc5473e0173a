# ---------------------------------------------------------------------------
# test_benchlib.py  ngspice load failures in the bench library
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(BENCHES))

import benchlib  # noqa: E402
import stage  # noqa: E402


@pytest.fixture(autouse=True)
def run_folder(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("LABSWEET_RUN", str(tmp_path))
    return tmp_path


def run_case(name):
    return benchlib.run_deck(name, (CASES / f"{name}.cir").read_text(), timeout=60, header=False)


# ------------------------------------------------------------------ load failures
@pytest.mark.parametrize("name, message", [
    ("load_cosim_missing",        "d_cosim failed to load simulation binary"),
    ("load_model_missing",        "could not find a valid modelname"),
    ("load_codemodel_missing",    "couldn't be loaded"),
    ("load_codemodel_undefined",  "unable to find definition of model"),
    ("load_include_missing",      "Could not find include file"),
])
def test_load_failure_fails_the_run(name, message):
    with pytest.raises(benchlib.BenchError, match=message):
        run_case(name)


def test_missing_cosim_library_runs_to_the_end(run_folder):
    # ngspice finishes the transient with status 0, so only the message can fail it
    with pytest.raises(benchlib.BenchError, match=r"ngspice failed \(0\)"):
        run_case("load_cosim_missing")
    log = (run_folder / "load_cosim_missing.log").read_text()
    assert "v(clk)[5] =" in log


def test_clean_deck_passes():
    log = run_case("load_divider")
    assert benchlib.values(log, "")["v(a)"] == pytest.approx(1.2, rel=1e-6)


def test_header_is_the_default(monkeypatch, run_folder):
    monkeypatch.setattr(benchlib, "header_lines", lambda: ["* header line"])
    log = benchlib.run_deck("header", (CASES / "load_divider.cir").read_text(), timeout=60)
    assert "v(a) =" in log
    assert "* header line" in (run_folder / "header.sp").read_text()


# ------------------------------------------------------------------ sequencer library
def test_stage_needs_the_sequencer_library(monkeypatch, tmp_path):
    monkeypatch.setattr(stage, "SEQUENCER", tmp_path / "labsweet_cal_cosim.so")
    with pytest.raises(benchlib.BenchError, match="make cosim"):
        stage.top_lines(1.8)


# ------------------------------------------------------------------ internal nets
@pytest.mark.parametrize("netlist, path, expected", [
    ("netlist_flat_sensor", "xdm.hold", "xfix.xsens.xdm_hold"),
    ("netlist_hier_sensor", "xdm.hold", "xfix.xsens.xdm.hold"),
    ("netlist_flat_sensor", "cg", "xfix.xsens.cg"),
    ("netlist_hier_sensor", "cg", "xfix.xsens.cg"),
])
def test_internal_node_follows_the_netlist(monkeypatch, netlist, path, expected):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / f"{netlist}.spice"))
    assert benchlib.internal_node("xfix.xsens", "g3_sensor", path) == expected


@pytest.mark.parametrize("netlist, path", [
    ("netlist_flat_sensor", "xda.hold"),
    ("netlist_hier_sensor", "xda.hold"),
    ("netlist_flat_sensor", "olev"),
])
def test_internal_node_missing_fails(monkeypatch, netlist, path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / f"{netlist}.spice"))
    with pytest.raises(benchlib.BenchError):
        benchlib.internal_node("xfix.xsens", "g3_sensor", path)
