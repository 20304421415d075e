import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "codes.py"


def volts(number, count=16, vdd=1.8):
    """Pin voltages of a two's complement word, least significant bit first."""
    word = number & ((1 << count) - 1)
    return [vdd * ((word >> index) & 1) for index in range(count)]


HI_A, HI_B = 0b101100110101, 0b010011001110


def saved(tmp_path, code_a, code_b, first=0b101010, second=0b010110, vdd=1.8, skip=(), hi_a=HI_A, lo_a=None):
    lines = {
        "vdd": [vdd],
        "code_a": volts(round(code_a * 16), vdd=vdd),
        "code_b": volts(round(code_b * 16), vdd=vdd),
        "shift_first": volts(first, 6, vdd),
        "shift_second": volts(second, 6, vdd),
        "steps_a_hi": volts(hi_a, 12, vdd),
        "steps_a_lo": volts(~HI_A if lo_a is None else lo_a, 12, vdd),
        "steps_b_hi": volts(HI_B, 12, vdd),
        "steps_b_lo": volts(~HI_B, 12, vdd),
    }
    path = tmp_path / "codes.txt"
    path.write_text("".join(f"{name} " + " ".join(f"{value:.4f}" for value in values) + "\n"
                            for name, values in lines.items() if name not in skip))
    return path


def figures(path, vin):
    result = subprocess.run([sys.executable, str(SCRIPT), "convert", str(path), "--vin", str(vin)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}


def test_known_codes(tmp_path):
    # 0.6 V differential is 256 LSB
    found = figures(saved(tmp_path, 257.5, 254.25), 0.6)
    assert found["input_lsb"] == pytest.approx(256)
    assert found["code_a_lsb"] == 257.5
    assert found["code_b_lsb"] == 254.25
    assert found["halves_lsb"] == pytest.approx(3.25)
    assert found["error_pct_fs"] == pytest.approx(100 * 1.75 / 1024)


def test_negative_codes_and_worse_half_either_order(tmp_path):
    for code_a, code_b in ((-300.0, -310.5), (-310.5, -300.0)):
        found = figures(saved(tmp_path, code_a, code_b), -0.7)
        target = -0.7 / 2.4 * 1024
        assert found["input_lsb"] == pytest.approx(target)
        assert found["error_pct_fs"] == pytest.approx(100 * abs(-310.5 - target) / 1024)
        assert found["halves_lsb"] == pytest.approx(10.5)


def test_sign_of_input_matters(tmp_path):
    found = figures(saved(tmp_path, 200, 200), -200 * 2.4 / 1024)
    assert found["error_pct_fs"] == pytest.approx(100 * 400 / 1024)


def test_other_supply(tmp_path):
    found = figures(saved(tmp_path, 12.0625, 11.9375, vdd=1.62), 12 * 2.4 / 1024)
    assert found["code_a_lsb"] == 12.0625


def failing(path, vin=0.1):
    result = subprocess.run([sys.executable, str(SCRIPT), "convert", str(path), "--vin", str(vin)], capture_output=True, text=True)
    return result.returncode, result.stderr


def test_missing_file_fails(tmp_path):
    code, _ = failing(tmp_path / "absent.txt")
    assert code != 0


def test_missing_line_fails(tmp_path):
    code, message = failing(saved(tmp_path, 1, 1, skip=("code_b",)))
    assert code != 0 and "code_b" in message


def test_undecided_bit_fails(tmp_path):
    path = saved(tmp_path, 1, 1)
    path.write_text(path.read_text().replace("code_a 0.0000", "code_a 0.9000", 1))
    code, message = failing(path)
    assert code != 0 and "neither rail" in message


def test_garbled_number_fails(tmp_path):
    path = saved(tmp_path, 1, 1)
    path.write_text(path.read_text().replace("vdd 1.8000", "vdd 1.8x"))
    code, _ = failing(path)
    assert code != 0


def test_short_word_fails(tmp_path):
    path = saved(tmp_path, 1, 1)
    lines = path.read_text().splitlines()
    lines[1] = " ".join(lines[1].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    code, message = failing(path)
    assert code != 0 and "15 bits" in message


def test_unchanged_shift_fails(tmp_path):
    code, message = failing(saved(tmp_path, 1, 1, first=0b111000, second=0b111000))
    assert code != 0 and "shift" in message


def test_step_without_decision_fails(tmp_path):
    # step 2 of half A lost its hi
    code, message = failing(saved(tmp_path, 1, 1, hi_a=HI_A & ~(1 << 2) & 0xfff))
    assert code != 0 and "half A step 2 drives neither" in message


def test_step_with_both_decisions_fails(tmp_path):
    code, message = failing(saved(tmp_path, 1, 1, lo_a=(~HI_A & 0xfff) | (1 << 5)))
    assert code != 0 and "half A step 5 drives both" in message
