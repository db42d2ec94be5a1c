import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import sfdr  # noqa: E402

CYCLES, SAMPLES = 2023, 64
PERIOD = 128e-9


def record(spurs=(), amplitude=0.45, count=SAMPLES):
    """Held samples of the tone, with each spur given as (harmonic, dB below the tone)."""
    index = numpy.arange(count)
    phase = 2 * numpy.pi * CYCLES * index / SAMPLES + 0.3
    values = amplitude * numpy.sin(phase)
    for harmonic, level in spurs:
        values += amplitude * 10 ** (-level / 20) * numpy.sin(harmonic * phase + 1.1)
    return values


def write_run(path, values, warmup=4, strobe_polarity=1, held=None, sum_drift=0.0):
    """A wrdata file in which the output holds each sample from 20 ns before its strobe to 4 ns after it.

    bs falls 80 ns before each strobe, and the capacitors hold held (else values) for 24 ns after that.
    The summing-node common mode starts at 0.85 V and moves by sum_drift over the file.
    """
    step = 1e-9
    held = values if held is None else held
    values = numpy.concatenate([numpy.full(warmup, 0.2), values])
    held = numpy.concatenate([numpy.full(warmup, -0.2), held])
    time = numpy.arange(0, PERIOD * (len(values) + 1), step)
    strobe = numpy.zeros_like(time)
    bs = numpy.full_like(time, 1.8)
    outp = numpy.full_like(time, 0.9)
    outn = numpy.full_like(time, 0.9)
    heldp = numpy.full_like(time, 0.35)
    heldn = numpy.full_like(time, -0.35)
    for index, value in enumerate(values):
        edge = (index + 0.5) * PERIOD
        strobe[(time >= edge) & (time < edge + 8e-9)] = 1.8
        held_now = (time >= edge - 20e-9) & (time < edge + 4e-9)
        outp[held_now], outn[held_now] = 0.9 + value / 2, 0.9 - value / 2
        outp[(time >= edge + 4e-9) & (time < edge + 108e-9)] = 1.2
        sampling = edge - 80e-9
        bs[(time >= sampling) & (time < sampling + 96e-9)] = 0
        charged = (time >= sampling) & (time < sampling + 24e-9)
        heldp[charged], heldn[charged] = held[index] / 2, -held[index] / 2
    if strobe_polarity < 0:
        strobe = 1.8 - strobe
    sumcm = 0.85 + sum_drift * time / time[-1]
    rows = numpy.column_stack([time, numpy.full_like(time, 1.8), strobe, bs, outp, outn, heldp, heldn, sumcm])
    path.write_text("time vdd strobe bs outp outn heldp heldn sumcm\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


def run(*words):
    return subprocess.run([sys.executable, str(ROOT / "benches/sfdr.py"), *map(str, words)], capture_output=True, text=True)


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_third_harmonic_at_60_db():
    found = sfdr.measure(record([(3, 60)]), CYCLES)
    assert found["sfdr_db"] == pytest.approx(60, abs=0.05)
    assert found["hd3_db"] == pytest.approx(-60, abs=0.05)
    assert found["spur_bin"] == sfdr.folded_bin(3, CYCLES, SAMPLES)
    assert found["tone_mv"] == pytest.approx(450, rel=1e-6)


def test_the_larger_spur_sets_the_figure_in_both_orders():
    for second, third in ((52, 66), (66, 52)):
        found = sfdr.measure(record([(2, second), (3, third)]), CYCLES)
        assert found["sfdr_db"] == pytest.approx(52, abs=0.1)
        assert found["hd2_db"] == pytest.approx(-second, abs=0.1)
        assert found["hd3_db"] == pytest.approx(-third, abs=0.1)


def test_harmonic_bins_fold_about_nyquist():
    assert sfdr.folded_bin(1, CYCLES, SAMPLES) == 25
    assert sfdr.folded_bin(2, CYCLES, SAMPLES) == 14
    assert sfdr.folded_bin(3, CYCLES, SAMPLES) == 11


def test_whole_file_from_the_strobe_edges(tmp_path):
    done = run(write_run(tmp_path / "sfdr.data", record([(2, 57)])))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["sfdr_db"] == pytest.approx(57, abs=0.1)


def test_capacitor_record_from_the_falling_bs_edges(tmp_path):
    output, held = record([(2, 57)]), record([(3, 63)], amplitude=0.5)
    done = run(write_run(tmp_path / "sfdr.data", output, held=held))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["sfdr_db"] == pytest.approx(57, abs=0.1)
    assert found["held_sfdr_db"] == pytest.approx(63, abs=0.1)
    assert found["held_hd3_db"] == pytest.approx(-63, abs=0.1)
    assert found["held_tone_mv"] == pytest.approx(500, rel=1e-3)


def test_falling_strobe_edges_read_the_wrong_values(tmp_path):
    done = run(write_run(tmp_path / "sfdr.data", record([(2, 57)]), strobe_polarity=-1))
    assert done.returncode != 0 or figures(done.stdout)["sfdr_db"] < 40


def test_tone_in_the_wrong_bin_fails():
    with pytest.raises(sfdr.waveform.WaveformError, match="tone's bin"):
        sfdr.measure(record(), CYCLES + 1)


def test_too_few_strobes_fail(tmp_path):
    done = run(write_run(tmp_path / "sfdr.data", record(count=40), warmup=0))
    assert done.returncode != 0 and "strobes found" in done.stderr


def test_missing_file_fails(tmp_path):
    done = run(tmp_path / "absent.data")
    assert done.returncode != 0 and "does not exist" in done.stderr


def test_garbled_file_fails():
    done = run(ROOT / "tests/cases/garbled.data")
    assert done.returncode != 0


def test_summing_level_and_spread_over_the_record(tmp_path):
    done = run(write_run(tmp_path / "sfdr.data", record([(2, 57)]), sum_drift=0.015))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    span = 0.015 * 1e3 / (SAMPLES + 4 + 1)
    # the last eighth is strobes 60 to 67 of the file, the first record strobe is strobe 4
    assert found["sum_cm_mv"] == pytest.approx(850 + span * 64.0, abs=0.05)
    assert found["sum_cm_spread_mv"] == pytest.approx(span * 59.5, abs=0.05)


@pytest.mark.parametrize("drift", [0.03, -0.03])
def test_summing_nodes_moving_over_the_record_fail(tmp_path, drift):
    done = run(write_run(tmp_path / "sfdr.data", record([(2, 57)]), sum_drift=drift))
    assert done.returncode != 0 and "steady state" in done.stderr
