"""The kit comparison against hand-read table entries and small Liberty variants."""

import re
from pathlib import Path

import pytest

from orc import compare, datasheet, specify

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
OURS = CASES / "model_typ.lib"
LEF = CASES / "compare_cells.lef"
CORNERS = compare.corners()


def variant(tmp_path, *edits):
    text = OURS.read_text()
    for old, new in edits:
        assert old in text, old
        text = text.replace(old, new, 1)
    path = tmp_path / "variant.lib"
    path.write_text(text)
    return path


def group_text(text, cell, related, kind):
    """The text of the first group of a kind (timing, internal_power) of an arc of a cell in the test library."""
    cell_start = text.index(f"cell ({cell})")
    start = text.index(f"      {kind} () {{\n        related_pin : \"{related}\"", cell_start)
    end = text.index("\n      }\n", start) + len("\n      }\n")
    return start, end


def ours(path, cell="iso_and_x1"):
    library = specify.read_liberty(path)
    return library, specify.find_cell(library, cell)


# against the kit's own files

def test_kit_peer_read_by_hand():
    """sg13g2_buf_2 at tt: row 0.0966 ns and column 0.001 pF of its tables, SIZE 2.4 BY 3.78."""
    result = compare.compare("aon_buf_x2", CORNERS["tt"], our_lib=OURS, our_lef=LEF)
    assert (result["peer"], result["slew_ns"], result["load_pf"]) == ("sg13g2_buf_2", 0.0966, 0.001)
    kit = {key: pair[1] for key, pair in result["figures"].items()}
    assert kit["area_um2"] == pytest.approx(2.4 * 3.78)
    assert kit["delay_ns"] == pytest.approx(0.0973287)
    assert kit["leakage_pw"] == pytest.approx(181.545)
    assert kit["energy_fj"] == pytest.approx((0.00944881 + 0.00920769) * 1e3)
    mine = {key: pair[0] for key, pair in result["figures"].items()}
    assert mine == pytest.approx({"area_um2": 3.84 * 7.56, "delay_ns": 0.07299, "leakage_pw": 250.0, "energy_fj": (0.0108 + 0.0099) * 1e3})


def test_kit_files_by_corner():
    assert compare.kit_liberty(CORNERS["tt"]).name == "sg13g2_stdcell_typ_1p20V_25C.lib"
    assert compare.kit_liberty(CORNERS["ss"]).name == "sg13g2_stdcell_slow_1p08V_125C.lib"
    assert compare.kit_liberty({"name": "cold", "process": "ff", "vdd": 1.32, "temp": -40}).name == "sg13g2_stdcell_fast_1p32V_m40C.lib"
    with pytest.raises(compare.CompareError, match="no sf library"):
        compare.kit_liberty({"name": "skew", "process": "sf", "vdd": 1.2, "temp": 25})


def test_missing_kit_corner_file_fails():
    with pytest.raises(compare.CompareError, match="No such file"):
        compare.compare("aon_buf_x2", {"name": "hot", "process": "tt", "vdd": 1.2, "temp": 85}, our_lib=OURS, our_lef=LEF)


# worst picks, in both orders

@pytest.mark.parametrize("slower", ["A", "ISO"])
def test_slowest_arc(tmp_path, slower):
    edits = [("0.06330", "0.06330")] if slower == "A" else [("0.04550", "0.09000")]
    library, cell = ours(variant(tmp_path, *edits))
    assert compare.worst_delay(library, cell, 0.0966, 0.0234) == pytest.approx(0.0633 if slower == "A" else 0.09)


def test_slowest_edge(tmp_path):
    library, cell = ours(variant(tmp_path, ("0.05440", "0.07000")))
    assert compare.worst_delay(library, cell, 0.0966, 0.0234) == pytest.approx(0.07)


