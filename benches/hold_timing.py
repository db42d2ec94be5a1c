"""Hold feedthrough in the converter's own hold timing, from the waveforms that hold_timing.sp writes.

In the gated cycles the input is zero at the sampling instant and carries the tone only during
the hold, so the ota output after the hold transfer holds the feedthrough alone. Its tone over the
two periods before each strobe, which the strobe and set B capture, is referred to the
differential input and to the transfer gain. The full cycles give that gain as the captured
amplitude over the held one (read 1 ns after the sampling instant, before the floating bottom
plates follow the top plates far), fitted as sinusoids in the tone's phase. The worst gated cycle
is the in-timing figure, because the boost's pump pulses make the feedthrough differ from cycle
to cycle. The static rig's bridge output gives the static figure at the same code and corner.
"""

import argparse
import math
import sys

import numpy

import model_measure
import waveform

TONE_HZ = 200e6
CYCLE = 128e-9
INPUT_AMPLITUDE = 0.5
SAMPLES = 15
HELD_DELAY = 1e-9
GATE_READ = 1e-9
CAPTURE_MARGIN = 10e-9
CAPTURE_PERIODS = 2
STATIC_PERIODS = 25
POINTS_PER_PERIOD = 200
NAMES = ["vdd", "strobe", "bs", "outp", "outn", "heldp", "heldn", "gate", "static_in", "static_top"]


def captures(columns, count, tone=TONE_HZ):
    """(sampling instant, held voltage, capture, gated, output tone before the strobe) of each of the last count cycles."""
    time, logic = columns["time"], float(numpy.median(columns["vdd"])) / 2
    strobes = waveform.crossings(time, columns["strobe"], logic, rising=True)
    instants = waveform.crossings(time, columns["bs"], logic, rising=False)
    if len(strobes) < count:
        raise waveform.WaveformError(f"{len(strobes)} strobes found, {count} are needed")

    # a sampling instant counts once the strobe after its hold transfer is in the record
    instants = instants[(instants + CAPTURE_MARGIN <= time[-1]) & (instants < strobes[-1])]
    if len(instants) < count:
        raise waveform.WaveformError(f"{len(strobes)} strobes and {len(instants)} sampling instants found, {count} of each are needed")
    output = columns["outp"] - columns["outn"]
    rows = []
    for instant in instants[-count:]:
        strobe = strobes[strobes > instant][0]
        held = waveform.at(time, columns["heldp"], instant + HELD_DELAY) - waveform.at(time, columns["heldn"], instant + HELD_DELAY)
        capture = waveform.at(time, output, strobe)
        gated = waveform.at(time, columns["gate"], instant + GATE_READ) < 0.5
        window = strobe - CAPTURE_PERIODS / tone
        if window < instant:
            raise waveform.WaveformError("the strobe comes too soon after the sampling instant for the capture window")
        rows.append((instant, held, capture, gated, phasor(time, output, window, CAPTURE_PERIODS, tone)))
    return rows


def sinusoid(phase, values):
    """Least-squares (cosine, sine, mean) of values against the tone's phase, and the rms misfit."""
    basis = numpy.column_stack([numpy.cos(phase), numpy.sin(phase), numpy.ones_like(phase)])
    if numpy.linalg.matrix_rank(basis) < 3:
        raise waveform.WaveformError("the cycles see the tone at too few phases")
    terms, *_ = numpy.linalg.lstsq(basis, values, rcond=None)
    return terms, float(numpy.sqrt(numpy.mean((values - basis @ terms) ** 2)))


def fit(rows, tone=TONE_HZ, amplitude=INPUT_AMPLITUDE):
    full = [row for row in rows if not row[3]]
    gated = [row for row in rows if row[3]]
    if len(full) < 3 or len(gated) < 3:
        raise waveform.WaveformError(f"{len(full)} full and {len(gated)} gated cycles found, at least 3 of each are needed")

    # the tone's phase from the deck's exact cycle, so that edge jitter does not smear the fit
    first = rows[0][0]
    instants = numpy.array([row[0] for row in full])
    counts = numpy.round((instants - first) / CYCLE)
    if numpy.max(numpy.abs(instants - first - counts * CYCLE)) > 1e-9:
        raise waveform.WaveformError("the sampling instants are not whole cycles of 128 ns apart")
    phase = 2 * math.pi * tone * (first + counts * CYCLE)
    capture_terms, _ = sinusoid(phase, numpy.array([row[2] for row in full]))
    held_terms, _ = sinusoid(phase, numpy.array([row[1] for row in full]))
    held = math.hypot(*held_terms[:2])
    if held < 0.05:
        raise waveform.WaveformError("the held voltage hardly follows the tone, so the transfer gain can't be taken")
    gain = math.hypot(*capture_terms[:2]) / held

    # the tone during the hold is amplitude * sin(2 pi f t), whose phasor is -j amplitude
    levels = numpy.array([abs(row[4]) for row in gated]) / (gain * amplitude)
    return {
        "ft_timing_db": waveform.decibels(float(levels.max())),
        "ft_timing_mean_db": waveform.decibels(float(numpy.sqrt(numpy.mean(levels ** 2)))),
        "ft_timing_best_db": waveform.decibels(float(levels.min())),
        "hold_gain": gain,
        "hold_offset_mv": float(numpy.mean([row[2] for row in gated])) * 1e3,
    }


def phasor(time, values, start, periods, tone=TONE_HZ):
    try:
        return model_measure.phasor(time, values, tone, start, periods, POINTS_PER_PERIOD)
    except model_measure.MeasureError as error:
        raise waveform.WaveformError(str(error)) from None


def static(columns, periods=STATIC_PERIODS, tone=TONE_HZ):
    """Bridge output over input of the static rig, over whole tone periods at the end of the record."""
    time = columns["time"]
    start = time[-1] - periods / tone
    if start < time[0]:
        raise waveform.WaveformError(f"the record is shorter than the {periods} periods of the static window")
    drive = phasor(time, columns["static_in"], start, periods, tone)
    if abs(drive) < 0.5 * INPUT_AMPLITUDE:
        raise waveform.WaveformError(f"the static rig's input tone is {abs(drive):.3g} V, not {INPUT_AMPLITUDE} V")
    return waveform.decibels(abs(phasor(time, columns["static_top"], start, periods, tone) / drive))


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("file", nargs="?")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    args = parser.parse_args(argv[1:])
    try:
        columns = waveform.read(waveform.run_file("hold_timing.data", [argv[0], *[args.file] * bool(args.file)]), NAMES)
        figures = fit(captures(columns, args.samples))
        figures["ft_static_db"] = static(columns)
        figures["ft_gap_db"] = figures["ft_timing_db"] - figures["ft_static_db"]
    except waveform.WaveformError as error:
        waveform.fail(str(error))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main(sys.argv)
