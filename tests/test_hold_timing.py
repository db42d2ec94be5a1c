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


def write_run(path, feedthrough_db, static_db=-66.0, gain=1.02, offset=0.003, angle=0.7, cycles=30, step=0.1e-9,
              full=5, gated=10, jitter=0.0, levels=None):
    """A wrdata file of cycles that sample at k * PERIOD + 40 ns, hold 20 ns later and strobe 80 ns later.

    The last cycles are full ones, which capture gain * held + offset, then gated ones, whose output
    carries the feedthrough of a 0.5 V tone during the hold, at the given level or at levels[k] in
    the k-th gated cycle. The static rig's bridge output follows its input at static_db.
    """
    time = numpy.arange(0, PERIOD * cycles + 20e-9, step)
    bs = numpy.full_like(time, 1.8)
    strobe = numpy.zeros_like(time)
    gate = numpy.ones_like(time)
    outp = numpy.full_like(time, 0.9)
    outn = numpy.full_like(time, 0.9)
    heldp = numpy.zeros_like(time)
    heldn = numpy.zeros_like(time)
    noise = numpy.random.default_rng(5)
    for index in range(cycles):
        instant = index * PERIOD + 40e-9
        gated_index = index - (cycles - gated)
        phase = 2 * math.pi * TONE * instant
        held = 0 if gated_index >= 0 else 0.3 * math.sin(phase - 0.4) + jitter * noise.standard_normal()
        span = (time >= instant) & (time < instant + 96e-9)
        bs[span] = 0
        heldp[span], heldn[span] = held / 2, -held / 2
        hold = (time >= instant + 20e-9) & (time < instant + 96e-9)
        output = numpy.full(hold.sum(), gain * held + offset)
        if gated_index >= 0:
            level = feedthrough_db if levels is None else levels[gated_index]
            output += 0.5 * 10 ** (level / 20) * gain * numpy.cos(2 * math.pi * TONE * time[hold] + angle)
            gate[(time >= instant) & (time < instant + 4e-9)] = 0
            gate[(time >= instant + 96e-9) & (time < instant + PERIOD)] = 0
        strobe[(time >= instant + 80e-9) & (time < instant + 88e-9)] = 1.8
        outp[hold], outn[hold] = 0.9 + output / 2, 0.9 - output / 2
    static_in = 0.5 * numpy.sin(2 * math.pi * TONE * time)
    static_top = 0.5 * 10 ** (static_db / 20) * numpy.sin(2 * math.pi * TONE * time + 1.1)
    rows = numpy.column_stack([time, numpy.full_like(time, 1.8), strobe, bs, outp, outn, heldp, heldn, gate,
                               static_in, static_top])
    path.write_text("time vdd strobe bs outp outn heldp heldn gate static_in static_top\n"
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
    assert found["ft_timing_mean_db"] == pytest.approx(level, abs=0.1)
    assert found["hold_gain"] == pytest.approx(1.02, abs=1e-3)
    assert found["hold_offset_mv"] == pytest.approx(3, abs=0.3)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_gated_cycle_is_the_figure_in_either_order(tmp_path, order):
    levels = [-74, -66, -72, -74, -66, -72, -74, -66, -72, -70][::order]
    done = run(write_run(tmp_path / "hold_timing.data", 0, levels=levels))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["ft_timing_db"] == pytest.approx(-66, abs=0.1)
    assert found["ft_timing_best_db"] == pytest.approx(-74, abs=0.1)
    mean = 10 * math.log10(numpy.mean([10 ** (level / 10) for level in levels]))
    assert found["ft_timing_mean_db"] == pytest.approx(mean, abs=0.1)


@pytest.mark.parametrize("timing, static", [(-62, -66), (-66, -62)])
def test_gap_is_timing_less_static_in_either_order(tmp_path, timing, static):
    done = run(write_run(tmp_path / "hold_timing.data", timing, static_db=static))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["ft_static_db"] == pytest.approx(static, abs=0.05)
    assert found["ft_gap_db"] == pytest.approx(timing - static, abs=0.1)


def test_sampling_noise_in_the_full_cycles_leaves_the_feedthrough(tmp_path):
    done = run(write_run(tmp_path / "hold_timing.data", -66, jitter=2e-3))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["ft_timing_db"] == pytest.approx(-66, abs=0.3)


def test_a_negative_gain_is_referred_by_its_size(tmp_path):
    done = run(write_run(tmp_path / "hold_timing.data", -60, gain=-0.98))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["hold_gain"] == pytest.approx(0.98, abs=1e-3)
    assert found["ft_timing_db"] == pytest.approx(-60, abs=0.1)


def test_a_run_without_gated_cycles_fails(tmp_path):
    done = run(write_run(tmp_path / "hold_timing.data", -60, gated=0))
    assert done.returncode != 0 and "0 gated" in done.stderr


def test_too_few_cycles_fail(tmp_path):
    done = run(write_run(tmp_path / "hold_timing.data", -60, cycles=12))
    assert done.returncode != 0 and "needed" in done.stderr


def test_a_static_rig_without_its_tone_fails(tmp_path):
    path = write_run(tmp_path / "hold_timing.data", -60)
    lines = path.read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[9] = "0"
    path.write_text(lines[0] + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")
    done = run(path)
    assert done.returncode != 0 and "static rig" in done.stderr


def test_missing_file_fails(tmp_path):
    done = run(tmp_path / "absent.data")
    assert done.returncode != 0 and "does not exist" in done.stderr


def test_missing_column_fails(tmp_path):
    path = write_run(tmp_path / "hold_timing.data", -60)
    path.write_text(path.read_text().replace(" gate ", " gates ", 1))
    done = run(path)
    assert done.returncode != 0 and "no column gate" in done.stderr


def test_garbled_file_fails():
    done = run(ROOT / "tests/cases/garbled.data")
    assert done.returncode != 0


def test_instants_off_the_cycle_fail():
    rows = [(k * PERIOD * 1.1, 0.3 * math.sin(k), 0.3 * math.sin(k), k % 2 == 1, 1e-4) for k in range(10)]
    with pytest.raises(hold_timing.waveform.WaveformError, match="whole cycles"):
        hold_timing.fit(rows)
