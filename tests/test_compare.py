"""The kit comparison against points, delays and energies worked by hand from linear test tables."""

import json
import re
import shutil
from pathlib import Path

import pytest

from orc import compare, specify

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LIB = CASES / "compare_typ.lib"
LEF = CASES / "compare_cells.lef"
CORNERS = compare.corners()
KIT_INVERTER = {"tt": 0.00286745, "ss": 0.0027026}


def run(name, corner="tt", lib=LIB, root=ROOT, **sources):
    chosen = {"our_lib": lib, "peer_lib": lib, "kit_lib": lib, "our_lef": LEF, **sources}
    return compare.compare(name, CORNERS[corner], root, compare.Loaded(), **chosen)


def variant(tmp_path, *edits, source=LIB):
    text = source.read_text()
    for old, new in edits:
        assert old in text, old
        text = text.replace(old, new, 1)
    path = tmp_path / "variant.lib"
    path.write_text(text)
    return path


def linear(constant, per_load, per_slew):
    """The values block of a 3 by 3 table that is linear in load and slew."""
    rows = [", ".join(f"{constant + per_load * load + per_slew * slew:.6f}" for load in (0.001, 0.0234, 0.0648))
            for slew in (0.0186, 0.0966, 0.3294)]
    return "values ( \\\n" + ", \\\n".join(f'            "{row}"' for row in rows) + " \\\n          );"


def set_table(text, start, kind, *coefficients):
    """The text with the first table of a kind after start made linear."""
    begin = text.index("values (", text.index(f"{kind} (", start))
    end = text.index(");", begin) + 2
    return text[:begin] + linear(*coefficients) + text[end:]


def retable(tmp_path, cell, related, kind, *coefficients, source=LIB):
    """A copy of the test library with one table of one arc made linear."""
    text = source.read_text()
    start = text.index(f'related_pin : "{related}"', text.index(f"cell ({cell})"))
    path = tmp_path / f"{cell}_{related}_{kind}.lib"
    path.write_text(set_table(text, start, kind, *coefficients))
    return path


def group_text(text, cell, related, kind):
    """(start, end) of the first group of a kind (timing, internal_power) of an arc of a cell."""
    cell_start = text.index(f"cell ({cell})")
    start = text.index(f"      {kind} () {{\n        related_pin : \"{related}\"", cell_start)
    end = text.index("\n      }\n", start) + len("\n      }\n")
    return start, end


def cell_of(path, name):
    library = specify.read_liberty(path)
    return library, specify.find_cell(library, name)


def tmp_root(tmp_path, name, old=None, new=None):
    """A project root with one cell's description, edited, and the peers' descriptions."""
    (tmp_path / "cells" / name).mkdir(parents=True)
    text = (ROOT / "cells" / name / "cell.toml").read_text()
    if old is not None:
        assert old in text, old
        text = text.replace(old, new, 1)
    (tmp_path / "cells" / name / "cell.toml").write_text(text)
    shutil.copytree(ROOT / "tech" / "peers", tmp_path / "tech" / "peers")
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    return tmp_path


# points

def test_fanout_and_largest_load_points_by_hand():
    """sg13g2_buf_2: rise transition 0.02 + 2 L + 0.2 s and fall 0.015 + 1.5 L + 0.1 s, so s = a / (1 - b)."""
    fanout, largest = run("aon_buf_x2")["points"]
    assert fanout.name == "fanout 4" and largest.name == "largest load"
    assert fanout.load_pf == pytest.approx(4 * 0.0028 * 2)
    assert fanout.slews["rise"] == pytest.approx((0.02 + 2 * 0.0224) / 0.8, abs=1e-5)
    assert fanout.slews["fall"] == pytest.approx((0.015 + 1.5 * 0.0224) / 0.9, abs=1e-5)
    assert largest.load_pf == pytest.approx(0.0648)
    assert largest.slews["rise"] == pytest.approx((0.02 + 2 * 0.0648) / 0.8, abs=1e-5)
    assert 1 < fanout.steps <= compare.SLEW_STEPS


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_fanout_load_from_the_kit_inverter(corner):
    result = run("aon_buf_x2", corner, kit_lib=None)
    assert result["points"][0].load_pf == pytest.approx(4 * KIT_INVERTER[corner] * 2)


def test_drive_one_cell_takes_four_inverters():
    assert run("iso_and_x1")["points"][0].load_pf == pytest.approx(4 * 0.0028)


def test_inverting_arc_alternates_its_slews():
    """ISO to Y of iso_and_x1: rise 0.03 + 6 L + 0.3 s from a falling input, fall 0.02 + 3 L + 0.2 s from a rising one."""
    library, cell = cell_of(LIB, "iso_and_x1")
    slews, _ = compare.settle_slews(library, cell, "ISO", "Y", 0.0112)
    rise_alone, fall_alone = 0.03 + 6 * 0.0112, 0.02 + 3 * 0.0112
    rise = (rise_alone + 0.3 * fall_alone) / (1 - 0.3 * 0.2)
    assert slews["rise"] == pytest.approx(rise, abs=1e-5)
    assert slews["fall"] == pytest.approx(fall_alone + 0.2 * rise, abs=1e-5)


def test_slews_settle_on_the_step_limit_and_fail_one_short(monkeypatch):
    library, cell = cell_of(LIB, "sg13g2_buf_2")
    _, steps = compare.settle_slews(library, cell, "A", "X", 0.0224)
    monkeypatch.setattr(compare, "SLEW_STEPS", steps)
    compare.settle_slews(library, cell, "A", "X", 0.0224)
    monkeypatch.setattr(compare, "SLEW_STEPS", steps - 1)
    with pytest.raises(compare.CompareError, match=f"did not settle in {steps - 1} steps"):
        compare.settle_slews(library, cell, "A", "X", 0.0224)


def test_slews_that_swing_do_not_settle(tmp_path):
    """0.34 - s sends 0.0186 to 0.3214 and back for ever."""
    library, cell = cell_of(retable(tmp_path, "sg13g2_buf_2", "A", "rise_transition", 0.34, 0.0, -1.0), "sg13g2_buf_2")
    with pytest.raises(compare.CompareError, match="did not settle"):
        compare.settle_slews(library, cell, "A", "X", 0.0224)


def test_slews_that_leave_the_grid_fail(tmp_path):
    library, cell = cell_of(retable(tmp_path, "sg13g2_buf_2", "A", "rise_transition", 0.3, 0.0, 0.5), "sg13g2_buf_2")
    with pytest.raises(compare.CompareError, match="outside its index"):
        compare.settle_slews(library, cell, "A", "X", 0.0224)


