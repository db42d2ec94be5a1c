import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

CLEAN = "conversions = 27\nfailures = 0\nunknown_outputs = 0\n218111 passed, 0 failed\n"


def test_a_clean_run_gives_its_counts():
    assert logic.reset_counts(CLEAN, 0) == (0, 0)


def test_failed_checks_are_counted_though_make_fails():
    text = CLEAN.replace("unknown_outputs = 0", "unknown_outputs = 3").replace("218111 passed, 0 failed", "217999 passed, 112 failed")
    assert logic.reset_counts(text, 2) == (3, 112)


def test_make_failing_without_a_failed_check_is_an_error():
    with pytest.raises(logic.model.BenchError, match="make logic failed"):
        logic.reset_counts(CLEAN, 2)


@pytest.mark.parametrize("text", ["", "unknown_outputs = 0\n", CLEAN.replace("218111 passed, 0 failed\n", "")])
def test_missing_counts_fail(text):
    with pytest.raises(logic.model.BenchError):
        logic.reset_counts(text, 0)


def test_a_figure_printed_twice_fails():
    with pytest.raises(logic.model.BenchError, match="2 lines"):
        logic.figure("failures = 0\nfailures = 1\n", "failures")


def test_a_garbled_figure_fails():
    with pytest.raises(logic.model.BenchError, match="0 lines"):
        logic.figure("failures = none\n", "failures")
