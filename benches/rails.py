#!/usr/bin/env python3
import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from readback import FALL, RISE, InputError, crossings, read_waves  # noqa: E402
from stimulus import alias_word, wake_cycles  # noqa: E402

BITLINES = [f"bl{column}" for column in range(16)] + [f"blb{column}" for column in range(16)]
WORDLINES = [f"wl{row}" for row in range(16)]
ROWS = 16
COLUMNS = 16
RECOVERED = 0.95
SETTLE_LIMIT = 4
RELEASE_SHARE = 0.1        # pd below and VPERI above this share of VDD
PATTERNS = ("checkerboard", "inverse", "alias")


# INPUTS

def read_schedule(path, need_checks):
    try:
        schedule = json.loads(Path(path).read_text())
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}")
    except ValueError as error:
        raise InputError(f"{path} is not JSON: {error}")
    try:
        period = float(schedule["period_ns"])
        sleeps = [(float(sleep["stop_ns"]), float(sleep["fall_ns"]), float(sleep["window_start_ns"]),
                   int(sleep["settle"])) for sleep in schedule["sleeps"]]
        checks = [(float(check["time_ns"]), check["pattern"]) for check in schedule.get("checks", [])]
    except (KeyError, TypeError, ValueError) as error:
        raise InputError(f"{path} is not a schedule with sleeps: {error}")
    if need_checks and not checks:
        raise InputError(f"{path} has no cell checks")
    for *_, settle in sleeps:
        if not 0 <= settle < SETTLE_LIMIT:
            raise InputError(f"{path} has a sleep with settle {settle}")
    for _, pattern in checks:
        if pattern not in PATTERNS:
            raise InputError(f"{path} has a check of unknown pattern '{pattern}'")
    return period, sleeps, checks


