import copy
import tomllib

import pytest

from orc import template as tpl


def dump_toml(data):
    """TOML text for a template-shaped dict (tables of scalars and lists)."""
    def value(item):
        if isinstance(item, bool):
            return "true" if item else "false"
        if isinstance(item, str):
            return '"' + item.replace("\\", "\\\\").replace('"', '\\"') + '"'
        if isinstance(item, (int, float)):
            return repr(item)
        if isinstance(item, list):
            return "[" + ", ".join(value(part) for part in item) + "]"
        raise TypeError(item)

    lines = []
    for section, table in data.items():
        lines.append(f"[{section}]")
        lines += [f"{key} = {value(item)}" for key, item in table.items()]
        lines.append("")
    return "\n".join(lines)


def real_data():
    with open(tpl.DEFAULT_PATH, "rb") as handle:
        return tomllib.load(handle)


def write_template(tmp_path, data, name="template.toml"):
    path = tmp_path / name
    path.write_text(dump_toml(data))
    return path


def test_loads_the_row_template():
    template = tpl.load()
    assert template.site_name == "CoreSite"
    assert template.site_width == 0.48 and template.site_height == 3.78
    assert template.layer("Metal1") == (8, 0)
    assert template.layer("prBoundary") == (189, 4)


def test_rails_for_one_and_two_rows():
    template = tpl.load()
    assert template.rails(1) == [("VSS", 0.0), ("VDDV", 3.78)]
    assert template.rails(2) == [("VSS", 0.0), ("VDDV", 3.78), ("VSS", 7.56)]
    with pytest.raises(tpl.TemplateError):
        template.rails(3)


def test_widths_are_whole_sites():
    template = tpl.load()
    assert template.cell_width(7) == 3.36
    assert template.sites(3.36) == 7
    with pytest.raises(tpl.TemplateError):
        template.sites(3.365)
    with pytest.raises(tpl.TemplateError):
        template.cell_width(0)
    assert template.cell_height(2) == 7.56


def test_island_and_track_boxes():
    template = tpl.load()
    assert template.island_box(9.6) == (2.1, 0.39, 7.5, 7.17)
    assert template.vdd_track_box(4.8) == (2.08, 2.4, 2.72, 5.16)
    assert template.vdd_track_box(3.36) == (1.36, 2.4, 2.0, 5.16)
    with pytest.raises(tpl.TemplateError):
        template.island_box(4.2)


def test_box_figures_follow_the_file(tmp_path):
    data = real_data()
    data["island"]["side_margin"] = 2.40
    data["vdd_track"]["width"] = 0.44
    template = tpl.load(write_template(tmp_path, data))
    assert template.island_box(9.6)[0] == 2.4
    assert template.vdd_track_box(4.8)[0] == 2.18


def test_missing_file_fails(tmp_path):
    with pytest.raises(tpl.TemplateError, match="not found"):
        tpl.load(tmp_path / "none.toml")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "template.toml"
    path.write_text("[site\nwidth = 0.48\n")
    with pytest.raises(tpl.TemplateError, match="not valid TOML"):
        tpl.load(path)


@pytest.mark.parametrize("section, key", [
    ("site", "width"), ("island", "side_margin"), ("vdd_track", "y"),
    ("kit_reach", "nwell_bottom"), ("rules", "nwell_space_ptap"), ("layers", "NWell"),
])
def test_missing_key_fails(tmp_path, section, key):
    data = real_data()
    del data[section][key]
    with pytest.raises(tpl.TemplateError, match=f"missing key {section}.{key}"):
        tpl.load(write_template(tmp_path, data))


def test_missing_section_fails(tmp_path):
    data = real_data()
    del data["kit_reach"]
    with pytest.raises(tpl.TemplateError, match=r"missing section \[kit_reach\]"):
        tpl.load(write_template(tmp_path, data))


@pytest.mark.parametrize("section, key, bad", [
    ("site", "width", "wide"),
    ("island", "y", [7.35, 0.21]),
    ("island", "y", [0.21]),
    ("layers", "Metal1", [8]),
    ("double", "rails", [["VSS", 0.0], ["VDDV", 3.78]]),
    ("double", "height", 7.0),
    ("rails", "layer", "Metal9"),
    ("double", "site", "CoreSite"),
    ("double", "site", ""),
    ("double", "site_symmetry", "Z"),
])
def test_bad_value_fails(tmp_path, section, key, bad):
    data = copy.deepcopy(real_data())
    data[section][key] = bad
    with pytest.raises(tpl.TemplateError):
        tpl.load(write_template(tmp_path, data))


def test_sites_by_height():
    template = tpl.load()
    assert template.site_of(1) == "CoreSite"
    assert template.site_of(2) == "CoreSite_2h"
    assert template.double_site == ("CoreSite_2h", 0.48, 7.56, "Y")
    with pytest.raises(tpl.TemplateError):
        template.site_of(3)
