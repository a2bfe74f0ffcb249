import numpy as np
import pytest

from dingo import butterfly, retention
from dingo.butterfly import lobe_squares

WIDTH = 0.2053


def ramp_curve(center, supply, width=WIDTH):
    """Inverter falling linearly from supply to 0 across width around center."""
    start, stop = center - width / 2, center + width / 2
    inputs = np.linspace(0.0, supply, 101)
    inputs = np.union1d(inputs, [value for value in (start, stop) if 0 < value < supply])
    outputs = np.clip(supply * (stop - inputs) / width, 0.0, supply)
    return inputs, outputs


def block(columns, rows):
    return [" ".join(columns)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]


def write_sweeps(directory, supplies, shift=0.0):
    """One butterfly per supply. A positive shift favours the q-low state."""
    q_lines, qb_lines = [], []
    for supply in supplies:
        q, qb = ramp_curve(supply / 2 + shift, supply)
        q_lines += block(butterfly.Q_FORCED_COLUMNS, [(x, x, y, supply) for x, y in zip(q, qb)])
        qb_in, q_out = ramp_curve(supply / 2 - shift, supply)
        qb_lines += block(butterfly.QB_FORCED_COLUMNS, [(y, y, x, supply) for y, x in zip(qb_in, q_out)])
    (directory / retention.Q_FORCED_FILE).write_text("\n".join(q_lines) + "\n")
    (directory / retention.QB_FORCED_FILE).write_text("\n".join(qb_lines) + "\n")


def supplies(top=0.5, bottom=0.1, step=0.01):
    return np.round(np.arange(top, bottom - step / 2, -step), 6)


def figures(capsys, directory):
    status = retention.main(["retention", str(directory)])
    output = capsys.readouterr().out
    values = dict(line.split(" = ") for line in output.splitlines())
    return status, {name: float(value) for name, value in values.items()}


def test_symmetric_lobes_vanish_where_gain_reaches_one(tmp_path, capsys):
    # a symmetric ramp cell has lobes of (vdd - width)/2, lost at vdd = width
    q, qb = ramp_curve(0.25, 0.5)
    assert lobe_squares(q, qb, q, qb, 0.5) == pytest.approx(((0.5 - WIDTH) / 2,) * 2, abs=1e-9)

    write_sweeps(tmp_path, supplies())
    status, values = figures(capsys, tmp_path)
    assert status == 0
    assert values["drv_state0_mv"] == pytest.approx(WIDTH * 1e3, abs=0.05)
    assert values["drv_state1_mv"] == pytest.approx(WIDTH * 1e3, abs=0.05)


@pytest.mark.parametrize("shift, weak", [(0.02, "drv_state1_mv"), (-0.02, "drv_state0_mv")])
def test_weaker_state_is_lost_first_in_both_orders(tmp_path, capsys, shift, weak):
    write_sweeps(tmp_path, supplies(), shift)
    status, values = figures(capsys, tmp_path)
    assert status == 0
    strong = "drv_state0_mv" if weak == "drv_state1_mv" else "drv_state1_mv"
    assert values[weak] > WIDTH * 1e3 + 10
    assert values[strong] < values[weak]
    assert values[weak] - values[strong] <= 10.0 + 1e-6

    # the mirror image gives the same two figures the other way round
    write_sweeps(tmp_path, supplies(), -shift)
    _, mirrored = figures(capsys, tmp_path)
    assert mirrored[weak] == pytest.approx(values[strong], abs=0.01)
    assert mirrored[strong] == pytest.approx(values[weak], abs=0.01)


def test_retention_voltage_extends_the_last_two_lobes():
    assert retention.retention_voltage([0.3, 0.29, 0.28, 0.27], [0.03, 0.02, 0.0, 0.0]) == pytest.approx(0.28)
    assert retention.retention_voltage([0.3, 0.29, 0.28], [0.05, 0.04, 0.0]) == pytest.approx(0.28)
    assert retention.retention_voltage([0.3, 0.29, 0.28], [0.02, 0.01, 0.0]) == pytest.approx(0.28)
    assert retention.retention_voltage([0.3, 0.29, 0.28], [0.005, 0.002, 0.0]) == pytest.approx(0.28 + 0.01 / 3)


def test_sweep_that_stops_above_the_drv_fails(tmp_path, capsys):
    write_sweeps(tmp_path, supplies(bottom=0.25))
    assert figures(capsys, tmp_path) == (1, {})


def test_sweep_that_starts_below_the_drv_fails(tmp_path, capsys):
    write_sweeps(tmp_path, supplies(top=0.21))
    assert figures(capsys, tmp_path) == (1, {})


def test_gap_in_supplies_fails(tmp_path, capsys):
    values = supplies()
    write_sweeps(tmp_path, np.concatenate([values[:10], values[14:]]))
    assert figures(capsys, tmp_path) == (1, {})


def test_unpaired_sweeps_fail(tmp_path, capsys):
    write_sweeps(tmp_path, supplies())
    path = tmp_path / retention.QB_FORCED_FILE
    text = path.read_text()
    path.write_text(text[: text.rindex(" ".join(butterfly.QB_FORCED_COLUMNS))])
    assert figures(capsys, tmp_path) == (1, {})


def test_missing_file_fails(tmp_path, capsys):
    write_sweeps(tmp_path, supplies())
    (tmp_path / retention.QB_FORCED_FILE).unlink()
    assert figures(capsys, tmp_path) == (1, {})


@pytest.mark.parametrize(
    "mangle",
    [
        lambda text: text.replace("v(xdut.q)", "v(xdut.qq)", 1),
        lambda text: text.replace("e-01 ", "e-0x ", 1),
        lambda text: text[:-15],
        lambda text: "",
    ],
)
def test_garbled_file_fails(tmp_path, capsys, mangle):
    write_sweeps(tmp_path, supplies())
    path = tmp_path / retention.Q_FORCED_FILE
    path.write_text(mangle(path.read_text()))
    assert figures(capsys, tmp_path) == (1, {})
