#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

PERIOD_NS = 20.0
FIRST_EDGE_NS = 10.0
CLOCK_EDGE_NS = 0.1       # rise and fall of the clock source
DATA_EDGE_NS = 0.1        # input sources
LAUNCH_AFTER_NS = 0.1     # fast-corner clock-to-output delay of sg13g2_dfrbpq_1
RESET_LOW_NS = (2.5, 5.0) # reset edge for the RTL view, which misses a reset held from time 0
WAKE_EDGES = 3            # the first access after reset: E1 + N_s + 1 with N_s = 2
CRITICAL_ROW = 15
WORDS = 32
BITS = 8
PINS = ["cs", "we", "a0", "a1", "a2", "a3", "a4",
        "d0", "d1", "d2", "d3", "d4", "d5", "d6", "d7", "sleep", "sd"]

# The sequence bench starts asleep from the operating point, so its first sleep is
# the 5 us retention window alone. The second one must let VCELL fall back to the
# clamp level, which takes milliseconds at the cold corners; VPERI and the
# bitlines are held at 0 V by then, so the steps grow to TMAX.
SETTLE_SLEEP_US = 2000.0
WINDOW_US = 5.0
DIGITAL_PINS = ["clk", "rst_n", "sleep", "settle1", "settle0", "sd", "test_en"]
SETTLE = 2                # N_s = SETTLE
# The sequence bench's second wake runs at SETTLE = 0, where ISO falls at the falling
# edge after E1, with the least CLK high time that the datasheet allows for it.
FAST_SETTLE = 0
FAST_HIGH_NS = 8.0
# The sleep bench runs at the fast corner only. It starts asleep on the settled rails,
# takes the retention current, cuts the clamp with SD and takes the shutdown current
# once VCELL has fallen, then wakes from shutdown.
RETENTION_US = 30.0
SHUTDOWN_US = 100.0
CURRENT_WINDOW_US = 20.0
POWER_PAIRS = 10
# The screen bench holds each pattern asleep at the screen level through VCELL_TEST.
# TEST_EN rises once the sleep pull-downs have collapsed VPERI and the bitlines,
# which takes about a microsecond, and both edges of TEST_EN find the port at VDD.
SCREEN_LEVEL_V = 0.5      # the specification's retention voltage
TEST_LEAD_US = 2.0
SCREEN_RAMP_US = 1.0
SCREEN_HOLD_US = 5.0
TEST_SETTLE_US = 0.5


def checkerboard(address, inverse=False):
    # cell (r, c) holds (r + c) mod 2 and bit b sits in columns 2b and 2b + 1
    row, column = address >> 1, address & 1
    word = 0xFF if (row + column) % 2 else 0x00
    return word ^ 0xFF if inverse else word


def alias_word(address):
    # {~ADDR[2:0], ADDR[4:0]}: every address stores its own word
    return ((~address & 0x7) << 5) | address


def power_word(address):
    # the inverse of the address's own word, so that each write flips all eight
    # cells; over the first ten reads every pair of DOUT bits differs somewhere
    return alias_word(address) ^ 0xFF


def read_order():
    # 0, 1, 3, 2, 4, 5, 7, 6 ... so that every read flips every bit of a checkerboard
    order = []
    for base in range(0, WORDS, 4):
        order += [base, base + 1, base + 3, base + 2]
    return order


def wake_cycles(settle):
    """Clock edges from E0, which launches SLEEP low, to the first access."""
    return settle + 2 if settle else 2


