#!/usr/bin/env python3
import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import endpoint  # noqa: E402
import feedthrough  # noqa: E402
import model_measure as measure  # noqa: E402
import rails  # noqa: E402
import waveform  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")

TEMPERATURES = (-40.0, 27.0, 125.0)
BRIDGE_LEVELS = [0.02 + 0.08 * step for step in range(7)]
PIN_LEVELS = [0.05 * step for step in range(10)]
HOLD_LEVELS = [0.05, 0.2, 0.35, 0.5]
OTA_SWEEP = 2e-3
OTA_LEVELS = [-0.6 + 0.1 * step for step in range(13)]
TRACK_HZ = 246.948e6
TRACK_PERIODS = 4
TRIM_HZ = 200e6
FRAME_HZ = 125e6 / 250
SNDR_SAMPLES = 64
SNDR_CYCLES = 31609
TRIM_SAMPLES = 24
TRIM_CYCLES = 5
SWEEP_STEP = 4e-3
SWEEP_SPAN = 40e-3
STROBE = 16e-9


class BenchError(Exception):
    pass


def folder():
    return os.environ["SIGNOFF_DIR"]


def includes():
    return [".include %s" % os.environ["SIGNOFF_HEADER"], ".include %s" % os.environ["SIGNOFF_NETLIST"]]


def kit_cells():
    """The kit's inverter that drives the strobe and the sequencer's outputs, taken from the kit
    as signoff takes it for a plain deck."""
    source = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
    try:
        with open(source) as handle:
            text = handle.read()
    except OSError as error:
        raise BenchError("cannot read the kit's cells: %s" % error)
    found = re.search(r"^\.subckt sky130_fd_sc_hd__inv_1 .*?^\.ends", text, re.M | re.S)
    if not found:
        raise BenchError("the kit has no sky130_fd_sc_hd__inv_1")
    path = os.path.join(folder(), "kit.spice")
    with open(path, "w") as handle:
        handle.write(found.group(0) + "\n")
    return ".include %s" % path


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(name, text):
    """Runs one deck in the run folder and returns ngspice's output."""
    path = os.path.join(folder(), name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    run = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder())
    output = run.stdout + run.stderr
    with open(os.path.join(folder(), name + ".log"), "w") as handle:
        handle.write(output)
    if run.returncode != 0 or re.search(r"^\s*(Error|.*fatal|.*Timestep too small)", output, re.M | re.I):
        raise BenchError("ngspice failed on %s, see %s.log" % (name, name))
    return output


def table(name, count, rows=2):
    """wrdata columns: one time column and count values."""
    path = os.path.join(folder(), name)
    if not os.path.isfile(path):
        raise BenchError("simulator wrote no %s" % name)
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count or data.shape[0] < rows or not np.all(np.isfinite(data)):
        raise BenchError("%s is garbled" % name)
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def plain(deck, name):
    """A plain bench deck of this project with the configuration's models and cells in place of
    its own, as signoff runs it."""
    with open(os.path.join(BENCHES, deck)) as handle:
        lines = handle.read().splitlines()
    kept = []
    for line in lines[1:]:
        found = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if re.match(r"\s*\.lib\s", line, re.I) or (found and "build/netlists" in found.group(1)):
            continue
        kept.append(inlined(os.path.join(BENCHES, found.group(1))).rstrip("\n") if found else line)
    return "\n".join([lines[0]] + includes() + kept) + "\n"


def inlined(path):
    """A deck with its own includes written out, for a whole-circuit deck read through
    $SIGNOFF_NETLIST."""
    out = []
    with open(path) as handle:
        for line in handle:
            found = re.match(r"\s*\.include\s+(\S+)", line, re.I)
            if found:
                out.append(inlined(os.path.normpath(os.path.join(os.path.dirname(path), found.group(1)))))
            else:
                out.append(line.replace("$ROOT", ROOT))
    return "".join(out)