# figures by hand

def test_delays_by_hand():
    """aon_buf_x2 rise 0.040 + L + 0.3 s, sg13g2_buf_2 rise 0.045 + L + 0.3 s, falls 0.035 and 0.040 + 0.8 L + 0.25 s."""
    result = run("aon_buf_x2")
    point = result["points"][0]
    rows = {(row["edge"], row["point"]): row for row in result["delays"]}
    rise, fall = rows["rise", 0], rows["fall", 0]
    assert (rise["arc"], rise["peer_arc"]) == (("A", "X"), ("A", "X"))
    assert rise["ours"] == pytest.approx(0.040 + point.load_pf + 0.3 * point.slews["rise"])
    assert rise["bench"] == pytest.approx(0.045 + point.load_pf + 0.3 * point.slews["rise"])
    assert fall["ours"] == pytest.approx(0.035 + 0.8 * point.load_pf + 0.25 * point.slews["fall"])
    assert fall["kit"] == fall["bench"]


def test_kit_column_reads_the_kit_library(tmp_path):
    kit = retable(tmp_path, "sg13g2_buf_2", "A", "cell_rise", 0.050, 1.0, 0.3)
    result = run("aon_buf_x2", kit_lib=kit)
    point = result["points"][0]
    row = [row for row in result["delays"] if row["edge"] == "rise" and row["point"] == 0][0]
    assert row["kit"] == pytest.approx(0.050 + point.load_pf + 0.3 * point.slews["rise"])
    assert row["bench"] == pytest.approx(row["kit"] - 0.005)


def test_energy_by_hand():
    """aon_buf_x2: (0.008 + 0.05 L + 0.01 s rise) + (0.007 + 0.04 L + 0.01 s fall) pJ."""
    result = run("aon_buf_x2")
    point = result["points"][0]
    load, slews = point.load_pf, point.slews
    expected = (0.008 + 0.05 * load + 0.01 * slews["rise"] + 0.007 + 0.04 * load + 0.01 * slews["fall"]) * 1e3
    assert result["energies"][0]["ours"] == pytest.approx(expected)


def test_leakage_and_area_by_hand():
    result = run("iso_and_x1")
    assert result["leakage"] == {"ours": 90.0, "bench": 120.0, "kit": 120.0}
    assert result["area"]["ours"] == pytest.approx(1.92 * 3.78)
    assert result["area"]["peer"] == pytest.approx(2.4 * 3.78)


def test_inverting_arc_reads_the_other_input_edge():
    library, cell = cell_of(LIB, "iso_and_x1")
    point = compare.Point("test", 0.0112, {"rise": 0.05, "fall": 0.2})
    assert compare.delay(library, cell, "ISO", "Y", "rise", point) == pytest.approx(0.030 + 4 * 0.0112 + 0.2 * 0.2)
    assert compare.delay(library, cell, "A", "Y", "rise", point) == pytest.approx(0.050 + 4 * 0.0112 + 0.3 * 0.05)


def test_kit_table_read_by_hand():
    """sg13g2_buf_2 at tt in the kit's Liberty: cell_fall at 0.0966 ns and 0.001 pF is 0.0973287 ns."""
    library, cell = cell_of(compare.kit_liberty(CORNERS["tt"]), "sg13g2_buf_2")
    assert compare.lookup(library, cell, "A", "X", "cell_fall", 0.0966, 0.001) == pytest.approx(0.0973287)


def test_kit_files_by_corner():
    assert compare.kit_liberty(CORNERS["tt"]).name == "sg13g2_stdcell_typ_1p20V_25C.lib"
    assert compare.kit_liberty(CORNERS["ss"]).name == "sg13g2_stdcell_slow_1p08V_125C.lib"
    assert compare.kit_liberty({"name": "cold", "process": "ff", "vdd": 1.32, "temp": -40}).name == "sg13g2_stdcell_fast_1p32V_m40C.lib"
    with pytest.raises(compare.CompareError, match="no sf library"):
        compare.kit_liberty({"name": "skew", "process": "sf", "vdd": 1.2, "temp": 25})


# pin map and pairs

def description(**changes):
    base = {"name": "iso_and_x1", "pin": [{"name": "A", "direction": "input"}, {"name": "ISO", "direction": "input"},
                                          {"name": "Y", "direction": "output"}],
            "peer_pins": {"A": "A", "Y": "X"}, "peer_left_out": {"ISO": "inverting"}}
    base.update(changes)
    return {key: value for key, value in base.items() if value is not None}


def test_pin_map_of_the_isolation_cell():
    paired, left = compare.pin_map(compare.cell_description("iso_and_x1"), "iso_and_x1")
    assert paired == {"A": "A", "Y": "X"}
    assert list(left) == ["ISO"] and "non-inverting" in left["ISO"]


@pytest.mark.parametrize("changes, message", [
    ({"peer_pins": None}, "has no peer_pins"),
    ({"peer_pins": "A"}, "has no peer_pins"),
    ({"peer_pins": {"A": "A", "Y": "X", "Q": "B"}}, "Q, which is no pin"),
    ({"peer_pins": {"A": "X", "Y": "X"}}, "two of our pins with one pin"),
    ({"peer_pins": {"A": "A", "Y": ""}}, "gives Y no pin of the peer"),
    ({"peer_left_out": {}}, "ISO neither in peer_pins nor in peer_left_out"),
    ({"peer_left_out": {"ISO": " "}}, "gives ISO no reason"),
    ({"peer_left_out": {"ISO": "x", "A": "y"}}, "A is both paired and left out"),
    ({"peer_left_out": ["ISO"]}, "peer_left_out is no table"),
    ({"peer_pins": {"A": "A", "ISO": "B"}, "peer_left_out": {"Y": "x"}}, "must pair an input and an output"),
])
def test_bad_pin_maps_fail(changes, message):
    with pytest.raises(compare.CompareError, match=message):
        compare.pin_map(description(**changes), "iso_and_x1")


def test_pairs_meet_on_the_mapped_pins():
    _, ours = cell_of(LIB, "iso_and_x1")
    _, theirs = cell_of(LIB, "sg13g2_and2_1")
    assert compare.pairs(ours, theirs, {"A": "A", "Y": "X"}) == [(("A", "Y"), ("A", "X"))]
    assert compare.pairs(ours, theirs, {"A": "B", "Y": "X"}) == [(("A", "Y"), ("B", "X"))]


