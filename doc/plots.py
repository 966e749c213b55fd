#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

import klayout.db as db
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from readback import (BITS, FALL, RISE, FigureError, InputError, Schedule, check_reads,  # noqa: E402
                      read_schedule, read_waves, required_columns, wake_times)
import railtest  # noqa: E402
import rsnm  # noqa: E402

SCRIPT = "doc/plots.py"
IMAGES = ROOT / "doc" / "img"
SIZE_IN = (8.0, 5.0)
DPI = 100
CORNER_ORDER = ["tt", "ss", "ff", "sf", "fs"]
RETENTION_LIMIT_V = 0.5
CORNER_COLOURS = {"tt": "#1f77b4", "ss": "#d62728", "ff": "#2ca02c", "sf": "#9467bd", "fs": "#ff7f0e"}
SCREEN_LOWEST_V = 0.1       # the screen's seventeenth level, so a seed that never fails reads 0.1 V
LOWEST_STEP_V = 0.12        # the drv staircase stops here, so a cell that never fails reads 0.12 V
ARRAY_GDS = "devnap_array.gds"
HEADER_GDS = "devnap_header.gds"

# GDS layer, name, colour, fill opacity
LAYERS = [
    ((31, 0), "NWell", "#c8c8c8", 0.5),
    ((1, 0), "Activ", "#2ca02c", 0.6),
    ((5, 0), "GatPoly", "#d62728", 0.7),
    ((8, 0), "Metal1", "#1f77b4", 0.35),
    ((10, 0), "Metal2", "#9467bd", 0.3),
    ((30, 0), "Metal3", "#ff7f0e", 0.3),
]


class PlotError(Exception):
    """An input that cannot be plotted, so no image is written."""


# RUN FOLDERS

def shown_path(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def run_folder(path):
    folder = Path(path)
    if not folder.is_dir():
        raise PlotError(f"{path} is not a run folder")
    return folder


def read_deck(folder):
    deck = folder / "run.sp"
    try:
        return deck, deck.read_text()
    except OSError as error:
        raise PlotError(f"cannot read {deck}: {error.strerror}")


def deck_settings(folder):
    """Supply in volts and the title line of the deck that signoff wrote for the run."""
    deck, text = read_deck(folder)
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", text, re.M | re.I)
    if not match:
        raise PlotError(f"{deck} sets no vdd")
    title = text.splitlines()[0].lstrip("* ").strip()
    return float(match.group(1)), title


def run_conditions(folder):
    """Process, supply and temperature of a run, from the models and settings in its deck."""
    deck, text = read_deck(folder)
    process = re.search(r"^\.lib\s+\S*cornerMOSlv\.lib\s+mos_(\w+)", text, re.M | re.I)
    supply = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", text, re.M | re.I)
    temperature = re.search(r"^\.temp\s+([0-9.eE+-]+)", text, re.M | re.I)
    if not (process and supply and temperature):
        raise PlotError(f"{deck} does not set the MOS corner, vdd and .temp")
    return f"{process.group(1)}, {float(supply.group(1)):g} V, {float(temperature.group(1)):g} C"


def sample_folders(folder, marker):
    """Sample folders under folder (or folder itself) that hold a file named marker."""
    if (folder / marker).exists():
        return [folder]
    found = sorted(path.parent for path in folder.rglob(marker))
    if not found:
        raise PlotError(f"{folder} holds no {marker}")
    return found


def corner_and_sample(folder):
    match = re.match(r"^(.+)_sample_(\d+)$", folder.name)
    if not match:
        raise PlotError(f"{folder} is not named CORNER_sample_N")
    return match.group(1), int(match.group(2))


# FIGURES

def new_figure(rows=1, share=True):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE_IN, dpi=DPI, sharex=share, squeeze=False)
    return figure, [row[0] for row in axes]


def finish(figure, kind, source, out):
    figure.text(0.01, 0.01, f"{SCRIPT} {kind} {shown_path(source)}", fontsize=7, color="#555555")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=DPI, metadata={"Software": None})
    plt.close(figure)


def window(waves, start, end):
    inside = (waves.time >= start) & (waves.time <= end)
    if np.count_nonzero(inside) < 2:
        raise PlotError(f"the waveform has no points from {start:.1f} to {end:.1f} ns")
    return inside


# WAKE

