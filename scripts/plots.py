#!/usr/bin/env python3
"""Datasheet plots from the run folders of a signoff run (doc/*.png)."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sndr  # noqa: E402
import spectrum  # noqa: E402

CORNERS = ("typical", "slow", "fast")


def convert_points(spec):
    """{corner: [(vin, error_a, error_b)]} in LSB, from the post logs of the convert runs."""
    found = {}
    for folder in sorted((spec / "convert").glob("*_vin_*")):
        corner, vin = re.fullmatch(r"(\w+?)_vin_(.+)", folder.name).groups()
        values = dict(line.split(" = ") for line in (folder / "command.log").read_text().splitlines() if " = " in line)
        target = float(values["input_lsb"])
        found.setdefault(corner, []).append((float(vin), float(values["code_a_lsb"]) - target, float(values["code_b_lsb"]) - target,
                                             float(values["model_code_a_lsb"]) - target, float(values["model_code_b_lsb"]) - target))
    if not found:
        raise SystemExit(f"no convert runs under {spec}")
    return {corner: sorted(points) for corner, points in found.items()}


def plot_convert(spec, output):
    points = convert_points(spec)
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    for corner, style in zip(CORNERS, ("o", "s", "^")):
        if corner not in points:
            continue
        vin, error_a, error_b, model_a, model_b = np.array(points[corner]).T
        axis.plot(vin, error_a, style + "-", label=f"A, {corner}")
        axis.plot(vin, error_b, style + "--", label=f"B, {corner}", fillstyle="none")
        axis.plot(vin, model_a, "k.", markersize=3)
        axis.plot(vin, model_b, "k.", markersize=3)
    axis.axhline(0, color="grey", linewidth=0.5)
    axis.set_xlabel("differential input (V)")
    axis.set_ylabel("code minus input (LSB)")
    axis.set_title("convert: extracted transistors (lines) and model (dots), nominal weights", fontsize=9)
    axis.legend(fontsize=7, ncol=3)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def plot_sample(spec, output):
    records = {corner: spec / "sample" / corner / "samples.txt" for corner in CORNERS}
    records = {corner: path for corner, path in records.items() if path.exists()}
    if not records:
        raise SystemExit(f"no sample records under {spec}")
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    for corner, path in records.items():
        samples = spectrum.read(path)
        power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
        power[0] = 0.0
        relative = 10 * np.log10(np.maximum(power / power.max(), 1e-15))
        sfdr = spectrum.figures(samples)["sfdr_db"]
        points = len(samples)
        axis.plot(np.arange(len(power)) / points, relative, label=f"{corner}, SFDR {sfdr:.1f} dB")
    axis.set_xlabel("frequency / fs")
    axis.set_ylabel("dB below the signal")
    axis.set_ylim(-140, 5)
    axis.set_title(f"sample: held top-plate samples, -1 dBFS, {points} points, DAC core extracted", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def plot_calibrate(spec, output, run="slow_sample_1"):
    folder = spec / "calibrate" / run
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    for name, label in (("before", "before calibration"), ("after", "after 250 000 training conversions")):
        codes = sndr.read(folder / f"sine_{name}.txt")["dout"]
        result = sndr.sndr(codes)
        power = np.abs(np.fft.rfft((codes - codes.mean()) * np.hanning(len(codes)))) ** 2
        power[0] = 0.0
        relative = 10 * np.log10(np.maximum(power / power.max(), 1e-15))
        axis.plot(np.arange(len(power)) / len(codes), relative, linewidth=0.6,
                  label=f"{label}, SNDR {result['sndr_db']:.1f} dB")
    axis.set_xlabel("frequency / fs")
    axis.set_ylabel("dB below the signal")
    axis.set_ylim(-130, 5)
    axis.set_title(f"model, -1 dBFS sine, dout, Hann window for the picture; calibrate {run.replace('_', ' ')}", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="the spec folder of a signoff run, such as build/signoff/chusplit/spec")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)
    plot_convert(args.spec, args.out / "convert_error.png")
    plot_sample(args.spec, args.out / "sample_spectrum.png")
    plot_calibrate(args.spec, args.out / "calibrate_spectrum.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