def sampler_rig(lines, regulated=True):
    """The sampler with vboost from a source and vgh from bridge_bias, or in track, where the
    bridges are open, from a source as in the sampler_ac bench."""
    lines += [
        "Vdd vdd 0 {vdd}",
        "Vcm vcm_src 0 0.9", "Rcm vcm_src vcm 20", "Ccm vcm 0 10p",
        "Vbo vboost_src 0 1.85", "Rbo vboost_src vboost 10",
    ]
    if regulated:
        lines += ["Ib ib 0 10u", "Xb vdd 0 vboost vgh inp inn ib bridge_bias"]
    else:
        lines += ["Vgh vgh_src 0 1.6", "Rgh vgh_src vgh 1k"]
    lines += [
        "Csp sump vcm 0.5p", "Csn sumn vcm 0.5p",
        "Xs vdd 0 vboost vgh inp inn vcm sump sumn bs bt br trim0 trim1 trim2 trim3 sampler",
        "Rbt bt_src bt 100", "Vbt bt_src 0 0",
    ]


# capacitors

def capacitor_geometry(netlist):
    """W and L of the sampler's Cs units and the mdac's Cs and Cf from the configuration's netlist,
    and the estimated summing-node wiring of the top level."""
    cells, current = {}, None
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            cells[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0] in "Xx" and "cap_mim" in line:
            size = dict(re.findall(r"\b([wl])=([0-9.]+)", line.lower()))
            cells[current].append((words[1], words[2], float(size["w"]), float(size["l"])))
    try:
        sampler = [(w, l) for a, b, w, l in cells["sampler"] if "b2p" in (a, b)]
        mdac_cs = [(w, l) for a, b, w, l in cells["mdac"] if {a, b} == {"a_sp", "a_cp"}]
        mdac_cf = [(w, l) for a, b, w, l in cells["mdac"] if {a, b} == {"a_sp", "a_fp"}]
    except KeyError as error:
        raise BenchError("netlist lacks the cell %s" % error)
    if not sampler or len(mdac_cs) != 1 or len(mdac_cf) != 1:
        raise BenchError("netlist has %d sampler Cs units, %d mdac Cs and %d Cf" % (len(sampler), len(mdac_cs), len(mdac_cf)))
    return {"sampler": sampler, "mdac_cs": mdac_cs, "mdac_cf": mdac_cf}


def capacitors():
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        geometry = capacitor_geometry(handle.read())
    lines = ["* capacitor values at this corner"] + includes() + ["Vac drive 0 dc 0 ac 1"]
    names = []
    for group, units in geometry.items():
        for index, (w, l) in enumerate(units):
            name = "%s%d" % (group, index)
            names.append((group, name))
            lines += ["V%s drive t_%s 0" % (name, name), "X%s t_%s 0 sky130_fd_pr__cap_mim_m3_1 w=%g l=%g mf=1 m=1" % (name, name, w, l)]
    lines += [".control", "ac lin 1 1meg 1meg"]
    for _, name in names:
        lines += ["let c_%s = mag(i(v%s)) / (2 * pi * 1e6)" % (name, name), 'echo "c_%s = $&c_%s"' % (name, name)]
    lines += [".endc", ".end"]
    output = simulate("capacitors", "\n".join(lines) + "\n")
    total = {group: 0.0 for group in geometry}
    for group, name in names:
        total[group] += measure.echoed(output, "c_" + name)

    with open(os.path.join(ROOT, "spice", "azurite_adc.spice")) as handle:
        wiring = re.search(r"^cwire_sump\s+sump\s+\S+\s+([0-9.]+)f", handle.read(), re.M)
    if not wiring:
        raise BenchError("the top level has no summing-node wiring estimate")
    return {"sampler_cs_f": total["sampler"], "mdac_cs_f": total["mdac_cs"], "mdac_cf_f": total["mdac_cf"],
            "ota_c_input_f": float(wiring.group(1)) * 1e-15}


# sampler

