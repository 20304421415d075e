"""Logic: testbenches, synthesis, the d_cosim library in ngspice, and planted bugs."""
import math
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
PACKAGE = RTL / "chusplit_weights_pkg.sv"
BENCH = ROOT / "tests" / "rtl" / "tb_chusplit_logic.sv"
DECK = ROOT / "tests" / "cases" / "cosim_smoke.sp"
MODULES = ["chusplit_lfsr.sv", "chusplit_sequencer.sv", "chusplit_sar_steps.sv",
           "chusplit_code.sv", "chusplit_logic.sv"]

VDD = 1.8
LFSR_SEED = 0xACE1


def make(*targets):
    result = subprocess.run(["make", *targets], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, f"make {' '.join(targets)} failed:\n{result.stdout[-4000:]}\n{result.stderr[-4000:]}"
    return result.stdout


def tables():
    text = PACKAGE.read_text()
    found = {}
    for name in ("NOMINAL_STEP", "NOMINAL_SHIFT", "ORDER_A", "ORDER_B"):
        match = re.search(rf"localparam logic \[[^\]]*\] {name} = \{{([^}}]*)\}};", text)
        assert match, f"{name} missing from {PACKAGE}"
        # entry 0 is the last word of the concatenation
        found[name] = [int(value.strip().removeprefix("32'd")) for value in reversed(match.group(1).split(","))]
    return found


# Testbenches and synthesis

def test_rtl_benches():
    output = make("rtl-test")
    assert len(re.findall(r"^failures = 0$", output, re.M)) == 2


def test_rtl_synthesis():
    make("rtl-synth")
    stat = (ROOT / "build" / "rtl" / "synth" / "stat.txt").read_text()
    latches = sum(int(count) for count in re.findall(r"(\d+)\s+\$_DLATCH_\w+", stat))
    assert latches == 2 * 2 * len(tables()["NOMINAL_STEP"]), stat


# d_cosim smoke deck

# Comparator decisions of conversion 0 in each slot, None where it never decides
DECISIONS = {
    "a": [+1, -1, +1, -1, +1, +1, -1, -1, +1, -1, None, +1, -1],
    "b": [-1, +1, +1, -1, -1, +1, -1, +1, None, +1, -1, -1, +1],
}


def lfsr_after(advances):
    state = LFSR_SEED
    for _ in range(advances):
        feedback = ((state >> 15) ^ (state >> 13) ^ (state >> 12) ^ (state >> 10)) & 1
        state = ((state << 1) | feedback) & 0xFFFF
    return state


def expected_conversion(decisions, shift_state, table):
    """Element states late in the conversion and the codes that follow it."""
    steps = len(table["NOMINAL_STEP"])
    shifts = len(table["NOMINAL_SHIFT"])
    bits = {}
    x = {}
    for half in ("a", "b"):
        order = table["ORDER_A"] if half == "a" else table["ORDER_B"]
        sign = 1 if half == "a" else -1
        hi = [0] * (steps + shifts)
        lo = [0] * (steps + shifts)
        total = 0
        for slot, step in enumerate(order):
            decision = decisions[half][slot]
            if decision == -1:
                lo[step] = 1
                total -= table["NOMINAL_STEP"][step]
            else:
                # The default shows from the end of the slot, which the last slot never reaches
                hi[step] = 1 if decision == 1 or slot < steps - 1 else 0
                total += table["NOMINAL_STEP"][step]
        for i in range(shifts):
            t = sign * (1 if (shift_state >> (3 * i)) & 1 else -1)
            hi[steps + i] = 1 if t > 0 else 0
            lo[steps + i] = 1 if t < 0 else 0
            total += t * table["NOMINAL_SHIFT"][i]
        for element in range(steps + shifts):
            bits[f"hi_{half}{element}"] = hi[element]
            bits[f"lo_{half}{element}"] = lo[element]
        x[half] = total

    codes = {}
    for half in ("a", "b"):
        code = math.floor(x[half] / 4096 + 0.5) & 0xFFFF
        for bit in range(16):
            codes[f"code_{half}{bit}"] = (code >> bit) & 1
    average = math.floor((x["a"] + x["b"]) / 32768 + 0.5)
    codes["dout_ovr"] = int(average > 2047 or average < -2048)
    dout = min(max(average, -2048), 2047) & 0xFFF
    for bit in range(12):
        codes[f"dout{bit}"] = (dout >> bit) & 1
    codes["dout_valid"] = 1
    return bits, codes, average


def read_figures(log):
    figures = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            assert match.group(1) not in figures, f"{match.group(1)} printed twice"
            figures[match.group(1)] = float(match.group(2))
    return figures


def logic_level(name, volts):
    if volts > 0.9 * VDD:
        return 1
    if volts < 0.1 * VDD:
        return 0
    pytest.fail(f"{name} at {volts} V is no logic level")


@pytest.fixture(scope="module")
def smoke_figures(tmp_path_factory):
    make("cosim")
    work = tmp_path_factory.mktemp("cosim_smoke")
    deck = work / "cosim_smoke.sp"
    deck.write_text(DECK.read_text().replace("$ROOT", str(ROOT)))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-4000:]
    assert "failed" not in log, log[-4000:]
    return read_figures(log)


