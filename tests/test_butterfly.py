import numpy as np
import pytest

from dingo import butterfly
from dingo.butterfly import lobe_squares
from dingo.sweep import SweepError

SUPPLY = 1.4


def write_table(path, columns, rows):
    lines = [" ".join(columns)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def step_curve(threshold, supply=SUPPLY, points=701):
    """Ideal inverter: input samples and output, with both ends of the step."""
    inputs = np.linspace(0.0, supply, points)
    below = inputs[inputs < threshold - 1e-9]
    above = inputs[inputs > threshold + 1e-9]
    inputs = np.concatenate([below, [threshold, threshold], above])
    outputs = np.concatenate([np.full(len(below) + 1, supply), np.zeros(len(above) + 1)])
    return inputs, outputs


def ramp_curve(start, stop, supply, points=101):
    """Piecewise-linear inverter falling from supply at start to 0 at stop."""
    inputs = np.linspace(0.0, supply, points)
    return inputs, np.interp(inputs, [0.0, start, stop, supply], [supply, supply, 0.0, 0.0])


def write_butterfly(directory, forward, backward, supply=SUPPLY):
    """forward is qb(q) and backward q(qb), each as (input, output)."""
    q, qb = forward
    write_table(
        directory / butterfly.Q_FORCED_FILE,
        butterfly.Q_FORCED_COLUMNS,
        [(x, x, y, supply) for x, y in zip(q, qb)],
    )
    qb_in, q_out = backward
    write_table(
        directory / butterfly.QB_FORCED_FILE,
        butterfly.QB_FORCED_COLUMNS,
        [(y, y, x, supply) for y, x in zip(qb_in, q_out)],
    )


def figures(capsys, directory):
    status = butterfly.main(["butterfly", str(directory)])
    output = capsys.readouterr().out
    values = dict(line.split(" = ") for line in output.splitlines())
    return status, {name: float(value) for name, value in values.items()}


def test_ideal_step_inverters_give_half_the_supply(tmp_path, capsys):
    write_butterfly(tmp_path, step_curve(SUPPLY / 2), step_curve(SUPPLY / 2))
    status, values = figures(capsys, tmp_path)
    assert status == 0
    assert values["snm_state0_mv"] == pytest.approx(700.0, abs=0.01)
    assert values["snm_state1_mv"] == pytest.approx(700.0, abs=0.01)


# Shifted steps at a (qb inverter) and b (q inverter): the q-low lobe is the
# rectangle [0, a] x [b, vdd] and the q-high lobe [a, vdd] x [0, b].
@pytest.mark.parametrize(
    "forward_step, backward_step, state0, state1",
    [(0.5, 0.8, 0.5, 0.8), (0.9, 0.6, 0.8, 0.5)],
)
def test_unequal_lobes_keep_their_states(tmp_path, capsys, forward_step, backward_step, state0, state1):
    write_butterfly(tmp_path, step_curve(forward_step), step_curve(backward_step))
    status, values = figures(capsys, tmp_path)
    assert status == 0
    assert values["snm_state0_mv"] == pytest.approx(state0 * 1e3, abs=0.01)
    assert values["snm_state1_mv"] == pytest.approx(state1 * 1e3, abs=0.01)


def test_piecewise_linear_inverters_match_hand_answer():
    # At 1 V, qb(q) falls from 0.3 to 0.5 V and q(qb) from 0.4 to 0.6 V. On
    # the diagonal qb = q + k the square's side is (4k - 0.5)/6 up to k = 0.6,
    # so the q-low lobe is 19/60 V. Below the diagonal the side is
    # (0.5 - 4k)/6 down to k = -0.5, so the q-high lobe is 25/60 V.
    q, qb = ramp_curve(0.3, 0.5, 1.0)
    qb_in, q_out = ramp_curve(0.4, 0.6, 1.0)
    state0, state1 = lobe_squares(q, qb, qb_in, q_out, 1.0)
    assert state0 == pytest.approx(19 / 60, abs=1e-9)
    assert state1 == pytest.approx(25 / 60, abs=1e-9)

    # the mirror image swaps the lobes
    state0, state1 = lobe_squares(qb_in, q_out, q, qb, 1.0)
    assert state0 == pytest.approx(25 / 60, abs=1e-9)
    assert state1 == pytest.approx(19 / 60, abs=1e-9)


def test_middle_stable_point_belongs_to_neither_state():
    # At 1 V both inverters hold 0.5 V flat from 0.4 to 0.6 V, so q = qb =
    # 0.5 V is a third stable point. The q-low lobe meets the metastable
    # point at (0.375, 0.625) and its largest square spans (0, 0.7) to
    # (0.3, 1), 0.3 V on a side. The q-high lobe mirrors it.
    inputs = np.linspace(0.0, 1.0, 101)
    outputs = np.interp(inputs, [0.0, 0.3, 0.4, 0.6, 0.7, 1.0], [1.0, 1.0, 0.5, 0.5, 0.0, 0.0])
    state0, state1 = lobe_squares(inputs, outputs, inputs, outputs, 1.0)
    assert state0 == pytest.approx(0.3, abs=1e-9)
    assert state1 == pytest.approx(0.3, abs=1e-9)


def test_state_lost_to_the_middle_point_has_no_lobe():
    # As above, but q(qb) stays at 0.55 V for low qb, so the q-high stable
    # point is gone and only q low and the middle point remain.
    inputs = np.linspace(0.0, 1.0, 101)
    forward = np.interp(inputs, [0.0, 0.3, 0.4, 0.6, 0.7, 1.0], [1.0, 1.0, 0.5, 0.5, 0.0, 0.0])
    backward = np.interp(inputs, [0.0, 0.3, 0.4, 0.6, 0.7, 1.0], [0.55, 0.55, 0.5, 0.5, 0.0, 0.0])
    assert lobe_squares(inputs, forward, inputs, backward, 1.0) == pytest.approx((0.3, 0.0), abs=1e-9)
    assert lobe_squares(inputs, backward, inputs, forward, 1.0) == pytest.approx((0.0, 0.3), abs=1e-9)


def test_monostable_cell_has_no_lobes():
    inputs = np.linspace(0.0, 1.0, 101)
    weak = 0.75 - 0.5 * inputs
    assert lobe_squares(inputs, weak, inputs, weak, 1.0) == (0.0, 0.0)


def test_truncated_sweep_fails(tmp_path, capsys):
    q, qb = step_curve(SUPPLY / 2)
    keep = q <= 0.8 * SUPPLY
    write_butterfly(tmp_path, (q[keep], qb[keep]), step_curve(SUPPLY / 2))
    status, values = figures(capsys, tmp_path)
    assert status == 1
    assert values == {}


def test_sweep_with_a_gap_fails(tmp_path, capsys):
    q, qb = step_curve(SUPPLY / 2)
    keep = (q < 0.3) | (q > 0.5)
    write_butterfly(tmp_path, step_curve(SUPPLY / 2), (q[keep], qb[keep]))
    assert figures(capsys, tmp_path) == (1, {})


def test_cut_last_line_fails(tmp_path, capsys):
    write_butterfly(tmp_path, step_curve(SUPPLY / 2), step_curve(SUPPLY / 2))
    path = tmp_path / butterfly.QB_FORCED_FILE
    path.write_text(path.read_text()[:-20])
    assert figures(capsys, tmp_path) == (1, {})


def test_missing_file_fails(tmp_path, capsys):
    write_butterfly(tmp_path, step_curve(SUPPLY / 2), step_curve(SUPPLY / 2))
    (tmp_path / butterfly.Q_FORCED_FILE).unlink()
    assert figures(capsys, tmp_path) == (1, {})


@pytest.mark.parametrize(
    "mangle",
    [
        lambda text: text.replace("v(xdut.qb)", "v(xdut.x)", 1),
        lambda text: text.replace("0.000000000000e+00", "zero", 1),
        lambda text: text.replace("1.400000000000e+00\n", "nan\n", 1),
        lambda text: text + "1.0 2.0\n",
        lambda text: "",
    ],
)
def test_garbled_file_fails(tmp_path, capsys, mangle):
    write_butterfly(tmp_path, step_curve(SUPPLY / 2), step_curve(SUPPLY / 2))
    path = tmp_path / butterfly.Q_FORCED_FILE
    path.write_text(mangle(path.read_text()))
    assert figures(capsys, tmp_path) == (1, {})


def test_sweeps_at_different_supplies_fail(tmp_path, capsys):
    write_butterfly(tmp_path, step_curve(SUPPLY / 2), step_curve(SUPPLY / 2))
    path = tmp_path / butterfly.QB_FORCED_FILE
    path.write_text(path.read_text().replace("1.400000000000e+00\n", "1.300000000000e+00\n"))
    assert figures(capsys, tmp_path) == (1, {})


def test_rising_curve_fails():
    inputs = np.linspace(0.0, 1.0, 101)
    with pytest.raises(SweepError):
        lobe_squares(inputs, 2 * inputs, inputs, 1.0 - inputs, 1.0)
