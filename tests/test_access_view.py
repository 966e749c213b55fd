import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "access_view.py"
CASES = ROOT / "tests" / "cases" / "access_view"

spec = importlib.util.spec_from_file_location("access_view", SCRIPT)
access_view = importlib.util.module_from_spec(spec)
spec.loader.exec_module(access_view)


def array_lines(case):
    found = access_view.subcircuits(access_view.joined_lines((CASES / case).read_text()))
    return found["devnap_array"]


def names(lines):
    return {line.split()[0] for line in lines}


# REDUCTION

def test_far_row_and_columns_keep_their_cells():
    kept, removed, summary = access_view.reduce_array(array_lines("array_2x4.spice"), 1, (2, 3))

    # tiles (0, 0) and (0, 1) lose their latches, X0 to X3 and X6 to X9
    assert sorted(removed) == ["X0", "X1", "X2", "X3", "X6", "X7", "X8", "X9"]
    assert summary == {"rows": 2, "columns": 4, "whole_tiles": 6, "load_tiles": 2,
                       "devices": 40, "removed": 8, "parasitics": 10}
    assert {"X4", "X5", "X10", "X11"} <= names(kept)
    assert {f"Cw{index}" for index in range(10)} <= names(kept)
    assert "Cw9 wl0 wl1 3.1e-17" in kept
    assert kept[0].startswith(".subckt devnap_array bl0")
    assert kept[-1].startswith(".ends")


def test_near_row_and_columns():
    _, removed, summary = access_view.reduce_array(array_lines("array_2x4.spice"), 0, (0, 1))
    assert sorted(removed, key=lambda name: int(name[1:])) == [
        "X36", "X37", "X38", "X39", "X42", "X43", "X44", "X45"]
    assert summary["load_tiles"] == 2


def test_whole_view_when_every_column_is_kept():
    kept, removed, summary = access_view.reduce_array(array_lines("array_2x4.spice"), 0, (0, 1, 2, 3))
    assert removed == []
    assert summary["devices"] == 48


def test_production_view_lies_in_the_drawn_array():
    assert access_view.CRITICAL_ROW == 15
    assert access_view.CRITICAL_COLUMNS == (14, 15)


# BAD INPUT

def test_missing_pull_down_fails():
    with pytest.raises(access_view.ViewError, match=r"\(0, 3\) has 3 latch"):
        access_view.reduce_array(array_lines("missing_pull_down.spice"), 1, (2, 3))


def test_unknown_element_fails():
    with pytest.raises(access_view.ViewError, match="unexpected line"):
        access_view.reduce_array(array_lines("unknown_element.spice"), 1, (2, 3))


def test_row_outside_array_fails():
    with pytest.raises(access_view.ViewError, match="outside"):
        access_view.reduce_array(array_lines("array_2x4.spice"), 15, (14, 15))


def test_unclosed_subcircuit_fails():
    text = (CASES / "array_2x4.spice").read_text().replace(".ends devnap_array", "")
    with pytest.raises(access_view.ViewError):
        access_view.subcircuits(access_view.joined_lines(text))


# DECK

def test_deck_holds_view_and_bench(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.temp -20\n.param vdd=1.08\n")
    monkeypatch.setattr(access_view, "CRITICAL_ROW", 1)
    monkeypatch.setattr(access_view, "CRITICAL_COLUMNS", (2, 3))
    settings = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": str(CASES / "array_2x4.spice"),
                "SIGNOFF_HEADER": str(header), "PDK_ROOT": os.environ["PDK_ROOT"]}
    summary = access_view.build(settings)

    view = access_view.subcircuits(access_view.joined_lines((tmp_path / "view.spice").read_text()))
    assert names(view["devnap_array"][1:-1]) == names(array_lines("array_2x4.spice")[1:-1]) - {
        "X0", "X1", "X2", "X3", "X6", "X7", "X8", "X9"}
    for block in ("devnap_header", "devnap_control", "devnap_rowdec", "devnap_column",
                  "devnap_senseamp", "sg13g2_buf_8", "sg13g2_dfrbpq_1", "sg13g2_inv_4"):
        assert block in view
    assert summary["devices"] == 40

    deck = (tmp_path / "run.sp").read_text().split("\n")
    assert deck[1:4] == ["* ss", ".temp -20", ".param vdd=1.08"]
    assert ".include view.spice" in deck
    assert [line for line in deck if line.strip().lower() == ".end"] == [".end"]
    assert not any("$ROOT" in line for line in deck)
    assert any(line.startswith(".tran") for line in deck)


def run_script(tmp_path, netlist, header=True):
    environment = dict(os.environ)
    header_path = tmp_path / "header.spice"
    if header:
        header_path.write_text("* ss\n")
    environment |= {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": str(netlist),
                    "SIGNOFF_HEADER": str(header_path), "SIGNOFF_VDD": "1.08",
                    "SIGNOFF_TEMP": "-20", "SPICE_USERINIT_DIR": str(tmp_path)}
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)


def test_script_fails_on_missing_netlist(tmp_path):
    done = run_script(tmp_path, tmp_path / "absent.spice")
    assert done.returncode != 0
    assert "cannot read" in done.stderr
    assert not (tmp_path / "run.sp").exists()


def test_script_fails_on_missing_header(tmp_path):
    done = run_script(tmp_path, CASES / "array_2x4.spice", header=False)
    assert done.returncode != 0
    assert "header.spice" in done.stderr


def test_script_fails_on_garbled_array(tmp_path):
    done = run_script(tmp_path, CASES / "missing_pull_down.spice")
    assert done.returncode != 0
    assert "not made of 6T cells" in done.stderr
    assert "access_ns" not in done.stdout


def test_script_fails_on_netlist_without_array(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    done = run_script(tmp_path, netlist)
    assert done.returncode != 0
    assert "no .subckt devnap_array" in done.stderr


def test_script_fails_outside_signoff(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr


# NGSPICE LOG

GOOD_LOG = """Doing analysis at TEMP = -20.000000 and TNOM = 27.000000
Warning: singular matrix:  check node n.xdut.xcore.xcolumn0.xmrdb1.nsg13_lv_pmos#NOI
No. of Data Rows : 1335
time_points = 1335
"""


def test_good_log_gives_time_points():
    assert access_view.check_log(GOOD_LOG, "-20", "run.log") == 1335


@pytest.mark.parametrize("extra, message", [
    ("Error: unknown subckt: xdut.xcore.xarray devnap_array\n", "unknown subckt"),
    ("doAnalyses: TRAN:  Timestep too small; time = 5.03e-06\n", "Timestep too small"),
    ("Warning : IC on non-existent node xdut.xcore.xarray.xcell_15_0_q\n", "non-existent node"),
    ("run simulation(s) aborted\n", "aborted"),
])
def test_log_errors_fail(extra, message):
    with pytest.raises(access_view.ViewError, match=message):
        access_view.check_log(GOOD_LOG + extra, "-20", "run.log")


def test_log_at_other_temperature_fails():
    with pytest.raises(access_view.ViewError, match="not 85 C"):
        access_view.check_log(GOOD_LOG, "85", "run.log")


def test_log_without_points_or_analysis_fails():
    with pytest.raises(access_view.ViewError, match="time points"):
        access_view.check_log(GOOD_LOG.replace("time_points = 1335", ""), "-20", "run.log")
    with pytest.raises(access_view.ViewError, match="no analysis"):
        access_view.check_log("time_points = 3\n", "-20", "run.log")