WAKE_COLUMNS = ["time", "clk", "sleep", "hdr_en", "vcell", "vperi", "pd"] + [f"dout{bit}" for bit in range(BITS)]


def plot_wake(folder, out):
    vdd, title = deck_settings(folder)
    waves = read_waves(folder / "waves.dat", WAKE_COLUMNS)
    schedule = read_schedule(folder / "schedule.json", True)
    if not schedule.sleeps:
        raise PlotError("the schedule has no sleep")
    sleep = schedule.sleeps[0]
    later = [sleep_next["fall_ns"] for sleep_next in schedule.sleeps[1:]] + [math.inf]
    reads = [read for read in schedule.reads
             if read["phase"] == "first" and sleep["fall_ns"] < read["edge_ns"] < later[0]][:2]
    if len(reads) < 2:
        raise PlotError("the first wake has fewer than two first reads")
    end = reads[1]["edge_ns"] + schedule.period
    if end > waves.time[-1]:
        raise PlotError(f"the waveform ends at {waves.time[-1]:.1f} ns, before the second read does")

    # wake time of this sleep alone, as readback measures it
    first_wake = Schedule(schedule.period, reads, [sleep])
    results = check_reads(waves, first_wake, vdd / 2)
    (_, wake, _), = wake_times(waves, first_wake, results, vdd / 2)[0]
    errors = sum(len(result.bad) for result in results)

    released = waves.edges_between("sleep", vdd / 2, sleep["fall_ns"] - 2.0, reads[0]["edge_ns"], FALL)
    if not released:
        raise PlotError("SLEEP does not fall before the first read")
    zero = released[0][0]
    inside = window(waves, zero - 10.0, end)
    time = waves.time[inside] - zero
    column = {name: values[inside] for name, values in waves.columns.items()}

    figure, axes = new_figure(3)
    axes[0].plot(time, column["sleep"], label="SLEEP")
    axes[0].plot(time, column["hdr_en"], label="HDR_EN")
    axes[0].plot(time, column["pd"], label="PD")
    axes[1].plot(time, column["vcell"], label="VCELL")
    axes[1].plot(time, column["vperi"], label="VPERI")
    axes[2].plot(time, column["clk"], color="#bbbbbb", linewidth=0.8, label="CLK")
    for bit in range(BITS):
        axes[2].plot(time, column[f"dout{bit}"], color="#1f77b4", linewidth=0.9,
                     label="DOUT[7:0]" if bit == 0 else None)
    for read in reads:
        for axis in axes:
            axis.axvline(read["edge_ns"] - zero, color="#888888", linestyle=":", linewidth=0.8)
    axes[2].annotate(f"wake {wake:.2f} ns, {errors} bits wrong", xy=(wake, vdd / 2),
                     xytext=(0.02, 0.55), textcoords="axes fraction", fontsize=8,
                     arrowprops={"arrowstyle": "->", "color": "#444444"})
    for axis in axes:
        axis.set_ylabel("V")
        axis.set_ylim(-0.1, 1.1 * vdd)
        axis.legend(loc="center right", fontsize=7, ncol=1)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time after SLEEP falls (ns); dotted: edges of the first two reads")
    axes[0].set_title(f"First wake of the sequence bench ({title})", fontsize=10)
    finish(figure, "wake", folder, out)


# READ ACCESS

