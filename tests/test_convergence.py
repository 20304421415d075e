import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import convergence  # noqa: E402


def test_registers_read_the_adapting_count(tmp_path):
    path = tmp_path / "registers.txt"
    path.write_text("# registers\naddress name value true\n0 a_step0 223.9 223.8\n39 adapted 75521 -\n40 conversions 250001 -\n")
    found = convergence.registers(path)
    assert found["adapted"] == 75521 and found["conversions"] == 250001
    assert found["a_step0"] == pytest.approx(223.9)


def test_registers_fail_when_garbled_or_incomplete(tmp_path):
    path = tmp_path / "registers.txt"
    path.write_text("address name value true\n39 adapted many -\n")
    with pytest.raises(convergence.ConvergenceError):
        convergence.registers(path)
    path.write_text("address name value true\n40 conversions 10 -\n")
    with pytest.raises(convergence.ConvergenceError):
        convergence.registers(path)
