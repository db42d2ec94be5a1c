#!/usr/bin/env python3
"""Input-referred noise of a conversion from the integrated .noise summaries of benches/noise.sp."""
import math
import os
import re
import sys

BOLTZMANN = 1.380649e-23
SET_CAPACITANCE = 600e-15
MULTIPLY_PHASES = 9
OTA_BLOCKS = ('xota', 'xmdac', 'xbias', 'xladder', 'xhigh', 'xlow')
TOTAL = 'onoise_total'
LINE = re.compile(r'^\s*(\S+)\s*=\s*(\S+)\s*$')


class NoiseError(Exception):
    pass


def read_values(path):
    if not os.path.isfile(path):
        raise NoiseError('no file %s' % path)
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            match = LINE.match(line)
            if not match:
                raise NoiseError('%s line %d is not "name = value"' % (path, number))
            try:
                value = float(match.group(2))
            except ValueError:
                raise NoiseError('%s line %d has no number' % (path, number))
            if not math.isfinite(value) or value < 0:
                raise NoiseError('%s line %d: %s is %s' % (path, number, match.group(1), value))
            values[match.group(1)] = value
    return values


def device_totals(values, path):
    """Each device's integrated output noise, without its parts (thermal, 1/f, ...).

    ngspice names a device's total onoise_total.DEVICE or onoise_total_DEVICE, and its parts
    DEVICE.PART or DEVICE_PART with the same separator.
    """
    if TOTAL not in values:
        raise NoiseError('%s has no %s' % (path, TOTAL))
    names = [name for name in values if name != TOTAL and name.startswith(TOTAL)
             and name[len(TOTAL)] in '._']
    named = set(names)
    devices = {}
    for name in names:
        cuts = [i for i in range(len(TOTAL) + 2, len(name)) if name[i] in '._']
        if not any(name[:i] in named for i in cuts):
            devices[name[len(TOTAL) + 1:]] = values[name]
    if not devices:
        raise NoiseError('%s holds no device contributions' % path)
    summed = math.sqrt(sum(value ** 2 for value in devices.values()))
    if abs(summed - values[TOTAL]) > 0.01 * values[TOTAL]:
        raise NoiseError('%s: devices add up to %.4g V, the total is %.4g V'
                         % (path, summed, values[TOTAL]))
    return devices


def block(device):
    pieces = device.split('.')
    return pieces[1] if len(pieces) > 2 else 'top'


def budget(hold, multiply, kt):
    devices = device_totals(hold, 'hold summary')
    device_totals(multiply, 'multiply summary')
    ota = math.sqrt(sum(value ** 2 for name, value in devices.items() if block(name) in OTA_BLOCKS))
    other = math.sqrt(sum(value ** 2 for name, value in devices.items()
                          if block(name) not in OTA_BLOCKS))
    sample = math.sqrt(2 * kt / SET_CAPACITANCE)
    cycle = multiply[TOTAL]

    # A residue after multiply phase i reaches the input divided by 2^i. Set B's capture of the
    # held output enters multiply phase 1 at the input's own scale, and the capture after phase i
    # enters phase i + 1 divided by 2^i. The capture after the last phase is never amplified.
    cycles = math.sqrt(sum(0.25 ** i * cycle ** 2 for i in range(1, MULTIPLY_PHASES + 1))
                       + sum(0.25 ** i * sample ** 2 for i in range(1, MULTIPLY_PHASES)))
    total = math.sqrt(2 * sample ** 2 + hold[TOTAL] ** 2 + sample ** 2 + cycles ** 2)
    return {
        'sampling_uv': sample,
        'reset_uv': sample,
        'hold_ota_uv': ota,
        'hold_input_uv': other,
        'capture_uv': sample,
        'cycles_uv': cycles,
        'input_noise_uv': total,
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get('SIGNOFF_DIR')
    if not folder:
        print('noise_budget.py: SIGNOFF_DIR is not set and no folder was given', file=sys.stderr)
        return 2
    try:
        hold = read_values(os.path.join(folder, 'noise_hold.txt'))
        multiply = read_values(os.path.join(folder, 'noise_multiply.txt'))
        constants = read_values(os.path.join(folder, 'noise_kt.txt'))
        if 'kt' not in constants:
            raise NoiseError('noise_kt.txt has no kt')
        shares = budget(hold, multiply, constants['kt'])
    except NoiseError as error:
        print('noise_budget.py: %s' % error, file=sys.stderr)
        return 1
    for name, value in shares.items():
        print('%s = %.1f' % (name, value * 1e6))
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
