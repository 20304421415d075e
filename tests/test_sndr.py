"""SNDR of the model's sine records (scripts/sndr.py)."""
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "sndr.py"

POINTS = 8192
CYCLES = 1201
AMPLITUDE = 456.3


def sine():
    n = np.arange(POINTS)
    return AMPLITUDE * np.sin(2 * np.pi * CYCLES * n / POINTS + 0.2)


def expected_db(noise_rms):
    return 10 * math.log10(AMPLITUDE ** 2 / 2 / noise_rms ** 2)


def write(path, columns, header="index vin dout code_a code_b", comments=("# test record",)):
    lines = list(comments) + [header]
    for i in range(len(columns["vin"])):
        lines.append(f"{i} {columns['vin'][i]:.6f} {columns['dout'][i]:.6f} "
                     f"{columns['code_a'][i]:.6f} {columns['code_b'][i]:.6f}")
    path.write_text("\n".join(lines) + "\n")
    return path


def record(noise_dout, noise_a=None, noise_b=None, seed=5):
    rng = np.random.default_rng(seed)
    clean = sine()
    noisy = lambda rms: clean + rng.normal(0.0, rms, POINTS) + 3.0
    return {
        "vin": clean,
        "dout": noisy(noise_dout),
        "code_a": noisy(noise_a if noise_a is not None else noise_dout),
        "code_b": noisy(noise_b if noise_b is not None else noise_dout),
    }


def run(path, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *options], capture_output=True, text=True)


def printed_db(result):
    assert result.returncode == 0, result.stderr
    values = [float(line.split("=")[1]) for line in result.stdout.splitlines() if line.startswith("sndr_db =")]
    assert len(values) == 1, result.stdout
    return values[0]


# known answers

def test_known_noise_gives_known_sndr(tmp_path):
    path = write(tmp_path / "record.txt", record(0.25))
    assert printed_db(run(path)) == pytest.approx(expected_db(0.25), abs=0.15)


def test_doubled_noise_is_6_db_worse(tmp_path):
    low = printed_db(run(write(tmp_path / "low.txt", record(0.2))))
    high = printed_db(run(write(tmp_path / "high.txt", record(0.4))))
    assert low - high == pytest.approx(6.02, abs=0.2)


def test_columns_are_not_swapped(tmp_path):
    path = write(tmp_path / "record.txt", record(0.1, noise_a=0.4, noise_b=0.8))
    dout, code_a, code_b = (printed_db(run(path, "--column", name)) for name in ("dout", "code_a", "code_b"))
    assert dout == pytest.approx(expected_db(0.1), abs=0.15)
    assert code_a == pytest.approx(expected_db(0.4), abs=0.15)
    assert code_b == pytest.approx(expected_db(0.8), abs=0.15)


def test_harmonic_counts_as_distortion(tmp_path):
    columns = record(0.0)
    n = np.arange(POINTS)
    spur = AMPLITUDE * 10 ** (-60 / 20)
    columns["dout"] = columns["dout"] + spur * np.sin(2 * np.pi * 3 * CYCLES * n / POINTS)
    assert printed_db(run(write(tmp_path / "record.txt", columns))) == pytest.approx(60.0, abs=0.1)


def test_model_record_layout_is_read(tmp_path):
    # the model writes two comment lines, the header and rows with 2 and 4 decimals
    columns = record(0.3)
    path = write(tmp_path / "record.txt", columns, comments=(
        "# chusplit model record: nominal weights, before calibration",
        "# parameters tests/cases/model_nominal.txt, seed 1, coherent sine of 1201 cycles in 8192 conversions"))
    assert printed_db(run(path)) == pytest.approx(expected_db(0.3), abs=0.15)


# inputs that must fail

def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "none.txt")
    assert result.returncode != 0
    assert "sndr_db" not in result.stdout


@pytest.mark.parametrize("damage", ["header", "field", "text", "index", "nan", "odd", "empty", "short"])
def test_garbled_record_fails(tmp_path, damage):
    path = write(tmp_path / "record.txt", record(0.25))
    lines = path.read_text().splitlines()
    if damage == "header":
        lines[1] = "index vin dout code_b code_a"
    elif damage == "field":
        lines[100] = lines[100].rsplit(" ", 1)[0]
    elif damage == "text":
        lines[100] = lines[100].replace(lines[100].split()[2], "x1.5")
    elif damage == "index":
        del lines[500]
    elif damage == "nan":
        lines[100] = lines[100].replace(lines[100].split()[2], "nan")
    elif damage == "odd":
        lines = lines[:-1]
    elif damage == "empty":
        lines = []
    else:
        lines = lines[:10]
    path.write_text("\n".join(lines) + "\n")
    result = run(path)
    assert result.returncode != 0
    assert "sndr_db" not in result.stdout
    assert "error" in result.stderr


def test_record_without_signal_fails(tmp_path):
    columns = record(0.0)
    columns["dout"] = np.full(POINTS, 12.0)
    result = run(write(tmp_path / "record.txt", columns))
    assert result.returncode != 0
    assert "sndr_db" not in result.stdout
