import os
import subprocess
import sys
from pathlib import Path

import pytest

from printed import figure

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / 'benches' / 'rails.py'
CASES = ROOT / 'tests' / 'cases'

sys.path.insert(0, str(ROOT / 'benches'))
import rails  # noqa: E402


def run(*args, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True, env=env)


def test_regulated_rail_passes_and_prints_both_ends():
    # the case's low and high ends are 1.846123 and 1.857176 V
    result = run(str(CASES / 'rails_good'))
    assert result.returncode == 0, result.stderr
    assert figure(result, 'vboost_low_v') == pytest.approx(1.8461, abs=1e-4)
    assert figure(result, 'vboost_high_v') == pytest.approx(1.8572, abs=1e-4)


@pytest.mark.parametrize('case, message', [
    ('rails_low', 'falls to 1.7904 V'),    # vboost as the power frame began at ss with the start latch cleared
    ('rails_high', 'rises to 1.9120 V'),
    ('rails_half', 'falls to 0.9231 V'),
])
def test_rail_out_of_regulation_fails(case, message):
    result = run(str(CASES / case))
    assert result.returncode == 1
    assert message in result.stderr
    assert 'vboost_low_v' not in result.stdout


def test_band_edges():
    rails.check(1.7945, 1.9055)
    with pytest.raises(rails.RailError, match='falls'):
        rails.check(1.7944, 1.85)
    with pytest.raises(rails.RailError, match='rises'):
        rails.check(1.85, 1.9056)


def test_swapped_ends_fail():
    rails.check(1.84, 1.86)
    with pytest.raises(rails.RailError, match='above vboost_high'):
        rails.check(1.86, 1.84)


@pytest.mark.parametrize('case, message', [
    ('rails_garbled', 'not a number'),
    ('rails_one', 'lacks vboost_high'),
    ('noise_good', 'no file'),
])
def test_garbled_or_missing_log_fails(case, message):
    result = run(str(CASES / case))
    assert result.returncode == 1
    assert message in result.stderr


def test_measured_twice_fails(tmp_path):
    text = (CASES / 'rails_good' / 'run.log').read_text()
    (tmp_path / 'run.log').write_text(text + text)
    result = run(str(tmp_path))
    assert result.returncode == 1
    assert 'measured twice' in result.stderr


def test_no_folder_fails():
    env = {key: value for key, value in os.environ.items() if key != 'SIGNOFF_DIR'}
    result = run(env=env)
    assert result.returncode == 2