def sampler_track():
    output = simulate("sampler_ac", plain("sampler_ac.sp", "sampler_ac"))
    parameters = {
        "sampler_gain": 10 ** (measure.echoed(output, "dc_gain_db") / 20),
        "sampler_f3db_hz": measure.echoed(output, "f3db_mhz") * 1e6,
    }

    # a full-scale tone in track, then the bottom plates open
    period = 1 / TRACK_HZ
    start = 3 * period
    stop = start + TRACK_PERIODS * period
    edge = stop + 1e-9
    lines = ["* sampler track distortion and sampling delay"] + includes()
    sampler_rig(lines, regulated=False)
    lines += [
        "Vp sp 0 dc 0.9 sin(0.9 0.25 %g)" % TRACK_HZ,
        "Vn sn 0 dc 0.9 sin(0.9 -0.25 %g)" % TRACK_HZ,
        "Rp sp inp 50", "Rn sn inn 50",
        "Vbs bs_src 0 pwl(0 {vdd} %g {vdd} %g 0)" % (edge, edge + 100e-12), "Rbs bs_src bs 100",
        "Vbr br_src 0 0", "Rbr br_src br 100",
        "Vt0 trim0 0 0", "Vt1 trim1 0 0", "Vt2 trim2 0 0", "Vt3 trim3 0 0",
        ".control",
        "save v(sp) v(sn) v(xs.b2p) v(xs.b2n) v(xs.botp) v(xs.botn) v(bs) v(xs.gbs)",
        "tran 10p %g 0 10p" % (edge + 3e-9),
        "let held = v(xs.b2p) - v(xs.botp) - v(xs.b2n) + v(xs.botn)",
        "let drive = v(sp) - v(sn)",
        "meas tran bs_edge when v(bs)=%g fall=1" % (0.5 * float(os.environ["SIGNOFF_VDD"])),
        "meas tran gate_edge when v(xs.gbs)=1.4 fall=1",
        "let sampler_delay = gate_edge - bs_edge",
        'echo "sampler_delay = $&sampler_delay"',
        "wrdata sampler_track.dat held drive",
        ".endc", ".end",
    ]
    output = simulate("sampler_track", "\n".join(lines) + "\n")
    time, (held, drive) = table("sampler_track.dat", 2)
    amplitude, hd2, phase2, hd3, phase3 = measure.harmonics(time, held, TRACK_HZ, start, TRACK_PERIODS)
    delay = measure.echoed(output, "sampler_delay")
    if not 0 < delay < 5e-9:
        raise BenchError("sampling delay of %.3g s is out of range" % delay)
    parameters.update({
        "sampler_delay_s": delay,
        "sampler_hd_amplitude_v": amplitude,
        "sampler_hd2": hd2, "sampler_hd2_phase": phase2,
        "sampler_hd3": hd3, "sampler_hd3_phase": phase3,
        "sampler_track_gain_at_tone": amplitude / abs(measure.phasor(time, drive, TRACK_HZ, start, TRACK_PERIODS)),
    })
    return parameters


def bridge_rig(lines, level):
    sampler_rig(lines)
    lines += [
        "Vd d 0 dc %g ac 1" % level,
        "Ep sp 0 vol='0.9 + v(d) / 2'", "En sn 0 vol='0.9 - v(d) / 2'",
        "Rp sp ip 50", "Rn sn in 50", "Vmp ip inp 0", "Vmn in inn 0",
        "Vbs bs_src 0 {vdd}", "Rbs bs_src bs 100",
        "Vbr br_src 0 {vdd}", "Rbr br_src br 100",
        ".options vntol=1e-9 abstol=1e-14",
    ]