def test_iso_against_b_differs_in_sense(tmp_path):
    root = tmp_root(tmp_path, "iso_and_x1", 'peer_pins = { A = "A", Y = "X" }', 'peer_pins = { A = "A", ISO = "B", Y = "X" }')
    text = (root / "cells" / "iso_and_x1" / "cell.toml").read_text()
    (root / "cells" / "iso_and_x1" / "cell.toml").write_text(re.sub(r"peer_left_out = .*\n", "", text))
    with pytest.raises(compare.CompareError, match=r"\(ISO => Y\) and sg13g2_and2_1 \(B => X\) differ in sense"):
        run("iso_and_x1", root=root)


def test_peer_without_the_mapped_arc_fails():
    _, ours = cell_of(LIB, "aon_buf_x2")
    _, theirs = cell_of(LIB, "sg13g2_buf_2")
    with pytest.raises(compare.CompareError, match="sg13g2_buf_2 has no arc B => X"):
        compare.pairs(ours, theirs, {"A": "B", "X": "X"})


def test_peer_arc_that_we_lack_fails(tmp_path):
    text = LIB.read_text()
    start, end = group_text(text, "iso_and_x1", "ISO", "timing")
    path = tmp_path / "no_iso.lib"
    path.write_text(text[:start] + text[end:])
    _, ours = cell_of(path, "iso_and_x1")
    _, theirs = cell_of(LIB, "sg13g2_and2_1")
    with pytest.raises(compare.CompareError, match="no arc ISO => Y to meet sg13g2_and2_1's B => X"):
        compare.pairs(ours, theirs, {"A": "A", "ISO": "B", "Y": "X"})


# worst picks, in both orders

@pytest.mark.parametrize("order", ["large_first", "large_second"])
def test_delay_of_one_arc_takes_the_slowest_when(tmp_path, order):
    text = LIB.read_text()
    start, end = group_text(text, "aon_buf_x2", "A", "timing")
    group = text[start:end]
    slow = set_table(group, 0, "cell_rise", 0.090, 1.0, 0.30).replace("related_pin", 'when : "!B";\n        related_pin')
    fast = group.replace("related_pin", 'when : "B";\n        related_pin')
    both = [slow, fast] if order == "large_first" else [fast, slow]
    path = tmp_path / "when.lib"
    path.write_text(text[:start] + "".join(both) + text[end:])
    library, cell = cell_of(path, "aon_buf_x2")
    assert compare.lookup(library, cell, "A", "X", "cell_rise", 0.0966, 0.0234) == pytest.approx(0.090 + 0.0234 + 0.3 * 0.0966)


@pytest.mark.parametrize("order", ["large_first", "large_second"])
def test_energy_of_one_arc_and_supply_takes_the_largest_when(tmp_path, order):
    text = LIB.read_text()
    start, end = group_text(text, "iso_and_x1", "A", "internal_power")
    group = text[start:end]
    large = set_table(group, 0, "rise_power", 0.008, 0.03, 0.01).replace("related_pin", 'when : "!ISO";\n        related_pin')
    small = group.replace("related_pin", 'when : "ISO";\n        related_pin')
    both = [large, small] if order == "large_first" else [small, large]
    path = tmp_path / "when.lib"
    path.write_text(text[:start] + "".join(both) + text[end:])
    library, cell = cell_of(path, "iso_and_x1")
    point = compare.Point("test", 0.0234, {"rise": 0.0966, "fall": 0.0966})
    expected = (0.008 + 0.03 * 0.0234 + 0.01 * 0.0966) + (0.004 + 0.02 * 0.0234 + 0.01 * 0.0966)
    assert compare.energy(library, cell, "A", "Y", point) == pytest.approx(expected * 1e3)


def test_energy_adds_the_supplies_of_one_arc(tmp_path):
    text = LIB.read_text()
    start, end = group_text(text, "iso_and_x1", "A", "internal_power")
    group = text[start:end]
    on = lambda pin: group.replace('related_pin : "A";', f'related_pin : "A";\n        related_pg_pin : {pin};')
    path = tmp_path / "supplies.lib"
    path.write_text(text[:start] + on("VDDV") + on("VDD") + text[end:])
    library, cell = cell_of(path, "iso_and_x1")
    point = compare.Point("test", 0.0234, {"rise": 0.0966, "fall": 0.0966})
    single = compare.energy(*cell_of(LIB, "iso_and_x1"), "A", "Y", point)
    assert compare.energy(library, cell, "A", "Y", point) == pytest.approx(2 * single)


# table reading

def test_value_between_grid_points():
    library, cell = cell_of(CASES / "model_typ.lib", "iso_and_x1")
    found = specify.table(library, specify.timing_groups(cell, "A", "Y")[0].all("cell_rise")[0], "test")
    rows = found.values
    middle = (rows[1][1] + rows[1][2] + rows[2][1] + rows[2][2]) / 4
    assert compare.value_at(library, found, (0.0966 + 0.3294) / 2, (0.0234 + 0.0648) / 2) == pytest.approx(middle)
    assert compare.value_at(library, found, 0.0186, 0.0648) == rows[0][2]


@pytest.mark.parametrize("slew, load", [(0.0185, 0.0234), (0.3295, 0.0234), (0.0966, 0.0009), (0.0966, 0.0649)])
def test_value_beyond_the_grid_fails(slew, load):
    library, cell = cell_of(LIB, "iso_and_x1")
    found = specify.table(library, specify.timing_groups(cell, "A", "Y")[0].all("cell_rise")[0], "test")
    with pytest.raises(compare.CompareError, match="outside its index"):
        compare.value_at(library, found, slew, load)


def test_leakage_in_nanowatt_library(tmp_path):
    library, cell = cell_of(variant(tmp_path, ('leakage_power_unit : "1pW"', 'leakage_power_unit : "1nW"')), "iso_and_x1")
    assert compare.leakage(library, cell) == pytest.approx(90e3)


# missing and garbled inputs

def test_missing_peer_library_fails(tmp_path):
    root = tmp_root(tmp_path, "aon_buf_x2")
    with pytest.raises(compare.CompareError, match="peers_tt.lib: not built"):
        run("aon_buf_x2", root=root, peer_lib=None)


def test_missing_peer_description_fails(tmp_path):
    root = tmp_root(tmp_path, "aon_buf_x2")
    (root / "tech" / "peers" / "sg13g2_buf_2.toml").unlink()
    with pytest.raises(compare.CompareError, match="sg13g2_buf_2.toml: cell description not found"):
        run("aon_buf_x2", root=root)


