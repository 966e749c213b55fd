import copy
import importlib.util
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "readback.py"
CASES = ROOT / "tests" / "cases" / "readback"

VDD = 1.2
PERIOD = 20.0
RAMP_NS = 0.1
ACCESS_NS = 1.3
SPLIT_V = 0.2
DIP_V = 0.1
READ_CURRENT_A = 1e-3

spec = importlib.util.spec_from_file_location("readback", SCRIPT)
readback = importlib.util.module_from_spec(spec)
spec.loader.exec_module(readback)


# WAVEFORM BUILDER

class Bench:
    """Piecewise-linear macro waveforms for one schedule, written as ngspice wrdata."""

    def __init__(self, schedule):
        self.schedule = copy.deepcopy(schedule)
        self.access = {}          # (read index, bit) -> DOUT delay after the edge in ns
        self.split = {}           # (read index, bit) -> signed split in volts
        self.stuck = {}           # bit -> DOUT level for the whole run
        self.wrong = set()        # (read index, bit) that latches the inverse
        self.bumps = []           # (row, time in ns, volts)
        self.no_sae = set()       # read indices without sense enable
        self.not_isolated = set() # DOUT bits that keep their level in sleep
        self.clock_skew = 0.0
        self.sleep_skew = {}      # sleep index -> SLEEP fall after its nominal time in ns
        self.drop = set()
        self.vector_names = False
        self.repeat_points = True
        self.points = {}
        self.dip = {}             # (read index, bit) -> fall of the high storage node in volts
        self.dip_lines = None     # replaces the lines of dips.dat
        self.current = {}         # read index -> peak VDD current in its cycle, in A

    def names(self):
        names = ["clk", "sleep", "sae", "hdr_en", "vcell", "idd"]
        names += [f"dout{bit}" for bit in range(8)]
        names += [f"wl{row}" for row in range(16)]
        names += [f"sain{bit}" for bit in range(8)] + [f"sainb{bit}" for bit in range(8)]
        return names

    def step(self, name, time, start, end):
        self.points[name] += [(time - RAMP_NS / 2, start), (time + RAMP_NS / 2, end)]

    def pulse(self, name, start, end, level):
        self.step(name, start, 0.0, level)
        self.step(name, end, level, 0.0)

    def build(self):
        rails = ("sleep", "sain", "sainb", "hdr_en", "vcell")
        self.points = {name: [(0.0, VDD if name.startswith(rails) else 0.0)] for name in self.names()}
        self.points["sleep"] = [(0.0, 0.0)]
        for bit, level in self.stuck.items():
            self.points[f"dout{bit}"] = [(0.0, level)]

        events = [(access["edge_ns"], "access", access) for access in self.schedule["accesses"]]
        for index, sleep in enumerate(self.schedule.get("sleeps", [])):
            events.append((sleep["window_start_ns"] - 100.0, "sleep", (index, sleep)))
        events.sort(key=lambda event: event[0])

        dout = [0.0] * 8
        read_index = 0
        for time, kind, item in events:
            if kind == "sleep":
                index, sleep = item
                release = sleep["fall_ns"] + self.sleep_skew.get(index, 0.0)
                self.pulse("sleep", time, release, VDD)
                for bit in range(8):
                    if bit not in self.stuck and bit not in self.not_isolated and dout[bit] > 0:
                        self.step(f"dout{bit}", time, VDD, 0.0)
                        dout[bit] = 0.0
                continue

            edge = time
            self.pulse("clk", edge + self.clock_skew, edge + PERIOD / 2, VDD)
            self.pulse(f"wl{item['row']}", edge + 0.3, edge + 3.0, VDD)
            if item["op"] == "read":
                self.add_read(read_index, edge, item["data"], dout)
                read_index += 1

        for row, time, level in self.bumps:
            self.points[f"wl{row}"] += [(time - 0.2, 0.0), (time, level), (time + 0.2, 0.0)]

    def add_read(self, index, edge, data, dout):
        if index not in self.no_sae:
            self.pulse("sae", edge + 0.8, edge + 3.0, VDD)
        self.pulse("idd", edge + 0.5, edge + 1.5, self.current.get(index, READ_CURRENT_A))
        for bit in range(8):
            expected = (data >> bit) & 1
            split = self.split.get((index, bit), SPLIT_V)
            true_high = (split > 0) == bool(expected)
            high, low = ("sain", "sainb") if true_high else ("sainb", "sain")

            # The low side discharges linearly and passes the split exactly at sense enable.
            floor = VDD - 2 * abs(split)
            self.points[f"{low}{bit}"] += [(edge + 0.3, VDD), (edge + 1.3, floor)]
            self.step(f"{low}{bit}", edge + 5.0, floor, VDD)
            self.points[f"{high}{bit}"].append((edge, VDD))

            if bit in self.stuck:
                continue
            target = VDD * (expected ^ ((index, bit) in self.wrong))
            if target != dout[bit]:
                delay = self.access.get((index, bit), ACCESS_NS)
                self.step(f"dout{bit}", edge + delay, dout[bit], target)
                dout[bit] = target

    def write(self, folder):
        self.build()
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "schedule.json").write_text(json.dumps(self.schedule, indent=1))

        end = max(access["edge_ns"] for access in self.schedule["accesses"]) + 2 * PERIOD
        grid = set(np.arange(0.0, end, 0.5).tolist())
        for points in self.points.values():
            grid.update(time for time, _ in points if 0.0 <= time <= end)
        grid = np.array(sorted(grid))

        # ngspice repeats time points at breakpoints, so the clock edges appear twice.
        if self.repeat_points:
            repeats = [time for time, _ in self.points["clk"][1::2]]
            grid = np.sort(np.concatenate([grid, repeats]))

        names = [name for name in self.names() if name not in self.drop]
        columns = [grid * 1e-9]
        for name in names:
            points = sorted(self.points[name], key=lambda point: point[0])
            columns.append(np.interp(grid, [time for time, _ in points],
                                     [level for _, level in points]))
        header = ["time"] + [f"v({name})" if self.vector_names else name for name in names]
        rows = np.column_stack(columns)
        lines = [" ".join(header)] + [" ".join(f"{value: .9e}" for value in row) for row in rows]
        (folder / "waves.dat").write_text("\n".join(lines) + "\n")
        self.write_dips(folder)
        return folder

    def write_dips(self, folder):
        reads = [access for access in self.schedule["accesses"] if access["op"] == "read"]
        lines = ["read bit q_edge q_min qb_edge qb_min"]
        for index, read in enumerate(sorted(reads, key=lambda access: access["edge_ns"])):
            for bit in range(8):
                dip = self.dip.get((index, bit), DIP_V)
                high = (VDD, VDD - dip)
                low = (0.0, -0.01)
                q, qb = (high, low) if (read["data"] >> bit) & 1 else (low, high)
                lines.append(f"{index} {bit} {q[0]} {q[1]} {qb[0]} {qb[1]}")
        if self.dip_lines is not None:
            lines = self.dip_lines(lines)
        (folder / "dips.dat").write_text("\n".join(lines) + "\n")


