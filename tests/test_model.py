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
import bench_stimulus  # noqa: E402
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


def vector_lines(path):
    return [line.split() for line in path.read_text().split("\n") if line]


def test_vectors_follow_the_schedule(tmp_path):
    bench_stimulus.write_all(tmp_path)
    schedule = json.loads((tmp_path / "schedule.json").read_text())
    lines = vector_lines(tmp_path / "wake.vec")
    assert all(len(fields) == len(bench_stimulus.VECTOR_PINS) + 1 for fields in lines)
    falls = [float(fields[0]) for before, fields in zip(lines, lines[1:]) if before[3] == "1" and fields[3] == "0"]
    assert falls == pytest.approx([sleep["fall_ns"] + 0.15 for sleep in schedule["sleeps"]])
    reads = [(float(fields[0]), int(fields[9])) for fields in lines if fields[7] == "1"]
    assert {address for _, address in reads} == {30, 31}


def test_wake_vectors_run_settle_0_then_settle_2(tmp_path):
    bench_stimulus.write_all(tmp_path)
    schedule = json.loads((tmp_path / "schedule.json").read_text())
    assert [sleep["settle"] for sleep in schedule["sleeps"]] == [0, 2]
    lines = vector_lines(tmp_path / "wake.vec")
    settle_at = {float(fields[0]): int(fields[4]) for fields in lines}
    first, second = (sleep["fall_ns"] for sleep in schedule["sleeps"])
    assert settle_at[max(time for time in settle_at if time < first)] == 0
    assert settle_at[max(time for time in settle_at if time < second)] == 2
    # E1 of the first wake has the 8 ns high time
    edge = first + PERIOD
    fall = min(float(fields[0]) for fields in lines if float(fields[0]) > edge and fields[1] == "0")
    assert fall - edge == pytest.approx(bench_stimulus.host.FAST_HIGH_NS)


def test_port_and_mode_pins_in_the_rail_test_vectors(tmp_path):
    bench_stimulus.write_rail_test(tmp_path, [0.5, 0.05], VDD)
    lines = vector_lines(tmp_path / "rail.vec")
    ports = [float(fields[11]) for fields in lines]
    assert max(ports) == pytest.approx(VDD)
    assert min(ports) == pytest.approx(0.05)
    assert sum(1 for before, fields in zip(lines, lines[1:]) if before[12] == "0" and fields[12] == "1") == 2
    test_en = [int(fields[6]) for fields in lines]
    assert test_en[0] == 0 and 1 in test_en and test_en[-1] == 0
    # the port is back at VDD and TEST_EN low before SLEEP falls
    fall = next(index for index, fields in enumerate(lines) if index and fields[3] == "0" and lines[index - 1][3] == "1")
    assert float(lines[fall][11]) == pytest.approx(VDD) and lines[fall][6] == "0"


# MODEL IN ICARUS
# The model with its default parameters, through the same testbench as the bench.

def run_model(folder, name, parameters=None):
    schedule = bench.simulate_model(folder, parameters or {}, VDD, name)
    return schedule, bench.read_trace(folder / "trace.dat")


def test_model_wakes_at_settle_0_in_two_cycles(tmp_path):
    bench_stimulus.write_all(tmp_path)
    schedule, trace = run_model(tmp_path, "wake")
    figures = bench.model_figures(trace, schedule, VDD)
    assert figures["fast_first_read_errors"] == 0 and figures["first_read_errors"] == 0
    first = schedule["sleeps"][0]["fall_ns"]
    # ISO and READY at the falling edge after E1, so the first read is taken at E2
    ready = bench.first_change(trace, "ready", first, readback.RISE)
    assert ready == pytest.approx(first + PERIOD + bench_stimulus.host.FAST_HIGH_NS, abs=0.1)
    assert bench.first_change(trace, "iso_n", first, readback.RISE) == pytest.approx(ready, abs=0.1)
    assert figures["fast_wake_ns"] < 2 * PERIOD + 3
    assert figures["wake_ns"] == pytest.approx(figures["fast_wake_ns"] + 2 * PERIOD, abs=0.5)


def test_model_rail_test_holds_at_a_passing_level_and_loses_at_a_failing_one(tmp_path):
    bench_stimulus.write_rail_test(tmp_path, [0.5, 0.05], VDD)
    schedule, trace = run_model(tmp_path, "rail")
    held = bench.model_words_held(bench.read_words(tmp_path / "words.dat", 2))
    assert held[0].all()
    assert not held[1].any()
    # VCELL follows the port through the hold at 0.5 V
    hold = bench_stimulus.RAIL_FIRST_DOWN_NS + bench_stimulus.RAIL_RAMP_NS + bench_stimulus.RAIL_HOLD_NS / 2
    assert float(np.interp(hold, trace["time"], trace["vcell"])) == pytest.approx(0.5, abs=0.01)
    # the words read after the wake are unknown
    wake, wrong, _ = bench.wake_of(trace, schedule, 0)
    assert wrong == 8