@pytest.mark.parametrize("larger", ["A", "ISO"])
def test_largest_energy_arc(tmp_path, larger):
    edits = [] if larger == "A" else [("0.00400", "0.00900")]
    library, cell = ours(variant(tmp_path, *edits) if edits else OURS)
    expected = 0.005 + 0.0045 if larger == "A" else 0.009 + 0.0035
    assert compare.energy(library, cell, 0.0966, 0.0234) == pytest.approx(expected * 1e3)


@pytest.mark.parametrize("order", ["large_first", "large_second"])
def test_energy_of_one_arc_and_supply_takes_the_largest_when(tmp_path, order):
    text = OURS.read_text()
    start, end = group_text(text, "iso_and_x1", "A", "internal_power")
    group = text[start:end]
    large = group.replace("0.00500", "0.00800").replace("related_pin", 'when : "!ISO";\n        related_pin')
    small = group.replace("related_pin", 'when : "ISO";\n        related_pin')
    both = [large, small] if order == "large_first" else [small, large]
    path = tmp_path / "when.lib"
    path.write_text(text[:start] + "".join(both) + text[end:])
    library, cell = ours(path)
    assert compare.energy(library, cell, 0.0966, 0.0234) == pytest.approx((0.008 + 0.0045) * 1e3)


def test_energy_adds_supplies_of_one_arc(tmp_path):
    text = OURS.read_text()
    start, end = group_text(text, "iso_and_x1", "A", "internal_power")
    group = text[start:end]
    on = lambda pin: group.replace("related_pin : \"A\";", f"related_pin : \"A\";\n        related_pg_pin : {pin};")
    path = tmp_path / "supplies.lib"
    path.write_text(text[:start] + on("VDDV") + on("VDD") + text[end:])
    library, cell = ours(path)
    assert compare.energy(library, cell, 0.0966, 0.0234) == pytest.approx(2 * (0.005 + 0.0045) * 1e3)


# table reading

def test_value_between_grid_points():
    library, cell = ours(OURS)
    group = specify.timing_groups(cell, "A", "Y")[0].all("cell_rise")[0]
    found = specify.table(library, group, "test")
    rows = found.values
    middle = (rows[1][1] + rows[1][2] + rows[2][1] + rows[2][2]) / 4
    assert compare.value_at(library, found, (0.0966 + 0.3294) / 2, (0.0234 + 0.0648) / 2) == pytest.approx(middle)
    assert compare.value_at(library, found, 0.0186, 0.0648) == rows[0][2]


@pytest.mark.parametrize("slew, load", [(0.0185, 0.0234), (0.3295, 0.0234), (0.0966, 0.0009), (0.0966, 0.0649)])
def test_value_beyond_the_grid_fails(slew, load):
    library, cell = ours(OURS)
    found = specify.table(library, specify.timing_groups(cell, "A", "Y")[0].all("cell_rise")[0], "test")
    with pytest.raises(compare.CompareError, match="outside its index"):
        compare.value_at(library, found, slew, load)


def test_leakage_in_nanowatt_library(tmp_path):
    library, cell = ours(variant(tmp_path, ('leakage_power_unit : "1pW"', 'leakage_power_unit : "1nW"')))
    assert compare.leakage(library, cell) == pytest.approx(90e3)


# missing and garbled inputs

def test_missing_peer_in_kit_fails(tmp_path):
    kit = variant(tmp_path, ("cell (aon_buf_x2)", "cell (sg13g2_buf_1)"))
    with pytest.raises(compare.CompareError, match="has no cell sg13g2_buf_2"):
        compare.compare("aon_buf_x2", CORNERS["tt"], our_lib=OURS, kit_lib=kit, our_lef=LEF)


def test_missing_own_cell_fails(tmp_path):
    lib = variant(tmp_path, ("cell (iso_and_x1)", "cell (iso_or_x1)"))
    with pytest.raises(compare.CompareError, match="has no cell iso_and_x1"):
        compare.compare("iso_and_x1", CORNERS["tt"], our_lib=lib, our_lef=LEF)