def test_peer_description_of_another_cell_fails(tmp_path):
    root = tmp_root(tmp_path, "aon_buf_x2")
    path = root / "tech" / "peers" / "sg13g2_buf_2.toml"
    path.write_text(path.read_text().replace('name = "sg13g2_buf_2"', 'name = "sg13g2_buf_4"'))
    with pytest.raises(compare.CompareError, match="describes 'sg13g2_buf_4'"):
        run("aon_buf_x2", root=root)


def test_peer_of_another_drive_fails(tmp_path):
    root = tmp_root(tmp_path, "aon_buf_x2")
    path = root / "tech" / "peers" / "sg13g2_buf_2.toml"
    path.write_text(path.read_text().replace("rows = 1", "rows = 1\ndrive = 1"))
    with pytest.raises(compare.CompareError, match="has drive 2 and its peer sg13g2_buf_2 1"):
        run("aon_buf_x2", root=root)


def test_missing_peer_in_the_bench_library_fails(tmp_path):
    bench = variant(tmp_path, ("cell (sg13g2_buf_2)", "cell (sg13g2_buf_1)"))
    with pytest.raises(compare.CompareError, match="has no cell sg13g2_buf_2"):
        run("aon_buf_x2", peer_lib=bench)


def test_missing_own_cell_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="has no cell iso_and_x1"):
        run("iso_and_x1", our_lib=variant(tmp_path, ("cell (iso_and_x1)", "cell (iso_or_x1)")))


def test_kit_without_the_load_inverter_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="has no cell sg13g2_inv_1"):
        run("iso_and_x1", kit_lib=variant(tmp_path, ("cell (sg13g2_inv_1)", "cell (sg13g2_inv_2)")))


def test_garbled_inverter_capacitance_fails(tmp_path):
    kit = variant(tmp_path, ("capacitance : 0.0028;\n    }\n    pin (Y)", "capacitance : 2.8f;\n    }\n    pin (Y)"))
    with pytest.raises(compare.CompareError, match="capacitance '2.8f'"):
        run("iso_and_x1", kit_lib=kit)


def test_missing_transition_table_fails(tmp_path):
    bench = variant(tmp_path, ("cell (sg13g2_and2_1)", "cell (sg13g2_and2_1)"))
    text = bench.read_text()
    at = text.index("fall_transition", text.index("cell (sg13g2_and2_1)"))
    bench.write_text(text[:at] + "fall_transit" + text[at + len("fall_transition"):])
    with pytest.raises(compare.CompareError, match="no fall_transition table"):
        run("iso_and_x1", peer_lib=bench)


def test_missing_delay_table_fails(tmp_path):
    library, cell = cell_of(variant(tmp_path, ("cell_fall (delay_3x3)", "cell_fell (delay_3x3)")), "aon_buf_x2")
    with pytest.raises(compare.CompareError, match="no cell_fall table"):
        compare.delay(library, cell, "A", "X", "fall", compare.Point("test", 0.0234, {"rise": 0.1, "fall": 0.1}))


def test_missing_energy_table_fails(tmp_path):
    text = LIB.read_text()
    at = text.index("fall_power (power_3x3)", text.index("cell (iso_and_x1)"))
    path = tmp_path / "cut.lib"
    path.write_text(text[:at] + "fall_pwr (power_3x3)" + text[at + len("fall_power (power_3x3)"):])
    library, cell = cell_of(path, "iso_and_x1")
    with pytest.raises(compare.CompareError, match="no fall_power table"):
        compare.energy(library, cell, "A", "Y", compare.Point("test", 0.0234, {"rise": 0.1, "fall": 0.1}))


def test_non_unate_arc_fails(tmp_path):
    library, cell = cell_of(variant(tmp_path, ("timing_sense : positive_unate;", "timing_sense : non_unate;")), "aon_buf_x2")
    with pytest.raises(compare.CompareError, match="only a unate arc"):
        compare.arc_sense(cell, "A", "X")


def test_missing_leakage_fails(tmp_path):
    library, cell = cell_of(variant(tmp_path, ("cell_leakage_power : 90.0;", "")), "iso_and_x1")
    with pytest.raises(compare.CompareError, match="no cell_leakage_power"):
        compare.leakage(library, cell)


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
        run("lone_x1", root=tmp_path)


def test_garbled_liberty_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="line"):
        run("iso_and_x1", our_lib=variant(tmp_path, ("cell (iso_and_x1) {", "cell (iso_and_x1) {{")))


def test_command_fails_on_unknown_corner(capsys):
    assert compare.main(["--corner", "nokit_corner", "aon_buf_x2"]) == 1
    assert "no corner nokit_corner" in capsys.readouterr().err


# weaknesses

def weakness_root(tmp_path, **entry):
    fields = {"pin": "A", "edge": "rise", "point": "largest load", "reason": "Two PMOS in series.", **entry}
    text = "".join(f"{key} = {json.dumps(value)}\n" for key, value in fields.items() if value is not None)
    root = tmp_root(tmp_path, "iso_and_x1")
    path = root / "cells" / "iso_and_x1" / "cell.toml"
    path.write_text(path.read_text().split("[[weakness]]")[0] + "[[weakness]]\n" + text)
    return root


def test_weakness_of_the_isolation_cell_by_hand():
    results = [run("iso_and_x1", corner) for corner in ("tt", "ss")]
    [(entry, ratios)] = compare.weaknesses(results)
    point = results[0]["points"][1]
    ours = 0.050 + 4 * point.load_pf + 0.3 * point.slews["rise"]
    theirs = 0.060 + 2 * point.load_pf + 0.3 * point.slews["rise"]
    assert ratios["largest load", "tt"] == pytest.approx(ours / theirs)
    text = compare.weakness_text(results, entry, ratios)
    assert text.startswith(f"Y takes longer to rise from A than X of sg13g2_and2_1 does: {ours / theirs:.2f} times as long at tt")
    assert "at the largest load (0.0648 pF)" in text and "at fanout 4 (0.0112 pF)" in text
    assert text.endswith("so at a heavy load Y rises at close to half the speed.")


def test_weakness_where_we_are_faster_fails(tmp_path):
    root = weakness_root(tmp_path, edge="fall")
    with pytest.raises(compare.CompareError, match="no slower than its peer at tt, ss"):
        compare.weaknesses([run("iso_and_x1", corner, root=root) for corner in ("tt", "ss")])


