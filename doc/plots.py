#!/usr/bin/env python3
"""Plots of the datasheet from the real-number model with the parameters of one model bench run:
the output spectrum at 246.948 MHz, the DNL and INL of a slow ramp, and the hold feedthrough
against trim code at 27 C.

    python3 doc/plots.py RUN_FOLDER "words that name the run"

RUN_FOLDER is the model bench's run folder at a corner (it holds model.parameters).
"""

import math
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FRAME_HZ = 125e6 / 250
RECORD = 1024
TONE_BIN = 505749
RAMP_STEPS = 8192
RAMP_SPAN = 0.575
VREF = 0.56
SIZE = (6.0, 3.2)


def model(folder, parameters, output, arguments):
    binary = Path(folder) / "model.vvp"
    if not binary.exists():
        subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-o", str(binary), "-c", "model/sources.f"],
                       check=True, cwd=ROOT)
    path = Path(folder) / output
    subprocess.run(["vvp", "-n", str(binary), "+parameters=%s" % parameters, "+out=%s" % path, *arguments],
                   check=True, cwd=folder, capture_output=True)
    pairs, feedthrough = [], {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words[0] == "feedthrough":
            feedthrough[int(words[1])] = float(words[2])
        else:
            pairs.append((float(words[0]), int(words[1])))
    return pairs, feedthrough


def spectrum(codes, label, target):
    codes = numpy.asarray(codes, dtype=float)
    power = numpy.abs(numpy.fft.rfft(codes - codes.mean())) ** 2
    signal_bin = TONE_BIN % RECORD if TONE_BIN % RECORD < RECORD / 2 else RECORD - TONE_BIN % RECORD
    full_scale = (512 ** 2) * (RECORD / 2) ** 2
    decibels = 10 * numpy.log10(numpy.maximum(power, 1e-12) / full_scale)
    sndr = 10 * math.log10(power[signal_bin] / (power[1:].sum() - power[signal_bin]))
    frequency = numpy.arange(len(power)) * FRAME_HZ / RECORD / 1e3
    figure, axes = plot.subplots(figsize=SIZE)
    axes.plot(frequency[1:], decibels[1:], linewidth=0.7)
    axes.set_xlabel("output frequency (kHz)")
    axes.set_ylabel("dBFS")
    axes.set_ylim(-130, 5)
    axes.set_title("246.948 MHz at 1 Vppd, %d conversions, SNDR %.1f dB" % (RECORD, sndr), fontsize=9)
    axes.text(0.99, 0.02, label, transform=axes.transAxes, ha="right", fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    return sndr


def linearity(pairs, label, target):
    """DNL and INL from the code transitions of a ramp, about the line through the end transitions."""
    levels = numpy.array([level for level, _ in pairs])
    codes = numpy.array([code for _, code in pairs])
    transitions = {}
    for index in range(1, len(codes)):
        for code in range(codes[index - 1] + 1, codes[index] + 1):
            transitions.setdefault(code, 0.5 * (levels[index - 1] + levels[index]))
    inner = sorted(code for code in transitions if 1 < code < 1023 and code - 1 in transitions)
    if len(inner) < 900:
        sys.exit("plots: the ramp crossed only %d transitions" % len(inner))
    points = numpy.array([transitions[code] for code in inner])
    step = (points[-1] - points[0]) / (inner[-1] - inner[0])
    dnl = numpy.diff(points) / step - 1
    inl = (points - points[0]) / step - (numpy.array(inner) - inner[0])
    figure, axes = plot.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.4), sharex=True)
    axes[0].plot(inner[1:], dnl, linewidth=0.6)
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].plot(inner, inl, linewidth=0.6)
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    axes[0].set_title("ramp of %d steps, DNL %.2f to %.2f, INL %.2f to %.2f LSB"
                      % (len(pairs), dnl.min(), dnl.max(), inl.min(), inl.max()), fontsize=9)
    axes[1].text(0.99, 0.03, label, transform=axes[1].transAxes, ha="right", fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    return dnl, inl


def feedthrough(values, label, target):
    codes = sorted(values)
    signed = [code - 16 if code > 7 else code for code in codes]
    order = numpy.argsort(signed)
    figure, axes = plot.subplots(figsize=SIZE)
    axes.plot(numpy.array(signed)[order], numpy.array([values[code] for code in codes])[order], marker="o", markersize=3)
    axes.axhline(-60, color="grey", linewidth=0.7, linestyle="--")
    axes.set_xlabel("trim code (two's complement)")
    axes.set_ylabel("feedthrough (dB)")
    axes.set_title("hold feedthrough of a 1 Vppd 200 MHz tone at 27 C (model)", fontsize=9)
    axes.text(0.99, 0.02, label, transform=axes.transAxes, ha="right", fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def main(argv):
    if len(argv) != 3:
        sys.exit("give the model bench's run folder and the words that name the run")
    parameters = (Path(argv[1]) / "model.parameters").resolve()
    if not parameters.is_file():
        sys.exit("plots: %s does not exist" % parameters)
    label = "model, parameters from %s" % argv[2]
    with tempfile.TemporaryDirectory() as folder:
        frequency = TONE_BIN * FRAME_HZ / RECORD
        pairs, _ = model(folder, parameters, "tone.txt",
                         ["+tone", "+noise", "+seed=1", "+amplitude=0.5", "+frequency=%.6f" % frequency,
                          "+samples=%d" % RECORD])
        sndr = spectrum([code for _, code in pairs], label, ROOT / "doc/model_spectrum.png")

        ramp = Path(folder) / "ramp.txt"
        ramp.write_text("".join("%.9f\n" % level for level in numpy.linspace(-RAMP_SPAN, RAMP_SPAN, RAMP_STEPS)))
        pairs, values = model(folder, parameters, "ramp.txt.out", ["+levels=%s" % ramp, "+frequency=200e6",
                                                                   "+temperature=27"])
        dnl, inl = linearity(pairs, label, ROOT / "doc/model_dnl_inl.png")
        feedthrough(values, label, ROOT / "doc/model_feedthrough_trim.png")
    print("sndr_db = %.2f" % sndr)
    print("dnl_lsb = %.2f to %.2f" % (dnl.min(), dnl.max()))
    print("inl_lsb = %.2f to %.2f" % (inl.min(), inl.max()))


if __name__ == "__main__":
    main(sys.argv)
