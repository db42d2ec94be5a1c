import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / 'benches' / 'settle.py'
CASES = ROOT / 'tests' / 'cases'

# the make control crosses half swing 75 ps after the output starts to move
EDGE_DELAY = 0.075


def run(*args, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True, env=env)


def figure(result, name):
    for line in result.stdout.splitlines():
        key, _, value = line.partition(' = ')
        if key == name:
            return float(value)
    raise AssertionError('%s not printed: %r' % (name, result.stdout))


def test_exponential_rise():
    result = run(str(CASES / 'settle_rise.txt'))
    assert result.returncode == 0, result.stderr
    expected = 4.0 * math.log(1 / 5e-4) - EDGE_DELAY
    assert figure(result, 'settle_ns') == pytest.approx(expected, abs=0.2)
    assert figure(result, 'final_mv') == pytest.approx(560.0, abs=0.1)


def test_exponential_fall_keeps_sign():
    result = run(str(CASES / 'settle_fall.txt'))
    assert result.returncode == 0, result.stderr
    expected = 2.0 * math.log(1 / 5e-4) - EDGE_DELAY
    assert figure(result, 'settle_ns') == pytest.approx(expected, abs=0.2)
    assert figure(result, 'final_mv') == pytest.approx(-560.0, abs=0.1)


def test_ringing_counts_the_last_excursion():
    tau, frequency = 6e-9, 100e6
    t = np.arange(0, 200e-9, 1e-12)
    error = np.abs(np.exp(-t / tau) * np.cos(2 * np.pi * frequency * t))
    expected = t[np.nonzero(error > 5e-4)[0][-1]] * 1e9 - EDGE_DELAY
    result = run(str(CASES / 'settle_ring.txt'))
    assert result.returncode == 0, result.stderr
    assert figure(result, 'settle_ns') == pytest.approx(expected, abs=0.3)


def test_output_that_never_settles_reports_no_number():
    result = run(str(CASES / 'settle_never.txt'))
    assert result.returncode != 0
    assert 'settle_ns' not in result.stdout
    assert 'never settles' in result.stderr


def test_missing_file_fails(tmp_path):
    result = run(str(tmp_path / 'settle.txt'))
    assert result.returncode != 0
    assert 'no waveform file' in result.stderr


def test_signoff_dir_without_waveform_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = run(env=env)
    assert result.returncode != 0
    assert 'settle_ns' not in result.stdout


@pytest.mark.parametrize('name, message', [
    ('settle_garbled.txt', 'not numeric'),
    ('settle_two_columns.txt', 'expected 3'),
    ('settle_no_edge.txt', 'never switches'),
])
def test_bad_input_fails(name, message):
    result = run(str(CASES / name))
    assert result.returncode != 0
    assert message in result.stderr
    assert 'settle_ns' not in result.stdout