def test_missing_leakage_fails(tmp_path):
    library, cell = ours(variant(tmp_path, ("cell_leakage_power : 90.0;", "")))
    with pytest.raises(compare.CompareError, match="no cell_leakage_power"):
        compare.leakage(library, cell)


def test_missing_energy_table_fails(tmp_path):
    text = OURS.read_text()
    start = text.index("cell (iso_and_x1)")
    at = text.index("fall_power (power_3x3)", start)
    path = tmp_path / "cut.lib"
    path.write_text(text[:at] + "fall_pwr (power_3x3)" + text[at + len("fall_power (power_3x3)"):])
    library, cell = ours(path)
    with pytest.raises(compare.CompareError, match="no fall_power table"):
        compare.energy(library, cell, 0.0966, 0.0234)


def test_missing_delay_table_fails(tmp_path):
    library, cell = ours(variant(tmp_path, ("cell_fall (delay_3x3)", "cell_fell (delay_3x3)")), "aon_buf_x2")
    with pytest.raises(compare.CompareError, match="no cell_fall table"):
        compare.worst_delay(library, cell, 0.0966, 0.0234)


def test_missing_macro_fails(tmp_path):
    path = tmp_path / "one.lef"
    path.write_text(re.sub(r"(?s)MACRO iso_and_x1.*?END iso_and_x1\n", "", LEF.read_text()))
    with pytest.raises(compare.CompareError, match="no MACRO iso_and_x1"):
        compare.lef_area(path, "iso_and_x1")
    assert compare.lef_area(path, "aon_buf_x2") == pytest.approx(3.84 * 7.56)


def test_macro_without_size_fails(tmp_path):
    path = tmp_path / "nosize.lef"
    path.write_text(LEF.read_text().replace("SIZE 1.92 BY 3.78 ;", ""))
    with pytest.raises(compare.CompareError, match="has no SIZE"):
        compare.lef_area(path, "iso_and_x1")


def test_cell_without_peer_fails(tmp_path):
    (tmp_path / "cells" / "lone_x1").mkdir(parents=True)
    (tmp_path / "cells" / "lone_x1" / "cell.toml").write_text('name = "lone_x1"\n')
    with pytest.raises(compare.CompareError, match="names no peer"):
        compare.compare("lone_x1", CORNERS["tt"], root=tmp_path, our_lib=OURS, our_lef=LEF)


def test_garbled_liberty_fails(tmp_path):
    lib = variant(tmp_path, ("cell (iso_and_x1) {", "cell (iso_and_x1) {{"))
    with pytest.raises(compare.CompareError, match="line"):
        compare.compare("iso_and_x1", CORNERS["tt"], our_lib=lib, our_lef=LEF)


def test_command_fails_on_unknown_corner(capsys):
    assert compare.main(["--corner", "nokit_corner", "aon_buf_x2"]) == 1
    assert "no corner nokit_corner" in capsys.readouterr().err


# datasheets


VALUES = CASES / "compare_values.csv"
LOADED = compare.Loaded()


def page(name, values=VALUES):
    return datasheet.render(name, values_path=values, loaded=LOADED, libs={"tt": OURS, "ss": OURS}, lef=LEF)


def values_file(tmp_path, *rows):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row}\n" for row in rows))
    return path


def test_page_says_it_is_generated():
    assert page("aon_buf_x2").startswith("Generated by orc/datasheet.py")


def test_page_of_the_isolation_cell():
    text = page("iso_and_x1")
    assert "Function: Y = A & !ISO." in text
    assert "While ISO is high, Y is held low, also with VDDV off." in text
    assert "| delay ISO to Y, output fall | 0.0366 | 0.0366 | ns |" in text
    assert "| 0.9677 | 1.496 | mV | at most 60 | signoff run signoff/cells.toml, bench iso, extracted netlist |" in text
    assert "| area (um2) |  | 7.258 | 9.072 | 0.80 |" in text


