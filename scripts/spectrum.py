#!/usr/bin/env python3
"""SFDR and SNDR of a coherently sampled sine, from the held samples that a bench wrote."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

MIN_SAMPLES = 16
HEADER = ["index", "sample"]


class SpectrumError(Exception):
    pass


def read(path):
    """Samples from ngspice wrdata lines 'index value', with or without its header line."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SpectrumError(f"{path}: {error}") from None
    rows = [line.split() for line in lines if line.strip()]
    if rows and rows[0] == HEADER:
        rows = rows[1:]
    samples = []
    for number, words in enumerate(rows):
        if len(words) != 2:
            raise SpectrumError(f"{path}: row {number} has {len(words)} fields, not 2")
        try:
            index, value = float(words[0]), float(words[1])
        except ValueError:
            raise SpectrumError(f"{path}: row {number} is not numeric: {' '.join(words)}") from None
        if index != number:
            raise SpectrumError(f"{path}: row {number} has index {words[0]}")
        if not math.isfinite(value):
            raise SpectrumError(f"{path}: row {number} is {words[1]}")
        samples.append(value)
    if len(samples) < MIN_SAMPLES or len(samples) % 2:
        raise SpectrumError(f"{path}: {len(samples)} samples, need an even count of at least {MIN_SAMPLES}")
    return np.array(samples)


def figures(samples):
    """Signal bin, SFDR and SNDR in dB of a coherent record, with no window."""
    samples = np.asarray(samples, dtype=float)
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    power[0] = 0.0
    signal_bin = int(np.argmax(power))
    signal = power[signal_bin]
    if signal <= 0.0:
        raise SpectrumError("the record holds no signal")

    # Everything but DC and the signal bin counts as distortion and noise.
    rest = np.delete(power, [0, signal_bin])
    floor = signal * 1e-30
    sfdr = 10 * math.log10(signal / max(rest.max(), floor))
    sndr = 10 * math.log10(signal / max(rest.sum(), floor))
    return {"signal_bin": signal_bin, "sfdr_db": sfdr, "sndr_db": sndr}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("samples", help="file of 'index value' rows")
    args = parser.parse_args(argv)
    try:
        result = figures(read(args.samples))
    except SpectrumError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"signal_bin = {result['signal_bin']}")
    print(f"sfdr_db = {result['sfdr_db']:.2f}")
    print(f"sndr_db = {result['sndr_db']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
