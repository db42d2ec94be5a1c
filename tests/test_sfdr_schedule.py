"""The phase sources of the sfdr and hold_timing decks against the sequencer's own schedule.

The deck repeats a 16-period cycle. Its periods 0 to 11 must equal the RTL's periods 0 to 11 of
a conversion frame, and its periods 12 to 15 the RTL's four track periods before the sampling
instant. cm1 and cm2 swap roles from frame to frame in the RTL, so either assignment is taken.
"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/sfdr.sp"
CYCLE = 16
TRACKED = 12
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def rtl_schedule(folder):
    """{period: {control: level}} from an Icarus run of tests/schedule_tb.sv."""
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not installed, so the RTL schedule can't be read")
    program = folder / "schedule_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(program),
                    str(ROOT / "rtl/sequencer.sv"), str(ROOT / "tests/schedule_tb.sv")], check=True)
    lines = subprocess.run(["vvp", "-n", str(program)], check=True, capture_output=True, text=True).stdout.splitlines()
    header = lines[0].split()[1:]
    table = {}
    for line in lines[1:]:
        words = line.split()
        if words and re.fullmatch(r"-?\d+", words[0]):
            table[int(words[0])] = dict(zip(header, map(int, words[1:])))
    return table


def number(text, parameters):
    text = text.strip().strip("{}")
    for name in sorted(parameters, key=len, reverse=True):
        text = re.sub(rf"\b{name}\b", repr(parameters[name]), text)
    text = re.sub(r"(\d+(?:\.\d+)?)([fpnumk])\b", lambda match: repr(float(match[1]) * SUFFIX[match[2]]), text)
    if not re.fullmatch(r"[-+*/(). 0-9e]+", text.replace("floor", "")):
        raise ValueError(f"can't evaluate {text!r}")
    return eval(text, {"floor": math.floor})


def deck_levels(text, vdd=1.8):
    """{control: function of time giving 0 or 1} for every control that a source drives through a resistor."""
    parameters = {"vdd": vdd}
    for line in text.splitlines():
        if line.startswith(".param"):
            for name, value in re.findall(r"(\w+)=(\{[^}]*\}|\S+)", line):
                parameters[name] = number(value, parameters)
    sources = {}
    for line in text.splitlines():
        match = re.match(r"v\w+ (\w+) 0 pulse\((.*)\)\s*$", line)
        if match:
            words = re.findall(r"\{[^}]*\}|\S+", match[2])
            sources[match[1]] = [number(word, parameters) for word in words]
            continue
        match = re.match(r"v\w+ (\w+) 0 (\{[^}]*\}|\S+)\s*$", line)
        if match:
            sources[match[1]] = [number(match[2], parameters)]

    def level(source):
        def at(time):
            if len(source) == 1:
                value = source[0]
            else:
                low, high, delay, rise, fall, width, period = source
                phase = (time - delay) % period if time >= delay else None
                if phase is None or phase >= rise + width + fall:
                    value = low
                elif phase < rise:
                    value = low + (high - low) * phase / rise
                elif phase < rise + width:
                    value = high
                else:
                    value = high + (low - high) * (phase - rise - width) / fall
            return int(value > vdd / 2)
        return at

    controls = {}
    for line in text.splitlines():
        match = re.match(r"r\w+ (\w+) (\w+) 1k\s*$", line)
        if not match:
            continue
        start, end = match[1], match[2]
        if start in sources:
            controls[end] = level(sources[start])
        elif end == "0":
            controls[start] = lambda time: 0
    return controls, parameters


def mismatches(text, rtl):
    controls, parameters = deck_levels(text)
    start, clock = parameters["tstart"], parameters["tclk"]
    found = []
    for swap in (False, True):
        names = {"cm1": "cm2", "cm2": "cm1"} if swap else {}
        wrong = []
        for period in range(CYCLE):
            reference = rtl[period if period < TRACKED else period - CYCLE]
            instant = start + (2 * CYCLE + period + 0.25) * clock
            for control, expected in reference.items():
                name = names.get(control, control)
                if name not in controls:
                    wrong.append(f"{name} is not driven")
                elif controls[name](instant) != expected:
                    wrong.append(f"{name} is {controls[name](instant)} in period {period}, the RTL's is {expected}")
        found.append(sorted(set(wrong)))
    return min(found, key=len)


@pytest.fixture(scope="module")
def rtl(tmp_path_factory):
    return rtl_schedule(tmp_path_factory.mktemp("schedule"))


def test_rtl_schedule_has_its_sampling_instant(rtl):
    assert rtl[-1]["bs"] == 1 and rtl[0]["bs"] == 0
    assert rtl[10]["ck"] == 1 and sum(rtl[period]["ck"] for period in range(-16, 12)) == 1


@pytest.mark.parametrize("deck", ["sfdr.sp", "hold_timing.sp"])
def test_deck_follows_the_rtl(rtl, deck):
    assert mismatches((ROOT / "benches" / deck).read_text(), rtl) == []


def test_a_shifted_edge_is_found(rtl):
    text = DECK.read_text().replace("vbt bt_drive 0 pulse(0 {high} {tstart+3*tclk}", "vbt bt_drive 0 pulse(0 {high} {tstart+4*tclk}")
    assert "bt is 0 in period 3, the RTL's is 1" in mismatches(text, rtl)


def test_both_cmfb_phases_on_together_are_found(rtl):
    text = DECK.read_text().replace("{7*tclk-tedge} {tcycle})\nvcm2", "{15*tclk-tedge} {tcycle})\nvcm2")
    assert any(line.startswith("cm") for line in mismatches(text, rtl))


def test_an_undriven_control_is_found(rtl):
    text = DECK.read_text().replace("rb_fo high_drive b_fo 1k\n", "")
    assert "b_fo is not driven" in mismatches(text, rtl)


def test_a_summing_short_into_the_make_is_found(rtl):
    text = DECK.read_text().replace("{tclk/2-tedge} {tcycle})\nvhigh", "{tclk*1.5-tedge} {tcycle})\nvhigh")
    assert "eq is 1 in period 12, the RTL's is 0" in mismatches(text, rtl)


def test_a_garbled_value_fails():
    with pytest.raises(ValueError):
        number("{tstart+oops}", {"tstart": 1.0})
