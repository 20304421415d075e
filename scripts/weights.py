#!/usr/bin/env python3
"""Weights of the split-capacitor DAC, and the conditions that a weight table must meet."""

import argparse
import itertools
import os
import re
import sys
import tomllib
from pathlib import Path

FULL_SCALE_LSB = 512          # vref on the sampling array, in LSB of the 10-bit scale
DECISIONS = 13
OFFSET_3SIGMA_LSB = 12.5      # 3 sigma of the 8 mV comparator offset row
RANGE_MARGIN_LSB = 8
EARLY_STEPS = 5
EARLY_REDUNDANCY_LSB = 8
MAX_CODE_STEP_LSB = 1.0
MAX_SHIFT_LSB = 24
MIN_SHIFT_LEVELS = 64
PARASITIC_ENDS = (0.0, 0.25)
CAP_CORNERS = ("low", "nom", "high")
MAX_CORNER_DRIFT_LSB = 0.25   # sum of |weight change| from nominal at a cap corner
WEIGHT_FRAC_BITS = 16


class TableError(Exception):
    pass


def kit_mim(corner="nom"):
    """(ca in F/um2, dw in um) of cap_mim_m3_1 from the kit's parameter file of that corner."""
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / f"sky130A/libs.tech/combined/continuous/parameters_cap_{corner}.spice"
    text = path.read_text()
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"(?m)^\.param {name} = \{{([-+0-9.e]+)\+corner_factor\*([-+0-9.e]+)\}}", text)
        if not match:
            raise TableError(f"{path}: no value for {name}")
        values[name] = float(match[1]) + float(match[2])
    return values["sw_cap_mim_ca"], values["sw_cap_mim_dw"] * 1e6


def load(path):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from None
    for key in ("caps", "bridge", "orders", "element"):
        if key not in table:
            raise TableError(f"{path}: no [{key}]")
    for name, size in table["caps"].items():
        if not (isinstance(size, list) and len(size) == 2 and all(isinstance(x, (int, float)) and x >= 2.0 for x in size)):
            raise TableError(f"{path}: cap {name} needs [w, l] in um, each at least 2.0 (the generator's minimum)")
    for element in table["element"]:
        if element.get("node") not in ("msb", "lsb") or not element.get("half"):
            raise TableError(f"{path}: element {element.get('name')} needs node msb or lsb and its half")
        if element.get("sampling") and element["node"] != "msb":
            raise TableError(f"{path}: element {element['name']} samples but is not on the MSB node")
        for cap in element["half"]:
            if cap not in table["caps"]:
                raise TableError(f"{path}: element {element['name']} uses unknown cap {cap}")
    return table


def half_farads(table, half, mim):
    ca, dw = mim
    total = 0.0
    for cap, count in half.items():
        w, l = table["caps"][cap]
        total += count * ca * (w + dw) * (l + dw)
    return total


def weights(table, parasitic, mim=None):
    """Weight of every element in LSB, in table order, with the LSB node loaded by parasitic times its array."""
    mim = mim or kit_mim()
    elements = table["element"]
    totals = [2 * half_farads(table, element["half"], mim) for element in elements]
    sampled = sum(total for total, element in zip(totals, elements) if element.get("sampling"))
    if sampled <= 0:
        raise TableError("no element samples the input")
    lsb_array = sum(total for total, element in zip(totals, elements) if element["node"] == "lsb")
    bridge = half_farads(table, table["bridge"]["half"], mim)
    attenuation = bridge / (bridge + lsb_array * (1 + parasitic))
    return [FULL_SCALE_LSB * total / sampled * (attenuation if element["node"] == "lsb" else 1.0)
            for total, element in zip(totals, elements)]


def split(table, values):
    steps = [value for value, element in zip(values, table["element"]) if not element.get("shift")]
    shifts = [value for value, element in zip(values, table["element"]) if element.get("shift")]
    return steps, shifts


def redundancy(steps, order):
    """Per time slot: what the later steps and the last half-step cover beyond this step's weight."""
    ordered = [steps[index] for index in order]
    return [sum(ordered[slot + 1:]) + ordered[-1] - ordered[slot] for slot in range(len(ordered))]


def shift_levels(shifts):
    return sorted({round(sum(sign * value for sign, value in zip(signs, shifts)), 9)
                   for signs in itertools.product((-1, 1), repeat=len(shifts))})


def check(table, parasitic, mim=None):
    """The conditions that fail at this parasitic, as sentences; empty when all hold."""
    steps, shifts = split(table, weights(table, parasitic, mim))
    failures = []
    if len(steps) != DECISIONS:
        return [f"{len(steps)} decision steps, not {DECISIONS}"]
    orders = table["orders"]
    for name in ("a", "b"):
        if sorted(orders.get(name, [])) != list(range(DECISIONS)):
            failures.append(f"order {name} is not a permutation of the {DECISIONS} steps")
    if failures:
        return failures
    if orders["a"] == orders["b"]:
        failures.append("orders a and b are the same")
    code_step = max(2 * steps[order[-1]] for order in orders.values())
    if code_step > MAX_CODE_STEP_LSB + 1e-12:
        failures.append(f"code step {code_step:.3f} LSB is above {MAX_CODE_STEP_LSB}")
    levels = shift_levels(shifts)
    largest = max(map(abs, levels))
    if len(levels) < MIN_SHIFT_LEVELS:
        failures.append(f"{len(levels)} shift levels, fewer than {MIN_SHIFT_LEVELS}")
    if largest > MAX_SHIFT_LSB:
        failures.append(f"shift reaches {largest:.2f} LSB, beyond {MAX_SHIFT_LSB}")
    if shifts:
        ratio = 2 * min(shifts) / code_step
        if ratio >= 0.95 and abs(ratio - round(ratio)) < 0.05:
            failures.append(f"shift step is {ratio:.3f} code steps, a multiple")
    needed = FULL_SCALE_LSB + largest + OFFSET_3SIGMA_LSB + RANGE_MARGIN_LSB
    if sum(steps) < needed:
        failures.append(f"range {sum(steps):.2f} LSB is below {needed:.2f}")
    for name, order in orders.items():
        for slot, value in enumerate(redundancy(steps, order)):
            floor = EARLY_REDUNDANCY_LSB if slot < EARLY_STEPS else 0.0
            if value < floor - 1e-9:
                failures.append(f"order {name} slot {slot} (step {order[slot]}) keeps {value:.2f} LSB of redundancy, below {floor:g}")
    return failures