def plot_read(folder, out):
    vdd, title = deck_settings(folder)
    conditions = run_conditions(folder)
    waves = read_waves(folder / "waves.dat", required_columns("access"))
    schedule = read_schedule(folder / "schedule.json", False)
    if not schedule.reads:
        raise PlotError("the schedule has no reads")
    level = vdd / 2
    results = check_reads(waves, schedule, level)

    # the read and bit whose DOUT moves last
    slowest = None
    for result in results:
        for bit, (time, sense) in result.last_edge.items():
            delay = time - result.access["edge_ns"]
            if slowest is None or delay > slowest[0]:
                slowest = (delay, result, bit, time, sense)
    if slowest is None:
        raise PlotError("no DOUT bit moves in any read")
    _, result, bit, latched, sense = slowest
    read = result.access
    clock = waves.edges_between("clk", level, read["edge_ns"] - 2.0, read["edge_ns"] + 2.0, RISE)
    if not clock:
        raise PlotError(f"CLK does not rise near {read['edge_ns']:.1f} ns")
    zero = clock[0][0]
    fire = waves.edges_between("sae", level, zero, zero + schedule.period, RISE)
    if not fire:
        raise PlotError(f"SAE does not rise in the read at {read['edge_ns']:.1f} ns")
    split = waves.value_at(f"sain{bit}", fire[0][0]) - waves.value_at(f"sainb{bit}", fire[0][0])

    inside = window(waves, zero - 1.0, zero + 7.0)
    time = waves.time[inside] - zero
    column = {name: values[inside] for name, values in waves.columns.items()}
    wordline = f"wl{read['row']}"

    figure, axes = new_figure(3)
    axes[0].plot(time, column["clk"], label="CLK")
    axes[0].plot(time, column[wordline], label=f"WL{read['row']}")
    axes[0].plot(time, column["sae"], label="SAE")
    axes[1].plot(time, column[f"sain{bit}"], label=f"SAIN{bit}")
    axes[1].plot(time, column[f"sainb{bit}"], label=f"SAINB{bit}")
    axes[1].axvline(fire[0][0] - zero, color="#888888", linestyle=":", linewidth=0.8)
    axes[1].annotate(f"{abs(split) * 1e3:.0f} mV at SAE", xy=(fire[0][0] - zero, vdd / 2),
                     xytext=(0.6, 0.2), textcoords="axes fraction", fontsize=8,
                     arrowprops={"arrowstyle": "->", "color": "#444444"})
    axes[2].plot(time, column[f"dout{bit}"], label=f"DOUT{bit}")
    axes[2].axvline(latched - zero, color="#888888", linestyle=":", linewidth=0.8)
    direction = "rises" if sense == RISE else "falls"
    axes[2].annotate(f"DOUT{bit} {direction} at {latched - zero:.3f} ns", xy=(latched - zero, level),
                     xytext=(0.6, 0.55), textcoords="axes fraction", fontsize=8,
                     arrowprops={"arrowstyle": "->", "color": "#444444"})
    for axis in axes:
        axis.set_ylabel("V")
        axis.set_ylim(-0.1, 1.1 * vdd)
        axis.legend(loc="upper right", fontsize=7)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time after CLK rises (ns)")
    axes[0].set_title(f"Slowest read of the access bench: address {read['addr']}, bit {bit} ({conditions})\n"
                      f"{title}", fontsize=10)
    finish(figure, "read", folder, out)


# BUTTERFLY

def cell_margins(path):
    sweep, outputs = rsnm.read_curves(str(path))
    margins = []
    for cell in range(rsnm.CELLS):
        try:
            margins.append(rsnm.lobes(sweep, outputs[:, 2 * cell], outputs[:, 2 * cell + 1]))
        except ValueError as error:
            raise PlotError(f"{path} cell {cell}: {error}")
    return sweep, outputs, margins


def plot_butterfly(folder, out):
    worst = None
    for sample in sample_folders(folder, "rsnm.dat"):
        sweep, outputs, margins = cell_margins(sample / "rsnm.dat")
        for cell, pair in enumerate(margins):
            if worst is None or min(pair) < min(worst[3]):
                worst = (sample, sweep, outputs, pair, cell)
    sample, sweep, outputs, (q0, q1), cell = worst
    vdd, title = deck_settings(sample)

    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    for other in range(rsnm.CELLS):
        if other != cell:
            axes.plot(outputs[:, 2 * other], sweep, color="#dddddd", linewidth=0.6)
            axes.plot(sweep, outputs[:, 2 * other + 1], color="#dddddd", linewidth=0.6)
    # half-cell 2k gives q from qb, half-cell 2k+1 gives qb from q
    axes.plot(outputs[:, 2 * cell], sweep, color="#d62728", label="q from qb")
    axes.plot(sweep, outputs[:, 2 * cell + 1], color="#1f77b4", label="qb from q")
    axes.set_xlim(0, vdd)
    axes.set_ylim(0, vdd)
    axes.set_aspect("equal")
    axes.set_xlabel("q (V)")
    axes.set_ylabel("qb (V)")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)
    conditions = "\n".join(part.strip() for part in title.split(","))
    axes.text(1.05, 0.5, f"{conditions}\n\n{sample.name}, cell {cell} of {rsnm.CELLS}\n\n"
              f"storing 0: {q0 * 1e3:.1f} mV\nstoring 1: {q1 * 1e3:.1f} mV\n\n"
              f"grey: the other cells\nof the sample",
              transform=axes.transAxes, fontsize=8, va="center")
    axes.set_title("Read butterfly of the worst cell, wordline and bitlines at VDD", fontsize=10)
    finish(figure, "butterfly", folder, out)


