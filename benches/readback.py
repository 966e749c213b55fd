import argparse
import json
import math
import os
import sys
import warnings
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

BITS = 8
ROWS = 16
WORDS = 32
SAMPLE_LEAD_NS = 0.5        # DOUT is sampled this long before the next rising edge
CLOCK_WINDOW_NS = 2.0       # clk crossing must lie this close to the nominal edge
SLEEP_WINDOW_NS = 2.0       # SLEEP may cross this much before its nominal time
MAX_LISTED_ERRORS = 16

MODES = ("march", "sequence", "access", "power")
SPLIT_MODES = ("march", "sequence", "access")
ACCESS_MODES = ("march", "access")

ACCESS_KEYS = ("edge_ns", "op", "addr", "row", "data", "phase")
SLEEP_KEYS = ("fall_ns", "window_start_ns", "settle")
SETTLE_LIMIT = 4
RISE = 1
FALL = -1


class InputError(Exception):
    """A waveform or schedule that cannot be read, so no figure is printed."""


class FigureError(Exception):
    """One figure that cannot be measured from otherwise good input."""


# WAVEFORMS

def crossings(time, values, level, direction):
    """Times where values cross level in direction (RISE or FALL), linearly interpolated."""
    above = values > level
    if direction == RISE:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    start_time, end_time = time[index], time[index + 1]
    start_value, end_value = values[index], values[index + 1]

    # The two samples lie on opposite sides of level, so the slope is never zero.
    # A repeated time point gives a vertical step, which crosses at that time.
    return start_time + (level - start_value) * (end_time - start_time) / (end_value - start_value)


class Waves:
    def __init__(self, names, data):
        self.time = data[:, 0] * 1e9
        self.columns = {name: data[:, index] for index, name in enumerate(names)}
        self._edges = {}

    def value_at(self, name, time):
        """Interpolated value at time. At a repeated time point the later sample wins."""
        values = self.columns[name]
        upper = int(np.searchsorted(self.time, time, side="right"))
        if upper <= 0:
            return float(values[0])
        if upper >= len(self.time):
            return float(values[-1])
        lower = upper - 1
        span = self.time[upper] - self.time[lower]
        fraction = (time - self.time[lower]) / span
        return float(values[lower] + fraction * (values[upper] - values[lower]))

    def edges(self, name, level):
        """Every crossing of name as (times, directions), sorted by time."""
        if name not in self._edges:
            values = self.columns[name]
            rises = crossings(self.time, values, level, RISE)
            falls = crossings(self.time, values, level, FALL)
            times = np.concatenate([rises, falls])
            directions = np.concatenate([np.full(len(rises), RISE), np.full(len(falls), FALL)])
            order = np.argsort(times, kind="stable")
            self._edges[name] = (times[order], directions[order])
        return self._edges[name]

    def edges_between(self, name, level, start, end, direction=None):
        """Crossings strictly inside (start, end) as a list of (time, direction)."""
        times, directions = self.edges(name, level)
        lower = np.searchsorted(times, start, side="right")
        upper = np.searchsorted(times, end, side="left")
        found = zip(times[lower:upper].tolist(), directions[lower:upper].tolist())
        return [(time, sense) for time, sense in found if direction in (None, sense)]


