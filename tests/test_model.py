import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import readback  # noqa: E402

VDD = 1.2
PERIOD = 20.0


# CURRENTS AND CLAMP FIT

def test_clamp_fit_known_answer():
    fit = bench.clamp_fit(*bench.read_currents(CASES / "currents.dat"))
    assert fit["clamp_ref_v"] == pytest.approx(0.90)
    assert fit["clamp_na"] == pytest.approx(19.2)
    assert fit["clamp_slope_mv"] == pytest.approx(60 / math.log(19.2 / 3.33))
    assert fit["array_na"] == pytest.approx(5.55)
    assert fit["array_slope_mv"] == pytest.approx(60 / math.log(6.08 / 5.55))
    assert bench.settled_level(fit) == pytest.approx(0.9404, abs=2e-4)


def test_settled_level_balances_both_exponentials():
    volts = np.array([1.0, 0.9, 0.8])
    clamp = 2e-9 * np.exp((0.9 - volts) / 0.05)
    array = 8e-9 * np.exp((volts - 0.9) / 0.4)
    fit = bench.clamp_fit(volts, clamp, array)
    level = bench.settled_level(fit)
    assert 2e-9 * math.exp((0.9 - level) / 0.05) == pytest.approx(8e-9 * math.exp((level - 0.9) / 0.4))
    assert fit["clamp_slope_mv"] == pytest.approx(50)
    assert fit["array_slope_mv"] == pytest.approx(400)


def test_clamp_that_never_balances_fails():
    with pytest.raises(bench.BenchError, match="does not balance"):
        bench.clamp_fit(*bench.read_currents(CASES / "currents_unbalanced.dat"))


def test_garbled_currents_fail():
    with pytest.raises(bench.BenchError, match="line 3"):
        bench.read_currents(CASES / "currents_garbled.dat")


def test_missing_currents_fail(tmp_path):
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.read_currents(tmp_path / "currents.dat")


def test_currents_that_step_up_fail(tmp_path):
    lines = (CASES / "currents.dat").read_text().split("\n")
    path = tmp_path / "currents.dat"
    path.write_text("\n".join([lines[0]] + lines[1:][::-1]))
    with pytest.raises(bench.BenchError, match="step VCELL down"):
        bench.read_currents(path)


# SEGMENT WIDTHS

def test_segment_widths_known_answer():
    widths = bench.segment_widths((CASES / "header_segments.spice").read_text())
    assert widths == pytest.approx({"w_segment1_um": 1.5, "w_segment2_um": 0.5,
                                    "w_segment3_um": 3.0, "w_segment4_um": 4.0})
    assert list(widths) == [f"w_segment{index}_um" for index in range(1, 5)]


def test_segment_widths_of_the_header_schematic():
    widths = bench.segment_widths(bench.HEADER_SCHEMATIC.read_text())
    assert sum(widths.values()) == pytest.approx(10.0)


@pytest.mark.parametrize("old, new, message", [
    ("xmseg4 vcell", "* xmseg4 vcell", "exactly the segments"),
    ("w=0.5u l=0.15u ng=1\nxmseg4", "w=0.5u l=0.15u ng=1\nxmseg2 a b c d p w=1u\nxmseg4", "twice"),
    ("w=3000n", "w=3x", "not a length"),
    ("w=1.5u ", "", "no single w="),
    ("w=4e-6", "w=0", "wider than 0"),
])
def test_garbled_segment_widths_fail(old, new, message):
    text = (CASES / "header_segments.spice").read_text()
    assert old in text
    with pytest.raises(bench.BenchError, match=message):
        bench.segment_widths(text.replace(old, new, 1))


def test_unit_conductance_shares_the_total_by_width():
    widths = {"w_segment1_um": 1.0, "w_segment2_um": 2.0, "w_segment3_um": 3.0, "w_segment4_um": 4.0}
    assert bench.unit_conductance(4080.0, widths) == pytest.approx(408.0)
    assert bench.unit_conductance(3672.0, widths) == pytest.approx(367.2)


@pytest.mark.parametrize("total", [0.0, -12.0])
def test_header_without_segment_current_fails(total):
    with pytest.raises(bench.BenchError, match="conduct"):
        bench.unit_conductance(total, {"w_segment1_um": 1.0})


# READ PATH

def read_waves(delays, wrong=()):
    """clk and DOUT for reads of 0xFF and 0x00 in turn from 70 ns, one delay in ns a read and bit."""
    names = ["time", "clk"] + [f"dout{bit}" for bit in range(8)] + [f"wl{row}" for row in range(16)]
    edges = list(range(10, 210, 20))
    reads = list(zip(range(70, 210, 20), delays))
    times = {0.0, 210.0}
    for edge in edges:
        times |= {edge - 0.05, edge + 0.05, edge + 9.95, edge + 10.05}
    for edge, row in reads:
        times |= {edge + delay + offset for delay in row for offset in (-0.05, 0.05)}
    times = sorted(times)
    data = np.zeros((len(times), len(names)))
    data[:, 0] = np.array(times) * 1e-9
    for index, time in enumerate(times):
        data[index, 1] = VDD if any(edge < time < edge + 10 for edge in edges) else 0.0
        for bit in range(8):
            level = 0
            for read, (edge, row) in enumerate(reads):
                if time > edge + row[bit]:
                    level = 1 - read % 2
                    if (read, bit) in wrong:
                        level = 1 - level
            data[index, 2 + bit] = VDD * level
    return readback.Waves(names, data)


