import json
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "rails.py"
BITLINES = [f"bl{column}" for column in range(16)] + [f"blb{column}" for column in range(16)]
VDD = 1.2
WORDLINES = [f"wl{row}" for row in range(16)]
NAMES = ["time", "hdr_en", "vcell", "vperi", "pd", "idd", "iso"] + BITLINES + WORDLINES


def write_waves(folder, rows, names=None):
    names = names or NAMES
    lines = [" ".join(names)]
    for values in rows:
        lines.append(" ".join(f"{value:.9e}" for value in values))
    (folder / "waves.dat").write_text("\n".join(lines) + "\n")


def row(time, hdr_en, vcell, vperi, bitline=0.1, first_bitline=None, pd=None, idd=1e-4, iso=None,
        wordline=0.0, last_wordline=None):
    bitlines = [bitline] * 32
    if first_bitline is not None:
        bitlines[0] = first_bitline
    if pd is None:
        pd = 0.0 if hdr_en > VDD / 2 else VDD
    if iso is None:
        iso = 0.0 if hdr_en > VDD / 2 else VDD
    wordlines = [wordline] * 16
    if last_wordline is not None:
        wordlines[15] = last_wordline
    return [time, hdr_en, vcell, vperi, pd, idd, iso] + bitlines + wordlines


def write_cells(folder, checks, flipped=(), weak=None):
    # flipped: (check, row, column) stored the wrong way; weak: (check, row, column, volts)
    lines = ["check row column q_minus_qb"]
    for check, pattern in enumerate(checks):
        for r in range(16):
            for c in range(16):
                bit = (r + c) % 2 ^ (pattern == "inverse")
                value = 0.6 if bit else -0.6
                if (check, r, c) in flipped:
                    value = -value
                if weak and weak[:3] == (check, r, c):
                    value = weak[3] if bit else -weak[3]
                lines.append(f"{check} {r} {c} {value}")
    (folder / "cells.dat").write_text("\n".join(lines) + "\n")


def write_schedule(folder, sleeps, checks=("checkerboard", "inverse")):
    sleeps = [{"settle": 2, **sleep} for sleep in sleeps]
    records = [{"time_ns": 10.0 * (index + 1), "pattern": pattern} for index, pattern in enumerate(checks)]
    (folder / "schedule.json").write_text(json.dumps({"period_ns": 20.0, "accesses": [], "sleeps": sleeps,
                                                      "checks": records}))
    write_cells(folder, checks)


def run(folder, mode="sequence"):
    done = subprocess.run([sys.executable, str(SCRIPT), mode, "--dir", str(folder), "--vdd", str(VDD)],
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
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
        row(2.2e-6, 1.2, 1.2, 1.2),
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
            row(2e-6, 0.0, 0.7, 0.05), row(2.01e-6, 1.2, 1.2, 1.2), row(2.2e-6, 1.2, 1.2, 1.2)]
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
        row(5.2e-6, 1.2, 1.2, 1.2),
    ]
    write_waves(tmp_path, rows)
    write_schedule(tmp_path, [{"stop_ns": 100.0, "fall_ns": 1990.0, "window_start_ns": 1000.0},
                              {"stop_ns": 3100.0, "fall_ns": 4990.0, "window_start_ns": 4000.0}])
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["vcell_gap_mv"] == pytest.approx(12.0, abs=0.01)
    assert figures["vcell_sleep_v"] == pytest.approx(0.703, abs=1e-4)


def sleep_run(folder, window=(1000.0, 2000.0)):
    write_waves(folder, [row(0.0, 0.0, 0.700, 0.05), row(1e-6, 0.0, 1.0, 1.0), row(2e-6, 0.0, 0.708, 0.047),
                         row(3e-6, 0.0, 0.2, 0.0)])
    (folder / "schedule.json").write_text(json.dumps({"period_ns": 20.0, "windows": {"retention": window}}))


