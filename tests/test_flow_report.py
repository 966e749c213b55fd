import importlib.util
import json
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("flow_run", Path(__file__).resolve().parents[1] / "flow" / "run.py")
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)


def session(setup="15.0896", hold="0.1980", late=(1.05e-9, 1.0e-9), early=(0.95e-9, 1.0e-9),
            warnings=""):
    return "\n".join([
        "check_setup begin",
        warnings,
        "check_setup end",
        "Startpoint: SLEEP (input port clocked by CLK)",
        f"worst slack max {setup}",
        f"worst slack min {hold}",
        f"register arrival max {late[0]} {late[1]}",
        f"register arrival min {early[0]} {early[1]}",
        "",
    ])


# SESSION
def test_session_known_answer():
    found = run.parse_session(session(setup="15.0896", hold="-0.0125"))
    assert found["setup"] == pytest.approx(15.0896)
    assert found["hold"] == pytest.approx(-0.0125)
    assert found["derate"] == pytest.approx(5.0)


@pytest.mark.parametrize("late, early, expected", [
    ((1.10e-9, 1.0e-9), (0.95e-9, 1.0e-9), 5.0),
    ((1.05e-9, 1.0e-9), (0.90e-9, 1.0e-9), 5.0),
    ((1.06e-9, 1.0e-9), (0.96e-9, 1.0e-9), 4.0),
    ((1.04e-9, 1.0e-9), (0.94e-9, 1.0e-9), 4.0),
])
def test_session_derate_is_the_smaller_side(late, early, expected):
    assert run.parse_session(session(late=late, early=early))["derate"] == pytest.approx(expected)


def test_session_derate_of_wrong_sign_is_negative():
    found = run.parse_session(session(late=(0.95e-9, 1.0e-9), early=(1.05e-9, 1.0e-9)))
    assert found["derate"] == pytest.approx(-5.0)



def test_session_launch_edge_left_in_reads_low():
    # Arrivals that still hold the 8 ns falling launch edge dilute the derate far below 5%.
    found = run.parse_session(session(late=(8.0e-9 + 1.05e-9, 8.0e-9 + 1.0e-9)))
    assert found["derate"] == pytest.approx(100 * 0.05e-9 / 9.0e-9)

@pytest.mark.parametrize("text", [
    session().replace("worst slack min 0.1980\n", ""),
    session(setup="INF"),
    session(hold="0.19.8"),
    session().replace("register arrival min", "register arrival"),
    session(early=(0.95e-9, 0.0)),
    session().replace("check_setup end\n", ""),
    session(warnings="Warning: There are 3 unconstrained endpoints."),
    session() + "worst slack max 1.0\n",
    "",
])
def test_session_bad_input_fails(text):
    with pytest.raises(run.FlowError):
        run.parse_session(text)


# ROUTE
ROUTE_LOG = "    Completing 100% with 3 violations.\n[INFO DRT-0199]   Number of violations = {}.\n"


def test_route_known_answer():
    metrics = json.dumps({"detailedroute__route__drc_errors": 3})
    assert run.route_violations(metrics, ROUTE_LOG.format(3)) == 3


@pytest.mark.parametrize("metrics, log", [
    (json.dumps({"detailedroute__route__drc_errors": 0}), ROUTE_LOG.format(3)),
    (json.dumps({"detailedroute__route__drc_errors": 3}), ROUTE_LOG.format(0)),
    (json.dumps({"detailedroute__route__drc_errors__iter:0": 0}), ROUTE_LOG.format(0)),
    (json.dumps({"detailedroute__route__drc_errors": 0.5}), ROUTE_LOG.format(0)),
    (json.dumps({"detailedroute__route__drc_errors": 0}), "no count here\n"),
    ('{"detailedroute__route__drc_errors": ', ROUTE_LOG.format(0)),
])
def test_route_bad_input_fails(metrics, log):
    with pytest.raises(run.FlowError):
        run.route_violations(metrics, log)


# FIGURES
def corners(slow_derate, fast_derate):
    return {"slow": {"setup": 15.1, "hold": 0.2, "derate": slow_derate},
            "fast": {"setup": 15.6, "hold": 0.13, "derate": fast_derate}}


@pytest.mark.parametrize("slow_derate, fast_derate", [(5.0, 4.5), (4.5, 5.0)])
def test_figures_take_the_smaller_derate(slow_derate, fast_derate):
    result = run.figures(corners(slow_derate, fast_derate), 0)
    assert result["derate_pct"] == pytest.approx(4.5)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.2)
    assert result["hold_slack_fast_ns"] == pytest.approx(0.13)
    assert list(result) == ["route_violations", "derate_pct", "setup_slack_slow_ns", "hold_slack_slow_ns",
                            "setup_slack_fast_ns", "hold_slack_fast_ns"]


def test_figures_need_both_corners():
    with pytest.raises(run.FlowError):
        run.figures({"slow": corners(5.0, 5.0)["slow"]}, 0)
