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
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import bench_stimulus  # noqa: E402
import rails  # noqa: E402
import railtest  # noqa: E402
import readback  # noqa: E402
from readback import FALL, RISE, crossings  # noqa: E402

DECKS = {name: ROOT / "benches" / f"model_{name}.sp" for name in ("header", "array", "read", "wake")}
DECKS |= {"port": ROOT / "model" / "port.sp", "drv": ROOT / "benches" / "drv.sp",
          "railtest": ROOT / "benches" / "railtest.sp"}
# decks written for signoff, which supplies their models and puts the extracted cells in
# place of the schematics that they include
BLOCK_DECKS = ("drv", "railtest")
MODEL_SOURCES = [ROOT / "rtl" / "devnap_sequencer.sv", ROOT / "model" / "devnap_model.sv",
                 ROOT / "model" / "devnap_model_tb.sv"]
HEADER_SCHEMATIC = ROOT / "cells" / "devnap_header.spice"
RECOVERED = 0.95           # VCELL share of VDD that ends the recovery, as in rails.py
SEGMENTS = 4
PORT_LEVELS = (0.1, 0.5, "vdd")  # VCELL_TEST levels of the port deck
PORT_MODEL_LEVEL = 0.5           # the specification's retention voltage, where the rows judge the port

# ngspice reports these and may still exit with 0
LOG_ERRORS = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|"
                        r"ic on non-existent node|no such vector|unable to open|could not find|"
                        r"too (few|many) parameters|undefined parameter|unknown subckt|"
                        r"singular matrix.*aborted|measure.*failed", re.I | re.M)
VALUE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*(\S+)\s*$", re.I)
LENGTH = re.compile(r"^([0-9]*\.?[0-9]+(?:e[+-]?[0-9]+)?)([fpnum]?)$", re.I)
MICRONS = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3, "": 1e6}
INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.I | re.M)
CELL_INCLUDE = re.compile(r"^\.include\s+\$ROOT/cells/(\w+)\.spice\s*$", re.I | re.M)
KIT_CELL = re.compile(r"^x\S*\s.*\bsg13g2_\w+\s*$", re.I | re.M)
KIT_CELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I | re.M)
LEVEL = re.compile(r"\blevel([01])\s*=\s*([0-9.eE+-]+)(?=\s|$)")


class BenchError(Exception):
    """A simulation that failed or a figure that cannot be had, so the bench fails."""


# DECKS

def as_block_deck(text, extracted):
    """A signoff deck with the corner's models and the extracted cells put in, as signoff
    does for it: an include of a schematic whose subcircuit the extracted netlist holds
    is dropped."""
    lines = text.split("\n", 1)
    body = lines[1] if len(lines) > 1 else ""
    body = CELL_INCLUDE.sub(lambda match: f"* {match[1]}: extracted" if match[1].lower() in extracted
                            else match[0], body)
    return f"{lines[0]}\n.include $HEADER\n.include $NETLIST\n{body}"


def extracted_cells(path):
    try:
        return {name.lower() for name in SUBCKT.findall(Path(path).read_text())}
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")


def compose(deck, places, extracted=None):
    """Deck text with its placeholders filled and the project's own includes written in.

    Those files name $ROOT themselves (the d_cosim model), which ngspice would not expand.
    With extracted, the deck is one of signoff's and gets its models and cells here.
    """
    try:
        text = deck.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {deck}: {error.strerror}")
    if extracted is not None:
        text = as_block_deck(text, extracted)

    def inline(match):
        path = ROOT / match[1]
        try:
            return f"* {match[1]}\n" + path.read_text()
        except OSError as error:
            raise BenchError(f"cannot read {path}, included by {deck.name}: {error.strerror}")

    text = INCLUDE.sub(inline, text)
    if extracted is not None and KIT_CELL.search(text):
        title, body = text.split("\n", 1)
        text = f"{title}\n.include {KIT_CELLS}\n{body}"
    for name in sorted(places, key=len, reverse=True):
        text = text.replace(f"${name}", str(places[name]))
    left = sorted(set(re.findall(r"\$(ROOT|RUN|HEADER|NETLIST|PDK_ROOT)\b", text)))
    if left:
        raise BenchError(f"{deck.name} keeps the placeholders {', '.join(left)}")
    return text


def log_errors(text):
    return [line.strip()[:160] for line in text.split("\n") if LOG_ERRORS.search(line)]