def column_name(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def first_bad_line(path, width):
    """Locate the line that made the fast parser fail."""
    with open(path) as handle:
        handle.readline()
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != width:
                return f"{path} line {number} has {len(fields)} fields, the header names {width}"
            for text in fields:
                try:
                    float(text)
                except ValueError:
                    return f"{path} line {number} has a non-numeric field '{text}'"
    return f"{path} could not be parsed"


def read_waves(path, required):
    try:
        with open(path) as handle:
            header = handle.readline()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}")
    names = [column_name(name) for name in header.split()]
    if not names:
        raise InputError(f"{path} is empty")
    if names[0] != "time":
        raise InputError(f"{path} does not start with a time column (found '{names[0]}')")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise InputError(f"{path} names {', '.join(repeated)} more than once "
                         "(wrdata needs wr_singlescale)")
    missing = [name for name in required if name not in names]
    if missing:
        raise InputError(f"{path} lacks the columns {', '.join(missing)}")

    # Parse in numpy for speed, and rescan by line only to report a fault.
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, skiprows=1, comments=None, ndmin=2, dtype=float)
    except ValueError:
        raise InputError(first_bad_line(path, len(names)))
    if data.size == 0:
        raise InputError(f"{path} has no data rows")
    if data.shape[1] != len(names):
        raise InputError(f"{path} rows have {data.shape[1]} fields, the header names {len(names)}")
    bad = np.nonzero(~np.isfinite(data).all(axis=1))[0]
    if bad.size:
        raise InputError(f"{path} data row {bad[0] + 1} holds a value that is not finite")
    backwards = np.nonzero(np.diff(data[:, 0]) < 0)[0]
    if backwards.size:
        raise InputError(f"{path} time goes backwards at data row {backwards[0] + 2}")
    return Waves(names, data)


# SCHEDULE

@dataclass
class Schedule:
    period: float
    accesses: list
    sleeps: list = field(default_factory=list)

    @property
    def reads(self):
        return [access for access in self.accesses if access["op"] == "read"]


def number(record, key, where):
    value = record[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InputError(f"{where} has a {key} that is not a number")
    return float(value)


def integer(record, key, where, limit):
    value = record[key]
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < limit:
        raise InputError(f"{where} has a {key} that is not an integer from 0 to {limit - 1}")
    return value


def require_keys(record, keys, where):
    if not isinstance(record, dict):
        raise InputError(f"{where} is not an object")
    missing = [key for key in keys if key not in record]
    if missing:
        raise InputError(f"{where} lacks {', '.join(missing)}")


def read_schedule(path, need_sleeps):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}")
    try:
        content = json.loads(text)
    except json.JSONDecodeError as error:
        raise InputError(f"{path} is not JSON: {error}")
    keys = ("period_ns", "accesses", "sleeps") if need_sleeps else ("period_ns", "accesses")
    require_keys(content, keys, str(path))

    period = number(content, "period_ns", str(path))
    if period <= SAMPLE_LEAD_NS:
        raise InputError(f"{path} has a period_ns of {period}")
    if not isinstance(content["accesses"], list):
        raise InputError(f"{path} accesses is not a list")

    accesses = []
    for index, record in enumerate(content["accesses"]):
        where = f"{path} access {index}"
        require_keys(record, ACCESS_KEYS, where)
        if record["op"] not in ("read", "write"):
            raise InputError(f"{where} has op '{record['op']}'")
        accesses.append({
            "edge_ns": number(record, "edge_ns", where),
            "op": record["op"],
            "addr": integer(record, "addr", where, WORDS),
            "row": integer(record, "row", where, ROWS),
            "data": integer(record, "data", where, 1 << BITS),
            "phase": str(record["phase"]),
        })
    accesses.sort(key=lambda access: access["edge_ns"])

    sleeps = []
    if need_sleeps:
        if not isinstance(content["sleeps"], list):
            raise InputError(f"{path} sleeps is not a list")
        for index, record in enumerate(content["sleeps"]):
            where = f"{path} sleep {index}"
            require_keys(record, SLEEP_KEYS, where)
            sleeps.append({"fall_ns": number(record, "fall_ns", where),
                           "window_start_ns": number(record, "window_start_ns", where),
                           "settle": integer(record, "settle", where, SETTLE_LIMIT)})
        sleeps.sort(key=lambda sleep: sleep["fall_ns"])
    return Schedule(period, accesses, sleeps)


