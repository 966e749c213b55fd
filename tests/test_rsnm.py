import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "rsnm.py"
CASES = ROOT / "tests" / "cases" / "rsnm"


def run(*arguments, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments],
                          capture_output=True, text=True, env=env)


def figures(output):
    return {name: float(value)
            for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.M)}


def worst_cells(output):
    match = re.search(r"storing 0 is cell (\d+), storing 1 is cell (\d+)", output)
    return int(match.group(1)), int(match.group(2))


# PWL inverters that fall from 1 V to 0 over 0.2 V: with thresholds a (half-cell
# 2k+1, in q) and c (half-cell 2k, in qb) the squares are min(a, 0.8 - c) storing
# 0 and min(c, 0.8 - a) storing 1.

def test_symmetric_pair():
    result = run(str(CASES / "symmetric.dat"))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert abs(values["q0_mv"] - 400) < 1
    assert abs(values["q1_mv"] - 400) < 1


def test_storing_zero_worse():
    result = run(str(CASES / "q0_worse.dat"))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert abs(values["q0_mv"] - 300) < 1
    assert abs(values["q1_mv"] - 350) < 1
    assert worst_cells(result.stdout) == (5, 11)


def test_storing_one_worse():
    result = run(str(CASES / "q1_worse.dat"))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert abs(values["q0_mv"] - 350) < 1
    assert abs(values["q1_mv"] - 300) < 1
    assert worst_cells(result.stdout) == (11, 5)


def test_shallow_lobe_beside_its_stable_point():
    result = run(str(CASES / "shallow.dat"))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert abs(values["q0_mv"] - 25) < 1
    assert abs(values["q1_mv"] - 400) < 1
    assert worst_cells(result.stdout)[0] == 3


def test_monostable_cell_has_no_margin():
    result = run(str(CASES / "monostable.dat"))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values == {"q0_mv": 0.0, "q1_mv": 0.0}
    assert "cell 3 is not bistable" in result.stdout


def test_reads_the_run_folder(tmp_path):
    shutil.copy(CASES / "q0_worse.dat", tmp_path / "rsnm.dat")
    result = run(env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0, result.stderr
    assert abs(figures(result.stdout)["q0_mv"] - 300) < 1


def test_missing_file_fails(tmp_path):
    result = run(env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert figures(result.stdout) == {}


def test_garbled_file_fails():
    result = run(str(CASES / "garbled.dat"))
    assert result.returncode != 0
    assert figures(result.stdout) == {}


def test_header_only_fails(tmp_path):
    header = (CASES / "symmetric.dat").read_text().splitlines()[0]
    (tmp_path / "rsnm.dat").write_text(header + "\n")
    result = run(str(tmp_path / "rsnm.dat"))
    assert result.returncode != 0
    assert figures(result.stdout) == {}
