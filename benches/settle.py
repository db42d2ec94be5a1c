#!/usr/bin/env python3
"""Settling time of the ota output in the multiply phase that benches/ota_settle.sp records."""
import os
import sys

import numpy as np

TOLERANCE = 5e-4
FINAL_WINDOW = 5e-9
QUIET_WINDOW = 20e-9
MIN_FINAL = 1e-3


class SettleError(Exception):
    pass


def load(path):
    if not os.path.isfile(path):
        raise SettleError('no waveform file %s' % path)
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                if number == 1:
                    continue
                raise SettleError('%s line %d is not numeric' % (path, number))
            if len(values) != 3:
                raise SettleError('%s line %d has %d columns, expected 3' % (path, number, len(values)))
            rows.append(values)
    if len(rows) < 100:
        raise SettleError('%s holds only %d samples' % (path, len(rows)))
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SettleError('%s holds values that are not finite' % path)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise SettleError('%s: time does not increase' % path)
    return data[:, 0], data[:, 1], data[:, 2]


def phase_start(time, make):
    low, high = make.min(), make.max()
    if high - low < 0.5:
        raise SettleError('make control never switches')
    half = (low + high) / 2
    for i in range(1, len(make)):
        if make[i - 1] < half <= make[i]:
            frac = (half - make[i - 1]) / (make[i] - make[i - 1])
            return time[i - 1] + frac * (time[i] - time[i - 1])
    raise SettleError('make control has no rising edge')


def settle_time(time, output, make):
    start = phase_start(time, make)
    end = time[-1]
    if end - start < QUIET_WINDOW + FINAL_WINDOW:
        raise SettleError('record ends %.3g ns after the phase starts' % ((end - start) * 1e9))

    final = output[time >= end - FINAL_WINDOW].mean()
    if abs(final) < MIN_FINAL:
        raise SettleError('final value %.3g V is too small for a relative band' % final)
    band = TOLERANCE * abs(final)

    quiet = time >= end - QUIET_WINDOW
    if np.any(np.abs(output[quiet] - final) > band):
        raise SettleError('output still moves in the last %.0f ns, it never settles' % (QUIET_WINDOW * 1e9))

    after = np.nonzero(time >= start)[0]
    outside = after[np.abs(output[after] - final) > band]
    if len(outside) == 0:
        return 0.0, final
    i = outside[-1]
    error0 = abs(output[i] - final) - band
    error1 = abs(output[i + 1] - final) - band
    crossing = time[i] + (time[i + 1] - time[i]) * error0 / (error0 - error1)
    return crossing - start, final


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    else:
        folder = os.environ.get('SIGNOFF_DIR')
        if not folder:
            print('settle.py: SIGNOFF_DIR is not set and no file was given', file=sys.stderr)
            return 2
        path = os.path.join(folder, 'settle.txt')
    try:
        seconds, final = settle_time(*load(path))
    except SettleError as error:
        print('settle.py: %s' % error, file=sys.stderr)
        return 1
    print('settle_ns = %.3f' % (seconds * 1e9))
    print('final_mv = %.3f' % (final * 1e3))
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