def log_values(text):
    """{name: value} of the 'name = number' lines of a log; a line that does not parse fails."""
    found = {}
    for line in text.split("\n"):
        match = VALUE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise BenchError(f"'{line.strip()}' holds no number")
        if not math.isfinite(value):
            raise BenchError(f"'{line.strip()}' is not finite")
        found[match[1].lower()] = value
    return found


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(name, folder, places, timings):
    """Run one deck with ngspice in its own folder and return its log."""
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    deck = run / "run.sp"
    extracted = extracted_cells(places["NETLIST"]) if name in BLOCK_DECKS else None
    deck.write_text(compose(DECKS[name], places | {"RUN": run}, extracted))
    log = run / "run.log"
    started = child_cpu()
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=run, stdout=handle, stderr=subprocess.STDOUT)
    timings[name] = child_cpu() - started
    text = log.read_text(errors="replace")
    found = log_errors(text)
    if done.returncode != 0 or found:
        reason = found[0] if found else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed in the {name} deck: {reason} (see {log})")
    return text


def core_with_rails(text):
    """The devnap_core subcircuit with its header taken out and VCELL, VPERI and pd as ports."""
    lines = spice_statements(text)
    try:
        start = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt devnap_core "))
        end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    except StopIteration:
        raise BenchError("cells/devnap.spice has no whole devnap_core subcircuit")
    body = lines[start + 1:end]
    headers = [line for line in body if line.split()[-1].lower() == "devnap_header"]
    if len(headers) != 1:
        raise BenchError(f"devnap_core holds {len(headers)} header instances, not one")
    ports = lines[start].split()[2:] + ["vcell", "vperi", "pd"]
    kept = [line for line in body if line not in headers]
    return "\n".join([f".subckt devnap_core_rails {' '.join(ports)}"] + kept + [".ends devnap_core_rails"]) + "\n"


# SEGMENT WIDTHS

def spice_statements(text):
    """Lines of a SPICE file with continuations joined and comments left out."""
    statements = []
    for raw in text.split("\n"):
        line = raw.strip()
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            statements.append(line)
    return statements


def microns(text):
    match = LENGTH.match(text)
    if not match:
        raise BenchError(f"'{text}' is not a length")
    return float(match[1]) * MICRONS[match[2].lower()]


def segment_widths(text):
    """Drawn width in um of each VCELL segment xmseg1 to xmseg4 of the header schematic."""
    widths = {}
    for statement in spice_statements(text):
        fields = statement.split()
        match = re.fullmatch(r"xmseg(\d+)", fields[0], re.I)
        if not match:
            continue
        name = f"w_segment{int(match[1])}_um"
        if name in widths:
            raise BenchError(f"the header schematic holds {fields[0]} twice")
        given = [field.split("=", 1)[1] for field in fields if field.lower().startswith("w=")]
        if len(given) != 1:
            raise BenchError(f"{fields[0]} of the header schematic has no single w=")
        try:
            widths[name] = microns(given[0])
        except BenchError as error:
            raise BenchError(f"{fields[0]} of the header schematic: {error}")
        if not widths[name] > 0:
            raise BenchError(f"{fields[0]} of the header schematic is not wider than 0")
    wanted = [f"w_segment{index}_um" for index in range(1, SEGMENTS + 1)]
    if sorted(widths) != sorted(wanted):
        raise BenchError(f"the header schematic does not hold exactly the segments xmseg1 to xmseg{SEGMENTS}")
    return {name: widths[name] for name in wanted}


def unit_conductance(total_us, widths):
    """On-conductance per um of drawn width, from the segments' summed conductance."""
    if not total_us > 0:
        raise BenchError(f"the header's segments conduct {total_us:.4g} uS with every gate on")
    return total_us / sum(widths.values())


# BLOCK FIGURES