@pytest.mark.parametrize("entry, message", [
    ({"reason": None}, "no reason"),
    ({"point": "fanout 3"}, "point 'fanout 3' is not one of"),
    ({"pin": "ISO"}, "no paired arc from ISO"),
    ({"edge": "up"}, "no paired arc from A with output edge 'up'"),
])
def test_bad_weakness_fails(tmp_path, entry, message):
    root = weakness_root(tmp_path, **entry)
    with pytest.raises(compare.CompareError, match=message):
        compare.weaknesses([run("iso_and_x1", "tt", root=root)])


# the second simulation's record

def record(result, point=1, **changes):
    rows = {row["edge"]: row for row in result["delays"] if row["point"] == point}
    energy = [row for row in result["energies"] if row["point"] == point][0]
    found = result["points"][point]
    data = {"cell": result["cell"], "peer": result["peer"], "corner": result["corner"], "point": found.name,
            "arc": list(rows["rise"]["arc"]), "load_pf": found.load_pf, "slews": found.slews, "tolerance": 0.05,
            "edges": {edge: {"ours_ns": row["ours"] * 1.01, "peer_ns": row["bench"], "table_ours_ns": row["ours"],
                             "table_peer_ns": row["bench"]} for edge, row in rows.items()},
            "energy": {"ours_fj": energy["ours"], "peer_fj": energy["bench"], "table_ours_fj": energy["ours"],
                       "table_peer_fj": energy["bench"]}, "problems": [], "passed": True}
    data.update(changes)
    return data


def write_record(tmp_path, data):
    path = tmp_path / "check.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def test_record_of_the_same_tables_is_read(tmp_path):
    result = run("iso_and_x1")
    check = compare.read_check(write_record(tmp_path, record(result)), [result])
    assert check["edges"]["rise"]["table_ours_ns"] == pytest.approx(result["delays"][2]["ours"])


@pytest.mark.parametrize("damage, message", [
    (lambda data: "{", "unreadable"),
    (lambda data: {key: value for key, value in data.items() if key != "energy"}, "garbled"),
    (lambda data: dict(data, edges={"rise": data["edges"]["rise"]}), "garbled"),
    (lambda data: dict(data, tolerance="five"), "garbled"),
    (lambda data: dict(data, passed=False), "did not pass"),
    (lambda data: dict(data, corner="ss"), "checks iso_and_x1 at ss"),
    (lambda data: dict(data, point="fanout 3"), "no point 'fanout 3'"),
    (lambda data: dict(data, energy=dict(data["energy"], table_ours_fj=data["energy"]["table_ours_fj"] * 1.001)), "other tables"),
    (lambda data: dict(data, edges=dict(data["edges"], fall=data["edges"]["rise"])), "other tables"),
])
def test_bad_record_fails(tmp_path, damage, message):
    result = run("iso_and_x1")
    with pytest.raises(compare.CompareError, match=message):
        compare.read_check(write_record(tmp_path, damage(record(result))), [result])


def test_missing_record_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="missing; run make compare-check"):
        compare.read_check(tmp_path / "check.json", [run("iso_and_x1")])


def test_page_names_its_generator_and_run(tmp_path):
    results = [run(cell, corner) for cell in ("aon_buf_x2", "iso_and_x1") for corner in ("tt", "ss")]
    check = compare.read_check(write_record(tmp_path, record(results[2])), results)
    text = compare.page(results, [check], "make compare")
    assert text.startswith("# Comparison with the kit's cells\n\nGenerated by orc/compare.py (make compare).")
    assert "made by `make compare` on the tree" in text
    assert "ISO of iso_and_x1 meets no pin of sg13g2_and2_1." in text
    assert "| iso_and_x1 | sg13g2_and2_1 | area (um2) |  | 7.258 | 9.072 | 0.80 |  |  |" in text
    assert "## Known weaknesses\n\niso_and_x1: Y takes longer to rise from A" in text
    assert "| A to Y | rise | " in text and "+1.00 % |" in text
    assert "The tables' rise and fall ratios differ by 55 % here" in text


# flip-flops

SEQ = CASES / "compare_seq_typ.lib"
SAMPLE = ROOT / "tests" / "cases" / "char_rdffr_x1_tt.lib"
FANOUT = 4 * 0.0028
RISE, FALL = (0.02 + 2 * FANOUT) / 0.9, 0.015 + 1.5 * FANOUT + 0.05 * (0.02 + 2 * FANOUT) / 0.9


def flop(corner="tt", lib=SEQ, root=ROOT, **sources):
    return run("rdffr_x1", corner, lib, root, **sources)


def rows_of(result, key, point=0):
    return [row for row in result[key] if row["point"] == point]


def test_clocked_points_by_hand():
    """Q of sg13g2_dfrbp_1 clocks the next copy: rise 0.02 + 2 L + 0.1 s and fall 0.015 + 1.5 L + 0.05 s, both from the clock's rise."""
    result = flop()
    fanout, largest = result["points"]
    assert fanout.load_pf == pytest.approx(FANOUT) and largest.load_pf == pytest.approx(0.0648)
    assert fanout.slews["rise"] == pytest.approx(RISE, abs=1e-5)
    assert fanout.slews["fall"] == pytest.approx(FALL, abs=1e-5)
    assert result["clocked"] is True


def test_clocked_delays_by_hand():
    """CLK to Q of rdffr_x1: rise 0.30 + 3 L + 0.1 s and fall 0.28 + 2 L + 0.1 s, both at the clock's rising slew;
    RESET_B to Q falls 0.32 + 2 L + 0.2 s from the falling slew and has no rise."""
    result = flop()
    rows = {(row["arc"], row["edge"]): row for row in rows_of(result, "delays")}
    assert set(rows) == {(("CLK", "Q"), "rise"), (("CLK", "Q"), "fall"), (("RESET_B", "Q"), "fall")}
    assert rows[("CLK", "Q"), "rise"]["ours"] == pytest.approx(0.30 + 3 * FANOUT + 0.1 * RISE, abs=1e-6)
    assert rows[("CLK", "Q"), "fall"]["ours"] == pytest.approx(0.28 + 2 * FANOUT + 0.1 * RISE, abs=1e-6)
    assert rows[("CLK", "Q"), "fall"]["bench"] == pytest.approx(0.18 + 2 * FANOUT + 0.1 * RISE, abs=1e-6)
    assert rows[("RESET_B", "Q"), "fall"]["ours"] == pytest.approx(0.32 + 2 * FANOUT + 0.2 * FALL, abs=1e-6)


