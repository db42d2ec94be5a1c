import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import figures  # noqa: E402

SPECS = [
    {"name": "feedthrough", "max": -54, "unit": "dB"},
    {"name": "sfdr", "min": 50, "unit": "dB"},
    {"name": "dc_mismatch", "max": 3, "unit": "LSB", "samples": 5},
    {"name": "sndr", "min": 48, "unit": "dB", "stretch": True},
]


def write(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("first, second", [("-60.5", "-57.2"), ("-57.2", "-60.5")])
def test_a_max_row_shows_its_greatest_in_either_order(tmp_path, first, second):
    found = figures.values(write(tmp_path / "values.csv", [
        f"feedthrough,tt temp=-40 vdd=1.62,{first},dB,extracted",
        f"feedthrough,tt temp=125 vdd=1.98,{second},dB,extracted"]))
    text = figures.table(SPECS[:1], found, "a test run")
    assert "     - -57.2\n" in text and "-60.5" not in text
    assert "extracted" in text


@pytest.mark.parametrize("first, second", [("52.1", "66.0"), ("66.0", "52.1")])
def test_a_min_row_shows_its_least_in_either_order(tmp_path, first, second):
    found = figures.values(write(tmp_path / "values.csv", [f"sfdr,ss_hot,{first},dB,schematic", f"sfdr,ss_hot,{second},dB,schematic"]))
    text = figures.table(SPECS[1:2], found, "a test run")
    lines = text.splitlines()
    row = lines.index("   * - sfdr")
    assert lines[row + 1:row + 6] == ["     - at least 50 dB", "     - ", "     - 52.1", "     - ", "     - "]


def test_samples_show_their_span_and_stretch_rows_say_so(tmp_path):
    found = figures.values(write(tmp_path / "values.csv", [f"dc_mismatch,tt#{k},{value},LSB,schematic"
                                                           for k, value in enumerate([1.26, 1.74, 1.5])]))
    text = figures.table(SPECS[2:], found, "a test run")
    assert "1.26 to 1.74" in text
    assert "at least 48 dB (stretch)" in text and "not measured" in text


def test_missing_file_fails(tmp_path):
    with pytest.raises(figures.FigureError, match="does not exist"):
        figures.values(tmp_path / "absent.csv")


def test_garbled_value_fails(tmp_path):
    with pytest.raises(figures.FigureError, match="not a number"):
        figures.values(write(tmp_path / "values.csv", ["sfdr,tt,fast,dB,schematic"]))


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name,value\nsfdr,60\n")
    with pytest.raises(figures.FigureError, match="lacks the columns"):
        figures.values(path)


@pytest.mark.parametrize("value, text", [("49.5", "     - 49.5, missed\n"), ("50.5", "     - 50.5\n")])
def test_a_figure_past_its_limit_is_marked_missed(tmp_path, value, text):
    found = figures.values(write(tmp_path / "values.csv", [f"sfdr,ss_cold,{value},dB,schematic"]))
    assert text in figures.table(SPECS[1:2], found, "a test run")


def test_drawn_figures_stand_first_with_the_run_beside_them(tmp_path):
    found = figures.values(write(tmp_path / "values.csv", ["sfdr,tt,68.13,dB,schematic",
                                                           "sfdr,ss_cold,64.34,dB,schematic"]))
    drawn = ("sfdr", figures.drawn_figures("tt=54.08 ss_cold=49.12"), "a copy with the layout")
    lines = figures.table(SPECS[1:2], found, "a test run", drawn).splitlines()
    row = lines.index("   * - sfdr")
    assert lines[row + 2] == "     - 54.08 (68.13 schematic)"
    assert lines[row + 4] == "     - 49.12, missed (64.34 schematic)"
    assert lines[row + 6] == "     - extracted, schematic in parentheses"
    assert "sfdr on the drawn layout from a copy with the layout" in lines[0]


@pytest.mark.parametrize("text, message", [("tt=fast", "not a number"), ("fast_hot=54.1", "names no corner"),
                                           ("", "no drawn figure")])
def test_garbled_drawn_figures_fail(text, message):
    with pytest.raises(figures.FigureError, match=message):
        figures.drawn_figures(text)


def test_drawn_figures_of_an_unknown_row_fail(tmp_path):
    found = figures.values(write(tmp_path / "values.csv", ["sfdr,tt,68.13,dB,schematic"]))
    with pytest.raises(figures.FigureError, match="no row"):
        figures.table(SPECS[1:2], found, "a test run", ("sfdr_drawn", {"tt": 54.0}, "a run"))