def read_table(path, columns, least):
    """Rows of numbers under a header line that names the columns."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")
    if not lines or lines[0].split() != columns:
        raise BenchError(f"{path} does not start with '{' '.join(columns)}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise BenchError(f"{path} line {number} is not {len(columns)} numbers")
        if len(values) != len(columns) or not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path} line {number} is not {len(columns)} numbers")
        rows.append(values)
    if len(rows) < least:
        raise BenchError(f"{path} has {len(rows)} lines of data, fewer than {least}")
    return np.array(rows)


def read_currents(path):
    """VCELL, clamp current and array current of each step, in V and A, VCELL falling."""
    table = read_table(path, ["vcell_v", "clamp_a", "array_a"], 3)
    if np.any(np.diff(table[:, 0]) >= 0):
        raise BenchError(f"{path} does not step VCELL down")
    if np.any(table[:, 2] <= 0):
        raise BenchError(f"{path} has an array current that is not positive")
    return table[:, 0], table[:, 1], table[:, 2]


def clamp_fit(vcell, clamp, array):
    """Exponentials of the clamp and array currents through the two steps that bracket
    the level where they balance, with the lower step as reference."""
    surplus = clamp - array
    bracket = [index for index in range(len(vcell) - 1) if surplus[index] < 0 <= surplus[index + 1]]
    if not bracket:
        raise BenchError(f"the clamp does not balance the array current between {vcell[-1]:.3f} "
                         f"and {vcell[0]:.3f} V")
    upper, lower = bracket[0], bracket[0] + 1
    if clamp[upper] <= 0:
        raise BenchError(f"the clamp current at {vcell[upper]:.3f} V is not positive")
    span = vcell[upper] - vcell[lower]
    return {
        "clamp_ref_v": float(vcell[lower]),
        "clamp_na": float(clamp[lower] * 1e9),
        "clamp_slope_mv": float(1e3 * span / math.log(clamp[lower] / clamp[upper])),
        "array_na": float(array[lower] * 1e9),
        "array_slope_mv": float(1e3 * span / math.log(array[upper] / array[lower])),
    }


def settled_level(fit):
    """VCELL where the fitted clamp and array currents balance."""
    clamp_slope, array_slope = fit["clamp_slope_mv"] / 1e3, fit["array_slope_mv"] / 1e3
    rise = math.log(fit["clamp_na"] / fit["array_na"]) / (1 / clamp_slope + 1 / array_slope)
    return fit["clamp_ref_v"] + rise


def read_delays(waves, schedule, levels, vdd):
    """(share, worst clock-to-DOUT in ns, wrong bits) for each rail level of the read bench."""
    results = readback.check_reads(waves, schedule, vdd / 2)
    rises = waves.edges("clk", vdd / 2)
    rises = rises[0][rises[1] == RISE]
    found = []
    for index, level in enumerate(levels):
        end = levels[index + 1]["edge_ns"] if index + 1 < len(levels) else math.inf
        reads = [result for result in results if level["edge_ns"] <= result.access["edge_ns"] < end]
        if not reads:
            raise BenchError(f"no read at the rail level of {level['share']} VDD")
        worst, errors = -math.inf, 0
        for result in reads:
            edge = result.access["edge_ns"]
            nearest = rises[np.argmin(np.abs(rises - edge))] if rises.size else math.inf
            if abs(nearest - edge) > readback.CLOCK_WINDOW_NS:
                raise BenchError(f"clk does not rise near the read at {edge:.3f} ns")
            errors += len(result.bad)
            if not result.last_edge:
                raise BenchError(f"no DOUT bit moves in the read at {edge:.3f} ns")
            worst = max(worst, max(time for time, _ in result.last_edge.values()) - nearest)
        found.append((float(level["share"]), worst, errors))
    return found


def read_fit(delays):
    """read_ns at full rails, read_slope_ns for each tenth of VDD below, and read_share_min."""
    delays = sorted(delays, reverse=True)
    if len(delays) < 2 or delays[0][0] != 1.0:
        raise BenchError("the read bench needs a level at VDD and at least one below it")
    if delays[0][2]:
        raise BenchError(f"the read bench reads {delays[0][2]} bits wrong with both rails at VDD")
    good = []
    for share, delay, errors in delays:
        if errors:
            break
        good.append((share, delay))
    lacks = np.array([10 * (1 - share) for share, _ in good])
    times = np.array([delay for _, delay in good])
    if len(good) > 1:
        slope = float(np.sum(lacks * (times - times[0])) / np.sum(lacks * lacks))
    else:
        slope = 0.0
    return {"read_ns": float(times[0]), "read_slope_ns": slope, "read_share_min": float(good[-1][0])}


# MODEL FIGURES

TRACE_COLUMNS = ["time", "vcell", "vperi", "sleep", "hdr_en", "iso_n", "ready", "dout"]


def read_trace(path):
    table = read_table(path, TRACE_COLUMNS, 2)
    if np.any(np.diff(table[:, 0]) < 0):
        raise BenchError(f"{path} goes back in time")
    return {name: table[:, index] for index, name in enumerate(TRACE_COLUMNS)}


def first_change(trace, name, after, direction):
    """Time of the first trace line after 'after' at which a logic column takes its new level."""
    values = trace[name] > 0.5
    moved = (values[1:] & ~values[:-1]) if direction == RISE else (~values[1:] & values[:-1])
    times = trace["time"][1:][moved]
    later = times[times > after]
    if not later.size:
        raise BenchError(f"{name} does not {'rise' if direction == RISE else 'fall'} after {after:.3f} ns")
    return float(later[0])


def wake_of(trace, schedule, index):
    """SLEEP release to the latched data of the first read after sleep index, and the
    bits wrong in that read."""
    sleeps = schedule["sleeps"]
    sleep = sleeps[index]
    released = first_change(trace, "sleep", sleep["window_start_ns"], FALL)
    following = sleeps[index + 1]["window_start_ns"] if index + 1 < len(sleeps) else math.inf
    first = next((access for access in schedule["accesses"]
                  if access["phase"] == "first" and released < access["edge_ns"] < following), None)
    if first is None:
        raise BenchError(f"the schedule has no first read after the wake at {released:.1f} ns")
    edge, period = first["edge_ns"], schedule["period_ns"]
    cycle = (trace["time"] > edge) & (trace["time"] <= edge + period)
    right = cycle & (trace["dout"] == first["data"])
    wrong_bits = 0
    if right.any():
        latched = float(trace["time"][right][0])
    else:
        # a failed first read charges its whole cycle, as readback.py does
        latched = edge + period
        last = trace["dout"][trace["time"] <= edge + period][-1]
        wrong_bits = 8 if last < 0 else bin(int(last) ^ first["data"]).count("1")
    return latched - released, wrong_bits, released


def model_figures(trace, schedule, vdd):
    """Wake of each SETTLE, recovery and settled clamp level of the model, as the
    transistor scripts take them. Recovery and clamp level belong to the first sleep."""
    figures = {}
    for index, sleep in enumerate(schedule["sleeps"]):
        wake, wrong_bits, released = wake_of(trace, schedule, index)
        prefix = "fast_" if sleep.get("settle", bench_stimulus.host.SETTLE) == 0 else ""
        figures[f"{prefix}wake_ns"] = max(wake, figures.get(f"{prefix}wake_ns", -math.inf))
        figures[f"{prefix}first_read_errors"] = figures.get(f"{prefix}first_read_errors", 0) + wrong_bits
        if index == 0:
            enabled = first_change(trace, "hdr_en", released, RISE)
            rises = crossings(trace["time"], trace["vcell"], RECOVERED * vdd, RISE)
            rises = rises[rises > enabled]
            if not rises.size:
                raise BenchError(f"the model's VCELL never reaches {RECOVERED:.0%} of VDD after HDR_EN")
            figures["recovery_ns"] = float(rises[0]) - enabled
            window = sleep["window_start_ns"]
            if not trace["time"][0] <= window <= trace["time"][-1]:
                raise BenchError(f"the model trace has no sample at {window:.1f} ns")
            figures["clamp_v"] = float(np.interp(window, trace["time"], trace["vcell"]))
    return figures


# RAIL TEST

def read_words(path, marks):
    """The 32 words of each marked vector, -1 where unknown, as an array [mark, address]."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")
    if not lines or lines[0].split() != ["time", "vcell", "words"]:
        raise BenchError(f"{path} does not start with 'time vcell words'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            fields = [int(field) for field in line.split()[2:]]
        except ValueError:
            raise BenchError(f"{path} line {number} holds a word that is not a number")
        if len(fields) != bench_stimulus.host.WORDS or any(not -1 <= word <= 0xFF for word in fields):
            raise BenchError(f"{path} line {number} is not {bench_stimulus.host.WORDS} words")
        rows.append(fields)
    if len(rows) != marks:
        raise BenchError(f"{path} holds {len(rows)} sets of words, not {marks}")
    return np.array(rows, dtype=int).reshape(marks, bench_stimulus.host.WORDS)


def model_words_held(words):
    """[mark][address] True where the model still holds the checkerboard."""
    expected = np.array([bench_stimulus.host.checkerboard(address) for address in range(bench_stimulus.host.WORDS)])
    return words == expected


def cell_of(address, bit):
    return address >> 1, 2 * bit + (address & 1)


def transistor_words_held(held, checks, vdd):
    """[check][address] True where every bit of the word is held, as the rail-test script
    counts a bit: more than half of VDD across the cell the right way."""
    right = railtest.signed(held, checks) > railtest.HELD_SHARE * vdd
    words = np.zeros((len(checks), bench_stimulus.host.WORDS), dtype=bool)
    for index in range(len(checks)):
        for address in range(bench_stimulus.host.WORDS):
            words[index, address] = all(right[index][cell_of(address, bit)] for bit in range(bench_stimulus.host.BITS))
    return words


def rail_levels(deck):
    """The two port levels of the rail-test deck, in volts, in the order it holds them."""
    try:
        found = dict(LEVEL.findall(deck.read_text()))
    except OSError as error:
        raise BenchError(f"cannot read {deck}: {error.strerror}")
    try:
        return [float(found["0"]), float(found["1"])]
    except (KeyError, ValueError):
        raise BenchError(f"{deck.name} does not set level0 and level1 to numbers")


def error_pct(model, transistor):
    if not transistor:
        raise BenchError("a transistor figure of zero cannot take a percentage error")
    return 100.0 * abs(model - transistor) / abs(transistor)


# RUNS

def block_parameters(folder, places, timings):
    values = log_values(simulate("header", folder, places, timings))
    names = ["r_peri1_ohm", "r_peri2_ohm", "r_pull_down_ohm"]
    parameters = {name: need(values, name, "header") for name in names}
    try:
        widths = segment_widths(HEADER_SCHEMATIC.read_text())
    except OSError as error:
        raise BenchError(f"cannot read {HEADER_SCHEMATIC}: {error.strerror}")
    parameters |= widths
    total = need(values, "g_segments_us", "header")
    parameters["g_on_us_per_um"] = unit_conductance(total, widths)
    table = [f"segments with every gate on: {total:.5g} uS over {sum(widths.values()):.4g} um"]

    (folder / "array").mkdir(parents=True, exist_ok=True)
    bench_stimulus.write_cell_conditions(folder / "array" / "cells.ic", "xarray")
    values = log_values(simulate("array", folder, places, timings))
    names = ["rail_cap_pf", "t_pd_ns"]
    for gate in range(1, SEGMENTS + 1):
        names += [f"t_gate{gate}_start_ns", f"t_gate{gate}_end_ns"]
    parameters |= {name: need(values, name, "array") for name in names}
    vcell, clamp, array = read_currents(folder / "array" / "currents.dat")
    parameters |= clamp_fit(vcell, clamp, array)
    table += [f"clamp and array current at {volts:.3f} V: {into * 1e9:.4g} and {out * 1e9:.4g} nA"
              for volts, into, out in zip(vcell, clamp, array)]

    run = folder / "read"
    run.mkdir(parents=True, exist_ok=True)
    try:
        core = (ROOT / "cells" / "devnap.spice").read_text()
    except OSError as error:
        raise BenchError(f"cannot read cells/devnap.spice: {error.strerror}")
    (run / "core_rails.inc").write_text(f"* Generated by model/bench.py from cells/devnap.spice\n{core_with_rails(core)}")
    timeline, levels = bench_stimulus.write_read(run)
    values = log_values(simulate("read", folder, places, timings))
    parameters["peri_cap_pf"] = need(values, "peri_cap_pf", "read")
    try:
        schedule = readback.read_schedule(run / "schedule.json", False)
        waves = readback.read_waves(run / "waves.dat", readback.required_columns("access"))
    except readback.InputError as error:
        raise BenchError(f"read bench: {error}")
    levels = [{"edge_ns": edge, "share": share} for edge, share in levels]
    delays = read_delays(waves, schedule, levels, float(places["VDD"]))
    parameters |= read_fit(delays)
    table += [f"read at {share:.0%} of VDD: {delay:.3f} ns, {errors} bits wrong" for share, delay, errors in delays]

    values = log_values(simulate("port", folder, places, timings))
    ports = [need(values, f"r_port{index}_ohm", "port") for index in range(len(PORT_LEVELS))]
    if not all(resistance > 0 for resistance in ports):
        raise BenchError("the port deck gives an on-resistance that is not positive")
    parameters["r_port_ohm"] = ports[PORT_LEVELS.index(PORT_MODEL_LEVEL)]
    table.append("port on-resistance at " + ", ".join(f"{level}: {resistance:.4g} Ohm"
                                                      for level, resistance in zip(PORT_LEVELS, ports)))

    values = log_values(simulate("drv", folder, places, timings))
    parameters["retention_v"] = max(need(values, "q0_v", "drv"), need(values, "q1_v", "drv"))
    return parameters, table


def need(values, name, deck):
    if name not in values:
        raise BenchError(f"the {deck} deck printed no {name}")
    return values[name]


def simulate_model(run, parameters, vdd, name):
    """Compile the model with parameters and replay run/NAME.vec on it, writing
    trace.dat and words.dat in run."""
    overrides = ", ".join(f".{key}({value:.9g})" for key, value in sorted(parameters.items()))
    header = run / "parameters.svh"
    header.write_text("// Generated by model/bench.py from the block benches\n"
                      f"`define MODEL_PARAMETERS {overrides}\n")
    commands = [
        ["iverilog", "-g2012", "-o", str(run / "model.vvp"), str(header)] + [str(path) for path in MODEL_SOURCES],
        ["vvp", "-n", str(run / "model.vvp"), f"+vectors={run / f'{name}.vec'}", f"+trace={run / 'trace.dat'}",
         f"+memory={run / f'{name}.mem'}", f"+words={run / 'words.dat'}", f"+vdd={vdd}"],
    ]
    with open(run / "run.log", "w") as handle:
        for command in commands:
            done = subprocess.run(command, cwd=run, stdout=handle, stderr=subprocess.STDOUT)
            if done.returncode != 0:
                raise BenchError(f"{command[0]} failed with exit code {done.returncode} (see {run / 'run.log'})")
    if "model_tb: done" not in (run / "run.log").read_text():
        raise BenchError(f"the model bench did not reach its end (see {run / 'run.log'})")
    return json.loads((run / "schedule.json").read_text())


def run_model(folder, parameters, vdd, timings):
    run = folder / "model"
    run.mkdir(parents=True, exist_ok=True)
    bench_stimulus.write_all(run)
    started = child_cpu()
    schedule = simulate_model(run, parameters, vdd, "wake")
    timings["model"] = child_cpu() - started
    return model_figures(read_trace(run / "trace.dat"), schedule, vdd)


def model_rail_test(folder, parameters, vdd, levels, timings):
    run = folder / "model_rail"
    run.mkdir(parents=True, exist_ok=True)
    bench_stimulus.write_rail_test(run, levels, vdd, wake=False)
    started = child_cpu()
    simulate_model(run, parameters, vdd, "rail")
    timings["model_rail"] = child_cpu() - started
    return model_words_held(read_words(run / "words.dat", len(levels)))


def transistor_rail_test(folder, places, vdd, levels, timings):
    simulate("railtest", folder, places, timings)
    run = folder / "railtest"
    try:
        checks = railtest.read_checks(run / "checks.dat")
        held = rails.read_cells(run / "cells.dat", checks)
    except railtest.InputError as error:
        raise BenchError(f"rail-test deck: {error}")
    found = [level for level, _ in checks]
    if (len(found) != len(levels) or not np.allclose(found, levels, rtol=1e-6)
            or any(pattern != "checkerboard" for _, pattern in checks)):
        raise BenchError(f"the rail-test deck checks {checks}, not the checkerboard at {levels}")
    return transistor_words_held(held, checks, vdd)


def script_values(command, deck):
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"{Path(command[1]).name} failed on the {deck} run: {done.stderr.strip()[:200]}")
    return log_values(done.stdout)


