import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from printed import figure

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / 'benches' / 'settle.py'
CASES = ROOT / 'tests' / 'cases'

# The cases hold a hold transfer and three multiply phases on a 0.2 ns grid. Each phase starts
# from the gap's rail when its make control rises, and its strobe comes 48 ns later.
PHASE_NS = 48.0
EDGE_NS = 0.1


def expected_ns(rail, final, tau):
    t = np.arange(0, PHASE_NS, 1e-4)
    output = final + (rail - final) * np.exp(-t / tau)
    held = output[t >= PHASE_NS - 1.0].mean()
    outside = np.nonzero(np.abs(output - held) > 5e-4 * abs(held))[0]
    return t[outside[-1]] + EDGE_NS


def run(*args, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True, env=env)


def test_slower_second_phase_is_the_worst():
    result = run(str(CASES / 'settle_rise.txt'))
    assert result.returncode == 0, result.stderr
    assert figure(result, 'settle_ns') == pytest.approx(expected_ns(-0.9, 0.52, 4.5), abs=0.2)
    assert figure(result, 'worst_phase') == 2
    assert figure(result, 'final_mv') == pytest.approx(520.0, abs=0.1)
    assert figure(result, 'full_scale_phases') == 2


def test_slower_first_phase_is_the_worst():
    result = run(str(CASES / 'settle_rise_order.txt'))
    assert result.returncode == 0, result.stderr
    assert figure(result, 'settle_ns') == pytest.approx(expected_ns(-0.9, 0.54, 4.5), abs=0.2)
    assert figure(result, 'worst_phase') == 1
    assert figure(result, 'final_mv') == pytest.approx(540.0, abs=0.1)


def test_negative_residues_keep_their_sign():
    result = run(str(CASES / 'settle_fall.txt'))
    assert result.returncode == 0, result.stderr
    assert figure(result, 'settle_ns') == pytest.approx(expected_ns(0.9, -0.40, 3.0), abs=0.2)
    assert figure(result, 'final_mv') == pytest.approx(-400.0, abs=0.1)
    assert figure(result, 'worst_phase') == 2


def test_output_that_never_settles_reports_no_number():
    result = run(str(CASES / 'settle_never.txt'))
    assert result.returncode != 0
    assert 'settle_ns' not in result.stdout
    assert 'still outside' in result.stderr


def test_record_without_a_full_scale_residue_fails():
    result = run(str(CASES / 'settle_small.txt'))
    assert result.returncode != 0
    assert 'settle_ns' not in result.stdout
    assert 'no multiply phase' in result.stderr


def test_missing_file_fails(tmp_path):
    result = run(str(tmp_path / 'settle.txt'))
    assert result.returncode != 0
    assert 'no waveform file' in result.stderr


def test_signoff_dir_without_waveform_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = run(env=env)
    assert result.returncode != 0
    assert 'settle_ns' not in result.stdout


def test_record_cut_before_the_last_strobe_fails(tmp_path):
    lines = (CASES / 'settle_rise.txt').read_text().splitlines()
    cut = [line for line in lines[1:] if float(line.split()[0]) <= 250e-9]
    (tmp_path / 'settle.txt').write_text('\n'.join([lines[0]] + cut) + '\n')
    result = run(str(tmp_path / 'settle.txt'))
    assert result.returncode != 0
    assert 'no strobe after it' in result.stderr


@pytest.mark.parametrize('name, message', [
    ('settle_garbled.txt', 'not numeric'),
    ('settle_four_columns.txt', 'expected 5'),
    ('settle_no_edge.txt', 'never switches'),
])
def test_bad_input_fails(name, message):
    result = run(str(CASES / name))
    assert result.returncode != 0
    assert message in result.stderr
    assert 'settle_ns' not in result.stdout
