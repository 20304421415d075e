#!/usr/bin/env python3
"""Whole circuit on transistors at one DC level, and the model beside it.

The command of the convert bench. It runs benches/convert.sp with the run's header and
netlist, reads both halves' codes and replays the logic's inputs into the RTL, then
characterises this run's blocks and converts the same level on the real-number model,
noiseless, with each half's measured weights and trip point.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterise  # noqa: E402
import codes  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "convert.sp"
MODEL = characterise.MODEL
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def deck_lines(path):
    """The lines of a deck or include file, relative includes made absolute and $ROOT set.

    An include that names $ROOT (the testbench's d_cosim library) is inlined, because
    ngspice does not expand it.
    """
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and not Path(match.group(1)).is_absolute():
            included = (Path(path).parent / match.group(1)).resolve()
            if "$ROOT" in included.read_text():
                lines += deck_lines(included)
                continue
            line = f".include {included}"
        lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def parameter_names(lines):
    names = set()
    for line in lines:
        if re.match(r"^\.param\s", line, re.IGNORECASE):
            names.update(re.findall(r"(\w+)\s*=", line[len(".param"):]))
    return names


def run_deck(deck_path, directory, header, netlist):
    """The deck with the run's header and netlist after its title.

    A parameter that the header sets must not be set again by the deck, because the
    deck's own line would win.
    """
    lines = deck_lines(deck_path)
    clash = parameter_names(lines) & parameter_names(Path(header).read_text().splitlines())
    if clash:
        raise BenchError(f"{deck_path} sets {', '.join(sorted(clash))}, which the run's header sets")
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"
    characterise.run_deck(directory, "run", text)
    log_text = (Path(directory) / "run.log").read_text()
    if "failed to load simulation binary" in log_text:
        raise BenchError("d_cosim could not load the logic, see run.log")


def figures(text, names):
    """{name: value} of the lines 'name = number'; every name must be there once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BenchError(f"'{match.group(1)}' printed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"'{line.strip()}' is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no line for {', '.join(missing)}")
    return found


def model_codes(parameters, vin, model=MODEL):
    if not Path(model).exists():
        raise BenchError(f"{model} is not built (make model)")
    result = subprocess.run([str(model), "+mode=agree", f"+params={parameters}", f"+vin={vin}"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"the model failed (exit {result.returncode}): {result.stderr.strip()[-300:]}")
    return figures(result.stdout, ("code_a", "code_b"))


def model_error(transistor, model):
    """Worse half's code difference, model against transistors, in LSB."""
    return max(abs(model["code_a"] - transistor["code_a_lsb"]),
               abs(model["code_b"] - transistor["code_b_lsb"]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("directory")
    args = parser.parse_args(argv)
    directory = Path(args.directory)
    try:
        header, netlist, vref = characterise.run_variables()
        try:
            vin = float(os.environ["SIGNOFF_VIN"])
        except (KeyError, ValueError) as error:
            raise BenchError(f"no readable SIGNOFF_VIN ({error})") from None
        run_deck(DECK, directory, header, netlist)
        transistor = codes.convert(codes.read(directory / "codes.txt"), vin)
        replay = subprocess.run([sys.executable, str(ROOT / "scripts" / "replay.py"), str(directory)],
                                capture_output=True, text=True)
        if replay.returncode != 0:
            raise BenchError(f"replay failed: {replay.stderr.strip()[-300:]}")
        values = characterise.characterise(directory / "model", header, netlist, vref, noise=False)
        parameters = directory / "model" / "model_parameters.txt"
        characterise.write_parameters(parameters, values, "noiseless, for the agree row")
        model = model_codes(parameters, vin)
    except (BenchError, codes.CodeError, characterise.CharacteriseError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in transistor.items():
        print(f"{name} = {value:.8g}")
    print(replay.stdout.strip())
    print(f"model_code_a_lsb = {model['code_a']:.8g}")
    print(f"model_code_b_lsb = {model['code_b']:.8g}")
    print(f"model_error_lsb = {model_error(transistor, model):.8g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