def required_columns(mode):
    names = ["time"] + [f"dout{bit}" for bit in range(BITS)] + [f"wl{row}" for row in range(ROWS)]
    if mode in SPLIT_MODES:
        names += ["sae"] + [f"sain{bit}" for bit in range(BITS)] + [f"sainb{bit}" for bit in range(BITS)]
    if mode in ACCESS_MODES:
        names.append("clk")
    if mode == "sequence":
        names += ["sleep", "idd"]
    return names


def check_coverage(waves, schedule, mode):
    reads = schedule.reads
    if not reads:
        raise InputError("the schedule has no reads")
    if mode == "sequence":
        if not any(read["phase"] == "first" for read in reads):
            raise InputError("the schedule has no reads of phase 'first'")
        if not schedule.sleeps:
            raise InputError("the schedule has no sleeps")
    start, end = waves.time[0], waves.time[-1]
    for read in reads:
        if read["edge_ns"] < start or read["edge_ns"] + schedule.period > end + 1e-6:
            raise InputError(f"the read at {read['edge_ns']:.3f} ns lies outside the waveform "
                             f"({start:.3f} to {end:.3f} ns)")


# READ CHECK

@dataclass
class ReadResult:
    access: dict
    bad: dict              # bit -> reason
    last_edge: dict        # bit -> (time, direction) of the last DOUT crossing in the cycle


def check_reads(waves, schedule, level):
    results = []
    previous = [0] * BITS   # DOUT is low out of reset, which is a wake like any other
    last_edge_ns = -math.inf
    for read in schedule.reads:
        edge = read["edge_ns"]
        end = edge + schedule.period

        # DOUT is held low in sleep, so the first read after one starts from 0.
        if any(last_edge_ns < sleep["fall_ns"] < edge for sleep in schedule.sleeps):
            previous = [0] * BITS

        bad = {}
        last_edge = {}
        for bit in range(BITS):
            name = f"dout{bit}"
            expected = (read["data"] >> bit) & 1
            sampled = int(waves.value_at(name, end - SAMPLE_LEAD_NS) > level)
            found = waves.edges_between(name, level, edge, end)
            if found:
                last_edge[bit] = found[-1]
            wanted = RISE if expected else FALL
            if sampled != expected:
                bad[bit] = f"read {sampled}, expected {expected}"
            elif expected != previous[bit] and not any(sense == wanted for _, sense in found):
                bad[bit] = f"holds {expected} with no {'rising' if expected else 'falling'} edge"
            previous[bit] = expected

        results.append(ReadResult(read, bad, last_edge))
        last_edge_ns = edge
    return results


def describe(read):
    return f"address {read['addr']} at {read['edge_ns']:.3f} ns"


def error_lines(results):
    lines = []
    for result in results:
        for bit, reason in sorted(result.bad.items()):
            lines.append(f"read error: {describe(result.access)}, bit {bit} {reason}")
    if len(lines) > MAX_LISTED_ERRORS:
        hidden = len(lines) - MAX_LISTED_ERRORS
        lines = lines[:MAX_LISTED_ERRORS] + [f"read error: {hidden} more not listed"]
    return lines


def count_errors(results):
    return sum(len(result.bad) for result in results)


# WORDLINES

def wordline_glitch(waves, schedule):
    """Largest voltage in mV on any wordline while it is not selected."""
    selected = np.zeros((ROWS, len(waves.time)), dtype=bool)
    for access in schedule.accesses:
        lower = np.searchsorted(waves.time, access["edge_ns"], side="left")
        upper = np.searchsorted(waves.time, access["edge_ns"] + schedule.period, side="left")
        selected[access["row"], lower:upper] = True

    worst = -math.inf
    for row in range(ROWS):
        values = waves.columns[f"wl{row}"][~selected[row]]
        if values.size:
            worst = max(worst, float(values.max()))
    return worst * 1e3


# SENSE AMPLIFIER