def read_schedule(count):
    accesses = [{"edge_ns": 70.0 + 20 * read, "op": "read", "addr": 30 + read % 2, "row": 15,
                 "data": 0xFF if read % 2 == 0 else 0x00, "phase": "first"} for read in range(count)]
    return readback.Schedule(PERIOD, accesses)


LEVELS = [{"edge_ns": 70.0, "share": 1.0}, {"edge_ns": 110.0, "share": 0.9}, {"edge_ns": 150.0, "share": 0.8}]


def test_read_delays_known_answer():
    delays = [[1.5] * 8, [1.6] * 8, [2.0] * 8, [2.1] * 8, [2.6] * 8, [2.4] * 8]
    found = bench.read_delays(read_waves(delays), read_schedule(6), LEVELS, VDD)
    assert [share for share, _, _ in found] == [1.0, 0.9, 0.8]
    assert [delay for _, delay, _ in found] == pytest.approx([1.6, 2.1, 2.6], abs=0.06)
    assert [errors for _, _, errors in found] == [0, 0, 0]


@pytest.mark.parametrize("slow_bit", [0, 7])
def test_read_delays_take_the_slowest_bit_in_both_orders(slow_bit):
    row = [1.5] * 8
    row[slow_bit] = 1.9
    found = bench.read_delays(read_waves([row, [1.5] * 8] * 3), read_schedule(6), LEVELS, VDD)
    assert found[0][1] == pytest.approx(1.9, abs=0.06)


def test_read_fit_known_answer():
    fit = bench.read_fit([(0.8, 2.6, 0), (1.0, 1.6, 0), (0.9, 2.1, 0)])
    assert fit["read_ns"] == pytest.approx(1.6)
    assert fit["read_slope_ns"] == pytest.approx(0.5)
    assert fit["read_share_min"] == pytest.approx(0.8)


def test_read_fit_stops_at_the_first_level_that_reads_wrong():
    fit = bench.read_fit([(1.0, 1.6, 0), (0.9, 2.1, 0), (0.8, 2.6, 3)])
    assert fit["read_share_min"] == pytest.approx(0.9)
    assert fit["read_slope_ns"] == pytest.approx(0.5)


def test_read_fit_fails_when_full_rails_read_wrong():
    with pytest.raises(bench.BenchError, match="wrong"):
        bench.read_fit([(1.0, 1.6, 1), (0.9, 2.1, 0)])


def test_read_delays_count_wrong_bits():
    delays = [[1.5] * 8] * 6
    found = bench.read_delays(read_waves(delays, wrong={(4, 3)}), read_schedule(6), LEVELS, VDD)
    # the next read then holds bit 3 with no edge, which readback.py also counts
    assert [errors for _, _, errors in found] == [0, 0, 2]


# MODEL TRACE

SCHEDULE = {"period_ns": PERIOD, "sleeps": [{"stop_ns": 0.0, "fall_ns": 1010.0, "window_start_ns": 10.0}],
            "accesses": [{"edge_ns": 1090.0, "op": "read", "addr": 30, "row": 15, "data": 255, "phase": "first"},
                         {"edge_ns": 1110.0, "op": "read", "addr": 31, "row": 15, "data": 0, "phase": "first"}]}