def march_schedule(datas, phase="march"):
    accesses = [{"edge_ns": 20.0, "op": "write", "addr": 0, "row": 0, "data": datas[0],
                 "phase": phase}]
    for index, data in enumerate(datas):
        accesses.append({"edge_ns": 40.0 + PERIOD * index, "op": "read", "addr": index,
                         "row": index // 2, "data": data, "phase": phase})
    return {"period_ns": PERIOD, "accesses": accesses}


def sequence_schedule():
    return json.loads((CASES / "sequence_schedule.json").read_text())


def run(folder, mode, env=None, options=True):
    command = [sys.executable, str(SCRIPT), mode]
    if options:
        command += ["--dir", str(folder), "--vdd", str(VDD)]
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    environment.update(env or {})
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        if "=" in line:
            name, value = line.split("=")
            figures[name.strip()] = float(value)
    return done.returncode, figures, done.stdout, done.stderr


CHECKERBOARD = [0x00, 0xFF, 0x00, 0xFF]


# CROSSINGS

def test_crossing_is_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.2, 1.2, 0.3])
    assert readback.crossings(time, values, 0.6, readback.RISE) == pytest.approx([0.5])
    assert readback.crossings(time, values, 0.6, readback.FALL) == pytest.approx([2.0 + 0.6 / 0.9])


def test_repeated_time_point_steps():
    time = np.array([0.0, 1.0, 1.0, 2.0])
    values = np.array([0.0, 0.0, 1.2, 1.2])
    assert readback.crossings(time, values, 0.6, readback.RISE) == pytest.approx([1.0])
    waves = readback.Waves(["time", "x"], np.column_stack([time * 1e-9, values]))
    assert waves.value_at("x", 1.0) == pytest.approx(1.2)
    assert waves.value_at("x", 0.5) == pytest.approx(0.0)


