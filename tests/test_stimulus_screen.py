import filecmp
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import rails  # noqa: E402
import readback  # noqa: E402
import stimulus  # noqa: E402

COMMITTED = ROOT / "benches" / "stimulus"
VDD = 1.2
CRITICAL = (2 * stimulus.CRITICAL_ROW, 2 * stimulus.CRITICAL_ROW + 1)


@pytest.fixture(scope="module")
def timeline():
    return stimulus.programme("screen")


def channel_level(points, time):
    # the tester channel, with {vdd} and {screen_level} as numbers
    values = {"{vdd}": VDD, "{screen_level}": stimulus.SCREEN_LEVEL_V}
    times = [point for point, _ in points]
    levels = [values[level] for _, level in points]
    return float(np.interp(time, times, levels))


def test_written_files_match_the_generator(tmp_path):
    stimulus.main(["screen", "march", "sequence", "sleep", "power", "access", "--out", str(tmp_path)])
    for path in sorted(tmp_path.iterdir()):
        assert filecmp.cmp(path, COMMITTED / path.name, shallow=False), path.name


def test_both_sleeps_wake_at_settle_2(timeline):
    assert [sleep["settle"] for sleep in timeline.sleeps] == [stimulus.SETTLE, stimulus.SETTLE]
    assert timeline.sleeps[0]["stop_ns"] == 0.0


def test_every_word_is_read_after_each_screen(timeline):
    falls = [sleep["fall_ns"] for sleep in timeline.sleeps] + [np.inf]
    patterns = [False, True]
    for index, inverse in enumerate(patterns):
        reads = [access for access in timeline.accesses if access["op"] == "read"
                 and falls[index] < access["edge_ns"] < falls[index + 1]]
        assert sorted(read["addr"] for read in reads) == list(range(stimulus.WORDS))
        for read in reads:
            assert read["data"] == stimulus.checkerboard(read["addr"], inverse=inverse)
        first = reads[:2]
        assert [read["phase"] for read in first] == ["first", "first"]
        assert {read["addr"] for read in first} == set(CRITICAL)
        assert [read["data"] for read in first] == [0xFF, 0x00]
        assert all(read["phase"] == "retention" for read in reads[2:])


def test_inverse_is_written_before_the_second_sleep(timeline):
    second = timeline.sleeps[1]
    writes = [access for access in timeline.accesses if access["op"] == "write"]
    assert sorted(write["addr"] for write in writes) == list(range(stimulus.WORDS))
    assert all(write["data"] == stimulus.checkerboard(write["addr"], inverse=True) for write in writes)
    assert max(write["edge_ns"] for write in writes) < second["stop_ns"]
    assert min(write["edge_ns"] for write in writes) > timeline.sleeps[0]["fall_ns"]


def test_test_en_stays_inside_each_sleep_with_the_port_at_vdd(timeline):
    changes = timeline.digital["test_en"]
    assert [level for _, level in changes] == [1, 0, 1, 0]
    points = timeline.analog["vcell_test"]
    for index, sleep in enumerate(timeline.sleeps):
        (rise, _), (fall, _) = changes[2 * index:2 * index + 2]
        assert sleep["stop_ns"] + 1000.0 <= rise < fall < sleep["fall_ns"]
        assert sleep["window_start_ns"] == pytest.approx(rise)
        assert channel_level(points, rise) == pytest.approx(VDD)
        assert channel_level(points, fall) == pytest.approx(VDD)


def test_each_hold_is_5_us_at_the_screen_level(timeline):
    points = timeline.analog["vcell_test"]
    holds = [timeline.windows[f"hold{index}"] for index in range(2)]
    for (start, end), sleep in zip(holds, timeline.sleeps):
        assert end - start == pytest.approx(stimulus.SCREEN_HOLD_US * 1000.0)
        assert sleep["stop_ns"] < start < end < sleep["fall_ns"]
        for time in np.linspace(start, end, 11):
            assert channel_level(points, time) == pytest.approx(stimulus.SCREEN_LEVEL_V)
    assert stimulus.SCREEN_LEVEL_V == 0.5


def test_cells_are_checked_in_each_hold_at_release_and_after_the_reads(timeline):
    checks = [(check["time_ns"], check["pattern"]) for check in timeline.checks]
    assert [pattern for _, pattern in checks] == ["checkerboard"] * 3 + ["inverse"] * 3
    assert [time for time, _ in checks] == sorted(time for time, _ in checks)
    assert checks[0][0] == timeline.windows["hold0"][1]
    assert checks[3][0] == timeline.windows["hold1"][1]
    assert checks[1][0] == timeline.sleeps[0]["fall_ns"]
    assert checks[4][0] == timeline.sleeps[1]["fall_ns"]


def test_digital_source_carries_test_en(tmp_path):
    stimulus.main(["screen", "--out", str(tmp_path)])
    rows = [line.split() for line in (tmp_path / "screen.src").read_text().splitlines()
            if not line.startswith("*")]
    column = 1 + stimulus.DIGITAL_PINS.index("test_en")
    edges = [(float(row[0]) * 1e9, row[column]) for previous, row in zip(rows, rows[1:])
             if row[column] != previous[column]]
    expected = [(time, f"{level}s") for time, level in stimulus.programme("screen").digital["test_en"]]
    assert [state for _, state in edges] == [state for _, state in expected]
    assert [time for time, _ in edges] == pytest.approx([time for time, _ in expected])


def test_include_drives_the_port_and_keeps_the_checkerboard(tmp_path):
    stimulus.main(["screen", "--out", str(tmp_path)])
    text = (tmp_path / "screen.inc").read_text()
    assert f".param screen_level={stimulus.SCREEN_LEVEL_V}" in text
    assert "vvcell_test vcell_test 0 pwl(" in text
    for name in ("t_hold0_from", "t_hold0_to", "t_hold1_from", "t_hold1_to"):
        assert f" {name}=" in text
    conditions = [line for line in text.splitlines() if line.startswith(".ic ")]
    words = [stimulus.checkerboard(address) for address in range(stimulus.WORDS)]
    assert conditions == stimulus.initial_conditions(words)


def test_schedule_is_read_by_the_post_scripts(tmp_path):
    stimulus.main(["screen", "--out", str(tmp_path)])
    schedule = readback.read_schedule(tmp_path / "screen.json", True)
    assert len(schedule.reads) == 2 * stimulus.WORDS
    assert len(schedule.sleeps) == 2
    period, sleeps, checks = rails.read_schedule(tmp_path / "screen.json", True)
    assert period == stimulus.PERIOD_NS
    assert len(sleeps) == 2 and len(checks) == 6