def read_cells(path, checks):
    """q - qb of every cell at each check, as an array [check, row, column]."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}")
    held = np.full((len(checks), ROWS, COLUMNS), np.nan)
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        try:
            check, row, column = (int(float(field)) for field in fields[:3])
            value = float(fields[3])
        except (ValueError, IndexError):
            raise InputError(f"{path} line {number} is not 'check row column volts'")
        if not (0 <= check < len(checks) and 0 <= row < ROWS and 0 <= column < COLUMNS):
            raise InputError(f"{path} line {number} names a check or cell out of range")
        # a measure that failed is left at 99 V by the deck
        if not abs(value) < 5.0:
            raise InputError(f"{path} line {number} holds {value} V, so its measure failed")
        held[check, row, column] = value
    if np.isnan(held).any():
        check, row, column = np.argwhere(np.isnan(held))[0]
        raise InputError(f"{path} lacks check {check} of cell {row}, {column}")
    return held


# MEASUREMENTS

def stored_bit(row, column, pattern):
    if pattern == "alias":
        # bit b of address 2r + ADDR[0] sits in column 2b + ADDR[0]
        return (alias_word(2 * row + (column & 1)) >> (column >> 1)) & 1
    # cell (r, c) holds (r + c) mod 2 in the checkerboard
    bit = (row + column) % 2
    return bit ^ 1 if pattern == "inverse" else bit


def retention(held, checks):
    """Cells whose q - qb has the wrong sign, and the smallest held difference in volts."""
    errors, margin, worst = 0, np.inf, ""
    for index, (time, pattern) in enumerate(checks):
        for row in range(ROWS):
            for column in range(COLUMNS):
                sign = 1.0 if stored_bit(row, column, pattern) else -1.0
                value = sign * held[index, row, column]
                if value <= 0:
                    errors += 1
                if value < margin:
                    margin = value
                    worst = f"smallest stored difference: cell {row}, {column} at {time:.1f} ns"
    return errors, margin, worst


def value_at(waves, name, time):
    if time < waves.time[0] or time > waves.time[-1]:
        raise InputError(f"{name} has no sample at {time:.1f} ns")
    return float(np.interp(time, waves.time, waves.columns[name]))


def first_crossing(waves, name, level, after, direction=RISE):
    """First time after 'after' at which name crosses level in direction, in ns."""
    times = crossings(waves.time, waves.columns[name], level, direction)
    later = times[times > after]
    return float(later[0]) if later.size else None


def gaps(waves, time):
    # the first sample is the operating point of the sleeping macro
    columns = waves.columns
    vcell = abs(value_at(waves, "vcell", time) - columns["vcell"][0])
    vperi = abs(value_at(waves, "vperi", time) - columns["vperi"][0])
    bitline = max(abs(value_at(waves, name, time) - columns[name][0]) for name in BITLINES)
    return vcell, vperi, bitline


def print_gaps(samples, sleep_levels, waves):
    vcell, vperi, bitline = (max(sample[part] for sample in samples) for part in range(3))
    print(f"vcell_op_v = {waves.columns['vcell'][0]:.4f}")
    print(f"vperi_op_v = {waves.columns['vperi'][0]:.4f}")
    print(f"vcell_sleep_v = {min(sleep_levels):.4f}")
    print(f"vcell_gap_mv = {vcell * 1e3:.2f}")
    print(f"vperi_gap_mv = {vperi * 1e3:.2f}")
    print(f"bitline_gap_mv = {bitline * 1e3:.2f}")
    print(f"rail_gap_mv = {max(vcell, vperi, bitline) * 1e3:.2f}")


def pull_down_lead(waves, fall, level):
    """How long before VPERI rises through level the pull-down enable has fallen through it."""
    released = first_crossing(waves, "pd", level, fall, FALL)
    if released is None:
        raise InputError(f"pd never falls after the sleep that ends at {fall:.0f} ns")
    powered = first_crossing(waves, "vperi", level, fall)
    if powered is None:
        raise InputError(f"VPERI never rises after the sleep that ends at {fall:.0f} ns")
    return powered - released


def fast_release(waves, fall, period, vdd):
    """VPERI when ISO falls, and the lower of VCELL and VPERI at E2, both in % of VDD."""
    released = first_crossing(waves, "iso", vdd / 2, fall, FALL)
    if released is None or released > fall + 2 * period:
        raise InputError(f"ISO does not fall before E2 after the sleep that ends at {fall:.0f} ns")
    second = fall + 2 * period
    rails = min(value_at(waves, "vcell", second), value_at(waves, "vperi", second))
    return 100 * value_at(waves, "vperi", released) / vdd, 100 * rails / vdd


def sequence(waves, period, sleeps, vdd):
    samples, levels, recoveries, points, inrush, leads, fast = [], [], [], [], [], [], []
    for stop, fall, window, settle in sleeps:
        samples.append(gaps(waves, window))
        levels.append(value_at(waves, "vcell", window))
        points.append(int(np.count_nonzero((waves.time > stop) & (waves.time < fall))))
        enable = first_crossing(waves, "hdr_en", vdd / 2, fall)
        if enable is None:
            raise InputError(f"HDR_EN never rises after the sleep that ends at {fall:.0f} ns")
        recovered = first_crossing(waves, "vcell", RECOVERED * vdd, enable)
        if recovered is None:
            raise InputError(f"VCELL never reaches {RECOVERED:.0%} of VDD after {enable:.0f} ns")
        recoveries.append(recovered - enable)
        end = fall + wake_cycles(settle) * period
        if end > waves.time[-1]:
            raise InputError(f"the waveform ends before the wake after {fall:.0f} ns does")
        wake = (waves.time >= fall) & (waves.time <= end)
        inrush.append(float(np.max(waves.columns["idd"][wake])))
        leads.append(pull_down_lead(waves, fall, RELEASE_SHARE * vdd))
        if settle == 0:
            fast.append(fast_release(waves, fall, period, vdd))
    print_gaps(samples, levels, waves)
    print(f"recovery_ns = {max(recoveries):.3f}")
    print(f"inrush_ma = {max(inrush) * 1e3:.3f}")
    print(f"pd_lead_ns = {min(leads):.4f}")
    print(f"sleep_points = {max(points)}")
    if fast:
        print(f"iso_vperi_pct = {min(share for share, _ in fast):.2f}")
        print(f"e2_rail_pct = {min(share for _, share in fast):.2f}")

    # Rails and wordlines above VDD over the whole run
    highest = max(float(np.max(waves.columns[name])) for name in WORDLINES)
    print(f"vcell_over_mv = {(float(np.max(waves.columns['vcell'])) - vdd) * 1e3:.2f}")
    print(f"wl_over_mv = {(highest - vdd) * 1e3:.2f}")


def retention_end(path):
    """End of the sleep bench's retention current window, in ns."""
    try:
        schedule = json.loads(Path(path).read_text())
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}")
    except ValueError as error:
        raise InputError(f"{path} is not JSON: {error}")
    try:
        start, end = (float(value) for value in schedule["windows"]["retention"])
    except (KeyError, TypeError, ValueError) as error:
        raise InputError(f"{path} has no retention window: {error}")
    if not start < end:
        raise InputError(f"{path} has a retention window from {start} to {end} ns")
    return end


def sleep(waves, end):
    print_gaps([gaps(waves, end)], [value_at(waves, "vcell", end)], waves)


def main(argv=None):
    parser = argparse.ArgumentParser(description="rail levels and cell retention of the devnap sleep benches")
    parser.add_argument("mode", choices=["sequence", "sleep", "power"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args(argv)
    try:
        if args.dir is None or args.vdd is None:
            raise InputError("the run folder and VDD are needed (SIGNOFF_DIR, SIGNOFF_VDD)")
        folder = Path(args.dir)
        if args.mode == "power":
            _, _, checks = read_schedule(folder / "schedule.json", need_checks=True)
            held = read_cells(folder / "cells.dat", checks)
            errors, margin, worst = retention(held, checks)
            print(worst)
            print(f"alias_errors = {errors}")
            print(f"alias_margin_mv = {margin * 1e3:.1f}")
            return 0
        needed = ["time", "vcell", "vperi"] + BITLINES
        if args.mode == "sequence":
            needed += ["hdr_en", "pd", "idd", "iso"] + WORDLINES
        waves = read_waves(folder / "waves.dat", needed)
        if args.mode == "sequence":
            period, sleeps, checks = read_schedule(folder / "schedule.json", need_checks=True)
            if not sleeps:
                raise InputError("the schedule has no sleep")
            held = read_cells(folder / "cells.dat", checks)
            sequence(waves, period, sleeps, float(args.vdd))
            errors, margin, worst = retention(held, checks)
            print(worst)
            print(f"retention_errors = {errors}")
            print(f"retention_margin_mv = {margin * 1e3:.1f}")
        else:
            sleep(waves, retention_end(folder / "schedule.json"))
    except InputError as error:
        print(f"rails: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