def corner_drift(table, parasitic, corners=None):
    """Largest sum over elements of |weight at a cap corner - nominal weight|, in LSB, and its corner.

    The logic uses the nominal weights, so this bounds the code error that the kit's
    edge term alone can make before calibration.
    """
    corners = corners or {name: kit_mim(name) for name in CAP_CORNERS}
    nominal = weights(table, parasitic, corners["nom"])
    worst = (0.0, "nom")
    for name, mim in corners.items():
        drift = sum(abs(a - b) for a, b in zip(weights(table, parasitic, mim), nominal))
        worst = max(worst, (drift, name))
    return worst


def failures_everywhere(table):
    """Every failing condition at both parasitic ends and every cap corner, and the drift bound."""
    found = []
    corners = {name: kit_mim(name) for name in CAP_CORNERS}
    for p in PARASITIC_ENDS:
        for name, mim in corners.items():
            found += [f"at {p:.0%} bridge parasitic, cap {name}: {failure}" for failure in check(table, p, mim)]
        drift, name = corner_drift(table, p, corners)
        if drift > MAX_CORNER_DRIFT_LSB:
            found.append(f"at {p:.0%} bridge parasitic: the weights move by {drift:.2f} LSB in all at cap {name}, "
                         f"above {MAX_CORNER_DRIFT_LSB}")
    return found


def report(table, mim=None):
    lines = []
    columns = [*PARASITIC_ENDS, table["bridge"].get("lsb_parasitic", 0.0)]
    lines.append("element " + " ".join(f"{'p=' + format(p, '.0%'):>9}" for p in columns))
    rows = [weights(table, p, mim) for p in columns]
    for index, element in enumerate(table["element"]):
        lines.append(f"{element['name']:7} " + " ".join(f"{row[index]:9.3f}" for row in rows))
    for p in PARASITIC_ENDS:
        steps, shifts = split(table, weights(table, p, mim))
        levels = shift_levels(shifts)
        lines.append(f"at {p:.0%}: sum {sum(steps):.2f}, code step {2 * steps[table['orders']['a'][-1]]:.3f}, "
                     f"{len(levels)} shift levels to {max(map(abs, levels)):.2f}, "
                     f"redundancy a {min(redundancy(steps, table['orders']['a'])[:EARLY_STEPS]):.2f}, "
                     f"b {min(redundancy(steps, table['orders']['b'])[:EARLY_STEPS]):.2f} in the first {EARLY_STEPS}")
    if mim is None:
        for p in PARASITIC_ENDS:
            drift, name = corner_drift(table, p)
            lines.append(f"at {p:.0%}: weights move by {drift:.3f} LSB in all at the worst cap corner ({name})")
    return "\n".join(lines)


def package(table, source, mim=None):
    """SystemVerilog package of the nominal weights, at the schematic's LSB-node load.

    Tables are flat vectors, entry i at bits [32*i +: 32], because Icarus takes no array parameters.
    """
    values = weights(table, table["bridge"].get("lsb_parasitic", 0.0), mim)
    steps, shifts = split(table, values)
    fixed = lambda value: round(value * (1 << WEIGHT_FRAC_BITS))
    flat = lambda numbers: ", ".join(f"32'd{number}" for number in reversed(list(numbers)))
    return f"""// Generated by scripts/weights.py from {source}; do not edit.
package chusplit_weights_pkg;
  localparam int STEPS = {len(steps)};
  localparam int SHIFTS = {len(shifts)};
  localparam int WEIGHT_FRAC = {WEIGHT_FRAC_BITS};
  localparam int WEIGHT_BITS = {max(map(fixed, values)).bit_length() + 1};
  // LSB times 2**WEIGHT_FRAC, entry i at bits [32*i +: 32], step 0 first
  localparam logic [32*STEPS-1:0] NOMINAL_STEP = {{{flat(map(fixed, steps))}}};
  localparam logic [32*SHIFTS-1:0] NOMINAL_SHIFT = {{{flat(map(fixed, shifts))}}};
  // physical step decided in each time slot
  localparam logic [32*STEPS-1:0] ORDER_A = {{{flat(table['orders']['a'])}}};
  localparam logic [32*STEPS-1:0] ORDER_B = {{{flat(table['orders']['b'])}}};
endpackage
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=("check", "sv"))
    parser.add_argument("table")
    parser.add_argument("output", nargs="?")
    args = parser.parse_args(argv)
    try:
        table = load(args.table)
        if args.action == "sv":
            if not args.output:
                raise TableError("sv needs an output file")
            Path(args.output).write_text(package(table, args.table))
            return 0
        print(report(table))
        failures = failures_everywhere(table)
        for failure in failures:
            print(f"FAIL {failure}")
        failed = bool(failures)
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print("weight table fails" if failed else "weight table meets every condition")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
