import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "drv.sp"
CASES = ROOT / "tests" / "cases" / "drv"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


def run(tmp_path, cell, vdd, shorten=False):
    """The drv deck with a behavioural cell in place of the kit's devices."""
    deck = DECK.read_text()
    deck = re.sub(r"^\.include \$ROOT/cells/devnap_bitcell\.spice$", lambda _: (CASES / cell).read_text(),
                  deck, count=1, flags=re.M)
    deck = deck.replace("\n", f"\n.param vdd={vdd}\n", 1)
    if shorten:
        deck = deck.replace("tran $&period $&tstop", "let tstop = tstop / 2\ntran $&period $&tstop")
    (tmp_path / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin:/usr/local/bin", "HOME": str(tmp_path)}, timeout=300)
    figures = {name: float(value) for name, value in re.findall(r"^(q[01]_\w+) = (\S+)", done.stdout, re.M)}
    return figures, done.stdout


# The stand-in cell loses a stored 1 below 0.295 V and keeps a stored 0 at every level.

def test_levels_of_both_patterns(tmp_path):
    figures, log = run(tmp_path, "loses_one.spice", 1.08)
    assert figures == pytest.approx({"q0_v": 0.12, "q1_v": 0.30, "q0_split_mv": 120, "q1_split_mv": -120}, abs=2), log
    assert "storing 1 keep data down to (V) 0.3 0.3" in log


def test_floor_at_other_supply(tmp_path):
    figures, log = run(tmp_path, "loses_one.spice", 1.2)
    assert figures["q0_v"] == pytest.approx(0.12) and figures["q1_v"] == pytest.approx(0.30), log


def test_short_run_prints_nothing(tmp_path):
    figures, log = run(tmp_path, "loses_one.spice", 1.08, shorten=True)
    assert figures == {}
    assert "drv: error" in log
    assert "keep data down to" not in log
