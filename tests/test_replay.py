import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import replay  # noqa: E402

VDD = 1.8
PERIOD = 62.5e-9
STEP = 0.1e-9


def make(target):
    subprocess.run(["make", "-s", target], cwd=ROOT, check=True)


def square(time, first_rise):
    phase = (time - first_rise) % PERIOD
    return VDD if time >= first_rise and phase < PERIOD / 2 else 0.0


def waves(decide_a=+1, decide_b=-1, drop=None):
    """Logic inputs of a run in which every strobe of A decides decide_a and of B decide_b.
    The comparator output rises 5 ns after each falling clock edge and falls 0.5 ns after the
    next rising one, as the smoke deck's comparator does. drop removes A's pulse in that cycle."""
    times = [index * STEP for index in range(int(2.5e-6 / STEP))]
    columns = {name: [] for name in replay.INPUTS}
    for time in times:
        clock = square(time, 10e-9)
        cycle_start = 10e-9 + ((time - 10e-9) // PERIOD) * PERIOD
        strobe = cycle_start + PERIOD / 2 + 5e-9
        cycle = int((time - 10e-9) // PERIOD)
        deciding = time > 110e-9 and (time >= strobe or time < cycle_start + 0.5e-9)
        if time < cycle_start + 0.5e-9:
            cycle -= 1
        columns["clk"].append(clock)
        columns["rst_n"].append(VDD if time > 100e-9 else 0.0)
        columns["cal_en"].append(0.0)
        pulse = VDD if deciding else 0.0
        pulse_a = 0.0 if cycle == drop else pulse
        columns["dpa"].append(pulse_a if decide_a > 0 else 0.0)
        columns["dna"].append(pulse_a if decide_a < 0 else 0.0)
        columns["dpb"].append(pulse if decide_b > 0 else 0.0)
        columns["dnb"].append(pulse if decide_b < 0 else 0.0)
    return {name: (times, column) for name, column in columns.items()}


def saved_from(printed, times):
    """codes.txt contents whose every field agrees with the replay's own dout values."""
    def volts(word, low, count):
        return [VDD * ((word >> (low + bit)) & 1) for bit in range(count)]
    return {
        "vdd": [VDD],
        "times": times,
        "code_a": volts(printed["code"], replay.CODE_A, 16),
        "code_b": volts(printed["code"], replay.CODE_B, 16),
        "shift_first": volts(printed["shift_first"], replay.HI_A + 13, 6),
        "shift_second": volts(printed["shift_second"], replay.HI_A + 13, 6),
        "steps_a_hi": volts(printed["steps"], replay.HI_A, 12),
        "steps_a_lo": volts(printed["steps"], replay.LO_A, 12),
        "steps_b_hi": volts(printed["steps"], replay.HI_B, 12),
        "steps_b_lo": volts(printed["steps"], replay.LO_B, 12),
    }


TIMES = [2.2e-6, 0.5e-6, 1.5e-6, 2.16e-6]


@pytest.fixture(scope="module")
def bench():
    make("replay")
    return replay.BENCH


def known_steps(decide_a, decide_b):
    high_a, high_b = int(decide_a > 0), int(decide_b > 0)
    saved = {"vdd": [VDD], "times": TIMES}
    for half, high in (("a", high_a), ("b", high_b)):
        saved[f"steps_{half}_hi"] = [VDD * high] * 12
        saved[f"steps_{half}_lo"] = [VDD * (1 - high)] * 12
    return saved


# known answers

def test_bridge_edges_and_delays():
    times = [0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9, 6e-9]
    volts = [0, 0.8, 1.1, 1.8, 0.9, 0.7, 0]
    # up at the first point at or above 1.08 V, down at the first at or below 0.72 V
    assert replay.bridge_events(times, volts, VDD) == [(2e-9 + 200e-12, 1), (5e-9 + 1e-12, 0)]


def test_bridge_holds_between_thresholds():
    times = [0, 1e-9, 2e-9, 3e-9]
    assert replay.bridge_events(times, [0, 1.0, 0.8, 1.0], VDD) == []
    assert replay.bridge_events(times, [1.8, 1.0, 0.8, 1.0], VDD) == [(0 + 200e-12, 1)]


def test_bridge_delays_match_the_testbench():
    text = (ROOT / "benches" / "chusplit_tb.inc").read_text()
    model = re.search(r"\.model tb_in adc_bridge\((.*)\)", text)[1]
    assert "in_low={0.4*vdd}" in model and "in_high={0.6*vdd}" in model
    assert "rise_delay=200p" in model and "fall_delay=1p" in model


@pytest.mark.parametrize("decide_a, decide_b", [(+1, -1), (-1, +1)])
def test_steps_follow_every_decision(bench, decide_a, decide_b):
    found = replay.replay(known_steps(decide_a, decide_b), waves(decide_a, decide_b), bench, fields=("steps",))
    assert found == []


def test_lost_decision_shows(bench):
    # A decides -1 throughout; with its dn_a pulse lost in cycle 25 (slot 3 of the second
    # conversion) that step takes its default of +1, so hi and lo of one step change
    printed = replay.run_bench(waves(-1, +1), TIMES, VDD, bench)
    saved = saved_from(printed, TIMES)
    assert replay.replay(saved, waves(-1, +1), bench) == []
    dropped = replay.replay(saved, waves(-1, +1, drop=25), bench, fields=("steps",))
    assert len(dropped) == 2, dropped


def test_flipped_bit_in_run_shows(bench):
    printed = replay.run_bench(waves(+1, -1), TIMES, VDD, bench)
    saved = saved_from(printed, TIMES)
    saved["steps_b_hi"][3] = VDD - saved["steps_b_hi"][3]
    found = replay.replay(saved, waves(+1, -1), bench)
    assert len(found) == 1 and f"dout bit {replay.HI_B + 3} at steps" in found[0]


# bad input

def test_garbled_waves_fail(tmp_path):
    path = tmp_path / "inputs.txt"
    path.write_text(" time v(clk) v(rst_n) v(cal_en) v(dpa) v(dna) v(dpb) v(dnb)\n 0 0 0 0 0 x 0 0\n")
    with pytest.raises(replay.ReplayError, match="not a number"):
        replay.read_waves(path)


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "inputs.txt"
    path.write_text(" time v(clk) v(rst_n)\n 0 0 0\n")
    with pytest.raises(replay.ReplayError, match="columns"):
        replay.read_waves(path)


def test_missing_run_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "replay.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 1 and "codes.txt" in result.stderr