def bridges():
    """r(code) and r_sw from hold-mode operating points at three temperatures, and the share of
    the feedthrough that the static bridges do not describe from one transient at the reset code."""
    vectors = ["v(inp)", "v(inn)"] + ["v(xs.%s)" % node for node in measure.BRIDGE_NODES[2:10]] + ["i(vmp)", "i(vmn)"]
    lines = ["* bridge resistances in hold"] + includes()
    bridge_rig(lines, BRIDGE_LEVELS[0])

    # the trim bits from one swept source, so that each code starts from the last one's solution
    lines.append("Vcode code 0 0")
    lines += ["Bt%d trim%d 0 v = {vdd} * (floor(v(code) / %d + 0.01) - 2 * floor(v(code) / %d + 0.01))"
              % (bit, bit, 2 ** bit, 2 ** (bit + 1)) for bit in range(4)]
    lines.append(".control")
    for index, temperature in enumerate(TEMPERATURES):
        lines += [
            "option temp=%g" % temperature,
            "dc vd %g %g %g" % (BRIDGE_LEVELS[0], BRIDGE_LEVELS[-1], BRIDGE_LEVELS[1] - BRIDGE_LEVELS[0]),
            "wrdata bridge_levels_%d.dat %s" % (index, " ".join(vectors)),
            "destroy all",
            "dc vcode 0 15 1",
            "wrdata bridge_codes_%d.dat %s" % (index, " ".join(vectors)),
            "destroy all",
        ]
    lines += [".endc", ".end"]
    simulate("bridges", "\n".join(lines) + "\n")

    parameters = {"bridge_levels": len(PIN_LEVELS)}
    for index, level in enumerate(PIN_LEVELS):
        parameters["bridge_level%d_v" % index] = level
    room = TEMPERATURES.index(27.0)
    corner = float(os.environ["SIGNOFF_TEMP"])
    for index, temperature in enumerate(TEMPERATURES):
        parameters["bridge_temperature%d_c" % index] = temperature

        # Bridge 1's level dependence is swept at the reset code. It lies in the switches, so
        # every code takes the same change of r_sw and of r with the level.
        _, columns = table("bridge_levels_%d.dat" % index, len(vectors), rows=len(BRIDGE_LEVELS))
        points = [dict(zip(measure.BRIDGE_NODES, values)) for values in zip(*columns)]
        reset, shape = measure.bridge_sweep(points)
        pins = [level for level, _, _ in shape]
        if index == room:
            parameters["bridge_r_iso_ohm"] = reset["r_iso"]
            parameters["bridge_r2_ohm"] = reset["r2"]
            parameters["bridge_pin_ratio"] = float(np.median([p["inp"] - p["inn"] for p in points]) /
                                                   np.median(BRIDGE_LEVELS))

        _, columns = table("bridge_codes_%d.dat" % index, len(vectors), rows=16)
        for code, values in enumerate(zip(*columns)):
            fixed, _ = measure.bridge_sweep([dict(zip(measure.BRIDGE_NODES, values))])
            parameters["bridge_r_code%d_%d_ohm" % (code, index)] = fixed["r"]
            parameters["bridge_r_switch%d_%d_ohm" % (code, index)] = fixed["r_switch"]
            for position, level in enumerate(PIN_LEVELS):
                parameters["bridge_r1_%d_%d_%d_ohm" % (code, index, position)] = (
                    fixed["r"] + float(np.interp(level, pins, [r for _, r, _ in shape])) - shape[0][1])
                parameters["bridge_r_switch1_%d_%d_%d_ohm" % (code, index, position)] = (
                    fixed["r_switch"] + float(np.interp(level, pins, [s for _, _, s in shape])) - shape[0][2])

    if corner not in TEMPERATURES:
        raise BenchError("the corner's temperature %g C is not one of the bridge tables'" % corner)

    # one transient of the feedthrough bench at the reset code gives the quadrature share, which
    # bypasses both bridges; ac cannot, because the bridges balance only over the tone's swing
    try:
        ratio = feedthrough.simulate("coupling", [(0, 0.9, "0")], None, None, with_boost=False)[0]
    except feedthrough.BenchError as error:
        raise BenchError(str(error))
    here = TEMPERATURES.index(corner)
    static = [static_residue(parameters, 0, here, level) for level in PIN_LEVELS]
    swing = measure.swing_residue(PIN_LEVELS, static, 0.5 * parameters["bridge_pin_ratio"])
    parameters["feedthrough_dynamic_in_phase"] = ratio.real - swing
    parameters["feedthrough_dynamic_quadrature"] = ratio.imag
    parameters["feedthrough_dynamic_hz"] = feedthrough.TONE_HZ
    parameters["feedthrough_transient_db"] = feedthrough.decibel(ratio)
    parameters["feedthrough_static_db"] = feedthrough.decibel(swing)
    return parameters


