import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import railtest  # noqa: E402
from readback import InputError  # noqa: E402

SCRIPT = ROOT / "benches" / "railtest.py"
CASES = ROOT / "tests" / "cases" / "railtest"
VDD = 1.2


def run(folder, mode, vdd=VDD):
    done = subprocess.run([sys.executable, str(SCRIPT), mode, "--dir", str(folder), "--vdd", str(vdd)],
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return done.returncode, figures, done.stdout + done.stderr


def copy_case(name, folder):
    for path in (CASES / name).iterdir():
        shutil.copy(path, folder / path.name)
    return folder


def write_run(folder, levels, pattern="checkerboard", lost=None, value=1.1):
    # lost: check -> cells (row, column) left the wrong way at VDD
    lost = lost or {}
    checks = ["check level_v pattern"] + [f"{index} {level} {pattern}" for index, level in enumerate(levels)]
    (folder / "checks.dat").write_text("\n".join(checks) + "\n")
    for name in ("cells.dat", "holds.dat"):
        lines = ["check row column q_minus_qb"]
        for check in range(len(levels)):
            for row in range(16):
                for column in range(16):
                    bit = (row + column) % 2 ^ (pattern == "inverse")
                    volts = value if bit else -value
                    if name == "cells.dat" and (row, column) in lost.get(check, ()):
                        volts = -volts
                    lines.append(f"{check} {row} {column} {volts}")
        (folder / name).write_text("\n".join(lines) + "\n")


def replace_line(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# RAIL MODE

def test_rail_run_at_tt(tmp_path):
    code, figures, _ = run(copy_case("rail_tt", tmp_path), "rail")
    assert code == 0
    assert figures["hold_errors"] == 0
    assert figures["hold_split_mv"] == pytest.approx(500.0, abs=1.0)
    assert figures["floor_errors"] == 0
    assert figures["floor_split_mv"] > 0


def test_rail_counts_lost_bits(tmp_path):
    write_run(tmp_path, [0.5, 0.05], lost={1: [(0, 0), (3, 4), (15, 15)]})
    code, figures, _ = run(tmp_path, "rail")
    assert code == 0
    assert figures["hold_errors"] == 0
    assert figures["floor_errors"] == 3


def test_cell_left_near_its_metastable_point_is_lost(tmp_path):
    # 0.5 V across a cell at a 1.2 V rail is not a held bit
    write_run(tmp_path, [0.5, 0.05], value=0.5)
    code, figures, _ = run(tmp_path, "rail")
    assert code == 0
    assert figures["hold_errors"] == 256
    assert figures["floor_errors"] == 256


def test_sentinel_is_refused(tmp_path):
    copy_case("rail_tt", tmp_path)
    lines = (tmp_path / "cells.dat").read_text().splitlines()
    check, row, column, _ = lines[300].split()
    lines[300] = f"{check} {row} {column} 99"
    (tmp_path / "cells.dat").write_text("\n".join(lines) + "\n")
    code, figures, output = run(tmp_path, "rail")
    assert code == 1
    assert figures == {}
    assert "measure failed" in output


def test_sentinel_in_the_holds_is_refused(tmp_path):
    write_run(tmp_path, [0.5, 0.05])
    replace_line(tmp_path / "holds.dat", "1 7 8 1.1", "1 7 8 99")
    code, figures, output = run(tmp_path, "rail")
    assert code == 1
    assert figures == {}
    assert "measure failed" in output


def test_run_that_stopped_after_the_first_hold_is_refused(tmp_path):
    copy_case("rail_tt", tmp_path)
    for name in ("cells.dat", "holds.dat"):
        lines = (tmp_path / name).read_text().splitlines()
        (tmp_path / name).write_text("\n".join(line for line in lines if not line.startswith("1 ")) + "\n")
    code, figures, output = run(tmp_path, "rail")
    assert code == 1
    assert figures == {}
    assert "lacks check 1" in output


def test_missing_file_is_refused(tmp_path):
    copy_case("rail_tt", tmp_path)
    (tmp_path / "holds.dat").unlink()
    code, figures, output = run(tmp_path, "rail")
    assert code == 1
    assert figures == {}
    assert "cannot read" in output


def test_rail_needs_the_lower_hold_second(tmp_path):
    write_run(tmp_path, [0.05, 0.5])
    code, figures, output = run(tmp_path, "rail")
    assert code == 1
    assert figures == {}


# CHECK LIST

def test_checks_are_read_in_order(tmp_path):
    (tmp_path / "checks.dat").write_text("check level_v pattern\n0 0.5 inverse\n\n1 0.475 inverse\n")
    assert railtest.read_checks(tmp_path / "checks.dat") == [(0.5, "inverse"), (0.475, "inverse")]


@pytest.mark.parametrize("body", [
    "1 0.5 checkerboard\n",
    "0 0.5 checkerboard\n0 0.475 checkerboard\n",
    "0 0.5 stripes\n",
    "0 -0.5 checkerboard\n",
    "0 nan checkerboard\n",
    "0 0.5\n",
    "",
])
def test_bad_checks_are_refused(tmp_path, body):
    (tmp_path / "checks.dat").write_text("check level_v pattern\n" + body)
    with pytest.raises(InputError):
        railtest.read_checks(tmp_path / "checks.dat")


# SCREEN MODE

def test_lowest_passing_level():
    levels = [0.5, 0.475, 0.45, 0.425]
    assert railtest.lowest_passing(levels, [0, 0, 3, 0]) == (1, 2)
    assert railtest.lowest_passing(levels, [0, 0, 0, 0]) == (3, None)
    assert railtest.lowest_passing(levels, [1, 0, 0, 0]) == (None, 0)


def test_levels_must_step_down():
    with pytest.raises(InputError):
        railtest.lowest_passing([0.5, 0.5], [0, 0])


def test_screen_ends_at_the_first_lost_cell(tmp_path):
    write_run(tmp_path, [0.5, 0.475, 0.45], pattern="inverse", lost={2: [(5, 6)]})
    code, figures, output = run(tmp_path, "screen")
    assert code == 0
    assert figures["screen_v"] == pytest.approx(0.475)
    assert figures["first_fail_v"] == pytest.approx(0.45)
    assert figures["levels_passed"] == 2
    assert "0.450:1" in output


def test_screen_that_never_failed(tmp_path):
    write_run(tmp_path, [0.5, 0.475])
    code, figures, output = run(tmp_path, "screen")
    assert code == 0
    assert figures["screen_v"] == pytest.approx(0.475)
    assert "first_fail_v" not in figures
    assert "down to the lowest level" in output


def test_screen_that_failed_at_once_gives_no_level(tmp_path):
    write_run(tmp_path, [0.5, 0.475], lost={0: [(0, 1)]})
    code, figures, output = run(tmp_path, "screen")
    assert code == 0
    assert "screen_v" not in figures
    assert figures["levels_passed"] == 0


def test_screen_holds_one_pattern(tmp_path):
    write_run(tmp_path, [0.5, 0.475])
    replace_line(tmp_path / "checks.dat", "1 0.475 checkerboard", "1 0.475 inverse")
    code, figures, _ = run(tmp_path, "screen")
    assert code == 1
    assert figures == {}


def test_screen_stopped_within_a_level_is_refused(tmp_path):
    write_run(tmp_path, [0.5, 0.475])
    lines = (tmp_path / "cells.dat").read_text().splitlines()
    (tmp_path / "cells.dat").write_text("\n".join(lines[:300]) + "\n")
    code, figures, output = run(tmp_path, "screen")
    assert code == 1
    assert figures == {}
    assert "lacks check 1" in output


# RUN LOGS

def test_combined_level_takes_the_worse_pattern():
    assert railtest.combined_level(0.2, 0.25) == pytest.approx(0.25)
    assert railtest.combined_level(None, 0.25) is None


def test_screen_logs_are_read(tmp_path):
    folder = tmp_path / "screen"
    for corner, sample, inverse, text in [
        ("tt", 1, 0, "screen_v = 0.2250\n"),
        ("tt", 1, 1, "screen_v = 0.2500\n"),
        ("tt", 2, 0, "screen_v = 0.2000\n"),
        ("tt", 2, 1, "doAnalyses: TRAN:  Timestep too small; time = 1e-05\n"),
    ]:
        run_folder = folder / f"{corner}_inverse_{inverse}.0_sample_{sample}"
        run_folder.mkdir(parents=True)
        (run_folder / "run.sp").write_text("* run\n")
        (run_folder / "run.log").write_text("")
        (run_folder / "post.log").write_text(text)
    runs = railtest.screen_runs(folder)
    assert runs["tt"][1] == pytest.approx(0.25)
    assert runs["tt"][2] is None


def test_conditions_name_the_low_node_of_every_cell():
    lines = railtest.conditions("checkerboard")
    assert len(lines) == 256
    assert ".ic v(xarray.xcell_0_0_q)=0" in lines
    assert ".ic v(xarray.xcell_0_1_qb)=0" in lines
    inverse = railtest.conditions("inverse")
    assert ".ic v(xarray.xcell_0_0_qb)=0" in inverse


def test_committed_conditions_match_the_script(tmp_path):
    railtest.write_conditions(tmp_path)
    for pattern in railtest.PATTERNS:
        name = f"railtest_{pattern}.ic"
        assert (tmp_path / name).read_text() == (ROOT / "benches" / name).read_text()


def test_lost_bits_against_half_the_supply():
    checks = [(0.5, "checkerboard")]
    held = np.zeros((1, 16, 16))
    for row in range(16):
        for column in range(16):
            held[0, row, column] = 0.61 if (row + column) % 2 else -0.61
    assert railtest.lost_bits(held, checks, VDD) == [0]
    held[0, 2, 2] = -0.59
    held[0, 2, 3] = 0.59
    assert railtest.lost_bits(held, checks, VDD) == [2]


# PLOT

def make_screen_folder(root):
    for corner, sample, inverse, text in [
        ("tt", 1, 0, "screen_v = 0.1500\n"),
        ("tt", 1, 1, "screen_v = 0.1750\n"),
        ("tt", 2, 0, "levels_passed = 0\n"),
        ("tt", 2, 1, "screen_v = 0.5000\n"),
    ]:
        run_folder = root / "screen" / "spec" / "screen" / f"{corner}_inverse_{inverse}.0_sample_{sample}"
        run_folder.mkdir(parents=True)
        (run_folder / "run.sp").write_text("* run\n")
        (run_folder / "post.log").write_text(text)
    for sample, text in [(1, "q0_v = 0.15\nq1_v = 0.16\n"), (2, "doAnalyses: TRAN:  Timestep too small\n")]:
        run_folder = root / "drv" / "spec" / "drv" / f"tt_sample_{sample}"
        run_folder.mkdir(parents=True)
        (run_folder / "run.sp").write_text("* run\n")
        (run_folder / "run.log").write_text(text)


def test_screen_against_drv_plot(tmp_path):
    make_screen_folder(tmp_path)
    assert railtest.screen_runs(tmp_path / "screen" / "spec" / "screen")["tt"] == {1: 0.175, 2: float("inf")}
    done = subprocess.run([sys.executable, str(ROOT / "doc" / "plots.py"), "screen_cdf", str(tmp_path),
                           "--out", str(tmp_path / "screen_cdf.png")], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "screen_cdf.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_level_table_names_stopped_seeds(tmp_path):
    make_screen_folder(tmp_path)
    (tmp_path / "screen" / "spec" / "screen" / "tt_inverse_1.0_sample_1" / "post.log").unlink()
    lines = railtest.level_table(railtest.screen_runs(tmp_path / "screen" / "spec" / "screen"))
    assert lines[2] == "| tt | over 0.5 | over 0.5 | over 0.5 | 1 |"


def test_plot_needs_both_runs(tmp_path):
    make_screen_folder(tmp_path)
    shutil.rmtree(tmp_path / "drv")
    done = subprocess.run([sys.executable, str(ROOT / "doc" / "plots.py"), "screen_cdf", str(tmp_path),
                           "--out", str(tmp_path / "screen_cdf.png")], capture_output=True, text=True)
    assert done.returncode == 1
    assert "make screen" in done.stderr


def test_stopped_screen_gives_the_level_it_held_before_the_stop(tmp_path):
    screen = tmp_path / "screen"
    for inverse in (0, 1):
        folder = screen / f"ss_inverse_{inverse}.0_sample_3"
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text("* run at ss\n.param vdd=1.2\n")
        write_run(folder, [0.5, 0.475, 0.45], pattern="inverse" if inverse else "checkerboard")
    # the inverse run held three levels and stopped, so it wrote no post.log
    (screen / "ss_inverse_0.0_sample_3" / "post.log").write_text("screen_v = 0.4750\n")
    assert railtest.screen_runs(screen)["ss"][3] is None
    assert railtest.stopped_bounds(screen)["ss"][3] == pytest.approx(0.475)
    lines = railtest.level_table(railtest.screen_runs(screen), railtest.stopped_bounds(screen))
    assert lines[2].endswith("| 3 (0.475) |")
