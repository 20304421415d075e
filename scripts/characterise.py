"""Block parameters of both halves for the real-number model, from transistor decks.

Run inside a signoff command bench: the decks include $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, so they see the run's corner, seed and mismatch draw.
"""

import math
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import codes  # noqa: E402
import weights  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "spice" / "weights.toml"
MODEL = ROOT / "build" / "model" / "obj" / "Vchusplit_model_bench"
LSB_V = 2.4 / 1024
HALVES = ("a", "b")
ELEMENTS = 19
STEPS = 13
TRIM_SPAN_V = 0.04          # offset search from -20 mV to +20 mV at the preamplifier input
TRIM_ROUNDS = 10            # 40 uV at the end, 0.02 LSB


class CharacteriseError(Exception):
    pass


# ---------------------------------------------------------------- decks

def core_gates(half, element):
    """The 19 elements' output-stage gate nodes of one core, in dac_core's pin order."""
    if element < 5:
        names = []
        for part in ("pa", "pb", "na", "nb"):
            node = f"g{half}_{part}{element}"
            names += [node, node]
        return names
    return [f"g{half}_{part}{element}" for part in ("pa", "pb", "na", "nb")]


def weights_deck(header, netlist, tper_ns=8.0, tfirst_ns=60.0):
    """Both halves' cores; each element moves from mid to hi, one after the other.

    An output stage's gate high puts its capacitor half on vss, low on vref. At mid the
    a halves sit on vref and the b halves on vss; hi puts the P side all on vref and the N
    side all on vss. An element stays at hi once measured, so the P plate ends about
    0.45 V above vref and the N plate as far below.
    """
    lines = [
        "chusplit characterisation: both halves' DAC cores, each element from mid to hi",
        f".include {header}",
        f".include {netlist}",
        "vdd vdd 0 {vdd}",
        "vref vref_pad 0 {vref}",
        "rref vref_pad vref 1",
        "vinp vinp 0 0.6",
        "vinn vinn 0 0.6",
        "vin_on in_on 0 0",
        "vin_off in_off 0 {vdd}",
        "vtop_gate top_gate_src 0 pwl(0 {vref+0.85*vdd} 50n {vref+0.85*vdd} 50.3n 0)",
        "rtop_gate top_gate_src top_gate 100",
        "vrest_high rest_high 0 {vdd}",
        "vrest_low rest_low 0 0",
    ]
    edge = 0.3
    for element in range(ELEMENTS):
        start = tfirst_ns + element * tper_ns
        # b half of P to vref, a half of N to vss
        lines.append(f"vpb{element} s_pb{element} 0 pwl(0 {{vdd}} {start}n {{vdd}} {start + edge}n 0)")
        lines.append(f"vna{element} s_na{element} 0 pwl(0 0 {start}n 0 {start + edge}n {{vdd}})")
        for half in HALVES:
            lines.append(f"r{half}_pb{element} s_pb{element} g{half}_pb{element} 100")
            lines.append(f"r{half}_na{element} s_na{element} g{half}_na{element} 100")
            lines.append(f"r{half}_pa{element} rest_low g{half}_pa{element} 100")
            lines.append(f"r{half}_nb{element} rest_high g{half}_nb{element} 100")
    for half in HALVES:
        gates = []
        for element in range(ELEMENTS):
            gates += core_gates(half, element)
        lines.append(f"xcore_{half} tp_{half} tn_{half} vinp vinn vref vref 0 top_gate in_on in_off vdd vdd")
        for start in range(0, len(gates), 12):
            lines.append("+ " + " ".join(gates[start:start + 12]))
        lines.append("+ dac_core")
    levels_count = ELEMENTS + 1
    stop = tfirst_ns + (levels_count - 1) * tper_ns + 2
    lines += [
        "* The levels are settled charge, so Newton's tolerance is tight and the time step's",
        "* loose: against a 0.5 ns step at reltol=1e-5 the weights moved by 0.02 LSB at most.",
        ".options reltol=1e-5 vntol=1e-8 trtol=100",
        ".save v(tp_a) v(tn_a) v(tp_b) v(tn_b)",
        ".control",
        "set num_threads=1",
        f"tran 2n {stop}n",
    ]
    for half in HALVES:
        lines.append(f"let top_{half} = v(tp_{half}) - v(tn_{half})")
        lines.append(f"let levels_{half} = vector({levels_count})")
    lines.append("let index = 0")
    lines.append(f"repeat {levels_count}")
    lines.append(f"  let at = {tfirst_ns}n + index*{tper_ns}n - 1n")
    for half in HALVES:
        lines.append(f"  meas tran level_{half} find top_{half} at=$&at")
        lines.append(f"  let levels_{half}[index] = level_{half}")
    lines.append("  let index = index + 1")
    lines.append("end")
    lines.append("echo levels_a $&levels_a > weights.txt")
    lines.append("echo levels_b $&levels_b >> weights.txt")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def comparator_deck(header, netlist, noise=True):
    """Both halves' comparators: a trip-point search, gain and noise.

    The search sets each comparator's input (tn - tp at the preamplifier) by alter and
    reads the decision of the second strobe; the first clears the state left by the
    operating point. The inputs come through 50 ohm onto a MIM capacitor of the top plates'
    size, so the kickback is real.
    """
    lines = [
        "chusplit characterisation: both halves' comparators, trip point, gain and noise",
        f".include {header}",
        f".include {netlist}",
        ".param tper = 62.5n",
        ".csparam threshold = {vdd/2}",
        ".csparam common = {vref}",
        "vdd vdd 0 {vdd}",
        "vclk clk_src 0 pulse(0 {vdd} 0 200p 200p {tper/2-200p} {tper})",
        "rclk clk_src clk 50",
        "ven en_src 0 pwl(0 0 5n 0 5.2n {vdd})",
        "ren en_src en 50",
    ]
    for half in HALVES:
        lines += [
            f"vtn_{half} tn_{half}_src 0 dc {{vref}}",
            f"vtp_{half} tp_{half}_src 0 dc {{vref}}",
            f"rtn_{half} tn_{half}_src tn_{half} 50",
            f"rtp_{half} tp_{half}_src tp_{half} 50",
            f"xctn_{half} tn_{half} 0 sky130_fd_pr__cap_mim_m3_1 w=26 l=26",
            f"xctp_{half} tp_{half} 0 sky130_fd_pr__cap_mim_m3_1 w=26 l=26",
            f"xpre_{half} tn_{half} tp_{half} outp_{half} outn_{half} vdd 0 preamp",
            f"xlatch_{half} outp_{half} outn_{half} clk en dp_{half} dn_{half} vdd 0 strongarm",
            f"cdp_{half} dp_{half} 0 10f",
            f"cdn_{half} dn_{half} 0 10f",
        ]
    # small-signal copy of one comparator for the gain and the noise, latch in reset
    lines += [
        "vsmallp small_inp 0 dc {vref} ac 0.5",
        "vsmalln small_inn 0 dc {vref} ac 0.5 180",
        "xsmallpre small_inp small_inn small_outp small_outn vdd 0 preamp",
        "xsmalllat small_outp small_outn vdd 0 small_dp small_dn vdd 0 strongarm",
        # the latch's input pair (2/0.3 on a 2/0.15 tail, as in strongarm) at the start of its
        # evaluation, referred through the preamplifier's gain as in the noise bench
        "vlatch_cm latch_cm 0 dc 1.3",
        "vlatch_in latch_inp latch_cm dc 0 ac 1",
        "xcopy_p copy_dp latch_inp copy_tail 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xcopy_n copy_dn latch_cm copy_tail 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xcopy_tail copy_tail vdd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "vsense_p vdd copy_dp 0",
        "vsense_n vdd copy_dn 0",
        "hsense_p copy_ip 0 vsense_p 1k",
        "hsense_n copy_in 0 vsense_n 1k",
        ".save v(dp_a) v(dp_b) v(dn_a) v(dn_b) v(small_outp) v(small_outn)",
        ".control",
        "set num_threads=1",
        f"set low_a = {-TRIM_SPAN_V / 2}",
        f"set high_a = {TRIM_SPAN_V / 2}",
        "set low_b = $low_a",
        "set high_b = $high_a",
        f"repeat {TRIM_ROUNDS}",
    ]
    # search state lives in shell variables, because each analysis starts a new plot
    for half in HALVES:
        lines += [
            f"  let middle = ($low_{half} + $high_{half})/2",
            f"  set middle_{half} = \"$&middle\"",
            f"  let level = common + middle/2",
            f"  alter vtn_{half} dc = $&level",
            f"  let level = common - middle/2",
            f"  alter vtp_{half} dc = $&level",
        ]
    lines += [
        "  tran 2n 110n",
    ]
    for half in HALVES:
        lines += [
            f"  meas tran decided_p_{half} find v(dp_{half}) at=105n",
            f"  meas tran decided_n_{half} find v(dn_{half}) at=105n",
            f"  if decided_p_{half} > threshold & decided_n_{half} < threshold",
            f"    set high_{half} = $middle_{half}",
            "  else",
            f"    if decided_n_{half} > threshold & decided_p_{half} < threshold",
            f"      set low_{half} = $middle_{half}",
            "    else",
            f"      echo comparator {half} made no decision",
            "      quit 1",
            "    end",
            "  end",
        ]
    lines += [
        "  destroy all",
        "end",
        "let trip_a = ($low_a + $high_a)/2",
        "let trip_b = ($low_b + $high_b)/2",
        "echo trip_a $&trip_a > comparator.txt",
        "echo trip_b $&trip_b >> comparator.txt",
    ]
    if noise:
        lines += [
            # gain and noise of the small copy; KLU stays off, because it breaks .noise
            "op",
            "let output_cm = v(small_outp)",
            "alter vlatch_cm dc = $&output_cm",
            "ac dec 10 1e3 1e10",
            "let gain = mag(v(small_outp,small_outn))",
            "meas ac comparator_gain find gain at=1e4",
            "set gain_value = \"$&comparator_gain\"",
            "save all",
            "noise v(small_outp,small_outn) vsmallp dec 10 1e3 1e11",
            "let preamp_v = onoise_total/$gain_value",
            "echo preamp_noise $&preamp_v >> comparator.txt",
            "noise v(copy_ip,copy_in) vlatch_in dec 20 1e6 1e12",
            "setplot noise3",
            "let window_s = 50p",
            "let points = length(frequency)",
            "let bin_width = frequency[1,points-1] - frequency[0,points-2]",
            "let bin_center = (frequency[1,points-1] + frequency[0,points-2])/2",
            "let bin_psd = (inoise_spectrum[1,points-1]^2 + inoise_spectrum[0,points-2]^2)/2",
            "let window_arg = pi*bin_center*window_s",
            "let window = (sin(window_arg)/window_arg)^2",
            "let latch_v = sqrt(mean(bin_psd*bin_width*window)*(points-1))/$gain_value",
            "echo latch_noise $&latch_v >> comparator.txt",
        ]
    lines += [
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def sampling_deck(header, netlist, alpha):
    """kT/C of one half's sampling network in track, from .noise, as the noise bench takes it.

    The top-plate gates take the booster's level as a DC source (an operating point cannot
    hold a bootstrapped level), and the comparator in reset loads the top plates. The held
    charge is referred to the top plates, with the bottom plates weighted by the attenuation
    that the weights deck measured.
    """
    sampling = " ".join(f"track_gp_pa{k} track_gn_pa{k} track_gp_pb{k} track_gn_pb{k} "
                        f"track_gp_na{k} track_gn_na{k} track_gp_nb{k} track_gn_nb{k}" for k in range(5))
    rails = " ".join(["0 vdd"] * 28)
    weights_sum = " + ".join(
        f"{units}*(v(xtrack_core.pa{k}) + v(xtrack_core.pb{k}) - v(xtrack_core.na{k}) - v(xtrack_core.nb{k}))"
        for k, units in enumerate((28, 16, 10, 6, 4)))
    lines = [
        "chusplit characterisation: sampled noise of one half in track",
        f".include {header}",
        f".include {netlist}",
        f".param alpha = {alpha:.6f}",
        "vdd vdd 0 {vdd}",
        "vreference vref 0 {vref}",
        "vtrack_p track_inp_src 0 0.6 ac 1",
        "vtrack_n track_inn_src 0 0.6",
        "rtrack_p track_inp_src track_inp 50",
        "rtrack_n track_inn_src track_inn 50",
        "vtrack_high track_high 0 {vdd}",
        "vtrack_gate track_gate 0 {vref+0.8*vdd}",
        "xtrack_timing track_inp track_inn track_high track_in_on track_in_off track_wellp track_welln",
        "+ track_top_on track_top_off track_en vdd 0 sample_timing",
        "xtrack_core track_tp track_tn track_inp track_inn vref vref 0 track_gate track_in_on track_in_off"
        " track_wellp track_welln",
        "+ " + sampling,
        "+ " + rails,
        "+ dac_core",
    ]
    for k in range(5):
        lines.append(
            f"xtrack_drv{k} 0 0 track_en track_gp_pa{k} track_gn_pa{k} track_gp_pb{k} track_gn_pb{k} "
            f"track_gp_na{k} track_gn_na{k} track_gp_nb{k} track_gn_nb{k} vdd 0 dac_driver_ts")
    lines += [
        "xtrack_pre track_tn track_tp track_outp track_outn vdd 0 preamp",
        "xtrack_latch track_outp track_outn vdd 0 track_dp track_dn vdd 0 strongarm",
        "* held charge referred to the input; the weights are the sampling halves' share of Cs (128 H)",
        f"bsampled sampled 0 v = (v(track_tp) - v(track_tn)) - {{alpha}}*({weights_sum})/128",
        ".control",
        "set num_threads=1",
        "save all",
        "noise v(sampled) vtrack_p dec 10 1e3 1e11",
        "setplot noise2",
        "let sampled_v = onoise_total",
        "echo sampled_noise $&sampled_v > sampling.txt",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ---------------------------------------------------------------- results

def element_weights(levels_a, levels_b, sampling):
    """Per half: each element's weight in LSB, and the sum of the sampling elements' moves.

    levels are the differential top plate before each element's move from mid to hi, and
    after the last. Weights are 512 times each move over the sum of the sampling elements'
    moves, which is half of what a full-scale input moves the plates.
    """
    results = {}
    for half, levels in (("a", levels_a), ("b", levels_b)):
        if len(levels) != ELEMENTS + 1:
            raise CharacteriseError(f"half {half}: {len(levels)} top-plate levels, not {ELEMENTS + 1}")
        moves = [after - before for before, after in zip(levels[:-1], levels[1:])]
        swing = 2 * sum(moves[k] for k in sampling)
        if swing <= 0:
            raise CharacteriseError(f"half {half}: the sampling elements do not move the top plates up")
        results[half] = {"weights": [1024.0 * move / swing for move in moves], "swing": swing}
    return results


def parameters(found, comparator, sampled_noise_v, vref):
    """The model's parameters in LSB referred to the input, per half.

    sampled_noise_v is the held charge's noise referred to the input, in volts. Each
    element's weight is its move from mid to hi. Its move to lo differs only by the
    mismatch of its a and b halves (about 0.07 LSB rms for the largest element with the
    kit's MIM mismatch), which a conversion sees as a constant offset and a weight error
    of half that. The comparator's trip point and noise are referred to the input
    through the half's attenuation.
    """
    result = {}
    for half in HALVES:
        element = found[half]
        attenuation = element["swing"] / (2 * vref)
        trip = comparator[f"trip_{half}"] / (attenuation * LSB_V)
        noise = math.hypot(comparator["preamp_noise"], comparator["latch_noise"]) / (attenuation * LSB_V)
        result[half] = {
            "step": element["weights"][:STEPS],
            "shift": element["weights"][STEPS:],
            "offset": trip,
            "comparator_noise": noise,
            "sampling_noise": sampled_noise_v / LSB_V,
            "attenuation": attenuation,
        }
    return result


def write_parameters(path, values, note):
    lines = [f"# chusplit model parameters, LSB referred to the input; {note}"]
    for half in HALVES:
        entry = values[half]
        lines.append(f"half {half}")
        lines.append("step " + " ".join(f"{value:.6f}" for value in entry["step"]))
        lines.append("shift " + " ".join(f"{value:.6f}" for value in entry["shift"]))
        lines.append(f"offset {entry['offset']:.6f}")
        lines.append(f"comparator_noise {entry['comparator_noise']:.6f}")
        lines.append(f"sampling_noise {entry['sampling_noise']:.6f}")
    Path(path).write_text("\n".join(lines) + "\n")


def single(found, name, path):
    values = found.get(name)
    if not values or len(values) != 1:
        raise CharacteriseError(f"{path}: no single value '{name}'")
    if not math.isfinite(values[0]):
        raise CharacteriseError(f"{path}: '{name}' is not finite")
    return values[0]


def read_levels(directory):
    path = Path(directory) / "weights.txt"
    try:
        saved = codes.read(path)
    except codes.CodeError as error:
        raise CharacteriseError(str(error)) from None
    levels = {}
    for half in HALVES:
        if f"levels_{half}" not in saved:
            raise CharacteriseError(f"{path}: no line 'levels_{half}'")
        levels[half] = saved[f"levels_{half}"]
    return levels


def read_trips(directory):
    path = Path(directory) / "comparator.txt"
    try:
        compared = codes.read(path)
    except codes.CodeError as error:
        raise CharacteriseError(str(error)) from None
    trips = {name: single(compared, name, path) for name in ("trip_a", "trip_b")}
    for half in HALVES:
        if abs(trips[f"trip_{half}"]) >= TRIM_SPAN_V / 2 * 0.999:
            raise CharacteriseError(f"comparator {half}: trip point at the end of the search range")
    return trips


def read_results(directory):
    directory = Path(directory)
    comparator = read_trips(directory)
    try:
        compared = codes.read(directory / "comparator.txt")
        sampled = codes.read(directory / "sampling.txt")
    except codes.CodeError as error:
        raise CharacteriseError(str(error)) from None
    for name in ("preamp_noise", "latch_noise"):
        comparator[name] = single(compared, name, directory / "comparator.txt")
    sampled_noise = single(sampled, "sampled_noise", directory / "sampling.txt")
    return comparator, sampled_noise


def sampling_elements(table_path=TABLE):
    table = weights.load(table_path)
    return [index for index, element in enumerate(table["element"]) if element.get("sampling")]


# ---------------------------------------------------------------- run

def run_deck(directory, name, text):
    deck = Path(directory) / f"{name}.sp"
    deck.write_text(text)
    with open(Path(directory) / f"{name}.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise CharacteriseError(f"ngspice failed on {deck} (exit {status}), see {name}.log")


def characterise(directory, header, netlist, vref, noise=True):
    """Parameters of both halves; without noise, the model's noise terms are zero."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    run_deck(directory, "weights", weights_deck(header, netlist))
    run_deck(directory, "comparator", comparator_deck(header, netlist, noise))
    levels = read_levels(directory)
    found = element_weights(levels["a"], levels["b"], sampling_elements())
    if not noise:
        comparator = read_trips(directory)
        comparator.update(preamp_noise=0.0, latch_noise=0.0)
        return parameters(found, comparator, 0.0, vref)
    alpha = sum(found[half]["swing"] for half in HALVES) / (4 * vref)
    run_deck(directory, "sampling", sampling_deck(header, netlist, alpha))
    comparator, sampled_noise = read_results(directory)
    return parameters(found, comparator, sampled_noise / alpha, vref)


def run_variables():
    """The header, the netlist and vref of a signoff command bench's run."""
    try:
        return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VREF"])
    except (KeyError, ValueError) as error:
        raise CharacteriseError(f"signoff's run variables are missing or unreadable ({error})") from None