def test_sleep_mode_takes_the_end_of_the_retention_window(tmp_path):
    sleep_run(tmp_path)
    code, figures = run(tmp_path, "sleep")
    assert code == 0
    assert figures["vcell_gap_mv"] == pytest.approx(8.0, abs=0.01)
    assert figures["vperi_gap_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures["vcell_sleep_v"] == pytest.approx(0.708)


@pytest.mark.parametrize("window", [None, (2000.0, 1000.0), (1000.0, "late")])
def test_sleep_mode_needs_its_window(tmp_path, window):
    sleep_run(tmp_path)
    if window is None:
        (tmp_path / "schedule.json").write_text(json.dumps({"period_ns": 20.0}))
    else:
        sleep_run(tmp_path, window)
    code, figures = run(tmp_path, "sleep")
    assert code == 1 and figures == {}


def test_no_recovery_fails(tmp_path):
    one_sleep(tmp_path, recovery_end=30e-9)
    text = (tmp_path / "waves.dat").read_text().splitlines()
    (tmp_path / "waves.dat").write_text("\n".join(text[:-2]) + "\n")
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


# RETENTION, INRUSH AND PULL-DOWN OVERLAP

def test_clean_cells(tmp_path):
    one_sleep(tmp_path)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["retention_errors"] == 0
    assert figures["retention_margin_mv"] == pytest.approx(600.0)


def test_flipped_cells_count_once_each(tmp_path):
    one_sleep(tmp_path)
    write_cells(tmp_path, ("checkerboard", "inverse"), flipped={(0, 3, 4), (1, 15, 15)})
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["retention_errors"] == 2
    assert figures["retention_margin_mv"] == pytest.approx(-600.0)


@pytest.mark.parametrize("check", [0, 1])
def test_weakest_cell_in_either_check(tmp_path, check):
    one_sleep(tmp_path)
    write_cells(tmp_path, ("checkerboard", "inverse"), weak=(check, 7, 2, 0.25))
    code, figures = run(tmp_path)
    assert figures["retention_errors"] == 0
    assert figures["retention_margin_mv"] == pytest.approx(250.0)


def test_failed_cell_measure_fails(tmp_path):
    one_sleep(tmp_path)
    lines = (tmp_path / "cells.dat").read_text().splitlines()
    lines[5] = " ".join(lines[5].split()[:3] + ["99"])
    (tmp_path / "cells.dat").write_text("\n".join(lines) + "\n")
    code, figures = run(tmp_path)
    assert code == 1 and figures == {}


@pytest.mark.parametrize("damage", ["missing", "short", "text"])
def test_bad_cells_file_fails(tmp_path, damage):
    one_sleep(tmp_path)
    cells = tmp_path / "cells.dat"
    lines = cells.read_text().splitlines()
    if damage == "missing":
        cells.unlink()
    elif damage == "short":
        cells.write_text("\n".join(lines[:-1]) + "\n")
    else:
        lines[9] = lines[9].replace(lines[9].split()[3], "high")
        cells.write_text("\n".join(lines) + "\n")
    code, figures = run(tmp_path)
    assert code == 1 and figures == {}


@pytest.mark.parametrize("peaks", [(1.5e-3, 0.4e-3), (0.4e-3, 1.5e-3)])
def test_largest_inrush_of_two_wakes(tmp_path, peaks):
    # HDR_EN rises after each SLEEP fall (2.010 and 4.010 us), as the sequencer raises it
    rows = [row(0.0, 0.0, 0.7, 0.0, 0.0), row(2.02e-6, 0.0, 0.7, 0.0, 0.0),
            row(2.03e-6, 1.2, 1.0, 1.0, 0.0, idd=peaks[0]), row(2.06e-6, 1.2, 1.2, 1.2, 1.2),
            row(2.2e-6, 1.2, 1.2, 1.2, 1.2), row(3.9e-6, 0.0, 0.7, 0.0, 0.0), row(4.02e-6, 0.0, 0.7, 0.0, 0.0),
            row(4.03e-6, 1.2, 1.0, 1.0, 0.0, idd=peaks[1]), row(4.06e-6, 1.2, 1.2, 1.2, 1.2),
            row(4.2e-6, 1.2, 1.2, 1.2, 1.2)]
    write_waves(tmp_path, rows)
    write_schedule(tmp_path, [{"stop_ns": 100.0, "fall_ns": 2010.0, "window_start_ns": 1000.0},
                              {"stop_ns": 3000.0, "fall_ns": 4010.0, "window_start_ns": 3500.0}])
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["inrush_ma"] == pytest.approx(1.5, abs=1e-3)


@pytest.mark.parametrize("advances", [(2e-9, 0.5e-9), (0.5e-9, 2e-9)])
def test_pull_down_lead_of_two_wakes(tmp_path, advances):
    # pd falls through 0.12 V at 2.030 us (and 4.030 us); VPERI rises through it 'advance' later
    rows = [row(0.0, 0.0, 0.7, 0.0, 0.0)]
    for start, advance in zip((2.0e-6, 4.0e-6), advances):
        rows += [row(start + 0.02e-6, 0.0, 0.7, 0.0, 0.0, pd=1.2),
                 row(start + 0.0299e-6, 1.2, 0.7, 0.0, 0.0, pd=0.132),
                 row(start + 0.0301e-6, 1.2, 0.7, 0.0, 0.0, pd=0.108),
                 row(start + 0.03e-6 + advance, 1.2, 0.9, 0.12, 0.0, pd=0.0),
                 row(start + 0.06e-6, 1.2, 1.2, 1.2, 1.2, pd=0.0),
                 row(start + 0.2e-6, 1.2, 1.2, 1.2, 1.2, pd=0.0),
                 row(start + 1.0e-6, 0.0, 0.7, 0.0, 0.0, pd=1.2)]
    write_waves(tmp_path, rows)
    write_schedule(tmp_path, [{"stop_ns": 100.0, "fall_ns": 2010.0, "window_start_ns": 1000.0},
                              {"stop_ns": 3100.0, "fall_ns": 4010.0, "window_start_ns": 3500.0}])
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["pd_lead_ns"] == pytest.approx(0.5, abs=1e-3)


def test_pull_down_still_on_is_negative(tmp_path):
    rows = [row(0.0, 0.0, 0.7, 0.0, 0.0), row(2.02e-6, 0.0, 0.7, 0.0, 0.0, pd=1.2),
            row(2.03e-6, 1.2, 0.9, 0.12, 0.0, pd=1.2), row(2.032e-6, 1.2, 1.1, 0.9, 0.0, pd=0.12),
            row(2.1e-6, 1.2, 1.2, 1.2, 1.2, pd=0.0), row(2.2e-6, 1.2, 1.2, 1.2, 1.2, pd=0.0)]
    write_waves(tmp_path, rows)
    write_schedule(tmp_path, [{"stop_ns": 100.0, "fall_ns": 2010.0, "window_start_ns": 1000.0}])
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["pd_lead_ns"] == pytest.approx(-2.0, abs=0.01)


# ADDRESS WORDS IN THE POWER BENCH

def address_word(address):
    # {~ADDR[2:0], ADDR[4:0]}
    return ((~address & 7) << 5) | address


def write_address_cells(folder, words=None, flipped=()):
    # words: the word each address holds, by default its own
    words = words or [address_word(address) for address in range(32)]
    lines = ["check row column q_minus_qb"]
    for r in range(16):
        for c in range(16):
            bit = (words[2 * r + (c & 1)] >> (c >> 1)) & 1
            value = 0.6 if bit else -0.6
            if (r, c) in flipped:
                value = -value
            lines.append(f"0 {r} {c} {value}")
    (folder / "cells.dat").write_text("\n".join(lines) + "\n")
    (folder / "schedule.json").write_text(json.dumps({"period_ns": 20.0, "accesses": [], "sleeps": [],
                                                      "checks": [{"time_ns": 710.0, "pattern": "alias"}]}))


def test_address_words_held(tmp_path):
    write_address_cells(tmp_path)
    code, figures = run(tmp_path, "power")
    assert code == 0
    assert figures == {"alias_errors": 0, "alias_margin_mv": pytest.approx(600.0)}


def test_known_cells_of_the_address_words(tmp_path):
    # address 1 holds 0xC1: bit 7 in column 15 of row 0 is 1, bit 0 in column 1 is 1, bit 1 in column 3 is 0
    write_address_cells(tmp_path)
    lines = (tmp_path / "cells.dat").read_text().splitlines()
    held = {tuple(int(field) for field in line.split()[1:3]): float(line.split()[3]) for line in lines[1:]}
    assert held[(0, 15)] > 0 and held[(0, 1)] > 0 and held[(0, 3)] < 0
    write_address_cells(tmp_path, flipped={(0, 15)})
    code, figures = run(tmp_path, "power")
    assert figures["alias_errors"] == 1


def test_aliased_address_counts_its_differing_bits(tmp_path):
    # address 5 overwritten by the word of address 4: 0x64 against 0x45 differ in two bits
    words = [address_word(address) for address in range(32)]
    words[5] = words[4]
    write_address_cells(tmp_path, words)
    code, figures = run(tmp_path, "power")
    assert code == 0
    assert figures["alias_errors"] == 2
    assert figures["alias_margin_mv"] == pytest.approx(-600.0)


def test_power_without_cell_check_fails(tmp_path):
    write_address_cells(tmp_path)
    (tmp_path / "schedule.json").write_text(json.dumps({"period_ns": 20.0, "accesses": [], "sleeps": []}))
    code, figures = run(tmp_path, "power")
    assert code == 1 and figures == {}


def test_power_without_cells_file_fails(tmp_path):
    write_address_cells(tmp_path)
    (tmp_path / "cells.dat").unlink()
    code, figures = run(tmp_path, "power")
    assert code == 1 and figures == {}


# TWO-CYCLE WAKE AND LEVELS ABOVE VDD

def fast_wake(folder, iso_at=2.0185e-6, vperi_at_iso=1.02, rails_at_e2=(1.17, 1.15), settle=0):
    # E0 at 2.010 us, HDR_EN at 2.0105 us, ISO falls through 0.6 V at iso_at, E2 at 2.050 us
    rows = [row(0.0, 0.0, 0.7, 0.0, 0.0), row(2.0104e-6, 0.0, 0.7, 0.0, 0.0),
            row(2.0106e-6, 1.2, 0.8, 0.1, 0.0, iso=1.2),
            row(iso_at - 0.1e-9, 1.2, 1.1, vperi_at_iso - 0.01, 0.0, iso=0.7),
            row(iso_at + 0.1e-9, 1.2, 1.1, vperi_at_iso + 0.01, 0.0, iso=0.5),
            row(2.05e-6, 1.2, rails_at_e2[0], rails_at_e2[1], 1.2),
            row(2.2e-6, 1.2, 1.2, 1.2, 1.2)]
    write_waves(folder, rows)
    write_schedule(folder, [{"stop_ns": 100.0, "fall_ns": 2010.0, "window_start_ns": 1000.0, "settle": settle}])


def test_fast_wake_release_levels(tmp_path):
    fast_wake(tmp_path)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["iso_vperi_pct"] == pytest.approx(85.0, abs=0.01)
    assert figures["e2_rail_pct"] == pytest.approx(1.15 / 1.2 * 100, abs=0.01)


@pytest.mark.parametrize("rails, lower", [((1.17, 1.15), 1.15), ((1.13, 1.16), 1.13)])
def test_fast_wake_takes_the_lower_rail(tmp_path, rails, lower):
    fast_wake(tmp_path, rails_at_e2=rails)
    code, figures = run(tmp_path)
    assert figures["e2_rail_pct"] == pytest.approx(lower / 1.2 * 100, abs=0.01)


def test_settled_wake_gives_no_fast_figures(tmp_path):
    fast_wake(tmp_path, settle=2)
    (tmp_path / "waves.dat").write_text((tmp_path / "waves.dat").read_text()
                                        + " ".join(["3.0e-06"] + ["1.2"] * (len(NAMES) - 1)) + "\n")
    code, figures = run(tmp_path)
    assert code == 0
    assert "iso_vperi_pct" not in figures


def test_iso_that_stays_high_fails(tmp_path):
    fast_wake(tmp_path, iso_at=2.06e-6)
    code, figures = run(tmp_path)
    assert code == 1 and figures == {}


@pytest.mark.parametrize("settle", [4, -1])
def test_bad_settle_fails(tmp_path, settle):
    fast_wake(tmp_path, settle=settle)
    code, figures = run(tmp_path)
    assert code == 1 and figures == {}


@pytest.mark.parametrize("peaks", [(1.236, 1.21), (1.21, 1.236)])
def test_levels_over_vdd(tmp_path, peaks):
    one_sleep(tmp_path)
    lines = (tmp_path / "waves.dat").read_text().splitlines()
    vcell, wordline = peaks
    lines.append(" ".join(f"{value:.9e}" for value in row(2.3e-6, 1.2, vcell, 1.2, 1.2, last_wordline=wordline)))
    (tmp_path / "waves.dat").write_text("\n".join(lines) + "\n")
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["vcell_over_mv"] == pytest.approx((vcell - VDD) * 1e3, abs=0.01)
    assert figures["wl_over_mv"] == pytest.approx((wordline - VDD) * 1e3, abs=0.01)
