#!/usr/bin/env python3
"""Fails a whole-circuit run whose boost rail left regulation in the window it measures.

The whole-circuit decks start from vboost = 1.85 V and take their figures as if the boost were
in regulation. Each deck measures vboost_low and vboost_high, the least and greatest vboost over
its measured window, into its run.log; this script reads both and fails the run unless both lie
within 3 % of 1.85 V, the band that the startup bench calls started.
"""
import math
import os
import re
import sys

NOMINAL = 1.85
BAND = 0.03
NAMES = ('vboost_low', 'vboost_high')
LINE = re.compile(r'^\s*(vboost_low|vboost_high)\s*=\s*(\S+)')


class RailError(Exception):
    pass


def read(path):
    if not os.path.isfile(path):
        raise RailError('no file %s' % path)
    found = {}
    with open(path) as handle:
        for line in handle:
            match = LINE.match(line)
            if not match:
                continue
            name = match.group(1)
            if name in found:
                raise RailError('%s: %s is measured twice' % (path, name))
            try:
                value = float(match.group(2))
            except ValueError:
                raise RailError('%s: %s is %r, not a number' % (path, name, match.group(2))) from None
            if not math.isfinite(value):
                raise RailError('%s: %s is %s' % (path, name, value))
            found[name] = value
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise RailError('%s lacks %s' % (path, ' and '.join(missing)))
    return found['vboost_low'], found['vboost_high']


def check(low, high):
    if low > high:
        raise RailError('vboost_low %.4f V is above vboost_high %.4f V' % (low, high))
    floor, ceiling = NOMINAL * (1 - BAND), NOMINAL * (1 + BAND)
    if low < floor:
        raise RailError('vboost falls to %.4f V, under %.4f V: the boost is out of regulation'
                        % (low, floor))
    if high > ceiling:
        raise RailError('vboost rises to %.4f V, over %.4f V: the boost is out of regulation'
                        % (high, ceiling))


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get('SIGNOFF_DIR')
    if not folder:
        print('rails.py: SIGNOFF_DIR is not set and no folder was given', file=sys.stderr)
        return 2
    try:
        low, high = read(os.path.join(folder, 'run.log'))
        check(low, high)
    except RailError as error:
        print('rails.py: %s' % error, file=sys.stderr)
        return 1
    print('vboost_low_v = %.4f' % low)
    print('vboost_high_v = %.4f' % high)
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