def hold_timing():
    """The top plates' residue at the reset code in the converter's own hold timing, one rig a
    level, each with its own bridge_bias, the bottom plates on vcm through the virtual ground of
    an ideal ota: bs falls at the sampling instant, bt follows three periods later, br four, and
    the residue is read at the strobe, ten periods after the sampling instant."""
    period = 8e-9
    sample = 10e-9
    strobe = sample + 10 * period
    vdd = os.environ["SIGNOFF_VDD"]
    lines = ["* sampler residue in the hold timing"] + includes() + [
        "Vdd vdd 0 {vdd}",
        "Vcm vcm_src 0 0.9", "Rcm vcm_src vcm 20", "Ccm vcm 0 10p",
        "Vbo vboost_src 0 1.85", "Rbo vboost_src vboost 10",
        "Vbs bs_src 0 pwl(0 {vdd} %g {vdd} %g 0)" % (sample, sample + 100e-12), "Rbs bs_src bs 100",
        "Vbt bt_src 0 pwl(0 0 %g 0 %g {vdd})" % (sample + 3 * period, sample + 3 * period + 100e-12), "Rbt bt_src bt 100",
        "Vbr br_src 0 pwl(0 0 %g 0 %g {vdd})" % (sample + 4 * period, sample + 4 * period + 100e-12), "Rbr br_src br 100",
        "Vt0 trim0 0 0", "Vt1 trim1 0 0", "Vt2 trim2 0 0", "Vt3 trim3 0 0",
    ]
    vectors = []
    for index, level in enumerate(HOLD_LEVELS):
        lines += [
            "Vp%d sp%d 0 %g" % (index, index, 0.9 + level / 2), "Vn%d sn%d 0 %g" % (index, index, 0.9 - level / 2),
            "Rp%d sp%d inp%d 50" % (index, index, index), "Rn%d sn%d inn%d 50" % (index, index, index),
            "Ib%d ib%d 0 10u" % (index, index),
            "Xb%d vdd 0 vboost vgh%d inp%d inn%d ib%d bridge_bias" % (index, index, index, index, index),
            "Vsp%d sump%d vcm 0" % (index, index), "Vsn%d sumn%d vcm 0" % (index, index),
            "Xs%d vdd 0 vboost vgh%d inp%d inn%d vcm sump%d sumn%d bs bt br trim0 trim1 trim2 trim3 sampler"
            % (index, index, index, index, index, index),
        ]
        vectors += ["v(inp%d)" % index, "v(inn%d)" % index, "v(xs%d.b2p)" % index, "v(xs%d.b2n)" % index]
    lines += [".options klu", ".control", "save %s" % " ".join(vectors), "tran 100p %g 0" % (strobe + 1e-9),
              "wrdata hold_timing.dat %s" % " ".join(vectors), ".endc", ".end"]
    simulate("hold_timing", "\n".join(lines) + "\n")
    time, columns = table("hold_timing.dat", len(vectors))
    levels, residues = [], []
    for index in range(len(HOLD_LEVELS)):
        inp, inn, top_p, top_n = columns[4 * index:4 * index + 4]
        pins = float(np.interp(strobe, time, inp - inn))
        levels.append(pins)
        residues.append(float(np.interp(strobe, time, top_p - top_n)) / pins)
    return levels, residues


def static_residue(parameters, code, index, level):
    """The bridges' residue from the tables, as the model's sampler takes it."""
    values = [measure.residue(parameters["bridge_r1_%d_%d_%d_ohm" % (code, index, position)],
                              parameters["bridge_r_switch1_%d_%d_%d_ohm" % (code, index, position)],
                              parameters["bridge_r_code%d_%d_ohm" % (code, index)],
                              parameters["bridge_r_switch%d_%d_ohm" % (code, index)],
                              parameters["bridge_r_iso_ohm"], parameters["bridge_r2_ohm"])
              for position in range(len(PIN_LEVELS))]
    return float(np.interp(abs(level), PIN_LEVELS, values))


def timing_correction(parameters):
    """What the hold timing adds to the static residue at the reset code: the bridges close 48 ns
    before the strobe, and their gate charge kicks vgh and the switches' body."""
    levels, residues = hold_timing()
    index = TEMPERATURES.index(float(os.environ["SIGNOFF_TEMP"]))
    corrections = [residue - static_residue(parameters, 0, index, level) for level, residue in zip(levels, residues)]
    found = {}
    for position, level in enumerate(PIN_LEVELS):
        found["bridge_timing_correction%d" % position] = float(np.interp(level, levels, corrections))
    return found


# ota

