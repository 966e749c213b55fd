#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import stimulus as host  # noqa: E402

# The transistor wake holds the settled sleeping state of the operating point for a
# short window only, because the clock is stopped and only VCELL could move.
WINDOW_US = 1.0
# The second wake, at SETTLE = 2, follows a sleep just long enough for the pull-downs
# to collapse VPERI and the bitlines, about a microsecond at every corner.
SHORT_SLEEP_US = 1.5
SHORT_WINDOW_US = 0.5
READ_SHARES = (1.0, 0.9, 0.8)   # rail levels of the read bench, as shares of VDD
RAIL_STEP_AFTER_NS = 14.0       # a rail step starts this long after the rising edge of a read
RAIL_EDGE_NS = 0.5
RAMP_NS = (0.5, 3.0)            # VPERI ramp after the wake edge, as the wide switch gives it
SEQUENCER_DELAY_NS = 0.3        # pd, ISO_N and READY after their edge
GENERATOR = "model/bench_stimulus.py"
VECTOR_PINS = ["clk", "rst_n", "sleep", "settle", "sd", "test_en", "cs", "we", "addr", "din",
               "vcell_test", "mark"]

# RAIL TEST
# The levels are the rail-test deck's. The model keeps or loses its words on the
# level alone, so the ramps and holds here are its own. The ramps are drawn in
# steps, and the words are taken with the rail back at VDD after each hold.
RAIL_TEST_AT_NS = 1000.0
RAIL_FIRST_DOWN_NS = 3000.0
RAIL_RAMP_NS = 5000.0
RAIL_HOLD_NS = 5000.0
RAIL_SETTLE_NS = 1000.0
RAIL_RAMP_STEPS = 50


def wake_programme(settle=host.SETTLE, high_ns=None):
    """One wake from the sleeping operating point and the first reads after it."""
    timeline = host.Timeline()
    timeline.wake_from_window(WINDOW_US, settle=settle, high_ns=high_ns)
    timeline.check("checkerboard", timeline.sleeps[-1]["fall_ns"])
    host.first_reads(timeline, host.checkerboard)
    timeline.check("checkerboard")
    timeline.idle(1)
    return timeline


def bench_programme():
    """The SETTLE = 0 wake from the sleeping operating point, then a short sleep and a
    wake at SETTLE = 2 whose first read is all that the second wake needs."""
    timeline = host.Timeline()
    timeline.wake_from_window(WINDOW_US, settle=host.FAST_SETTLE, high_ns=host.FAST_HIGH_NS)
    timeline.check("checkerboard", timeline.sleeps[-1]["fall_ns"])
    host.first_reads(timeline, host.checkerboard)
    timeline.check("checkerboard")
    timeline.sleep(SHORT_SLEEP_US, SHORT_WINDOW_US, settle=host.SETTLE)
    high = 2 * host.CRITICAL_ROW if host.checkerboard(2 * host.CRITICAL_ROW) else 2 * host.CRITICAL_ROW + 1
    timeline.edge("read", high, host.checkerboard(high), "first")
    timeline.check("checkerboard")
    timeline.idle(1)
    return timeline


def rail_test_programme(levels, wake=True):
    """Asleep on the checkerboard, TEST_EN high, each level held in turn; then TEST_EN
    falls and, with wake, the macro wakes at SETTLE = 2 and reads the critical row.

    Returns the timeline and {time_ns: {pin: level}} of the port, TEST_EN and the marks.
    """
    events = {0.0: {"vcell_test": 1.0}, RAIL_TEST_AT_NS: {"test_en": 1}}
    time = RAIL_FIRST_DOWN_NS
    for level in levels:
        for step in range(1, RAIL_RAMP_STEPS + 1):
            share = step / RAIL_RAMP_STEPS
            events[round(time + share * RAIL_RAMP_NS, 4)] = {"vcell_test": 1.0 - share * (1.0 - level)}
        rise = time + RAIL_RAMP_NS + RAIL_HOLD_NS
        for step in range(1, RAIL_RAMP_STEPS + 1):
            share = step / RAIL_RAMP_STEPS
            events[round(rise + share * RAIL_RAMP_NS, 4)] = {"vcell_test": level + share * (1.0 - level)}
        check = rise + RAIL_RAMP_NS + RAIL_SETTLE_NS
        events[round(check, 4)] = {"mark": 1}
        events[round(check + 0.1, 4)] = {"mark": 0}
        time = check + RAIL_SETTLE_NS
    events[round(time, 4)] = {"test_en": 0}

    timeline = host.Timeline()
    timeline.wake_from_window((time + RAIL_SETTLE_NS - host.FIRST_EDGE_NS) / 1000.0)
    if wake:
        host.first_reads(timeline, host.checkerboard)
    timeline.idle(1)
    return timeline, events