def transistor_figures(folder, places, timings):
    run = folder / "wake"
    bench_stimulus.write_all(run)
    simulate("wake", folder, places, timings)
    vdd = float(places["VDD"])
    values = script_values([sys.executable, str(ROOT / "benches" / "readback.py"), "sequence",
                            "--dir", str(run), "--vdd", str(places["VDD"])], "wake")
    names = {"wake_ns": "wake_ns", "fast_wake_ns": "fast_wake_ns", "first_read_errors": "first_read_errors",
             "fast_first_read_errors": "fast_first_read_errors", "split_mv": "split_mv"}
    figures = {ours: need(values, theirs, "wake") for ours, theirs in names.items()}

    # Recovery and clamp level of the first wake, from the sleeping operating point, as
    # rails.py takes them. The second wake follows a short sleep, so VCELL is still near
    # VDD there and has no recovery to measure.
    try:
        waves = readback.read_waves(run / "waves.dat", ["time", "vcell", "hdr_en"])
        _, sleeps, checks = rails.read_schedule(run / "schedule.json", need_checks=True)
        _, fall, window, _ = sleeps[0]
        enable = rails.first_crossing(waves, "hdr_en", vdd / 2, fall)
        recovered = None if enable is None else rails.first_crossing(waves, "vcell", RECOVERED * vdd, enable)
        if recovered is None:
            raise BenchError(f"VCELL of the transistor wake never reaches {RECOVERED:.0%} of VDD after HDR_EN")
        figures["recovery_ns"] = recovered - enable
        figures["clamp_v"] = rails.value_at(waves, "vcell", window)
        figures["retention_errors"] = rails.retention(rails.read_cells(run / "cells.dat", checks), checks)[0]
    except readback.InputError as error:
        raise BenchError(f"wake deck: {error}")
    return figures