def ota_transfer():
    """Differential input that holds each output level, from a dc sweep of the ota with its
    common mode servoed to the multiply phase's level, as in the ota_loop bench."""
    lines = ["* ota dc transfer"] + includes() + [
        ".include %s" % os.path.join(BENCHES, "conversion_levels.spice"),
        "Vdd vdd 0 {vdd}", "Vcm vcm 0 0.9",
        "Ecm1 cm1 0 vdd 0 1", "Ecm2 cm2 0 vdd 0 0",
        "Iibias vdd ibias 10u", "Xbias vdd 0 ibias ib_ota ib_bb ib_bo bias",
        "Vbb ib_bb vdd 0", "Vbo ib_bo vdd 0",
        "Vd d 0 0",
        "Bsp sump 0 v = v(multiply_sum) + v(d) / 2", "Bsn sumn 0 v = v(multiply_sum) - v(d) / 2",
        "Xdut vdd 0 sump sumn outp outn vcm cm1 cm2 ib_ota ota",
        # at dc the choke is a short, so the servo holds the output common mode
        "Bsv sv 0 v = v(xdut.vbn) + 10 * ((v(outp) + v(outn)) / 2 - v(multiply_output))",
        "Lsv sv xdut.cmc 1g",
        ".control",
        "dc vd %g %g %g" % (-OTA_SWEEP, OTA_SWEEP, OTA_SWEEP / 20),
        "wrdata ota_transfer.dat v(d) v(outp) v(outn)",
        ".endc", ".end",
    ]
    simulate("ota_transfer", "\n".join(lines) + "\n")
    _, (inputs, outp, outn) = table("ota_transfer.dat", 3)
    try:
        levels = measure.input_for_outputs(inputs, outp - outn, OTA_LEVELS)
    except measure.MeasureError as error:
        raise BenchError("ota transfer: %s" % error)
    parameters = {"ota_levels": len(OTA_LEVELS)}
    for index, (level, needed) in enumerate(zip(OTA_LEVELS, levels)):
        parameters["ota_output%d_v" % index] = level
        parameters["ota_input%d_v" % index] = needed
    return parameters


def ota():
    output = simulate("ota_loop", plain("ota_loop.sp", "ota_loop"))
    phases = re.findall(r"^phase cm\d: gain ([-0-9.eE+]+) dB, pm ([-0-9.eE+]+) deg at ([-0-9.eE+]+) Hz", output, re.M)
    if len(phases) != 2:
        raise BenchError("ota_loop gave %d of its two phases" % len(phases))
    gain_db = min(float(gain) for gain, _, _ in phases)
    crossover = min(float(frequency) for _, _, frequency in phases)

    noise = simulate("ota_noise", plain("ota_noise.sp", "ota_noise"))
    return {
        "ota_gain": 10 ** (gain_db / 20),
        "ota_tau_s": 1 / (2 * math.pi * crossover),
        "ota_noise_v": measure.echoed(noise, "ota_noise_uv") * 1e-6 * measure.echoed(noise, "hold_gain"),
    }


# ladder and comparators

