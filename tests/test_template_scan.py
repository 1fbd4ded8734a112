import io
import os
from pathlib import Path

import klayout.db as db
import pytest

from orc import template as tpl
from orc import template_scan as scan
from test_template import real_data, write_template

KIT = dict(width=2.40, nwell_x=(-0.24, 0.24), nwell_y=(1.75, 4.17),
           psd_x=(-0.07, 0.07), psd_y=(1.76, 3.60), band_x=(-0.07, 0.07))


def kit_like_gds(path, cells, boundary=True):
    """A GDS of kit-like cells; each entry overrides KIT. x pairs are reaches past the left and right edges."""
    layout = db.Layout()
    layout.dbu = 0.001
    boundary_layer = layout.layer(189, 4)
    nwell = layout.layer(31, 0)
    psd = layout.layer(14, 0)
    for name, changes in cells.items():
        shape = dict(KIT, **changes)
        cell = layout.create_cell(name)
        width = shape["width"]
        if boundary:
            cell.shapes(boundary_layer).insert(db.DBox(0, 0, width, 3.78))
        left, right = shape["nwell_x"]
        cell.shapes(nwell).insert(db.DBox(-left, shape["nwell_y"][0], width + right, shape["nwell_y"][1]))
        left, right = shape["psd_x"]
        cell.shapes(psd).insert(db.DBox(-left, shape["psd_y"][0], width + right, shape["psd_y"][1]))
        left, right = shape["band_x"]
        cell.shapes(psd).insert(db.DBox(-left, -0.18, width + right, 0.18))
    layout.write(str(path))
    return path


@pytest.fixture
def good_template(tmp_path):
    # The island is kept off the ptap Activ here, so only the kit cells decide the result.
    data = real_data()
    data["island"]["y"] = [0.39, 7.17]
    return write_template(tmp_path, data, "good_template.toml")


def run(gds, template):
    out = io.StringIO()
    code = scan.run(str(gds) if gds else None, str(template) if template else None, out=out)
    return code, out.getvalue()


def test_kit_like_cell_passes(tmp_path, good_template):
    code, text = run(kit_like_gds(tmp_path / "kit.gds", {"cell_a": {}}), good_template)
    assert code == 0, text
    assert "template_scan: pass" in text


@pytest.mark.parametrize("changes, key", [
    ({"nwell_x": (0.305, 0.24)}, "nwell_side"),
    ({"nwell_x": (0.24, 0.305)}, "nwell_side"),
    ({"psd_x": (0.305, 0.07)}, "psd_side"),
    ({"psd_x": (0.07, 0.305)}, "psd_side"),
    ({"nwell_y": (1.590, 4.17)}, "nwell_bottom"),
    ({"nwell_y": (1.75, 4.175)}, "nwell_top"),
    ({"psd_y": (1.76, 3.605)}, "psd_top"),
])
def test_just_past_a_limit_fails(tmp_path, good_template, changes, key):
    code, text = run(kit_like_gds(tmp_path / "kit.gds", {"cell_ok": {}, "cell_far": changes}), good_template)
    assert code == 1
    fails = [line for line in text.splitlines() if line.startswith("FAIL")]
    assert len(fails) == 1 and fails[0].startswith(f"FAIL cell_far: {key} ")


@pytest.mark.parametrize("changes", [
    {"nwell_x": (0.30, 0.30)},
    {"psd_x": (0.30, 0.30)},
    {"nwell_y": (1.595, 4.17)},
    {"psd_y": (1.60, 3.60)},
])
def test_at_a_limit_passes(tmp_path, good_template, changes):
    code, text = run(kit_like_gds(tmp_path / "kit.gds", {"cell_edge": changes}), good_template)
    assert code == 0, text


def test_ptap_band_is_not_judged_on_its_side_reach(tmp_path, good_template):
    code, text = run(kit_like_gds(tmp_path / "kit.gds", {"cell_band": {"band_x": (0.5, 0.5)}}), good_template)
    assert code == 0, text
    assert "worst band_side: cell_band 0.500 um" in text


