"""The row check on small dumps, and on the mixed netlist placed by openroad on both sites."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from orc import rows

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "placement"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"

# Two kit rows as initialize_floorplan makes them, R0 then MX, with the double-height row
# over both. VSS lines are 3780 and 11340, the VDD line is 7560.
ROWS = """\
dbu 1000
row ROW_0 CoreSite 1440 3780 R0 3780
row ROW_1 CoreSite 1440 7560 MX 3780
row ROW_2 CoreSite_2h 1440 3780 R0 7560
master sg13g2_inv_1 1440 3780 0
master aon_buf_x2 5760 7560 0 7560
"""


def dump(*instances, rows_text=ROWS, end=True):
    return rows_text + "".join(f"inst {line}\n" for line in instances) + ("end\n" if end else "")


def verdict(text):
    return rows.judge(rows.parse(text), "CoreSite")


# placements that pass

@pytest.mark.parametrize("orient", ["R0", "MX", "MY", "R180"])
def test_double_height_on_vss_lines_passes(orient):
    problems, double = verdict(dump(f"aon_0 aon_buf_x2 1920 3780 {orient}",
                                    "inv_0 sg13g2_inv_1 1440 3780 R0", "inv_1 sg13g2_inv_1 1440 7560 MX"))
    assert problems == [] and double == 1


# placements that fail

def test_double_height_one_row_up_fails():
    problems, double = verdict(dump("aon_0 aon_buf_x2 1920 7560 MX"))
    assert double == 1
    assert problems == [
        "aon_0 (aon_buf_x2, MX at 1.920 7.560): VSS rail at y = 7.560 is on a VDD line",
        "aon_0 (aon_buf_x2, MX at 1.920 7.560): VSS rail at y = 15.120 is on no row line",
    ]


def test_one_database_unit_off_the_line_fails():
    problems, _ = verdict(dump("aon_0 aon_buf_x2 1920 3781 R0"))
    assert len(problems) == 2 and all("is on no row line" in line for line in problems)


@pytest.mark.parametrize("first, second", [("R0", "MY"), ("MY", "R0")])
def test_single_height_flipped_on_the_wrong_row_fails(first, second):
    # the kit's inverter in MX on an R0 row has its VSS rail on the VDD line
    good = f"inv_0 sg13g2_inv_1 1440 3780 {first}"
    bad = "inv_1 sg13g2_inv_1 1920 3780 MX"
    for order in ((good, bad), (bad, good)):
        problems, _ = verdict(dump(*order))
        assert problems == ["inv_1 (sg13g2_inv_1, MX at 1.920 3.780): VSS rail at y = 7.560 is on a VDD line"]
    assert verdict(dump(good, f"inv_2 sg13g2_inv_1 1920 3780 {second}"))[0] == []


# dumps that can't be judged

@pytest.mark.parametrize("text, message", [
    (dump("aon_0 aon_buf_x2 1920 3780 R0", end=False), "no end line"),
    (dump("aon_0 aon_buf_x2 1920 3780"), "can't read"),
    (dump("aon_0 aon_buf_x2 1920 y R0"), "can't read"),
    (dump("aon_0 aon_buf_x2 1920 3780 R0") + "inst late sg13g2_inv_1 0 0 R0\n", "after the end line"),
    (dump("aon_0 aon_buf_x2 1920 3780 R0", rows_text=ROWS.replace("dbu 1000\n", "")), "no database unit"),
])
def test_garbled_dump_fails(text, message):
    with pytest.raises(rows.RowError, match=message):
        verdict(text)


@pytest.mark.parametrize("text, message", [
    (dump(), "no instances"),
    (dump("x sg13g2_buf_1 1440 3780 R0"), "no master line for sg13g2_buf_1"),
    (dump("aon_0 aon_buf_x2 1920 3780 R90"), "orientation R90"),
    (dump("aon_0 aon_buf_x2 1920 3780 R0", rows_text=ROWS.replace("5760 7560 0 7560", "5760 7560")),
     "no VSS rail"),
    (dump("aon_0 aon_buf_x2 1920 3780 R0", rows_text=ROWS.replace("CoreSite 1440", "OtherSite 1440")),
     "no row of site CoreSite"),
    (dump("aon_0 aon_buf_x2 1920 3780 R0", rows_text=ROWS.replace("7560 MX 3780", "7560 R0 3780")),
     "VSS and VDD on one line"),
])
def test_unjudgeable_placement_fails(text, message):
    with pytest.raises(rows.RowError, match=message):
        verdict(text)


def test_missing_database_fails(tmp_path):
    with pytest.raises(rows.RowError, match="database not found"):
        rows.check(tmp_path / "none.odb")
    assert rows.main([str(tmp_path / "none.odb")]) == 1


def test_unreadable_database_fails(tmp_path):
    bad = tmp_path / "bad.odb"
    bad.write_text("not a database\n")
    with pytest.raises(rows.RowError, match="could not dump"):
        rows.check(bad, work=tmp_path)


# the mixed netlist placed by openroad

def place(tmp_path, additional_sites, aon_lef):
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on PATH")
    odb = tmp_path / "placed.odb"
    lefs = [KIT / "lef" / "sg13g2_tech.lef", KIT / "lef" / "sg13g2_stdcell.lef", ROOT / "lef" / "orc_sites.lef",
            aon_lef, ROOT / "lef" / "iso_and_x1.lef"]
    libs = [KIT / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib", ROOT / "lib" / "orc_typ_1p20V_25C.lib"]
    script = tmp_path / "run.tcl"
    script.write_text(
        f"set lefs {{{' '.join(str(path) for path in lefs)}}}\n"
        f"set libs {{{' '.join(str(path) for path in libs)}}}\n"
        f"set netlist {{{CASE / 'mixed.v'}}}\nset odb {{{odb}}}\n"
        f"set additional_sites {{{additional_sites}}}\n"
        f"source {{{CASE / 'place.tcl'}}}\n")
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], cwd=tmp_path,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert done.returncode == 0 and odb.is_file(), done.stdout[-2000:] + done.stderr[-2000:]
    return rows.check(odb, work=tmp_path)


def test_netlist_matches_its_generator():
    import importlib.util
    spec = importlib.util.spec_from_file_location("mixed", CASE / "mixed.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert (CASE / "mixed.v").read_text() == module.netlist()


def test_double_height_site_places_every_cell_on_vss_lines(tmp_path):
    placement, problems, double = place(tmp_path, "CoreSite_2h", ROOT / "lef" / "aon_buf_x2.lef")
    assert double == 10 and len(placement.instances) == 40
    assert problems == []


def test_single_height_site_misplaces(tmp_path):
    # aon_buf_x2 as it was before it named its own site: the placer puts some of them on odd
    # rows, with VSS on a kit VDD line, and check_placement lets it pass
    text = (ROOT / "lef" / "aon_buf_x2.lef").read_text()
    assert "  SITE CoreSite_2h ;\n" in text
    single = tmp_path / "aon_buf_x2.lef"
    single.write_text(text.replace("  SITE CoreSite_2h ;\n", "  SITE CoreSite ;\n"))
    placement, problems, double = place(tmp_path, "", single)
    assert double == 10
    assert problems and all(line.startswith("aon_") for line in problems)