def test_cosim_frame_timing(smoke_figures):
    # Rising edges at 10 ns + n 62.5 ns. Reset is released at the edges of 135 and
    # 197.5 ns, so track falls at the third edge after that; bridges add under 1 ns.
    expected = {
        "track_fall": 385.0, "cmp_en_rise": 385.0,
        "track_rise": 1197.5, "cmp_en_fall": 1197.5,
        # Slot 1 of B decides step 2 and slot 2 step 1
        "hi_b2_rise": 416.25 + 62.5 + 5.0,
        "hi_b1_rise": 416.25 + 2 * 62.5 + 5.0,
        # Late decision in slot 3
        "lo_a3_rise": 416.25 + 3 * 62.5 + 25.0,
        # Slot 10 of A never decides, its default shows from the end of the slot
        "hi_a10_rise": 385.0 + 11 * 62.5,
        "valid_rise": 1260.0, "valid_fall": 1322.5,
    }
    for name, time_ns in expected.items():
        assert name in smoke_figures, f"{name} not printed"
        measured = smoke_figures[name] * 1e9
        assert time_ns + 0.1 < measured < time_ns + 1.5, f"{name} at {measured} ns, expected {time_ns} ns"
    for name in ("hi_a0_delay", "lo_b0_delay"):
        assert 0.1e-9 < smoke_figures[name] < 1.5e-9, f"{name} = {smoke_figures[name]}"


def test_cosim_elements_and_codes(smoke_figures):
    table = tables()
    bits_0, codes_0, average_0 = expected_conversion(DECISIONS, lfsr_after(1), table)
    idle = {"a": [None] * 13, "b": [None] * 13}
    bits_1, codes_1, average_1 = expected_conversion(idle, lfsr_after(2), table)
    assert -2048 <= average_0 <= 2047 and average_1 > 2047
    assert lfsr_after(1) & 0x9249 != lfsr_after(2) & 0x9249

    checks = {}
    for name, level in bits_0.items():
        checks[f"at1190_{name}"] = level
        checks[f"at1230_{name}"] = 0
    for name, level in bits_1.items():
        checks[f"at2190_{name}"] = level
    for name, level in codes_0.items():
        checks[f"at1300_{name}"] = level
    for name, level in codes_1.items():
        checks[f"at2300_{name}"] = level
    checks["at1350_dout_valid"] = 0

    assert len(checks) == 321
    wrong = []
    for name, level in checks.items():
        assert name in smoke_figures, f"{name} not printed"
        if logic_level(name, smoke_figures[name]) != level:
            wrong.append(f"{name} = {smoke_figures[name]}, expected {level}")
    assert not wrong, "\n".join(wrong)


