import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import calibrate_bench  # noqa: E402
import characterise  # noqa: E402
import convert_bench  # noqa: E402

SAMPLING = [0, 1, 2, 3, 4]


def levels_from_moves(moves, start=0.0):
    """Top-plate levels of the weights deck: before each element's move to hi, and after the last."""
    levels = [start]
    for move in moves:
        levels.append(levels[-1] + move)
    return levels


def known_moves():
    # sampling elements move 0.25 V in all, so 512 LSB is 0.25 V
    return [0.124, 0.0625, 0.03125, 0.0135, 0.01875] + [0.001 * (k + 1) for k in range(14)]


def test_weights_from_known_moves():
    moves = known_moves()
    found = characterise.element_weights(levels_from_moves(moves, 0.3), levels_from_moves(moves), SAMPLING)
    for half in characterise.HALVES:
        assert found[half]["swing"] == pytest.approx(0.5)
        assert found[half]["weights"][0] == pytest.approx(512 * 0.124 / 0.25)
        assert found[half]["weights"][3] == pytest.approx(512 * 0.0135 / 0.25)
        assert found[half]["weights"][18] == pytest.approx(512 * 0.014 / 0.25)


def test_weights_need_every_level_and_a_rising_plate():
    levels = levels_from_moves(known_moves())
    with pytest.raises(characterise.CharacteriseError):
        characterise.element_weights(levels[:-1], levels, SAMPLING)
    falling = levels_from_moves([-move for move in known_moves()])
    with pytest.raises(characterise.CharacteriseError):
        characterise.element_weights(falling, falling, SAMPLING)


def test_parameters_refer_trip_and_noise_to_the_input():
    levels = levels_from_moves(known_moves())
    found = characterise.element_weights(levels, levels, SAMPLING)
    comparator = {"trip_a": 1e-3, "trip_b": -2e-3, "preamp_noise": 3e-4, "latch_noise": 4e-4}
    values = characterise.parameters(found, comparator, 1e-4, vref=1.25)
    # swing 0.5 V over 2 vref gives an attenuation of 0.2
    assert values["a"]["attenuation"] == pytest.approx(0.2)
    lsb = 2.4 / 1024
    assert values["a"]["offset"] == pytest.approx(1e-3 / (0.2 * lsb))
    assert values["b"]["offset"] == pytest.approx(-2e-3 / (0.2 * lsb))
    assert values["a"]["comparator_noise"] == pytest.approx(5e-4 / (0.2 * lsb))
    assert values["a"]["sampling_noise"] == pytest.approx(1e-4 / lsb)
    assert values["a"]["step"][0] == pytest.approx(512 * 0.124 / 0.25)
    assert len(values["a"]["step"]) == 13 and len(values["a"]["shift"]) == 6


def test_parameter_file_has_the_models_lines(tmp_path):
    levels = levels_from_moves(known_moves())
    found = characterise.element_weights(levels, levels, SAMPLING)
    comparator = {"trip_a": 0.0, "trip_b": 0.0, "preamp_noise": 0.0, "latch_noise": 0.0}
    path = tmp_path / "parameters.txt"
    characterise.write_parameters(path, characterise.parameters(found, comparator, 0.0, 1.2), "test")
    words = [line.split()[0] for line in path.read_text().splitlines() if not line.startswith("#")]
    assert words == ["half", "step", "shift", "offset", "comparator_noise", "sampling_noise"] * 2
    assert len(path.read_text().splitlines()[2].split()) == 14


def test_results_fail_when_missing_garbled_or_at_the_range_end(tmp_path):
    with pytest.raises(characterise.CharacteriseError):
        characterise.read_levels(tmp_path)
    (tmp_path / "weights.txt").write_text("levels_a 0.1 0.2\n")
    with pytest.raises(characterise.CharacteriseError):
        characterise.read_levels(tmp_path)
    (tmp_path / "comparator.txt").write_text("trip_a 1e-4\ntrip_b oops\n")
    with pytest.raises(characterise.CharacteriseError):
        characterise.read_trips(tmp_path)
    (tmp_path / "comparator.txt").write_text(f"trip_a 1e-4\ntrip_b {characterise.TRIM_SPAN_V / 2}\n")
    with pytest.raises(characterise.CharacteriseError):
        characterise.read_trips(tmp_path)
    (tmp_path / "comparator.txt").write_text("trip_a 1e-4\ntrip_b -2e-4\npreamp_noise 1e-4\n")
    (tmp_path / "sampling.txt").write_text("sampled_noise 5e-5\n")
    with pytest.raises(characterise.CharacteriseError):
        characterise.read_results(tmp_path)


def test_decks_move_every_element_and_search_both_comparators():
    weights = characterise.weights_deck("header.spice", "cells.spice")
    assert weights.count(" pwl(") == 2 * 19 + 1
    assert "xcore_a " in weights and "xcore_b " in weights
    comparator = characterise.comparator_deck("header.spice", "cells.spice", noise=False)
    assert "alter vtn_a" in comparator and "alter vtp_b" in comparator
    assert "noise v(" not in comparator
    assert "noise v(" in characterise.comparator_deck("header.spice", "cells.spice")


def test_convert_figures_and_worse_half():
    text = "vin = 0.47\ncode_a = 200.5\ncode_b = 201.25\n"
    assert convert_bench.figures(text, ("code_a", "code_b")) == {"code_a": 200.5, "code_b": 201.25}
    with pytest.raises(convert_bench.BenchError):
        convert_bench.figures("code_a = 1\n", ("code_a", "code_b"))
    with pytest.raises(convert_bench.BenchError):
        convert_bench.figures("code_a = 1\ncode_a = 2\ncode_b = 3\n", ("code_a", "code_b"))
    with pytest.raises(convert_bench.BenchError):
        convert_bench.figures("code_a = x\ncode_b = 3\n", ("code_a", "code_b"))
    transistor = {"code_a_lsb": 200.0, "code_b_lsb": 201.0}
    assert convert_bench.model_error(transistor, {"code_a": 200.25, "code_b": 202.0}) == pytest.approx(1.0)
    assert convert_bench.model_error(transistor, {"code_a": 198.5, "code_b": 201.25}) == pytest.approx(1.5)


def test_missing_model_binary_fails(tmp_path):
    with pytest.raises(convert_bench.BenchError):
        convert_bench.model_codes(tmp_path / "parameters.txt", 0.1, model=tmp_path / "absent")
    with pytest.raises(calibrate_bench.BenchError):
        calibrate_bench.train("parameters.txt", tmp_path, 1, model=tmp_path / "absent")


def test_convert_deck_leaves_the_headers_parameters_alone(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n.param vref=1.2\n.param vin=0.13\n")
    lines = convert_bench.deck_lines(convert_bench.DECK)
    assert not convert_bench.parameter_names(lines) & {"vdd", "vref", "vin"}
    assert any("chusplit_cosim.so" in line and "$ROOT" not in line for line in lines)
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param vin=0.47 vamp=0\n.end\n")
    with pytest.raises(convert_bench.BenchError):
        convert_bench.run_deck(deck, tmp_path, header, tmp_path / "cells.spice")
