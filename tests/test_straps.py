"""The strap check on small dumps, and on the routed strap test of the SAR control block."""

from pathlib import Path

import pytest

from orc import straps

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "straps" / "two_straps.txt"
ROUTED = ROOT / "build" / "sar_ctrl" / "results" / "ihp-sg13g2" / "sar_ctrl"
OURS = {"aon_buf_x2", "iso_and_x1"}


def grid(replace=None, drop=None):
    text = CASE.read_text()
    if replace:
        text = text.replace(*replace)
    if drop:
        text = "".join(line for line in text.splitlines(True) if not line.startswith(drop))
    return straps.parse(text)


# grids that pass

def test_a_cell_under_each_strap_passes():
    problems, found = straps.judge(grid(), OURS)
    assert problems == []
    assert found == [(60820, "u_a"), (86020, "u_b")]


# grids that fail

def test_strap_without_a_cell_fails():
    problems, _ = straps.judge(grid(drop="inst u_b"), OURS)
    assert problems == ["the VSS strap at x = 86.020 to 88.220 has no double-height cell of ours under it"]


def test_cell_one_site_short_of_the_strap_fails():
    # u_b moved right by one site: its left edge passes the strap's left edge by 0.46 um
    problems, _ = straps.judge(grid(replace=("84000 45360 89760", "86480 45360 92240")), OURS)
    assert problems == ["the VSS strap at x = 86.020 to 88.220 has no double-height cell of ours under it"]


def test_kit_cell_under_a_strap_does_not_count():
    problems, _ = straps.judge(grid(), {"iso_and_x1"})
    assert len(problems) == 2


def test_missing_via_on_one_rail_fails():
    problems, _ = straps.judge(grid(drop="via1 86020 52700"), OURS)
    assert problems == ["the VSS strap at x = 86.020 to 88.220: u_b (aon_buf_x2) has the strap's Via1 cuts on 1 of its two VSS rails"]


def test_problems_of_both_straps_come_in_strap_order():
    problems, _ = straps.judge(grid(drop="via1 60820 45140"), OURS)
    problems_swapped, _ = straps.judge(grid(drop="via1 86020 52700"), OURS)
    assert problems[0].startswith("the VSS strap at x = 60.820") and problems_swapped[0].startswith("the VSS strap at x = 86.020")


# inputs that can't be judged

def test_no_strap_in_the_core_fails():
    with pytest.raises(straps.StrapError, match="no VSS strap"):
        straps.judge(grid(drop="strap "), OURS)


@pytest.mark.parametrize("text, message", [
    ("", "no end line"),
    ("dbu 1000\nend\n", "no database unit, core or row height"),
    (CASE.read_text().replace("end\n", ""), "no end line"),
    (CASE.read_text().replace("strap 60820", "strap x60820"), "can't read"),
    (CASE.read_text() + "row 1\n", "text after the end line"),
])
def test_garbled_dumps_fail(text, message):
    with pytest.raises(straps.StrapError, match=message):
        straps.parse(text)


def test_missing_database_fails(tmp_path):
    assert straps.main([str(tmp_path / "none.odb"), "--ours", "aon_buf_x2"]) == 1


def test_text_file_as_database_fails(tmp_path):
    fake = tmp_path / "fake.odb"
    fake.write_text("not a database\n")
    assert straps.main([str(fake), "--ours", "aon_buf_x2"]) == 1


# the routed strap test of the block

def test_routed_strap_test_has_a_cell_under_every_strap():
    problems, found = straps.check(ROUTED / "straps" / "6_final.odb")
    assert problems == [] and len(found) >= 3
