#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(Path(__file__).resolve().parent))
import readback  # noqa: E402
from stimulus import CRITICAL_ROW  # noqa: E402

CONFIGURATION = ROOT / "signoff" / "devnap.toml"
DECK = ROOT / "benches" / "access.sp"
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
ARRAY = "devnap_array"
HEADER = "devnap_header"

# The wordline contacts sit below bitline pair 0 (layout/devnap_layout.py), so pair 15
# is the far end of every wordline. The bench reads addresses 30 and 31, which take
# bit 7 from columns 14 and 15 in turn, and both hang on the same sense amplifier,
# so both columns stay whole. The extraction gives the wordline capacitance only, so
# the far column differs from the others by its coupling, not by wordline delay.
FAR_BIT = 7
CRITICAL_COLUMNS = (2 * FAR_BIT, 2 * FAR_BIT + 1)

STORAGE = re.compile(r"xcell_(\d+)_(\d+)_(qb|q)", re.I)
WORDLINE = re.compile(r"wl(\d+)", re.I)
KIT_DEVICE = re.compile(r"sg13_\w+", re.I)
KIT_CELL = re.compile(r"sg13g2_\w+", re.I)

SENSE_SPLIT_V = 0.1     # split at the sense inputs from which the sense-enable margin runs

# ngspice reports these and may still exit with 0
LOG_ERRORS = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|"
                        r"ic on non-existent node|no such vector|unable to open|could not find|"
                        r"too (few|many) parameters|undefined parameter|unknown subckt", re.I | re.M)


class ViewError(Exception):
    """A fault in the inputs or the run, which leaves the bench without figures."""


# NETLIST TEXT

def joined_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.split("\n"):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ViewError(f"continuation with nothing to continue: '{line[:60]}'")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(lines):
    """{lower-case name: lines from .subckt to .ends} of the top level."""
    found, current = {}, None
    for line in lines:
        word = line.split()[0].lower()
        if word == ".subckt":
            if current is not None:
                raise ViewError(f"nested .subckt in {current[0].split()[1]}")
            if len(line.split()) < 2:
                raise ViewError(f"'{line[:60]}' names no subcircuit")
            current = [line]
        elif word == ".ends":
            if current is None:
                raise ViewError(".ends without .subckt")
            current.append(line)
            found[current[0].split()[1].lower()] = current
            current = None
        elif current is not None:
            current.append(line)
    if current is not None:
        raise ViewError(f"{current[0].split()[1]} has no .ends")
    return found


def element(line):
    """(name, nodes, model) of an x or m line."""
    words = line.split()
    plain = []
    for word in words:
        if "=" in word:
            break
        plain.append(word)
    if len(plain) < 3:
        raise ViewError(f"'{line[:60]}' is not an instance")
    return plain[0], plain[1:-1], plain[-1]


def top_level(lines):
    """The lines outside every subcircuit."""
    found, depth = [], 0
    for line in lines:
        word = line.split()[0].lower()
        depth += word == ".subckt"
        if not depth:
            found.append(line)
        depth -= word == ".ends"
    return found


def instances(lines):
    """Models of the x lines outside .control, in the order met."""
    models, control = [], False
    for line in lines:
        word = line.split()[0].lower()
        control = word == ".control" or (control and word != ".endc")
        if not control and word[0] == "x":
            models.append(element(line)[2])
    return models


# REDUCED ARRAY

