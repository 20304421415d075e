#!/usr/bin/env python3
"""Weights of the DAC core from its top-plate steps, against the weight table."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import codes  # noqa: E402
import weights  # noqa: E402

TABLE = Path(__file__).resolve().parents[1] / "spice" / "weights.toml"
SIDES = ("p", "n")


class StepError(Exception):
    pass


def read(path, count):
    """{side: [step in V]} from lines 'steps_p v0 v1 ...' and 'steps_n ...'."""
    try:
        found = codes.read(path)
    except codes.CodeError as error:
        raise StepError(str(error)) from None
    steps = {}
    for side in SIDES:
        values = found.get(f"steps_{side}")
        if values is None:
            raise StepError(f"{path}: no line 'steps_{side}'")
        if len(values) != count:
            raise StepError(f"steps_{side} has {len(values)} values, not {count}")
        steps[side] = values
    return steps


def measured(table, steps):
    """Weights in LSB: 512 times each step over the sum of the sampling elements' steps."""
    sampled = sum(step for step, element in zip(steps, table["element"]) if element.get("sampling"))
    if sampled <= 0:
        raise StepError("the sampling elements' steps do not add up to a rising top plate")
    return [weights.FULL_SCALE_LSB * step / sampled for step in steps]


def fitted_parasitic(table, values, mim=None):
    """LSB-node load, as a share of the LSB array, that gives the measured LSB-array weights."""
    mim = mim or weights.kit_mim()
    elements = table["element"]
    totals = [2 * weights.half_farads(table, element["half"], mim) for element in elements]
    sampled = sum(total for total, element in zip(totals, elements) if element.get("sampling"))
    lsb_array = sum(total for total, element in zip(totals, elements) if element["node"] == "lsb")
    bridge = weights.half_farads(table, table["bridge"]["half"], mim)
    ideal = sum(weights.FULL_SCALE_LSB * total / sampled for total, element in zip(totals, elements) if element["node"] == "lsb")
    seen = sum(value for value, element in zip(values, elements) if element["node"] == "lsb")
    if seen <= 0:
        raise StepError("the LSB-array steps do not add up to a rising top plate")
    attenuation = seen / ideal
    return (bridge / attenuation - bridge) / lsb_array - 1


def compare(table, steps, mim=None):
    expected = weights.weights(table, table["bridge"]["lsb_parasitic"], mim)
    figures = {}
    worst = (-1.0, "", -1)
    for side in SIDES:
        values = measured(table, steps[side])
        for index, (value, wanted) in enumerate(zip(values, expected)):
            worst = max(worst, (abs(value - wanted), side, index))
        figures[f"lsb_parasitic_{side}"] = fitted_parasitic(table, values, mim)
        figures[f"largest_weight_{side}_lsb"] = values[0]
    error, side, index = worst
    figures["error_lsb"] = error
    figures["worst_element"] = index
    figures["worst_side_n"] = SIDES.index(side)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("saved")
    parser.add_argument("--table", default=str(TABLE))
    args = parser.parse_args(argv)
    try:
        table = weights.load(args.table)
        figures = compare(table, read(args.saved, len(table["element"])))
    except (StepError, weights.TableError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.8g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
