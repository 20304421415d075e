#!/usr/bin/env python3
"""Codes of both halves from the logic's output pins, as a transistor bench saved them."""

import argparse
import sys
from pathlib import Path

FULL_SCALE_V = 2.4            # differential, peak to peak
FULL_SCALE_LSB = 1024
CODE_BITS = 16
CODE_FRAC_BITS = 4
SHIFT_BITS = 6
DRIVEN_STEPS = 12             # every step but the last, whose default is never driven
RAIL_MARGIN = 0.1             # a bit must sit within 10% of vdd of a rail


class CodeError(Exception):
    pass


def read(path):
    """{name: [numbers]} from lines 'name v0 v1 ...'."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CodeError(f"{path}: {error}") from None
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            found[words[0]] = [float(word) for word in words[1:]]
        except ValueError:
            raise CodeError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    return found


def bits(volts, vdd, name):
    result = []
    for index, value in enumerate(volts):
        if abs(value) <= RAIL_MARGIN * vdd:
            result.append(0)
        elif abs(value - vdd) <= RAIL_MARGIN * vdd:
            result.append(1)
        else:
            raise CodeError(f"{name} bit {index} is {value:.3f} V, at neither rail of {vdd} V")
    return result


def twos_complement(values):
    """Bits, least significant first, as a signed integer."""
    number = sum(bit << index for index, bit in enumerate(values))
    return number - (1 << len(values)) if values[-1] else number


def code_lsb(volts, vdd, name):
    if len(volts) != CODE_BITS:
        raise CodeError(f"{name} has {len(volts)} bits, not {CODE_BITS}")
    return twos_complement(bits(volts, vdd, name)) / (1 << CODE_FRAC_BITS)


def field(saved, name, count=None):
    if name not in saved:
        raise CodeError(f"no line '{name}' in the saved codes")
    if count is not None and len(saved[name]) != count:
        raise CodeError(f"{name} has {len(saved[name])} values, not {count}")
    return saved[name]


def check_steps(saved, vdd, half):
    """Each driven step holds exactly one decision at the end of the measured frame."""
    high = bits(field(saved, f"steps_{half}_hi", DRIVEN_STEPS), vdd, f"steps_{half}_hi")
    low = bits(field(saved, f"steps_{half}_lo", DRIVEN_STEPS), vdd, f"steps_{half}_lo")
    for step, (up, down) in enumerate(zip(high, low)):
        if up + down != 1:
            state = "both hi and lo" if up else "neither hi nor lo"
            raise CodeError(f"half {half.upper()} step {step} drives {state} at the end of the frame; "
                            "a logic event did not reach the DAC")


def convert(saved, vin):
    """Figures of one measured conversion at the differential input vin (V)."""
    vdd = field(saved, "vdd", 1)[0]
    if not 1.0 < vdd < 2.5:
        raise CodeError(f"vdd of {vdd} V is not a supply of this design")
    code_a = code_lsb(field(saved, "code_a"), vdd, "code_a")
    code_b = code_lsb(field(saved, "code_b"), vdd, "code_b")
    first = bits(field(saved, "shift_first", SHIFT_BITS), vdd, "shift_first")
    second = bits(field(saved, "shift_second", SHIFT_BITS), vdd, "shift_second")
    if first == second:
        raise CodeError("the shift code did not change between the settling and the measured conversion")
    check_steps(saved, vdd, "a")
    check_steps(saved, vdd, "b")
    target = vin / FULL_SCALE_V * FULL_SCALE_LSB
    worst = max(abs(code_a - target), abs(code_b - target))
    return {
        "input_lsb": target,
        "code_a_lsb": code_a,
        "code_b_lsb": code_b,
        "error_pct_fs": 100 * worst / FULL_SCALE_LSB,
        "halves_lsb": abs(code_b - code_a),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=("convert",))
    parser.add_argument("saved")
    parser.add_argument("--vin", type=float, required=True, help="differential input, V")
    args = parser.parse_args(argv)
    try:
        figures = convert(read(args.saved), args.vin)
    except CodeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.8g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