def reduce_array(lines, row, columns):
    """The array subcircuit with whole cells only in row and columns, and a summary."""
    ports = lines[0].split()[2:]
    rows = sum(bool(WORDLINE.fullmatch(port)) for port in ports)
    width = sum(bool(re.fullmatch(r"bl\d+", port, re.I)) for port in ports)
    if not rows or not width:
        raise ViewError(f"{ARRAY} has no wordline or bitline ports")
    def whole(tile):
        return tile[0] == row or tile[1] in columns

    tiles = {(r, c): {"latch": 0, "access": 0} for r in range(rows) for c in range(width)}
    kept, removed, parasitics = [lines[0]], [], 0
    for line in lines[1:-1]:
        first = line[0].lower()
        if first in "cr":
            kept.append(line)
            parasitics += 1
            continue
        if first not in "xm":
            raise ViewError(f"unexpected line in {ARRAY}: '{line[:60]}'")
        name, nodes, model = element(line)
        if not KIT_DEVICE.fullmatch(model) or len(nodes) != 4:
            raise ViewError(f"{name} in {ARRAY} is not a four-terminal kit MOS")
        drain, gate, source, _ = (node.lower() for node in nodes)
        latch = STORAGE.fullmatch(gate)
        if latch:
            tile = (int(latch[1]), int(latch[2]))
            other = f"xcell_{tile[0]}_{tile[1]}_{'q' if latch[3].lower() == 'qb' else 'qb'}"
            if other not in (drain, source):
                raise ViewError(f"{name} has its gate on {gate} but does not drive {other}")
            kind = "latch"
        elif WORDLINE.fullmatch(gate):
            stored = [STORAGE.fullmatch(node) for node in (drain, source) if STORAGE.fullmatch(node)]
            if len(stored) != 1:
                raise ViewError(f"{name} has its gate on {gate} but no single storage node")
            tile = (int(stored[0][1]), int(stored[0][2]))
            if tile[0] != int(WORDLINE.fullmatch(gate)[1]):
                raise ViewError(f"{name} joins {gate} to a cell of row {tile[0]}")
            kind = "access"
        else:
            raise ViewError(f"{name} in {ARRAY} is neither a latch nor an access device")
        if tile not in tiles:
            raise ViewError(f"{name} belongs to cell {tile}, outside the array")
        tiles[tile][kind] += 1
        if kind == "latch" and not whole(tile):
            removed.append(name)
        else:
            kept.append(line)
    kept.append(lines[-1])

    wrong = [f"{tile} has {count['latch']} latch and {count['access']} access devices"
             for tile, count in sorted(tiles.items()) if count != {"latch": 4, "access": 2}]
    if wrong:
        raise ViewError(f"{ARRAY} is not made of 6T cells: {wrong[0]}"
                        + (f", and {len(wrong) - 1} more" if len(wrong) > 1 else ""))
    if not 0 <= row < rows or not all(0 <= column < width for column in columns):
        raise ViewError(f"row {row} or columns {columns} lie outside the {rows} x {width} array")
    whole_tiles = sum(map(whole, tiles))
    summary = {"rows": rows, "columns": width, "whole_tiles": whole_tiles,
               "load_tiles": len(tiles) - whole_tiles, "devices": len(kept) - 2 - parasitics,
               "removed": len(removed), "parasitics": parasitics}
    return kept, removed, summary


# SCHEMATIC BLOCKS AND KIT CELLS

