import importlib.util
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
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


# SENSE-ENABLE MARGIN

VDD = 1.08
PERIOD = 20.0
SAE_RAMP_NS = 0.4
SPLIT_SLOPE = 0.2           # V/ns on the falling side of a sense pair
STEP_NS = 0.005


class MarginBench:
    """Reads 20 ns apart from 10 ns, each bit's split given by its 100 mV time after the edge."""

    def __init__(self, data, split_ns=1.2, sae_ns=1.9):
        self.data = list(data)
        self.split_ns = {(read, bit): split_ns for read in range(len(data)) for bit in range(8)}
        self.sae_ns = [sae_ns] * len(data)
        self.depth = {}             # (read, bit) -> final split in volts, 0.3 unless given
        self.no_sae = set()

    def edge(self, read):
        return 10.0 + PERIOD * read

    def names(self):
        return ["time", "sae"] + [f"sain{bit}" for bit in range(8)] + [f"sainb{bit}" for bit in range(8)]

    def columns(self):
        end = self.edge(len(self.data))
        time = np.round(np.arange(0.0, end + STEP_NS / 2, STEP_NS), 6)
        points = {name: [(0.0, VDD)] for name in self.names()[2:]}
        points["sae"] = [(0.0, 0.0)]
        for read, data in enumerate(self.data):
            edge = self.edge(read)
            if read not in self.no_sae:
                fire = edge + self.sae_ns[read]
                points["sae"] += [(fire - SAE_RAMP_NS / 2, 0.0), (fire + SAE_RAMP_NS / 2, VDD),
                                  (edge + 5.0, VDD), (edge + 5.2, 0.0)]
            for bit in range(8):
                low = "sainb" if (data >> bit) & 1 else "sain"
                depth = self.depth.get((read, bit), 0.3)
                start = edge + self.split_ns[read, bit] - 0.1 / SPLIT_SLOPE
                points[f"{low}{bit}"] += [(start, VDD), (start + depth / SPLIT_SLOPE, VDD - depth),
                                          (edge + 10.0, VDD - depth), (edge + 10.5, VDD)]
        values = []
        for name in self.names()[1:]:
            known = sorted(points[name])
            values.append(np.interp(time, [t for t, _ in known], [v for _, v in known]))
        return time, values

    def waves(self):
        time, values = self.columns()
        return access_view.readback.Waves(self.names(), np.column_stack([time * 1e-9] + values))

    def reads(self):
        return [{"edge_ns": self.edge(read), "op": "read", "addr": 30 + read % 2, "row": 15,
                 "data": data, "phase": "access"} for read, data in enumerate(self.data)]

    def write(self, folder):
        time, values = self.columns()
        np.savetxt(folder / "waves.dat", np.column_stack([time * 1e-9] + values),
                   header=" ".join(self.names()), comments="", fmt="%.9e")
        (folder / "schedule.json").write_text(json.dumps({"period_ns": PERIOD, "accesses": self.reads()}))


def margin(bench):
    return access_view.sense_margin(bench.waves(), bench.reads(), PERIOD, VDD / 2)


def test_margin_known_answer():
    value, where = margin(MarginBench([0xA5]))
    assert value == pytest.approx(0.7, abs=1e-6)
    assert "split 100 mV at 11.200 ns, sae at 11.900 ns" in where


def test_margin_follows_the_data_on_both_sides():
    for data in (0x00, 0xFF, 0x5A):
        value, _ = margin(MarginBench([data], split_ns=1.0, sae_ns=1.35))
        assert value == pytest.approx(0.35, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.7, 0.3), (0.3, 0.7)])
def test_margin_takes_the_worst_read(first, second):
    bench = MarginBench([0xFF, 0x00], sae_ns=2.0)
    for bit in range(8):
        bench.split_ns[0, bit] = 2.0 - first
        bench.split_ns[1, bit] = 2.0 - second
    value, where = margin(bench)
    assert value == pytest.approx(0.3, abs=1e-6)
    assert f"at {10.0 if first < second else 30.0:.3f} ns" in where


@pytest.mark.parametrize("bit, other", [(2, 5), (5, 2)])
def test_margin_takes_the_worst_bit(bit, other):
    bench = MarginBench([0x3C])
    bench.split_ns[0, bit] = 1.5
    bench.split_ns[0, other] = 1.3
    value, where = margin(bench)
    assert value == pytest.approx(0.4, abs=1e-6)
    assert where.startswith(f"smallest sense-enable margin: bit {bit},")


def test_split_after_sense_enable_is_negative():
    bench = MarginBench([0x0F, 0xF0])
    bench.split_ns[1, 6] = 2.3
    value, where = margin(bench)
    assert value == pytest.approx(-0.4, abs=1e-6)
    assert "bit 6, address 31 at 30.000 ns" in where


