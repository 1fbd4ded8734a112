import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from orc import lef
from orc import template as tpl

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0),
          "Metal1": (8, 0), "Metal1_pin": (8, 2), "Metal1_text": (8, 25), "Via1": (19, 0),
          "Metal2": (10, 0), "Metal2_pin": (10, 2), "Metal2_text": (10, 25), "Metal3": (30, 0),
          "prBoundary": (189, 4)}

DEMO_TOML = """
name = "lef_demo"
rows = 2

[supplies]
VDD = "backup_power"
VDDV = "primary_power"
VSS = "primary_ground"

[[pin]]
name = "A"
direction = "input"

[[pin]]
name = "X"
direction = "output"
"""


def kit_gds():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


def kit_lef():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"


# A double-height cell as Magic writes it. A port label is a text on the text layer with
# its box on the pin layer, and a plain label is a text alone.

def demo_shapes():
    width = 4.80
    return {
        "metal": [
            ("Metal1", (0, -0.22, width, 0.22)),
            ("Metal1", (0, 3.56, width, 4.00)),
            ("Metal1", (0, 7.34, width, 7.78)),
            ("Metal1", (0.50, 1.00, 0.90, 1.40)),
            ("Metal1", [(3.0, 1.0), (3.0, 2.0), (3.6, 2.0), (3.6, 1.8), (3.2, 1.8), (3.2, 1.0)]),
            ("Metal1", (1.20, 1.00, 1.40, 2.00)),
            ("Metal1", (2.20, 4.60, 2.60, 4.90)),
            ("Via1", (2.30, 4.65, 2.49, 4.84)),
            ("Metal2", (2.08, 2.40, 2.72, 5.16)),
            ("Metal2", (0.30, 6.00, 1.00, 6.30)),
            # A: poly contact and a gate 0.40 wide, 0.13 long
            ("Cont", (0.62, 1.12, 0.78, 1.28)),
            ("GatPoly", (0.57, 1.07, 0.83, 1.33)),
            ("GatPoly", (0.635, 0.22, 0.765, 1.10)),
            ("Activ", (0.30, 0.40, 1.10, 0.80)),
            # X: a drain 0.35 by 0.30
            ("Cont", (3.02, 1.12, 3.18, 1.28)),
            ("Activ", (2.90, 1.05, 3.25, 1.35)),
        ],
        "labels": [
            ("VSS", "Metal1", (0, -0.22, width, 0.22), True),
            ("VSS", "Metal1", (0, 7.34, width, 7.78), True),
            ("VDDV", "Metal1", (0, 3.56, width, 4.00), True),
            ("VDD", "Metal2", (2.08, 2.40, 2.72, 5.16), True),
            ("A", "Metal1", (0.50, 1.00, 0.90, 1.40), True),
            ("X", "Metal1", (3.00, 1.00, 3.20, 1.80), True),
            ("AN", "Metal1", (1.20, 1.00, 1.40, 2.00), False),
        ],
        "width": width,
        "height": 7.56,
    }


def write_gds(path, shapes, name="lef_demo", boundary=True):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)

    def layer(key):
        return layout.layer(*LAYERS[key])

    if boundary:
        cell.shapes(layer("prBoundary")).insert(db.DBox(0, 0, shapes["width"], shapes["height"]))
    for key, shape in shapes["metal"]:
        if isinstance(shape, tuple):
            cell.shapes(layer(key)).insert(db.DBox(*shape))
        else:
            cell.shapes(layer(key)).insert(db.DPolygon([db.DPoint(x, y) for x, y in shape]))
    for text, metal, (x0, y0, x1, y1), port in shapes["labels"]:
        cell.shapes(layer(metal + "_text")).insert(db.DText(text, (x0 + x1) / 2, (y0 + y1) / 2))
        if port:
            cell.shapes(layer(metal + "_pin")).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return path


def write_cell(path, text=DEMO_TOML):
    path.write_text(text)
    return path


def build_demo(tmp_path, shapes=None, cell_text=DEMO_TOML):
    gds = write_gds(tmp_path / "lef_demo.gds", shapes or demo_shapes())
    return lef.build(gds, write_cell(tmp_path / "cell.toml", cell_text))


# reading a LEF back

