#!/usr/bin/env python3
import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
from bench import log_errors  # noqa: E402

SCHEDULE = ROOT / "benches" / "stimulus" / "sequence_inverse.json"
CELLS = 256
HELD = re.compile(r"^\.ic\s+v\((xdut\.xcore\.xarray\.xcell_(\d+)_(\d+))_(q|qb)\)\s*=\s*0\s*$", re.IGNORECASE)
SWITCH = re.compile(r"^\.param\s+pattern_inverse\s*=\s*0\s*$", re.IGNORECASE)
LOCAL = re.compile(r'"\./([\w.+-]+)"')


class InputError(Exception):
    pass


def inverse_deck(text):
    """The deck with the other storage node of each cell held at 0 V, so that its
    operating point holds the inverse, and pattern_inverse set for its first reads."""
    lines, cells, switches = [], set(), 0
    for line in text.splitlines():
        word = line.strip()
        if word.lower().startswith(".ic"):
            match = HELD.match(word)
            if not match:
                raise InputError(f"an initial condition that is not a storage node held at 0 V: {word}")
            cell = (int(match[2]), int(match[3]))
            if cell in cells:
                raise InputError(f"cell {cell[0]}, {cell[1]} is held twice")
            cells.add(cell)
            other = "qb" if match[4].lower() == "q" else "q"
            line = f".ic v({match[1]}_{other})=0"
        elif SWITCH.match(word):
            switches += 1
        lines.append(line)
    if len(cells) != CELLS:
        raise InputError(f"the deck holds {len(cells)} cells, not {CELLS}")
    if switches != 1:
        raise InputError(f"the deck sets pattern_inverse = 0 {switches} times, not once")
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not ends:
        raise InputError("the deck has no .end")
    # the last .param of a name wins
    lines.insert(ends[-1], ".param pattern_inverse=1")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="the sequence deck run again holding the inverse")
    parser.add_argument("deck", help="the deck as it was run, in its run folder")
    args = parser.parse_args(argv)
    deck = Path(args.deck)
    folder = deck.parent
    inverse = folder / "inverse"
    try:
        try:
            text = deck.read_text()
        except OSError as error:
            raise InputError(f"cannot read {deck}: {error.strerror}")
        derived = inverse_deck(text)

        # The deck reads its cells and the co-simulated sequencer from its own folder.
        shutil.rmtree(inverse, ignore_errors=True)
        inverse.mkdir()
        for name in ["cells.spice"] + LOCAL.findall(text):
            if not (folder / name).exists():
                raise InputError(f"the run folder has no {name}")
            (inverse / name).symlink_to((folder / name).resolve())
        (inverse / "run.sp").write_text(derived)

        with open(inverse / "run.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=inverse, stdout=log, stderr=subprocess.STDOUT)
        output = (inverse / "run.log").read_text(errors="replace")
        failed = log_errors(output)
        if done.returncode != 0 or failed or "Doing analysis at TEMP" not in output:
            reason = failed[0] if failed else f"exit {done.returncode}"
            raise InputError(f"the inverse run failed ({reason}); see {inverse / 'run.log'}")
        for name in ("waves.dat", "cells.dat"):
            if not (inverse / name).is_file():
                raise InputError(f"the inverse run wrote no {name}")
        shutil.copyfile(SCHEDULE, inverse / "schedule.json")
    except InputError as error:
        print(f"inverse_run: {error}", file=sys.stderr)
        return 1
    points = re.findall(r"(\d+) time points", output)
    print(f"inverse run: {points[-1] if points else 'unknown'} time points, in {inverse}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
