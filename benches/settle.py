#!/usr/bin/env python3
"""Settling time of the ota output in the multiply phases that benches/ota_settle.sp records."""
import os
import sys

import numpy as np

TOLERANCE = 5e-4
FINAL_WINDOW = 1e-9
QUIET_WINDOW = 4e-9
MULTIPLY_WINDOW = 56e-9
FULL_SCALE = 0.28
COLUMNS = 5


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
            if len(values) != COLUMNS:
                raise SettleError('%s line %d has %d columns, expected %d'
                                  % (path, number, len(values), COLUMNS))
            rows.append(values)
    if len(rows) < 100:
        raise SettleError('%s holds only %d samples' % (path, len(rows)))
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SettleError('%s holds values that are not finite' % path)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise SettleError('%s: time does not increase' % path)
    return data.T


def rising_edges(time, control, name, fraction=0.5):
    low, high = control.min(), control.max()
    if high - low < 0.5:
        raise SettleError('%s never switches' % name)
    half = low + fraction * (high - low)
    edges = []
    for i in np.nonzero((control[:-1] < half) & (control[1:] >= half))[0]:
        frac = (half - control[i]) / (control[i + 1] - control[i])
        edges.append(time[i] + frac * (time[i + 1] - time[i]))
    return edges


def phase_settling(time, output, make, strobe):
    before = (time >= strobe - FINAL_WINDOW) & (time < strobe)
    if not np.any(before):
        raise SettleError('no samples before the strobe at %.1f ns' % (strobe * 1e9))
    final = output[before].mean()
    if abs(final) < FULL_SCALE:
        return None, final
    band = TOLERANCE * abs(final)

    quiet = (time >= strobe - QUIET_WINDOW) & (time < strobe)
    if np.any(np.abs(output[quiet] - final) > band):
        raise SettleError('phase made at %.1f ns is still outside 0.05 %% of %.1f mV %.0f ns '
                          'before its strobe' % (make * 1e9, final * 1e3, QUIET_WINDOW * 1e9))

    after = np.nonzero((time >= make) & (time < strobe))[0]
    outside = after[np.abs(output[after] - final) > band]
    if len(outside) == 0:
        return 0.0, final
    i = outside[-1]
    error0 = abs(output[i] - final) - band
    error1 = abs(output[i + 1] - final) - band
    crossing = time[i] + (time[i + 1] - time[i]) * error0 / (error0 - error1)
    return crossing - make, final


def settle_times(time, output, make_a, make_b, strobe):
    makes = sorted(rising_edges(time, make_a, 'set A make control')
                   + rising_edges(time, make_b, 'set B make control'))
    # the sampling set opens with the strobe and kicks the output, so a phase ends where the
    # strobe starts to rise
    strobes = rising_edges(time, strobe, 'strobe', fraction=0.05)

    # A multiply phase is strobed 48 ns after its make. Track and the hold transfer, which are
    # strobed later, are left out.
    phases = []
    for make in makes:
        following = [edge for edge in strobes if edge > make]
        if not following:
            raise SettleError('phase made at %.1f ns has no strobe after it' % (make * 1e9))
        if following[0] - make > MULTIPLY_WINDOW:
            continue
        seconds, final = phase_settling(time, output, make, following[0])
        phases.append((seconds, final))
    if not phases:
        raise SettleError('the record holds no multiply phase')
    return phases


def worst_full_scale(phases):
    full = [(seconds, final, number) for number, (seconds, final) in enumerate(phases, 1)
            if seconds is not None]
    if not full:
        raise SettleError('no multiply phase ends at a full-scale residue of %.0f mV or more'
                          % (FULL_SCALE * 1e3))
    return max(full), len(full)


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
        phases = settle_times(*load(path))
        (seconds, final, number), count = worst_full_scale(phases)
    except SettleError as error:
        print('settle.py: %s' % error, file=sys.stderr)
        return 1
    for index, (phase_seconds, phase_final) in enumerate(phases, 1):
        if phase_seconds is None:
            print('phase %d: to %.1f mV, below full scale' % (index, phase_final * 1e3))
        else:
            print('phase %d: %.3f ns to %.1f mV' % (index, phase_seconds * 1e9, phase_final * 1e3))
    print('settle_ns = %.3f' % (seconds * 1e9))
    print('final_mv = %.3f' % (final * 1e3))
    print('worst_phase = %d' % number)
    print('full_scale_phases = %d' % count)
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
