#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys

import numpy as np

TONE_HZ = 200e6
SETTLE_PERIODS = 1
WINDOW_PERIODS = 4
POINTS_PER_PERIOD = 200
SEARCH_VDD = 1.8
SEARCH_TEMP = 27.0
SIGNED_CODES = list(range(-8, 8))


class BenchError(Exception):
    pass


def unsigned(code):
    return code & 15


def tone_phasor(time, values, start, periods, frequency=TONE_HZ):
    """Complex amplitude of one tone over whole periods from start."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    stop = start + periods / frequency
    if time.size < 2 or time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise BenchError("waveform does not cover %.3g s to %.3g s" % (start, stop))
    grid = start + np.arange(periods * POINTS_PER_PERIOD) / (POINTS_PER_PERIOD * frequency)
    samples = np.interp(grid, time, values)
    return 2 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid))


def read_columns(path, count):
    """wrdata writes a time column before every vector, keep one time and the values."""
    if not os.path.isfile(path):
        raise BenchError("simulator wrote no data file %s" % path)
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError("garbled data in %s: %s" % (path, error))
    if table.shape[0] < 2 or table.shape[1] != 2 * count:
        raise BenchError("%s has %s values, expected %d columns" % (path, table.shape, 2 * count))
    if not np.all(np.isfinite(table)):
        raise BenchError("%s holds values that are not finite" % path)
    return table[:, 0], [table[:, 2 * k + 1] for k in range(count)]


def measured(text, name):
    found = re.findall(r"^%s\s*=\s*([-+0-9.eE]+)" % re.escape(name), text, re.M)
    if not found:
        raise BenchError("measure %s missing from simulator output" % name)
    return float(found[-1])


def feedthrough(time, inp, inn, top_p, top_n, start):
    phasor_in = tone_phasor(time, inp - inn, start, WINDOW_PERIODS)
    if abs(phasor_in) == 0:
        raise BenchError("input tone is missing")
    return tone_phasor(time, top_p - top_n, start, WINDOW_PERIODS) / phasor_in


def decibel(value):
    return 20 * math.log10(max(abs(value), 1e-15))


def search(evaluate):
    """Binary search for the least feedthrough over signed trim codes, then both neighbours.

    evaluate takes a list of signed codes and returns {code: feedthrough in dB}.
    """
    known = {}

    def need(codes):
        missing = [code for code in codes if code in SIGNED_CODES and code not in known]
        if missing:
            result = evaluate(missing)
            for code in missing:
                if code not in result:
                    raise BenchError("no feedthrough for trim code %d" % code)
                known[code] = result[code]

    low, high = SIGNED_CODES[0], SIGNED_CODES[-1]
    for _ in range(len(SIGNED_CODES)):
        if low >= high:
            break
        middle = (low + high) // 2
        need([middle, middle + 1])
        if known[middle + 1] < known[middle]:
            low = middle + 1
        else:
            high = middle

    need([low - 1, low, low + 1])
    candidates = [code for code in (low - 1, low, low + 1) if code in known]
    best = min(candidates, key=lambda code: known[code])
    return best, known


def rig(index, code, cm, bias, lines):
    tag = str(index)
    bits = [(unsigned(code) >> k) & 1 for k in range(4)]
    lines += [
        "Vp%s sp%s 0 dc %g sin(%g 0.25 %g 0 0 0)" % (tag, tag, cm, cm, TONE_HZ),
        "Vn%s sn%s 0 dc %g sin(%g 0.25 %g 0 0 180)" % (tag, tag, cm, cm, TONE_HZ),
        "Rp%s sp%s inp%s 50" % (tag, tag, tag),
        "Rn%s sn%s inn%s 50" % (tag, tag, tag),
        "Csp%s sump%s vcm 0.5p" % (tag, tag),
        "Csn%s sumn%s vcm 0.5p" % (tag, tag),
    ]
    for bit in range(4):
        lines.append("Vt%s_%d trim%s_%d 0 %s" % (tag, bit, tag, bit, "{vdd}" if bits[bit] else "0"))
    lines.append("Xs%s vdd 0 vboost vgh%s inp%s inn%s vcm sump%s sumn%s bs bt br trim%s_0 trim%s_1 trim%s_2 trim%s_3 sampler"
                 % (tag, bias, tag, tag, tag, tag, tag, tag, tag, tag))


def fixture(text, path):
    """An xschem netlist of a neighbouring block as a subcircuit, for a configuration that signs
    off only the sampler."""
    body = []
    for line in text.splitlines():
        if line.startswith("**.subckt ") or line.startswith("**.ends"):
            body.append(line[2:])
        elif line.strip().lower() != ".end":
            body.append(line)
    if sum(line.startswith(".subckt ") for line in body) != 1 or sum(line == ".ends" for line in body) != 1:
        raise BenchError("%s is not the netlist of one block" % path)
    return "\n".join(body) + "\n"


def fixtures(paths, folder):
    """Writes the given block netlists as subcircuits and returns the file to include, if any."""
    if not paths:
        return None
    texts = []
    for path in paths:
        if not os.path.isfile(path):
            raise BenchError("no fixture netlist %s" % path)
        with open(path) as handle:
            texts.append(fixture(handle.read(), path))
    target = os.path.join(folder, "fixtures.spice")
    with open(target, "w") as handle:
        handle.write("".join(texts))
    return target


def deck(rigs, vdd, temp, with_boost, data, extra=None):
    """rigs: list of (code, cm, bias) where bias names the bridge_bias instance that feeds the rig."""
    period = 1 / TONE_HZ
    start = SETTLE_PERIODS * period
    stop = (SETTLE_PERIODS + WINDOW_PERIODS) * period
    lines = [
        "* sampler hold-mode feedthrough",
        ".include %s" % os.environ["SIGNOFF_HEADER"],
        ".include %s" % os.environ["SIGNOFF_NETLIST"],
    ]
    if extra:
        lines.append(".include %s" % extra)
    if vdd is not None:
        lines += [".temp %g" % temp, ".param vdd=%g" % vdd]
    lines += [
        "Vdd vdd 0 {vdd}",
        "Vcm vcm_src 0 0.9",
        "Rcm vcm_src vcm 20",
        "Ccm vcm 0 10p",
        "Vbs bs_src 0 {vdd}",
        "Rbs bs_src bs 100",
        "Vbr br_src 0 {vdd}",
        "Rbr br_src br 100",
        "Vbt bt_src 0 0",
        "Rbt bt_src bt 100",
        "Btemp temp_c 0 v=temper",
        ".options klu",
    ]
    biases = []
    for index, (code, cm, bias) in enumerate(rigs):
        rig(index, code, cm, bias, lines)
        if bias not in biases:
            biases.append(bias)
            lines += [
                "Ib%s ib%s 0 10u" % (bias, bias),
                "Xb%s vdd 0 vboost vgh%s inp%d inn%d ib%s bridge_bias" % (bias, bias, index, index, bias),
            ]
    if with_boost:
        lines += [
            "Vpump pump_src 0 pulse(0 {vdd} 1n 200p 200p 7.8n 64n)",
            "Rpump pump_src pump 1k",
            "Ibo ibo 0 5u",
            "Xbo vdd 0 pump vcm vboost ibo boost",
            ".ic v(vboost)=1.85 v(xbo.start)=0",
        ]
    else:
        # the search only ranks codes, so vboost comes from a source to save the pump's edges
        lines += ["Vbo vboost_src 0 1.85", "Rbo vboost_src vboost 10"]
    vectors = []
    for index in range(len(rigs)):
        vectors += ["v(inp%d)" % index, "v(inn%d)" % index, "v(xs%d.b2p)" % index, "v(xs%d.b2n)" % index]
    lines += [
        ".control",
        "save %s v(vdd) v(temp_c) v(vboost)" % " ".join(vectors),
        "tran 20p %g 0" % stop,
        "meas tran temp_sim avg v(temp_c) from=0 to=%g" % stop,
        "meas tran vdd_sim avg v(vdd) from=0 to=%g" % stop,
        "meas tran vboost_avg avg v(vboost) from=%g to=%g" % (start, stop),
        "wrdata %s %s" % (data, " ".join(vectors)),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", start


def simulate(name, rigs, vdd, temp, with_boost, extra=None):
    folder = os.environ["SIGNOFF_DIR"]
    data = os.path.join(folder, name + ".dat")
    text, start = deck(rigs, vdd, temp, with_boost, data, extra)
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    if os.path.exists(data):
        os.remove(data)
    run = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^(Error|.*fatal)", run.stdout + run.stderr, re.M | re.I):
        raise BenchError("ngspice failed on %s, see %s.log" % (name, name))

    want_vdd = vdd if vdd is not None else float(os.environ["SIGNOFF_VDD"])
    want_temp = temp if vdd is not None else float(os.environ["SIGNOFF_TEMP"])
    got_temp = measured(run.stdout, "temp_sim")
    got_vdd = measured(run.stdout, "vdd_sim")
    if abs(got_temp - want_temp) > 0.01 or abs(got_vdd - want_vdd) > 1e-4:
        raise BenchError("%s ran at %g C and %g V, not %g C and %g V" % (name, got_temp, got_vdd, want_temp, want_vdd))

    time, columns = read_columns(data, 4 * len(rigs))
    results = []
    for index in range(len(rigs)):
        inp, inn, top_p, top_n = columns[4 * index:4 * index + 4]
        results.append(feedthrough(time, inp, inn, top_p, top_n, start))
    return results


def main():
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if not os.environ.get(key):
            raise BenchError("%s is not set" % key)

    # block netlists named on the command line stand in for cells the configuration does not hold
    extra = fixtures([os.path.abspath(path) for path in sys.argv[1:]], os.environ["SIGNOFF_DIR"])
    runs = []

    def evaluate(codes):
        runs.append(codes)
        rigs = [(code, 0.9, "0") for code in codes]
        values = simulate("search%d" % len(runs), rigs, SEARCH_VDD, SEARCH_TEMP, with_boost=False, extra=extra)
        return {code: decibel(value) for code, value in zip(codes, values)}

    best, known = search(evaluate)

    # each common mode gets its own bridge_bias, which senses it
    final = simulate("measure", [(best, 0.9, "0"), (best, 0.8, "1"), (best, 1.0, "2")], None, None, with_boost=True,
                     extra=extra)
    ratio = final[0]
    print("trim_code = %d" % unsigned(best))
    print("ft_search_db = %.2f" % known[best])
    print("ft_untrimmed_db = %.2f" % known[0])
    print("ft_db = %.2f" % decibel(ratio))
    print("ft_i_db = %.2f" % decibel(ratio.real))
    print("ft_q_db = %.2f" % decibel(ratio.imag))
    print("ft_db_cm08 = %.2f" % decibel(final[1]))
    print("ft_db_cm10 = %.2f" % decibel(final[2]))
    print("search_runs = %d" % len(runs))


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print("feedthrough: %s" % error, file=sys.stderr)
        sys.exit(1)
