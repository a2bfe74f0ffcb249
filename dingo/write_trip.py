"""Write margin of the bitcell from a slow bitline ramp.

The write_margin bench first writes 1, then ramps wbl from vdd to 0 with the
write wordline on, and after the cell has flipped it does the same on wblb.
The write margin of each direction is the voltage at the cell's bitline pin
in the last sample before the cell flips. The drives behind the bench's
source resistors tell when a bitline is high and how fast it moves, because
the cell's own current shifts the pin by tens of millivolts.
Run as `python3 -m dingo.write_trip DIR`.
"""

import sys
from pathlib import Path

import numpy as np

from dingo.sweep import SweepError, read_table, supply_of

SWEEP_FILE = "write_sweep.dat"
COLUMNS = ("time", "v(wbl_drive)", "v(wblb_drive)", "v(wbl)", "v(wblb)", "v(xdut.q)", "v(xdut.qb)", "v(vdd)")

# a bitline drive counts as high above this fraction of the supply
HIGH_FRACTION = 0.98
# largest drive step into a flip, as a fraction of the supply, so that a
# flip on a fast edge is never taken for a trip point
STEP_FRACTION = 1 / 100


def _first(mask, after, what):
    indices = np.nonzero(mask[after:])[0]
    if len(indices) == 0:
        raise SweepError(what)
    return after + int(indices[0])


def _flip(swept, other, difference, supply, start, sign, name):
    """Index of the first sample after start where sign * (q - qb) < 0."""
    flip = _first(sign * difference < 0, start, f"{name} never flipped the cell, so the ramp is cut short or the cell cannot be written")
    if other[flip] < HIGH_FRACTION * supply:
        raise SweepError(f"{name} flipped the cell while the other bitline was low")
    if flip == 0 or abs(swept[flip] - swept[flip - 1]) > STEP_FRACTION * supply:
        raise SweepError(f"{name} flipped the cell on a fast edge, not on the ramp")
    return flip


def trip_voltages(wbl_drive, wblb_drive, wbl, wblb, q, qb, supply):
    """Write margins in volts as (write0, write1), in record order."""
    wbl_drive, wblb_drive = np.asarray(wbl_drive, float), np.asarray(wblb_drive, float)
    difference = np.asarray(q, float) - np.asarray(qb, float)
    both_high = (wbl_drive >= HIGH_FRACTION * supply) & (wblb_drive >= HIGH_FRACTION * supply)

    holds_one = _first(both_high & (difference > supply / 2), 0, "the cell never held 1 with both bitlines high")
    write0 = _flip(wbl_drive, wblb_drive, difference, supply, holds_one, +1, "write 0")

    holds_zero = _first(both_high & (difference < -supply / 2), write0, "the cell never held 0 after write 0")
    write1 = _flip(wblb_drive, wbl_drive, difference, supply, holds_zero, -1, "write 1")
    return float(np.asarray(wbl, float)[write0 - 1]), float(np.asarray(wblb, float)[write1 - 1])


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m dingo.write_trip RUN_DIR", file=sys.stderr)
        return 2
    path = Path(argv[1]) / SWEEP_FILE
    try:
        table = read_table(path, COLUMNS)
        if np.any(np.diff(table["time"]) <= 0):
            raise SweepError(f"{path}: time does not increase")
        write0, write1 = trip_voltages(
            *(table[name] for name in COLUMNS[1:-1]), supply_of(path, table)
        )
    except SweepError as error:
        print(f"write_trip: {error}", file=sys.stderr)
        return 1
    print(f"margin_write0_mv = {write0 * 1e3:.2f}")
    print(f"margin_write1_mv = {write1 * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
