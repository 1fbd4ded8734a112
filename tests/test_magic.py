import pytest
import klayout.db as db

from orc import magic


def painted(cell, layer):
    boxes, current = [], None
    for command in cell.commands:
        if command.startswith("box "):
            current = [float(value[:-2]) for value in command.split()[1:]]
        elif command == f"paint {layer}":
            boxes.append(tuple(current))
    return boxes


def test_empty_box_fails():
    cell = magic.Cell("t", 1.0, 1.0)
    with pytest.raises(magic.MagicError):
        cell.paint("m1", 0.5, 0.0, 0.5, 1.0)


def test_contact_count_and_centring():
    cell = magic.Cell("t", 2.0, 2.0)
    low, high = cell.contact_row("ndc", 0.61, 1.35, 1.0)
    cuts = painted(cell, "ndc")
    assert len(cuts) == 2
    assert cuts[0][0] - 0.61 == pytest.approx(1.35 - cuts[-1][2])
    assert (low, high) == pytest.approx((cuts[0][0] - 0.05, cuts[-1][2] + 0.05))


def test_contact_column_just_fits_and_just_fails():
    cell = magic.Cell("t", 2.0, 2.0)
    cell.contacts("pdc", 1.0, 0.0, 0.30)
    assert len(painted(cell, "pdc")) == 1
    with pytest.raises(magic.MagicError):
        cell.contacts("pdc", 1.0, 0.0, 0.295)


def test_third_contact_needs_its_pitch():
    cell = magic.Cell("t", 2.0, 2.0)
    cell.contact_row("pdc", 0.0, 0.98, 1.0)
    assert len(painted(cell, "pdc")) == 3
    cell = magic.Cell("t", 2.0, 2.0)
    cell.contact_row("pdc", 0.0, 0.975, 1.0)
    assert len(painted(cell, "pdc")) == 2


def test_written_gds_has_boundary_and_no_buried_layer(tmp_path):
    tpl = magic.load_template()
    cell = magic.Cell("writer_case", tpl.cell_width(4), tpl.cell_height(1))
    magic.single_row(cell, tpl)
    gds = cell.write(tmp_path / "writer_case.gds")

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    boundary = top.bbox_per_layer(layout.layer(*tpl.layer("prBoundary")))
    assert (boundary.width() * layout.dbu, boundary.height() * layout.dbu) == pytest.approx((1.92, 3.78))
    for dropped in magic.DROPPED_LAYERS:
        assert layout.find_layer(*dropped) is None
    psd = db.Region(top.begin_shapes_rec(layout.layer(*tpl.layer("pSD"))))
    assert psd.bbox().left * layout.dbu == pytest.approx(-0.07)
    names = {shape.text.string for shape in top.shapes(layout.layer(*tpl.layer("Metal1_text"))).each()}
    assert names == {"VSS", "VDDV"}


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(magic.MagicError):
        magic.magicrc()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(magic.MagicError):
        magic.magicrc()
