"""Residue error of each multiply phase in the conversions that dc_levels.sp writes (dc_levels.data).

At each rising edge of ck the comparators see the ota output V(k). The decision D(k) is read
DECISION_DELAY later, and the next strobe sees V(k+1), which an exact MDAC makes 2 V(k) - D(k) Vref.
The error of phase k is the largest miss of that, over every conversion; a least-squares fit of all
misses to a V(k) + b D(k) + c splits it into a gain error, a reference error and an offset.
"""

import sys

import numpy

import waveform

DECISIONS = 10
DECISION_DELAY = 6e-9


def residues(columns):
    """[(V(k), D(k)) for each strobe] for each conversion, the sampling instants being bs falling edges."""
    time, logic = columns["time"], float(numpy.median(columns["vdd"])) / 2
    samples = waveform.crossings(time, columns["bs"], logic, rising=False)
    strobes = waveform.crossings(time, columns["ck"], logic, rising=True)
    conversions = []
    for start, end in zip(samples, [*samples[1:], numpy.inf]):
        inside = strobes[(strobes > start) & (strobes < end) & (strobes + DECISION_DELAY <= time[-1])]
        if len(inside) < DECISIONS:
            continue
        phases = []
        for strobe in inside[:DECISIONS]:
            volts = waveform.at(time, columns["outp"], strobe) - waveform.at(time, columns["outn"], strobe)
            high = waveform.at(time, columns["dhi"], strobe + DECISION_DELAY) > logic
            low = waveform.at(time, columns["dlo"], strobe + DECISION_DELAY) > logic
            phases.append((volts, 1 if high else (-1 if not low else 0)))
        conversions.append(phases)
    return conversions


def phase_errors(conversions, vref):
    """Largest miss of each multiply phase (signed, volts) and the fit (gain, reference, offset)."""
    if not conversions:
        raise waveform.WaveformError(f"no conversion with {DECISIONS} strobes was found")
    worst = [0.0] * (DECISIONS - 1)
    rows, misses = [], []
    for phases in conversions:
        for index, ((volts, decision), (following, _)) in enumerate(zip(phases, phases[1:])):
            miss = following - (2 * volts - decision * vref)
            if abs(miss) > abs(worst[index]):
                worst[index] = miss
            rows.append((2 * volts, -decision * vref, 1.0))
            misses.append(miss)
    fit = numpy.linalg.lstsq(numpy.array(rows), numpy.array(misses), rcond=None)[0]
    return worst, fit


def main(argv):
    try:
        names = ["vdd", "bs", "ck", "outp", "outn", "dhi", "dlo", "vrefp", "vrefn"]
        columns = waveform.read(waveform.run_file("dc_levels.data", argv), names)
        vref = float(numpy.median(columns["vrefp"] - columns["vrefn"]))
        worst, (gain, reference, offset) = phase_errors(residues(columns), vref)
    except waveform.WaveformError as error:
        waveform.fail(str(error))
    for index, miss in enumerate(worst, 1):
        print(f"residue_error_mv_{index} = {miss * 1e3:.3f}")
    print(f"residue_error_mv = {max(abs(miss) for miss in worst) * 1e3:.3f}")
    print(f"residue_gain_error_pct = {gain * 100:.4f}")
    print(f"residue_reference_error_pct = {reference * 100:.4f}")
    print(f"residue_offset_mv = {offset * 1e3:.3f}")


if __name__ == "__main__":
    main(sys.argv)
