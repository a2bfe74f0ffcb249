import numpy as np
import pytest

from dingo import write_trip

SUPPLY = 1.4


class Cell:
    """Ideal cell that flips when a bitline falls below its trip voltage."""

    def __init__(self, trip0, trip1):
        self.trip0, self.trip1 = trip0, trip1
        self.state = 0

    def nodes(self, wbl, wblb):
        if wbl < self.trip0 and wblb > 0.99 * SUPPLY:
            self.state = -1
        if wblb < self.trip1 and wbl > 0.99 * SUPPLY:
            self.state = 1
        return {1: (SUPPLY, 0.0), -1: (0.0, SUPPLY), 0: (SUPPLY / 2, SUPPLY / 2)}[self.state]


def bitlines(ramp=True, set_one=True, step=0.001):
    """wbl and wblb samples in the order of the write_margin bench."""
    high, low = [SUPPLY] * 5, [0.0] * 5
    ramp_down = list(np.round(SUPPLY - step * np.arange(round(SUPPLY / step) + 1), 9)) if ramp else [SUPPLY, 0.0]
    wbl, wblb = list(high), list(high)
    if set_one:
        wbl += high + high
        wblb += low + high
    wbl += ramp_down + low + high + high + [SUPPLY] * len(ramp_down)
    wblb += [SUPPLY] * len(ramp_down) + high + high + high + ramp_down
    return wbl, wblb


def pin(drive, node):
    if node < SUPPLY / 4 and drive > 0.03:
        return drive - 0.03
    if node > SUPPLY * 3 / 4 and drive < SUPPLY:
        return drive + 0.002
    return drive


def record(trip0, trip1, **options):
    """Samples of the bench. The pin of a bitline sits 30 mV below its drive
    while the node behind the access device is low, and 2 mV above it while
    that node is high and the drive is below the supply."""
    cell = Cell(trip0, trip1)
    rows = []
    for index, (wbl, wblb) in enumerate(zip(*bitlines(**options))):
        q, qb = cell.nodes(wbl, wblb)
        wbl_pin, wblb_pin = pin(wbl, q), pin(wblb, qb)
        rows.append((index * 1e-10, wbl, wblb, wbl_pin, wblb_pin, q, qb, SUPPLY))
    return rows


def write_record(directory, rows):
    lines = [" ".join(write_trip.COLUMNS)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    (directory / write_trip.SWEEP_FILE).write_text("\n".join(lines) + "\n")


def figures(capsys, directory):
    status = write_trip.main(["write_trip", str(directory)])
    output = capsys.readouterr().out
    values = dict(line.split(" = ") for line in output.splitlines())
    return status, {name: float(value) for name, value in values.items()}


# The ramp steps by 1 mV, so the last drive above a trip of x.xxx5 V is
# x.xxx V + 1 mV, and the pin is 2 mV above that drive.
@pytest.mark.parametrize("trip0, trip1", [(0.4505, 0.3805), (0.3805, 0.4505)])
def test_known_trip_points_in_both_orders(tmp_path, capsys, trip0, trip1):
    write_record(tmp_path, record(trip0, trip1))
    status, values = figures(capsys, tmp_path)
    assert status == 0
    assert values["margin_write0_mv"] == pytest.approx((trip0 + 0.0025) * 1e3, abs=0.01)
    assert values["margin_write1_mv"] == pytest.approx((trip1 + 0.0025) * 1e3, abs=0.01)


def test_record_cut_before_write1_fails(tmp_path, capsys):
    rows = record(0.4505, 0.3805)
    write_record(tmp_path, rows[: len(rows) - 500])
    assert figures(capsys, tmp_path) == (1, {})


def test_cut_last_line_fails(tmp_path, capsys):
    write_record(tmp_path, record(0.4505, 0.3805))
    path = tmp_path / write_trip.SWEEP_FILE
    path.write_text(path.read_text()[:-30])
    assert figures(capsys, tmp_path) == (1, {})


def test_cell_that_never_flips_fails(tmp_path, capsys):
    write_record(tmp_path, record(-0.1, 0.3805))
    assert figures(capsys, tmp_path) == (1, {})


def test_cell_that_never_held_one_fails(tmp_path, capsys):
    write_record(tmp_path, record(0.4505, 0.3805, set_one=False))
    assert figures(capsys, tmp_path) == (1, {})


def test_flip_on_a_fast_edge_fails(tmp_path, capsys):
    write_record(tmp_path, record(0.4505, 0.3805, ramp=False))
    assert figures(capsys, tmp_path) == (1, {})


def test_missing_file_fails(tmp_path, capsys):
    assert figures(capsys, tmp_path) == (1, {})


@pytest.mark.parametrize(
    "mangle",
    [
        lambda text: text.replace("v(wblb)", "v(wbl)", 1),
        lambda text: text.replace("v(wbl_drive) ", "", 1),
        lambda text: text.replace("1.400000000000e+00", "1.4.0", 1),
        lambda text: text.replace("1.400000000000e+00 ", "inf ", 1),
        lambda text: text + "0.1 0.2 0.3\n",
        lambda text: "",
    ],
)
def test_garbled_file_fails(tmp_path, capsys, mangle):
    write_record(tmp_path, record(0.4505, 0.3805))
    path = tmp_path / write_trip.SWEEP_FILE
    path.write_text(mangle(path.read_text()))
    assert figures(capsys, tmp_path) == (1, {})


def test_time_running_backwards_fails(tmp_path, capsys):
    rows = record(0.4505, 0.3805)
    rows[10], rows[11] = rows[11], rows[10]
    write_record(tmp_path, rows)
    assert figures(capsys, tmp_path) == (1, {})
