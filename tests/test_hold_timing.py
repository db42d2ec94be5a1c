import math
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import hold_timing  # noqa: E402

PERIOD = 128e-9
TONE = 200e6


def write_run(path, feedthrough_db, gain=1.02, offset=0.003, angle=0.7, cycles=32, live_first=True, step=0.5e-9):
    """A wrdata file of cycles that sample at k * PERIOD + 40 ns, hold 20 ns later and strobe 80 ns later.

    The last twenty cycles alternate between live and frozen; the live ones capture the feedthrough
    of a 0.5 V tone at the given level on top of gain * held + offset.
    """
    time = numpy.arange(0, PERIOD * cycles + 20e-9, step)
    bs = numpy.full_like(time, 1.8)
    strobe = numpy.zeros_like(time)
    freeze = numpy.zeros_like(time)
    outp = numpy.full_like(time, 0.9)
    outn = numpy.full_like(time, 0.9)
    heldp = numpy.zeros_like(time)
    heldn = numpy.zeros_like(time)
    amplitude = 0.5 * 10 ** (feedthrough_db / 20)
    for index in range(cycles):
        instant = index * PERIOD + 40e-9
        recorded = index >= cycles - 20
        frozen = recorded and ((index - (cycles - 20)) % 2 == (0 if not live_first else 1))
        held = 0.3 * math.sin(2 * math.pi * TONE * instant - 0.4)
        capture = gain * held + offset
        if not frozen:
            capture += amplitude * gain * math.cos(2 * math.pi * TONE * instant + angle)
        span = (time >= instant) & (time < instant + 96e-9)
        bs[span] = 0
        heldp[span], heldn[span] = held / 2, -held / 2
        if frozen:
            freeze[(time >= instant + 4e-9) & (time < instant + 96e-9)] = 1
        high = (time >= instant + 80e-9) & (time < instant + 88e-9)
        strobe[high] = 1.8
        captured = (time >= instant + 70e-9) & (time < instant + 90e-9)
        outp[captured], outn[captured] = 0.9 + capture / 2, 0.9 - capture / 2
    rows = numpy.column_stack([time, numpy.full_like(time, 1.8), strobe, bs, outp, outn, heldp, heldn, freeze])
    path.write_text("time vdd strobe bs outp outn heldp heldn freeze\n"
                    + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")
    return path


def run(*words):
    return subprocess.run([sys.executable, str(ROOT / "benches/hold_timing.py"), *map(str, words)], capture_output=True, text=True)


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


@pytest.mark.parametrize("level", [-60, -54])
def test_known_feedthrough_gain_and_offset(tmp_path, level):
    done = run(write_run(tmp_path / "hold_timing.data", level))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["ft_timing_db"] == pytest.approx(level, abs=0.1)
    assert found["hold_gain"] == pytest.approx(1.02, abs=1e-3)
    assert found["hold_offset_mv"] == pytest.approx(3, abs=0.05)
    assert found["ft_timing_residual_db"] < level - 30


@pytest.mark.parametrize("live_first", [True, False])
def test_either_cycle_may_come_first(tmp_path, live_first):
    done = run(write_run(tmp_path / "hold_timing.data", -57, live_first=live_first))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["ft_timing_db"] == pytest.approx(-57, abs=0.1)


def test_a_negative_gain_is_referred_by_its_size(tmp_path):
    done = run(write_run(tmp_path / "hold_timing.data", -60, gain=-0.98))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["hold_gain"] == pytest.approx(0.98, abs=1e-3)
    assert found["ft_timing_db"] == pytest.approx(-60, abs=0.1)


def test_feedthrough_in_the_frozen_cycles_counts_against_the_live_ones():
    rows = []
    for k in range(10):
        instant = k * PERIOD + 40e-9
        held = 0.3 * math.sin(2 * math.pi * TONE * instant)
        extra = 1e-3 * math.cos(2 * math.pi * TONE * instant)
        rows.append((instant, held, 1.02 * held + extra * (1 if k % 2 == 0 else 0.5), k % 2 == 1))
    assert hold_timing.fit(rows)["ft_timing_db"] == pytest.approx(20 * math.log10(0.5e-3 / 1.02 / 0.5), abs=0.1)


def test_a_run_without_frozen_cycles_fails():
    rows = [(k * PERIOD, 0.3 * math.sin(k), 0.3 * math.sin(k), False) for k in range(10)]
    with pytest.raises(hold_timing.waveform.WaveformError, match="0 frozen"):
        hold_timing.fit(rows)


def test_too_few_cycles_fail(tmp_path):
    done = run(write_run(tmp_path / "hold_timing.data", -60, cycles=12))
    assert done.returncode != 0 and "needed" in done.stderr


def test_missing_file_fails(tmp_path):
    done = run(tmp_path / "absent.data")
    assert done.returncode != 0 and "does not exist" in done.stderr


def test_missing_column_fails(tmp_path):
    path = write_run(tmp_path / "hold_timing.data", -60)
    path.write_text(path.read_text().replace(" freeze\n", " frozen\n", 1))
    done = run(path)
    assert done.returncode != 0 and "no column freeze" in done.stderr


def test_garbled_file_fails():
    done = run(ROOT / "tests/cases/garbled.data")
    assert done.returncode != 0


def test_instants_off_the_cycle_fail():
    rows = [(k * PERIOD * 1.1, 0.3 * math.sin(k), 0.3 * math.sin(k), k % 2 == 1) for k in range(10)]
    with pytest.raises(hold_timing.waveform.WaveformError, match="whole cycles"):
        hold_timing.fit(rows)