# Planted bugs: each must fail the testbench

PLANTED = {
    # A step shows the previous step's decision until its own arrives
    "previous_decision": (
        [("chusplit_sar_steps.sv", "    assign open = ~clk & slot[i] & armed[i];",
          "    assign open = ~clk & slot[i] & armed[i];\n    logic last;\n"
          "    always_latch if (track) last = 1'b0; else if (dp) last = 1'b1; else if (dn) last = 1'b0;"),
         ("chusplit_sar_steps.sv", "else if (open && dp && !held_lo)\n        held_hi = 1'b1;",
          "else if (open)\n        held_hi = last;"),
         ("chusplit_sar_steps.sv", "else if (open && dn && !held_hi)\n        held_lo = 1'b1;",
          "else if (open)\n        held_lo = !last;")],
        "without its own decision"),
    # Latch open in the whole slot, so the next step takes a stale output
    "pointer_race": (
        [("chusplit_sar_steps.sv", "assign open = ~clk & slot[i] & armed[i];", "assign open = slot[i];")],
        "without its own decision"),
    # Transparent latch, so a comparator reset before the edge loses the decision
    "reset_race": (
        [("chusplit_sar_steps.sv", "else if (open && dp && !held_lo)\n        held_hi = 1'b1;",
          "else if (open)\n        held_hi = dp;"),
         ("chusplit_sar_steps.sv", "else if (open && dn && !held_hi)\n        held_lo = 1'b1;",
          "else if (open)\n        held_lo = dn;")],
        "expected hi"),
    "no_default": (
        [("chusplit_sar_steps.sv", "        unresolved <= 1'b1;", "        unresolved <= 1'b0;")],
        "expected hi"),
    "dout_wraps": (
        [("chusplit_code.sv", "if (average > DOUT_MAX)", "if (1'b0)"),
         ("chusplit_code.sv", "else if (average < DOUT_MIN)", "else if (1'b0)")],
        "ovr"),
    "order_b_as_a": (
        [("chusplit_logic.sv", "chusplit_sar_steps #(.ORDER(ORDER_B_TABLE))",
          "chusplit_sar_steps #(.ORDER(ORDER_A_TABLE))")],
        "half B"),
    "shift_b_as_a": (
        [("chusplit_logic.sv", ".shift_state    (~shift_state)", ".shift_state    (shift_state)")],
        "half B"),
    "shift_in_track": (
        [("chusplit_sar_steps.sv", "assign hi = {shift_state & {SHIFTS{shift_on}}", "assign hi = {shift_state")],
        "in cycle 0"),
    "shift_frozen": (
        [("chusplit_logic.sv", ".advance (frame_start)", ".advance (1'b0)")],
        "expected hi"),
    "code_truncated": (
        [("chusplit_code.sv", "code_a_full = (x_a + (32'sd1 <<< (WEIGHT_FRAC - CODE_FRAC - 1)))",
          "code_a_full = (x_a)")],
        "codes"),
}


@pytest.mark.parametrize("name", sorted(PLANTED))
def test_planted_bug_fails_bench(name, tmp_path):
    patches, message = PLANTED[name]
    for module in MODULES:
        shutil.copy(RTL / module, tmp_path / module)
    for module, old, new in patches:
        text = (tmp_path / module).read_text()
        assert text.count(old) == 1, f"patch of {module} no longer applies: {old!r}"
        (tmp_path / module).write_text(text.replace(old, new))

    image = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(PACKAGE),
                    *[str(tmp_path / module) for module in MODULES], str(BENCH)], check=True)
    result = subprocess.run(["vvp", "-n", str(image), "+stop_after=1"], capture_output=True, text=True)
    assert result.returncode != 0, f"{name} passed the testbench"
    first = next(line for line in result.stdout.splitlines() if line.startswith("FAIL"))
    assert message in first, first
