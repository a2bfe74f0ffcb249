"""Reader for the sweep tables that the cell benches write with wrdata."""

import math
from pathlib import Path

import numpy as np


class SweepError(Exception):
    """A sweep file is missing, garbled or does not cover its range."""


def read_blocks(path, columns):
    """Read a wrdata table as a list of blocks, one per header line.

    ngspice repeats the header when it appends a later sweep to the same
    file, so every header starts a new block. Each block is a dict from the
    column name to a numpy array.
    """
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: missing")
    text = path.read_text(errors="replace")
    if not text.endswith("\n"):
        raise SweepError(f"{path}: last line is cut off")

    blocks = []
    rows = None
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if not _is_number(fields[0]):
            if fields != list(columns):
                raise SweepError(f"{path}:{number}: expected columns {' '.join(columns)}, got {line.strip()!r}")
            rows = []
            blocks.append(rows)
            continue
        if rows is None:
            raise SweepError(f"{path}:{number}: data before the header")
        if len(fields) != len(columns):
            raise SweepError(f"{path}:{number}: {len(fields)} fields, expected {len(columns)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SweepError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise SweepError(f"{path}:{number}: value is not finite")
        rows.append(values)

    if not blocks:
        raise SweepError(f"{path}: no header")
    tables = []
    for index, rows in enumerate(blocks):
        if len(rows) < 2:
            raise SweepError(f"{path}: block {index + 1} has {len(rows)} rows")
        array = np.array(rows)
        tables.append({name: array[:, column] for column, name in enumerate(columns)})
    return tables


def read_table(path, columns):
    """Read a wrdata table that must hold exactly one sweep."""
    blocks = read_blocks(path, columns)
    if len(blocks) != 1:
        raise SweepError(f"{path}: {len(blocks)} sweeps, expected one")
    return blocks[0]


def check_coverage(path, values, start, stop, resolution):
    """Fail unless a swept quantity runs from start to stop in small steps.

    start and stop may be in either order. The ends must be met within a
    quarter of the resolution, and no step may exceed the resolution.
    """
    low, high = min(start, stop), max(start, stop)
    tolerance = 0.25 * resolution
    if values.min() > low + tolerance or values.max() < high - tolerance:
        raise SweepError(
            f"{path}: sweep covers {values.min():.4f} to {values.max():.4f} V, expected {low:.4f} to {high:.4f} V"
        )
    steps = np.abs(np.diff(values))
    if steps.max() > resolution * (1 + 1e-6):
        raise SweepError(f"{path}: sweep step of {steps.max() * 1e3:.2f} mV exceeds {resolution * 1e3:.2f} mV")


def supply_of(path, table, name="v(vdd)"):
    """The supply of a sweep, which must stay constant through it."""
    supply = table[name]
    if np.ptp(supply) > 1e-6 * max(1.0, abs(supply.mean())):
        raise SweepError(f"{path}: supply moves during the sweep")
    value = float(supply.mean())
    if value <= 0:
        raise SweepError(f"{path}: supply is {value} V")
    return value


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True