def test_clocked_energies_by_hand():
    """CLK to Q: rise 0.035 and fall 0.031 pJ, each + 0.01 L + 0.01 s at the clock's rising slew; the clear only its fall."""
    result = flop()
    rows = {row["arc"]: row for row in rows_of(result, "energies")}
    assert rows["CLK", "Q"]["ours"] == pytest.approx((0.066 + 0.02 * FANOUT + 0.02 * RISE) * 1e3, abs=1e-3)
    assert rows["RESET_B", "Q"]["edges"] == ("fall",)
    assert rows["RESET_B", "Q"]["bench"] == pytest.approx((0.025 + 0.01 * FANOUT + 0.01 * FALL) * 1e3, abs=1e-3)


def test_timing_checks_by_hand():
    """Setup of D: rise 0.005 + 0.3 sc - 0.2 sr and fall 0.02 + 0.3 sc - 0.1 sr; the clock is read at its rising slew,
    D at the slew of its own edge, and a pulse width at the slew of its first edge."""
    rows = {row["check"]: row for row in rows_of(flop(), "checks")}
    assert rows["setup_rising", "D", "CLK", "rise_constraint"]["ours"] == pytest.approx(0.005 + 0.3 * RISE - 0.2 * RISE, abs=1e-6)
    assert rows["setup_rising", "D", "CLK", "fall_constraint"]["ours"] == pytest.approx(0.02 + 0.3 * FALL - 0.1 * RISE, abs=1e-6)
    assert rows["hold_rising", "D", "CLK", "fall_constraint"]["bench"] == pytest.approx(-0.03 - 0.1 * FALL + 0.05 * RISE, abs=1e-6)
    assert rows["removal_rising", "RESET_B", "CLK", "rise_constraint"]["ours"] == pytest.approx(0.016 - 0.1 * RISE, abs=1e-6)
    assert rows["min_pulse_width", "CLK", "CLK", "rise_constraint"]["ours"] == pytest.approx(0.15 + 0.2 * RISE, abs=1e-6)
    assert rows["min_pulse_width", "CLK", "CLK", "fall_constraint"]["ours"] == pytest.approx(0.07 + 0.1 * FALL, abs=1e-6)
    assert rows["min_pulse_width", "RESET_B", "RESET_B", "fall_constraint"]["bench"] == pytest.approx(0.14 + 0.3 * FALL, abs=1e-6)
    assert [check[0] for check in rows][:2] == ["setup_rising", "setup_rising"]


def test_clock_energy_by_hand():
    """Ours holds 0 at 8.5 + 14.0 fJ against 7.7 + 13.8 at 1; the kit-style peer holds 1 at 10 + 12 fJ, read through Q_N of IQN,
    not its default group of 40 fJ; each + 10 fJ per ns of the rising and the falling slew."""
    row = rows_of(flop(), "clock")[0]
    slews = 0.01 * (RISE + FALL) * 1e3
    assert row["ours"] == pytest.approx(8.5 + 14.0 + slews, abs=1e-3)
    assert row["bench"] == pytest.approx(10.0 + 12.0 + slews, abs=1e-3)
    assert row["kit"] == row["bench"]


@pytest.mark.parametrize("order", ["held_one_larger", "held_zero_larger"])
def test_clock_energy_takes_the_larger_state(tmp_path, order):
    high, low = ("0.030", "0.001") if order == "held_one_larger" else ("0.001", "0.030")
    text = SEQ.read_text()
    start = text.index("cell (rdffr_x1)")
    for when, value in (("RESET_B&D&Q", high), ("RESET_B&!D&!Q", low)):
        at = text.index(f'when : "{when}";', start)
        begin = text.index('"', text.index("values (", text.index("rise_power", at))) + 1
        end = text.index(",", begin)
        text = text[:begin] + value + text[end:]
    path = tmp_path / "held.lib"
    path.write_text(text)
    library, cell = cell_of(path, "rdffr_x1")
    point = compare.Point("test", 0.0234, {"rise": 0.0186, "fall": 0.0186})
    states = compare.held_states(compare.cell_description("rdffr_x1"), "rdffr_x1")[1]
    found = {state: compare.clock_energy(library, cell, "CLK", compare.liberty_levels(cell, levels, state), point)
             for state, levels in states.items()}
    larger = True if order == "held_one_larger" else False
    assert found[larger] == pytest.approx((0.030 + (0.0138 if larger else 0.0140) + 0.01 * 0.0186) * 1e3, abs=1e-3)
    assert found[larger] > found[not larger]


@pytest.mark.parametrize("order", ["large_first", "large_second"])
def test_clock_energy_takes_the_largest_group_that_holds(tmp_path, order):
    """A second group for Q held at 0, !D&!Q, with 30 fJ more on its rise, stands before or after the first."""
    text = SEQ.read_text()
    start = text.index('      internal_power () {\n        related_pg_pin : VDDV;\n        when : "RESET_B&!D&!Q";')
    end = text.index("\n      }\n", start) + len("\n      }\n")
    group = text[start:end]
    large = group.replace('when : "RESET_B&!D&!Q";', 'when : "!D&!Q";').replace('"0.008686, ', '"0.038686, ', 1)
    assert large != group.replace('when : "RESET_B&!D&!Q";', 'when : "!D&!Q";')
    both = [large, group] if order == "large_first" else [group, large]
    path = tmp_path / "two_groups.lib"
    path.write_text(text[:start] + "".join(both) + text[end:])
    library, cell = cell_of(path, "rdffr_x1")
    point = compare.Point("test", 0.0234, {"rise": 0.0186, "fall": 0.0186})
    levels = compare.held_states(compare.cell_description("rdffr_x1"), "rdffr_x1")[1][False]
    found = compare.clock_energy(library, cell, "CLK", compare.liberty_levels(cell, levels, False), point)
    assert found == pytest.approx((0.0385 + 0.0140 + 0.02 * 0.0186) * 1e3, abs=1e-3)


def test_clock_energy_with_no_group_for_the_state_fails(tmp_path):
    text = SEQ.read_text()
    at = text.index('when : "RESET_B&!D&!Q";')
    path = tmp_path / "gap.lib"
    path.write_text(text[:at] + 'when : "RESET_B&!D&!Q&!CLK";' + text[at + len('when : "RESET_B&!D&!Q";'):])
    with pytest.raises(compare.CompareError, match="names CLK, which the held state does not give"):
        flop(our_lib=path)
    path.write_text(text[:at] + 'when : "!RESET_B&!D";' + text[at + len('when : "RESET_B&!D&!Q";'):])
    with pytest.raises(compare.CompareError, match="no internal_power group of VDDV holds at"):
        flop(our_lib=path)


