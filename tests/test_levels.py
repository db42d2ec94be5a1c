import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import endpoint  # noqa: E402

VREF = 0.56


def deck_levels():
    text = (ROOT / "benches/dc_levels.sp").read_text()
    found = dict(re.findall(r"\b(l[1-8])=(-?[\d.]+)", text))
    assert len(found) == 8, "dc_levels.sp must define l1 to l8"
    return [float(found[f"l{index}"]) for index in range(1, 9)]


def decisions(volts, stuck_after=None):
    found = []
    for index in range(10):
        decision = 1 if volts > VREF / 4 else -1 if volts < -VREF / 4 else 0
        if stuck_after is not None and index >= stuck_after:
            decision = 0
        found.append(decision)
        volts = 2 * volts - decision * VREF
    return found


def code(volts, stuck_after=None):
    total = sum(decision * 2 ** (9 - index) for index, decision in enumerate(decisions(volts, stuck_after)))
    return (total + 1024) >> 1


def test_every_late_decision_takes_each_value():
    columns = list(zip(*(decisions(volts) for volts in deck_levels())))
    for index in range(3, 10):
        assert set(columns[index]) == {-1, 0, 1}, f"D{index + 1} takes only {sorted(set(columns[index]))}"


def test_levels_reach_the_ends_of_a_1_vppd_input():
    levels = deck_levels()
    assert min(levels) <= -0.5 and max(levels) >= 0.5


def test_a_converter_with_three_decisions_fails_the_endpoint_line():
    levels = deck_levels()
    good, _ = endpoint.endpoint_error([(volts, code(volts)) for volts in levels], VREF)
    stuck, _ = endpoint.endpoint_error([(volts, code(volts, stuck_after=3)) for volts in levels], VREF)
    assert good < 1.0
    assert stuck > 3.0
