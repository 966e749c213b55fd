import importlib.util
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import readback  # noqa: E402


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


setup_hold = load("setup_hold", ROOT / "benches" / "setup_hold.py")
settle = load("settle", ROOT / "benches" / "settle.py")


# BISECTION

def test_bisection_brackets_a_known_threshold():
    threshold = 0.2137
    passing, failing, tried = setup_hold.bisect(lambda offset: offset >= threshold, 1.5, -0.5, 6)
    assert len(tried) == 6
    assert failing < threshold <= passing
    assert passing - failing == pytest.approx(2.0 / 64)
    assert tried[0] == (0.5, True)
    assert tried[1] == (0.0, False)


def test_bisection_that_never_fails_ends_at_the_failing_end():
    passing, failing, tried = setup_hold.bisect(lambda offset: True, 1.0, -1.0, 6)
    assert all(passed for _, passed in tried)
    assert failing == -1.0
    assert passing == pytest.approx(-1.0 + 2.0 / 64)


@pytest.mark.parametrize("passing, failing, steps", [(1.0, -1.0, 0), (0.5, 0.5, 6), (float("nan"), 0.0, 6)])
def test_bisection_refuses_a_bad_bracket(passing, failing, steps):
    with pytest.raises(ValueError):
        setup_hold.bisect(lambda offset: True, passing, failing, steps)


# STIMULUS

def test_setup_moves_the_access_changes_only():
    timeline = setup_hold.programme()
    launches = setup_hold.launch_times(timeline, "setup", 0.25)
    edges = [time for time, _ in timeline.edges]
    first = edges.index(timeline.accesses[0]["edge_ns"])
    assert first == 3
    for index in range(1, first):
        assert launches[index] == pytest.approx(edges[index - 1] + 0.1)
    for index in range(first, len(edges)):
        assert launches[index] == pytest.approx(edges[index] - 0.25)


def test_hold_moves_from_the_edge_before():
    timeline = setup_hold.programme()
    launches = setup_hold.launch_times(timeline, "hold", -0.3)
    edges = [time for time, _ in timeline.edges]
    assert launches[len(edges) - 1] == pytest.approx(edges[-2] - 0.3)


# PIN MARGINS

def synthetic_waves():
    # CLK rises through 0.6 V at 10.0 and 30.0 ns, a0 at 29.7 ns, cs at 10.2 ns
    time = np.round(np.arange(0.0, 50.0, 0.05), 4)
    clk = np.where(time % 20.0 >= 10.0, 1.2, 0.0)
    a0 = np.where(time >= 29.7, 1.2, 0.0)
    cs = np.where(time >= 10.2, 1.2, 0.0)
    names = ["time", "clk", "a0", "cs"]
    data = np.column_stack([time * 1e-9, clk, a0, cs])
    return readback.Waves(names, data)


def test_pin_margins_known_answer():
    waves = synthetic_waves()
    accesses = [{"edge_ns": 10.0}, {"edge_ns": 30.0}]
    changes = [(30.0, 29.6, ["a0"]), (30.0, 10.1, ["cs"])]
    setup_min, setup_max, hold_min, hold_max = setup_hold.pin_margins(waves, changes, accesses, 20.0, 0.6)
    # the crossings lie half a sample after the step, the clock's half a sample after its edge
    assert setup_min == pytest.approx(0.3, abs=0.03)
    assert setup_max == pytest.approx(19.8, abs=0.03)
    assert hold_min == pytest.approx(0.2, abs=0.03)
    assert hold_max == pytest.approx(19.7, abs=0.03)


def test_pin_that_never_moves_fails():
    waves = synthetic_waves()
    with pytest.raises(setup_hold.TrialError, match="crosses 0 times"):
        setup_hold.pin_margins(waves, [(30.0, 5.0, ["a0"])], [{"edge_ns": 10.0}, {"edge_ns": 30.0}], 20.0, 0.6)


def test_changes_away_from_the_accesses_fail():
    waves = synthetic_waves()
    with pytest.raises(setup_hold.TrialError, match="no input changes"):
        setup_hold.pin_margins(waves, [(30.0, 29.6, ["a0"])], [{"edge_ns": 70.0}], 20.0, 0.6)


# TRIAL INPUTS

def test_schedule_without_changes_fails(tmp_path):
    path = tmp_path / "schedule.json"
    path.write_text(json.dumps({"period_ns": 20.0, "accesses": []}))
    with pytest.raises(setup_hold.TrialError, match="no input changes"):
        setup_hold.read_changes(path)


def test_schedule_with_unknown_pin_fails(tmp_path):
    path = tmp_path / "schedule.json"
    path.write_text(json.dumps({"changes": [{"edge_ns": 70.0, "launch_ns": 69.5, "pins": ["sleep"]}]}))
    with pytest.raises(setup_hold.TrialError, match="sleep"):
        setup_hold.read_changes(path)


def test_written_trial_round_trips(tmp_path):
    timeline = setup_hold.programme()
    setup_hold.write_trial(tmp_path, timeline, "setup", 0.5)
    changes = setup_hold.read_changes(tmp_path / "schedule.json")
    assert (90.0, 89.5, ["a0"] + [f"d{bit}" for bit in range(8)]) in changes
    text = (tmp_path / "trial.inc").read_text()
    assert "89.500n {vdd} 89.600n 0" in text


def test_garbled_waveform_fails(tmp_path):
    setup_hold.write_trial(tmp_path, setup_hold.programme(), "hold", 0.0)
    (tmp_path / "waves.dat").write_text("time clk\n0 0\n1e-9 zero\n")
    with pytest.raises(setup_hold.TrialError):
        setup_hold.verdict(tmp_path, 1.2)


def test_verdict_needs_no_errors_and_a_quiet_wordline():
    assert setup_hold.passes(0, 10.9)
    assert not setup_hold.passes(1, 10.9)
    assert not setup_hold.passes(0, 1109.1)


# SETTLE

def test_settle_two_is_the_single_wake_of_the_model_stimulus():
    import bench_stimulus
    ours, theirs = settle.wake_programme(2), bench_stimulus.wake_programme()
    assert ours.edges == theirs.edges
    assert ours.accesses == theirs.accesses


@pytest.mark.parametrize("setting, edges", [(0, 2), (1, 3), (2, 4), (3, 5)])
def test_first_read_after_e1_plus_ns(setting, edges):
    timeline = settle.wake_programme(setting)
    released = timeline.sleeps[0]["fall_ns"]
    first = timeline.accesses[0]["edge_ns"]
    # E0 launches SLEEP low, E1 samples it, N_s = SETTLE, and SETTLE = 0 reads at E2
    assert first - released == pytest.approx(edges * 20.0)


@pytest.mark.parametrize("setting, pins", [(0, ("0s", "0s")), (2, ("1s", "0s")), (3, ("1s", "1s"))])
def test_digital_source_carries_the_setting_and_leaves_the_module(setting, pins):
    kept = settle.host.SETTLE
    text = settle.digital_source(settle.wake_programme(setting), setting)
    names = text.splitlines()[1].split()[2:]
    first = dict(zip(names, text.splitlines()[2].split()[1:]))
    assert (first["settle1"], first["settle0"]) == pins
    assert settle.host.SETTLE == kept
