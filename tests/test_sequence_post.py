import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import sequence_post  # noqa: E402


def figures(**values):
    return dict(values)


@pytest.mark.parametrize("order", [(81.4, 82.6), (82.6, 81.4)])
def test_worst_of_the_two_runs(order):
    first, second = order
    runs = {"checkerboard": figures(wake_ns=first, split_mv=first * 4, first_read_errors=1, vcell_op_v=0.457),
            "inverse": figures(wake_ns=second, split_mv=second * 4, first_read_errors=2, vcell_op_v=0.447)}
    combined = sequence_post.combine(runs)
    assert combined["wake_ns"] == pytest.approx(82.6)
    assert combined["split_mv"] == pytest.approx(81.4 * 4)
    assert combined["first_read_errors"] == 3
    assert combined["vcell_op_v"] == pytest.approx(0.457)
    assert combined["vcell_inverse_op_v"] == pytest.approx(0.447)


def test_every_rule_has_one_kind():
    names = [name for group in sequence_post.WORST.values() for name in group]
    assert len(names) == len(set(names))


def test_unknown_figure_fails():
    with pytest.raises(sequence_post.InputError):
        sequence_post.combine({"checkerboard": {"new_ns": 1.0}, "inverse": {"new_ns": 2.0}})


def test_figure_of_one_run_only_fails():
    with pytest.raises(sequence_post.InputError):
        sequence_post.combine({"checkerboard": {"wake_ns": 1.0}, "inverse": {}})


def test_parse_keeps_lines_and_refuses_garble():
    found, lines = sequence_post.parse("wake after 5010 ns\nwake_ns = 81.4\n", "test")
    assert found == {"wake_ns": 81.4} and lines == ["wake after 5010 ns"]
    with pytest.raises(sequence_post.InputError):
        sequence_post.parse("wake_ns = fast\n", "test")


def test_missing_runs_fail(tmp_path, capsys):
    assert sequence_post.main(["--dir", str(tmp_path), "--vdd", "1.2"]) == 1
    assert "failed on the checkerboard run" in capsys.readouterr().err