class Timeline:
    """Rising clock edges with the access that each one accepts."""

    def __init__(self):
        self.edges = []        # (time_ns, inputs at the macro pins before this edge)
        self.high = {}         # time_ns of an edge -> its CLK high time, where not half the period
        self.accesses = []
        self.sleeps = []
        self.checks = []
        self.changes = {}      # pin -> [(time_ns, level)] while the clock is stopped
        self.initial = {}      # pin -> level at time 0, where not the first edge's
        self.windows = {}      # name -> (from_ns, to_ns) of a current window
        self.digital = {}      # digital pin -> [(time_ns, level)] beyond the clock, reset, SLEEP and SETTLE
        self.analog = {}       # node -> [(time_ns, level expression)] of an analog source
        self.pins = {pin: 0 for pin in PINS}
        self.tail_ns = PERIOD_NS

    def next_time(self):
        return self.edges[-1][0] + PERIOD_NS if self.edges else FIRST_EDGE_NS

    def edge(self, op=None, address=0, data=0, phase="", sleep=None):
        pins = self.pins
        pins["cs"] = 1 if op else 0
        pins["we"] = 1 if op == "write" else 0
        if op:
            for bit in range(5):
                pins[f"a{bit}"] = (address >> bit) & 1
        if op == "write":
            for bit in range(BITS):
                pins[f"d{bit}"] = (data >> bit) & 1
        if sleep is not None:
            pins["sleep"] = sleep
        time = self.next_time()
        self.edges.append((time, dict(pins)))
        if op:
            self.accesses.append({"edge_ns": round(time, 3), "op": op, "addr": address,
                                  "row": address >> 1, "data": data, "phase": phase})
        return time

    def idle(self, count):
        for _ in range(count):
            self.edge()

    def sleep(self, sleep_us, window_us, settle=SETTLE, high_ns=None):
        # SLEEP is sampled high at the first edge and ISO rises at the second,
        # then the clock stops low until the edge that launches SLEEP low.
        self.edge(sleep=1)
        self.edge(sleep=1)
        stop = self.edges[-1][0]
        restart = stop + sleep_us * 1000.0
        # the restart edge E0 launches SLEEP low just after it
        self.edges.append((restart, dict(self.pins)))
        self.pins["sleep"] = 0
        self.sleeps.append({"stop_ns": round(stop, 3), "fall_ns": round(restart, 3),
                            "window_start_ns": round(restart - window_us * 1000.0, 3),
                            "settle": settle})
        self.wake(settle, high_ns)

    def wake_from_window(self, window_us, settle=SETTLE, high_ns=None, sleep_us=None):
        # asleep from the operating point, clock stopped, until the restart edge E0
        self.pins["sleep"] = 1
        restart = FIRST_EDGE_NS + (window_us if sleep_us is None else sleep_us) * 1000.0
        self.edges.append((restart, dict(self.pins)))
        self.pins["sleep"] = 0
        self.sleeps.append({"stop_ns": 0.0, "fall_ns": round(restart, 3),
                            "window_start_ns": round(restart - window_us * 1000.0, 3),
                            "settle": settle})
        self.wake(settle, high_ns)

    def wake(self, settle, high_ns):
        # E1 samples SLEEP low; ISO falls at E1 + N_s, or at the falling edge after
        # E1 with SETTLE = 0, and the first access follows at the next edge.
        time = self.edge(sleep=0)
        if high_ns is not None:
            self.high[time] = high_ns
        self.idle(settle)

    def check(self, pattern, time=None):
        # storage nodes of all 256 cells are compared with pattern at this time
        time = self.edges[-1][0] + PERIOD_NS if time is None else time
        self.checks.append({"time_ns": round(time, 3), "pattern": pattern})

    def write_all(self, word_of, phase):
        for address in range(WORDS):
            self.edge("write", address, word_of(address), phase)

    def read_all(self, word_of, phase, order=None, skip=()):
        for address in order or read_order():
            if address not in skip:
                self.edge("read", address, word_of(address), phase)


# BENCH PROGRAMMES

def wake_from_reset(timeline):
    timeline.idle(WAKE_EDGES)


def first_reads(timeline, word):
    # a 0xFF word, then a 0x00 word, of the critical row
    critical = [2 * CRITICAL_ROW, 2 * CRITICAL_ROW + 1]
    for address in sorted(critical, key=lambda address: -word(address)):
        timeline.edge("read", address, word(address), "first")