# MARCH

@pytest.mark.parametrize("vector_names", [False, True])
def test_clean_march(tmp_path, vector_names):
    bench = Bench(march_schedule(CHECKERBOARD))
    bench.vector_names = vector_names
    code, figures, out, err = run(bench.write(tmp_path), "march")
    assert code == 0, err
    assert figures["errors"] == 0
    assert figures["reads"] == 4
    assert figures["access_ns"] == pytest.approx(ACCESS_NS, abs=0.01)
    assert figures["split_mv"] == pytest.approx(200.0, abs=0.5)
    assert figures["wl_glitch_mv"] == pytest.approx(0.0, abs=0.5)


def test_settings_from_environment(tmp_path):
    folder = Bench(march_schedule(CHECKERBOARD)).write(tmp_path)
    env = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD)}
    code, figures, out, err = run(folder, "march", env=env, options=False)
    assert code == 0, err
    assert figures["access_ns"] == pytest.approx(ACCESS_NS, abs=0.01)


@pytest.mark.parametrize("read, bit", [(0, 0), (1, 2)])
def test_split_in_wrong_direction_is_negative(tmp_path, read, bit):
    bench = Bench(march_schedule(CHECKERBOARD))
    bench.split[(read, bit)] = -0.12
    code, figures, out, err = run(bench.write(tmp_path), "march")
    assert figures["split_mv"] == pytest.approx(-120.0, abs=0.5)


@pytest.mark.parametrize("splits", [(0.12, 0.08), (0.08, 0.12)])
def test_smallest_split_in_both_orders(tmp_path, splits):
    bench = Bench(march_schedule(CHECKERBOARD))
    bench.split[(0, 1)], bench.split[(2, 4)] = splits
    code, figures, out, err = run(bench.write(tmp_path), "march")
    assert code == 0, err
    assert figures["split_mv"] == pytest.approx(80.0, abs=0.5)


@pytest.mark.parametrize("delays, worst", [((1.7, 1.5), "bit 6, address 2 at 80.000 ns, fall"),
                                           ((1.5, 1.7), "bit 2, address 1 at 60.000 ns, rise")])
@pytest.mark.parametrize("mode", ["march", "access"])
def test_largest_access_in_both_orders(tmp_path, delays, worst, mode):
    bench = Bench(march_schedule(CHECKERBOARD))
    bench.access[(2, 6)], bench.access[(1, 2)] = delays
    code, figures, out, err = run(bench.write(tmp_path), mode)
    assert code == 0, err
    assert figures["access_ns"] == pytest.approx(1.7, abs=0.01)
    assert worst in out
    assert figures["errors"] == 0


def test_clock_edge_far_from_schedule_fails(tmp_path):
    bench = Bench(march_schedule(CHECKERBOARD))
    bench.clock_skew = 3.0
    code, figures, out, err = run(bench.write(tmp_path), "access")
    assert code == 1
    assert "access_ns" not in figures
    assert figures["errors"] == 0


def test_missing_sense_enable_fails(tmp_path):
    bench = Bench(march_schedule(CHECKERBOARD))
    bench.no_sae.add(2)
    code, figures, out, err = run(bench.write(tmp_path), "march")
    assert code == 1
    assert "split_mv" not in figures
    assert figures["errors"] == 0
    assert "sae" in err


@pytest.mark.parametrize("mode", ["march", "access"])
def test_failed_read_without_sense_enable_gives_its_errors(tmp_path, mode):
    bench = Bench(march_schedule(CHECKERBOARD))
    bench.no_sae.add(2)
    bench.wrong |= {(2, bit) for bit in range(8)}
    code, figures, out, err = run(bench.write(tmp_path), mode)
    assert code == 0, err
    # the next read wants the level that DOUT already holds, so it shows no edge
    assert figures["errors"] == 16
    assert "split_mv" not in figures
    assert "16 read errors" in err


# READ ERRORS

def test_bit_latched_after_the_sample_counts(tmp_path):
    bench = Bench(march_schedule(CHECKERBOARD))
    bench.access[(1, 0)] = 19.3
    bench.access[(2, 7)] = 19.7
    code, figures, out, err = run(bench.write(tmp_path), "march")
    assert figures["errors"] == 1
    assert "address 2 at 80.000 ns, bit 7 read 1, expected 0" in out
    assert figures["access_ns"] == pytest.approx(19.7, abs=0.01)