def test_split_that_never_reaches_100_mv_runs_to_the_cycle_end():
    bench = MarginBench([0xFF, 0xFF])
    bench.depth[0, 3] = 0.08
    value, where = margin(bench)
    assert value == pytest.approx(1.9 - PERIOD, abs=1e-6)
    assert "bit 3" in where and "split never 100 mV" in where


def test_read_without_sense_enable_fails():
    bench = MarginBench([0xFF, 0x00])
    bench.no_sae.add(1)
    with pytest.raises(access_view.readback.FigureError, match="sae does not rise"):
        margin(bench)


def test_split_left_from_the_last_cycle_fails():
    bench = MarginBench([0xFF])
    bench.split_ns[0, 4] = -0.5
    with pytest.raises(access_view.readback.FigureError, match="already split"):
        margin(bench)


def test_margin_report_from_files(tmp_path, capsys):
    MarginBench([0xFF, 0x00], sae_ns=1.75).write(tmp_path)
    assert access_view.report_margin(tmp_path, VDD) == 0
    assert "sae_margin_ns = 0.550" in capsys.readouterr().out


def damaged(tmp_path, change):
    MarginBench([0xFF, 0x00]).write(tmp_path)
    path = tmp_path / change[0]
    if change[1] is None:
        path.unlink()
    else:
        lines = path.read_text().split("\n")
        lines = change[1](lines)
        path.write_text("\n".join(lines))
    return tmp_path


@pytest.mark.parametrize("change, message", [
    (("waves.dat", None), "cannot read"),
    (("schedule.json", None), "cannot read"),
    (("waves.dat", lambda lines: lines[:300] + [lines[300].rsplit(" ", 1)[0]] + lines[301:]), "line 301 has 17 fields"),
    (("waves.dat", lambda lines: [lines[0].replace("sainb3", "sainb33")] + lines[1:]), "lacks the columns sainb3"),
    (("waves.dat", lambda lines: lines[:500] + [lines[500].replace("e", "x", 1)] + lines[501:]), "non-numeric"),
    (("waves.dat", lambda lines: lines[:4000]), "outside the waveform"),
    (("schedule.json", lambda lines: ['{"period_ns": 20.0, "accesses": []}']), "no reads"),
])
def test_margin_report_fails_on_bad_input(tmp_path, capsys, change, message):
    assert access_view.report_margin(damaged(tmp_path, change), VDD) == 1
    captured = capsys.readouterr()
    assert message in captured.err
    assert "sae_margin_ns =" not in captured.out


def test_script_fails_when_the_margin_cannot_be_measured(tmp_path, monkeypatch, capsys):
    damaged(tmp_path, ("waves.dat", lambda lines: [lines[0].replace("sae ", "sea ")] + lines[1:]))
    for name, value in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": "netlist", "SIGNOFF_HEADER": "header",
                        "SIGNOFF_VDD": str(VDD), "SIGNOFF_TEMP": "-20", "PDK_ROOT": "kit",
                        "SPICE_USERINIT_DIR": str(tmp_path)}.items():
        monkeypatch.setenv(name, value)
    summary = {"whole_tiles": 0, "load_tiles": 0, "removed": 0, "parasitics": 0, "devices": 0,
               "macro_devices": 0}
    monkeypatch.setattr(access_view, "build", lambda settings: summary)
    monkeypatch.setattr(access_view, "simulate", lambda folder, temperature: 1)
    monkeypatch.setattr(access_view.subprocess, "run", lambda *args, **kwargs: subprocess.CompletedProcess(args, 0))
    assert access_view.main() == 1
    assert "lacks the columns sae" in capsys.readouterr().err


@pytest.mark.parametrize("printed, code", [("errors = 0\n", 1), ("errors = 32\n", 0), ("", 1)])
def test_margin_left_out_only_with_read_errors(tmp_path, monkeypatch, capsys, printed, code):
    damaged(tmp_path, ("waves.dat", lambda lines: [lines[0].replace("sae ", "sea ")] + lines[1:]))
    for name, value in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": "netlist", "SIGNOFF_HEADER": "header",
                        "SIGNOFF_VDD": str(VDD), "SIGNOFF_TEMP": "-20", "PDK_ROOT": "kit",
                        "SPICE_USERINIT_DIR": str(tmp_path)}.items():
        monkeypatch.setenv(name, value)
    summary = {"whole_tiles": 0, "load_tiles": 0, "removed": 0, "parasitics": 0, "devices": 0,
               "macro_devices": 0}
    monkeypatch.setattr(access_view, "build", lambda settings: summary)
    monkeypatch.setattr(access_view, "simulate", lambda folder, temperature: 1)
    monkeypatch.setattr(access_view.subprocess, "run",
                        lambda *args, **kwargs: subprocess.CompletedProcess(args, 0, stdout=printed, stderr=""))
    assert access_view.main() == code
    assert "sae_margin_ns =" not in capsys.readouterr().out
