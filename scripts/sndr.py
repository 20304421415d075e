#!/usr/bin/env python3
"""SNDR of a coherent sine record written by the real-number model."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

import spectrum

COLUMNS = ["index", "vin", "dout", "code_a", "code_b"]


class RecordError(Exception):
    pass


def read(path):
    """{column: array} of a model record: '#' comments, a header line of the column names, then rows."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: {error}") from None
    rows = [(number, line.split()) for number, line in enumerate(lines, 1)
            if line.strip() and not line.lstrip().startswith("#")]
    if not rows:
        raise RecordError(f"{path}: empty record")
    number, header = rows[0]
    if header != COLUMNS:
        raise RecordError(f"{path}:{number}: header is '{' '.join(header)}', not '{' '.join(COLUMNS)}'")
    values = []
    for index, (number, words) in enumerate(rows[1:]):
        if len(words) != len(COLUMNS):
            raise RecordError(f"{path}:{number}: {len(words)} fields, not {len(COLUMNS)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise RecordError(f"{path}:{number}: not numeric: {' '.join(words)}") from None
        if not all(math.isfinite(value) for value in row):
            raise RecordError(f"{path}:{number}: not finite: {' '.join(words)}")
        if row[0] != index:
            raise RecordError(f"{path}:{number}: index {words[0]}, expected {index}")
        values.append(row)
    if len(values) < spectrum.MIN_SAMPLES or len(values) % 2:
        raise RecordError(f"{path}: {len(values)} rows, need an even count of at least {spectrum.MIN_SAMPLES}")
    table = np.array(values)
    return {name: table[:, column] for column, name in enumerate(COLUMNS)}


def sndr(samples):
    try:
        return spectrum.figures(samples)
    except spectrum.SpectrumError as error:
        raise RecordError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record")
    parser.add_argument("--column", default="dout", choices=COLUMNS[2:], help="code to measure (default dout)")
    args = parser.parse_args(argv)
    try:
        result = sndr(read(args.record)[args.column])
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"signal_bin = {result['signal_bin']}")
    print(f"sndr_db = {result['sndr_db']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
