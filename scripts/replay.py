#!/usr/bin/env python3
"""Replay a convert run's logic inputs into the RTL alone and compare its drive and codes."""

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import codes  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "build" / "replay" / "logic_replay.vvp"

# the adc_bridge of benches/chusplit_tb.inc: thresholds as shares of vdd, delays in s
IN_LOW = 0.4
IN_HIGH = 0.6
RISE_DELAY = 200e-12
FALL_DELAY = 1e-12
INPUTS = ("clk", "rst_n", "cal_en", "dpa", "dna", "dpb", "dnb")   # din[0] to din[6]

# fields of the wrapper's dout
HI_A, LO_A, HI_B, LO_B = 2, 21, 40, 59
CODE_A, CODE_B = 92, 108


SAMPLES = ("code", "shift_first", "shift_second", "steps")


class ReplayError(Exception):
    pass


def read_waves(path):
    """{name: (times, volts)} from ngspice's wrdata with one scale and vector names."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ReplayError(f"{path}: {error}") from None
    if not lines:
        raise ReplayError(f"{path}: empty")
    names = [re.sub(r"^v\((.*)\)$", r"\1", word) for word in lines[0].split()[1:]]
    if names != list(INPUTS):
        raise ReplayError(f"{path}: columns {names}, not {list(INPUTS)}")
    times, columns = [], [[] for _ in names]
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names) + 1:
            raise ReplayError(f"{path}:{number}: {len(words)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ReplayError(f"{path}:{number}: not a number") from None
        times.append(values[0])
        for column, value in zip(columns, values[1:]):
            column.append(value)
    return {name: (times, column) for name, column in zip(names, columns)}


def bridge_events(times, volts, vdd):
    """[(time, level)] as the adc_bridge gives them: a level changes at the first time point past
    its threshold, plus the bridge's delay. Between the thresholds the last level holds, and the
    run starts at 0."""
    level = 0
    found = []
    for time, volt in zip(times, volts):
        if level == 0 and volt >= IN_HIGH * vdd:
            level = 1
            found.append((time + RISE_DELAY, 1))
        elif level == 1 and volt <= IN_LOW * vdd:
            level = 0
            found.append((time + FALL_DELAY, 0))
    return found


def expected(saved, vdd, fields):
    """{sample name: {dout bit: level}} that the transistor run saw at each sample time."""
    def levels(name, count):
        return codes.bits(codes.field(saved, name, count), vdd, name)

    found = {}
    if "steps" in fields:
        steps = {}
        for offset, name in ((HI_A, "steps_a_hi"), (LO_A, "steps_a_lo"), (HI_B, "steps_b_hi"), (LO_B, "steps_b_lo")):
            for step, level in enumerate(levels(name, codes.DRIVEN_STEPS)):
                steps[offset + step] = level
        found["steps"] = steps
    if "code" in fields:
        code = {CODE_A + bit: level for bit, level in enumerate(levels("code_a", codes.CODE_BITS))}
        code.update({CODE_B + bit: level for bit, level in enumerate(levels("code_b", codes.CODE_BITS))})
        found["code"] = code
    for name in ("shift_first", "shift_second"):
        if name in fields:
            found[name] = {HI_A + 13 + bit: level for bit, level in enumerate(levels(name, codes.SHIFT_BITS))}
    return found


def run_bench(waves, sample_times, vdd, bench=BENCH):
    """{sample name: dout} of the RTL alone, fed the bridge events of waves."""
    times = dict(zip(SAMPLES, sample_times))
    events = sorted((time, index, level) for index, name in enumerate(INPUTS)
                    for time, level in bridge_events(*waves[name], vdd))
    if not Path(bench).exists():
        raise ReplayError(f"{bench} is not built (make replay)")
    with tempfile.TemporaryDirectory() as work:
        events_path = Path(work) / "events.txt"
        samples_path = Path(work) / "samples.txt"
        events_path.write_text("".join(f"{time * 1e12:.3f} {index} {level}\n" for time, index, level in events))
        samples_path.write_text("".join(f"{time * 1e12:.3f} {name}\n" for name, time in sorted(times.items(), key=lambda item: item[1])))
        result = subprocess.run(["vvp", "-n", str(bench), f"+events={events_path}", f"+samples={samples_path}"],
                                capture_output=True, text=True)
    printed = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if words and words[0] == "error:":
            raise ReplayError(f"replay bench: {line}")
        if len(words) == 2 and words[0] in times:
            printed[words[0]] = int(words[1], 16)
    if result.returncode != 0 or "done" not in result.stdout.split() or set(printed) != set(times):
        raise ReplayError(f"replay bench did not finish: {result.stdout[-300:]} {result.stderr[-300:]}")
    return printed


def replay(saved, waves, bench=BENCH, fields=SAMPLES):
    """Differences between the RTL alone and the transistor run, as sentences."""
    vdd = codes.field(saved, "vdd", 1)[0]
    printed = run_bench(waves, codes.field(saved, "times", 4), vdd, bench)
    differences = []
    for name, bits in expected(saved, vdd, fields).items():
        for bit, level in sorted(bits.items()):
            if (printed[name] >> bit) & 1 != level:
                differences.append(f"dout bit {bit} at {name} is {1 - level} in the RTL alone, {level} in the transistor run")
    return differences


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a convert run folder with codes.txt and inputs.txt")
    args = parser.parse_args(argv)
    folder = Path(args.run)
    try:
        differences = replay(codes.read(folder / "codes.txt"), read_waves(folder / "inputs.txt"))
    except (ReplayError, codes.CodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for difference in differences:
        print(f"replay: {difference}", file=sys.stderr)
    print(f"replay_differences = {len(differences)}")
    return 1 if differences else 0


if __name__ == "__main__":
    sys.exit(main())
