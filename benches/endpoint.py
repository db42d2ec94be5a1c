"""Endpoint-line error of the DC-level conversions that dc_levels.sp writes (dc_levels.data).

Each conversion pairs the code read while valid is high with the differential input at the
sampling instant (the falling edge of bs) that precedes it. The last LEVELS conversions count;
the ones before them let the converter start.
"""

import sys

import numpy

import waveform

LEVELS = 8
BITS = 10
SLOPE_TOLERANCE = 0.1
STUCK = 1023


def conversions(columns):
    """[(differential input at the sampling instant, code)] for every conversion in the file."""
    time, logic = columns["time"], float(numpy.median(columns["vdd"])) / 2
    samples = waveform.crossings(time, columns["bs"], logic, rising=False)
    found = []
    for start in waveform.crossings(time, columns["valid"], logic, rising=True):
        earlier = samples[samples < start]
        if not len(earlier):
            continue
        middle = start + 2e-9
        code = sum((waveform.at(time, columns[f"code{bit}"], middle) > logic) << bit for bit in range(BITS))
        volts = waveform.at(time, columns["inp"], earlier[-1]) - waveform.at(time, columns["inn"], earlier[-1])
        found.append((volts, code))
    return found


def endpoint_error(points, vref):
    """Largest distance in LSB of a code from the line through the lowest and highest input's codes.

    A line whose slope is more than 10 % from one code per LSB gives STUCK, so that a converter
    that does not convert can't pass.
    """
    points = sorted(points)
    (first_volts, first_code), (last_volts, last_code) = points[0], points[-1]
    if last_volts - first_volts <= 0:
        raise waveform.WaveformError("the inputs span no range, so no endpoint line exists")
    slope = (last_code - first_code) / (last_volts - first_volts)
    ideal = 2**BITS / (2 * vref)
    if abs(slope / ideal - 1) > SLOPE_TOLERANCE:
        return float(STUCK), slope / ideal
    return max(abs(code - first_code - slope * (volts - first_volts)) for volts, code in points), slope / ideal


def main(argv):
    try:
        names = ["vdd", "bs", "valid", "inp", "inn", "vrefp", "vrefn", *(f"code{bit}" for bit in range(BITS))]
        columns = waveform.read(waveform.run_file("dc_levels.data", argv), names)
        found = conversions(columns)
        if len(found) < LEVELS:
            raise waveform.WaveformError(f"{len(found)} conversions finished, {LEVELS} are needed")
        points = found[-LEVELS:]
        vref = float(numpy.median(columns["vrefp"] - columns["vrefn"]))
        error, slope = endpoint_error(points, vref)
    except waveform.WaveformError as error:
        waveform.fail(str(error))
    for index, (volts, code) in enumerate(points, 1):
        print(f"vin{index}_mv = {volts * 1e3:.3f}")
        print(f"code{index} = {code}")
    print(f"slope_ratio = {slope:.5f}")
    print(f"endpoint_error_lsb = {error:.3f}")


if __name__ == "__main__":
    main(sys.argv)
