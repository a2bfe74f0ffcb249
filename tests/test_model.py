import math
import os
from pathlib import Path

import pytest

from dingo import model


def test_resolve_fit_goes_through_both_trials():
    tau, delay = model.resolve_fit(0.03, 0.45, 0.54, 0.33, 1.8)
    for size, expected in ((0.03, 0.45), (0.54, 0.33)):
        assert delay + tau * math.log(1.8 / size) == pytest.approx(expected)


def test_resolve_fit_takes_either_sign():
    assert model.resolve_fit(-0.03, 0.43, -1.27, 0.32, 1.8) == pytest.approx(model.resolve_fit(0.03, 0.43, 1.27, 0.32, 1.8))


def test_resolve_fit_refuses_trials_out_of_order():
    with pytest.raises(model.BenchError):
        model.resolve_fit(0.5, 0.3, 0.03, 0.45, 1.8)


def test_resolve_fit_never_gives_a_negative_tau():
    tau, delay = model.resolve_fit(0.03, 0.30, 0.54, 0.33, 1.8)
    assert tau == 0.0
    assert delay == pytest.approx(0.33)


def test_flat_names_join_the_column_levels():
    text = ".ic v(xcol0.xcell3.q)=0\n.save v(xcola.xlatch.out_rbl) v(xperiphery.read_enable)\n"
    assert model.flat_names(text) == ".ic v(xcol0.xcell3_q)=0\n.save v(xcola.xlatch_out_rbl) v(xperiphery.read_enable)\n"


def test_expand_drops_leaves_and_inlines_the_periphery():
    text = model.expand(model.ROOT / "benches/model_access.spice")
    assert ".subckt periphery " in text
    assert ".include" not in text
    assert "$ROOT" not in text
    assert "\n.end\n" not in text


def test_expand_refuses_a_file_included_twice(tmp_path):
    deck = tmp_path / "twice.sp"
    inner = tmp_path / "inner.sp"
    inner.write_text(f".include {deck.name}\n")
    deck.write_text(f".include {inner.name}\n")
    with pytest.raises(model.BenchError):
        model.expand(deck)


def test_pelgrom_sigma_of_the_input_pair(monkeypatch, tmp_path):
    kit = tmp_path / "sky130A/libs.tech/combined/continuous"
    kit.mkdir(parents=True)
    (kit / "models_global.spice").write_text("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    width, length = model.pair_geometry()
    scale = (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
    assert model.offset_sigma() == pytest.approx(math.sqrt(2) * 3.356e-3 * scale / math.sqrt(width * length))
    if (width, length) == (8.0, 0.5):
        assert model.offset_sigma() == pytest.approx(2.681e-3, abs=1e-6)


def test_missing_kit_constant_fails(monkeypatch, tmp_path):
    kit = tmp_path / "sky130A/libs.tech/combined/continuous"
    kit.mkdir(parents=True)
    (kit / "models_global.spice").write_text("* nothing here\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(model.BenchError):
        model.offset_sigma()


def test_march_c_minus_reads_every_word_five_times():
    program = model.march_c_minus_program()
    reads = [command for command in program if command[0] == 0]
    writes = [command for command in program if command[0] == 1]
    assert len(reads) == 5 * 16
    assert len(writes) == 5 * 16
    assert [address for _, address, _ in program[:16]] == list(range(16))


def test_checkerboard_alternates_between_words_and_inverts():
    program = model.checkerboard_program()
    first = {address: data for write, address, data in program[:16]}
    second = {address: data for write, address, data in program[32:48]}
    assert first[0] == 0x5555 and first[1] == 0xAAAA
    assert all(second[address] == first[address] ^ 0xFFFF for address in range(16))


def test_missing_figure_fails():
    with pytest.raises(model.BenchError):
        model.need({"read_full": 1.0, "read_half": float("nan")}, ["read_full", "read_half"], "column")


def test_model_parameters_refuse_a_non_finite_value():
    block = {name: 1.0 for name in model.MODEL_PARAMETERS}
    block["tap_ns"] = 1.5
    block["vref_v"] = float("inf")
    with pytest.raises(model.BenchError):
        model.model_parameters(block, model.Mode("fast", 1.8, 0, 20.0, 4.0))


def test_model_parameters_set_the_tap_of_the_mode():
    block = {name: 1.0 for name in model.MODEL_PARAMETERS}
    block["tap_ns"] = 2.5
    values = model.model_parameters(block, model.Mode("lv", 1.4, 1, 100.0, 6.0))
    assert values["tap_lv_ns"] == 2.5
    assert values["tap_fast_ns"] == 1.0