@pytest.mark.parametrize("order", [("cell_b", "cell_c"), ("cell_c", "cell_b")])
def test_worst_cell_is_picked_in_either_order(tmp_path, good_template, order):
    shapes = {
        "cell_b": {"nwell_x": (0.25, 0.24), "psd_x": (0.07, 0.12), "nwell_y": (1.70, 4.17), "psd_y": (1.76, 3.50)},
        "cell_c": {"nwell_x": (0.24, 0.29), "psd_x": (0.10, 0.07), "nwell_y": (1.65, 4.10), "psd_y": (1.76, 3.55)},
    }
    code, text = run(kit_like_gds(tmp_path / "kit.gds", {name: shapes[name] for name in order}), good_template)
    assert code == 0, text
    assert "worst nwell_side: cell_c 0.290 um" in text
    assert "worst psd_side: cell_b 0.120 um" in text
    assert "worst nwell_bottom: cell_c 1.650 um" in text
    assert "worst nwell_top: cell_b 4.170 um" in text
    assert "worst psd_top: cell_c 3.550 um" in text


def test_missing_gds_fails(tmp_path, good_template):
    code, text = run(tmp_path / "none.gds", good_template)
    assert code == 1 and "not found" in text


def test_garbled_gds_fails(tmp_path, good_template):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a library")
    code, text = run(path, good_template)
    assert code == 1 and "unreadable GDS" in text


def test_gds_without_kit_cells_fails(tmp_path, good_template):
    code, text = run(kit_like_gds(tmp_path / "kit.gds", {"cell_a": {}}, boundary=False), good_template)
    assert code == 1 and "no kit cells" in text


def test_garbled_template_fails(tmp_path):
    path = tmp_path / "template.toml"
    path.write_text("[island\n")
    code, text = run(kit_like_gds(tmp_path / "kit.gds", {"cell_a": {}}), path)
    assert code == 1 and "not valid TOML" in text


def test_template_without_kit_reach_fails(tmp_path):
    data = real_data()
    del data["kit_reach"]["psd_side"]
    code, text = run(kit_like_gds(tmp_path / "kit.gds", {"cell_a": {}}), write_template(tmp_path, data))
    assert code == 1 and "missing key kit_reach.psd_side" in text


# template spacing, each just past and at its limit

def faults_for(changes):
    data = real_data()
    data["island"]["y"] = [0.39, 7.17]
    for (section, key), value in changes.items():
        data[section][key] = value
    return scan.template_faults(tpl.Template(data, "template.toml"))


@pytest.mark.parametrize("changes, rule", [
    ({("island", "side_margin"): 2.095}, "side margin"),
    ({("kit_reach", "nwell_side"): 0.305}, "side margin"),
    ({("kit_reach", "nwell_bottom"): 1.405, ("island", "y"): [0.39, 7.16]}, "island bottom to a flipped"),
    ({("kit_reach", "nwell_bottom"): 1.405, ("island", "y"): [0.40, 7.17]}, "island top to a flipped"),
    ({("island", "y"): [0.385, 7.17]}, "island bottom to the ptap"),
    ({("island", "y"): [0.39, 7.175]}, "island top to the ptap"),
])
def test_template_just_past_a_spacing_fails(changes, rule):
    faults = faults_for(changes)
    assert len(faults) == 1 and rule in faults[0], faults


@pytest.mark.parametrize("changes", [
    {},
    {("island", "side_margin"): 2.10},
    {("kit_reach", "nwell_bottom"): 1.41},
])
def test_template_at_a_spacing_passes(changes):
    assert faults_for(changes) == []


# the kit itself

def kit_gds():
    return Path(os.environ["PDK_ROOT"]) / scan.KIT_GDS


def test_kit_scan_passes():
    code, text = run(kit_gds(), None)
    assert code == 0, text


def test_kit_cells_stay_within_the_template_reach():
    template = tpl.load()
    cells = scan.scan_kit(scan.read_layout(kit_gds()), template)
    assert len(cells) == 84
    assert scan.offences(cells, template) == []
    # reaches quoted in the architecture for the cells that set the margins
    assert cells["sg13g2_o21ai_1"]["nwell_side"] == 290
    assert cells["sg13g2_nor2b_1"]["nwell_side"] == 270
    assert cells["sg13g2_nor2b_2"]["nwell_side"] == 270
    assert cells["sg13g2_dlhq_1"]["nwell_side"] == 300
    assert cells["sg13g2_slgcp_1"]["nwell_side"] == 300
    assert cells["sg13g2_dlhq_1"]["nwell_bottom"] == 1595
    assert scan.worst(cells, "nwell_side") == ("sg13g2_dlhq_1", 300)
    assert scan.worst(cells, "nwell_bottom") == ("sg13g2_dlhq_1", 1595)
