#!/usr/bin/env python3
"""Parameter files of the real-number model: nominal weights, or a seeded mismatch draw."""

import argparse
import random
import sys
from pathlib import Path

import weights as table_module

UNIT_SIGMA = 0.0047           # cap_mim_m3_1 unit mismatch times the square root of its area in um2
OFFSET_SIGMA_LSB = 3.0
COMPARATOR_NOISE_LSB = (0.10, 0.15)
SAMPLING_NOISE_LSB = (0.04, 0.06)
SIDES = 2


def unit_farads(table, cap, mim):
    ca, dw = mim
    w, l = table["caps"][cap]
    return ca * (w + dw) * (l + dw)


def drawn_half(table, half, mim, rng):
    """Capacitance of one set of units, each unit drawn on its own."""
    total = 0.0
    for cap, count in half.items():
        w, l = table["caps"][cap]
        sigma = UNIT_SIGMA / (w * l) ** 0.5
        for _ in range(count):
            total += unit_farads(table, cap, mim) * (1.0 + rng.gauss(0.0, sigma))
    return total


def side_weights(table, parasitic, mim, rng):
    """Weights in LSB of one DAC side, in table order; each element is two drawn halves."""
    elements = table["element"]
    totals = [drawn_half(table, e["half"], mim, rng) + drawn_half(table, e["half"], mim, rng) for e in elements]
    bridge = drawn_half(table, table["bridge"]["half"], mim, rng)
    sampled = sum(total for total, e in zip(totals, elements) if e.get("sampling"))
    lsb_array = sum(total for total, e in zip(totals, elements) if e["node"] == "lsb")
    attenuation = bridge / (bridge + lsb_array * (1 + parasitic))
    return [table_module.FULL_SCALE_LSB * total / sampled * (attenuation if e["node"] == "lsb" else 1.0)
            for total, e in zip(totals, elements)]


def nominal_half(table, mim):
    """The logic's nominal weights, rounded as its package rounds them."""
    values = table_module.weights(table, table["bridge"].get("lsb_parasitic", 0.0), mim)
    scale = 1 << table_module.WEIGHT_FRAC_BITS
    steps, shifts = table_module.split(table, [round(value * scale) / scale for value in values])
    return {"step": steps, "shift": shifts, "offset": 0.0, "comparator_noise": 0.0, "sampling_noise": 0.0}


def drawn_halves(table, mim, seed, parasitic):
    rng = random.Random(seed)
    halves = []
    for _ in ("a", "b"):
        sides = [side_weights(table, parasitic, mim, rng) for _ in range(SIDES)]
        values = [sum(side[i] for side in sides) / SIDES for i in range(len(sides[0]))]
        steps, shifts = table_module.split(table, values)
        halves.append({
            "step": steps,
            "shift": shifts,
            "offset": rng.gauss(0.0, OFFSET_SIGMA_LSB),
            "comparator_noise": rng.uniform(*COMPARATOR_NOISE_LSB),
            "sampling_noise": rng.uniform(*SAMPLING_NOISE_LSB),
        })
    return halves


def text(halves, header):
    lines = [f"# {line}" for line in header]
    for name, half in zip(("a", "b"), halves):
        lines.append(f"half {name}")
        lines.append("step " + " ".join(f"{value:.16f}" for value in half["step"]))
        lines.append("shift " + " ".join(f"{value:.16f}" for value in half["shift"]))
        for key in ("offset", "comparator_noise", "sampling_noise"):
            lines.append(f"{key} {half[key]:.6f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="weight table, spice/weights.toml")
    parser.add_argument("output")
    parser.add_argument("--seed", type=int, help="draw with this seed; nominal weights without it")
    parser.add_argument("--parasitic", type=float,
                        help="LSB-node load of the drawn DAC as a share of its LSB array (default the table's)")
    args = parser.parse_args(argv)
    try:
        table = table_module.load(args.table)
        mim = table_module.kit_mim()
    except (table_module.TableError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if args.seed is None:
        if args.parasitic is not None:
            print("error: --parasitic needs --seed", file=sys.stderr)
            return 2
        halves = [nominal_half(table, mim)] * 2
        header = [f"Nominal weights of {args.table} as the logic rounds them, no offset and no noise.",
                  "Made by scripts/model_draw.py without a seed."]
    else:
        parasitic = table["bridge"].get("lsb_parasitic", 0.0) if args.parasitic is None else args.parasitic
        halves = drawn_halves(table, mim, args.seed, parasitic)
        header = [f"Mismatch draw of {args.table}, made by scripts/model_draw.py with seed {args.seed}"
                  + ("." if args.parasitic is None else f" and an LSB-node load of {parasitic:g} of the LSB array."),
                  f"Every unit capacitor drawn with sigma {UNIT_SIGMA:.2%} over the square root of its area in um2,",
                  f"offsets with sigma {OFFSET_SIGMA_LSB:g} LSB, comparator noise {COMPARATOR_NOISE_LSB[0]:g} to "
                  f"{COMPARATOR_NOISE_LSB[1]:g} LSB and sampling noise {SAMPLING_NOISE_LSB[0]:g} to "
                  f"{SAMPLING_NOISE_LSB[1]:g} LSB rms.",
                  "Values in LSB referred to the input."]
    Path(args.output).write_text(text(halves, header))
    return 0


if __name__ == "__main__":
    sys.exit(main())