def sense_split(waves, reads, period, level):
    """Smallest signed split in mV at the sense enable of each read, with its context."""
    worst = math.inf
    where = ""
    for read in reads:
        edge = read["edge_ns"]
        rises = waves.edges_between("sae", level, edge, edge + period, RISE)
        if not rises:
            raise FigureError(f"sae does not rise in the read of {describe(read)}")
        fire = rises[0][0]
        for bit in range(BITS):
            true_side = waves.value_at(f"sain{bit}", fire)
            complement = waves.value_at(f"sainb{bit}", fire)
            split = true_side - complement if (read["data"] >> bit) & 1 else complement - true_side
            if split < worst:
                worst = split
                where = f"smallest split: bit {bit}, {describe(read)}, sae at {fire:.3f} ns"
    return worst * 1e3, where


# ACCESS TIME

def access_time(waves, results, level):
    """Largest clk-to-DOUT delay in ns over every bit that moved, with its context."""
    clock_rises = waves.edges("clk", level)
    clock_rises = clock_rises[0][clock_rises[1] == RISE]
    worst = -math.inf
    where = ""
    for result in results:
        edge = result.access["edge_ns"]
        if not clock_rises.size:
            raise FigureError("clk never rises")
        nearest = clock_rises[np.argmin(np.abs(clock_rises - edge))]
        if abs(nearest - edge) > CLOCK_WINDOW_NS:
            raise FigureError(f"clk does not rise within {CLOCK_WINDOW_NS} ns of the read of "
                              f"{describe(result.access)}")
        for bit, (time, sense) in sorted(result.last_edge.items()):
            delay = time - nearest
            if delay > worst:
                worst = delay
                direction = "rise" if sense == RISE else "fall"
                where = f"slowest access: bit {bit}, {describe(result.access)}, {direction}"
    if worst == -math.inf:
        raise FigureError("no DOUT bit moves in any read")
    return worst, where


# WAKE

def wake_times(waves, schedule, results, level):
    """Wake time and first-read offset of each sleep, as (settle, wake, offset), and one line each."""
    sleep_falls = waves.edges("sleep", level)
    sleep_falls = sleep_falls[0][sleep_falls[1] == FALL]
    falls = [sleep["fall_ns"] for sleep in schedule.sleeps] + [math.inf]
    wakes = []
    lines = []
    for index, sleep in enumerate(schedule.sleeps):
        nominal = sleep["fall_ns"]
        first = next((result for result in results
                      if result.access["phase"] == "first"
                      and nominal < result.access["edge_ns"] < falls[index + 1]), None)
        if first is None:
            raise FigureError(f"no 'first' read follows the sleep released at {nominal:.3f} ns")
        edge = first.access["edge_ns"]

        later = sleep_falls[sleep_falls >= nominal - SLEEP_WINDOW_NS]
        if not later.size or later[0] >= edge:
            raise FigureError(f"sleep does not fall between {nominal - SLEEP_WINDOW_NS:.3f} ns "
                              f"and the first read at {edge:.3f} ns")
        released = float(later[0])

        # A failed first read has no valid latch time, so charge the whole cycle to it.
        if first.bad:
            wake = edge + schedule.period - released
            lines.append(f"wake after {released:.3f} ns at SETTLE {sleep['settle']}: the first read of "
                         f"{describe(first.access)} has {len(first.bad)} bad bits, so the wake time runs "
                         "to the end of its cycle")
        elif first.last_edge:
            latched = max(time for time, _ in first.last_edge.values())
            wake = latched - released
            lines.append(f"wake after {released:.3f} ns at SETTLE {sleep['settle']}: data of "
                         f"{describe(first.access)} latched at {latched:.3f} ns")
        else:
            raise FigureError(f"the first read of {describe(first.access)} moves no DOUT bit, "
                              "so its latch time is unknown")
        wakes.append((sleep["settle"], wake, edge - nominal))
    return wakes, lines