def shutdown_programme(shutdown_us, sleep_us):
    """Asleep on the checkerboard, SD raised after a microsecond and held for shutdown_us,
    then a wake at SETTLE = 2, the critical row read and rewritten, and read again."""
    timeline = host.Timeline()
    start = host.FIRST_EDGE_NS + 1000.0
    timeline.initial["sd"] = 0
    timeline.changes["sd"] = [(start, 1)]
    timeline.pins["sd"] = 1
    timeline.wake_from_window(sleep_us)
    high = 2 * host.CRITICAL_ROW
    events = {round(start + shutdown_us * 1000.0, 4): {"mark": 1},
              round(start + shutdown_us * 1000.0 + 0.1, 4): {"mark": 0}}
    timeline.edge("read", high, host.checkerboard(high), "first")
    timeline.edge("write", high, 0x5A, "write")
    timeline.edge("read", high, 0x5A, "read")
    timeline.idle(1)
    return timeline, events


def read_programme():
    """Wake from reset, then a 0xFF and a 0x00 word of the critical row at each rail level."""
    timeline = host.Timeline()
    host.wake_from_reset(timeline)
    levels = []
    for share in READ_SHARES:
        levels.append((timeline.next_time(), share))
        host.first_reads(timeline, host.checkerboard)
    timeline.idle(1)
    return timeline, levels


# TRANSISTOR DECK INPUTS

def write_include(timeline, path):
    end = timeline.edges[-1][0] + timeline.tail_ns
    lines = [f"* Generated by {GENERATOR}; edit that script, not this file.", ""]
    lines.append(f".param t_end={end:.3f}n")
    for index, sleep in enumerate(timeline.sleeps):
        lines.append(f".param t_fall{index}={sleep['fall_ns']:.3f}n t_window{index}={sleep['window_start_ns']:.3f}n")
    lines.append("")
    lines.append("* CELL CHECK TIMES")
    for index, check in enumerate(timeline.checks):
        lines.append(f".csparam t_check{index}={check['time_ns'] * 1e-9:.6e}")
    lines.append(f".csparam checks={len(timeline.checks)}")
    lines.append("")
    lines.append("* CLOCK SOURCE")
    lines.append(host.format_pwl("vclk_source", "clk_source", host.clock_pwl(timeline)))
    lines.append("")
    lines.append("* RESET")
    low, high = host.RESET_LOW_NS
    lines.append(f"vrst_source rst_source 0 pwl(0 0 2n 0 2.1n {{vdd}} {low}n {{vdd}} {low + 0.1}n 0 "
                 f"{high}n 0 {high + 0.1}n {{vdd}})")
    lines.append("")
    lines.append("* INPUT SOURCES")
    for pin in host.PINS:
        lines.append(host.format_pwl(f"v{pin}_source", f"{pin}_source", host.pin_pwl(timeline, pin)))
    lines.append("")
    lines.append("* CELL DATA IN THE OPERATING POINT")
    lines += host.initial_conditions(initial_words())
    path.write_text("\n".join(lines) + "\n")