def test_page_of_the_always_on_buffer():
    text = page("aon_buf_x2")
    assert "It runs from VDD and keeps working while VDDV is off." in text
    assert "| VDDV | primary_power | passes through |" in text
    assert "| 100 | 99.98 | % | at least 90 |" in text


@pytest.mark.parametrize("order", [(0.9, 1.4), (1.4, 0.9)])
def test_bench_figure_under_a_max_takes_the_largest(tmp_path, order):
    rows = [f"iso_clamp,tt,{order[0]},mV,extracted", f"iso_clamp,tt vdd=1.1,{order[1]},mV,extracted", "iso_clamp,ss,2.0,mV,extracted"]
    assert "| 1.4 | 2 | mV | at most 60 |" in page("iso_and_x1", values_file(tmp_path, *rows))


@pytest.mark.parametrize("order", [(99.5, 97.0), (97.0, 99.5)])
def test_bench_figure_over_a_min_takes_the_least(tmp_path, order):
    rows = [f"aon_swing,tt,{order[0]},%,extracted", f"aon_swing,tt,{order[1]},%,extracted", "aon_swing,ss,98.0,%,extracted"]
    assert "| 97 | 98 | % | at least 90 |" in page("aon_buf_x2", values_file(tmp_path, *rows))


def test_page_names_a_schematic_run(tmp_path):
    rows = ["aon_swing,tt,100,%,schematic", "aon_swing,ss,100,%,schematic"]
    assert "bench aon, schematic netlist" in page("aon_buf_x2", values_file(tmp_path, *rows))


def test_missing_corner_value_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no value of row iso_clamp at ss"):
        page("iso_and_x1", values_file(tmp_path, "iso_clamp,tt,1.0,mV,extracted"))


def test_garbled_value_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="has the value"):
        page("iso_and_x1", values_file(tmp_path, "iso_clamp,tt,1.0 mV,mV,extracted"))


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="run signoff run"):
        page("iso_and_x1", tmp_path / "absent.csv")


def test_empty_values_file_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("")
    with pytest.raises(datasheet.DatasheetError, match="expected the columns"):
        page("iso_and_x1", path)


def test_command_writes_nothing_on_failure(tmp_path, capsys):
    target = ROOT / "cells" / "iso_and_x1" / "datasheet.md"
    before = target.read_text() if target.exists() else None
    assert datasheet.main(["--values", str(tmp_path / "absent.csv"), "iso_and_x1"]) == 1
    assert "datasheet:" in capsys.readouterr().err
    assert (target.read_text() if target.exists() else None) == before


@pytest.mark.parametrize("function, level", [("A & !ISO", "low"), ("A | ISO", "high")])
def test_held_level_follows_the_function(function, level):
    description = {"name": "iso_x1", "attributes": {"is_isolation_cell": True}, "supplies": {"VDDV": "primary_power", "VSS": "primary_ground"},
                   "pin": [{"name": "A", "direction": "input", "power": "VDDV"},
                           {"name": "ISO", "direction": "input", "power": "VDDV", "attributes": {"isolation_cell_enable_pin": True}},
                           {"name": "Y", "direction": "output", "power": "VDDV", "function": function}]}
    assert f"Y is held {level}, also with VDDV off." in datasheet.summary(description)


def test_output_that_follows_data_under_enable_fails():
    description = {"name": "bad_x1", "attributes": {"is_isolation_cell": True}, "supplies": {"VDDV": "primary_power"},
                   "pin": [{"name": "A", "direction": "input"}, {"name": "ISO", "direction": "input", "attributes": {"isolation_cell_enable_pin": True}},
                           {"name": "Y", "direction": "output", "function": "A & ISO"}]}
    with pytest.raises(datasheet.DatasheetError, match="does not hold one level"):
        datasheet.summary(description)
