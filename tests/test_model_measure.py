import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model  # noqa: E402
import model_measure as measure  # noqa: E402


# differential half circuit of the two bridges, solved for its node voltages
def bridge_nodes(vin, r1, s1, r2_bridge, s2, r_iso, r2, source=50.0):
    g1, h1, g2, h2 = 1 / r1, 1 / s1, 1 / r2_bridge, 1 / s2
    y2 = 4 * g2 * h2 / (g2 + h2)
    load = 1 / (r2 + 1 / y2)
    y1 = (g1 + h1) - (g1 - h1) ** 2 / (g1 + h1 + load)
    pin = vin / 2 * (1 / y1) / (source + 1 / y1)
    a1 = pin / (1 + r_iso * y1)
    b1 = a1 * (g1 - h1) / (g1 + h1 + load)
    a2 = b1 * (1 / y2) / (r2 + 1 / y2)
    b2 = a2 * (g2 - h2) / (g2 + h2)
    current = (pin - a1) / r_iso
    values = {"inp": pin, "a1p": a1, "b1p": b1, "a2p": a2, "b2p": b2, "ip": current}
    nodes = {}
    for name, value in values.items():
        nodes[name] = 0.9 + value if name != "ip" else value
        other = "in" if name == "ip" else name[:-1] + "n"
        nodes[other] = 0.9 - value if name != "ip" else -value
    return nodes


def test_echoed_reads_the_last_value():
    assert measure.echoed("x = 1\nx = -2.5e-3\n", "x") == -2.5e-3


def test_echoed_missing_fails():
    with pytest.raises(measure.MeasureError):
        measure.echoed("y = 1\n", "x")


def test_harmonics_known_answer():
    f = 100e6
    time = np.arange(0, 60e-9, 5e-12)
    angle = 2 * np.pi * f * time + 0.3
    wave = 0.3 * (np.sin(angle) + 2e-3 * np.sin(2 * angle + 0.5) + 1e-3 * np.sin(3 * angle - 1.0))
    amplitude, hd2, phase2, hd3, phase3 = measure.harmonics(time, wave, f, 10e-9, 4)
    assert amplitude == pytest.approx(0.3, rel=1e-3)
    assert hd2 == pytest.approx(2e-3, rel=1e-2)
    assert hd3 == pytest.approx(1e-3, rel=1e-2)
    assert phase2 == pytest.approx(0.5, abs=0.02)
    assert phase3 == pytest.approx(-1.0, abs=0.02)


def test_harmonics_short_record_fails():
    time = np.arange(0, 20e-9, 5e-12)
    with pytest.raises(measure.MeasureError):
        measure.harmonics(time, np.sin(2 * np.pi * 1e8 * time), 1e8, 10e-9, 4)


def test_bridge_sweep_recovers_the_resistances():
    points = [bridge_nodes(0.02, 340, 500, 340, 500, 130, 100),
              bridge_nodes(0.3, 341, 420, 340, 500, 130, 100),
              bridge_nodes(0.5, 342, 300, 340, 500, 130, 100)]
    fixed, levels = measure.bridge_sweep(points)
    assert fixed["r"] == pytest.approx(340, rel=1e-6)
    assert fixed["r_switch"] == pytest.approx(500, rel=1e-6)
    assert fixed["r_iso"] == pytest.approx(130, rel=1e-6)
    assert fixed["r2"] == pytest.approx(100, rel=1e-6)
    assert levels[1][1] == pytest.approx(341, rel=1e-6)
    assert levels[2][2] == pytest.approx(300, rel=1e-6)
    assert levels[0][0] < levels[1][0] < levels[2][0]


def test_bridge_sweep_rejects_a_large_first_point_and_a_missing_node():
    with pytest.raises(measure.MeasureError):
        measure.bridge_sweep([bridge_nodes(0.3, 340, 500, 340, 500, 130, 100)])
    point = bridge_nodes(0.02, 340, 500, 340, 500, 130, 100)
    del point["b2n"]
    with pytest.raises(measure.MeasureError):
        measure.bridge_sweep([point])


def test_residue_sign_and_balance():
    assert measure.residue(400, 400, 400, 400, 130, 100) == pytest.approx(0, abs=1e-15)
    # each bridge leaves about (r_sw - r) / 2r, and the two multiply
    above = measure.residue(400, 440, 400, 440, 0, 0)
    assert above > 0
    assert measure.residue(400, 360, 400, 440, 0, 0) < 0
    nodes = bridge_nodes(0.02, 400, 440, 400, 440, 130, 100, source=0)
    expected = (nodes["b2p"] - nodes["b2n"]) / (nodes["inp"] - nodes["inn"])
    assert measure.residue(400, 440, 400, 440, 130, 100) == pytest.approx(expected, rel=1e-9)


