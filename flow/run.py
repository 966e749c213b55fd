#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "flow" / "devnap_sequencer"
CONFIG = DESIGN / "config.mk"
CORNERS = ("slow", "fast")
CORES = 2


class FlowError(Exception):
    pass


# PARSING
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def number(text):
    value = float(text)
    if not math.isfinite(value):
        raise FlowError(f"not a finite number: {text}")
    return value


def parse_session(text):
    """Slacks, derate and constraint warnings of one slack.tcl session."""
    found = {}
    for key, pattern in (("setup", r"^worst slack max (\S+)\s*$"),
                         ("hold", r"^worst slack min (\S+)\s*$")):
        values = re.findall(pattern, text, re.MULTILINE)
        if len(values) != 1:
            raise FlowError(f"expected one 'worst slack' line for {key}, found {len(values)}")
        try:
            found[key] = number(values[0])
        except ValueError:
            raise FlowError(f"{key} slack is not a number: {values[0]}") from None

    arrivals = {}
    for min_max, derated, plain in re.findall(
            rf"^register arrival (max|min) {NUMBER} {NUMBER}\s*$", text, re.MULTILINE):
        if min_max in arrivals:
            raise FlowError(f"two register arrivals for {min_max}")
        arrivals[min_max] = (number(derated), number(plain))
    for min_max in ("max", "min"):
        if min_max not in arrivals:
            raise FlowError(f"no register arrival for {min_max}")
        if arrivals[min_max][1] <= 0:
            raise FlowError(f"register arrival for {min_max} is not positive")
    late = (arrivals["max"][0] / arrivals["max"][1] - 1) * 100
    early = (1 - arrivals["min"][0] / arrivals["min"][1]) * 100
    found["derate"] = min(late, early)

    block = re.search(r"^check_setup begin$(.*?)^check_setup end$", text, re.MULTILINE | re.DOTALL)
    if block is None:
        raise FlowError("no check_setup section")
    warnings = [line for line in block.group(1).splitlines() if line.strip()]
    if warnings:
        raise FlowError("constraints incomplete: " + "; ".join(warnings[:4]))
    return found


def route_violations(metrics_text, log_text):
    """Violations after detailed routing, from the metrics and the router's log, which must agree."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics unreadable: {error}") from None
    if "detailedroute__route__drc_errors" not in metrics:
        raise FlowError("route metrics have no detailedroute__route__drc_errors")
    counted = metrics["detailedroute__route__drc_errors"]
    if not isinstance(counted, int) or isinstance(counted, bool) or counted < 0:
        raise FlowError(f"route violation count is not a count: {counted!r}")
    logged = re.findall(r"Number of violations = (\d+)\.", log_text)
    if not logged:
        raise FlowError("route log has no violation count")
    if int(logged[-1]) != counted:
        raise FlowError(f"route log gives {logged[-1]} violations, metrics {counted}")
    return counted


def figures(sessions, violations):
    """Figures in print order from the sessions of every corner."""
    missing = [corner for corner in CORNERS if corner not in sessions]
    if missing:
        raise FlowError("no timing session for " + ", ".join(missing))
    # OpenSTA keeps delays in single precision, so the derate is given to 0.01%.
    result = {
        "route_violations": violations,
        "derate_pct": round(min(sessions[corner]["derate"] for corner in CORNERS), 2),
    }
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = sessions[corner]["setup"]
        result[f"hold_slack_{corner}_ns"] = sessions[corner]["hold"]
    return result


# TOOLS
def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def make(work, *arguments, log=None):
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}", *arguments]
    if log is None:
        return subprocess.run(command, cwd=work, capture_output=True, text=True)
    with open(log, "w") as stream:
        return subprocess.run(command, cwd=work, stdout=stream, stderr=subprocess.STDOUT, text=True)


def flow_variables(work, names):
    done = make(work, *[f"print-{name}" for name in names])
    if done.returncode != 0:
        raise FlowError("the flow's Makefile cannot be read:\n" + done.stdout[-2000:] + done.stderr[-2000:])
    values = {}
    for line in done.stdout.splitlines():
        match = re.match(r"^(\w+): ?(.*)$", line)
        if match and match.group(1) in names:
            values[match.group(1)] = match.group(2).split()
    absent = [name for name in names if not values.get(name)]
    if absent:
        raise FlowError("the flow sets no " + ", ".join(absent))
    return values


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def timing_session(work, corner, libraries, results):
    environment = dict(os.environ,
                       SEQUENCER_LIBERTY=" ".join(libraries),
                       SEQUENCER_ODB=str(results / "6_final.odb"),
                       SEQUENCER_SPEF=str(results / "6_final.spef"),
                       SEQUENCER_SDC=str(DESIGN / "constraint.sdc"))
    for key in ("SEQUENCER_ODB", "SEQUENCER_SPEF"):
        if not Path(environment[key]).is_file():
            raise FlowError(f"the flow wrote no {environment[key]}")
    log = work / f"timing_{corner}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(DESIGN / "slack.tcl")],
                              cwd=work, env=environment, stdout=stream, stderr=subprocess.STDOUT, text=True)
    text = read(log)
    if done.returncode != 0 or re.search(r"^\[ERROR", text, re.MULTILINE):
        raise FlowError(f"timing session at the {corner} corner failed, see {log}")
    return parse_session(text)


def main():
    parser = argparse.ArgumentParser(description="Sequencer through the kit's OpenROAD flow")
    default = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") \
        else ROOT / "build" / "flow" / "devnap_sequencer"
    parser.add_argument("--work", type=Path, default=default, help="flow folder, emptied first")
    parser.add_argument("--timing-only", action="store_true", help="judge a finished flow in --work again")
    options = parser.parse_args()
    work = options.work.resolve()

    try:
        if "FLOW_HOME" not in os.environ:
            raise FlowError("FLOW_HOME is not set")
        if not options.timing_only:
            shutil.rmtree(work, ignore_errors=True)
            work.mkdir(parents=True)
            started, cpu = time.monotonic(), cpu_seconds()
            done = make(work, "finish", log=work / "flow.log")
            wall, cpu = time.monotonic() - started, cpu_seconds() - cpu
            if done.returncode != 0:
                raise FlowError(f"the flow stopped, see {work / 'flow.log'}")
            print(f"flow: {cpu:.1f} CPU seconds, {wall:.1f} s wall on {CORES} cores")

        variables = flow_variables(work, ["RESULTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"])
        results = Path(variables["RESULTS_DIR"][0])
        logs = Path(variables["LOG_DIR"][0])
        violations = route_violations(read(logs / "5_2_route.json"), read(logs / "5_2_route.log"))

        sessions = {}
        cpu = cpu_seconds()
        for corner in CORNERS:
            sessions[corner] = timing_session(work, corner, variables[f"{corner.upper()}_LIB_FILES"], results)
        print(f"timing: {cpu_seconds() - cpu:.1f} CPU seconds for {len(CORNERS)} sessions")

        for name, value in figures(sessions, violations).items():
            print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    except FlowError as error:
        print(f"run.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
