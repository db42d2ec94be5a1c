"""Spurious-free dynamic range of the held samples that sfdr.sp writes (sfdr.data).

Each sample is the differential ota output at a rising edge of strobe. The last SAMPLES of them
hold CYCLES input periods exactly, so the record is coherent and needs no window. The same is
measured on the voltage held across the sampling capacitors, read HELD_DELAY after each falling
edge of bs, before the transfer switches close; its figures carry the prefix held_. The deck
starts the summing nodes from leakage, so a record over which their common mode still moves by
more than SUM_DRIFT fails.
"""

import argparse
import sys

import numpy

import waveform

SAMPLES = 64
CYCLES = 2023
HELD_DELAY = 20e-9
SUM_DRIFT = 0.02


def folded_bin(harmonic, cycles, samples):
    place = harmonic * cycles % samples
    return min(place, samples - place)


def spectrum(samples):
    """Amplitude of each bin from 0 to N/2 of a real record."""
    count = len(samples)
    amplitude = numpy.abs(numpy.fft.rfft(samples - numpy.mean(samples))) / count
    amplitude[1:count // 2] *= 2
    return amplitude


def measure(samples, cycles):
    count = len(samples)
    amplitude = spectrum(samples)
    tone = folded_bin(1, cycles, count)
    if tone == 0 or numpy.argmax(amplitude[1:]) + 1 != tone:
        raise waveform.WaveformError(f"the largest bin is {numpy.argmax(amplitude[1:]) + 1}, not the tone's bin {tone}")
    others = amplitude.copy()
    others[[0, tone]] = 0
    spur = int(numpy.argmax(others))
    return {
        "sfdr_db": waveform.decibels(amplitude[tone] / max(others[spur], 1e-300)),
        "spur_bin": spur,
        "tone_mv": amplitude[tone] * 1e3,
        "hd2_db": waveform.decibels(amplitude[folded_bin(2, cycles, count)] / amplitude[tone]),
        "hd3_db": waveform.decibels(amplitude[folded_bin(3, cycles, count)] / amplitude[tone]),
    }


def strobes(columns, count):
    """The last count rising edges of strobe."""
    time, logic = columns["time"], float(numpy.median(columns["vdd"])) / 2
    edges = waveform.crossings(time, columns["strobe"], logic, rising=True)
    if len(edges) < count:
        raise waveform.WaveformError(f"{len(edges)} strobes found, {count} are needed")
    return edges[-count:]


def held_samples(columns, edges):
    time = columns["time"]
    return numpy.array([waveform.at(time, columns["outp"], edge) - waveform.at(time, columns["outn"], edge) for edge in edges])


def summing_levels(columns, edges):
    """Summing-node common mode at the end of the record, and the largest departure from it.

    The level moves with the held sample by a few millivolts, so the end level is the mean of the
    last eighth of the record.
    """
    levels = numpy.array([waveform.at(columns["time"], columns["sumcm"], edge) for edge in edges])
    final = float(numpy.mean(levels[-max(len(edges) // 8, 1):]))
    spread = float(numpy.max(numpy.abs(levels - final)))
    if spread > SUM_DRIFT:
        raise waveform.WaveformError(f"the summing-node common mode departs by {spread * 1e3:.1f} mV from its final "
                                     f"{final * 1e3:.1f} mV during the record, so the record does not start in steady state")
    return {"sum_cm_mv": final * 1e3, "sum_cm_spread_mv": spread * 1e3}


def capacitor_samples(columns, count):
    time, logic = columns["time"], float(numpy.median(columns["vdd"])) / 2
    edges = waveform.crossings(time, columns["bs"], logic, rising=False) + HELD_DELAY
    edges = edges[edges <= time[-1]]
    if len(edges) < count:
        raise waveform.WaveformError(f"{len(edges)} sampling instants found, {count} are needed")
    return numpy.array([waveform.at(time, columns["heldp"], edge) - waveform.at(time, columns["heldn"], edge) for edge in edges[-count:]])


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("file", nargs="?")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--cycles", type=int, default=CYCLES)
    args = parser.parse_args(argv[1:])
    try:
        names = ["vdd", "strobe", "bs", "outp", "outn", "heldp", "heldn", "sumcm"]
        columns = waveform.read(waveform.run_file("sfdr.data", [argv[0], *[args.file] * bool(args.file)]), names)
        edges = strobes(columns, args.samples)
        figures = measure(held_samples(columns, edges), args.cycles)
        held = measure(capacitor_samples(columns, args.samples), args.cycles)
        figures.update({f"held_{name}": held[name] for name in ("sfdr_db", "hd2_db", "hd3_db", "tone_mv")})
        figures.update(summing_levels(columns, edges))
    except waveform.WaveformError as error:
        waveform.fail(str(error))
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv)