def test_swing_residue_of_a_constant_is_that_constant():
    assert measure.swing_residue([0, 0.5], [2e-3, 2e-3], 0.4) == pytest.approx(2e-3, rel=1e-9)
    # a residue that grows with the level weighs the peaks
    assert measure.swing_residue([0, 0.5], [0, 1e-3], 0.5) > 0.5e-3


def test_input_for_outputs_of_an_inverting_amplifier():
    inputs = np.linspace(-1e-3, 1e-3, 41)
    outputs = -2000 * (inputs - 1e-5)
    found = measure.input_for_outputs(inputs, outputs, [-0.5, 0, 0.5])
    assert found == pytest.approx([2.6e-4, 1e-5, -2.4e-4], rel=1e-6)


def test_input_for_outputs_fails_short_of_the_levels_or_non_monotonic():
    inputs = np.linspace(-1e-3, 1e-3, 41)
    with pytest.raises(measure.MeasureError):
        measure.input_for_outputs(inputs, -200 * inputs, [-0.5, 0.5])
    with pytest.raises(measure.MeasureError):
        measure.input_for_outputs(inputs, 2000 * inputs, [-0.5, 0.5])


def test_crossing_known_trip():
    levels = [0.10, 0.12, 0.14, 0.16]
    assert measure.crossing(levels, [False, False, True, True]) == pytest.approx(0.13)


def test_crossing_fails_without_a_trip_or_when_not_monotonic():
    with pytest.raises(measure.MeasureError):
        measure.crossing([0.1, 0.2, 0.3], [False, False, False])
    with pytest.raises(measure.MeasureError):
        measure.crossing([0.1, 0.2, 0.3, 0.4], [False, True, False, True])


def test_read_codes():
    pairs, feedthrough = measure.read_codes(os.path.join(CASES, "model_codes.txt"))
    assert pairs == [(-0.499502, 54), (0.499502, 969)]
    assert feedthrough == {0: -65.8, 1: -66.1}


@pytest.mark.parametrize("name", ["model_codes_garbled.txt", "model_codes_empty.txt", "model_codes_missing.txt"])
def test_read_codes_fails(name):
    with pytest.raises(measure.MeasureError):
        measure.read_codes(os.path.join(CASES, name))


def test_code_error_takes_the_worst_in_both_orders():
    assert measure.code_error({-0.5: 54, 0.5: 972}, {-0.5: 55, 0.5: 969}) == 3
    assert measure.code_error({-0.5: 58, 0.5: 969}, {-0.5: 55, 0.5: 970}) == 3


def test_code_error_fails_on_different_levels():
    with pytest.raises(measure.MeasureError):
        measure.code_error({-0.5: 54}, {0.5: 969})


def test_sndr_known_answer():
    n = np.arange(64)
    codes = 512 + 400 * np.sin(2 * np.pi * 7 * n / 64) + 4 * np.sin(2 * np.pi * 11 * n / 64)
    assert measure.sndr(codes, 7) == pytest.approx(40.0, abs=1e-6)
    assert measure.sndr(codes, 11) == pytest.approx(-40.0, abs=1e-6)


def test_sndr_fails_on_a_bad_bin_or_a_short_record():
    with pytest.raises(measure.MeasureError):
        measure.sndr(np.arange(64), 40)
    with pytest.raises(measure.MeasureError):
        measure.sndr(np.arange(8), 1)


def test_tone_amplitude_and_least():
    n = np.arange(64)
    assert measure.tone_amplitude(512 + 3 * np.cos(2 * np.pi * 7 * n / 64), 7) == pytest.approx(3.0)
    assert measure.least({0: 2.0, 1: 1.0, 2: 3.0}) == 1
    assert measure.least({0: 1.0, 1: 2.0}) == 0
    assert measure.least({0: 2.0, 1: 1.0}) == 1
    with pytest.raises(measure.MeasureError):
        measure.least({})


def test_capacitor_geometry_from_the_netlist():
    with open(os.path.join(CASES, "model_cells.spice")) as handle:
        found = model.capacitor_geometry(handle.read())
    assert found["sampler"] == [(12.1, 12.1), (12.1, 12.1)]
    assert found["mdac_cs"] == [(11.5, 12.06)]
    assert found["mdac_cf"] == [(12.06, 12.06)]


def test_capacitor_geometry_fails_without_the_mdac_cs():
    with open(os.path.join(CASES, "model_cells_no_cs.spice")) as handle:
        with pytest.raises(model.BenchError):
            model.capacitor_geometry(handle.read())
