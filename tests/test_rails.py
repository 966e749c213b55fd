import json
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "rails.py"
BITLINES = [f"bl{column}" for column in range(16)] + [f"blb{column}" for column in range(16)]
VDD = 1.2


def write_waves(folder, rows, names=None):
    names = names or ["time", "hdr_en", "vcell", "vperi"] + BITLINES
    lines = [" ".join(names)]
    for row in rows:
        lines.append(" ".join(f"{value:.9e}" for value in row))
    (folder / "waves.dat").write_text("\n".join(lines) + "\n")


def row(time, hdr_en, vcell, vperi, bitline=0.1, first_bitline=None):
    bitlines = [bitline] * 32
    if first_bitline is not None:
        bitlines[0] = first_bitline
    return [time, hdr_en, vcell, vperi] + bitlines


def write_schedule(folder, sleeps):
    (folder / "schedule.json").write_text(json.dumps({"period_ns": 20.0, "accesses": [], "sleeps": sleeps}))


def run(folder, mode="sequence"):
    done = subprocess.run([sys.executable, str(SCRIPT), mode, "--dir", str(folder), "--vdd", str(VDD)],
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done.returncode, figures


def one_sleep(folder, window_vcell=0.705, bitline_at_window=0.1, recovery_end=30e-9):
    # operating point: VCELL 0.700 V, VPERI 0.050 V, bitlines 0.100 V
    rows = [
        row(0.0, 0.0, 0.700, 0.050),
        row(100e-9, 0.0, 1.2, 1.2, 1.2),
        row(1e-6, 0.0, window_vcell, 0.052, bitline_at_window),
        row(2e-6, 0.0, 0.701, 0.051),
        row(2.02e-6, 0.0, 0.701, 0.051),
        row(2.03e-6, 1.2, 0.701, 0.051),
        row(2.02e-6 + recovery_end, 1.2, 1.2, 1.2),
    ]
    write_waves(folder, rows)
    write_schedule(folder, [{"stop_ns": 100.0, "fall_ns": 2010.0, "window_start_ns": 1000.0}])


def test_known_gaps_and_recovery(tmp_path):
    one_sleep(tmp_path)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["vcell_op_v"] == pytest.approx(0.700)
    assert figures["vcell_sleep_v"] == pytest.approx(0.705)
    assert figures["vcell_gap_mv"] == pytest.approx(5.0, abs=0.01)
    assert figures["vperi_gap_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["bitline_gap_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["rail_gap_mv"] == pytest.approx(5.0, abs=0.01)
    # HDR_EN crosses 0.6 V at 2.025 us, and VCELL ramps from 2.03 us to 2.05 us
    crossing = 2.03e-6 + (1.14 - 0.701) / (1.2 - 0.701) * 20e-9
    assert figures["recovery_ns"] == pytest.approx((crossing - 2.025e-6) * 1e9, abs=0.01)
    assert figures["sleep_points"] == 2


def test_gap_below_the_operating_point_counts(tmp_path):
    one_sleep(tmp_path, window_vcell=0.690)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["vcell_gap_mv"] == pytest.approx(10.0, abs=0.01)


def test_one_bitline_sets_the_gap(tmp_path):
    rows = [row(0.0, 0.0, 0.7, 0.05), row(1e-6, 0.0, 0.7, 0.05, 0.1, first_bitline=0.13),
            row(2e-6, 0.0, 0.7, 0.05), row(2.01e-6, 1.2, 1.2, 1.2)]
    write_waves(tmp_path, rows)
    write_schedule(tmp_path, [{"stop_ns": 100.0, "fall_ns": 1990.0, "window_start_ns": 1000.0}])
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["bitline_gap_mv"] == pytest.approx(30.0, abs=0.01)
    assert figures["rail_gap_mv"] == pytest.approx(30.0, abs=0.01)


@pytest.mark.parametrize("order", [(3.0, 12.0), (12.0, 3.0)])
def test_worst_of_two_sleeps(tmp_path, order):
    first, second = order
    rows = [
        row(0.0, 0.0, 0.700, 0.05),
        row(1e-6, 0.0, 0.700 + first / 1e3, 0.05),
        row(2e-6, 0.0, 0.7, 0.05),
        row(2.01e-6, 1.2, 1.2, 1.2),
        row(3e-6, 1.2, 1.2, 1.2),
        row(3.1e-6, 0.0, 0.7, 0.05),
        row(4e-6, 0.0, 0.700 + second / 1e3, 0.05),
        row(5e-6, 0.0, 0.7, 0.05),
        row(5.01e-6, 1.2, 1.2, 1.2),
    ]
    write_waves(tmp_path, rows)
    write_schedule(tmp_path, [{"stop_ns": 100.0, "fall_ns": 1990.0, "window_start_ns": 1000.0},
                              {"stop_ns": 3100.0, "fall_ns": 4990.0, "window_start_ns": 4000.0}])
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["vcell_gap_mv"] == pytest.approx(12.0, abs=0.01)
    assert figures["vcell_sleep_v"] == pytest.approx(0.703, abs=1e-4)


def test_sleep_mode_takes_the_last_sample(tmp_path):
    write_waves(tmp_path, [row(0.0, 0.0, 0.700, 0.05), row(1e-6, 0.0, 1.0, 1.0), row(2e-6, 0.0, 0.708, 0.047)])
    code, figures = run(tmp_path, "sleep")
    assert code == 0
    assert figures["vcell_gap_mv"] == pytest.approx(8.0, abs=0.01)
    assert figures["vperi_gap_mv"] == pytest.approx(3.0, abs=0.01)


def test_no_recovery_fails(tmp_path):
    one_sleep(tmp_path, recovery_end=30e-9)
    text = (tmp_path / "waves.dat").read_text().splitlines()
    (tmp_path / "waves.dat").write_text("\n".join(text[:-1]) + "\n")
    code, figures = run(tmp_path)
    assert code == 1 and figures == {}


def test_missing_file_fails(tmp_path):
    write_schedule(tmp_path, [{"stop_ns": 1.0, "fall_ns": 2.0, "window_start_ns": 1.5}])
    code, figures = run(tmp_path)
    assert code == 1 and figures == {}


@pytest.mark.parametrize("damage", ["text", "short", "column", "schedule"])
def test_garbled_input_fails(tmp_path, damage):
    one_sleep(tmp_path)
    waves = tmp_path / "waves.dat"
    lines = waves.read_text().splitlines()
    if damage == "text":
        lines[2] = lines[2].replace(lines[2].split()[2], "nan?", 1)
    elif damage == "short":
        lines[2] = " ".join(lines[2].split()[:-1])
    elif damage == "column":
        lines[0] = lines[0].replace("vperi", "vpery")
    else:
        (tmp_path / "schedule.json").write_text('{"sleeps": [{"fall_ns": 1}]}')
    waves.write_text("\n".join(lines) + "\n")
    code, figures = run(tmp_path)
    assert code == 1 and figures == {}