def sequence_programme():
    timeline = Timeline()

    timeline.wake_from_window(WINDOW_US)
    timeline.check("checkerboard", timeline.sleeps[-1]["fall_ns"])
    first_reads(timeline, checkerboard)
    timeline.check("checkerboard")
    timeline.sleep(SETTLE_SLEEP_US, WINDOW_US, settle=FAST_SETTLE, high_ns=FAST_HIGH_NS)
    timeline.check("checkerboard", timeline.sleeps[-1]["fall_ns"])
    first_reads(timeline, checkerboard)
    timeline.check("checkerboard")
    timeline.idle(1)

    # The inverse run of the same deck holds the inverse from its operating point and
    # sets pattern_inverse = 1, which swaps the two words of each pair of first reads,
    # so that each wake still reads a 0xFF word first.
    for time, pins in timeline.edges:
        if any(access["edge_ns"] == round(time, 3) and access["phase"] == "first" for access in timeline.accesses):
            pins["a0"] = "{vdd*(1-pattern_inverse)}" if pins["a0"] else "{vdd*pattern_inverse}"
    return timeline


def inverse_schedule(schedule):
    """The schedule of the inverse run: the first reads swap their pair of words,
    and every check and word is the inverse's."""
    schedule = json.loads(json.dumps(schedule))
    schedule["generated_by"] += " (inverse run)"
    for access in schedule["accesses"]:
        if access["phase"] == "first":
            access["addr"] ^= 1
        access["data"] = checkerboard(access["addr"], inverse=True)
    for check in schedule.get("checks", []):
        check["pattern"] = "inverse"
    return schedule


def sleep_programme():
    # SD rises while the clock is stopped; the sequencer passes it on only while
    # HDR_EN is low, as it would for SD set before SLEEP.
    timeline = Timeline()
    start = FIRST_EDGE_NS
    shutdown = start + RETENTION_US * 1000.0
    release = shutdown + SHUTDOWN_US * 1000.0
    timeline.initial["sd"] = 0
    timeline.changes["sd"] = [(shutdown, 1)]
    timeline.pins["sd"] = 1
    timeline.windows["retention"] = (shutdown - CURRENT_WINDOW_US * 1000.0, shutdown)
    timeline.windows["shutdown"] = (release - CURRENT_WINDOW_US * 1000.0, release)
    timeline.wake_from_window(RETENTION_US + SHUTDOWN_US)
    timeline.idle(1)
    return timeline


def screen_hold(timeline, start, pattern):
    """TEST_EN and VCELL_TEST for one screen in a sleep whose clock stopped at start.

    Returns the release time, at which the restart edge launches SLEEP low.
    """
    test_on = start + TEST_LEAD_US * 1000.0
    down = test_on + TEST_SETTLE_US * 1000.0
    held = down + SCREEN_RAMP_US * 1000.0
    hold_end = held + SCREEN_HOLD_US * 1000.0
    up = hold_end + SCREEN_RAMP_US * 1000.0
    test_off = up + TEST_SETTLE_US * 1000.0
    release = test_off + TEST_SETTLE_US * 1000.0
    timeline.digital.setdefault("test_en", []).extend([(test_on, 1), (test_off, 0)])
    channel = timeline.analog.setdefault("vcell_test", [(0.0, "{vdd}")])
    channel += [(down, "{vdd}"), (held, "{screen_level}"), (hold_end, "{screen_level}"), (up, "{vdd}")]
    index = len([name for name in timeline.windows if name.startswith("hold")])
    timeline.windows[f"hold{index}"] = (held, hold_end)
    timeline.check(pattern, hold_end)
    return release


def screen_programme():
    # Each pattern is held at the screen level asleep, then woken, read in all 32
    # words and checked on the storage nodes. The checkerboard comes from the
    # operating point, and the inverse is written while awake.
    timeline = Timeline()
    sleep_us = (screen_hold(timeline, FIRST_EDGE_NS, "checkerboard") - FIRST_EDGE_NS) / 1000.0
    window_us = sleep_us - TEST_LEAD_US
    critical = (2 * CRITICAL_ROW, 2 * CRITICAL_ROW + 1)

    def inverse(address):
        return checkerboard(address, inverse=True)

    timeline.wake_from_window(window_us, sleep_us=sleep_us)
    timeline.check("checkerboard", timeline.sleeps[-1]["fall_ns"])
    first_reads(timeline, checkerboard)
    timeline.read_all(checkerboard, "retention", skip=critical)
    timeline.check("checkerboard")
    timeline.write_all(inverse, "write")

    # The clock stops at the second edge of sleep entry.
    stop = timeline.edges[-1][0] + 2 * PERIOD_NS
    release = screen_hold(timeline, stop, "inverse")
    timeline.sleep((release - stop) / 1000.0, window_us)
    timeline.check("inverse", timeline.sleeps[-1]["fall_ns"])
    first_reads(timeline, inverse)
    timeline.read_all(inverse, "retention", skip=critical)
    timeline.check("inverse")
    timeline.idle(1)
    return timeline