def test_bit_without_edge_counts(tmp_path):
    bench = Bench(march_schedule([0xFF]))
    bench.stuck[3] = VDD
    code, figures, out, err = run(bench.write(tmp_path), "march")
    assert figures["errors"] == 1
    assert "bit 3 holds 1 with no rising edge" in out


def test_stuck_bit_counts_once_per_read(tmp_path):
    bench = Bench(march_schedule([0xFF, 0x00, 0xFF]))
    bench.stuck[3] = VDD
    code, figures, out, err = run(bench.write(tmp_path), "march")
    assert figures["errors"] == 3
    assert figures["reads"] == 3


def test_wrong_bit_counts(tmp_path):
    bench = Bench(march_schedule([0x00, 0xFF]))
    bench.wrong.add((1, 5))
    code, figures, out, err = run(bench.write(tmp_path), "power")
    assert figures["errors"] == 1
    assert "bit 5 read 0, expected 1" in out


# WORDLINES

def test_selected_wordline_is_ignored(tmp_path):
    bench = Bench(march_schedule(CHECKERBOARD))
    bench.bumps += [(0, 68.0, 0.3), (5, 68.0, 0.07)]
    code, figures, out, err = run(bench.write(tmp_path), "march")
    assert figures["wl_glitch_mv"] == pytest.approx(70.0, abs=0.5)


def test_wordline_counts_outside_its_cycles(tmp_path):
    bench = Bench(march_schedule(CHECKERBOARD))
    bench.bumps.append((0, 135.0, 0.06))
    code, figures, out, err = run(bench.write(tmp_path), "march")
    assert figures["wl_glitch_mv"] == pytest.approx(60.0, abs=0.5)


@pytest.mark.parametrize("levels", [(0.05, 0.09), (0.09, 0.05)])
def test_largest_glitch_in_both_orders(tmp_path, levels):
    bench = Bench(march_schedule(CHECKERBOARD))
    bench.bumps += [(3, 50.0, levels[0]), (9, 90.0, levels[1])]
    code, figures, out, err = run(bench.write(tmp_path), "march")
    assert figures["wl_glitch_mv"] == pytest.approx(90.0, abs=0.5)


# READ DIP

def test_read_dip_known(tmp_path):
    bench = Bench(march_schedule(CHECKERBOARD))
    code, figures, out, err = run(bench.write(tmp_path), "march")
    assert code == 0, err
    assert figures["read_dip_mv"] == pytest.approx(100.0)
    assert figures["read_dip_pct"] == pytest.approx(100.0 / 12.0, abs=1e-3)


@pytest.mark.parametrize("dips", [(0.05, 0.32), (0.32, 0.05)])
def test_largest_read_dip_in_both_orders(tmp_path, dips):
    bench = Bench(march_schedule(CHECKERBOARD))
    bench.dip[(1, 3)] = dips[0]
    bench.dip[(2, 6)] = dips[1]
    code, figures, out, err = run(bench.write(tmp_path), "march")
    assert figures["read_dip_mv"] == pytest.approx(320.0)
    assert "bit 6, address 2" in out if dips[1] > dips[0] else "bit 3, address 1" in out


def test_read_dip_follows_the_stored_value(tmp_path):
    # a fall on the node that stores 0 is no dip
    bench = Bench(march_schedule(CHECKERBOARD))

    def low_node_falls(lines):
        fields = lines[1].split()           # read 0 stores 0x00, so q is the low node
        fields[3] = str(-0.6)
        return [lines[0], " ".join(fields)] + lines[2:]

    bench.dip_lines = low_node_falls
    code, figures, out, err = run(bench.write(tmp_path), "march")
    assert code == 0, err
    assert figures["read_dip_mv"] == pytest.approx(100.0)


@pytest.mark.parametrize("damage", ["missing", "short", "failed", "text"])
def test_bad_dips_file_fails(tmp_path, damage):
    bench = Bench(march_schedule(CHECKERBOARD))
    if damage == "short":
        bench.dip_lines = lambda lines: lines[:-1]
    elif damage == "failed":
        bench.dip_lines = lambda lines: lines[:5] + [" ".join(lines[5].split()[:5] + ["99"])] + lines[6:]
    elif damage == "text":
        bench.dip_lines = lambda lines: lines[:5] + [lines[5].replace(lines[5].split()[2], "high")] + lines[6:]
    folder = bench.write(tmp_path)
    if damage == "missing":
        (folder / "dips.dat").unlink()
    code, figures, out, err = run(folder, "march")
    assert code == 1
    assert "read_dip_mv" not in figures


