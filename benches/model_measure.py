"""Measurements behind the model bench: block parameters from ngspice output, and the model's
codes against the transistors'."""

import cmath
import math
import re

import numpy as np


class MeasureError(Exception):
    pass


def echoed(text, name):
    """The last value printed as 'name = number'."""
    found = re.findall(r"^\s*%s\s*=\s*([-+0-9.eE]+)\s*$" % re.escape(name), text, re.M)
    if not found:
        raise MeasureError("%s missing from simulator output" % name)
    value = float(found[-1])
    if not math.isfinite(value):
        raise MeasureError("%s is not finite" % name)
    return value


def phasor(time, values, frequency, start, periods, points=200):
    """Complex amplitude of one frequency over whole periods from start; a sine of amplitude A and
    phase p gives A exp(j (p - pi/2))."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    stop = start + periods / frequency
    if time.size < 2 or time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasureError("waveform does not cover %.4g s to %.4g s" % (start, stop))
    grid = start + np.arange(periods * points) / (points * frequency)
    samples = np.interp(grid, time, values)
    return 2 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid))


def harmonics(time, values, frequency, start, periods):
    """Fundamental amplitude, then HD2 and HD3 as ratios with their phases in the model's form
    A (sin t + hd2 sin(2 t + phase2) + hd3 sin(3 t + phase3)), t the fundamental's angle."""
    first = phasor(time, values, frequency, start, periods)
    if abs(first) == 0:
        raise MeasureError("no fundamental")
    second = phasor(time, values, 2 * frequency, start, 2 * periods)
    third = phasor(time, values, 3 * frequency, start, 3 * periods)
    angle = cmath.phase(first) + math.pi / 2
    phase2 = cmath.phase(second) + math.pi / 2 - 2 * angle
    phase3 = cmath.phase(third) + math.pi / 2 - 3 * angle
    wrap = lambda value: math.atan2(math.sin(value), math.cos(value))
    return abs(first), abs(second) / abs(first), wrap(phase2), abs(third) / abs(first), wrap(phase3)


BRIDGE_NODES = ("inp", "inn", "a1p", "a1n", "b1p", "b1n", "a2p", "a2n", "b2p", "b2n", "ip", "in")


def bridge_sweep(points):
    """Bridge resistances from hold-mode operating points at rising differential DC inputs. Each
    point holds the voltages of BRIDGE_NODES but the last two, the currents into inp (ip) and inn
    (in). The equations are those of the differential half circuit.

    The first point must be small, so that both bridges sit at the input common mode and are
    equal: it gives r and r_sw there, with r_iso and r2. Bridge 2 stays at the common mode at every
    point, because only bridge 1's residue reaches it, so each further point gives bridge 1's r and
    r_sw at that level. Returns (fixed, levels), levels a list of (v_pin, r1, r_sw1)."""
    if not points:
        raise MeasureError("the bridge sweep holds no point")
    for point in points:
        for name in BRIDGE_NODES:
            if name not in point or not math.isfinite(point[name]):
                raise MeasureError("operating point lacks %s" % name)

    def differential(p):
        return (p["inp"] - p["inn"], p["a1p"] - p["a1n"], p["b1p"] - p["b1n"], p["a2p"] - p["a2n"],
                p["b2p"] - p["b2n"], (p["ip"] - p["in"]) / 2)

    vin, a, b, c, d, i = differential(points[0])
    if abs(vin) > 0.05 or abs(c) < 1e-5 or abs(i) < 1e-9:
        raise MeasureError("the first point of the sweep is not a small differential input")

    # b2 carries no dc current, so bridge 2 divides between r and r_sw
    ratio = (c - d) / (c + d)
    g = 2 * i / ((a - b) + ratio * (a + b))
    h = ratio * g
    into_second = g * (c - d)
    fixed = {"r": 1 / g, "r_switch": 1 / h, "r_iso": (vin - a) / (2 * i), "r2": (b - c) / (2 * into_second)}
    if min(fixed.values()) <= 0:
        raise MeasureError("bridge resistances are not positive: %s" % fixed)

    levels = []
    for point in points:
        vin, a, b, c, d, i = differential(point)
        into_second = (b - c) / (2 * fixed["r2"])
        g1 = (i + into_second) / (a - b)
        h1 = (i - into_second) / (a + b)
        if g1 <= 0 or h1 <= 0:
            raise MeasureError("bridge 1 conductances are not positive at %.3f V" % vin)
        levels.append((vin, 1 / g1, 1 / h1))
    if any(later[0] <= earlier[0] for earlier, later in zip(levels, levels[1:])):
        raise MeasureError("the sweep's input levels do not rise")
    return fixed, levels


