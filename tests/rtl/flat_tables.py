#!/usr/bin/env python3
"""Rewrite the weights package for Icarus, which takes no array parameters.

Every unpacked table becomes a flat vector of the same name, 32 bits an entry,
entry 0 in the low bits.
"""
import re
import sys

TABLE = re.compile(r"^(\s*)localparam int (\w+) \[(\w+)\] = '\{([^}]*)\};\s*$")


def convert(text):
    lines = []
    tables = 0
    for line in text.splitlines():
        match = TABLE.match(line)
        if match:
            indent, name, size, body = match.groups()
            entries = [entry.strip() for entry in body.split(",")]
            if not all(re.fullmatch(r"-?\d+", entry) for entry in entries):
                raise ValueError(f"table {name} holds a value that is no integer")
            words = ", ".join(f"32'sd{entry}" if not entry.startswith("-")
                              else f"-32'sd{entry[1:]}" for entry in reversed(entries))
            line = f"{indent}localparam bit [32*{size}-1:0] {name} = {{{words}}};"
            tables += 1
        elif "localparam" in line and line.split("=")[0].rstrip().endswith("]"):
            raise ValueError(f"array parameter in a form this script does not know: {line.strip()}")
        lines.append(line)
    if tables == 0:
        raise ValueError("no tables found")
    lines.insert(0, "// Flat tables for Icarus, made by tests/rtl/flat_tables.py")
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: flat_tables.py PACKAGE OUTPUT")
    with open(sys.argv[1]) as source:
        text = convert(source.read())
    with open(sys.argv[2], "w") as target:
        target.write(text)


if __name__ == "__main__":
    main()