def programme(bench):
    timeline = Timeline()
    wake_from_reset(timeline)
    critical = [2 * CRITICAL_ROW, 2 * CRITICAL_ROW + 1]

    if bench == "march":
        timeline.write_all(checkerboard, "march")
        timeline.read_all(checkerboard, "march")
    elif bench == "sequence":
        return sequence_programme()
    elif bench == "sleep":
        return sleep_programme()
    elif bench == "screen":
        return screen_programme()
    elif bench == "power":
        # Every address first gets its own word, which the storage nodes show
        # after the last write, then the power window alternates write and read.
        timeline.write_all(alias_word, "alias")
        timeline.check("alias")
        for address in read_order()[:POWER_PAIRS]:
            timeline.edge("write", address, power_word(address), "power")
            timeline.edge("read", address, power_word(address), "power")
    elif bench == "access":
        # the critical row, whose far column is the slowest bit
        high, low = critical
        timeline.edge("write", high, 0xFF, "write")
        timeline.edge("write", low, 0x00, "write")
        for _ in range(2):
            timeline.edge("read", high, 0xFF, "access")
            timeline.edge("read", low, 0x00, "access")
    else:
        raise SystemExit(f"unknown bench {bench}")

    timeline.idle(1)
    return timeline


# PWL SOURCES

def clock_pwl(timeline):
    points = [(0.0, 0)]
    for time, _ in timeline.edges:
        high = timeline.high.get(time, PERIOD_NS / 2)
        points += [(time - CLOCK_EDGE_NS / 2, 0), (time + CLOCK_EDGE_NS / 2, 1),
                   (time + high - CLOCK_EDGE_NS / 2, 1),
                   (time + high + CLOCK_EDGE_NS / 2, 0)]
    return points


def pin_pwl(timeline, pin, launches=None):
    # The macro latches close at edge n on what the host launched just after edge n - 1,
    # unless launches gives the launch time of each edge's inputs.
    edges = timeline.edges
    level = timeline.initial.get(pin, edges[0][1][pin])
    steps = []
    for index in range(1, len(edges)):
        launch = launches[index] if launches is not None else edges[index - 1][0] + LAUNCH_AFTER_NS
        steps.append((launch, edges[index][1][pin]))
    steps += timeline.changes.get(pin, [])
    points = [(0.0, level)]
    for launch, value in sorted(steps, key=lambda step: step[0]):
        if value == level:
            continue
        points += [(launch, level), (launch + DATA_EDGE_NS, value)]
        level = value
    return points


def format_pwl(name, node, points):
    # a level is 0 or 1, or a SPICE expression of its own
    return format_levels(name, node, [(time, level if isinstance(level, str) else "{vdd}" if level else "0")
                                      for time, level in points])


def format_levels(name, node, points):
    # levels are SPICE expressions, such as {vdd}
    text = [f"{time:.3f}n {level}" for time, level in points]
    lines = [f"{name} {node} 0 pwl("]
    for start in range(0, len(text), 8):
        lines.append("+ " + " ".join(text[start:start + 8]))
    lines.append("+ )")
    return "\n".join(lines)


