#!/usr/bin/env python3
import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

BITLINES = [f"bl{column}" for column in range(16)] + [f"blb{column}" for column in range(16)]
RECOVERED = 0.95


class BadInput(Exception):
    pass


# INPUTS

def read_waves(path, needed):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BadInput(f"cannot read {path}: {error.strerror}")
    if len(lines) < 2:
        raise BadInput(f"{path} holds no samples")
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name
             for name in lines[0].split()]
    if not names or names[0] != "time":
        raise BadInput(f"{path} does not start with a time column")
    missing = [name for name in needed if name not in names]
    if missing:
        raise BadInput(f"{path} lacks the columns {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise BadInput(f"{path} line {number} has {len(fields)} fields, not {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BadInput(f"{path} line {number} is not numeric")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise BadInput(f"{path} has time running backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_sleeps(path):
    try:
        schedule = json.loads(Path(path).read_text())
        sleeps = schedule["sleeps"]
        return [(sleep["stop_ns"] * 1e-9, sleep["fall_ns"] * 1e-9, sleep["window_start_ns"] * 1e-9)
                for sleep in sleeps]
    except OSError as error:
        raise BadInput(f"cannot read {path}: {error.strerror}")
    except (ValueError, KeyError, TypeError) as error:
        raise BadInput(f"{path} is not a schedule with sleeps: {error}")


# MEASUREMENTS

def value_at(waves, name, time):
    times = waves["time"]
    if time < times[0] or time > times[-1]:
        raise BadInput(f"{name} has no sample at {time * 1e9:.1f} ns")
    return float(np.interp(time, times, waves[name]))


def first_crossing(waves, name, level, after, rising=True):
    times, values = waves["time"], waves[name]
    above = values >= level if rising else values <= level
    for index in range(1, len(times)):
        if times[index] <= after or not above[index] or above[index - 1]:
            continue
        start, end = values[index - 1], values[index]
        share = (level - start) / (end - start) if end != start else 0.0
        return times[index - 1] + share * (times[index] - times[index - 1])
    return None


def gaps(waves, time):
    # the first sample is the operating point of the sleeping macro
    vcell = abs(value_at(waves, "vcell", time) - waves["vcell"][0])
    vperi = abs(value_at(waves, "vperi", time) - waves["vperi"][0])
    bitline = max(abs(value_at(waves, name, time) - waves[name][0]) for name in BITLINES)
    return vcell, vperi, bitline


def print_gaps(samples, sleep_levels, waves):
    vcell, vperi, bitline = (max(sample[part] for sample in samples) for part in range(3))
    print(f"vcell_op_v = {waves['vcell'][0]:.4f}")
    print(f"vperi_op_v = {waves['vperi'][0]:.4f}")
    print(f"vcell_sleep_v = {min(sleep_levels):.4f}")
    print(f"vcell_gap_mv = {vcell * 1e3:.2f}")
    print(f"vperi_gap_mv = {vperi * 1e3:.2f}")
    print(f"bitline_gap_mv = {bitline * 1e3:.2f}")
    print(f"rail_gap_mv = {max(vcell, vperi, bitline) * 1e3:.2f}")


def sequence(waves, sleeps, vdd):
    samples, levels, recoveries, points = [], [], [], []
    for stop, fall, window in sleeps:
        samples.append(gaps(waves, window))
        levels.append(value_at(waves, "vcell", window))
        times = waves["time"]
        points.append(int(np.count_nonzero((times > stop) & (times < fall))))
        enable = first_crossing(waves, "hdr_en", vdd / 2, fall)
        if enable is None:
            raise BadInput(f"HDR_EN never rises after the sleep that ends at {fall * 1e9:.0f} ns")
        recovered = first_crossing(waves, "vcell", RECOVERED * vdd, enable)
        if recovered is None:
            raise BadInput(f"VCELL never reaches {RECOVERED:.0%} of VDD after {enable * 1e9:.0f} ns")
        recoveries.append(recovered - enable)
    print_gaps(samples, levels, waves)
    print(f"recovery_ns = {max(recoveries) * 1e9:.3f}")
    print(f"sleep_points = {max(points)}")


def sleep(waves):
    end = waves["time"][-1]
    print_gaps([gaps(waves, end)], [waves["vcell"][-1]], waves)


def main(argv=None):
    parser = argparse.ArgumentParser(description="rail levels of the devnap sleep benches")
    parser.add_argument("mode", choices=["sequence", "sleep"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args(argv)
    try:
        if args.dir is None or args.vdd is None:
            raise BadInput("the run folder and VDD are needed (SIGNOFF_DIR, SIGNOFF_VDD)")
        folder = Path(args.dir)
        needed = ["vcell", "vperi"] + BITLINES + (["hdr_en"] if args.mode == "sequence" else [])
        waves = read_waves(folder / "waves.dat", needed)
        if args.mode == "sequence":
            sleeps = read_sleeps(folder / "schedule.json")
            if not sleeps:
                raise BadInput("the schedule has no sleep")
            sequence(waves, sleeps, float(args.vdd))
        else:
            sleep(waves)
    except BadInput as error:
        print(f"rails: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