def parse_macro(text, name):
    body = re.search(rf"^MACRO {name}\n(.*?)^END {name}", text, re.S | re.M).group(1)
    size = tuple(float(v) for v in re.search(r"SIZE (\S+) BY (\S+) ;", body).groups())
    pins, obstructions = {}, {}
    for pin, block in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1", body, re.S | re.M):
        pins[pin] = {"block": block, "layers": layer_rects(block)}
    found = re.search(r"^  OBS\n(.*?)^  END", body, re.S | re.M)
    if found:
        obstructions = layer_rects(found.group(1))
    return size, pins, obstructions


def layer_rects(block):
    out, layer = {}, None
    for line in block.splitlines():
        words = line.split()
        if words[:1] == ["LAYER"] and len(words) == 3:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            out.setdefault(layer, []).append(tuple(float(v) for v in words[1:5]))
    return out


def region(rects):
    return db.Region([db.Box(*(round(v * 1000) for v in rect)) for rect in rects])


# kit cells against the kit LEF

@pytest.mark.parametrize("cell", ["sg13g2_buf_2", "sg13g2_and2_1"])
def test_kit_cell_matches_kit_lef(cell):
    ours = lef.build(kit_gds(), CASES / f"lef_{cell}.toml")
    size, pins, obstructions = parse_macro(ours, cell)
    kit_size, kit_pins, kit_obstructions = parse_macro(kit_lef().read_text(), cell)

    assert size == kit_size
    assert "\n  SITE CoreSite ;\n" in ours
    assert sorted(pins) == sorted(kit_pins)
    for pin, kit in kit_pins.items():
        for layer, rects in kit["layers"].items():
            assert (region(rects) - region(pins[pin]["layers"].get(layer, []))).is_empty(), (pin, layer)
    for layer, rects in kit_obstructions.items():
        assert (region(rects) - region(obstructions.get(layer, []))).is_empty(), layer
    assert "USE POWER" in pins["VDD"]["block"] and "USE GROUND" in pins["VSS"]["block"]
    assert "DIRECTION OUTPUT" in pins["X"]["block"] and "DIRECTION INPUT" in pins["A"]["block"]


def test_kit_cell_output_is_repeatable(tmp_path):
    out = []
    for number in range(2):
        path = tmp_path / f"buf_2_{number}.lef"
        assert lef.main(["--gds", str(kit_gds()), "--cell", str(CASES / "lef_sg13g2_buf_2.toml"),
                         "--out", str(path)]) == 0
        out.append(path.read_bytes())
    assert out[0] == out[1]


# a double-height cell

def test_double_height_cell(tmp_path):
    text = build_demo(tmp_path)
    size, pins, obstructions = parse_macro(text, "lef_demo")
    assert size == (4.8, 7.56)
    assert "\n  SITE CoreSite_2h ;\n" in text
    assert list(pins) == ["A", "X", "VDD", "VDDV", "VSS"]
    assert pins["VSS"]["layers"] == {"Metal1": [(0.0, -0.22, 4.8, 0.22), (0.0, 7.34, 4.8, 7.78)]}
    assert "SHAPE ABUTMENT" in pins["VSS"]["block"] and "USE GROUND" in pins["VSS"]["block"]
    assert pins["VDD"]["layers"] == {"Metal2": [(2.08, 2.4, 2.72, 5.16)]}
    assert "USE POWER" in pins["VDD"]["block"] and "SHAPE" not in pins["VDD"]["block"]
    assert "DIRECTION INOUT" in pins["VDDV"]["block"]
    assert (region(pins["X"]["layers"]["Metal1"]) ^ region([(3.0, 1.0, 3.2, 2.0), (3.2, 1.8, 3.6, 2.0)])).is_empty()
    assert "AN" not in pins
    assert obstructions["Metal1"] == [(1.2, 1.0, 1.4, 2.0), (2.2, 4.6, 2.6, 4.9)]
    assert obstructions["Via1"] == [(2.3, 4.65, 2.49, 4.84)]
    assert obstructions["Metal2"] == [(0.3, 6.0, 1.0, 6.3)]
    assert text.splitlines()[0].startswith("# Generated by orc.lef")
    assert re.search(r"RECT -?\d+\.\d{3} -?\d+\.\d{3} -?\d+\.\d{3} -?\d+\.\d{3} ;", text)
    assert text == build_demo(tmp_path)


