import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import core_weights  # noqa: E402
import weights  # noqa: E402

SCRIPT = ROOT / "scripts" / "core_weights.py"


@pytest.fixture(scope="module")
def table():
    return weights.load(ROOT / "spice" / "weights.toml")


def steps_for(values, volts_per_lsb=1.7e-3):
    return [value * volts_per_lsb for value in values]


def write(path, steps):
    path.write_text("".join(f"steps_{side} " + " ".join(f"{v:.12e}" for v in steps[side]) + "\n" for side in steps))
    return path


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


# known answers

def test_table_weights_read_back_exactly(table):
    nominal = weights.weights(table, table["bridge"]["lsb_parasitic"])
    steps = {"p": steps_for(nominal), "n": steps_for(nominal, 1.9e-3)}
    figures = core_weights.compare(table, steps)
    assert figures["error_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["lsb_parasitic_p"] == pytest.approx(table["bridge"]["lsb_parasitic"], abs=1e-9)
    assert figures["largest_weight_n_lsb"] == pytest.approx(224, abs=1e-6)


def test_heavier_lsb_node_is_fitted(table):
    loaded = weights.weights(table, 0.10)
    nominal = weights.weights(table, table["bridge"]["lsb_parasitic"])
    figures = core_weights.compare(table, {"p": steps_for(loaded), "n": steps_for(nominal)})
    assert figures["lsb_parasitic_p"] == pytest.approx(0.10, abs=1e-9)
    assert figures["lsb_parasitic_n"] == pytest.approx(0.03, abs=1e-9)
    assert figures["error_lsb"] == pytest.approx(max(abs(a - b) for a, b in zip(loaded, nominal)))
    assert figures["worst_side_n"] == 0


def test_doubled_element_shows(table):
    nominal = weights.weights(table, table["bridge"]["lsb_parasitic"])
    doubled = list(nominal)
    doubled[9] *= 2
    figures = core_weights.compare(table, {"p": steps_for(nominal), "n": steps_for(doubled)})
    assert figures["error_lsb"] == pytest.approx(nominal[9], rel=1e-9)
    assert (figures["worst_element"], figures["worst_side_n"]) == (9, 1)


@pytest.mark.parametrize("first, second, side", [(0.3, 0.1, 0), (0.1, 0.3, 1)])
def test_worst_of_both_sides(table, first, second, side):
    nominal = weights.weights(table, table["bridge"]["lsb_parasitic"])
    p = list(nominal)
    n = list(nominal)
    p[10] += first
    n[11] += second
    figures = core_weights.compare(table, {"p": steps_for(p), "n": steps_for(n)})
    assert figures["error_lsb"] == pytest.approx(0.3, abs=1e-6)
    assert figures["worst_side_n"] == side


def test_command_prints_figures(table, tmp_path):
    nominal = weights.weights(table, table["bridge"]["lsb_parasitic"])
    saved = write(tmp_path / "weights.txt", {"p": steps_for(nominal), "n": steps_for(nominal)})
    result = run(saved)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["error_lsb"]) < 1e-9
    assert float(printed["lsb_parasitic_p"]) == pytest.approx(0.03)


# bad input

def test_missing_file_fails(tmp_path):
    assert run(tmp_path / "absent.txt").returncode == 1


def test_garbled_file_fails(tmp_path):
    saved = tmp_path / "weights.txt"
    saved.write_text("steps_p 1 2 x\nsteps_n 1 2 3\n")
    result = run(saved)
    assert result.returncode == 1 and "not a number" in result.stderr


def test_short_side_fails(table, tmp_path):
    nominal = weights.weights(table, table["bridge"]["lsb_parasitic"])
    saved = write(tmp_path / "weights.txt", {"p": steps_for(nominal), "n": steps_for(nominal[:-1])})
    result = run(saved)
    assert result.returncode == 1 and "steps_n has 18 values" in result.stderr


def test_falling_plate_fails(table, tmp_path):
    nominal = weights.weights(table, table["bridge"]["lsb_parasitic"])
    saved = write(tmp_path / "weights.txt", {"p": steps_for(nominal, -1e-3), "n": steps_for(nominal)})
    assert run(saved).returncode == 1