def write_trace(path, recovery_ns=2.0, clamp=0.94, latch_ns=1.8, word=255, top=VDD):
    lines = [" ".join(bench.TRACE_COLUMNS)]
    rows = [(0.0, clamp, 0.0, 1, 0, 0, 0, 0), (1010.15, clamp, 0.0, 0, 0, 0, 0, 0),
            (1030.0, clamp, 0.0, 0, 1, 0, 0, 0),
            (1030.0 + recovery_ns, min(top, 0.95 * VDD), VDD, 0, 1, 0, 0, 0),
            (1040.0, top, VDD, 0, 1, 0, 0, 0), (1070.0, top, VDD, 0, 1, 1, 1, 0),
            (1090.0 + latch_ns, top, VDD, 0, 1, 1, 1, word), (1130.0, top, VDD, 0, 1, 1, 1, word)]
    for row in rows:
        lines.append(" ".join(f"{value}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_model_figures_known_answer(tmp_path):
    trace = bench.read_trace(write_trace(tmp_path / "trace.dat"))
    figures = bench.model_figures(trace, SCHEDULE, VDD)
    assert figures["recovery_ns"] == pytest.approx(2.0)
    assert figures["clamp_v"] == pytest.approx(0.94)
    assert figures["wake_ns"] == pytest.approx(1091.8 - 1010.15)
    assert figures["first_read_errors"] == 0


@pytest.mark.parametrize("recovery", [1.0, 4.0])
def test_model_recovery_follows_the_trace(tmp_path, recovery):
    trace = bench.read_trace(write_trace(tmp_path / "trace.dat", recovery_ns=recovery))
    assert bench.model_figures(trace, SCHEDULE, VDD)["recovery_ns"] == pytest.approx(recovery)


def test_failed_first_read_charges_its_cycle(tmp_path):
    trace = bench.read_trace(write_trace(tmp_path / "trace.dat", word=0x0F))
    figures = bench.model_figures(trace, SCHEDULE, VDD)
    assert figures["wake_ns"] == pytest.approx(1110.0 - 1010.15)
    assert figures["first_read_errors"] == 4


def test_unknown_first_read_counts_every_bit(tmp_path):
    trace = bench.read_trace(write_trace(tmp_path / "trace.dat", word=-1))
    assert bench.model_figures(trace, SCHEDULE, VDD)["first_read_errors"] == 8


def test_garbled_trace_fails(tmp_path):
    path = write_trace(tmp_path / "trace.dat")
    path.write_text(path.read_text().replace("1040.0", "1040.0 x", 1))
    with pytest.raises(bench.BenchError, match="line 6"):
        bench.read_trace(path)


def test_trace_without_header_fails(tmp_path):
    path = write_trace(tmp_path / "trace.dat")
    path.write_text("\n".join(path.read_text().split("\n")[1:]))
    with pytest.raises(bench.BenchError, match="does not start"):
        bench.read_trace(path)


def test_rail_that_never_recovers_fails(tmp_path):
    path = write_trace(tmp_path / "trace.dat", top=1.1)
    with pytest.raises(bench.BenchError, match="never reaches"):
        bench.model_figures(bench.read_trace(path), SCHEDULE, VDD)


# COMPARISON AND TEXT

@pytest.mark.parametrize("model, transistor, expected", [(90.0, 100.0, 10.0), (110.0, 100.0, 10.0), (1.8, 2.0, 10.0)])
def test_error_pct(model, transistor, expected):
    assert bench.error_pct(model, transistor) == pytest.approx(expected)


def test_error_pct_of_zero_fails():
    with pytest.raises(bench.BenchError):
        bench.error_pct(1.0, 0.0)


def test_log_values_reads_figures_and_refuses_a_garbled_one():
    assert bench.log_values("g_segments_us = 4080.5\nnoise\nrail_cap_pf = 7.28e-01\n") == {
        "g_segments_us": 4080.5, "rail_cap_pf": 0.728}
    with pytest.raises(bench.BenchError, match="no number"):
        bench.log_values("t_pd_ns = failed\n")


def test_log_errors_catch_a_stopped_run():
    text = "doAnalyses: TRAN:  Timestep too small; time = 1.1651e-08\nrun simulation(s) aborted\n"
    assert len(bench.log_errors(text)) == 2
    assert bench.log_errors("Note: Starting dynamic gmin stepping\n") == []


def test_core_with_rails_drops_the_header_and_adds_ports():
    core = bench.core_with_rails((ROOT / "cells" / "devnap.spice").read_text())
    first = core.split("\n")[0].split()
    assert first[1] == "devnap_core_rails"
    assert first[-3:] == ["vcell", "vperi", "pd"]
    assert "devnap_header" not in core
    assert "devnap_array" in core


def test_core_without_header_fails():
    text = ".subckt devnap_core vdd vss\nxarray a b devnap_array\n.ends devnap_core\n"
    with pytest.raises(bench.BenchError, match="0 header"):
        bench.core_with_rails(text)


def test_compose_fills_placeholders_and_refuses_leftovers(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include $HEADER\n.include $NETLIST\n.include $RUN/x.inc\n")
    text = bench.compose(deck, {"HEADER": "/h", "NETLIST": "/n", "RUN": "/r"})
    assert ".include /h" in text and ".include /r/x.inc" in text
    with pytest.raises(bench.BenchError, match="NETLIST"):
        bench.compose(deck, {"HEADER": "/h", "RUN": "/r"})


def test_vectors_follow_the_schedule(tmp_path):
    import bench_stimulus
    bench_stimulus.write_all(tmp_path)
    schedule = json.loads((tmp_path / "schedule.json").read_text())
    lines = [line.split() for line in (tmp_path / "wake.vec").read_text().split("\n") if line]
    assert all(len(fields) == 8 for fields in lines)
    sleep_fall = next(float(fields[0]) for before, fields in zip(lines, lines[1:]) if before[3] == "1" and fields[3] == "0")
    assert sleep_fall == pytest.approx(schedule["sleeps"][0]["fall_ns"] + 0.15)
    reads = [(float(fields[0]), int(fields[6])) for fields in lines if fields[4] == "1"]
    assert {address for _, address in reads} == {30, 31}
