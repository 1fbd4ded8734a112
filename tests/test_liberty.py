import math
import shutil
import subprocess

import pytest

from orc import liberty
from orc.liberty import LOADS, SLEWS


def read_by_tools(path, cells):
    """Reads PATH with OpenSTA and Yosys; returns OpenSTA's output, failing on any warning."""
    for tool in ("sta", "yosys"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    script = path.with_suffix(".tcl")
    lines = [f"read_liberty {path}"]
    library = liberty.parse(path.read_text()).groups[0].args[0]
    lines += [f"report_lib_cell {library}/{cell}" for cell in cells]
    script.write_text("\n".join(lines + ["exit", ""]))
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    for word in ("Warning", "Error"):
        assert word not in output, output
    for cell in cells:
        assert f"Cell {cell}" in output, output

    done = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "Warning" not in done.stdout + done.stderr
    return output


def grid(offset):
    """A 7 by 7 table whose entry (row, column) is offset + row + column / 10."""
    return liberty.Table(list(SLEWS), list(LOADS),
                         [[offset + row + column / 10 for column in range(7)] for row in range(7)])


def sample_library(name="orc_test_1p20V_25C"):
    timing = liberty.Timing("ISO", "negative_unate", {
        "cell_rise": grid(1), "rise_transition": grid(2),
        "cell_fall": grid(3), "fall_transition": grid(4)})
    power = liberty.Power("ISO", "VDDV", {"rise_power": grid(0.01), "fall_power": grid(0.02)})
    pins = [
        liberty.Pin("A", "input", "VDDV", "VSS", capacitance=(0.003, 0.0029, (0.0029, 0.0031),
                                                               (0.0028, 0.003)),
                    max_transition=SLEWS[-1], attributes={"isolation_cell_data_pin": True}),
        liberty.Pin("ISO", "input", "VDDV", "VSS", capacitance=(0.002, 0.002, (0.002, 0.002),
                                                                 (0.002, 0.002)),
                    max_transition=SLEWS[-1], attributes={"isolation_cell_enable_pin": True}),
        liberty.Pin("Y", "output", "VDDV", "VSS", function="A & !ISO", max_capacitance=0.3,
                    power_down_function="!VDDV + VSS", timing=[timing], power=[power]),
    ]
    iso = liberty.Cell("iso_test", 10.8864, {"VDDV": "primary_power", "VSS": "primary_ground"},
                       pins, [("!A&!ISO", 100.0), ("A&!ISO", 120.0), ("A&ISO", 90.0),
                              ("!A&ISO", 80.0)], {"is_isolation_cell": True})

    buffer_pins = [
        liberty.Pin("A", "input", "VDD", "VSS", capacitance=(0.003, 0.003, (0.003, 0.003),
                                                              (0.003, 0.003)),
                    max_transition=SLEWS[-1]),
        liberty.Pin("X", "output", "VDD", "VSS", function="A", max_capacitance=0.6,
                    power_down_function="!VDD + VSS",
                    timing=[liberty.Timing("A", "positive_unate", {
                        "cell_rise": grid(1), "rise_transition": grid(1),
                        "cell_fall": grid(1), "fall_transition": grid(1)})]),
    ]
    aon = liberty.Cell("aon_test", 36.288, {"VDD": "backup_power", "VDDV": "primary_power",
                                            "VSS": "primary_ground"},
                       buffer_pins, [("!A", 150.0), ("A", 160.0)], {"always_on": True})
    return liberty.Library(name, 1.2, 25, {"VDD": 1.2, "VDDV": 1.2, "VSS": 0.0}, [iso, aon])


def test_table_rows_are_slews_and_columns_loads():
    text = liberty.render(sample_library())
    cell = liberty.parse(text).groups[0].find("cell", "iso_test")[0]
    timing = cell.find("pin", "Y")[0].find("timing")[0]
    table = liberty.table_values(timing.find("cell_fall")[0])
    assert table.index_1 == list(SLEWS)
    assert table.index_2 == list(LOADS)
    assert len(table.values) == 7 and all(len(row) == 7 for row in table.values)
    assert table.values[0][6] == pytest.approx(3.6)
    assert table.values[6][0] == pytest.approx(9.0)
    assert timing.attributes["timing_sense"] == "negative_unate"


def test_header_carries_thresholds_and_conditions():
    top = liberty.parse(liberty.render(sample_library())).groups[0]
    assert top.attributes["slew_lower_threshold_pct_rise"] == "20"
    assert top.attributes["slew_upper_threshold_pct_fall"] == "80"
    assert top.attributes["input_threshold_pct_rise"] == "50"
    assert top.attributes["slew_derate_from_library"] == "1"
    assert top.attributes["nom_voltage"] == "1.2"
    conditions = top.find("operating_conditions")[0]
    assert conditions.attributes["temperature"] == "25"


def test_cell_and_pin_attributes():
    top = liberty.parse(liberty.render(sample_library())).groups[0]
    iso = top.find("cell", "iso_test")[0]
    assert iso.attributes["is_isolation_cell"] == "true"
    assert iso.find("pin", "ISO")[0].attributes["isolation_cell_enable_pin"] == "true"
    assert iso.find("pin", "A")[0].attributes["related_power_pin"] == "VDDV"
    assert iso.find("pin", "Y")[0].attributes["power_down_function"] == "!VDDV + VSS"
    assert "power_down_function" not in iso.find("pin", "A")[0].attributes
    assert float(iso.attributes["cell_leakage_power"]) == pytest.approx(97.5)
    aon = top.find("cell", "aon_test")[0]
    assert aon.find("pg_pin", "VDD")[0].attributes["pg_type"] == "backup_power"
    assert liberty.attribute("retention_pin", ["RETN", "save_restore"]) == \
        "retention_pin (RETN, save_restore);"
    assert liberty.attribute("retention_cell", "rdffr") == 'retention_cell : "rdffr";'


@pytest.mark.parametrize("rows, columns", [(6, 7), (7, 8)])
def test_table_of_wrong_shape_is_refused(rows, columns):
    table = liberty.Table(list(SLEWS), list(LOADS), [[0.1] * columns for _ in range(rows)])
    with pytest.raises(ValueError):
        table.check("cell_rise")


def test_failed_render_leaves_no_file(tmp_path):
    library = sample_library()
    library.cells[0].pins[2].timing[0].tables["cell_rise"].values[3][3] = math.nan
    out = tmp_path / "lib.lib"
    with pytest.raises(ValueError):
        liberty.write(library, out)
    assert list(tmp_path.iterdir()) == []


def test_opensta_and_yosys_read_it_without_warning(tmp_path):
    out = tmp_path / "orc_test_1p20V_25C.lib"
    liberty.write(sample_library(), out)
    report = read_by_tools(out, ["iso_test", "aon_test"])
    assert "ISO -> Y" in report


def test_tool_read_catches_a_warning(tmp_path):
    out = tmp_path / "orc_test_1p20V_25C.lib"
    liberty.write(sample_library(), out)
    out.write_text(out.read_text().replace("cell_fall (delay_7x7)", "cell_fall (no_template)", 1))
    with pytest.raises(AssertionError):
        read_by_tools(out, ["iso_test"])