def test_model_rail_test_fails_where_the_retention_voltage_is_above_the_level(tmp_path):
    bench_stimulus.write_rail_test(tmp_path, [0.5, 0.3], VDD, wake=False)
    run_model(tmp_path, "rail", {"retention_v": 0.4})
    held = bench.model_words_held(bench.read_words(tmp_path / "words.dat", 2))
    assert held[0].all()
    assert not held[1].any()


def test_model_shutdown_falls_to_vss_and_wakes_with_unknown_data(tmp_path):
    # a small rail capacitance lets the rail fall within the run
    bench_stimulus.write_shutdown(tmp_path, VDD, shutdown_us=10.0, sleep_us=12.0)
    schedule, trace = run_model(tmp_path, "shutdown", {"rail_cap_pf": 0.01})
    words = bench.read_words(tmp_path / "words.dat", 1)
    assert (words == -1).all()
    fall = schedule["sleeps"][0]["fall_ns"]
    assert float(np.interp(fall - 1.0, trace["time"], trace["vcell"])) < 0.01
    _, wrong, _ = bench.wake_of(trace, schedule, 0)
    assert wrong == 8
    assert trace["dout"][-1] == 0x5A


def test_model_wake_from_a_short_shutdown_is_still_a_power_up(tmp_path):
    # the rail has not fallen, but the clamp was cut, so the data is lost all the same
    bench_stimulus.write_shutdown(tmp_path, VDD, shutdown_us=1.0, sleep_us=3.0)
    schedule, trace = run_model(tmp_path, "shutdown")
    assert (bench.read_words(tmp_path / "words.dat", 1) != -1).all()
    _, wrong, _ = bench.wake_of(trace, schedule, 0)
    assert wrong == 8
    assert trace["dout"][-1] == 0x5A


# RAIL-TEST COMPARISON

def write_words(path, rows):
    lines = ["time vcell words"] + [f"{1000.0 * index:.4f} 1.2 " + " ".join(str(word) for word in row)
                                    for index, row in enumerate(rows)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_words_known_answer(tmp_path):
    board = [bench_stimulus.host.checkerboard(address) for address in range(32)]
    second = list(board)
    second[5] = -1
    second[6] ^= 0x10
    held = bench.model_words_held(bench.read_words(write_words(tmp_path / "words.dat", [board, second]), 2))
    assert held[0].all()
    assert [address for address in range(32) if not held[1][address]] == [5, 6]


@pytest.mark.parametrize("rows, message", [
    ([[0] * 31], "not 32 words"),
    ([[0] * 31 + ["x"]], "not a number"),
    ([[0] * 31 + [256]], "not 32 words"),
    ([[0] * 32, [0] * 32, [0] * 32], "not 2"),
])
def test_garbled_words_fail(tmp_path, rows, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.read_words(write_words(tmp_path / "words.dat", rows), 2)


def test_transistor_words_held_needs_every_bit_over_half_vdd():
    checks = [(0.5, "checkerboard"), (0.05, "checkerboard")]
    signs = np.array([[1.0 if (row + column) % 2 else -1.0 for column in range(16)] for row in range(16)])
    held = np.stack([signs * VDD, signs * VDD])
    # address 7 is row 3, columns 1, 3 ... 15; one of its cells is left at half VDD
    held[1, 3, 5] = signs[3, 5] * 0.5 * VDD
    # address 8 is row 4, columns 0, 2 ... 14; one of its cells has flipped
    held[1, 4, 14] = -held[1, 4, 14]
    words = bench.transistor_words_held(held, checks, VDD)
    assert words[0].all()
    assert [address for address in range(32) if not words[1][address]] == [7, 8]


def test_rail_levels_of_the_rail_test_deck(tmp_path):
    deck = tmp_path / "railtest.sp"
    deck.write_text("title\n.param level0=0.5 level1=50m\n")
    with pytest.raises(bench.BenchError, match="level0 and level1"):
        bench.rail_levels(deck)
    deck.write_text("title\n.param level0=0.5 level1=0.05\n")
    assert bench.rail_levels(deck) == [0.5, 0.05]


def test_block_deck_takes_the_extracted_cells_and_keeps_the_others():
    text = ("title\n.include $ROOT/cells/devnap_header.spice\n.include $ROOT/cells/devnap_array.spice\n"
            ".include $ROOT/cells/devnap_column.spice\nxa a b devnap_array\n")
    deck = bench.as_block_deck(text, {"devnap_header", "devnap_array"})
    lines = deck.split("\n")
    assert lines[:3] == ["title", ".include $HEADER", ".include $NETLIST"]
    assert ".include $ROOT/cells/devnap_column.spice" in lines
    assert not any("devnap_header.spice" in line or "devnap_array.spice" in line for line in lines)


def test_extracted_cells_names_the_subcircuits(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt devnap_header a b\n.ends\n.SUBCKT devnap_array c\n.ends\n")
    assert bench.extracted_cells(netlist) == {"devnap_header", "devnap_array"}
