import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import feedthrough as ft  # noqa: E402


def test_phasor_amplitude_and_phase():
    time = np.arange(0, 30e-9, 10e-12)
    wave = 0.3 * np.cos(2 * np.pi * ft.TONE_HZ * time + 0.5)
    phasor = ft.tone_phasor(time, wave, 5e-9, 4)
    assert abs(abs(phasor) - 0.3) < 1e-3
    assert abs(np.angle(phasor) - 0.5) < 1e-2


def test_phasor_rejects_other_whole_period_tones():
    time = np.arange(0, 30e-9, 10e-12)
    wave = 0.01 * np.sin(2 * np.pi * ft.TONE_HZ * time) + 0.5 * np.sin(2 * np.pi * 2 * ft.TONE_HZ * time)
    phasor = ft.tone_phasor(time, wave, 5e-9, 4)
    assert abs(abs(phasor) - 0.01) < 2e-4


def test_phasor_needs_the_whole_window():
    time = np.arange(0, 10e-9, 10e-12)
    with pytest.raises(ft.BenchError):
        ft.tone_phasor(time, np.zeros_like(time), 5e-9, 4)


def test_feedthrough_from_simulator_table():
    # output 2 mV cos against an input of 0.5 V sin differential: 4e-3 leading by 90 degrees
    time, columns = ft.read_columns(os.path.join(CASES, "feedthrough_wrdata.dat"), 4)
    ratio = ft.feedthrough(time, *columns, start=5e-9)
    assert abs(ratio.imag - 4e-3) < 4e-5
    assert abs(ratio.real) < 4e-5
    assert abs(ft.decibel(ratio) - 20 * math.log10(4e-3)) < 0.05


def test_missing_table_fails():
    with pytest.raises(ft.BenchError, match="no data file"):
        ft.read_columns(os.path.join(CASES, "feedthrough_absent.dat"), 4)


def test_garbled_table_fails():
    with pytest.raises(ft.BenchError):
        ft.read_columns(os.path.join(CASES, "feedthrough_garbled.dat"), 4)


def test_missing_measure_fails():
    with open(os.path.join(CASES, "feedthrough_ngspice_no_measure.log")) as handle:
        text = handle.read()
    with pytest.raises(ft.BenchError, match="temp_sim"):
        ft.measured(text, "temp_sim")


def v_shape(best, slope_left, slope_right):
    return {code: -80 + (slope_left if code < best else slope_right) * abs(code - best) for code in ft.SIGNED_CODES}


@pytest.mark.parametrize("best", [-8, -5, -1, 0, 3, 7])
@pytest.mark.parametrize("slopes", [(2.0, 5.0), (5.0, 2.0)])
def test_search_finds_least_feedthrough(best, slopes):
    values = v_shape(best, *slopes)
    asked = []

    def evaluate(codes):
        asked.extend(codes)
        return {code: values[code] for code in codes}

    found, known = ft.search(evaluate)
    assert found == best
    assert len(set(asked)) == len(asked)
    assert len(asked) <= 11


@pytest.mark.parametrize("left, right", [(-70.0, -71.0), (-71.0, -70.0)])
def test_search_keeps_better_neighbour(left, right):
    # flat bottom at codes 1 and 2 with unequal outer neighbours
    values = {code: -60 + 3 * abs(code - 1.5) for code in ft.SIGNED_CODES}
    values[1], values[2] = left, right

    def evaluate(codes):
        return {code: values[code] for code in codes}

    found, _ = ft.search(evaluate)
    assert found == (1 if left < right else 2)


def test_search_fails_on_missing_value():
    def evaluate(codes):
        return {}

    with pytest.raises(ft.BenchError, match="no feedthrough"):
        ft.search(evaluate)


def test_unsigned_codes():
    assert [ft.unsigned(code) for code in (-8, -1, 0, 7)] == [8, 15, 0, 7]


def test_script_fails_without_environment(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    run = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "feedthrough.py")],
                         capture_output=True, text=True, env=env, cwd=tmp_path)
    assert run.returncode != 0
    assert "SIGNOFF_HEADER" in run.stderr


def test_script_fails_when_ngspice_fails(tmp_path):
    env = dict(os.environ)
    env.update(SIGNOFF_HEADER=str(tmp_path / "absent_header.spice"), SIGNOFF_NETLIST=str(tmp_path / "absent_cells.spice"),
               SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27")
    run = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "feedthrough.py")],
                         capture_output=True, text=True, env=env, cwd=tmp_path)
    assert run.returncode != 0
    assert "feedthrough:" in run.stderr
    assert " = " not in run.stdout


def test_fixture_becomes_one_subcircuit():
    text = "** sch_path: x.sch\n**.subckt block a b\nR1 a b 1k\n**.ends\n.end\n"
    body = ft.fixture(text, "block.spice")
    assert body.splitlines()[1] == ".subckt block a b"
    assert body.splitlines()[-1] == ".ends"
    assert ".end\n" not in body.replace(".ends\n", "")


def test_fixture_without_subcircuit_fails():
    with pytest.raises(ft.BenchError, match="one block"):
        ft.fixture("R1 a b 1k\n.end\n", "block.spice")


def test_missing_fixture_fails(tmp_path):
    with pytest.raises(ft.BenchError, match="no fixture"):
        ft.fixtures([os.path.join(CASES, "absent.spice")], str(tmp_path))
