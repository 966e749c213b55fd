import os
import sys

import numpy as np

CELLS = 16


def fail(message):
    print(f"rsnm: {message}", file=sys.stderr)
    sys.exit(1)


def read_curves(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        fail(f"cannot read {path}: {error}")

    expected = ["v-sweep"] + [f"out{index}" for index in range(2 * CELLS)]
    if not lines or lines[0] != expected:
        fail(f"{path} does not hold the sweep and out0 to out{2 * CELLS - 1}")
    try:
        table = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError:
        fail(f"{path} holds a value that is not a number")
    if table.ndim != 2 or table.shape[0] < 10 or table.shape[1] != len(expected):
        fail(f"{path} has ragged rows or fewer than 10 points")
    if not np.all(np.isfinite(table)):
        fail(f"{path} holds a value that is not finite")

    sweep = table[:, 0]
    if np.any(np.diff(sweep) <= 0):
        fail(f"the sweep in {path} does not rise")
    return sweep, table[:, 1:]


def lobes(sweep, q_of_qb, qb_of_q):
    # The butterfly is drawn with x = q and y = qb. Between two falling curves
    # the largest square has its diagonal on a line x - y = u, so its side is
    # the x distance between the curves along that line.
    u_direct = sweep - qb_of_q
    u_mirror = q_of_qb - sweep
    if np.any(np.diff(u_direct) <= 0) or np.any(np.diff(u_mirror) >= 0):
        raise ValueError("a transfer curve rises faster than the sweep")

    low = max(u_direct[0], u_mirror[-1])
    high = min(u_direct[-1], u_mirror[0])
    if high <= low:
        raise ValueError("the curves share no diagonal")
    grid = np.union1d(u_direct, u_mirror)
    grid = grid[(grid >= low) & (grid <= high)]
    x_direct = np.interp(grid, u_direct, sweep)
    x_mirror = np.interp(grid, u_mirror[::-1], q_of_qb[::-1])
    gap = x_mirror - x_direct

    # The metastable point is where the gap turns from negative (storing-0
    # lobe) to positive (storing-1 lobe). A cell with no such crossing has
    # lost a state in read, so both margins are taken as zero.
    signs = np.sign(gap)
    nonzero = np.flatnonzero(signs)
    rising = [nonzero[i + 1] for i in range(len(nonzero) - 1)
              if signs[nonzero[i]] < 0 and signs[nonzero[i + 1]] > 0]
    if not rising:
        return 0.0, 0.0
    middle = 0.5 * (low + high)
    meta = min(rising, key=lambda index: abs(grid[index] - middle))
    q0 = max(0.0, float(np.max(-gap[:meta])))
    q1 = max(0.0, float(np.max(gap[meta:])))
    return q0, q1


def main():
    if len(sys.argv) > 1:
        path = sys.argv[1]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            fail("SIGNOFF_DIR is not set")
        path = os.path.join(folder, "rsnm.dat")

    sweep, outputs = read_curves(path)

    margins = []
    for cell in range(CELLS):
        # half-cell 2k drives q from qb, half-cell 2k+1 drives qb from q
        try:
            q0, q1 = lobes(sweep, outputs[:, 2 * cell], outputs[:, 2 * cell + 1])
        except ValueError as error:
            fail(f"cell {cell}: {error}")
        margins.append((q0, q1))
        if q0 == 0.0 and q1 == 0.0:
            print(f"rsnm: cell {cell} is not bistable in read")

    worst0 = min(range(CELLS), key=lambda cell: margins[cell][0])
    worst1 = min(range(CELLS), key=lambda cell: margins[cell][1])
    for name, column in (("storing 0", 0), ("storing 1", 1)):
        listing = " ".join(f"{1e3 * pair[column]:.0f}" for pair in margins)
        print(f"rsnm: cells 0 to {CELLS - 1} {name} (mV): {listing}")
    print(f"rsnm: worst cell storing 0 is cell {worst0}, storing 1 is cell {worst1}")
    print(f"q0_mv = {1e3 * margins[worst0][0]:.2f}")
    print(f"q1_mv = {1e3 * margins[worst1][1]:.2f}")


if __name__ == "__main__":
    main()