def initial_words(bench):
    # Every run starts from the operating point of the sleeping macro. In the march
    # and power benches its cells start opposite to the first word written to them,
    # so that the first writes flip all 256 cells; the sequence and sleep benches
    # start on the checkerboard that they keep. Only the low node of a cell is held,
    # at 0 V, so that the held node carries no current and the high node settles on
    # the clamped rail. A .nodeset is lost in gmin stepping and leaves every cell
    # at its metastable point.
    if bench == "power":
        return [alias_word(address) ^ 0xFF for address in range(WORDS)]
    if bench in ("sleep", "sequence", "screen"):
        return [checkerboard(address) for address in range(WORDS)]
    return [checkerboard(address, inverse=True) for address in range(WORDS)]


def initial_conditions(words):
    lines = []
    for address, word in enumerate(words):
        row = address >> 1
        for bit in range(BITS):
            column = 2 * bit + (address & 1)
            # the extracted array is flat, so a cell's nodes are xcell_ROW_COLUMN_q and _qb
            cell = f"xdut.xcore.xarray.xcell_{row}_{column}"
            low = "qb" if (word >> bit) & 1 else "q"
            lines.append(f".ic v({cell}_{low})=0")
    return lines


# DIGITAL SOURCES
# The sequence bench feeds the co-simulated sequencer from a d_source whose events
# are the starts of the same edges that the PWL sources draw for the macro pins, so
# that no analog-to-digital bridge sits on the clock.

def digital_events(timeline):
    events = {pin: [] for pin in DIGITAL_PINS}
    for time, _ in timeline.edges:
        high = timeline.high.get(time, PERIOD_NS / 2)
        events["clk"] += [(time - CLOCK_EDGE_NS / 2, 1), (time + high - CLOCK_EDGE_NS / 2, 0)]
    low, high = RESET_LOW_NS
    events["rst_n"] = [(low, 0), (high, 1)]
    points = pin_pwl(timeline, "sleep")
    events["sleep"] = [(time, value) for (time, level), (_, value) in zip(points[1::2], points[2::2])]

    # SETTLE moves only while the macro sleeps with its clock stopped
    setting = first_setting(timeline)
    for sleep in timeline.sleeps:
        if sleep.get("settle", SETTLE) != setting:
            setting = sleep["settle"]
            change = sleep["stop_ns"] + PERIOD_NS
            events["settle1"].append((change, (setting >> 1) & 1))
            events["settle0"].append((change, setting & 1))
    for pin, changes in timeline.digital.items():
        events[pin] += changes
    return events


def first_setting(timeline):
    return timeline.sleeps[0].get("settle", SETTLE) if timeline.sleeps else SETTLE


def initial_levels(timeline):
    setting = first_setting(timeline)
    levels = {"clk": 0, "rst_n": 1, "sleep": timeline.edges[0][1]["sleep"],
              "settle1": (setting >> 1) & 1, "settle0": setting & 1, "sd": 0, "test_en": 0}
    return levels


def format_digital(timeline, generator, bench):
    levels = initial_levels(timeline)
    changes = {}
    for pin, events in digital_events(timeline).items():
        for time, value in events:
            changes.setdefault(round(time, 4), []).append((pin, value))
    lines = [f"* Generated by {generator} {bench}; edit that script, not this file.",
             "* time " + " ".join(DIGITAL_PINS)]

    def row(time):
        states = " ".join(f"{levels[pin]}s" for pin in DIGITAL_PINS)
        return f"{time * 1e-9:.12e} {states}"

    lines.append(row(0.0))
    for time in sorted(changes):
        for pin, value in changes[time]:
            levels[pin] = value
        lines.append(row(time))
    return "\n".join(lines) + "\n"