def test_command_line_as_the_makefile_calls_it(tmp_path):
    gds = write_gds(tmp_path / "lef_demo.gds", demo_shapes())
    cell = write_cell(tmp_path / "cell.toml")
    out = tmp_path / "lef" / "lef_demo.lef"
    result = subprocess.run([sys.executable, "-m", "orc.lef", "--gds", str(gds), "--cell", str(cell),
                             "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert out.read_text() == lef.build(gds, cell)


def test_openroad_reads_the_abstract(tmp_path):
    lef_path = tmp_path / "lef_demo.lef"
    lef_path.write_text(build_demo(tmp_path))
    sites_path = tmp_path / "sites.lef"
    sites_path.write_text(lef.format_sites(tpl.load()))
    pdk = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef"
    script = tmp_path / "read.tcl"
    script.write_text(
        f"read_lef {pdk / 'sg13g2_tech.lef'}\nread_lef {pdk / 'sg13g2_stdcell.lef'}\n"
        f"read_lef {sites_path}\nread_lef {lef_path}\n"
        "set master [[ord::get_db] findMaster lef_demo]\n"
        "set site [$master getSite]\n"
        "puts \"size [$master getWidth] [$master getHeight] pins [llength [$master getMTerms]]\"\n"
        "puts \"site [$site getName] [$site getWidth] [$site getHeight] [$site getSymmetryY]\"\n")
    result = subprocess.run(["openroad", "-no_init", "-exit", str(script)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "size 4800 7560 pins 5" in result.stdout
    assert "site CoreSite_2h 480 7560 1" in result.stdout
    assert "ERROR" not in result.stdout and "WARNING" not in result.stdout


# inputs that must fail

def changed(drop_metal=(), drop_labels=(), add_metal=(), add_labels=()):
    shapes = demo_shapes()
    shapes["metal"] = [item for item in shapes["metal"] if item[1] not in drop_metal] + list(add_metal)
    shapes["labels"] = [item for item in shapes["labels"] if item[0] not in drop_labels] + list(add_labels)
    return shapes


@pytest.mark.parametrize("shapes, message", [
    (changed(add_labels=[("B", "Metal1", (1.8, 1.0, 2.0, 1.2), True)]), "not covered by Metal1"),
    (changed(add_labels=[("B", "Metal1", (1.8, 1.0, 2.0, 1.2), False)]), "label B at (1.900, 1.100) is on no Metal1"),
    (changed(add_metal=[("Metal1", (1.8, 1.0, 2.0, 1.2))],
             add_labels=[("B", "Metal1", (1.8, 1.0, 2.0, 1.2), True)]), "label B is no pin or supply"),
    (changed(drop_labels=["X"]), "X of the cell description has no pin label"),
    (changed(drop_labels=["VDDV"]), "VDDV of the cell description has no pin label"),
    (changed(add_labels=[("X", "Metal1", (0.5, 1.0, 0.9, 1.4), True)]), "labels A and X are on one Metal1 shape"),
    (changed(add_metal=[("Metal3", (1.0, 6.0, 2.0, 6.5))]), "reserved"),
    (changed(add_metal=[("Metal1", [(1.8, 5.0), (1.8, 5.6), (2.2, 5.6)])]), "not Manhattan"),
])
def test_bad_layout_fails(tmp_path, shapes, message):
    with pytest.raises(lef.LefError) as error:
        build_demo(tmp_path, shapes)
    assert message in str(error.value)


def test_pin_shape_without_label_fails(tmp_path):
    gds = write_gds(tmp_path / "lef_demo.gds", demo_shapes())
    layout = db.Layout()
    layout.read(str(gds))
    layout.cell("lef_demo").shapes(layout.layer(8, 2)).insert(db.DBox(2.2, 4.6, 2.6, 4.9))
    layout.write(str(gds))
    with pytest.raises(lef.LefError, match="has no label"):
        lef.build(gds, write_cell(tmp_path / "cell.toml"))


def test_missing_boundary_fails(tmp_path):
    gds = write_gds(tmp_path / "lef_demo.gds", demo_shapes(), boundary=False)
    with pytest.raises(lef.LefError, match="no prBoundary"):
        lef.build(gds, write_cell(tmp_path / "cell.toml"))


@pytest.mark.parametrize("width, height, message", [
    (4.85, 7.56, "whole number"),
    (4.80, 3.78, "2 rows are 7.56 um"),
])
def test_wrong_size_fails(tmp_path, width, height, message):
    shapes = dict(demo_shapes(), width=width, height=height)
    with pytest.raises(lef.LefError, match=message):
        build_demo(tmp_path, shapes)


@pytest.mark.parametrize("cell_text, message", [
    (DEMO_TOML + '\n[[pin]]\nname = "B"\ndirection = "input"\n', "B of the cell description has no pin label"),
    (DEMO_TOML.replace('"output"', '"sideways"'), "direction 'sideways'"),
    (DEMO_TOML.replace('"backup_power"', '"battery"'), "no power or ground type"),
    (DEMO_TOML.replace('rows = 2', 'rows = 3'), "rows must be 1 or 2"),
    (DEMO_TOML.replace('name = "lef_demo"', 'name = "lef_other"'), "no cell lef_other"),
    (DEMO_TOML.replace('[supplies]', '[supplies'), "not valid TOML"),
])
def test_bad_cell_description_fails(tmp_path, cell_text, message):
    with pytest.raises(lef.LefError) as error:
        build_demo(tmp_path, cell_text=cell_text)
    assert message in str(error.value)


def test_missing_inputs_fail(tmp_path):
    cell = write_cell(tmp_path / "cell.toml")
    with pytest.raises(lef.LefError, match="GDS file not found"):
        lef.build(tmp_path / "none.gds", cell)
    with pytest.raises(lef.LefError, match="cell description not found"):
        lef.build(write_gds(tmp_path / "lef_demo.gds", demo_shapes()), tmp_path / "none.toml")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a library")
    with pytest.raises(lef.LefError, match="unreadable GDS"):
        lef.build(garbled, cell)


def test_failure_writes_no_file(tmp_path):
    gds = write_gds(tmp_path / "lef_demo.gds", demo_shapes(), boundary=False)
    out = tmp_path / "out.lef"
    code = lef.main(["--gds", str(gds), "--cell", str(write_cell(tmp_path / "cell.toml")), "--out", str(out)])
    assert code == 1 and not out.exists()


# antenna areas

def antenna_lines(block):
    return [line.strip() for line in block.splitlines() if line.strip().startswith("ANTENNA")]


def built_gds(name):
    path = ROOT / "build" / "gds" / f"{name}.gds"
    assert path.is_file(), f"{path} is missing; make draws it"
    return path


def cell_abstract(name):
    description = lef.read_cell(ROOT / "cells" / name / "cell.toml")
    layout, cell = lef.read_gds(built_gds(name), name)
    return lef.extract(layout, cell, description, tpl.load(), name)


def test_demo_antenna_areas(tmp_path):
    _, pins, _ = parse_macro(build_demo(tmp_path), "lef_demo")
    # A: 0.40 x 0.13 gate, X: 0.35 x 0.30 drain
    assert antenna_lines(pins["A"]["block"]) == ["ANTENNAMODEL OXIDE1 ;", "ANTENNAGATEAREA 0.052 LAYER Metal1 ;"]
    assert antenna_lines(pins["X"]["block"]) == ["ANTENNADIFFAREA 0.105 LAYER Metal1 ;"]
    for supply in ("VDD", "VDDV", "VSS"):
        assert antenna_lines(pins[supply]["block"]) == []


def test_pin_on_gate_and_diffusion_gets_both(tmp_path):
    # X also drives a gate 0.30 wide and 0.13 long through a poly contact on its arm
    shapes = changed(add_metal=[("Cont", (3.38, 1.82, 3.54, 1.98)), ("GatPoly", (3.34, 1.78, 3.58, 2.02)),
                                ("GatPoly", (3.395, 1.00, 3.525, 1.80)), ("Activ", (3.30, 1.10, 3.70, 1.40))])
    text = build_demo(tmp_path, shapes)
    assert ("    USE SIGNAL ;\n"
            "    ANTENNADIFFAREA 0.105 LAYER Metal1 ;\n"
            "    ANTENNAMODEL OXIDE1 ;\n"
            "      ANTENNAGATEAREA 0.039 LAYER Metal1 ;\n"
            "    PORT\n") in text


@pytest.mark.parametrize("shapes, message", [
    (changed(drop_metal=[(3.02, 1.12, 3.18, 1.28)]), "pin X reaches no gate and no diffusion"),
    (changed(drop_metal=[(0.30, 0.40, 1.10, 0.80)]), "pin A reaches no gate and no diffusion"),
    (changed(drop_metal=[(0.30, 0.40, 1.10, 0.80), (2.90, 1.05, 3.25, 1.35)]), "reaches no gate and no diffusion"),
])
def test_pin_reaching_nothing_fails(tmp_path, shapes, message):
    with pytest.raises(lef.LefError) as error:
        build_demo(tmp_path, shapes)
    assert message in str(error.value)


def test_area_below_the_last_digit(tmp_path):
    # The LEF gives 0.0001 um2, so a 5 nm x 10 nm drain still shows and a 5 nm x 5 nm one fails.
    shapes = changed(drop_metal=[(2.90, 1.05, 3.25, 1.35)], add_metal=[("Activ", (3.10, 1.20, 3.11, 1.205))])
    _, pins, _ = parse_macro(build_demo(tmp_path, shapes), "lef_demo")
    assert antenna_lines(pins["X"]["block"]) == ["ANTENNADIFFAREA 0.0001 LAYER Metal1 ;"]

    shapes = changed(drop_metal=[(2.90, 1.05, 3.25, 1.35)], add_metal=[("Activ", (3.10, 1.20, 3.105, 1.205))])
    with pytest.raises(lef.LefError, match="diffusion area of pin X is 0.000025 um2, which rounds to 0"):
        build_demo(tmp_path, shapes)


@pytest.mark.parametrize("line, replacement, message", [
    ("GatPoly = [5, 0]", "", "missing key layers.GatPoly"),
    ("Activ = [1, 0]", 'Activ = "one"', "bad value for layers.Activ"),
])
def test_bad_antenna_layer_fails(tmp_path, line, replacement, message):
    text = (ROOT / "tech" / "template.toml").read_text()
    assert text.count(line) == 1
    template = tmp_path / "template.toml"
    template.write_text(text.replace(line, replacement))
    gds = write_gds(tmp_path / "lef_demo.gds", demo_shapes())
    with pytest.raises(tpl.TemplateError, match=message):
        lef.build(gds, write_cell(tmp_path / "cell.toml"), template)


@pytest.mark.parametrize("cell", ["sg13g2_buf_2", "sg13g2_and2_1"])
def test_kit_cell_antenna_matches_kit_lef(cell):
    _, pins, _ = parse_macro(lef.build(kit_gds(), CASES / f"lef_{cell}.toml"), cell)
    _, kit_pins, _ = parse_macro(kit_lef().read_text(), cell)
    for pin, kit in kit_pins.items():
        assert antenna_lines(pins[pin]["block"]) == antenna_lines(kit["block"]), pin


def test_aon_buf_x2_antenna_by_hand():
    # Counted from the figures of the aon_buf_x2 layout program. Gate G3, 0.13 long, crosses
    # the input NMOS strip (x 0.61 to 1.25, so W 0.64) and the PMOS strip (x 2.41 to 3.35,
    # so W 0.94), so A has (0.64 + 0.94) x 0.13 = 0.2054 um2 of gate.
    # X is the diffusion row R1 between G2 (top edge 2.22 + 0.13 = 2.35) and G1 (bottom edge
    # 2.73), 0.38 high, across the PMOS strip (0.94) and the output NMOS strip (x 4.41 to 5.15,
    # so 0.74), so X has (0.94 + 0.74) x 0.38 = 0.6384 um2 of drain.
    abstract = cell_abstract("aon_buf_x2")
    assert abstract.antenna == {"A": pytest.approx((0.2054, 0.0), abs=1e-9),
                                "X": pytest.approx((0.0, 0.6384), abs=1e-9)}


@pytest.mark.parametrize("name", ["aon_buf_x2", "iso_and_x1"])
def test_gate_areas_match_the_cdl(name):
    # sum of w x l over the CDL devices whose gate is the pin
    expected = {}
    for line in (ROOT / "cells" / name / f"{name}.cdl").read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Mm":
            values = dict(word.split("=") for word in words[6:])
            width, length = (float(values[key].removesuffix("u")) for key in ("w", "l"))
            expected[words[2]] = expected.get(words[2], 0.0) + width * length
    abstract = cell_abstract(name)
    pins = [pin for pin, _ in lef.read_cell(ROOT / "cells" / name / "cell.toml")["pins"]]
    assert sorted(abstract.antenna) == sorted(pins)
    for pin in pins:
        assert abstract.antenna[pin][0] == pytest.approx(expected.get(pin, 0.0), abs=1e-9), pin