def settings():
    names = {"DIR": "SIGNOFF_DIR", "HEADER": "SIGNOFF_HEADER", "NETLIST": "SIGNOFF_NETLIST",
             "VDD": "SIGNOFF_VDD", "PDK_ROOT": "PDK_ROOT"}
    missing = [variable for variable in names.values() if not os.environ.get(variable)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run this bench through signoff")
    places = {name: os.environ[variable] for name, variable in names.items()}
    for name in ("HEADER", "NETLIST"):
        if not Path(places[name]).is_file():
            raise BenchError(f"{names[name]} names no file: {places[name]}")
    try:
        vdd = float(places["VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD '{places['VDD']}' is not a number")
    for tool in ("ngspice", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    folder = Path(places.pop("DIR"))
    places["ROOT"] = ROOT
    return folder, places, vdd


def main(argv=None):
    argparse.ArgumentParser(description="devnap model bench: block parameters, the model's wakes "
                            "and rail test, and the same on the transistors at one corner").parse_args(argv)
    timings = {}
    try:
        folder, places, vdd = settings()
        parameters, table = block_parameters(folder, places, timings)
        model = run_model(folder, parameters, vdd, timings)
        levels = rail_levels(DECKS["railtest"])
        model_held = model_rail_test(folder, parameters, vdd, levels, timings)
        transistor = transistor_figures(folder, places, timings)
        transistor_held = transistor_rail_test(folder, places, vdd, levels, timings)
        errors = {name: error_pct(model[name], transistor[name])
                  for name in ("wake_ns", "fast_wake_ns", "recovery_ns", "clamp_v")}
    except BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    for line in table:
        print(line)
    print("cpu seconds: " + ", ".join(f"{name} {seconds:.1f}" for name, seconds in timings.items()))
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    settled = settled_level({name: parameters[name] for name in
                             ("clamp_ref_v", "clamp_na", "clamp_slope_mv", "array_na", "array_slope_mv")})
    print(f"clamp_fit_v = {settled:.4f}")
    for name, value in model.items():
        print(f"model_{name} = {value:.6g}")
    for name, value in transistor.items():
        print(f"spice_{name} = {value:.6g}")
    for index, level in enumerate(levels):
        print(f"rail test at {level} V: the model holds {int(np.sum(model_held[index]))} words, "
              f"the transistors {int(np.sum(transistor_held[index]))}")
    print(f"model_rail_held_words = {int(np.sum(model_held[0]))}")
    print(f"model_floor_held_words = {int(np.sum(model_held[1]))}")
    print(f"spice_rail_held_words = {int(np.sum(transistor_held[0]))}")
    print(f"spice_floor_held_words = {int(np.sum(transistor_held[1]))}")
    print(f"rail_disagreements = {int(np.sum(model_held != transistor_held))}")
    print(f"wake_error_pct = {errors['wake_ns']:.3f}")
    print(f"fast_wake_error_pct = {errors['fast_wake_ns']:.3f}")
    print(f"recovery_error_pct = {errors['recovery_ns']:.3f}")
    print(f"clamp_error_pct = {errors['clamp_v']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