def comparators():
    """Trip points of both comparators on the ladder's taps, from a rising sweep of one step a
    strobe around each threshold."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    steps = int(round(2 * SWEEP_SPAN / SWEEP_STEP)) + 1
    settle = 2
    stop = (settle + steps + 1) * STROBE
    lines = ["* comparator trip points"] + includes() + [kit_cells(),
        "Vdd vdd 0 {vdd}",
        "Vrp vrefp_s 0 1.18", "Vrn vrefn_s 0 0.62",
        "Rrp vrefp_s vrefp 20", "Rrn vrefn_s vrefn 20",
        "Xlad vrefp vrefn thh thl 0 ladder",
        # strobe through a kit inverter, 8 ns high
        "Vck ck_s 0 pulse({vdd} 0 %g 100p 100p %g %g)" % (STROBE / 2, STROBE / 2 - 100e-12, STROBE),
        "Xinv ck_s 0 0 vdd vdd ck sky130_fd_sc_hd__inv_1",
    ]
    for name, sign, taps in (("high", 1, "thh thl"), ("low", -1, "thl thh")):
        # the step comes 2 ns after each strobe falls, ota output stand-in as in the comparator bench
        ramp = "v(thh)-v(thl)" if sign > 0 else "v(thl)-v(thh)"
        level = "(%s) - %g + %g * max(0, floor((time - %g) / %g))" % (ramp, SWEEP_SPAN, SWEEP_STEP, settle * STROBE, STROBE)
        lines += [
            "B%s d%s 0 v = %s" % (name, name, level),
            "E%sp %s_ps 0 vol='0.9 + v(d%s) / 2'" % (name, name, name),
            "E%sn %s_ns 0 vol='0.9 - v(d%s) / 2'" % (name, name, name),
            "R%sp %s_ps %s_p 500" % (name, name, name), "R%sn %s_ns %s_n 500" % (name, name, name),
            "C%sp %s_p 0 900f" % (name, name), "C%sn %s_n 0 900f" % (name, name),
            "X%s vdd 0 %s_p %s_n %s ck q_%s comparator" % (name, name, name, taps, name),
        ]
    lines += [
        ".control",
        "save v(ck) v(q_high) v(q_low) v(dhigh) v(dlow) v(thh) v(thl) v(vrefp) v(vrefn)",
        "tran 20p %g 0 100p" % stop,
        "wrdata comparators.dat v(ck) v(q_high) v(q_low) v(dhigh) v(dlow) v(thh) v(thl) v(vrefp) v(vrefn)",
        ".endc", ".end",
    ]
    simulate("comparators", "\n".join(lines) + "\n")
    time, (ck, q_high, q_low, d_high, d_low, thh, thl, vrefp, vrefn) = table("comparators.dat", 9)

    # each strobe's input, and its decision just before the next strobe
    strobes = waveform.crossings(time, ck, vdd / 2, rising=True)
    strobes = strobes[strobes > settle * STROBE]
    if len(strobes) < steps:
        raise BenchError("%d strobes in the comparator sweep, %d are needed" % (len(strobes), steps))
    parameters = {}
    span = np.interp(strobes[0], time, vrefp - vrefn)
    parameters["ladder_high_fraction"] = float(np.interp(strobes[0], time, (thh - vrefn) / (vrefp - vrefn)))
    parameters["ladder_low_fraction"] = float(np.interp(strobes[0], time, (thl - vrefn) / (vrefp - vrefn)))
    threshold = (parameters["ladder_high_fraction"] - parameters["ladder_low_fraction"]) * span
    for name, level, q, sign in (("high", d_high, q_high, 1), ("low", d_low, q_low, -1)):
        levels = [float(np.interp(t, time, level)) for t in strobes[:steps]]
        decisions = [bool(np.interp(t + STROBE - 0.5e-9, time, q) > vdd / 2) for t in strobes[:steps]]
        trip = measure.crossing(levels, decisions)
        parameters["comparator_%s_offset_v" % name] = trip - sign * threshold
    return parameters


# whole circuit

def transistor_codes():
    text = inlined(os.path.join(BENCHES, "dc_levels.sp"))
    lines = text.splitlines()
    simulate("dc_levels", "\n".join([lines[0]] + includes() + [kit_cells()] + lines[1:]) + "\n")
    try:
        rails.check(*rails.read(os.path.join(folder(), "dc_levels.log")))
    except rails.RailError as error:
        raise BenchError(str(error))
    names = ["vdd", "bs", "valid", "inp", "inn", "vrefp", "vrefn", *("code%d" % bit for bit in range(10))]
    try:
        columns = waveform.read(os.path.join(folder(), "dc_levels.data"), names)
        found = endpoint.conversions(columns)
    except waveform.WaveformError as error:
        raise BenchError(str(error))
    if len(found) < endpoint.LEVELS:
        raise BenchError("%d conversions finished in dc_levels, %d are needed" % (len(found), endpoint.LEVELS))
    vrefp = float(np.median(columns["vrefp"]))
    vrefn = float(np.median(columns["vrefn"]))
    return found[-endpoint.LEVELS:], vrefp, vrefn


# model

def run_model(parameters_path, output, arguments):
    binary = os.path.join(folder(), "model.vvp")
    if not os.path.isfile(binary):
        compile_run = subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-o", binary, "-c", "model/sources.f"],
                                     capture_output=True, text=True, cwd=ROOT)
        if compile_run.returncode != 0:
            raise BenchError("iverilog failed: %s" % compile_run.stderr.strip())
    path = os.path.join(folder(), output)
    run = subprocess.run(["vvp", "-n", binary, "+parameters=" + parameters_path, "+out=" + path] + arguments,
                         capture_output=True, text=True, cwd=folder())
    with open(path + ".log", "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise BenchError("the model failed, see %s.log" % output)
    return measure.read_codes(path)


def block_parameters():
    """Every parameter of the model, from block simulations at this corner."""
    parameters = {"temperature_c": float(os.environ["SIGNOFF_TEMP"])}
    parameters.update(capacitors())
    parameters.update(sampler_track())
    parameters.update(bridges())
    parameters.update(timing_correction(parameters))
    parameters.update(ota_transfer())
    parameters.update(ota())
    parameters.update(comparators())
    return parameters


def write_parameters(parameters, path):
    with open(path, "w") as handle:
        handle.write("".join("%s = %.10g\n" % item for item in parameters.items()))


def require_environment():
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if not os.environ.get(key):
            raise BenchError("%s is not set" % key)


def main():
    require_environment()

    # block parameters
    begin = cpu_seconds()
    parameters = block_parameters()
    blocks = cpu_seconds() - begin
    parameters_path = os.path.join(folder(), "model.parameters")
    write_parameters(parameters, parameters_path)

    # the transistors' codes
    begin = cpu_seconds()
    points, vrefp, vrefn = transistor_codes()
    whole = cpu_seconds() - begin

    # the model at the same levels, noise off; this run also gives the sampler's feedthrough of a
    # 1 Vppd 200 MHz tone at the corner's own temperature
    begin = cpu_seconds()
    references = ["+vrefp=%g" % vrefp, "+vrefn=%g" % vrefn]
    with open(os.path.join(folder(), "levels.txt"), "w") as handle:
        handle.write("".join("%.9f\n" % volts for volts, _ in points))
    pairs, here = run_model(parameters_path, "model_levels.txt",
                            ["+levels=levels.txt", "+frequency=%g" % TRIM_HZ] + references)
    model = {round(level, 6): code for level, code in pairs}
    transistor = {round(volts, 6): code for volts, code in points}

    # SNDR of a coherent 1 Vppd record at the driver, noise on
    frequency = SNDR_CYCLES * FRAME_HZ / SNDR_SAMPLES
    pairs, _ = run_model(parameters_path, "model_tone.txt",
                         ["+tone", "+noise", "+amplitude=0.5", "+frequency=%.6f" % frequency,
                          "+samples=%d" % SNDR_SAMPLES] + references)
    sndr = measure.sndr([code for _, code in pairs], SNDR_CYCLES % SNDR_SAMPLES if SNDR_CYCLES % SNDR_SAMPLES < SNDR_SAMPLES / 2
                        else SNDR_SAMPLES - SNDR_CYCLES % SNDR_SAMPLES)

    # production trim at 27 C: test_hold, a tone that walks TRIM_CYCLES times through the record
    trim_frequency = TRIM_HZ + TRIM_CYCLES * FRAME_HZ / TRIM_SAMPLES
    pairs, feedthrough = run_model(parameters_path, "model_trim.txt",
                                   ["+trim", "+noise", "+amplitude=0.5", "+frequency=%.6f" % trim_frequency,
                                    "+samples=%d" % TRIM_SAMPLES, "+temperature=27"] + references)
    amplitudes = {code: measure.tone_amplitude([c for k, c in pairs if int(k) == code], TRIM_CYCLES) for code in range(16)}
    chosen = measure.least(amplitudes)
    model_cpu = cpu_seconds() - begin

    for index, (volts, code) in enumerate(points, 1):
        print("vin%d_mv = %.3f" % (index, volts * 1e3))
        print("transistor_code%d = %d" % (index, code))
        print("model_code%d = %d" % (index, model[round(volts, 6)]))
    room = TEMPERATURES.index(27.0)
    for name in ("sampler_gain", "sampler_f3db_hz", "sampler_hd2", "sampler_hd3", "sampler_delay_s", "sampler_cs_f",
                 "mdac_cs_f", "mdac_cf_f", "bridge_r_code0_%d_ohm" % room, "bridge_r_switch0_%d_ohm" % room,
                 "bridge_r_iso_ohm", "bridge_r2_ohm", "feedthrough_static_db", "feedthrough_transient_db",
                 "ota_gain", "ota_tau_s", "ota_noise_v", "comparator_high_offset_v", "comparator_low_offset_v"):
        print("%s = %.5g" % (name, parameters[name]))
    for code in range(16):
        print("trim%d_amplitude = %.3f" % (code, amplitudes[code]))
    print("trim_code = %d" % chosen)
    print("cpu_blocks_s = %.1f" % blocks)
    print("cpu_whole_circuit_s = %.1f" % whole)
    print("cpu_model_s = %.1f" % model_cpu)
    print("sndr_db = %.2f" % sndr)
    print("ft_untrimmed_db = %.2f" % here[0])
    print("ft_trimmed_db = %.2f" % here[chosen])
    print("code_error_lsb = %d" % measure.code_error(model, transistor))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print("model: %s" % error, file=sys.stderr)
        sys.exit(1)
