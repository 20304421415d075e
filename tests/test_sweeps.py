import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import sweeps  # noqa: E402

SCRIPT = ROOT / "scripts" / "sweeps.py"

CONFIG = """
kind = "models"
kit = "sky130"
[[corner]]
name = "cold"
process = "ss"
vdd = 1.98
temp = -40
[[corner]]
name = "hot"
process = "ff"
vdd = 1.62
temp = 105
res = "low"
cap = "low"
[[spec]]
name = "convert"
figure = "convert.error_pct_fs"
max = 1.0
unit = "% FS"
at = {vin = [-1.15, 1.13]}
[[spec]]
name = "sample"
figure = "sample.sfdr_db"
min = 68
unit = "dB"
"""

HEADER = "row,where,value,unit,netlist\n"


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


@pytest.fixture
def config(tmp_path):
    path = tmp_path / "crossings.toml"
    path.write_text(CONFIG)
    return path


def spec_folder(tmp_path, text):
    folder = tmp_path / "spec"
    folder.mkdir()
    (folder / "values.csv").write_text(text)
    return folder


def table_row(text, label):
    return next(line for line in text.splitlines() if line.startswith(f"| {label}"))


def test_crossings_known_table(tmp_path, config):
    folder = spec_folder(tmp_path, HEADER + "\n".join([
        "convert,cold vin=-1.15,0.0326,% FS,schematic",
        "convert,hot vin=-1.15,3.28,% FS,schematic",
        "convert,cold vin=1.13,0.02,% FS,schematic",
        "convert,hot vin=1.13,0.5,% FS,schematic",
        "sample,cold,93.7,dB,schematic",
        "sample,hot,25.2,dB,schematic",
    ]) + "\n")
    out = tmp_path / "table.md"
    result = run("crossings", folder, out, "--config", config, "--source", "run X")
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "run X" in text
    assert table_row(text, "convert (% FS) at -1.15 V") == "| convert (% FS) at -1.15 V | at most 1 | 0.0326 | 3.28 (miss) |"
    assert table_row(text, "sample (dB)") == "| sample (dB) | at least 68 | 93.7 | 25.2 (miss) |"
    assert "| hot | ff | 1.62 | 105 | low, low |" in text
    assert "2 misses" in result.stdout


@pytest.mark.parametrize("low, high", [(67.9, 68.1), (68.1, 67.9)])
def test_crossings_min_limit_both_orders(tmp_path, config, low, high):
    values = [("sample", "cold", "", low, "dB", "schematic"), ("sample", "hot", "", high, "dB", "schematic")]
    text, misses, absent = sweeps.crossings_table(sweeps.load_config(config), values, "run")
    assert misses == 1 and absent == 4
    row = table_row(text, "sample (dB)")
    assert f"{min(low, high):.4g} (miss)" in row and f"| {max(low, high):.4g} " in row + " "


def test_missing_value_shows_and_fails(tmp_path, config):
    folder = spec_folder(tmp_path, HEADER + "sample,cold,93.7,dB,schematic\n")
    out = tmp_path / "table.md"
    result = run("crossings", folder, out, "--config", config)
    assert result.returncode == 1
    assert "no value" in table_row(out.read_text(), "sample (dB)")


def test_garbled_values_fail(tmp_path, config):
    folder = spec_folder(tmp_path, HEADER + "sample,cold,ninety,dB,schematic\n")
    assert run("crossings", folder, tmp_path / "t.md", "--config", config).returncode == 2


def test_unknown_row_fails(tmp_path, config):
    folder = spec_folder(tmp_path, HEADER + "power,cold,100,uW,schematic\n")
    assert run("crossings", folder, tmp_path / "t.md", "--config", config).returncode == 2


def test_missing_folder_fails(tmp_path, config):
    assert run("crossings", tmp_path / "absent", tmp_path / "t.md", "--config", config).returncode == 2


def mismatch_run(spec, name, seed, figures):
    folder = spec / "convert" / name
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("".join(f"{key} = {value}\n" for key, value in figures.items()))
    (folder / "run.sp").write_text(f"* run\n.option seed={seed}\n")


def test_mismatch_known_table(tmp_path):
    spec = tmp_path / "spec"
    mismatch_run(spec, "typical_vin_0.47_sample_2", 12, {"input_lsb": 200.5, "code_a_lsb": 201.0, "code_b_lsb": 199.25})
    mismatch_run(spec, "typical_vin_-0.51_sample_1", 11, {"input_lsb": -217.6, "code_a_lsb": -218.1, "code_b_lsb": -217.1})
    rows = sweeps.mismatch_rows(spec)
    assert [row[:3] for row in rows] == [(-0.51, 1, 11), (0.47, 2, 12)]
    text = sweeps.mismatch_table(rows, "run Y")
    assert "| 0.47 | 2 | 12 | 200.50 | +0.500 | -1.250 | -1.750 |" in text


def test_mismatch_missing_figure_fails(tmp_path):
    spec = tmp_path / "spec"
    mismatch_run(spec, "typical_vin_0.47_sample_1", 3, {"input_lsb": 200.5, "code_a_lsb": 201.0})
    assert run("mismatch", spec, tmp_path / "t.md").returncode == 2


def test_mismatch_no_runs_fails(tmp_path):
    (tmp_path / "spec" / "convert").mkdir(parents=True)
    assert run("mismatch", tmp_path / "spec", tmp_path / "t.md").returncode == 2