# RETENTION VOLTAGE

def drv_figures(sample):
    log = sample / "run.log"
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise PlotError(f"cannot read {log}: {error.strerror}")
    values = dict(re.findall(r"^(q[01]_v)\s*=\s*(\S+)", text, re.M))
    if "q0_v" in values and "q1_v" in values:
        return float(values["q0_v"]), float(values["q1_v"])
    if re.search(r"timestep too small|drv: error", text, re.I):
        return None
    raise PlotError(f"{log} has neither q0_v and q1_v nor a recorded stop")


def plot_retention(folder, out):
    runs = {}
    for sample in sample_folders(folder, "run.sp"):
        corner, number = corner_and_sample(sample)
        runs.setdefault(corner, []).append((number, drv_figures(sample)))
    corners = [name for name in CORNER_ORDER if name in runs] + sorted(set(runs) - set(CORNER_ORDER))

    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    for position, corner in enumerate(corners):
        samples = sorted(runs[corner])
        done = [figures for _, figures in samples if figures is not None]
        stopped = len(samples) - len(done)
        offsets = np.linspace(-0.12, 0.12, max(len(done), 1))
        if done:
            axes.scatter(position - 0.18 + offsets, [pair[0] for pair in done], s=14, color="#1f77b4",
                         label="storing 0 (q0_v)" if position == 0 else None)
            axes.scatter(position + 0.18 + offsets, [pair[1] for pair in done], s=14, color="#d62728",
                         marker="s", label="storing 1 (q1_v)" if position == 0 else None)
            worst = max(max(pair) for pair in done)
            axes.text(position, worst + 0.02, f"{worst:.2f} V", ha="center", fontsize=8)
        note = f"{len(done)} of {len(samples)}" + (f"\n{stopped} stopped" if stopped else "")
        axes.text(position, 0.02, note, ha="center", fontsize=7, color="#444444")
    axes.axhline(RETENTION_LIMIT_V, color="#444444", linestyle="--", linewidth=0.8,
                 label=f"limit {RETENTION_LIMIT_V} V")
    axes.axhline(LOWEST_STEP_V, color="#999999", linestyle=":", linewidth=0.8,
                 label=f"lowest step of the rail, {LOWEST_STEP_V} V")
    axes.set_xticks(range(len(corners)), corners)
    axes.set_xlim(-0.5, len(corners) - 0.5)
    axes.set_ylim(0, 0.6)
    axes.set_ylabel("retention voltage of the worst cell (V)")
    axes.grid(axis="y", alpha=0.3)
    axes.legend(loc="upper left", fontsize=8)
    axes.set_title("Data-retention voltage of every drv sample", fontsize=10)
    finish(figure, "retention", folder, out)


# SCREEN AGAINST DRV

def drv_levels(folder):
    """{corner: [worst of q0_v and q1_v of each sample, None where it stopped]}."""
    levels = {}
    for sample in sample_folders(folder, "run.sp"):
        corner, number = corner_and_sample(sample)
        figures = drv_figures(sample)
        levels.setdefault(corner, []).append((number, None if figures is None else max(figures)))
    return {corner: [level for _, level in sorted(pairs)] for corner, pairs in levels.items()}


def cumulative(axes, values, colour, style, label):
    values = sorted(values)
    if not values:
        return
    steps = np.arange(1, len(values) + 1) / len(values)
    axes.step([values[0]] + values, [0.0] + list(steps), where="post", color=colour, linestyle=style,
              linewidth=1.4, label=label)