def rail_pwl(name, node, timeline, levels, sleeping):
    """VCELL or VPERI of the read bench. VPERI starts collapsed, as in sleep."""
    wake = timeline.edges[0][0] + SEQUENCER_DELAY_NS
    points = []
    if sleeping:
        points += [(0.0, 0.0), (wake + RAMP_NS[0], 0.0), (wake + RAMP_NS[1], levels[0][1])]
    else:
        points += [(0.0, levels[0][1])]
    for (_, before), (edge, after) in zip(levels, levels[1:]):
        start = edge - host.PERIOD_NS + RAIL_STEP_AFTER_NS
        points += [(start, before), (start + RAIL_EDGE_NS, after)]
    text = " ".join(f"{time:.3f}n {{{share}*vdd}}" for time, share in points)
    return f"{name} {node} 0 pwl({text})"


def write_read_include(timeline, levels, path):
    end = timeline.edges[-1][0] + timeline.tail_ns
    wake = timeline.edges[0][0] + SEQUENCER_DELAY_NS
    ready = timeline.edges[2][0] + SEQUENCER_DELAY_NS
    lines = [f"* Generated by {GENERATOR}; edit that script, not this file.", ""]
    lines.append(f".param t_end={end:.3f}n")
    lines.append(f".csparam t_wake={wake * 1e-9:.6e} t_ramp_end={(wake + RAMP_NS[1] + 3.0) * 1e-9:.6e}")
    lines.append("")
    lines.append("* CLOCK SOURCE")
    lines.append(host.format_pwl("vclk_source", "clk_source", host.clock_pwl(timeline)))
    lines.append("")
    lines.append("* RESET")
    lines.append("vrst_source rst_source 0 {vdd}")
    lines.append("")
    lines.append("* INPUT SOURCES")
    for pin in host.PINS:
        lines.append(host.format_pwl(f"v{pin}_source", f"{pin}_source", host.pin_pwl(timeline, pin)))
    lines.append("")
    lines.append("* SEQUENCER OUTPUTS")
    lines.append(f"vpd_source pd_source 0 pwl(0 {{vdd}} {wake:.3f}n {{vdd}} {wake + 0.05:.3f}n 0)")
    lines.append(f"vready_source ready_source 0 pwl(0 0 {ready:.3f}n 0 {ready + 0.05:.3f}n {{vdd}})")
    lines.append("")
    lines.append("* RAILS")
    lines.append(rail_pwl("vvcell", "vcell", timeline, levels, sleeping=False))
    lines.append(rail_pwl("vvperi", "vperi", timeline, levels, sleeping=True))
    lines.append("")
    lines.append("* CELL DATA IN THE OPERATING POINT")
    prefix = "xdut.xcore.xarray."
    lines += [line.replace(prefix, "xdut.xarray.") for line in host.initial_conditions(initial_words())]
    path.write_text("\n".join(lines) + "\n")


def write_schedule(timeline, path):
    schedule = {
        "generated_by": GENERATOR,
        "period_ns": host.PERIOD_NS,
        "accesses": timeline.accesses,
        "sleeps": timeline.sleeps,
        "checks": timeline.checks,
    }
    path.write_text(json.dumps(schedule, indent=1) + "\n")


def initial_words():
    return [host.checkerboard(address) for address in range(host.WORDS)]


def write_cell_conditions(path, instance):
    """The checkerboard's low storage nodes at 0 V, for an array instance of a block deck."""
    lines = [f"* Generated by {GENERATOR}; edit that script, not this file."]
    prefix = "xdut.xcore.xarray."
    for line in host.initial_conditions(initial_words()):
        lines.append(line.replace(prefix, f"{instance}."))
    path.write_text("\n".join(lines) + "\n")


# MODEL INPUTS

