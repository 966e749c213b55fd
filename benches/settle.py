#!/usr/bin/env python3
import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import bench_stimulus  # noqa: E402
import stimulus as host  # noqa: E402

DECK = ROOT / "benches" / "model_wake.sp"
SETTINGS = (0, 1, 2, 3)
GENERATOR = "benches/settle.py"
LOW_SUPPLY_V = 1.1
# As in the sequence bench: at 1.08 V the default reltol stops the wake with
# 'timestep too small', so the run tightens it to 2.5e-4.
LOW_SUPPLY_RELTOL = 2.5e-4


def wake_programme(settle):
    """A single wake at this SETTLE from the model bench's sleeping operating point."""
    timeline = host.Timeline()
    timeline.wake_from_window(bench_stimulus.WINDOW_US, settle=settle)
    timeline.check("checkerboard", timeline.sleeps[-1]["fall_ns"])
    host.first_reads(timeline, host.checkerboard)
    timeline.check("checkerboard")
    timeline.idle(1)
    return timeline


def digital_source(timeline, settle):
    return host.format_digital(timeline, GENERATOR, f"settle {settle}")


def deck_text(places, vdd):
    text = bench.compose(DECK, places)
    if vdd < LOW_SUPPLY_V:
        title, rest = text.split("\n", 1)
        text = f"{title}\n.option reltol={LOW_SUPPLY_RELTOL}\n{rest}"
    return text


def run_setting(folder, places, vdd, settle):
    run = folder / f"settle_{settle}"
    run.mkdir(parents=True, exist_ok=True)
    timeline = wake_programme(settle)
    bench_stimulus.write_include(timeline, run / "wake.inc")
    bench_stimulus.write_schedule(timeline, run / "schedule.json")
    (run / "wake.src").write_text(digital_source(timeline, settle))
    (run / "run.sp").write_text(deck_text(places | {"RUN": run}, vdd))

    started = bench.child_cpu()
    log = run / "run.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, stdout=handle, stderr=subprocess.STDOUT)
    cpu = bench.child_cpu() - started
    found = bench.log_errors(log.read_text(errors="replace"))
    if done.returncode != 0 or found:
        reason = found[0] if found else f"exit code {done.returncode}"
        raise bench.BenchError(f"ngspice failed at SETTLE = {settle}: {reason} (see {log})")

    values = bench.script_values([sys.executable, str(ROOT / "benches" / "readback.py"), "sequence",
                                  "--dir", str(run), "--vdd", str(vdd)], f"SETTLE = {settle}")
    # SETTLE = 0 wakes in two cycles, and readback gives its figures their own names
    prefix = "fast_" if settle == 0 else ""
    cycles = bench.need(values, f"{prefix}first_read_cycles", f"SETTLE = {settle}")
    wanted = host.wake_cycles(settle)
    if cycles != wanted:
        raise bench.BenchError(f"the first read at SETTLE = {settle} lies {cycles:.0f} cycles after SLEEP, "
                               f"not {wanted}")
    return {"wake_ns": bench.need(values, f"{prefix}wake_ns", "wake"),
            "first_read_errors": bench.need(values, f"{prefix}first_read_errors", "wake"),
            "split_mv": bench.need(values, "split_mv", "wake"),
            "cpu_s": cpu}


def main(argv=None):
    parser = argparse.ArgumentParser(description="devnap wake time on transistors at each SETTLE setting")
    parser.add_argument("--settle", type=int, nargs="+", choices=SETTINGS, default=list(SETTINGS))
    arguments = parser.parse_args(argv)
    try:
        folder, places, vdd = bench.settings()
        found = {settle: run_setting(folder, places, vdd, settle) for settle in arguments.settle}
    except bench.BenchError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1

    for settle, figures in found.items():
        for name, value in figures.items():
            print(f"settle{settle}_{name} = {value:.6g}")
    return 1 if any(figures["first_read_errors"] for figures in found.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