# SEQUENCE

def test_clean_sequence(tmp_path):
    bench = Bench(sequence_schedule())
    code, figures, out, err = run(bench.write(tmp_path), "sequence")
    assert code == 0, err
    assert figures["first_read_errors"] == 0
    assert figures["retention_read_errors"] == 0
    assert figures["reads"] == 6
    assert figures["wake_ns"] == pytest.approx(60.0 + ACCESS_NS, abs=0.01)
    assert figures["first_read_edge_ns"] == pytest.approx(60.0)
    assert figures["first_read_cycles"] == 3
    assert figures["split_mv"] == pytest.approx(200.0, abs=0.5)
    assert "access_ns" not in figures


@pytest.mark.parametrize("slow_read", [0, 3])
def test_largest_wake_in_both_orders(tmp_path, slow_read):
    bench = Bench(sequence_schedule())
    bench.access[(slow_read, 4)] = 3.0
    code, figures, out, err = run(bench.write(tmp_path), "sequence")
    assert code == 0, err
    assert figures["wake_ns"] == pytest.approx(63.0, abs=0.01)


def fast_second_wake():
    schedule = sequence_schedule()
    schedule["sleeps"][1]["settle"] = 0
    return schedule


@pytest.mark.parametrize("slow_read, wake, fast", [(0, 63.0, 60.0 + ACCESS_NS), (3, 60.0 + ACCESS_NS, 63.0)])
def test_settle_zero_wake_is_kept_apart(tmp_path, slow_read, wake, fast):
    bench = Bench(fast_second_wake())
    bench.access[(slow_read, 4)] = 3.0
    code, figures, out, err = run(bench.write(tmp_path), "sequence")
    assert code == 0, err
    assert figures["wake_ns"] == pytest.approx(wake, abs=0.01)
    assert figures["fast_wake_ns"] == pytest.approx(fast, abs=0.01)
    assert figures["fast_first_read_cycles"] == 3
    assert figures["fast_first_read_errors"] == 0


def test_settle_zero_first_read_errors_counted_apart(tmp_path):
    bench = Bench(fast_second_wake())
    bench.wrong.add((4, 6))
    code, figures, out, err = run(bench.write(tmp_path), "sequence")
    assert figures["fast_first_read_errors"] == 1
    assert figures["first_read_errors"] == 1


def test_only_settle_zero_wakes_give_only_fast_wake_figures(tmp_path):
    schedule = fast_second_wake()
    schedule["sleeps"][0]["settle"] = 0
    code, figures, out, err = run(Bench(schedule).write(tmp_path), "sequence")
    assert code == 0, err
    assert "wake_ns" not in figures
    assert "first_read_cycles" not in figures
    assert "fast_wake_ns" in figures


@pytest.mark.parametrize("settle", [-1, 4, 1.5, "2"])
def test_bad_settle_fails(tmp_path, settle):
    schedule = sequence_schedule()
    schedule["sleeps"][1]["settle"] = settle
    code, figures, out, err = run(Bench(schedule).write(tmp_path), "sequence")
    assert code == 1
    assert "settle" in err


@pytest.mark.parametrize("peaks", [(2.8e-3, 1.9e-3), (1.9e-3, 2.8e-3)])
def test_largest_read_current_in_both_orders(tmp_path, peaks):
    bench = Bench(sequence_schedule())
    bench.current[1], bench.current[4] = peaks
    code, figures, out, err = run(bench.write(tmp_path), "sequence")
    assert code == 0, err
    assert figures["read_peak_ma"] == pytest.approx(2.8, abs=0.01)


def test_wake_runs_from_the_sleep_pin(tmp_path):
    bench = Bench(sequence_schedule())
    bench.sleep_skew[1] = -1.5
    code, figures, out, err = run(bench.write(tmp_path), "sequence")
    assert figures["wake_ns"] == pytest.approx(61.5 + ACCESS_NS, abs=0.01)
    assert figures["first_read_edge_ns"] == pytest.approx(60.0)


def test_smallest_split_counts_first_reads_only(tmp_path):
    bench = Bench(sequence_schedule())
    bench.split[(2, 0)] = -0.12
    bench.split[(4, 7)] = 0.09
    code, figures, out, err = run(bench.write(tmp_path), "sequence")
    assert figures["split_mv"] == pytest.approx(90.0, abs=0.5)


