import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from printed import figure

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / 'benches' / 'noise_budget.py'
CASES = ROOT / 'tests' / 'cases'

# noise_good: 125 C, hold summary of 200 uV (ota), 50 uV (bias), 60 uV (sampler) and 10 uV
# (driver) at the output, 300 uV in the multiply phase
KT = 1.380649e-23 * 398.15
SAMPLE_UV = math.sqrt(2 * KT / 600e-15) * 1e6


def run(*args, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True, env=env)


def test_known_budget():
    result = run(str(CASES / 'noise_good'))
    assert result.returncode == 0, result.stderr
    assert figure(result, 'sampling_uv') == pytest.approx(135.4, abs=0.1)
    assert figure(result, 'capture_uv') == pytest.approx(SAMPLE_UV, abs=0.1)
    assert figure(result, 'hold_ota_uv') == pytest.approx(math.hypot(200, 50), abs=0.1)
    assert figure(result, 'hold_input_uv') == pytest.approx(math.hypot(60, 10), abs=0.1)
    cycles = math.sqrt(sum(0.25 ** i * 300 ** 2 for i in range(1, 10))
                       + sum(0.25 ** i * SAMPLE_UV ** 2 for i in range(1, 9)))
    assert figure(result, 'cycles_uv') == pytest.approx(cycles, abs=0.1)
    hold = math.sqrt(200 ** 2 + 50 ** 2 + 60 ** 2 + 10 ** 2)
    total = math.sqrt(3 * SAMPLE_UV ** 2 + hold ** 2 + cycles ** 2)
    assert figure(result, 'input_noise_uv') == pytest.approx(total, abs=0.2)
    assert figure(result, 'input_noise_uv') == pytest.approx(370.5, abs=0.2)


def test_capture_of_the_held_output_counts_at_full_weight():
    # with the capture weighted 1/4 the same summaries give 344.9 uV
    result = run(str(CASES / 'noise_good'))
    assert figure(result, 'input_noise_uv') - 344.9 > 20


@pytest.mark.parametrize('case, message', [
    ('noise_garbled', 'not "name = value"'),
    ('noise_unbalanced', 'devices add up'),
    ('noise_no_total', 'has no onoise_total'),
])
def test_bad_summary_fails(case, message):
    result = run(str(CASES / case))
    assert result.returncode != 0
    assert message in result.stderr
    assert 'input_noise_uv' not in result.stdout


@pytest.mark.parametrize('missing', ['noise_hold.txt', 'noise_multiply.txt', 'noise_kt.txt'])
def test_missing_file_fails(tmp_path, missing):
    for name in ('noise_hold.txt', 'noise_multiply.txt', 'noise_kt.txt'):
        if name != missing:
            shutil.copy(CASES / 'noise_good' / name, tmp_path / name)
    result = run(str(tmp_path))
    assert result.returncode != 0
    assert 'no file' in result.stderr
    assert 'input_noise_uv' not in result.stdout


def test_signoff_dir_without_summaries_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = run(env=env)
    assert result.returncode != 0
    assert 'input_noise_uv' not in result.stdout