def write_include(bench, timeline, path, generator):
    end = timeline.edges[-1][0] + timeline.tail_ns
    lines = [f"* Generated by {generator} {bench}; edit that script, not this file.", ""]
    lines.append(f".param t_end={end:.3f}n")
    if bench == "sequence":
        lines.append(".param pattern_inverse=0")
    if timeline.accesses:
        first = timeline.accesses[0]["edge_ns"]
        last = timeline.accesses[-1]["edge_ns"] + PERIOD_NS
        lines.append(f".param t_first_access={first:.3f}n t_last_access={last:.3f}n")
    window = [access for access in timeline.accesses if access["phase"] == "power"]
    if window:
        first = window[0]["edge_ns"]
        last = window[-1]["edge_ns"] + PERIOD_NS
        lines.append(f".param t_power_from={first:.3f}n t_power_to={last:.3f}n")
    for name, (start, end) in timeline.windows.items():
        lines.append(f".param t_{name}_from={start:.3f}n t_{name}_to={end:.3f}n")
    for index, sleep in enumerate(timeline.sleeps):
        lines.append(f".param t_stop{index}={sleep['stop_ns']:.3f}n")
        if sleep["fall_ns"] is not None:
            lines.append(f".param t_fall{index}={sleep['fall_ns']:.3f}n")
            lines.append(f".param t_window{index}={sleep['window_start_ns']:.3f}n")
    if timeline.checks:
        lines.append("")
        lines.append("* CELL CHECK TIMES")
        for index, check in enumerate(timeline.checks):
            lines.append(f".csparam t_check{index}={check['time_ns'] * 1e-9:.6e}")
        lines.append(f".csparam checks={len(timeline.checks)}")
    if bench == "march":
        reads = [access for access in timeline.accesses if access["op"] == "read"]
        lines.append("")
        lines.append("* READS, FOR THE STORAGE-NODE DIP")
        lines.append(f".csparam reads={len(reads)} period={PERIOD_NS * 1e-9:.6e}")
        for index, read in enumerate(reads):
            lines.append(f".csparam t_read{index}={read['edge_ns'] * 1e-9:.6e} "
                         f"read_row{index}={read['row']} read_column{index}={read['addr'] & 1}")
    lines.append("")
    lines.append("* CLOCK SOURCE")
    lines.append(format_pwl("vclk_source", "clk_source", clock_pwl(timeline)))
    lines.append("")
    lines.append("* RESET")
    low, high = RESET_LOW_NS
    lines.append(f"vrst_source rst_source 0 pwl(0 0 2n 0 2.1n {{vdd}} {low}n {{vdd}} {low + 0.1}n 0 "
                 f"{high}n 0 {high + 0.1}n {{vdd}})")
    lines.append("")
    lines.append("* INPUT SOURCES")
    for pin in PINS:
        lines.append(format_pwl(f"v{pin}_source", f"{pin}_source", pin_pwl(timeline, pin)))
    for node, points in timeline.analog.items():
        lines.append("")
        lines.append(f"* {node.upper()}")
        if node == "vcell_test":
            lines.append(f".param screen_level={SCREEN_LEVEL_V}")
        lines.append(format_levels(f"v{node}", node, points))
    lines.append("")
    lines.append("* CELL DATA IN THE OPERATING POINT")
    lines += initial_conditions(initial_words(bench))
    path.write_text("\n".join(lines) + "\n")


def write_schedule(bench, timeline, path, generator):
    schedule = build_schedule(bench, timeline, generator)
    path.write_text(json.dumps(schedule, indent=1) + "\n")
    if bench == "sequence":
        inverse = path.with_name(f"{bench}_inverse.json")
        inverse.write_text(json.dumps(inverse_schedule(schedule), indent=1) + "\n")


def build_schedule(bench, timeline, generator):
    schedule = {
        "generated_by": f"{generator} {bench}",
        "period_ns": PERIOD_NS,
        "accesses": timeline.accesses,
        "sleeps": [sleep for sleep in timeline.sleeps if sleep["fall_ns"] is not None],
    }
    if timeline.checks:
        schedule["checks"] = timeline.checks
    if timeline.windows:
        schedule["windows"] = {name: list(window) for name, window in timeline.windows.items()}
    return schedule


def main(argv=None):
    parser = argparse.ArgumentParser(description="host stimulus for the devnap macro benches")
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--out", default="benches/stimulus")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for bench in args.benches:
        timeline = programme(bench)
        write_include(bench, timeline, out / f"{bench}.inc", "benches/stimulus.py")
        write_schedule(bench, timeline, out / f"{bench}.json", "benches/stimulus.py")
        if bench in ("sequence", "screen"):
            (out / f"{bench}.src").write_text(format_digital(timeline, "benches/stimulus.py", bench))
    return 0


if __name__ == "__main__":
    sys.exit(main())
