#!/usr/bin/env python3
"""One mismatch draw of the calibrate row: characterise both halves, train, measure.

The command of the calibrate bench. The run's header carries its corner and mismatch
draw; the blocks of both halves are characterised on transistors, and the real-number
model around the RTL trains the LMS and records a -1 dBFS sine before and after.
"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterise  # noqa: E402
import sndr  # noqa: E402

MODEL = characterise.MODEL
TRAINING_CONVERSIONS = 250000


class BenchError(Exception):
    pass


def train(parameters, directory, seed, model=MODEL, conversions=TRAINING_CONVERSIONS):
    if not Path(model).exists():
        raise BenchError(f"{model} is not built (make model)")
    command = [str(model), "+mode=calibrate", f"+params={parameters}", f"+seed={seed}",
               f"+train={conversions}", "+before=sine_before.txt", "+after=sine_after.txt",
               "+registers=registers.txt", "+verilator+quiet"]
    with open(Path(directory) / "model.log", "w") as log:
        status = subprocess.run(command, cwd=directory, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise BenchError(f"the model failed (exit {status}), see model.log")
    return {name: sndr.sndr(sndr.read(Path(directory) / f"sine_{name}.txt")["dout"])["sndr_db"]
            for name in ("before", "after")}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("directory")
    args = parser.parse_args(argv)
    directory = Path(args.directory)
    try:
        header, netlist, vref = characterise.run_variables()
        # a run without mismatch has no seed of its own; its model noise takes seed 1
        try:
            seed = int(os.environ.get("SIGNOFF_SEED") or 1)
        except ValueError:
            raise BenchError(f"SIGNOFF_SEED is not a number: {os.environ['SIGNOFF_SEED']}") from None
        values = characterise.characterise(directory, header, netlist, vref)
        parameters = directory / "model_parameters.txt"
        characterise.write_parameters(parameters, values, f"{os.environ.get('SIGNOFF_CORNER')} corner, seed {seed}")
        result = train(parameters.name, directory, seed)
    except (BenchError, characterise.CharacteriseError, sndr.RecordError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for half in characterise.HALVES:
        entry = values[half]
        print(f"offset_{half}_lsb = {entry['offset']:.6g}")
        print(f"noise_{half}_lsb = {(entry['comparator_noise'] ** 2 + entry['sampling_noise'] ** 2) ** 0.5:.6g}")
    print(f"sndr_before_db = {result['before']:.3f}")
    print(f"sndr_db = {result['after']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
