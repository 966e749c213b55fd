import shutil
import struct
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "plots.py"
CASES = ROOT / "tests" / "cases" / "plots"


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True)


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_wake_from_synthetic_run(tmp_path):
    out = tmp_path / "wake.png"
    result = run("wake", CASES / "wake", "--out", out)
    assert result.returncode == 0, result.stderr
    assert png_size(out) == (800, 500)
    assert out.stat().st_size < 150_000


def test_missing_run_folder(tmp_path):
    out = tmp_path / "wake.png"
    result = run("wake", tmp_path / "absent", "--out", out)
    assert result.returncode != 0
    assert "not a run folder" in result.stderr
    assert not out.exists()


def test_missing_column(tmp_path):
    out = tmp_path / "wake.png"
    result = run("wake", CASES / "no_vcell", "--out", out)
    assert result.returncode != 0
    assert "vcell" in result.stderr
    assert not out.exists()


def test_missing_deck(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "wake", folder)
    (folder / "run.sp").unlink()
    result = run("wake", folder, "--out", tmp_path / "wake.png")
    assert result.returncode != 0
    assert "run.sp" in result.stderr


def test_second_read_beyond_waveform(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "wake", folder)
    lines = (folder / "waves.dat").read_text().splitlines()
    (folder / "waves.dat").write_text("\n".join(lines[:300]) + "\n")
    result = run("wake", folder, "--out", tmp_path / "wake.png")
    assert result.returncode != 0
    assert "before the second read" in result.stderr


def test_drv_run_without_figures(tmp_path):
    sample = tmp_path / "drv" / "tt_sample_1"
    sample.mkdir(parents=True)
    (sample / "run.sp").write_text("* run at tt, 1.2 V, 27 C\n.param vdd=1.2\n")
    (sample / "run.log").write_text("drv: 32 cells from 1.2 V down\n")
    result = run("retention", tmp_path / "drv", "--out", tmp_path / "retention.png")
    assert result.returncode != 0
    assert "neither q0_v" in result.stderr


def test_read_run_without_conditions(tmp_path):
    folder = tmp_path / "ss_temp_-20"
    folder.mkdir()
    (folder / "run.sp").write_text("* devnap access, reduced array view\n.param vdd=1.08\n")
    result = run("read", folder, "--out", tmp_path / "read.png")
    assert result.returncode != 0
    assert "does not set the MOS corner" in result.stderr
    assert not (tmp_path / "read.png").exists()