@pytest.mark.parametrize("when", ["RESET_B&&D", "RESET_B & D'", "", "(D * RESET_B"])
def test_garbled_when_fails(when):
    with pytest.raises(compare.CompareError, match="cannot read when"):
        compare.when_holds(when, {"D": True, "RESET_B": True}, "test")


@pytest.mark.parametrize("when, holds", [("D * !Q_N", True), ("!D + Q_N", False), ("(D & RESET_B) | !D", True), ("D&!RESET_B", False)])
def test_when_by_hand(when, holds):
    assert compare.when_holds(when, {"D": True, "RESET_B": True, "Q_N": False}, "test") is holds


@pytest.mark.parametrize("order", ["large_first", "large_second"])
def test_timing_check_takes_the_largest_group(tmp_path, order):
    text = SEQ.read_text()
    start = text.index('timing () {\n        related_pin : "CLK";\n        timing_type : setup_rising;', text.index("cell (rdffr_x1)"))
    end = text.index("\n      }\n", start) + len("\n      }\n")
    group = text[start:end]
    begin = group.index("values (", group.index("rise_constraint"))
    large = group[:begin] + 'values ("0.5, 0.5, 0.5", "0.5, 0.5, 0.5", "0.5, 0.5, 0.5");' + group[group.index(");", begin) + 2:]
    large = large.replace("timing_type : setup_rising;", 'timing_type : setup_rising;\n        when : "RESET_B";')
    both = [large, group] if order == "large_first" else [group, large]
    path = tmp_path / "setup.lib"
    path.write_text(text[:start] + "      ".join(both) + text[end:])
    library, cell = cell_of(path, "rdffr_x1")
    point = compare.Point("test", 0.0234, {"rise": 0.0966, "fall": 0.0966})
    assert compare.timing_check(library, cell, ("setup_rising", "D", "CLK", "rise_constraint"), point) == pytest.approx(0.5)
    assert compare.timing_check(library, cell, ("setup_rising", "D", "CLK", "fall_constraint"), point) == pytest.approx(
        0.02 + 0.3 * 0.0966 - 0.1 * 0.0966)


def test_peer_without_our_check_fails(tmp_path):
    text = SEQ.read_text()
    start = text.index("timing_type : removal_rising;", text.index("cell (sg13g2_dfrbp_1)"))
    path = tmp_path / "no_removal.lib"
    path.write_text(text[:start] + "timing_type : removal_falling;" + text[start + len("timing_type : removal_rising;"):])
    with pytest.raises(compare.CompareError, match="sg13g2_dfrbp_1 has no removal_rising rise_constraint of RESET_B against CLK"):
        flop(peer_lib=path)


def test_our_cell_without_the_peers_check_fails(tmp_path):
    text = SEQ.read_text()
    start = text.index("timing_type : hold_rising;", text.index("cell (rdffr_x1)"))
    path = tmp_path / "no_hold.lib"
    path.write_text(text[:start] + "timing_type : nochange_high_high;" + text[start + len("timing_type : hold_rising;"):])
    with pytest.raises(compare.CompareError, match="rdffr_x1 has no hold_rising rise_constraint of D against CLK to meet"):
        flop(our_lib=path)


def test_check_without_its_tables_fails(tmp_path):
    text = SEQ.read_text()
    at = text.index("rise_constraint (constraint_3x3)", text.index("timing_type : recovery_rising;", text.index("cell (rdffr_x1)")))
    path = tmp_path / "no_table.lib"
    path.write_text(text[:at] + "rise_constrain (constraint_3x3)" + text[at + len("rise_constraint (constraint_3x3)"):])
    with pytest.raises(compare.CompareError, match="recovery_rising of RESET_B against CLK has no rise_constraint or fall_constraint"):
        flop(our_lib=path)


def test_check_table_on_a_load_axis_fails(tmp_path):
    library, cell = cell_of(variant(tmp_path, ("variable_2 : related_pin_transition;", "variable_2 : total_output_net_capacitance;"),
                                    source=SEQ), "rdffr_x1")
    with pytest.raises(compare.CompareError, match="is not the slew of the checked or the related pin"):
        compare.timing_check(library, cell, ("setup_rising", "D", "CLK", "rise_constraint"), flop()["points"][0])


@pytest.mark.parametrize("edit, message", [
    (("cell_fall (delay_3x3)", "cell_rise (delay_3x3)"), r"a clear arc with a cell_rise table"),
    (("timing_type : clear;", "timing_type : three_state_enable;"), "timing_type three_state_enable cannot be compared"),
])
def test_garbled_clear_arc_fails(tmp_path, edit, message):
    text = SEQ.read_text()
    start = text.index('related_pin : "RESET_B";\n        timing_sense : positive_unate;', text.index("cell (rdffr_x1)"))
    old, new = edit
    at = text.index(old, start)
    path = tmp_path / "clear.lib"
    path.write_text(text[:at] + new + text[at + len(old):])
    with pytest.raises(compare.CompareError, match=message):
        flop(our_lib=path)


def test_clocked_arc_without_its_fall_fails(tmp_path):
    text = SEQ.read_text()
    at = text.index("cell_fall (delay_3x3)", text.index("timing_type : rising_edge;", text.index("cell (rdffr_x1)")))
    path = tmp_path / "no_fall.lib"
    path.write_text(text[:at] + "cell_fell (delay_3x3)" + text[at + len("cell_fall (delay_3x3)"):])
    with pytest.raises(compare.CompareError, match=r"rdffr_x1 \(CLK => Q\): no cell_fall table"):
        flop(our_lib=path)


def test_clocked_arc_against_a_combinational_one_fails(tmp_path):
    text = SEQ.read_text()
    at = text.index("timing_type : rising_edge;", text.index("cell (sg13g2_dfrbp_1)"))
    path = tmp_path / "combinational.lib"
    path.write_text(text[:at] + "timing_type : falling_edge;" + text[at + len("timing_type : rising_edge;"):])
    with pytest.raises(compare.CompareError, match=r"\(CLK => Q\) and sg13g2_dfrbp_1 \(CLK => Q\) differ in sense"):
        flop(peer_lib=path)


# the kit peer's description