def first_reads_after(results, schedule, settle):
    """First reads that follow the sleeps woken at this SETTLE."""
    falls = [sleep["fall_ns"] for sleep in schedule.sleeps] + [math.inf]
    chosen = []
    for index, sleep in enumerate(schedule.sleeps):
        if sleep["settle"] == settle:
            chosen += [result for result in results if result.access["phase"] == "first"
                       and sleep["fall_ns"] < result.access["edge_ns"] < falls[index + 1]]
    return chosen


def read_peak(waves, reads, period):
    """Largest VDD current in mA over the cycles of these reads, with its context."""
    worst, where = -math.inf, ""
    for read in reads:
        edge = read["edge_ns"]
        window = (waves.time >= edge) & (waves.time <= edge + period)
        if not window.any():
            raise FigureError(f"no current sample in the read of {describe(read)}")
        peak = float(np.max(waves.columns["idd"][window]))
        if peak > worst:
            worst, where = peak, f"largest read current: {describe(read)}"
    return worst * 1e3, where


# READ DIP

def read_dips(path, reads):
    """(q at the edge, lowest q, qb at the edge, lowest qb) for each read and bit."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}")
    found = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        try:
            read, bit = int(float(fields[0])), int(float(fields[1]))
            values = tuple(float(field) for field in fields[2:6])
        except (ValueError, IndexError):
            raise InputError(f"{path} line {number} is not 'read bit q_edge q_min qb_edge qb_min'")
        if len(values) != 4 or not (0 <= read < len(reads) and 0 <= bit < BITS):
            raise InputError(f"{path} line {number} names a read or bit out of range")
        # a measure that failed is left at 99 V by the deck
        if not all(abs(value) < 5.0 for value in values):
            raise InputError(f"{path} line {number} holds a failed measure")
        found[read, bit] = values
    missing = [(read, bit) for read in range(len(reads)) for bit in range(BITS) if (read, bit) not in found]
    if missing:
        raise InputError(f"{path} lacks read {missing[0][0]} bit {missing[0][1]}")
    return found


def read_dip(dips, reads):
    """Largest fall in mV of a selected cell's high storage node during its read."""
    worst, where = -math.inf, ""
    for index, read in enumerate(reads):
        for bit in range(BITS):
            q_edge, q_min, qb_edge, qb_min = dips[index, bit]
            high, low = (q_edge, q_min) if (read["data"] >> bit) & 1 else (qb_edge, qb_min)
            if high - low > worst:
                worst = high - low
                where = f"largest read dip: bit {bit}, {describe(read)}"
    return worst * 1e3, where


# REPORT

