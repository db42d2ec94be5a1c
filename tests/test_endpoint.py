import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import endpoint  # noqa: E402

VDD = 1.8
VREF = 0.56
LEVELS = [-0.5, -0.4144, -0.2407, -0.0384, 0.0464, 0.2541, 0.3779, 0.5]


def ideal_code(volts):
    return int(numpy.clip(numpy.floor(512 + volts / (2 * VREF) * 1024), 0, 1023))


def write_run(path, levels, codes, warmup=1, valid_high=True):
    """A wrdata file of len(levels) + warmup frames of 2 us.

    The input of frame i is held until 100 ns after its sampling instant and then moves to the next
    level, so that reading it at any edge but the falling one of bs gives the wrong level.
    """
    frame, step = 2e-6, 1e-9
    levels = [levels[0]] * warmup + list(levels)
    codes = [codes[0]] * warmup + list(codes)
    time = numpy.arange(0, frame * len(levels) + 200e-9, step)
    columns = {name: numpy.zeros_like(time) for name in ["vdd", "bs", "valid", "inp", "inn", "vrefp", "vrefn"]}
    columns |= {f"code{bit}": numpy.zeros_like(time) for bit in range(10)}
    columns["vdd"][:] = VDD
    columns["vrefp"][:], columns["vrefn"][:] = 0.9 + VREF / 2, 0.9 - VREF / 2
    columns["bs"][:] = VDD
    for index, (volts, code) in enumerate(zip(levels, codes)):
        sample = index * frame + 1.2e-6
        held = (time >= index * frame - frame + 1.3e-6) & (time < sample + 100e-9)
        columns["inp"][held], columns["inn"][held] = 0.9 + volts / 2, 0.9 - volts / 2
        columns["bs"][(time >= sample) & (time < sample + 96e-9)] = 0
        late = (time >= sample + 100e-9) & (time < sample + frame)
        following = levels[min(index + 1, len(levels) - 1)]
        columns["inp"][late], columns["inn"][late] = 0.9 + following / 2 + 0.05, 0.9 - following / 2 - 0.05
        window = (time >= sample + 680e-9) & (time < sample + 688e-9)
        if valid_high:
            columns["valid"][window] = VDD
        for bit in range(10):
            columns[f"code{bit}"][(time >= sample + 600e-9) & (time < sample + 1.5e-6)] = VDD * ((code >> bit) & 1)
    names = ["time", *columns]
    rows = numpy.column_stack([time, *columns.values()])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


def run(path):
    return subprocess.run([sys.executable, str(ROOT / "benches/endpoint.py"), str(path)], capture_output=True, text=True)


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_ideal_codes_lie_within_a_lsb(tmp_path):
    done = run(write_run(tmp_path / "run.data", LEVELS, [ideal_code(volts) for volts in LEVELS]))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["endpoint_error_lsb"] < 1.0
    assert found["code1"] == ideal_code(LEVELS[0]) and found["code8"] == ideal_code(LEVELS[-1])
    assert found["vin3_mv"] == pytest.approx(LEVELS[2] * 1e3, abs=0.01)


@pytest.mark.parametrize("where", [2, 5])
@pytest.mark.parametrize("shift", [6, -6])
def test_one_code_off_the_line_is_found_at_either_sign_and_place(tmp_path, where, shift):
    codes = [ideal_code(volts) for volts in LEVELS]
    codes[where] += shift
    found = figures(run(write_run(tmp_path / "run.data", LEVELS, codes)).stdout)
    assert 5.0 < found["endpoint_error_lsb"] < 7.0


def test_the_larger_of_two_errors_is_reported_in_both_orders(tmp_path):
    for first, second in ((4, -9), (-9, 4)):
        codes = [ideal_code(volts) for volts in LEVELS]
        codes[2] += first
        codes[5] += second
        found = figures(run(write_run(tmp_path / "run.data", LEVELS, codes)).stdout)
        assert 8.0 < found["endpoint_error_lsb"] < 10.0


def test_half_gain_reads_as_stuck(tmp_path):
    codes = [512 + (ideal_code(volts) - 512) // 2 for volts in LEVELS]
    found = figures(run(write_run(tmp_path / "run.data", LEVELS, codes)).stdout)
    assert found["endpoint_error_lsb"] == 1023
    assert found["slope_ratio"] == pytest.approx(0.5, abs=0.01)


def test_inverted_codes_read_as_stuck(tmp_path):
    codes = [1023 - ideal_code(volts) for volts in LEVELS]
    assert figures(run(write_run(tmp_path / "run.data", LEVELS, codes)).stdout)["endpoint_error_lsb"] == 1023


def test_a_frozen_converter_fails(tmp_path):
    found = figures(run(write_run(tmp_path / "run.data", LEVELS, [512] * 8)).stdout)
    assert found["endpoint_error_lsb"] == 1023


def test_no_valid_pulse_fails(tmp_path):
    done = run(write_run(tmp_path / "run.data", LEVELS, [512] * 8, valid_high=False))
    assert done.returncode != 0 and "conversions finished" in done.stderr


def test_missing_file_fails(tmp_path):
    done = run(tmp_path / "absent.data")
    assert done.returncode != 0 and "does not exist" in done.stderr


def test_missing_column_fails(tmp_path):
    path = tmp_path / "run.data"
    path.write_text("time vdd bs\n0 1.8 0\n1e-9 1.8 0\n2e-9 1.8 0\n")
    done = run(path)
    assert done.returncode != 0 and "no column" in done.stderr


def test_garbled_file_fails():
    done = run(ROOT / "tests/cases/garbled.data")
    assert done.returncode != 0 and "not numeric" in done.stderr
