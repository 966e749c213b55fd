#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "model"))
from bench import BenchError, log_values  # noqa: E402

# How each figure of the two runs makes the bench's figure
WORST = {
    "max": ["wl_glitch_mv", "wake_ns", "first_read_edge_ns", "first_read_cycles", "fast_wake_ns",
            "fast_first_read_cycles", "read_peak_ma", "vcell_gap_mv", "vperi_gap_mv", "bitline_gap_mv",
            "rail_gap_mv", "recovery_ns", "inrush_ma", "sleep_points", "vcell_over_mv", "wl_over_mv"],
    "min": ["split_mv", "vcell_sleep_v", "pd_lead_ns", "iso_vperi_pct", "e2_rail_pct", "retention_margin_mv"],
    "sum": ["first_read_errors", "reads", "fast_first_read_errors", "retention_errors"],
    # each run's own operating point, printed under its pattern
    "own": ["vcell_op_v", "vperi_op_v"],
}
RULE = {name: rule for rule, names in WORST.items() for name in names}
RUNS = [("checkerboard", "."), ("inverse", "inverse")]


class InputError(Exception):
    pass


def parse(text, where):
    """The figures of a script's output, and its other lines."""
    try:
        figures = log_values(text)
    except BenchError as error:
        raise InputError(f"{where}: {error}")
    return figures, [line for line in text.splitlines() if "=" not in line]


def combine(runs):
    """The bench's figures from {pattern: figures} of its runs."""
    names = set().union(*(figures.keys() for figures in runs.values()))
    unknown = sorted(name for name in names if name not in RULE)
    if unknown:
        raise InputError(f"no rule for {', '.join(unknown)}")
    combined = {}
    for name in sorted(names, key=lambda name: list(RULE).index(name)):
        missing = [pattern for pattern, figures in runs.items() if name not in figures]
        if missing:
            raise InputError(f"{name} is missing from the {' and '.join(missing)} run")
        values = [runs[pattern][name] for pattern in runs]
        rule = RULE[name]
        if rule == "own":
            for pattern, figures in runs.items():
                own = name if pattern == RUNS[0][0] else name.replace("_op_", f"_{pattern}_op_")
                combined[own] = figures[name]
        else:
            combined[name] = {"max": max, "min": min, "sum": sum}[rule](values)
    return combined


def format_value(value):
    return str(int(value)) if value == int(value) and abs(value) < 1e15 else f"{value:.6g}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the sequence bench from its checkerboard and inverse runs")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args(argv)
    try:
        if args.dir is None or args.vdd is None:
            raise InputError("the run folder and VDD are needed (SIGNOFF_DIR, SIGNOFF_VDD)")
        runs = {}
        for pattern, sub in RUNS:
            folder = Path(args.dir) / sub
            figures = {}
            for script in ("readback.py", "rails.py"):
                done = subprocess.run([sys.executable, str(HERE / script), "sequence", "--dir", str(folder),
                                       "--vdd", str(args.vdd)], capture_output=True, text=True)
                if done.returncode != 0:
                    raise InputError(f"{script} failed on the {pattern} run: {done.stderr.strip()}")
                found, lines = parse(done.stdout, f"{script} on the {pattern} run")
                clash = sorted(set(found) & set(figures))
                if clash:
                    raise InputError(f"{script} repeats {', '.join(clash)} on the {pattern} run")
                figures.update(found)
                for line in lines:
                    print(f"{pattern}: {line}")
            runs[pattern] = figures
        combined = combine(runs)
    except InputError as error:
        print(f"sequence_post: {error}", file=sys.stderr)
        return 1
    for name, value in combined.items():
        print(f"{name} = {format_value(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