def schematic_blocks(configuration, extracted):
    """{name: lines} of every library cell that the bench does not take extracted."""
    try:
        settings = tomllib.loads(configuration.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ViewError(f"cannot read {configuration}: {error}")
    library = settings.get("library", {})
    names = [name for name in library.get("cells", []) if name not in extracted]
    pattern = library.get("schematic")
    if not names or not pattern:
        raise ViewError(f"{configuration} names no schematic cells")
    blocks = {}
    for name in names:
        path = ROOT / pattern.format(cell=name)
        try:
            found = subcircuits(joined_lines(path.read_text()))
        except OSError as error:
            raise ViewError(f"cannot read {path}: {error.strerror}")
        if name.lower() not in found:
            raise ViewError(f"{path} has no .subckt {name}")
        blocks.update(found)
    return blocks


def add_kit_cells(known, kit_path):
    """Add every sg13g2 cell that an instance in known needs, from the kit's netlist."""
    try:
        kit = subcircuits(joined_lines(kit_path.read_text()))
    except OSError as error:
        raise ViewError(f"cannot read the kit's cells {kit_path}: {error.strerror}")
    added = {}
    todo = [model for lines in known.values() for model in instances(lines[1:-1])]
    while todo:
        model = todo.pop().lower()
        if model in known or model in added or KIT_DEVICE.fullmatch(model) or not KIT_CELL.fullmatch(model):
            continue
        if model not in kit:
            raise ViewError(f"{model} is not in {kit_path}")
        added[model] = kit[model]
        todo += instances(kit[model][1:-1])
    return added


# RUN DECK

def deck_body(path, root, parents=()):
    """The deck's lines after its title, project includes read in and $ROOT set."""
    try:
        text = path.read_text()
    except OSError as error:
        raise ViewError(f"cannot read {path}: {error.strerror}")
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(root), text)
    lines = text.split("\n")[0 if parents else 1:]
    body = []
    for line in lines:
        if line.strip().lower() == ".end":
            continue
        match = re.match(r"""\s*\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if not match:
            body.append(line)
            continue
        included = Path(match[1])
        if included in (*parents, path):
            raise ViewError(f"{path} includes {included} again")
        body += deck_body(included, root, (*parents, path))
    return body


def count_devices(top, definitions):
    """Kit MOS instances under the top-level x lines, through every subcircuit."""
    memo = {}

    def inside(name):
        if name not in memo:
            memo[name] = None
            memo[name] = sum(one(model) for model in instances(definitions[name][1:-1]))
        if memo[name] is None:
            raise ViewError(f"{name} holds itself")
        return memo[name]

    def one(model):
        if KIT_DEVICE.fullmatch(model):
            return 1
        if model.lower() not in definitions:
            raise ViewError(f"no subcircuit {model}")
        return inside(model.lower())

    return sum(one(model) for model in instances(top))


def environment(names):
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ViewError(f"{', '.join(missing)} not set; run through signoff")
    return {name: os.environ[name] for name in names}


def supply(text):
    try:
        return readback.parse_supply(text)
    except readback.InputError as error:
        raise ViewError(f"SIGNOFF_VDD: {error}")


def build(settings):
    """Write view.spice and run.sp into the run folder; return the figures of the view."""
    folder = Path(settings["SIGNOFF_DIR"])
    try:
        netlist = Path(settings["SIGNOFF_NETLIST"]).read_text()
        header = Path(settings["SIGNOFF_HEADER"]).read_text()
    except OSError as error:
        raise ViewError(f"cannot read {error.filename}: {error.strerror}")
    extracted = subcircuits(joined_lines(netlist))
    for name in (ARRAY, HEADER):
        if name not in extracted:
            raise ViewError(f"$SIGNOFF_NETLIST holds no .subckt {name}")

    array, _, summary = reduce_array(extracted[ARRAY], CRITICAL_ROW, CRITICAL_COLUMNS)
    cells = {ARRAY: array, HEADER: extracted[HEADER]}
    cells |= schematic_blocks(CONFIGURATION, (ARRAY, HEADER))

    body = deck_body(DECK, ROOT)
    body_lines = joined_lines("\n".join(body))
    own = subcircuits(body_lines)
    clash = sorted(set(own) & set(cells))
    if clash:
        raise ViewError(f"{DECK} defines {', '.join(clash)}, which the view supplies")
    top = top_level(body_lines)
    needed = dict(cells) | own | {"": [".subckt top"] + top + [".ends"]}
    cells |= add_kit_cells(needed, Path(settings["PDK_ROOT"]) / KIT_CELLS)

    summary["macro_devices"] = count_devices(top, cells | own)

    (folder / "view.spice").write_text("\n\n".join("\n".join(lines) for lines in cells.values()) + "\n")
    deck = ["* devnap access, reduced array view", header.rstrip("\n"), ".include view.spice", *body]
    (folder / "run.sp").write_text("\n".join(deck).rstrip("\n") + "\n.end\n")
    return summary


def check_log(text, temperature, log):
    """The time points of a finished run, or ViewError for any sign of a failed one."""
    found = LOG_ERRORS.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.end())]
        raise ViewError(f"ngspice: {line.strip()[:200]} (see {log})")
    used = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
    if not used:
        raise ViewError(f"ngspice ran no analysis (see {log})")
    if any(abs(value - float(temperature)) > 0.01 for value in used):
        raise ViewError(f"ngspice ran at {sorted(used)} C, not {temperature} C")
    points = re.findall(r"^time_points\s*=\s*(\d+)\s*$", text, re.M)
    if not points:
        raise ViewError(f"{log} does not give the time points")
    return int(points[-1])


def simulate(folder, temperature):
    """Run ngspice on run.sp in folder; return the time points, or raise on any failure."""
    command = ["ngspice", "-b", "run.sp"]
    if shutil.which("stdbuf"):
        # keeps stderr from landing inside a printed number
        command = ["stdbuf", "-oL"] + command
    log = folder / "run.log"
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    points = check_log(log.read_text(errors="replace"), temperature, log)
    if done.returncode:
        raise ViewError(f"ngspice exited with {done.returncode} (see {log})")
    if not (folder / "waves.dat").is_file():
        raise ViewError(f"ngspice wrote no {folder / 'waves.dat'}")
    return points


# SENSE-ENABLE MARGIN

def sense_margin(waves, reads, period, level):
    """Smallest time in ns from a 100 mV split in the direction of the data to SAE at level."""
    if not reads:
        raise readback.FigureError("the schedule has no reads")
    worst, where = math.inf, ""
    for read in reads:
        edge = read["edge_ns"]
        end = edge + period
        rises = waves.edges_between("sae", level, edge, end, readback.RISE)
        if not rises:
            raise readback.FigureError(f"sae does not rise in the read of {readback.describe(read)}")
        fire = rises[0][0]

        for bit in range(readback.BITS):
            true_side = waves.columns[f"sain{bit}"]
            complement = waves.columns[f"sainb{bit}"]
            split = true_side - complement if (read["data"] >> bit) & 1 else complement - true_side

            # Precharge equalises the pair before every edge, so a split already there is
            # left from the last cycle and would hide this read's own.
            start = float(np.interp(edge, waves.time, split))
            if start >= SENSE_SPLIT_V:
                raise readback.FigureError(
                    f"bit {bit} is already split by {start * 1e3:.1f} mV at the edge of the read "
                    f"of {readback.describe(read)}")
            found = readback.crossings(waves.time, split, SENSE_SPLIT_V, readback.RISE)
            found = found[(found > edge) & (found < end)]

            # A split that never reaches 100 mV is charged to the end of the cycle, so that
            # the read gives a negative margin rather than no figure.
            reached = float(found[0]) if found.size else end
            margin = fire - reached
            if margin < worst:
                worst = margin
                split_text = f"split 100 mV at {reached:.3f} ns" if found.size else "split never 100 mV"
                where = (f"smallest sense-enable margin: bit {bit}, {readback.describe(read)}, "
                         f"{split_text}, sae at {fire:.3f} ns")
    return worst, where


def report_margin(folder, vdd):
    """Print sae_margin_ns from the run's waveforms; the exit code of the check."""
    columns = (["time", "sae"] + [f"sain{bit}" for bit in range(readback.BITS)]
               + [f"sainb{bit}" for bit in range(readback.BITS)])
    try:
        schedule = readback.read_schedule(folder / "schedule.json", False)
        waves = readback.read_waves(folder / "waves.dat", columns)
        readback.check_coverage(waves, schedule, "access")
        margin, where = sense_margin(waves, schedule.reads, schedule.period, vdd / 2)
    except (readback.InputError, readback.FigureError) as error:
        print(f"access_view: sae_margin_ns: {error}", file=sys.stderr)
        return 1
    print(where)
    print(f"sae_margin_ns = {margin:.3f}")
    return 0


def main():
    try:
        settings = environment(["SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_VDD",
                                "SIGNOFF_TEMP", "PDK_ROOT", "SPICE_USERINIT_DIR"])
        vdd = supply(settings["SIGNOFF_VDD"])
        summary = build(settings)
        print(f"access_view: cells of row {CRITICAL_ROW} and columns {CRITICAL_COLUMNS[0]} and "
              f"{CRITICAL_COLUMNS[1]} whole ({summary['whole_tiles']} tiles), "
              f"{summary['load_tiles']} tiles as access devices and parasitics, "
              f"{summary['removed']} latch devices removed, {summary['parasitics']} parasitics kept")
        points = simulate(Path(settings["SIGNOFF_DIR"]), settings["SIGNOFF_TEMP"])
    except ViewError as error:
        print(f"access_view: {error}", file=sys.stderr)
        return 1

    print(f"array_devices = {summary['devices']}")
    print(f"devices = {summary['macro_devices']}")
    print(f"time_points = {points}")
    sys.stdout.flush()
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "readback.py"), "access"], cwd=ROOT,
                          capture_output=True, text=True)
    sys.stdout.write(done.stdout or "")
    sys.stderr.write(done.stderr or "")
    if done.returncode:
        print(f"access_view: readback failed with {done.returncode}", file=sys.stderr)
    margin = report_margin(Path(settings["SIGNOFF_DIR"]), vdd)

    # As in readback, read errors that take the margin with them fail the error row.
    errors = printed_errors(done.stdout or "")
    if margin and errors:
        print(f"access_view: sae_margin_ns left out, with {errors} read errors", file=sys.stderr)
        margin = 0
    return done.returncode or margin


def printed_errors(text):
    found = re.findall(r"^errors = (\d+)$", text, re.M)
    return int(found[-1]) if found else 0


if __name__ == "__main__":
    sys.exit(main())