def plot_screen_cdf(folder, out):
    screen_folder = folder / "screen" / "spec" / "screen"
    drv_folder = folder / "drv" / "spec" / "drv"
    for path in (screen_folder, drv_folder):
        if not path.is_dir():
            raise PlotError(f"{path} is missing (make screen)")
    screen = railtest.screen_runs(screen_folder)
    bounds = railtest.stopped_bounds(screen_folder)
    drv = drv_levels(drv_folder)
    corners = [name for name in CORNER_ORDER if name in screen or name in drv]

    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    notes = []
    for corner in corners:
        colour = CORNER_COLOURS.get(corner, "#444444")
        seeds = {number: level for number, level in screen.get(corner, {}).items() if number > 0}
        passed = [level for level in seeds.values() if level is not None and math.isfinite(level)]
        retained = [level for level in drv.get(corner, []) if level is not None]
        cumulative(axes, passed, colour, "-", f"{corner} screen, {len(passed)} of {len(seeds)} seeds")
        cumulative(axes, retained, colour, ":", f"{corner} drv, {len(retained)} of {len(drv.get(corner, []))} samples")
        held = sorted(level for number, level in bounds.get(corner, {}).items() if number > 0 and level is not None)
        if held:
            axes.scatter(held, np.arange(1, len(held) + 1) / (len(seeds) or 1), marker="x", s=20, color=colour,
                         label=f"{corner} screen stopped, lowest level held before the stop")
        screen_stops = len(seeds) - len(passed)
        drv_stops = len(drv.get(corner, [])) - len(retained)
        if screen_stops or drv_stops:
            notes.append(f"{corner}: {screen_stops} screen and {drv_stops} drv runs gave no level")
    axes.axvline(RETENTION_LIMIT_V, color="#444444", linestyle="--", linewidth=0.8,
                 label=f"limit {RETENTION_LIMIT_V} V")
    axes.axvline(SCREEN_LOWEST_V, color="#999999", linestyle=":", linewidth=0.8,
                 label=f"lowest screen level, {SCREEN_LOWEST_V} V")
    if notes:
        axes.text(0.99, 0.02, "\n".join(notes), transform=axes.transAxes, ha="right", va="bottom",
                  fontsize=7, color="#444444")
    axes.set_xlim(0.0, 0.55)
    axes.set_ylim(0.0, 1.02)
    axes.set_xlabel("lowest passing VCELL_TEST level (screen) or retention voltage (drv) (V)")
    axes.set_ylabel("cumulative share of seeds")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper right", fontsize=6, ncol=1)
    axes.set_title("Rail-test screen of the whole array against the drv bench", fontsize=10)
    finish(figure, "screen_cdf", folder, out)


# LAYOUT

def layer_polygons(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    scale = layout.dbu
    polygons = []
    for polygon in region.each():
        hull = polygon.resolved_holes()
        polygons.append(np.array([[point.x * scale, point.y * scale] for point in hull.each_point_hull()]))
    return polygons


def draw_gds(axes, path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise PlotError(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PlotError(f"{path} has {len(tops)} top cells")
    top = tops[0]
    drawn = 0
    for layer, name, colour, opacity in LAYERS:
        polygons = layer_polygons(layout, top, layer)
        drawn += len(polygons)
        if polygons:
            axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none",
                                               alpha=opacity, label=name))
    if not drawn:
        raise PlotError(f"{path} holds none of the plotted layers")
    box = top.dbbox()
    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom, box.top)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{top.name}, {box.width():.1f} x {box.height():.1f} um, "
                   f"{box.width() * box.height():.1f} um2", fontsize=9)


def plot_layout(folder, out):
    paths = [folder / ARRAY_GDS, folder / HEADER_GDS]
    for path in paths:
        if not path.is_file():
            raise PlotError(f"{path} is missing (make layout)")
    figure, axes = plt.subplots(1, 2, figsize=SIZE_IN, dpi=DPI)
    for axis, path in zip(axes, paths):
        draw_gds(axis, path)
    axes[0].set_ylabel("um")
    handles, labels = axes[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower right", fontsize=7, ncol=len(labels))
    finish(figure, "layout", folder, out)


# COMMAND LINE

PLOTS = {
    "wake": plot_wake,
    "read": plot_read,
    "butterfly": plot_butterfly,
    "retention": plot_retention,
    "layout": plot_layout,
    "screen_cdf": plot_screen_cdf,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots of devnap from its run folders.")
    parser.add_argument("kind", choices=sorted(PLOTS))
    parser.add_argument("folder", help="run folder that the bench wrote (build/layout for the layout)")
    parser.add_argument("--out", help="image to write (default doc/img/KIND.png)")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out) if arguments.out else IMAGES / f"{arguments.kind}.png"
    try:
        folder = run_folder(arguments.folder)
        PLOTS[arguments.kind](folder, out)
    except (PlotError, InputError, FigureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print(f"plots: wrote {shown_path(out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
