"""The specify generator against a small Liberty file."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from orc import specify

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LIB = CASES / "model_typ.lib"
MODELS = {name: ROOT / "cells" / name / f"{name}.v" for name in ("aon_buf_x2", "iso_and_x1")}


def copies(tmp_path):
    paths = {}
    for name, model in MODELS.items():
        paths[name] = tmp_path / model.name
        shutil.copy(model, paths[name])
    return paths


def run(lib, *models):
    return specify.main(["--lib", str(lib), *map(str, models)])


def delays(path):
    """{(related, pin): (rise, fall)} of the specify block."""
    return {(a, b): (float(rise), float(fall))
            for a, b, rise, fall in re.findall(r"\((\w+) [+-]?=> (\w+)\) = \(([\d.e+-]+), ([\d.e+-]+)\);", path.read_text())}


def lib_variant(tmp_path, old, new, count=1):
    text = LIB.read_text()
    assert text.count(old) >= count, old
    path = tmp_path / "variant.lib"
    path.write_text(text.replace(old, new, count))
    return path


# filling

def test_fills_centre_entries(tmp_path):
    paths = copies(tmp_path)
    assert run(LIB, *paths.values()) == 0
    assert delays(paths["aon_buf_x2"]) == {("A", "X"): (0.0811, 0.0722)}
    assert delays(paths["iso_and_x1"]) == {("A", "Y"): (0.0633, 0.0544), ("ISO", "Y"): (0.0455, 0.0366)}
    text = paths["iso_and_x1"].read_text()
    assert "// from model_typ, at the grid point nearest 0.1 ns and 0.02 pF" in text
    assert "// 0.0966 ns, 0.0234 pF" in text


def test_second_run_changes_nothing(tmp_path):
    paths = copies(tmp_path)
    assert run(LIB, *paths.values()) == 0
    first = {name: path.read_text() for name, path in paths.items()}
    assert run(LIB, *paths.values()) == 0
    assert {name: path.read_text() for name, path in paths.items()} == first


def test_outside_markers_untouched(tmp_path):
    paths = copies(tmp_path)
    before = MODELS["iso_and_x1"].read_text()
    assert run(LIB, paths["iso_and_x1"]) == 0
    after = paths["iso_and_x1"].read_text()
    strip = lambda text: re.sub(r"(?s)// begin delays.*?// end delays", "", text)
    assert strip(before) == strip(after)


def test_values_within_table_range(tmp_path):
    paths = copies(tmp_path)
    assert run(LIB, *paths.values()) == 0
    library = specify.read_liberty(LIB)
    for name, path in paths.items():
        cell = specify.find_cell(library, name)
        for (related, pin), values in delays(path).items():
            for edge, value in zip(("rise", "fall"), values):
                group = specify.timing_groups(cell, related, pin)[0].all(f"cell_{edge}")[0]
                found = specify.table(library, group, "test")
                assert found.low() <= value <= found.high()


def test_rounding_never_leaves_the_range():
    assert specify.delay_text(0.08110, 0.05, 0.1) == "0.0811"
    assert specify.delay_text(0.012345, 0.012345, 0.2) == "0.012345"
    assert specify.delay_text(0.099996, 0.01, 0.099996) == "0.099996"


def test_nearest_point_picks_least_distance_in_both_orders():
    library = specify.read_liberty(LIB)
    cases = [([0.08, 0.11], [0.001, 0.0234, 0.0648], 5), ([0.11, 0.08], [0.0648, 0.0234, 0.001], 2)]
    for slews, loads, entry in cases:
        found = specify.Table([("input_net_transition", slews), ("total_output_net_capacitance", loads)],
                              [[1, 2, 3], [4, 5, 6]], "test")
        indices, slew, load = specify.nearest_point(library, found)
        assert (slew, load, found.entry(indices)) == (0.11, 0.0234, entry)


def test_picosecond_library(tmp_path):
    text = LIB.read_text().replace('time_unit : "1ns"', 'time_unit : "1ps"')
    text = re.sub(r'index_1 \("0.0186, 0.0966, 0.3294"\)', 'index_1 ("18.6, 96.6, 329.4")', text)
    path = tmp_path / "ps.lib"
    path.write_text(text)
    library = specify.read_liberty(path)
    value, low, high, slew, load = specify.arc_delay(library, specify.find_cell(library, "aon_buf_x2"), "A", "X", "rise")
    assert slew == pytest.approx(0.0966) and value == pytest.approx(0.0811e-3)


@pytest.mark.parametrize("order", ["slow_first", "slow_second"])
def test_slowest_timing_group_of_an_arc(tmp_path, order):
    text = LIB.read_text()
    start = text.index("      timing () {\n        related_pin : \"ISO\"")
    end = text.index("\n      }\n", text.index("fall_transition", start)) + len("\n      }\n")
    group = text[start:end]
    slower = group.replace("0.04550", "0.09990")
    extra = [group.replace("timing_type", 'when : "A";\n        timing_type'), slower.replace("timing_type", 'when : "!A";\n        timing_type')]
    if order == "slow_first":
        extra.reverse()
    path = tmp_path / "when.lib"
    path.write_text(text[:start] + "".join(extra) + text[end:])
    paths = copies(tmp_path)
    assert run(path, paths["iso_and_x1"]) == 0
    assert delays(paths["iso_and_x1"])[("ISO", "Y")] == (0.0999, 0.0366)


# failures leave the files as they were

def assert_fails_untouched(tmp_path, capsys, says, lib, edit=None):
    paths = copies(tmp_path)
    if edit:
        edit(paths)
    before = {name: path.read_text() for name, path in paths.items()}
    assert run(lib, *paths.values()) == 1
    assert says in capsys.readouterr().err
    assert {name: path.read_text() for name, path in paths.items()} == before


def test_missing_cell_fails(tmp_path, capsys):
    assert_fails_untouched(tmp_path, capsys, 'has no cell iso_and_x1', lib_variant(tmp_path, "cell (iso_and_x1)", "cell (iso_and_x2)"))


def test_missing_arc_fails(tmp_path, capsys):
    assert_fails_untouched(tmp_path, capsys, '(ISO => Y): no such arc', lib_variant(tmp_path, 'related_pin : "ISO";\n        timing_sense',
                                                 'related_pin : "B";\n        timing_sense'))


def test_missing_table_fails(tmp_path, capsys):
    lib = lib_variant(tmp_path, "cell_fall (delay_3x3)", "cell_fell (delay_3x3)", count=3)
    assert_fails_untouched(tmp_path, capsys, 'no cell_fall table', lib)


def test_missing_template_fails(tmp_path, capsys):
    assert_fails_untouched(tmp_path, capsys, 'template delay_3x3 is not in the library', lib_variant(tmp_path, "lu_table_template (delay_3x3)", "lu_table_template (delay_7x7)"))


def test_ragged_table_fails(tmp_path, capsys):
    assert_fails_untouched(tmp_path, capsys, 'values are not 3 by 3', lib_variant(tmp_path, '"0.07299, 0.08110, 0.08921"', '"0.07299, 0.08110"'))


def test_garbled_number_fails(tmp_path, capsys):
    assert_fails_untouched(tmp_path, capsys, 'not a list of numbers', lib_variant(tmp_path, "0.08110", "0.08l10"))


def test_unclosed_library_fails(tmp_path, capsys):
    path = tmp_path / "cut.lib"
    path.write_text(LIB.read_text()[:-3])
    assert_fails_untouched(tmp_path, capsys, 'the file ends inside a group', path)


def test_missing_library_fails(tmp_path, capsys):
    assert_fails_untouched(tmp_path, capsys, 'No such file', tmp_path / "absent.lib")


def test_arc_missing_from_model_fails(tmp_path, capsys):
    def drop(paths):
        path = paths["iso_and_x1"]
        path.write_text(re.sub(r"\n\s*\(ISO => Y\)[^\n]*", "", path.read_text()))
    assert_fails_untouched(tmp_path, capsys, 'Liberty has arcs the model lacks: (ISO => Y)', LIB, drop)


def test_missing_marker_fails(tmp_path, capsys):
    def drop(paths):
        path = paths["aon_buf_x2"]
        path.write_text(path.read_text().replace(specify.END, ""))
    assert_fails_untouched(tmp_path, capsys, 'expected one', LIB, drop)


def test_unread_line_between_markers_fails(tmp_path, capsys):
    def garble(paths):
        path = paths["aon_buf_x2"]
        path.write_text(path.read_text().replace("(A => X) =", "(A => X) +"))
    assert_fails_untouched(tmp_path, capsys, 'cannot read the delay line', LIB, garble)


def test_missing_model_fails(tmp_path):
    paths = copies(tmp_path)
    before = paths["aon_buf_x2"].read_text()
    assert run(LIB, paths["aon_buf_x2"], tmp_path / "absent.v") == 1
    assert paths["aon_buf_x2"].read_text() == before


# the filled delays in Icarus

def test_filled_delays_by_edge(tmp_path):
    """X follows a rising A after the rise delay and a falling A after the fall delay."""
    paths = copies(tmp_path)
    assert run(LIB, paths["aon_buf_x2"]) == 0
    bench = tmp_path / "bench.v"
    bench.write_text("\n".join([
        "`timescale 1ns/1ps", "module bench; reg A = 0; wire X; aon_buf_x2 dut (.A(A), .X(X));",
        "always @(X) $display(\"EDGE %0d %b\", $realtime * 1000, X);",
        "initial begin #10 A = 1; #10 A = 0; #10 $finish; end endmodule", ""]))
    subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(tmp_path / "b.vvp"), str(paths["aon_buf_x2"]), str(bench)],
                   check=True, capture_output=True)
    done = subprocess.run(["vvp", "-n", str(tmp_path / "b.vvp")], check=True, capture_output=True, text=True)
    edges = [(int(time), level) for time, level in re.findall(r"EDGE (\d+) (\S)", done.stdout)]
    assert edges[-2:] == [(10081, "1"), (20072, "0")]


def test_zero_delay_fails(tmp_path, capsys):
    assert_fails_untouched(tmp_path, capsys, "cell_rise is 0 ns", lib_variant(tmp_path, "0.08110", "0.00000"))


# a flip-flop: single-edge paths and timing checks

SEQ_LIB = CASES / "model_seq_typ.lib"
SEQ_MODEL = ROOT / "cells" / "rdffr_x1" / "rdffr_x1.v"


def filled_flop(tmp_path, edit=None):
    path = tmp_path / "rdffr_x1.v"
    shutil.copy(SEQ_MODEL, path)
    if edit:
        path.write_text(edit(path.read_text()))
    return path


def test_flip_flop_paths_and_checks_come_from_their_tables(tmp_path):
    path = filled_flop(tmp_path)
    assert run(SEQ_LIB, path) == 0
    text = path.read_text()
    for line in ("(CLK => Q) = (0.3110, 0.2890);", "(RESET_B +=> Q) = 0.3410;", "(RETN -=> Q) = 0.3710;",
                 # the larger of the rise and fall constraints, at the fastest slews
                 "$setuphold(posedge CLK, D, 0.0125, 0.0042);",
                 "$recrem(posedge RESET_B, posedge CLK, -0.0215, 0.0225);",
                 "$width(posedge CLK, 0.1524);", "$width(negedge CLK, 0.0691);", "$width(negedge RESET_B, 0.1844);"):
        assert line in text, line


@pytest.mark.parametrize("line", ["$width(negedge CLK", "$recrem(", "$setuphold("])
def test_a_check_missing_from_the_model_fails(tmp_path, capsys, line):
    def drop(text):
        return re.sub(rf"\n\s*{re.escape(line)}[^\n]*", "", text)
    path = filled_flop(tmp_path, drop)
    before = path.read_text()
    assert run(SEQ_LIB, path) == 1
    assert "Liberty has checks the model lacks" in capsys.readouterr().err
    assert path.read_text() == before


@pytest.mark.parametrize("old, new, says", [
    (r"\(CLK => Q\) = \([^;]*;", "(CLK => Q) = 0.1;", "has one delay, but Liberty has cell_rise and cell_fall"),
    (r"\(RESET_B \+=> Q\) = [^;]*;", "(RESET_B +=> Q) = (0.1, 0.1);", "no cell_rise table"),
    (r"\$width\(posedge CLK, [^;]*;", "$width(posedge CLK);", "$width takes 2 arguments"),
    (r"\$recrem\(posedge RESET_B, [^;]*;", "$recrem(RESET_B, posedge CLK, 0.0, 0.0);", "expected 'posedge PIN'"),
    (r"\$setuphold\(posedge CLK, D, [^;]*;", "$setuphold(posedge CLK, RETN, 0.0, 0.0);", "0 timing groups")])
def test_a_check_or_path_that_does_not_fit_liberty_fails(tmp_path, capsys, old, new, says):
    def edit(text):
        changed = re.sub(old, lambda match: new, text, count=1)
        assert changed != text, old
        return changed
    path = filled_flop(tmp_path, edit)
    before = path.read_text()
    assert run(SEQ_LIB, path) == 1
    assert says in capsys.readouterr().err
    assert path.read_text() == before


def test_limits_keep_their_sign_and_stay_in_range():
    assert specify.limit_text(-0.02150, -0.313, 0.29) == "-0.0215"
    assert specify.limit_text(0.245625, 0.245625, 0.86) == "0.245625"
