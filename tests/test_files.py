"""The shared readers: kit folder, TOML files, corner table and cell descriptions."""

import pytest

from orc import cells, characterise, compare, files, lef, limits

CELL = """
name = "probe_x1"
rows = 1

[supplies]
VDD = "primary_power"
VSS = "primary_ground"

[[pin]]
name = "A"
direction = "input"
"""


# kit folder

def test_kit_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(files.FileError, match="PDK_ROOT is not set"):
        files.kit()


def test_kit_needs_its_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(files.FileError, match="no ihp-sg13g2 under PDK_ROOT"):
        files.kit()
    (tmp_path / "ihp-sg13g2").mkdir()
    assert files.kit() == tmp_path / "ihp-sg13g2"


# TOML and output files

def test_missing_garbled_and_unreadable_toml_fail(tmp_path):
    with pytest.raises(files.FileError, match="probe file not found"):
        files.read_toml(tmp_path / "none.toml", "probe file")
    (tmp_path / "bad.toml").write_text("[section\n")
    with pytest.raises(files.FileError, match="not valid TOML"):
        files.read_toml(tmp_path / "bad.toml", "probe file")
    with pytest.raises(files.FileError, match="probe file unreadable"):
        files.read_toml(tmp_path, "probe file")


def test_write_replaces_the_whole_file(tmp_path):
    path = tmp_path / "out" / "page.md"
    files.write(path, "first\n" * 100)
    files.write(path, "second\n")
    assert path.read_text() == "second\n"
    assert not list(path.parent.glob("*.part"))


# corner table

def test_corners_by_name():
    found = limits.corners()
    assert {"tt", "ss"} <= set(found)
    assert found["ss"]["vdd"] == pytest.approx(1.08)


@pytest.mark.parametrize("rows, message", [
    ([], "no \\[\\[corner\\]\\]"),
    (None, "no \\[\\[corner\\]\\]"),
    ([{"process": "tt"}], "has no name"),
    ([{"name": "tt"}, {"name": "tt"}], "corner tt is listed twice"),
])
def test_bad_corner_table_fails(rows, message):
    with pytest.raises(limits.LimitsError, match=message):
        limits.by_name(rows, "probe")


def test_two_corners_pass():
    assert list(limits.by_name([{"name": "tt"}, {"name": "ss"}], "probe")) == ["tt", "ss"]


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(limits.LimitsError, match="limits file not found"):
        limits.corners(tmp_path / "none.toml")


# cell descriptions

def test_cell_found_by_name_or_path(tmp_path):
    path = tmp_path / "cells" / "probe_x1" / "cell.toml"
    path.parent.mkdir(parents=True)
    path.write_text(CELL)
    assert cells.location("probe_x1", tmp_path) == path
    assert cells.load("probe_x1", tmp_path) == cells.load(path)


@pytest.mark.parametrize("rows, fails", [(2, False), (3, True), (0, True)])
def test_cell_rows(tmp_path, rows, fails):
    path = tmp_path / "cell.toml"
    path.write_text(CELL.replace("rows = 1", f"rows = {rows}"))
    if fails:
        with pytest.raises(cells.CellError, match="rows must be 1 or 2"):
            cells.load(path)
    else:
        assert cells.load(path)["rows"] == rows


@pytest.mark.parametrize("text, message", [
    (CELL.replace('name = "probe_x1"', ""), "missing name"),
    (CELL.replace('VDD = "primary_power"', 'VDD = "battery"'), "no power or ground type"),
    (CELL + '\n[[pin]]\nname = "A"\ndirection = "output"\n', "pin A is listed twice"),
    (CELL + '\n[[pin]]\nname = "VSS"\ndirection = "output"\n', "pin VSS is listed twice"),
    (CELL[:CELL.index("[[pin]]")], "no \\[\\[pin\\]\\]"),
    (CELL.replace('"input"', '"sideways"'), "direction 'sideways'"),
])
def test_bad_cell_description_fails(tmp_path, text, message):
    path = tmp_path / "cell.toml"
    path.write_text(text)
    with pytest.raises(cells.CellError, match=message):
        cells.load(path)


def test_read_leaves_the_checks_to_the_caller(tmp_path):
    path = tmp_path / "cell.toml"
    path.write_text('name = "lone_x1"\n')
    assert cells.read(path) == {"name": "lone_x1"}
    with pytest.raises(cells.CellError, match="rows must be 1 or 2"):
        cells.load(path)


def test_each_tool_wraps_the_error(tmp_path):
    missing = tmp_path / "none.toml"
    with pytest.raises(lef.LefError, match="cell description not found"):
        lef.read_cell(missing)
    with pytest.raises(characterise.CharacteriseError, match="cell description not found"):
        characterise.load_cell(missing)
    with pytest.raises(compare.CompareError, match="cell description not found"):
        compare.cell_description("none_x1", tmp_path)


@pytest.mark.parametrize("text, message", [
    (CELL.replace('"input"', '"inout"'), "pin A has direction 'inout'"),
    (CELL, "pin A has no power in \\[supplies\\]"),
])
def test_characteriser_needs_more_than_the_abstract(tmp_path, text, message):
    path = tmp_path / "cell.toml"
    path.write_text(text)
    assert lef.read_cell(path)["pins"][0][0] == "A"
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.load_cell(path)


def test_characteriser_takes_a_powered_input(tmp_path):
    path = tmp_path / "cell.toml"
    path.write_text(CELL.replace('direction = "input"', 'direction = "input"\npower = "VDD"'))
    assert characterise.load_cell(path).inputs == ["A"]