def test_description_of_the_kit_flip_flop():
    description = compare.cell_description(ROOT / "tech" / "peers" / "sg13g2_dfrbp_1.toml")
    assert [pin["name"] for pin in description["pin"]] == ["CLK", "D", "RESET_B", "Q"]
    assert set(description["supplies"]) == {"VDD", "VSS"}
    assert list(compare.peer_left_out(description, "sg13g2_dfrbp_1")) == ["Q_N"]
    assert "rdffr_x1 has no inverted output" in flop()["peer_left_out"]["Q_N"]


@pytest.mark.parametrize("text, message", [
    ('left_out = { Q_N = " " }', "gives Q_N no reason"),
    ('left_out = { Q = "x" }', "Q is both described and left out"),
    ('left_out = ["Q_N"]', "left_out is no table"),
    ('left_out = { Q_B = "x" }', "leaves out Q_B, which sg13g2_dfrbp_1 does not have"),
])
def test_bad_left_out_of_the_peer_fails(tmp_path, text, message):
    root = tmp_root(tmp_path, "rdffr_x1")
    path = root / "tech" / "peers" / "sg13g2_dfrbp_1.toml"
    path.write_text(re.sub(r"left_out = .*\n", text + "\n", path.read_text()))
    with pytest.raises(compare.CompareError, match=message):
        flop(root=root)


@pytest.mark.parametrize("old, new, message", [
    ('clocked_on = "CLK"', 'clocked_on = "!CLK"', "only a rising clock"),
    ('next_state = "D"', 'next_state = "!D"', "plain data pin"),
    ('clear = "!RESET_B"', 'clear = "!RESET_B & RETN"', "neither a pin nor its inverse"),
])
def test_bad_sequential_table_fails(tmp_path, old, new, message):
    with pytest.raises(compare.CompareError, match=message):
        flop(root=tmp_root(tmp_path, "rdffr_x1", old, new))


# the characteriser's own output

def test_sample_of_the_characteriser_reads_through():
    """At the largest load, 0.3 pF, CLK to Q rise lies on the load column and between the slew rows 0.6408 and 1.263 ns."""
    kit = compare.kit_liberty(CORNERS["tt"])
    result = flop(our_lib=SAMPLE, peer_lib=kit, kit_lib=kit)
    point = result["points"][1]
    assert point.load_pf == pytest.approx(0.3) and 0.6408 < point.slews["rise"] < 1.263
    share = (point.slews["rise"] - 0.6408) / (1.263 - 0.6408)
    row = [row for row in result["delays"] if row["point"] == 1 and row["arc"] == ("CLK", "Q") and row["edge"] == "rise"][0]
    assert row["ours"] == pytest.approx(1.34204 + share * (1.43319 - 1.34204))
    assert {row["check"][0] for row in result["checks"]} == {"setup_rising", "hold_rising", "recovery_rising", "removal_rising",
                                                             "min_pulse_width"}
    assert all(row["ours"] > 0 for row in result["clock"])


def clocked_record(result, point=1, **changes):
    """A passing record of the CLK to Q check, each cell 1 % off its tables."""
    rows = {row["edge"]: row for row in result["delays"] if row["point"] == point and row["arc"] == ("CLK", "Q")}
    energy = [row for row in result["energies"] if row["point"] == point and row["arc"] == ("CLK", "Q")][0]
    data = record(result, point)
    data["edges"] = {edge: {"ours_ns": row["ours"] * 1.01, "peer_ns": row["bench"] * 1.01, "table_ours_ns": row["ours"],
                            "table_peer_ns": row["bench"]} for edge, row in rows.items()}
    data["energy"] = {"ours_fj": energy["ours"], "peer_fj": energy["bench"], "table_ours_fj": energy["ours"],
                      "table_peer_fj": energy["bench"]}
    data["absolute"] = {cell: {**{edge: {"simulated": values[f"{side}_ns"], "table": values[f"table_{side}_ns"]}
                                  for edge, values in data["edges"].items()},
                               "energy": {"simulated": data["energy"][f"{side}_fj"], "table": data["energy"][f"table_{side}_fj"]}}
                        for side, cell in (("ours", result["cell"]), ("peer", result["peer"]))}
    data["absolute_tolerance"] = 0.05
    data.update(changes)
    return data


def test_clocked_record_is_read(tmp_path):
    result = flop()
    check = compare.read_check(write_record(tmp_path, clocked_record(result)), [result])
    assert check["absolute"]["sg13g2_dfrbp_1"]["fall"]["table"] == pytest.approx(0.18 + 2 * 0.0648 + 0.1 * result["points"][1].slews["rise"])


@pytest.mark.parametrize("damage, message", [
    (lambda data: dict(data, absolute={"rdffr_x1": data["absolute"]["rdffr_x1"]}), "garbled"),
    (lambda data: dict(data, absolute_tolerance=None), "garbled"),
    (lambda data: dict(data, absolute=dict(data["absolute"], rdffr_x1=dict(data["absolute"]["rdffr_x1"],
                                                                           rise={"simulated": 1.0, "table": 1.0}))), "disagree"),
])
def test_bad_clocked_record_fails(tmp_path, damage, message):
    result = flop()
    with pytest.raises(compare.CompareError, match=message):
        compare.read_check(write_record(tmp_path, damage(clocked_record(result))), [result])


def test_flip_flop_page(tmp_path):
    results = [flop(corner) for corner in ("tt", "ss")]
    check = compare.read_check(write_record(tmp_path, clocked_record(results[0])), results)
    text = compare.page(results, [check], "make compare")
    assert "Q_N of sg13g2_dfrbp_1 is left out of its description on our bench. Q_N is the inverted output" in text
    assert "For a flip-flop each copy's output clocks the next copy" in text
    assert "| rdffr_x1 | RESET_B to Q, fall only | RESET_B to Q | tt | fanout 4 |" in text
    assert "## Timing checks" in text
    setup = 0.005 + 0.1 * RISE
    assert (f"| rdffr_x1 | setup, D rising against CLK rising | setup, D rising against CLK rising | tt | fanout 4 "
            f"| {compare.number(setup)} |") in text
    assert "| rdffr_x1 | CLK with the state held, rise plus fall | CLK | tt | fanout 4 |" in text
    assert "The tables' rise and fall delays differ by 20 % for rdffr_x1 and 26 % for sg13g2_dfrbp_1" in text
    assert "| sg13g2_dfrbp_1 | delay CLK to Q, output fall (ns) |" in text and "| +1.00 % |" in text