def pin_events(timeline):
    """{time_ns: {pin: level}} at the middle of each edge that the PWL sources draw."""
    events = {}
    clock = host.clock_pwl(timeline)
    for (start, before), (stop, after) in zip(clock, clock[1:]):
        if before != after:
            events.setdefault(round((start + stop) / 2, 4), {})["clk"] = after
    low, high = host.RESET_LOW_NS
    events.setdefault(low + 0.05, {})["rst_n"] = 0
    events.setdefault(high + 0.05, {})["rst_n"] = 1
    digital = host.digital_events(timeline)
    for (time, high_bit), (_, low_bit) in zip(digital["settle1"], digital["settle0"]):
        events.setdefault(round(time, 4), {})["settle"] = 2 * high_bit + low_bit
    for pin in host.PINS:
        points = host.pin_pwl(timeline, pin)
        for (start, before), (stop, after) in zip(points[1::2], points[2::2]):
            events.setdefault(round((start + stop) / 2, 4), {})[pin] = after
    return events


def write_vectors(timeline, path, extra=None, vdd=1.0):
    """One line a change: time in ns, then the pins of VECTOR_PINS.

    extra adds {time_ns: {pin: level}} for test_en, mark and vcell_test, the last as a
    share of vdd. VCELL_TEST is at VSS unless extra drives it, as where a chip ties it off.
    """
    levels = {pin: 0 for pin in host.PINS}
    levels.update(clk=0, rst_n=1, sleep=timeline.edges[0][1]["sleep"], test_en=0, mark=0, vcell_test=0.0,
                  settle=host.first_setting(timeline))
    levels["sd"] = timeline.initial.get("sd", timeline.edges[0][1]["sd"])
    extra = dict(extra or {})
    levels.update(extra.pop(0.0, {}))
    lines = []

    def state():
        addr = sum(levels[f"a{bit}"] << bit for bit in range(5))
        din = sum(levels[f"d{bit}"] << bit for bit in range(host.BITS))
        values = [levels["clk"], levels["rst_n"], levels["sleep"], levels["settle"], levels["sd"],
                  levels["test_en"], levels["cs"], levels["we"], addr, din]
        return " ".join(str(value) for value in values) + f" {levels['vcell_test'] * vdd:.6f} {levels['mark']}"

    lines.append(f"0.0000 {state()}")
    events = pin_events(timeline)
    for time, changes in extra.items():
        events.setdefault(round(time, 4), {}).update(changes)
    for time in sorted(events):
        levels.update(events[time])
        lines.append(f"{time:.4f} {state()}")
    path.write_text("\n".join(lines) + "\n")


def write_memory(path):
    text = [f"// Generated by {GENERATOR}; edit that script, not this file."]
    text += [f"{word:02x}" for word in initial_words()]
    path.write_text("\n".join(text) + "\n")


def write_read(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    timeline, levels = read_programme()
    write_read_include(timeline, levels, folder / "read.inc")
    write_schedule(timeline, folder / "schedule.json")
    (folder / "levels.json").write_text(json.dumps([{"edge_ns": edge, "share": share} for edge, share in levels]) + "\n")
    return timeline, levels


def write_all(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    timeline = bench_programme()
    write_include(timeline, folder / "wake.inc")
    write_schedule(timeline, folder / "schedule.json")
    (folder / "wake.src").write_text(host.format_digital(timeline, GENERATOR, "wake"))
    write_vectors(timeline, folder / "wake.vec")
    write_memory(folder / "wake.mem")
    write_cell_conditions(folder / "cells.ic", "xarray")
    return timeline


def write_rail_test(folder, levels, vdd, wake=True):
    """Vectors and schedule of the model's rail test, levels in volts."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    timeline, events = rail_test_programme([level / vdd for level in levels], wake)
    write_schedule(timeline, folder / "schedule.json")
    write_vectors(timeline, folder / "rail.vec", events, vdd)
    write_memory(folder / "rail.mem")
    return timeline


def write_shutdown(folder, vdd, shutdown_us, sleep_us):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    timeline, events = shutdown_programme(shutdown_us, sleep_us)
    write_schedule(timeline, folder / "schedule.json")
    write_vectors(timeline, folder / "shutdown.vec", events, vdd)
    write_memory(folder / "shutdown.mem")
    return timeline


def main(argv=None):
    parser = argparse.ArgumentParser(description="stimulus of the devnap model bench")
    parser.add_argument("folder")
    args = parser.parse_args(argv)
    write_all(args.folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
