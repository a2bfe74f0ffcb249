"""Data retention voltage of each bitcell state from butterflies over supply.

The retention bench draws one hold butterfly at each supply, from the top of
its range down in even steps. A state is lost at the first supply where its
lobe is gone. Near that point the lobe shrinks about linearly with supply,
so we extend the last two lobes above it down to zero, within that step.
When one state is lost to the other, the cell has no metastable point left
and both lobes end in the same step, so the stronger state's figure is the
bottom of that step. A cold cell can instead lose each state to a third
stable point with q close to qb, and then the two figures part further.
Run as `python3 -m dingo.retention DIR`.
"""

import sys
from pathlib import Path

import numpy as np

from dingo.butterfly import QB_FORCED_COLUMNS, Q_FORCED_COLUMNS, lobe_squares
from dingo.sweep import SweepError, check_coverage, read_blocks, supply_of

Q_FORCED_FILE = "retention_q.dat"
QB_FORCED_FILE = "retention_qb.dat"

# coarsest node sweep step accepted, as a fraction of the supply
STEP_FRACTION = 1 / 60
# coarsest supply step accepted
SUPPLY_STEP = 0.0201


def retention_voltage(supplies, lobes):
    """Supply in volts at which a lobe reaches zero.

    supplies run from high to low and lobes holds the lobe at each. The
    state must be held at the first two supplies and lost at a later one.
    """
    supplies, lobes = np.asarray(supplies, float), np.asarray(lobes, float)
    lost = np.nonzero(lobes <= 0)[0]
    if len(lost) == 0:
        raise SweepError(f"the state is still held at {supplies[-1]:.3f} V, so the sweep stops above its DRV")
    first = int(lost[0])
    if first < 2:
        raise SweepError(f"the state is lost at {supplies[first]:.3f} V, too near the top of the sweep")

    lower, upper = supplies[first], supplies[first - 1]
    step = supplies[first - 2] - supplies[first - 1]
    rise = lobes[first - 2] - lobes[first - 1]
    if rise <= 0:
        return float(lower)
    zero = upper - lobes[first - 1] * step / rise
    return float(min(max(zero, lower), upper))


def read_retention(directory):
    """Supplies, from high to low, and the two lobes at each, in volts."""
    directory = Path(directory)
    q_path, qb_path = directory / Q_FORCED_FILE, directory / QB_FORCED_FILE
    q_blocks = read_blocks(q_path, Q_FORCED_COLUMNS)
    qb_blocks = read_blocks(qb_path, QB_FORCED_COLUMNS)
    if len(q_blocks) != len(qb_blocks):
        raise SweepError(f"{q_path} has {len(q_blocks)} sweeps and {qb_path} has {len(qb_blocks)}")

    rows = []
    for q_table, qb_table in zip(q_blocks, qb_blocks):
        supply = supply_of(q_path, q_table)
        if abs(supply_of(qb_path, qb_table) - supply) > 1e-6:
            raise SweepError(f"{q_path} and {qb_path} disagree on the supply of a sweep ({supply:.4f} V)")
        check_coverage(q_path, q_table["v(xdut.q)"], 0.0, supply, STEP_FRACTION * supply)
        check_coverage(qb_path, qb_table["v(xdut.qb)"], 0.0, supply, STEP_FRACTION * supply)
        state0, state1 = lobe_squares(
            q_table["v(xdut.q)"], q_table["v(xdut.qb)"], qb_table["v(xdut.qb)"], qb_table["v(xdut.q)"], supply
        )
        rows.append((supply, state0, state1))

    rows.sort(reverse=True)
    supplies = np.array([row[0] for row in rows])
    steps = -np.diff(supplies)
    if len(supplies) < 3:
        raise SweepError(f"{q_path}: {len(supplies)} supplies, at least 3 are needed")
    if steps.min() < 1e-4 or steps.max() > SUPPLY_STEP:
        raise SweepError(
            f"{q_path}: supply steps from {steps.min() * 1e3:.1f} to {steps.max() * 1e3:.1f} mV, expected even steps of at most 20 mV"
        )
    return supplies, np.array([row[1] for row in rows]), np.array([row[2] for row in rows])


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m dingo.retention RUN_DIR", file=sys.stderr)
        return 2
    try:
        supplies, state0, state1 = read_retention(argv[1])
        drv0 = retention_voltage(supplies, state0)
        drv1 = retention_voltage(supplies, state1)
    except SweepError as error:
        print(f"retention: {error}", file=sys.stderr)
        return 1
    print(f"drv_state0_mv = {drv0 * 1e3:.2f}")
    print(f"drv_state1_mv = {drv1 * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