def residue(r1, r_switch1, r2_bridge, r_switch2, r_iso, r2):
    """Hold residue at the bridge output over the input pins, bridge 1 with r1 and r_switch1,
    bridge 2 with r2_bridge and r_switch2, as the model computes it."""
    g1, h1, g2, h2 = 1 / r1, 1 / r_switch1, 1 / r2_bridge, 1 / r_switch2
    y2 = 4 * g2 * h2 / (g2 + h2)
    load = 1 / (r2 + 1 / y2)
    y1 = (g1 + h1) - (g1 - h1) ** 2 / (g1 + h1 + load)
    return (1 / (1 + r_iso * y1)) * ((g1 - h1) / (g1 + h1 + load)) * (1 / (1 + r2 * y2)) * ((g2 - h2) / (g2 + h2))


def swing_residue(levels, residues, peak, points=32):
    """Fundamental of a level-dependent residue over a sine of the given peak, as the model's
    sampler takes it: 2 mean(T(peak sin a) sin^2 a) over a quarter period."""
    angles = (np.arange(points) + 0.5) * np.pi / (2 * points)
    values = np.interp(peak * np.sin(angles), levels, residues)
    return float(2 * np.mean(values * np.sin(angles) ** 2))


def input_for_outputs(inputs, outputs, levels):
    """The input of an inverting amplifier's dc sweep that gives each output level. The output must
    fall monotonically and span every level."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.size < 3 or inputs.size != outputs.size:
        raise MeasureError("the sweep has %d inputs and %d outputs" % (inputs.size, outputs.size))
    if np.any(np.diff(inputs) <= 0):
        raise MeasureError("the sweep's inputs do not rise")
    if np.any(np.diff(outputs) >= 0):
        raise MeasureError("the output does not fall monotonically with the input")
    if outputs[-1] > min(levels) or outputs[0] < max(levels):
        raise MeasureError("the output spans %.3f to %.3f V, short of %.3f to %.3f V"
                           % (outputs[-1], outputs[0], min(levels), max(levels)))
    return [float(np.interp(level, outputs[::-1], inputs[::-1])) for level in levels]


def crossing(levels, decisions):
    """Trip point of a comparator from a rising sweep: the middle between the last level decided
    low and the first decided high, which must be followed only by highs."""
    levels = list(levels)
    decisions = list(decisions)
    if len(levels) != len(decisions) or len(levels) < 2:
        raise MeasureError("sweep has %d levels and %d decisions" % (len(levels), len(decisions)))
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise MeasureError("sweep levels do not rise")
    if decisions[0] or not decisions[-1]:
        raise MeasureError("the comparator did not trip inside the sweep")
    first = decisions.index(True)
    if not all(decisions[first:]):
        raise MeasureError("the comparator's decisions are not monotonic in the sweep")
    return (levels[first - 1] + levels[first]) / 2


def read_codes(path):
    """Lines of 'key code' from the model; keys and codes are numbers, feedthrough lines aside."""
    pairs, feedthrough = [], {}
    try:
        with open(path) as handle:
            for line in handle:
                words = line.split()
                if not words:
                    continue
                if words[0] == "feedthrough" and len(words) == 3:
                    feedthrough[int(words[1])] = float(words[2])
                elif len(words) == 2:
                    pairs.append((float(words[0]), int(words[1])))
                else:
                    raise ValueError(line.strip())
    except (OSError, ValueError) as error:
        raise MeasureError("cannot read model output %s: %s" % (path, error))
    if not pairs:
        raise MeasureError("model output %s holds no codes" % path)
    return pairs, feedthrough


def code_error(model, transistor):
    """Largest |model code - transistor code| over levels given as {level: code} in both."""
    if not transistor or set(model) != set(transistor):
        raise MeasureError("model levels %s differ from transistor levels %s" % (sorted(model), sorted(transistor)))
    return max(abs(model[level] - transistor[level]) for level in transistor)


def sndr(codes, signal_bin):
    """SNDR in dB of a coherent record: the signal bin against every other bin but DC."""
    codes = np.asarray(codes, dtype=float)
    count = len(codes)
    if count < 16 or not 0 < signal_bin < count / 2:
        raise MeasureError("%d codes with the signal in bin %d cannot be analysed" % (count, signal_bin))
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = power[signal_bin]
    rest = power[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise MeasureError("the record has no signal or no noise")
    return 10 * math.log10(signal / rest)


def tone_amplitude(codes, signal_bin):
    """Amplitude in codes of the tone in one bin of a record."""
    codes = np.asarray(codes, dtype=float)
    if len(codes) < 8 or not 0 < signal_bin < len(codes) / 2:
        raise MeasureError("%d codes with the tone in bin %d cannot be analysed" % (len(codes), signal_bin))
    return 2 * abs(np.fft.rfft(codes - codes.mean())[signal_bin]) / len(codes)


def least(amplitudes):
    """The trim code whose tone amplitude is least, {code: amplitude}."""
    if not amplitudes:
        raise MeasureError("no trim code was read")
    return min(sorted(amplitudes), key=lambda code: amplitudes[code])
