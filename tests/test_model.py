"""Real-number model around the logic: agreement, quantization, calibration endings and the logic bench."""
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BINARY = ROOT / "build" / "model" / "obj" / "Vchusplit_model_bench"
NOMINAL = CASES / "model_nominal.txt"
DRAW = CASES / "model_draw2.txt"
sys.path.insert(0, str(ROOT / "scripts"))
import sndr  # noqa: E402

LSB_V = 2.4 / 1024
LEVELS_V = [-1.15, -0.83, -0.51, -0.17, 0.13, 0.47, 0.79, 1.13]
TRAIN = 250000
MAX_ENDING_LOSS_DB = 0.5


@pytest.fixture(scope="module")
def binary():
    result = subprocess.run(["make", "model"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, f"make model failed:\n{result.stdout[-3000:]}\n{result.stderr[-3000:]}"
    assert BINARY.exists()
    return BINARY


def run(binary, *options, cwd=None, check=True):
    result = subprocess.run([str(binary), "+verilator+quiet", *options], cwd=cwd, capture_output=True, text=True)
    if check:
        assert result.returncode == 0, f"model failed:\n{result.stdout[-3000:]}\n{result.stderr[-3000:]}"
    return result


def printed(output, name):
    values = re.findall(rf"^{name} = (\S+)$", output, re.M)
    assert len(values) == 1, f"{name} printed {len(values)} times:\n{output[-2000:]}"
    return float(values[0])


def parameter_text(offset=(0.0, 0.0), step0=(224.0, 224.0)):
    """The nominal file with other offsets or first-step weights."""
    text = NOMINAL.read_text()
    halves = text.split("half ")
    for index, half in enumerate(halves[1:], 1):
        half = re.sub(r"^offset .*$", f"offset {offset[index - 1]}", half, flags=re.M)
        half = re.sub(r"^step 224\.0+ ", f"step {step0[index - 1]} ", half, flags=re.M)
        halves[index] = half
    return "half ".join(halves)


def agree(binary, parameters, vin):
    output = run(binary, "+mode=agree", f"+params={parameters}", f"+vin={vin}").stdout
    return printed(output, "code_a"), printed(output, "code_b")


# Parameter file

@pytest.mark.parametrize("damage", ["missing", "number", "count", "half", "key", "repeat", "order", "negative"])
def test_bad_parameter_file_stops_the_model(binary, tmp_path, damage):
    text = NOMINAL.read_text()
    if damage == "number":
        text = text.replace("step 224.0000000000000000", "step 224.0x", 1)
    elif damage == "count":
        text = text.replace("shift 8.0000000000000000 ", "shift ", 1)
    elif damage == "half":
        text = text[:text.index("half b")]
    elif damage == "key":
        text = text.replace("sampling_noise", "sample_noise", 1)
    elif damage == "repeat":
        text = text.replace("offset 0.000000", "offset 0.000000\noffset 1.0", 1)
    elif damage == "order":
        text = text.replace("half a\n", "", 1)
    elif damage == "negative":
        text = text.replace("comparator_noise 0.000000", "comparator_noise -0.1", 1)
    path = tmp_path / "parameters.txt"
    if damage != "missing":
        path.write_text(text)
    result = run(binary, "+mode=agree", f"+params={path}", "+vin=0.47", check=False)
    assert result.returncode != 0
    assert "code_a" not in result.stdout
    assert "error:" in result.stdout


def test_unknown_mode_and_ending_stop_the_model(binary, tmp_path):
    for options in (["+mode=convert"], ["+mode=calibrate", "+ending=ramp"], ["+mode=agree"]):
        result = run(binary, f"+params={NOMINAL}", *options, cwd=tmp_path, check=False)
        assert result.returncode != 0, options
        assert "error:" in result.stdout


# Agree mode

def test_nominal_codes_land_on_their_input(binary):
    codes = {vin: agree(binary, NOMINAL, vin) for vin in LEVELS_V}
    for vin, (code_a, code_b) in codes.items():
        target = vin / LSB_V
        # half a code step of 0.92 LSB, and the codes' 1/16 LSB
        assert abs(code_a - target) <= 0.5, (vin, code_a)
        assert abs(code_b - target) <= 0.5, (vin, code_b)
    # the shift puts the halves on different grids
    assert any(code_a != code_b for code_a, code_b in codes.values())


def test_agree_is_noiseless(binary, tmp_path):
    noisy = tmp_path / "noisy.txt"
    noisy.write_text(NOMINAL.read_text().replace("comparator_noise 0.000000", "comparator_noise 5.0")
                     .replace("sampling_noise 0.000000", "sampling_noise 5.0"))
    assert agree(binary, noisy, 0.47) == agree(binary, NOMINAL, 0.47)


def test_offset_moves_the_code_down(binary, tmp_path):
    # dp when the residue exceeds the offset, so a positive offset lowers the code
    path = tmp_path / "offset.txt"
    path.write_text(parameter_text(offset=(3.0, -2.0)))
    for vin in (-0.51, 0.47):
        code_a, code_b = agree(binary, path, vin)
        target = vin / LSB_V
        assert abs(code_a - (target - 3.0)) <= 0.5, (vin, code_a)
        assert abs(code_b - (target + 2.0)) <= 0.5, (vin, code_b)


def test_true_weight_enters_the_residue(binary, tmp_path):
    # a first step 2 LSB heavier than its nominal weight: a positive input decides it high,
    # the DAC takes 226 LSB away, and the code (with 224) reads 2 LSB low; negative inputs 2 LSB high
    path = tmp_path / "weight.txt"
    path.write_text(parameter_text(step0=(226.0, 224.0)))
    for vin in (-0.51, 0.47):
        code_a, code_b = agree(binary, path, vin)
        target = vin / LSB_V
        expected = target - 2.0 if vin > 0 else target + 2.0
        assert abs(code_a - expected) <= 0.5, (vin, code_a)
        assert abs(code_b - target) <= 0.5, (vin, code_b)


# Quantization, review case 1

def test_quantization_noise_per_half_and_in_the_average(binary, tmp_path):
    run(binary, "+mode=calibrate", f"+params={NOMINAL}", "+train=0", "+record_cycles=1", "+record_points=8192",
        cwd=tmp_path)
    record = sndr.read(tmp_path / "sine_before.txt")
    rms = {name: float(np.sqrt(np.mean((record[name] - record["vin"]) ** 2))) for name in ("code_a", "code_b", "dout")}
    print(f"quantization rms (LSB): {rms}")
    # a half: code step 2 x 0.462 LSB over sqrt(12) = 0.267
    for name in ("code_a", "code_b"):
        assert 0.20 <= rms[name] <= 0.34, rms
    # the average: interleaved grids, plus dout's own 0.25 LSB rounding
    assert 0.12 <= rms["dout"] <= 0.23, rms
    assert rms["dout"] < 0.8 * min(rms["code_a"], rms["code_b"]), rms


# Repeatability

def test_same_seed_same_records(binary, tmp_path):
    records = []
    for index, seed in enumerate((3, 3, 4)):
        folder = tmp_path / str(index)
        folder.mkdir()
        run(binary, "+mode=calibrate", f"+params={DRAW}", f"+seed={seed}", "+train=3000", "+record_points=256",
            "+record_cycles=31", cwd=folder)
        records.append((folder / "sine_after.txt").read_text().split("\n", 2)[2])
    assert records[0] == records[1]
    assert records[0] != records[2]


# Calibration and its endings, review cases 5, 6, 11 and 12

ENDINGS = {
    "dc": 200000,
    "overrange": 50000,
    "alternate": 50000,
    "locked": 50000,
    "clipping": 50000,
}


def calibrate(binary, folder, *options):
    folder.mkdir(parents=True, exist_ok=True)
    run(binary, "+mode=calibrate", f"+params={DRAW}", "+seed=1", f"+train={TRAIN}", *options, cwd=folder)
    return {name: sndr.sndr(sndr.read(folder / f"sine_{name}.txt")["dout"])["sndr_db"] for name in ("before", "after")}


@pytest.fixture(scope="module")
def trainings(binary, tmp_path_factory):
    """The draw trained alone and with each ending, two runs at a time."""
    root = tmp_path_factory.mktemp("trainings")
    jobs = {"none": []}
    jobs.update({name: [f"+ending={name}", f"+ending_conversions={count}"] for name, count in ENDINGS.items()})
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(calibrate, binary, root / name, *options) for name, options in jobs.items()}
        results = {name: future.result() for name, future in futures.items()}
    print("frozen SNDR (dB): " + ", ".join(f"{name} {result['after']:.2f}" for name, result in results.items()))
    return results


def test_calibration_lifts_the_draw(trainings):
    before, after = trainings["none"]["before"], trainings["none"]["after"]
    assert after >= 58.0, trainings["none"]
    assert after >= before + 3.0, trainings["none"]


@pytest.mark.parametrize("ending", list(ENDINGS))
def test_ending_costs_at_most_half_a_db(trainings, ending):
    loss = trainings["none"]["after"] - trainings[ending]["after"]
    print(f"{ending}: frozen SNDR loss {loss:.2f} dB")
    assert loss <= MAX_ENDING_LOSS_DB, f"{ending} ending costs {loss:.2f} dB"


# Logic bench

def test_logic_bench_passes_on_a_draw(binary, tmp_path):
    output = run(binary, "+mode=logic", f"+params={DRAW}", "+seed=1", cwd=tmp_path).stdout
    assert printed(output, "failures") == 0, output[-3000:]
    assert printed(output, "adapting_conversions") >= 1000


# Parameter files

def draw_script(*args):
    return subprocess.run([sys.executable, "scripts/model_draw.py", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)


def test_nominal_file_holds_the_logic_weights(tmp_path):
    package = (ROOT / "rtl" / "chusplit_weights_pkg.sv").read_text()
    tables = {}
    for name in ("NOMINAL_STEP", "NOMINAL_SHIFT"):
        found = re.search(rf"{name} = \{{([^}}]*)\}};", package)
        tables[name] = [int(word.strip().removeprefix("32'd")) / 65536 for word in reversed(found.group(1).split(","))]
    text = NOMINAL.read_text()
    steps = [[float(word) for word in line.split()[1:]] for line in text.splitlines() if line.startswith("step ")]
    shifts = [[float(word) for word in line.split()[1:]] for line in text.splitlines() if line.startswith("shift ")]
    assert steps == [tables["NOMINAL_STEP"]] * 2
    assert shifts == [tables["NOMINAL_SHIFT"]] * 2


@pytest.mark.parametrize("name, options", [
    ("model_nominal.txt", []),
    ("model_draw1.txt", ["--seed", "1"]),
    ("model_draw2.txt", ["--seed", "2", "--parasitic", "0.12"]),
])
def test_committed_parameter_files_come_from_the_script(tmp_path, name, options):
    result = draw_script("spice/weights.toml", tmp_path / name, *options)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / name).read_text() == (CASES / name).read_text()


def test_draw_spread_follows_the_unit_sigma(tmp_path):
    # element d7 is two units a side and two sides: sigma 0.47 % / sqrt(4 um2) / sqrt(4) of its
    # weight, with a little more from the sampled capacitance it is divided by
    import model_draw
    import weights
    table = weights.load(ROOT / "spice" / "weights.toml")
    mim = weights.kit_mim()
    nominal = weights.weights(table, table["bridge"]["lsb_parasitic"], mim)[7]
    values = [model_draw.drawn_halves(table, mim, seed, table["bridge"]["lsb_parasitic"])[0]["step"][7]
              for seed in range(300)]
    spread = float(np.std(np.array(values) / nominal))
    expected = 0.0047 / 2 / 2
    assert expected * 0.8 <= spread <= expected * 1.3, spread

