import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import weights  # noqa: E402

CASES = ROOT / "tests" / "cases"
AREA_ONLY = (1e-15, 0.0)   # 1 fF/um2 and no edge growth, so C = w * l


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "weights.py"), *args], capture_output=True, text=True)


# known answers

def test_small_table_weights():
    table = weights.load(CASES / "weights_small.toml")
    values = weights.weights(table, 0.0, AREA_ONLY)
    assert values[:4] == pytest.approx([256, 128, 128, 16])
    assert values[4] == pytest.approx(512 * 48 / 512 * 8 / (8 + 176))
    loaded = weights.weights(table, 0.25, AREA_ONLY)
    assert loaded[4] == pytest.approx(512 * 48 / 512 * 8 / (8 + 176 * 1.25))
    assert loaded[0] == values[0]


def test_redundancy_known():
    steps = [8, 4, 2, 1]
    assert weights.redundancy(steps, [0, 1, 2, 3]) == [0, 0, 0, 0]
    assert weights.redundancy(steps, [1, 0, 2, 3]) == [8, -4, 0, 0]


def test_shift_levels_binary():
    levels = weights.shift_levels([0.5, 1, 2])
    assert levels == [-3.5, -2.5, -1.5, -0.5, 0.5, 1.5, 2.5, 3.5]


def test_kit_values():
    ca, dw = weights.kit_mim("nom")
    assert ca == pytest.approx(2e-15)
    assert dw == pytest.approx(0.15)
    high = weights.kit_mim("high")
    assert high[0] > ca and high[1] > dw


# the product table

def test_product_table_meets_conditions():
    table = weights.load(ROOT / "spice" / "weights.toml")
    for parasitic in weights.PARASITIC_ENDS:
        assert weights.check(table, parasitic) == []
    result = run("check", str(ROOT / "spice" / "weights.toml"))
    assert result.returncode == 0, result.stdout
    assert "meets every condition" in result.stdout


def test_product_msb_weights_exact():
    table = weights.load(ROOT / "spice" / "weights.toml")
    values = weights.weights(table, 0.0)
    assert values[:8] == pytest.approx([224, 128, 80, 48, 32, 24, 16, 8], abs=1e-6)


def test_generated_package_is_current():
    table = weights.load(ROOT / "spice" / "weights.toml")
    committed = (ROOT / "rtl" / "chusplit_weights_pkg.sv").read_text()
    assert committed == weights.package(table, "spice/weights.toml")


# failing tables

def test_failing_table_fails():
    result = run("check", str(CASES / "weights_fail.toml"))
    assert result.returncode == 1
    assert "code step" in result.stdout
    assert "order b slot 1 (step 0)" in result.stdout


def test_code_step_worst_of_both_orders():
    table = weights.load(ROOT / "spice" / "weights.toml")
    last_big = [0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 12, 11]
    last_small = list(range(13))
    for first, second in ((last_big, last_small), (last_small, last_big)):
        table["orders"] = {"a": first, "b": second}
        failures = weights.check(table, 0.0)
        assert any("code step 1.9" in failure for failure in failures), failures


def test_shift_step_multiple_of_code_step():
    table = weights.load(ROOT / "spice" / "weights.toml")
    smallest = table["element"][-1]
    assert smallest["name"] == "s5"
    smallest["half"] = {"H": 1}
    failures = weights.check(table, 0.0)
    assert any("a multiple" in failure for failure in failures), failures


def test_mixed_units_fail_at_cap_corner():
    # 4.15 x 2 um units against 2 x 2 um halves: the H-based weights move about 2%
    result = run("check", str(CASES / "weights_mixed_units.toml"))
    assert result.returncode == 1
    assert "cap low" in result.stdout
    drift, corner = weights.corner_drift(weights.load(CASES / "weights_mixed_units.toml"), 0.25)
    assert corner == "low" and drift == pytest.approx(0.92, abs=0.02)


def test_corner_drift_known():
    table = weights.load(ROOT / "spice" / "weights.toml")
    same = {"nom": AREA_ONLY, "low": AREA_ONLY, "high": AREA_ONLY}
    assert weights.corner_drift(table, 0.0, same) == (0.0, "nom")
    # all H but the T capacitors, so only the bridge and s5 move
    drift, _ = weights.corner_drift(table, 0.0)
    assert 0.01 < drift < 0.1


def test_too_few_shift_levels():
    table = weights.load(ROOT / "spice" / "weights.toml")
    table["element"] = table["element"][:-1]
    failures = weights.check(table, 0.0)
    assert any("32 shift levels" in failure for failure in failures), failures


# bad input

def test_missing_file_fails(tmp_path):
    result = run("check", str(tmp_path / "absent.toml"))
    assert result.returncode == 2


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[caps\nU = 4")
    assert run("check", str(garbled)).returncode == 2


def test_small_cap_refused(tmp_path):
    text = (ROOT / "spice" / "weights.toml").read_text().replace("H = [2.0, 2.0]", "H = [1.0, 2.0]")
    small = tmp_path / "small.toml"
    small.write_text(text)
    result = run("check", str(small))
    assert result.returncode == 2
    assert "at least 2.0" in result.stderr


# benches that carry numbers of the table

def test_bench_constants_follow_table():
    table = weights.load(ROOT / "spice" / "weights.toml")
    sampling = [element for element in table["element"] if element.get("sampling")]
    halves = [element["half"].get("H", 0) for element in sampling]
    assert all(set(element["half"]) == {"H"} for element in sampling)

    noise = (ROOT / "benches" / "noise.sp").read_text()
    for side in ("pa", "na"):
        found = [int(weight) for weight in re.findall(rf"(\d+)\*\(v\(xtrack_core\.{side}\d\)", noise)]
        assert found == halves
    assert re.search(rf"\)/{2 * sum(halves)}\b", noise)

    settle = (ROOT / "benches" / "settle.sp").read_text()
    largest = weights.weights(table, 0.0)[0]
    assert f"/ {round(largest)}\n" in settle and abs(largest - round(largest)) < 1e-9