def measure(mode, waves, schedule, level):
    """Figures as (name, value) pairs, plain lines, and the reasons of figures left out."""
    figures = []
    lines = []
    failures = []
    results = check_reads(waves, schedule, level)
    lines += error_lines(results)

    if mode == "sequence":
        # Retention proper comes from the storage nodes (rails.py); words read back
        # after the first reads are counted apart.
        first = [result for result in results if result.access["phase"] == "first"]
        later = [result for result in results if result.access["phase"] == "retention"]
        figures.append(("first_read_errors", count_errors(first)))
        if later:
            figures.append(("retention_read_errors", count_errors(first + later)))
        figures.append(("reads", len(results)))
    else:
        figures.append(("errors", count_errors(results)))
        if mode == "march":
            figures.append(("reads", len(results)))

    figures.append(("wl_glitch_mv", wordline_glitch(waves, schedule)))

    if mode in SPLIT_MODES:
        reads = [result.access for result in results]
        if mode == "sequence":
            reads = [read for read in reads if read["phase"] == "first"]
        try:
            split, where = sense_split(waves, reads, schedule.period, level)
            figures.append(("split_mv", split))
            lines.append(where)
        except FigureError as error:
            failures.append(f"split_mv: {error}")

    if mode in ACCESS_MODES:
        try:
            delay, where = access_time(waves, results, level)
            figures.append(("access_ns", delay))
            lines.append(where)
        except FigureError as error:
            failures.append(f"access_ns: {error}")

    if mode == "sequence":
        # SETTLE = 0 wakes in two cycles and has rows of its own; the others keep wake_ns.
        fast = first_reads_after(results, schedule, 0)
        if fast:
            figures.append(("fast_first_read_errors", count_errors(fast)))
        try:
            wakes, wake_lines = wake_times(waves, schedule, results, level)
            lines += wake_lines
            settled = [(wake, offset) for settle, wake, offset in wakes if settle > 0]
            quick = [(wake, offset) for settle, wake, offset in wakes if settle == 0]
            if not settled and not quick:
                raise FigureError("no sleep wakes")
            if settled:
                figures.append(("wake_ns", max(wake for wake, _ in settled)))
                offset = max(offset for _, offset in settled)
                figures.append(("first_read_edge_ns", offset))
                figures.append(("first_read_cycles", int(math.floor(offset / schedule.period + 0.5))))
            if quick:
                figures.append(("fast_wake_ns", max(wake for wake, _ in quick)))
                figures.append(("fast_first_read_cycles",
                                int(math.floor(max(offset for _, offset in quick) / schedule.period + 0.5))))
        except FigureError as error:
            failures.append(f"wake_ns: {error}")
        try:
            peak, where = read_peak(waves, [result.access for result in results], schedule.period)
            figures.append(("read_peak_ma", peak))
            lines.append(where)
        except FigureError as error:
            failures.append(f"read_peak_ma: {error}")
    return figures, lines, failures


def format_value(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.3f}"


def settings(arguments):
    folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
    supply = arguments.vdd or os.environ.get("SIGNOFF_VDD")
    if not folder:
        raise InputError("no run folder (set SIGNOFF_DIR or give --dir)")
    if not supply:
        raise InputError("no supply (set SIGNOFF_VDD or give --vdd)")
    return Path(folder), parse_supply(supply)


def parse_supply(text):
    try:
        vdd = float(text)
    except ValueError:
        raise InputError(f"supply '{text}' is not a number")
    if not vdd > 0:
        raise InputError(f"supply {vdd} V is not positive")
    return vdd


def main(argv=None):
    parser = argparse.ArgumentParser(description="Read-back figures of a devnap macro bench.")
    parser.add_argument("mode", choices=MODES)
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--vdd", help="supply in volts (default $SIGNOFF_VDD)")
    arguments = parser.parse_args(argv)

    try:
        folder, vdd = settings(arguments)
        schedule = read_schedule(folder / "schedule.json", arguments.mode == "sequence")
        waves = read_waves(folder / "waves.dat", required_columns(arguments.mode))
        check_coverage(waves, schedule, arguments.mode)
    except InputError as error:
        print(f"readback: {error}", file=sys.stderr)
        return 1

    figures, lines, failures = measure(arguments.mode, waves, schedule, vdd / 2)
    if arguments.mode == "march":
        try:
            dip, where = read_dip(read_dips(folder / "dips.dat", schedule.reads), schedule.reads)
            figures.append(("read_dip_mv", dip))
            figures.append(("read_dip_pct", dip / (10 * vdd)))
            lines.append(where)
        except InputError as error:
            failures.append(f"read_dip_mv: {error}")
    for line in lines:
        print(line)
    for name, value in figures:
        print(f"{name} = {format_value(value)}")
    for failure in failures:
        print(f"readback: {failure}", file=sys.stderr)

    # A read that failed can take its own figures with it (no sense enable, no DOUT
    # edge). The run then still gives its error count, whose row fails, so the
    # figures left out are reported but do not void the run.
    errors = read_errors(figures)
    if failures and errors:
        print(f"readback: figures left out above follow from {errors} read errors", file=sys.stderr)
        return 0
    return 1 if failures else 0


def read_errors(figures):
    found = dict(figures)
    return found.get("errors") or found.get("first_read_errors") or 0


if __name__ == "__main__":
    sys.exit(main())
