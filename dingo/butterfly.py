"""Hold SNM of the bitcell as the largest square in each butterfly lobe.

The hold_snm bench sweeps each storage node in turn and records the other,
which gives the two inverter curves of the intact cell. In the (q, qb) plane
we rotate both curves by 45 degrees and take, along every diagonal line, the
distance between them. The largest distance over a lobe is the diagonal of
the largest square that fits in it, and the lobes are told apart by where
the curves cross. Run as `python3 -m dingo.butterfly DIR`.
"""

import math
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from dingo.sweep import SweepError, check_coverage, read_table, supply_of

Q_FORCED_FILE = "butterfly_q.dat"
QB_FORCED_FILE = "butterfly_qb.dat"
Q_FORCED_COLUMNS = ("v-sweep", "v(xdut.q)", "v(xdut.qb)", "v(vdd)")
QB_FORCED_COLUMNS = ("v-sweep", "v(xdut.qb)", "v(xdut.q)", "v(vdd)")

# coarsest sweep step accepted, as a fraction of the supply
STEP_FRACTION = 1 / 200
# largest rise of an inverter output between samples, in volts
RISE_LIMIT = 1e-3

# a stretch of one sign of the gap between the curves, with its largest size
Run = namedtuple("Run", "sign start stop peak")


def _rotated(x, y, name):
    """Position across (u) and along (t) the diagonal, ordered by u."""
    u = (x - y) / math.sqrt(2)
    t = (x + y) / math.sqrt(2)
    order = np.argsort(u, kind="stable")
    u, t = u[order], t[order]
    if np.any(np.diff(u) <= 0):
        raise SweepError(f"{name} does not fall monotonically, so it has no single rotated form")
    return u, t


def lobe_squares(q_forced, qb_of_q, qb_forced, q_of_qb, supply):
    """Side of the largest square in each lobe, in volts, as (state0, state1).

    q_forced and qb_of_q are the curve of the inverter driving qb; qb_forced
    and q_of_qb that of the inverter driving q. State 0 (q low) is the lobe
    above the diagonal. A state's lobe lies between its stable point and the
    next metastable point, so a state with no stable point, or a cell with
    no metastable point, has a lobe of 0.
    """
    for forced, response, name in ((q_forced, qb_of_q, "qb(q) curve"), (qb_forced, q_of_qb, "q(qb) curve")):
        order = np.argsort(np.asarray(forced, float), kind="stable")
        if np.any(np.diff(np.asarray(response, float)[order]) > RISE_LIMIT):
            raise SweepError(f"{name} rises, so it is not an inverter curve")

    u_forward, t_forward = _rotated(np.asarray(q_forced, float), np.asarray(qb_of_q, float), "qb(q) curve")
    u_backward, t_backward = _rotated(np.asarray(q_of_qb, float), np.asarray(qb_forced, float), "q(qb) curve")

    low = max(u_forward[0], u_backward[0])
    high = min(u_forward[-1], u_backward[-1])
    if high <= low:
        raise SweepError("the two curves share no diagonal")
    grid = np.union1d(u_forward, u_backward)
    grid = grid[(grid >= low) & (grid <= high)]

    # positive where the qb(q) curve lies further along the diagonal
    gap = np.interp(grid, u_forward, t_forward) - np.interp(grid, u_backward, t_backward)
    runs = _runs(grid, gap)

    # The q-low lobe is the first positive run with a metastable point after
    # it, and the q-high lobe the last negative run with one before it. A run
    # of the other sign at either end is the tail beyond a stable point.
    # A stored state must also keep its nodes a quarter of the supply apart.
    # At low supply a cold cell grows a third stable point with q close to qb,
    # and the lobes around it belong to neither state.
    state0 = state1 = 0.0
    head = 1 if runs and runs[0].sign < 0 else 0
    if head + 1 < len(runs) and runs[head].start * math.sqrt(2) <= -supply / 4:
        state0 = runs[head].peak
    tail = len(runs) - 2 if runs and runs[-1].sign > 0 else len(runs) - 1
    if tail >= 1 and runs[tail].stop * math.sqrt(2) >= supply / 4:
        state1 = runs[tail].peak
    return state0 / math.sqrt(2), state1 / math.sqrt(2)


def _runs(grid, gap):
    """Runs of one sign of the gap, in order of u.

    A sample where the gap is exactly 0 splits no run.
    """
    runs = []
    for position, value in zip(grid, gap):
        if value == 0:
            continue
        sign = 1 if value > 0 else -1
        if runs and runs[-1].sign == sign:
            runs[-1] = Run(sign, runs[-1].start, position, max(runs[-1].peak, abs(value)))
        else:
            runs.append(Run(sign, position, position, abs(value)))
    return runs


def read_butterfly(directory, q_name=Q_FORCED_FILE, qb_name=QB_FORCED_FILE):
    """Read both halves of one butterfly and check that each covers 0 to vdd."""
    directory = Path(directory)
    q_path, qb_path = directory / q_name, directory / qb_name
    q_table = read_table(q_path, Q_FORCED_COLUMNS)
    qb_table = read_table(qb_path, QB_FORCED_COLUMNS)

    supply = supply_of(q_path, q_table)
    if abs(supply_of(qb_path, qb_table) - supply) > 1e-6:
        raise SweepError(f"{q_path} and {qb_path} were swept at different supplies")
    check_coverage(q_path, q_table["v(xdut.q)"], 0.0, supply, STEP_FRACTION * supply)
    check_coverage(qb_path, qb_table["v(xdut.qb)"], 0.0, supply, STEP_FRACTION * supply)
    return q_table, qb_table, supply


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m dingo.butterfly RUN_DIR", file=sys.stderr)
        return 2
    try:
        q_table, qb_table, supply = read_butterfly(argv[1])
        state0, state1 = lobe_squares(
            q_table["v(xdut.q)"], q_table["v(xdut.qb)"], qb_table["v(xdut.qb)"], qb_table["v(xdut.q)"], supply
        )
    except SweepError as error:
        print(f"butterfly: {error}", file=sys.stderr)
        return 1
    print(f"snm_state0_mv = {state0 * 1e3:.2f}")
    print(f"snm_state1_mv = {state1 * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
