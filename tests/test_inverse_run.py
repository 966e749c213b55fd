import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import inverse_run  # noqa: E402
import stimulus  # noqa: E402


def held_lines():
    lines = []
    for row in range(16):
        for column in range(16):
            low = "q" if (row + column) % 2 == 0 else "qb"
            lines.append(f".ic v(xdut.xcore.xarray.xcell_{row}_{column}_{low})=0")
    return lines


def deck(held=None, switch=".param pattern_inverse=0", end=".end"):
    lines = ["* run at ff", ".option seed=2", ".temp 85", ".include cells.spice", switch]
    lines += held_lines() if held is None else held
    lines += [".control", "run", ".endc", end]
    return "\n".join(lines) + "\n"


def test_every_cell_swaps_its_held_node():
    held = [line for line in inverse_run.inverse_deck(deck()).splitlines() if line.startswith(".ic")]
    assert len(held) == 256
    assert ".ic v(xdut.xcore.xarray.xcell_0_0_qb)=0" in held
    assert ".ic v(xdut.xcore.xarray.xcell_0_1_q)=0" in held
    assert ".ic v(xdut.xcore.xarray.xcell_15_14_q)=0" in held
    assert ".ic v(xdut.xcore.xarray.xcell_0_0_q)=0" not in held


def test_switch_set_after_the_deck_and_the_rest_kept():
    lines = inverse_run.inverse_deck(deck()).splitlines()
    assert lines[-2:] == [".param pattern_inverse=1", ".end"]
    for line in ("* run at ff", ".option seed=2", ".temp 85", ".param pattern_inverse=0", "run"):
        assert line in lines


@pytest.mark.parametrize("held", [held_lines()[:-1], held_lines() + held_lines()[:1],
                                  held_lines()[:-1] + [".ic v(xdut.xcore.vcell)=0.5"],
                                  held_lines()[:-1] + [".ic v(xdut.xcore.xarray.xcell_15_15_q)=0.3"]])
def test_wrong_holds_fail(held):
    with pytest.raises(inverse_run.InputError):
        inverse_run.inverse_deck(deck(held))


@pytest.mark.parametrize("text", [deck(switch="* no switch"), deck(end="* no end"),
                                  deck().replace(".param pattern_inverse=0", ".param pattern_inverse=0\n"
                                                 ".param pattern_inverse=0")])
def test_garbled_deck_fails(text):
    with pytest.raises(inverse_run.InputError):
        inverse_run.inverse_deck(text)


def test_missing_deck_fails(tmp_path, capsys):
    assert inverse_run.main([str(tmp_path / "run.sp")]) == 1
    assert "cannot read" in capsys.readouterr().err
    assert not (tmp_path / "inverse").exists()


def test_missing_cells_fail(tmp_path, capsys):
    (tmp_path / "run.sp").write_text(deck())
    assert inverse_run.main([str(tmp_path / "run.sp")]) == 1
    assert "no cells.spice" in capsys.readouterr().err


# STIMULUS OF THE TWO RUNS

def test_inverse_schedule_reads_a_full_word_first_after_each_wake():
    timeline = stimulus.sequence_programme()
    plain = stimulus.build_schedule("sequence", timeline, "test")
    inverse = stimulus.inverse_schedule(plain)
    for schedule, pattern in ((plain, False), (inverse, True)):
        firsts = [access for access in schedule["accesses"] if access["phase"] == "first"]
        assert [access["data"] for access in firsts] == [0xFF, 0x00, 0xFF, 0x00]
        for access in firsts:
            assert access["data"] == stimulus.checkerboard(access["addr"], inverse=pattern)
            assert access["row"] == stimulus.CRITICAL_ROW
    assert [access["addr"] for access in plain["accesses"]] == [30, 31, 30, 31]
    assert [access["addr"] for access in inverse["accesses"]] == [31, 30, 31, 30]
    assert {check["pattern"] for check in plain["checks"]} == {"checkerboard"}
    assert {check["pattern"] for check in inverse["checks"]} == {"inverse"}
    assert inverse["sleeps"] == plain["sleeps"]


def test_first_read_address_follows_the_switch():
    timeline = stimulus.sequence_programme()
    levels = [level for _, level in stimulus.pin_pwl(timeline, "a0")]
    assert levels.count("{vdd*pattern_inverse}") == 4
    assert levels.count("{vdd*(1-pattern_inverse)}") == 4
    assert all(level in (0, 1) or "pattern_inverse" in level for level in levels)


def test_committed_inverse_schedule_matches(tmp_path):
    stimulus.main(["sequence", "--out", str(tmp_path)])
    committed = json.loads((ROOT / "benches" / "stimulus" / "sequence_inverse.json").read_text())
    assert json.loads((tmp_path / "sequence_inverse.json").read_text()) == committed
