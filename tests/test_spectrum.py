import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import spectrum  # noqa: E402

N = 128
SIGNAL_BIN = 61


def tone(bin_, amplitude, phase=0.3):
    n = np.arange(N)
    return amplitude * np.sin(2 * np.pi * bin_ * n / N + phase)


def write(path, values, header=True):
    lines = ["index sample"] if header else []
    lines += [f"{i} {v:.12e}" for i, v in enumerate(values)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "spectrum.py"), str(path)],
                          capture_output=True, text=True)


def printed(output, name):
    values = [float(line.split("=")[1]) for line in output.splitlines() if line.startswith(f"{name} =")]
    assert len(values) == 1
    return values[0]


# known answers

def test_third_harmonic_sets_sfdr():
    # 3 x 61 = 183 folds to bin 55 of 128
    record = 0.9 * np.sin(2 * np.pi * SIGNAL_BIN * np.arange(N) / N) + tone(3 * SIGNAL_BIN, 0.9 * 10 ** (-72 / 20)) + 0.25
    result = spectrum.figures(record)
    assert result["signal_bin"] == SIGNAL_BIN
    assert result["sfdr_db"] == pytest.approx(72, abs=0.5)
    assert result["sndr_db"] == pytest.approx(72, abs=0.5)


def test_doubled_harmonic_is_6_db_worse():
    clean = tone(SIGNAL_BIN, 1.0) + tone(55, 10 ** (-72 / 20))
    doubled = tone(SIGNAL_BIN, 1.0) + tone(55, 2 * 10 ** (-72 / 20))
    assert spectrum.figures(doubled)["sfdr_db"] == pytest.approx(66, abs=0.5)
    assert spectrum.figures(clean)["sfdr_db"] - spectrum.figures(doubled)["sfdr_db"] == pytest.approx(6.02, abs=0.1)


def test_signal_and_spur_are_not_swapped():
    # a spur larger than the signal tone makes the spur the signal; the figure stays positive
    result = spectrum.figures(tone(SIGNAL_BIN, 10 ** (-70 / 20)) + tone(20, 1.0))
    assert result["signal_bin"] == 20
    assert result["sfdr_db"] == pytest.approx(70, abs=0.5)


def test_sign_of_input_does_not_matter():
    record = tone(SIGNAL_BIN, 1.0) + tone(55, 10 ** (-75 / 20))
    assert spectrum.figures(-record)["sfdr_db"] == pytest.approx(spectrum.figures(record)["sfdr_db"], abs=1e-9)
    assert spectrum.figures(record)["sfdr_db"] == pytest.approx(75, abs=0.5)


def test_noise_sets_sndr():
    rng = np.random.default_rng(7)
    noise = rng.standard_normal(N)
    noise *= 1e-3 / noise.std()
    result = spectrum.figures(tone(SIGNAL_BIN, 1.0) + noise)
    # signal power 0.5 against 1e-6
    assert result["sndr_db"] == pytest.approx(10 * np.log10(0.5 / 1e-6), abs=0.5)
    assert result["sfdr_db"] > result["sndr_db"]


# the worst spur wins in either order

@pytest.mark.parametrize("low, high", [(-70, -80), (-80, -70)])
def test_largest_spur_wins(low, high):
    record = tone(SIGNAL_BIN, 1.0) + tone(9, 10 ** (low / 20)) + tone(40, 10 ** (high / 20))
    assert spectrum.figures(record)["sfdr_db"] == pytest.approx(70, abs=0.5)


# the command line

def test_command_prints_figures(tmp_path):
    path = write(tmp_path / "samples.txt", tone(SIGNAL_BIN, 0.8) + tone(55, 0.8 * 10 ** (-68 / 20)))
    result = run(path)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout, "sfdr_db") == pytest.approx(68, abs=0.5)
    assert printed(result.stdout, "signal_bin") == SIGNAL_BIN


def test_header_is_optional(tmp_path):
    path = write(tmp_path / "samples.txt", tone(SIGNAL_BIN, 0.8) + tone(55, 0.8e-4), header=False)
    assert run(path).returncode == 0


# bad input fails

def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "nothing.txt")
    assert result.returncode != 0
    assert "error" in result.stderr


@pytest.mark.parametrize("text", [
    "",
    "index sample\n",
    "index sample\n0 1.0\n1 oops\n",
    "index sample\n" + "".join(f"{i} 0.5 7\n" for i in range(N)),
    "index sample\n" + "".join(f"{i + 1} {np.sin(i):.6f}\n" for i in range(N)),
    "index sample\n" + "".join(f"{i} {np.sin(i):.6f}\n" for i in range(N - 1)),
    "index sample\n" + "".join(f"{i} {'nan' if i == 5 else np.sin(i)}\n" for i in range(N)),
    "index sample\n" + "".join(f"{i} 0.25\n" for i in range(N)),
])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "samples.txt"
    path.write_text(text)
    result = run(path)
    assert result.returncode != 0
    assert "error" in result.stderr
