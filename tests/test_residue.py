import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import residue  # noqa: E402

VREF = 0.56
STEP = 0.5e-9


def chain(start, gain=2.0, reference=1.0, offset=0.0):
    """Strobed outputs and decisions of one conversion through an MDAC with the given errors."""
    phases, volts = [], start
    for _ in range(residue.DECISIONS):
        decision = 1 if volts > VREF / 4 else (-1 if volts < -VREF / 4 else 0)
        phases.append((volts, decision))
        volts = gain * volts - decision * reference * VREF + offset
    return phases


def write_run(path, conversions, swap=False):
    """dc_levels.data with one conversion every 1 us: bs falls at its start and ck rises every 64 ns from 80 ns."""
    time = numpy.arange(0, 1e-6 * len(conversions) + 0.5e-6, STEP)
    columns = {name: numpy.zeros_like(time) for name in ("bs", "ck", "outp", "outn", "dhi", "dlo")}
    columns["bs"][:] = 1.8
    columns["outp"][:], columns["outn"][:] = 0.9, 0.9
    for number, phases in enumerate(conversions):
        start = 0.2e-6 + number * 1e-6
        columns["bs"][(time >= start) & (time < start + 0.1e-6)] = 0
        for index, (volts, decision) in enumerate(phases):
            strobe = start + 80e-9 + index * 64e-9
            held = (time >= strobe - 10e-9) & (time < strobe + 8e-9)
            columns["outp"][held], columns["outn"][held] = 0.9 + volts / 2, 0.9 - volts / 2
            columns["ck"][(time >= strobe) & (time < strobe + 8e-9)] = 1.8
            decided = (time >= strobe + 1e-9) & (time < strobe + 8e-9)
            high, low = decision > 0, decision >= 0
            if swap:
                high, low = not low, not high
            columns["dhi"][decided] = 1.8 * high
            columns["dlo"][decided] = 1.8 * low
    names = ["vdd", "bs", "ck", "outp", "outn", "dhi", "dlo", "vrefp", "vrefn"]
    values = {"vdd": 1.8 + 0 * time, "vrefp": 1.18 + 0 * time, "vrefn": 0.62 + 0 * time, **columns}
    rows = numpy.column_stack([time, *(values[name] for name in names)])
    path.write_text("time " + " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


def run(path):
    done = subprocess.run([sys.executable, str(ROOT / "benches/residue.py"), str(path)], capture_output=True, text=True)
    return done, {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in done.stdout.splitlines() if " = " in line}


def test_exact_mdac_has_no_error(tmp_path):
    done, found = run(write_run(tmp_path / "dc_levels.data", [chain(0.3), chain(-0.2)]))
    assert done.returncode == 0, done.stderr
    assert found["residue_error_mv"] < 0.01


def test_offset_and_gain_error_are_found(tmp_path):
    conversions = [chain(start, gain=2.01, offset=-3e-3) for start in (0.45, -0.37, 0.12, -0.05)]
    done, found = run(write_run(tmp_path / "dc_levels.data", conversions))
    assert done.returncode == 0, done.stderr
    assert found["residue_gain_error_pct"] == pytest.approx(0.5, abs=0.01)
    assert found["residue_offset_mv"] == pytest.approx(-3, abs=0.02)
    assert found["residue_reference_error_pct"] == pytest.approx(0, abs=0.01)


def test_reference_error_is_found(tmp_path):
    conversions = [chain(start, reference=1.02) for start in (0.45, -0.37, 0.12, -0.05)]
    _, found = run(write_run(tmp_path / "dc_levels.data", conversions))
    assert found["residue_reference_error_pct"] == pytest.approx(2, abs=0.01)
    assert found["residue_gain_error_pct"] == pytest.approx(0, abs=0.01)


def test_largest_miss_keeps_its_sign_in_both_orders(tmp_path):
    for first, second in ((4e-3, -7e-3), (-7e-3, 4e-3)):
        one, two = chain(0.05), chain(0.05)
        one[-1] = (one[-1][0] + first, one[-1][1])
        two[-1] = (two[-1][0] + second, two[-1][1])
        _, found = run(write_run(tmp_path / "dc_levels.data", [one, two]))
        assert found["residue_error_mv_9"] == pytest.approx(-7, abs=0.01)
        assert found["residue_error_mv"] == pytest.approx(7, abs=0.01)


def test_swapped_comparators_give_a_large_error(tmp_path):
    conversions = [chain(start) for start in (0.45, -0.37)]
    _, found = run(write_run(tmp_path / "dc_levels.data", conversions, swap=True))
    assert found["residue_error_mv"] > 500


def test_missing_column_fails(tmp_path):
    path = write_run(tmp_path / "dc_levels.data", [chain(0.3)])
    text = path.read_text().replace(" dhi ", " xxx ", 1)
    path.write_text(text)
    done, _ = run(path)
    assert done.returncode != 0 and "no column dhi" in done.stderr


def test_no_whole_conversion_fails(tmp_path):
    done, _ = run(write_run(tmp_path / "dc_levels.data", [chain(0.3)[:5]]))
    assert done.returncode != 0 and "no conversion" in done.stderr


def test_garbled_file_fails():
    done, _ = run(ROOT / "tests/cases/garbled.data")
    assert done.returncode != 0
