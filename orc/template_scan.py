"""Scan of the kit's cells against the row template's well limits."""

import argparse
import sys

from orc import files
from orc import template as tpl
from orc.template import nm

# below $PDK_ROOT
KIT_GDS = f"{files.KIT}/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"

# measures, named as in [kit_reach]
MEASURES = (
    ("nwell_side", "NWell past a side edge"),
    ("psd_side", "pSD past a side edge, ptap band excluded"),
    ("nwell_bottom", "lowest NWell above the VSS line"),
    ("nwell_top", "highest NWell above the VSS line"),
    ("psd_top", "highest pSD above the VSS line"),
)


class ScanError(Exception):
    pass


def default_gds():
    try:
        kit = files.kit()
    except files.FileError as error:
        raise ScanError(f"{error} and no --gds was given") from None
    return kit.parent / KIT_GDS


def read_layout(path):
    try:
        return files.read_gds(path)
    except files.FileError as error:
        raise ScanError(str(error)) from None


def measure_cell(layout, cell, layers, band):
    """Reaches of one cell in nm, relative to its prBoundary; a measure is left out where its layer is absent."""
    import klayout.db as db

    boundary = cell.bbox_per_layer(layers["prBoundary"])
    nwell = db.Region(cell.begin_shapes_rec(layers["NWell"])).merged()
    psd = db.Region(cell.begin_shapes_rec(layers["pSD"])).merged()

    def to_nm(value):
        return round(value * layout.dbu * 1000)

    # The ptap pSD under the VSS rail is a row-wide band, so only pSD outside it counts for the side reach.
    band_low, band_high = (round(y / (layout.dbu * 1000)) for y in band)
    wide = boundary.width() + 10 * boundary.height()
    band_box = db.Box(boundary.left - wide, boundary.bottom + band_low,
                      boundary.right + wide, boundary.bottom + band_high)
    psd_off_band = psd - db.Region(band_box)

    result = {}
    if not nwell.is_empty():
        box = nwell.bbox()
        result["nwell_side"] = to_nm(max(boundary.left - box.left, box.right - boundary.right))
        result["nwell_bottom"] = to_nm(box.bottom - boundary.bottom)
        result["nwell_top"] = to_nm(box.top - boundary.bottom)
    if not psd_off_band.is_empty():
        box = psd_off_band.bbox()
        result["psd_side"] = to_nm(max(boundary.left - box.left, box.right - boundary.right))
    band_psd = psd & db.Region(band_box)
    if not band_psd.is_empty():
        box = band_psd.bbox()
        result["band_side"] = to_nm(max(boundary.left - box.left, box.right - boundary.right))
    if not psd.is_empty():
        result["psd_top"] = to_nm(psd.bbox().top - boundary.bottom)
    return result


def scan_kit(layout, template):
    """Measures every cell with a prBoundary; returns {cell name: {measure: nm}}."""
    layers = {}
    for name in ("prBoundary", "NWell", "pSD"):
        layer, datatype = template.layer(name)
        layers[name] = layout.layer(layer, datatype)
    band = tuple(nm(y) for y in template.section("ptap")["psd_y"])

    cells = {}
    for cell in layout.each_cell():
        if cell.shapes(layers["prBoundary"]).is_empty():
            continue
        cells[cell.name] = measure_cell(layout, cell, layers, band)
    if not cells:
        raise ScanError("no kit cells (no cell has a prBoundary)")
    for key in ("nwell_side", "nwell_top", "psd_top"):
        if not any(key in values for values in cells.values()):
            raise ScanError(f"no kit cell has the layer that {key} measures")
    return cells


def worst(cells, key):
    """(cell, nm) with the greatest value of a measure, or the least for nwell_bottom; ties go to the first name."""
    found = [(values[key], name) for name, values in cells.items() if key in values]
    if not found:
        return None
    if key == "nwell_bottom":
        value, name = min(found)
    else:
        value, name = min(found, key=lambda item: (-item[0], item[1]))
    return name, value


def offences(cells, template):
    """One line per kit cell that reaches past [kit_reach]."""
    limits = {key: nm(value) for key, value in template.section("kit_reach").items()}
    lines = []
    for name in sorted(cells):
        values = cells[name]
        faults = []
        for key, _ in MEASURES:
            if key not in values:
                continue
            value, limit = values[key], limits[key]
            if key == "nwell_bottom":
                if value < limit:
                    faults.append(f"{key} {value / 1000:.3f} um below {limit / 1000:.3f}")
            elif value > limit:
                faults.append(f"{key} {value / 1000:.3f} um above {limit / 1000:.3f}")
        if faults:
            lines.append(f"{name}: " + ", ".join(faults))
    return lines


def template_faults(template):
    """Lines for every way the island no longer keeps its spacing from the allowed reaches."""
    reach = {key: nm(value) for key, value in template.section("kit_reach").items()}
    rules = {key: nm(value) for key, value in template.section("rules").items()}
    island = template.section("island")
    margin = nm(island["side_margin"])
    low, high = (nm(y) for y in island["y"])
    height = nm(template.section("double")["height"])
    activ_low, activ_high = (nm(y) for y in template.section("ptap")["activ_y"])
    space = rules["nwell_space_other_net"]
    ptap_space = rules["nwell_space_ptap"]

    checks = [
        ("island side margin less kit NWell side reach", margin - reach["nwell_side"], space, "NW.b1"),
        ("island bottom to a flipped kit row's NWell below", low + reach["nwell_bottom"], space, "NW.b1"),
        ("island top to a flipped kit row's NWell above", height - high + reach["nwell_bottom"], space, "NW.b1"),
        ("island bottom to the ptap Activ of the bottom VSS rail", low - activ_high, ptap_space, "NW.f"),
        ("island top to the ptap Activ of the top VSS rail", height + activ_low - high, ptap_space, "NW.f"),
    ]
    return [f"template: {what} is {value / 1000:.3f} um, under {rule} {limit / 1000:.3f} um"
            for what, value, limit, rule in checks if value < limit]


def run(gds, template_path, out=sys.stdout):
    try:
        template = tpl.load(template_path)
        layout = read_layout(gds if gds is not None else default_gds())
        cells = scan_kit(layout, template)
    except (tpl.TemplateError, ScanError) as error:
        print(f"template_scan: {error}", file=out)
        return 1

    print(f"template_scan: {len(cells)} kit cells", file=out)
    for key, description in MEASURES + (("band_side", "ptap pSD band past a side edge, not judged"),):
        found = worst(cells, key)
        if found:
            name, value = found
            ties = sum(1 for values in cells.values() if values.get(key) == value) - 1
            more = f", {ties} more at that value" if ties else ""
            print(f"worst {key}: {name} {value / 1000:.3f} um ({description}{more})", file=out)

    failures = offences(cells, template) + template_faults(template)
    for line in failures:
        print(f"FAIL {line}", file=out)
    print("template_scan: " + ("fail" if failures else "pass"), file=out)
    return 1 if failures else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m orc.template_scan")
    parser.add_argument("--gds", help="kit GDS, by default the sg13g2_stdcell GDS under $PDK_ROOT")
    parser.add_argument("--template", help="row template, by default tech/template.toml")
    args = parser.parse_args(argv)
    return run(args.gds, args.template)


if __name__ == "__main__":
    sys.exit(main())
