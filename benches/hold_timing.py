"""Hold feedthrough in the converter's own hold timing, from the captures that hold_timing.sp writes.

Each recorded cycle is read at its strobe (the ota output after the hold transfer). The capture
depends only on the input at the sampling instant and on the top plates at the end of the hold,
so in the frozen cycles, whose input carries no signal during the hold, it is a sinusoid in the
tone's phase at the sampling instant, and in the live cycles the feedthrough adds another. Both
are fitted by least squares, and their difference is referred to the differential input
amplitude and to the transfer gain, the captured amplitude over the held one (read 1 ns after
the sampling instant, before the floating bottom plates follow the top plates far).
"""

import argparse
import math
import sys

import numpy

import waveform

TONE_HZ = 200e6
CYCLE = 128e-9
INPUT_AMPLITUDE = 0.5
SAMPLES = 20
HELD_DELAY = 1e-9
FREEZE_READ = 10e-9


def captures(columns, count):
    """(sampling instant, held voltage, capture, frozen) of each of the last count cycles."""
    time, logic = columns["time"], float(numpy.median(columns["vdd"])) / 2
    strobes = waveform.crossings(time, columns["strobe"], logic, rising=True)
    instants = waveform.crossings(time, columns["bs"], logic, rising=False)
    if len(strobes) < count:
        raise waveform.WaveformError(f"{len(strobes)} strobes found, {count} are needed")

    # a sampling instant counts once the strobe after its hold transfer is in the record
    instants = instants[(instants + FREEZE_READ <= time[-1]) & (instants < strobes[-1])]
    if len(instants) < count:
        raise waveform.WaveformError(f"{len(strobes)} strobes and {len(instants)} sampling instants found, {count} of each are needed")
    rows = []
    for instant in instants[-count:]:
        strobe = strobes[strobes > instant][0]
        held = waveform.at(time, columns["heldp"], instant + HELD_DELAY) - waveform.at(time, columns["heldn"], instant + HELD_DELAY)
        capture = waveform.at(time, columns["outp"], strobe) - waveform.at(time, columns["outn"], strobe)
        frozen = waveform.at(time, columns["freeze"], instant + FREEZE_READ) > 0.5
        rows.append((instant, held, capture, frozen))
    return rows


def sinusoid(phase, values):
    """Least-squares (cosine, sine, mean) of values against the tone's phase, and the rms misfit."""
    basis = numpy.column_stack([numpy.cos(phase), numpy.sin(phase), numpy.ones_like(phase)])
    if numpy.linalg.matrix_rank(basis) < 3:
        raise waveform.WaveformError("the cycles see the tone at too few phases")
    terms, *_ = numpy.linalg.lstsq(basis, values, rcond=None)
    return terms, float(numpy.sqrt(numpy.mean((values - basis @ terms) ** 2)))


def fit(rows, tone=TONE_HZ, amplitude=INPUT_AMPLITUDE):
    frozen = [row for row in rows if row[3]]
    live = [row for row in rows if not row[3]]
    if len(frozen) < 3 or len(live) < 3:
        raise waveform.WaveformError(f"{len(frozen)} frozen and {len(live)} live cycles found, at least 3 of each are needed")

    # the tone's phase from the deck's exact cycle, so that edge jitter does not smear the fit
    first = rows[0][0]

    def phases(group):
        instants = numpy.array([row[0] for row in group])
        counts = numpy.round((instants - first) / CYCLE)
        if numpy.max(numpy.abs(instants - first - counts * CYCLE)) > 1e-9:
            raise waveform.WaveformError("the sampling instants are not whole cycles of 128 ns apart")
        return 2 * math.pi * tone * (first + counts * CYCLE)

    frozen_phase, live_phase = phases(frozen), phases(live)
    frozen_terms, frozen_misfit = sinusoid(frozen_phase, numpy.array([row[2] for row in frozen]))
    live_terms, live_misfit = sinusoid(live_phase, numpy.array([row[2] for row in live]))
    held_terms, _ = sinusoid(frozen_phase, numpy.array([row[1] for row in frozen]))
    held = math.hypot(*held_terms[:2])
    if held < 0.05:
        raise waveform.WaveformError("the held voltage hardly follows the tone, so the transfer gain can't be taken")
    gain = math.hypot(*frozen_terms[:2]) / held
    scale = gain * amplitude
    return {
        "ft_timing_db": waveform.decibels(math.hypot(*(live_terms[:2] - frozen_terms[:2])) / scale),
        "ft_timing_residual_db": waveform.decibels(max(frozen_misfit, live_misfit) / scale),
        "hold_gain": gain,
        "hold_offset_mv": float(frozen_terms[2]) * 1e3,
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
