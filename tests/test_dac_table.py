import re
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import weights  # noqa: E402

DAC = ROOT / "spice" / "dac.spice"
TABLE = ROOT / "spice" / "weights.toml"
MIM = "sky130_fd_pr__cap_mim_m3_1"
PINS = ["top", "lsb"] + [f"{half}{k}" for k in range(19) for half in "ab"] + ["vss"]


def subckt(text, name):
    """Pins and card lines of one subcircuit, continuation lines joined."""
    cards = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line.strip())
    inside, pins, body = False, None, []
    for card in cards:
        words = card.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            inside, pins = True, [w for w in words[2:] if "=" not in w]
        elif inside and words[0].lower() == ".ends":
            return pins, body
        elif inside:
            body.append(words)
    raise AssertionError(f"no subcircuit {name}")


def problems(text, table):
    """Every way in which the dac netlist differs from the weight table; empty when it agrees."""
    found = []
    pins, body = subckt(text, "dac")
    if pins != PINS:
        found.append(f"pins are {' '.join(pins)}")
    sizes = {tuple(size): name for name, size in table["caps"].items()}

    # capacitors by (c0, c1) and kind; the drawn core brings the wiring, so no ideal capacitor
    groups = {}
    for words in body:
        if words[0].lower().startswith("x") and MIM in words:
            c0, c1 = words[1], words[2]
            params = dict(w.split("=") for w in words[4:] if "=" in w)
            if "m" in params or "mult" in params:
                found.append(f"{words[0]} is multiplied; every unit is its own instance")
            kind = sizes.get((float(params.get("w", 0)), float(params.get("l", 0))))
            if kind is None:
                found.append(f"{words[0]} has a size that the table does not name")
                continue
            groups.setdefault((c0, c1), Counter())[kind] += 1
        elif words[0].lower().startswith("c"):
            found.append(f"{words[0]} is an ideal capacitor in a drawn block")

    expected = {}
    for k, element in enumerate(table["element"]):
        plate = "top" if element["node"] == "msb" else "lsb"
        for half in "ab":
            expected[(plate, f"{half}{k}")] = Counter(element["half"])
    expected[("lsb", "top")] = Counter(table["bridge"]["half"])
    for key in sorted(set(expected) | set(groups)):
        if groups.get(key, Counter()) != expected.get(key, Counter()):
            found.append(f"c0 {key[0]}, c1 {key[1]}: {dict(groups.get(key, {}))} against {dict(expected.get(key, {}))}")

    return found


@pytest.fixture(scope="module")
def table():
    return weights.load(TABLE)


@pytest.fixture(scope="module")
def netlist():
    return DAC.read_text()


def test_netlist_agrees_with_table(netlist, table):
    assert problems(netlist, table) == []


def test_unit_counts_add_up(netlist, table):
    # 128 H units a side make Cs
    _, body = subckt(netlist, "dac")
    units = [w for w in body if MIM in w and w[1] == "top" and "w=2.0" in w and "l=2.0" in w]
    assert len(units) == 142
    sampling = [w for w in units if w[2] in {f"{h}{k}" for k in range(5) for h in "ab"}]
    assert len(sampling) == 128


def drop_first(netlist, pattern):
    lines = netlist.splitlines()
    index = next(i for i, line in enumerate(lines) if re.match(pattern, line))
    return "\n".join(lines[:index] + lines[index + 1:])


# changed netlists must fail

def test_missing_unit_fails(netlist, table):
    found = problems(drop_first(netlist, r"xca0_\d+ "), table)
    assert len(found) == 1 and "a0" in found[0]


def test_extra_bridge_unit_fails(netlist, table):
    changed = netlist.replace(".ends dac", f"xcbridge_extra lsb top {MIM} w=2.0 l=2.0\n.ends dac")
    found = problems(changed, table)
    assert len(found) == 1 and "c1 top" in found[0]


def test_turned_capacitor_fails(netlist, table):
    # bottom plate of an LSB step on the LSB node
    changed = re.sub(r"^xca8_1 lsb a8 ", "xca8_1 a8 lsb ", netlist, count=1, flags=re.M)
    assert changed != netlist
    assert len(problems(changed, table)) == 2


def test_wrong_size_fails(netlist, table):
    changed = re.sub(r"^(xcb12_1 lsb b12 \S+) w=2.0 l=2.0", r"\1 w=2.0 l=3.075", netlist, count=1, flags=re.M)
    assert changed != netlist
    found = problems(changed, table)
    assert len(found) == 1 and "b12" in found[0]


def test_wire_estimate_fails(netlist, table):
    # the LSB-node load is the drawn core's, held by the core_weights row
    changed = netlist.replace(".ends dac", "cwire_lsb lsb vss 27.9f\n.ends dac")
    found = problems(changed, table)
    assert len(found) == 1 and "ideal capacitor" in found[0]


def test_swapped_pins_fail(netlist, table):
    changed = netlist.replace(".subckt dac top lsb a0 b0", ".subckt dac top lsb b0 a0", 1)
    assert changed != netlist
    assert any("pins" in line for line in problems(changed, table))