def test_first_read_after_sleep_starts_from_low(tmp_path):
    bench = Bench(sequence_schedule())
    bench.not_isolated.add(0)
    code, figures, out, err = run(bench.write(tmp_path), "sequence")
    assert figures["first_read_errors"] == 1
    assert "address 31 at 960.000 ns, bit 0 holds 1 with no rising edge" in out


def test_retention_error_leaves_first_reads(tmp_path):
    bench = Bench(sequence_schedule())
    bench.wrong.add((5, 1))
    code, figures, out, err = run(bench.write(tmp_path), "sequence")
    assert code == 0, err
    assert figures["first_read_errors"] == 0
    assert figures["retention_read_errors"] == 1
    assert figures["wake_ns"] == pytest.approx(60.0 + ACCESS_NS, abs=0.01)


def test_failed_first_read_takes_the_whole_cycle(tmp_path):
    bench = Bench(sequence_schedule())
    bench.wrong.add((0, 6))
    code, figures, out, err = run(bench.write(tmp_path), "sequence")
    assert code == 0, err
    assert figures["first_read_errors"] == 2
    assert figures["retention_read_errors"] == 2
    assert figures["wake_ns"] == pytest.approx(460.0 + PERIOD - 400.0, abs=0.01)
    assert "end of its cycle" in out


# BAD INPUT

def garble(folder, line, change):
    path = folder / "waves.dat"
    lines = path.read_text().splitlines()
    lines[line] = " ".join(change(lines[line].split()))
    path.write_text("\n".join(lines) + "\n")


def keep_header(folder):
    path = folder / "waves.dat"
    path.write_text(path.read_text().splitlines()[0] + "\n")


def change_schedule(folder, change):
    path = folder / "schedule.json"
    content = json.loads(path.read_text())
    change(content)
    path.write_text(json.dumps(content))


def replace(fields, index, text):
    fields[index] = text
    return fields


BAD_INPUTS = {
    "no waves": lambda folder: (folder / "waves.dat").unlink(),
    "no schedule": lambda folder: (folder / "schedule.json").unlink(),
    "empty waves": lambda folder: (folder / "waves.dat").write_text(""),
    "header only": keep_header,
    "non-numeric": lambda folder: garble(folder, 7, lambda fields: replace(fields, 3, "x1.2")),
    "short row": lambda folder: garble(folder, 7, lambda fields: fields[:-1]),
    "time goes back": lambda folder: garble(folder, 9, lambda fields: replace(fields, 0, "0.0")),
    "missing column": lambda folder: garble(folder, 0, lambda fields: replace(fields, 20, "wl77")),
    "schedule not json": lambda folder: (folder / "schedule.json").write_text('{"period_ns": 20.0,'),
    "no period": lambda folder: change_schedule(folder, lambda content: content.pop("period_ns")),
    "access without data":
        lambda folder: change_schedule(folder, lambda content: content["accesses"][2].pop("data")),
    "sleep without fall":
        lambda folder: change_schedule(folder, lambda content: content["sleeps"][1].pop("fall_ns")),
    "no sleeps": lambda folder: change_schedule(folder, lambda content: content.pop("sleeps")),
}


@pytest.mark.parametrize("fault", sorted(BAD_INPUTS))
def test_bad_input_fails(tmp_path, fault):
    folder = Bench(sequence_schedule()).write(tmp_path)
    BAD_INPUTS[fault](folder)
    code, figures, out, err = run(folder, "sequence")
    assert code == 1
    assert "=" not in out
    assert err.strip()


def test_missing_settings_fail(tmp_path):
    folder = Bench(march_schedule(CHECKERBOARD)).write(tmp_path)
    code, figures, out, err = run(folder, "march", options=False)
    assert code == 1
    assert "=" not in out
    assert "SIGNOFF_DIR" in err


def test_read_past_the_waveform_fails(tmp_path):
    bench = Bench(march_schedule(CHECKERBOARD))
    folder = bench.write(tmp_path)
    change_schedule(folder, lambda content: content["accesses"].append(
        {"edge_ns": 200.0, "op": "read", "addr": 9, "row": 4, "data": 0, "phase": "march"}))
    code, figures, out, err = run(folder, "march")
    assert code == 1
    assert "=" not in out
