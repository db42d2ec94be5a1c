"""Hold feedthrough in the converter's own hold timing, from the captures that hold_timing.sp writes.

Each recorded cycle is read at its strobe (the ota output after the hold transfer) and 20 ns after
its sampling instant (the voltage held across the sampling capacitors). In the frozen cycles the
input carries no signal during the hold, so their captures fit capture = gain * held + offset.
What the live cycles capture beyond that fit is the feedthrough, a sinusoid in the tone's phase
at the sampling instant, whose amplitude is taken by a least-squares fit and referred to the
differential input amplitude.
"""

import argparse
import math
import sys

import numpy

import waveform

TONE_HZ = 200e6
CYCLE = 128e-9
INPUT_AMPLITUDE = 0.5
SAMPLES = 10
HELD_DELAY = 20e-9


def captures(columns, count):
    """(sampling instant, held voltage, capture, frozen) of each of the last count cycles."""
    time, logic = columns["time"], float(numpy.median(columns["vdd"])) / 2
    strobes = waveform.crossings(time, columns["strobe"], logic, rising=True)
    instants = waveform.crossings(time, columns["bs"], logic, rising=False)
    instants = instants[instants + HELD_DELAY <= time[-1]]
    if len(strobes) < count or len(instants) < count:
        raise waveform.WaveformError(f"{len(strobes)} strobes and {len(instants)} sampling instants found, {count} of each are needed")
    rows = []
    for instant in instants[-count:]:
        after = strobes[strobes > instant]
        if len(after) == 0:
            raise waveform.WaveformError(f"no strobe follows the sampling instant at {instant * 1e9:.1f} ns")
        strobe = after[0]
        held = waveform.at(time, columns["heldp"], instant + HELD_DELAY) - waveform.at(time, columns["heldn"], instant + HELD_DELAY)
        capture = waveform.at(time, columns["outp"], strobe) - waveform.at(time, columns["outn"], strobe)
        frozen = waveform.at(time, columns["freeze"], instant + HELD_DELAY) > 0.5
        rows.append((instant, held, capture, frozen))
    return rows


def fit(rows, tone=TONE_HZ, amplitude=INPUT_AMPLITUDE):
    frozen = [row for row in rows if row[3]]
    live = [row for row in rows if not row[3]]
    if len(frozen) < 3 or len(live) < 3:
        raise waveform.WaveformError(f"{len(frozen)} frozen and {len(live)} live cycles found, at least 3 of each are needed")
    held = numpy.array([row[1] for row in frozen])
    if numpy.ptp(held) < 0.05:
        raise waveform.WaveformError("the frozen cycles hold nearly the same voltage, so the transfer gain can't be fitted")
    gain, offset = numpy.polyfit(held, numpy.array([row[2] for row in frozen]), 1)
    # the tone's phase from the deck's exact cycle, so that edge jitter does not smear the fit
    first = rows[0][0]
    counts = numpy.round((numpy.array([row[0] for row in live]) - first) / CYCLE)
    if numpy.max(numpy.abs(numpy.array([row[0] for row in live]) - first - counts * CYCLE)) > 1e-9:
        raise waveform.WaveformError("the sampling instants are not whole cycles of 128 ns apart")
    phase = 2 * math.pi * tone * (first + counts * CYCLE)
    excess = numpy.array([row[2] - gain * row[1] - offset for row in live])
    basis = numpy.column_stack([numpy.cos(phase), numpy.sin(phase)])
    if numpy.linalg.matrix_rank(basis) < 2:
        raise waveform.WaveformError("the live cycles see the tone at too few phases")
    (inphase, quadrature), *_ = numpy.linalg.lstsq(basis, excess, rcond=None)
    residual = excess - basis @ numpy.array([inphase, quadrature])
    scale = abs(gain) * amplitude
    return {
        "ft_timing_db": waveform.decibels(math.hypot(inphase, quadrature) / scale),
        "ft_timing_residual_db": waveform.decibels(float(numpy.sqrt(numpy.mean(residual ** 2))) / scale),
        "hold_gain": float(gain),
        "hold_offset_mv": float(offset) * 1e3,
    }


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("file", nargs="?")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    args = parser.parse_args(argv[1:])
    try:
        names = ["vdd", "strobe", "bs", "outp", "outn", "heldp", "heldn", "freeze"]
        columns = waveform.read(waveform.run_file("hold_timing.data", [argv[0], *[args.file] * bool(args.file)]), names)
        figures = fit(captures(columns, args.samples))
    except waveform.WaveformError as error:
        waveform.fail(str(error))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main(sys.argv)
