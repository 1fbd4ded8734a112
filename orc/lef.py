"""LEF abstract of a cell from its GDS and its cell description."""

import argparse
import re
import sys
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

from orc import cells, files
from orc import template as tpl

DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}

# routing layers with their pin and text layers, bottom up, and the cuts between them
METALS = (("Metal1", "Metal1_pin", "Metal1_text"), ("Metal2", "Metal2_pin", "Metal2_text"))
CUTS = ("Via1",)
RESERVED = ("Via2", "Metal3")


class LefError(Exception):
    pass


def macro_block(path, macro):
    """The text between a macro's MACRO and END lines in a LEF file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LefError(f"{path}: {error.strerror}") from None
    block = re.search(rf"(?ms)^\s*MACRO\s+{re.escape(macro)}\s*$(.*?)^\s*END\s+{re.escape(macro)}\s*$", text)
    if not block:
        raise LefError(f"{path}: no MACRO {macro}")
    return block[1]


def macro_size(path, macro):
    """(width, height) in um of a macro's SIZE in a LEF file."""
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", macro_block(path, macro), re.M)
    if not size:
        raise LefError(f"{path}: MACRO {macro} has no SIZE")
    return float(size[1]), float(size[2])


def pin_directions(path, macro):
    """{pin: DIRECTION} of a macro's pins in a LEF file."""
    found = {}
    for pin, body in re.findall(r"(?ms)^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$",
                                macro_block(path, macro)):
        direction = re.search(r"^\s*DIRECTION\s+(\w+)\s*;", body, re.M)
        if not direction:
            raise LefError(f"{path}: pin {pin} of MACRO {macro} has no DIRECTION")
        found[pin] = direction[1].upper()
    return found


# cell description

def read_cell(path):
    try:
        data = cells.load(Path(path))
    except cells.CellError as error:
        raise LefError(str(error)) from None
    uses = {supply: "POWER" if kind.endswith("_power") else "GROUND" for supply, kind in data["supplies"].items()}
    pins = [(pin["name"], DIRECTIONS[pin["direction"]]) for pin in data["pin"]]
    return {"name": data["name"], "rows": data["rows"], "supplies": uses, "pins": pins}


# layout

def read_gds(path, cell_name):
    try:
        layout = files.read_gds(path)
    except files.FileError as error:
        raise LefError(str(error)) from None
    if not layout.has_cell(cell_name):
        raise LefError(f"{path}: no cell {cell_name}")
    return layout, layout.cell(cell_name)


def rectangles(region, dbu, where):
    """Integer (x0, y0, x1, y1) rectangles covering a region exactly, sorted."""
    import klayout.db as db

    boxes = []
    for polygon in region.each():
        for part in polygon.decompose_convex(db.Polygon.PO_horizontal):
            if not part.is_box():
                raise LefError(f"{where}: shape {polygon} is not Manhattan")
            box = part.bbox()
            boxes.append((box.left, box.bottom, box.right, box.top))
    return sorted(boxes, key=lambda b: (b[1], b[0], b[3], b[2]))


# antenna areas

CONDUCTORS = ("GatPoly", "Cont", "Metal1", "Via1", "Metal2")


def um2(value):
    """An area in um2 as the kit's LEF gives it, to 0.0001 um2 without trailing zeros."""
    rounded = Decimal(round(value * 1e6)).scaleb(-6).quantize(Decimal("0.0001"), ROUND_HALF_UP)
    return f"{rounded:f}".rstrip("0").rstrip(".")


def antenna_areas(layout, cell, template, pins, where):
    """Gate and diffusion area in um2 on the net of every pin, {pin: (gate, diffusion)}.

    pins maps a pin name to its shapes, {metal: [rect]}. The gate area is GatPoly over
    Activ and the diffusion area is Activ outside GatPoly, both on the pin's net.
    """
    import klayout.db as db

    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name in ("Activ",) + CONDUCTORS:
        layer, datatype = template.layer(name)
        layers[name] = extractor.make_polygon_layer(layout.layer(layer, datatype), name)

    # the channel joins its gate, and source and drain are split by it
    layers["channel"] = layers["Activ"] & layers["GatPoly"]
    layers["diffusion"] = layers["Activ"] - layers["GatPoly"]
    for name in ("channel", "diffusion"):
        extractor.register(layers[name], name)
    for name in CONDUCTORS + ("channel", "diffusion"):
        extractor.connect(layers[name])
    stack = (("channel", "GatPoly"), ("diffusion", "Cont"), ("GatPoly", "Cont"), ("Cont", "Metal1"),
             ("Metal1", "Via1"), ("Via1", "Metal2"))
    for lower, upper in stack:
        extractor.connect(layers[lower], layers[upper])
    extractor.extract_netlist()

    dbu = layout.dbu
    areas = {}
    for pin, shapes in pins.items():
        nets = {}
        for metal, rects in shapes.items():
            for x0, y0, x1, y1 in rects:
                net = extractor.probe_net(layers[metal], db.Point((x0 + x1) // 2, (y0 + y1) // 2))
                if net is None:
                    raise LefError(f"{where}: no net found under pin {pin} on {metal}")
                nets[net.circuit().name, net.cluster_id] = net
        found = []
        for kind in ("channel", "diffusion"):
            area = sum(extractor.shapes_of_net(net, layers[kind], True).area() for net in nets.values())
            found.append(area * dbu * dbu)
        if not any(found):
            raise LefError(f"{where}: pin {pin} reaches no gate and no diffusion")
        for kind, value in zip(("gate", "diffusion"), found):
            if value and um2(value) == "0":
                raise LefError(f"{where}: {kind} area of pin {pin} is {value:.6f} um2, "
                               "which rounds to 0 in the LEF")
        areas[pin] = tuple(found)
    return areas


class Abstract:
    """Pins and obstructions of one cell, in database units."""

    def __init__(self, name, width, height, dbu):
        self.name = name
        self.width = width
        self.height = height
        self.dbu = dbu
        self.pins = []      # (name, direction, use, shape, {layer: [rect]})
        self.obstructions = {}
        self.antenna = {}   # signal pin -> (gate, diffusion) in um2

    def um(self, value):
        nanometres = value * self.dbu * 1000
        if abs(nanometres - round(nanometres)) > 1e-6:
            raise LefError(f"{self.name}: coordinate {value * self.dbu} um is off the 1 nm grid")
        return f"{round(nanometres) / 1000:.3f}"


def extract(layout, cell, description, template, where):
    import klayout.db as db

    dbu = layout.dbu

    def spot(box):
        return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f})"

    def index(name):
        layer, datatype = template.layer(name)
        return layout.layer(layer, datatype)

    for name in RESERVED:
        if not db.Region(cell.begin_shapes_rec(index(name))).is_empty():
            raise LefError(f"{where}: the cell draws on {name}, which is reserved for the block")

    # size
    boundary = [shape for shape in cell.shapes(index("prBoundary")).each() if not shape.is_text()]
    if not boundary:
        raise LefError(f"{where}: no prBoundary in {cell.name}")
    if len(boundary) > 1 or not boundary[0].is_box():
        raise LefError(f"{where}: the prBoundary of {cell.name} is not one box")
    box = boundary[0].box
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{where}: the prBoundary of {cell.name} does not start at the origin")
    width, height = box.right * dbu, box.top * dbu
    try:
        template.sites(width)
    except tpl.TemplateError as error:
        raise LefError(f"{where}: {error}") from None
    rows_height = template.cell_height(description["rows"])
    if tpl.nm(height) != tpl.nm(rows_height):
        raise LefError(f"{where}: height {height:.3f} um, but {description['rows']} rows are {rows_height} um")
    abstract = Abstract(cell.name, box.right, box.top, dbu)

    # labels and the metal under them
    ports = {}          # pin name -> {metal: set of component indexes}
    merged = {}         # metal -> (component polygons, {component index: pin name})
    for metal, pin_layer, text_layer in METALS:
        components = list(db.Region(cell.begin_shapes_rec(index(metal))).merged().each())
        pin_boxes = [shape.bbox() for shape in cell.shapes(index(pin_layer)).each() if not shape.is_text()]
        texts = []
        for layer in (text_layer, pin_layer):
            for shape in cell.shapes(index(layer)).each():
                if shape.is_text():
                    point = shape.text.trans.disp
                    texts.append((shape.text.string, db.Point(point.x, point.y)))

        metal_region = db.Region(components)
        for pin_box in pin_boxes:
            if not (db.Region(pin_box) - metal_region).is_empty():
                raise LefError(f"{where}: pin shape {spot(pin_box)} on {metal} is not covered by {metal}")
            if not any(pin_box.contains(point) for _, point in texts):
                raise LefError(f"{where}: pin shape {spot(pin_box)} on {metal} has no label")

        owner = {}
        for text, point in sorted(texts, key=lambda item: (item[0], item[1].x, item[1].y)):
            hits = [number for number, polygon in enumerate(components) if polygon.inside(point)]
            if not hits:
                raise LefError(f"{where}: label {text} at ({point.x * dbu:.3f}, {point.y * dbu:.3f}) is on no {metal}")
            if not any(pin_box.contains(point) for pin_box in pin_boxes):
                continue
            for number in hits:
                if owner.setdefault(number, text) != text:
                    raise LefError(f"{where}: labels {owner[number]} and {text} are on one {metal} shape")
                ports.setdefault(text, {}).setdefault(metal, set()).add(number)
        merged[metal] = (components, owner)

    # pins against the cell description
    expected = [pin for pin, _ in description["pins"]] + list(description["supplies"])
    for text in sorted(ports):
        if text not in expected:
            raise LefError(f"{where}: label {text} is no pin or supply of the cell description")
    for pin in expected:
        if pin not in ports:
            raise LefError(f"{where}: {pin} of the cell description has no pin label in the layout")

    def geometry(metal, numbers):
        components = merged[metal][0]
        region = db.Region([components[number] for number in sorted(numbers)])
        return rectangles(region, dbu, where)

    entries = [(pin, direction, "SIGNAL") for pin, direction in description["pins"]]
    entries += [(supply, "INOUT", use) for supply, use in description["supplies"].items()]
    for pin, direction, use in entries:
        shapes = {metal: geometry(metal, numbers) for metal, numbers in ports[pin].items()}
        shape = "ABUTMENT" if use != "SIGNAL" and template.rail_layer in shapes else None
        abstract.pins.append((pin, direction, use, shape, shapes))

    # everything else blocks
    for metal, _, _ in METALS:
        components, owner = merged[metal]
        numbers = [number for number in range(len(components)) if number not in owner]
        if numbers:
            abstract.obstructions[metal] = geometry(metal, numbers)
    for cut in CUTS:
        region = db.Region(cell.begin_shapes_rec(index(cut))).merged()
        if not region.is_empty():
            abstract.obstructions[cut] = rectangles(region, dbu, where)

    signals = {pin: shapes for pin, _, use, _, shapes in abstract.pins if use == "SIGNAL"}
    abstract.antenna = antenna_areas(layout, cell, template, signals, where)
    return abstract


# writer

LAYER_ORDER = ("Metal1", "Via1", "Metal2")


def format_macro(abstract, site):
    um = abstract.um
    name = abstract.name
    lines = [
        f"# Generated by orc.lef from the layout and cell description of {name}; do not edit.",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {um(abstract.width)} BY {um(abstract.height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {site} ;",
    ]

    def layers(shapes, indent):
        out = []
        for layer in sorted(shapes, key=LAYER_ORDER.index):
            out.append(f"{indent}LAYER {layer} ;")
            for x0, y0, x1, y1 in shapes[layer]:
                out.append(f"{indent}  RECT {um(x0)} {um(y0)} {um(x1)} {um(y1)} ;")
        return out

    for pin, direction, use, shape, shapes in abstract.pins:
        lines += [f"  PIN {pin}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if shape:
            lines.append(f"    SHAPE {shape} ;")
        if pin in abstract.antenna:
            gate, diffusion = abstract.antenna[pin]
            metals = sorted(shapes, key=LAYER_ORDER.index)
            if diffusion:
                lines += [f"    ANTENNADIFFAREA {um2(diffusion)} LAYER {metal} ;" for metal in metals]
            if gate:
                lines.append("    ANTENNAMODEL OXIDE1 ;")
                lines += [f"      ANTENNAGATEAREA {um2(gate)} LAYER {metal} ;" for metal in metals]
        lines.append("    PORT")
        lines += layers(shapes, "      ")
        lines += ["    END", f"  END {pin}"]
    if abstract.obstructions:
        lines.append("  OBS")
        lines += layers(abstract.obstructions, "    ")
        lines.append("  END")
    lines += [f"END {name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def format_sites(template):
    """The LEF of the library's own site, which double-height cells name."""
    name, width, height, symmetry = template.double_site
    lines = [
        "# Generated by orc.lef from tech/template.toml; do not edit.",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"SITE {name}",
        "  CLASS CORE ;",
        f"  SYMMETRY {symmetry} ;",
        f"  SIZE {width:.3f} BY {height:.3f} ;",
        f"END {name}",
        "",
        "END LIBRARY",
    ]
    return "\n".join(lines) + "\n"


def build(gds, cell_path, template_path=None):
    template = tpl.load(template_path)
    description = read_cell(cell_path)
    layout, cell = read_gds(gds, description["name"])
    abstract = extract(layout, cell, description, template, str(gds))
    return format_macro(abstract, template.site_of(description["rows"]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m orc.lef")
    parser.add_argument("--gds")
    parser.add_argument("--cell", help="cells/NAME/cell.toml")
    parser.add_argument("--sites", action="store_true", help="write the site LEF instead of a cell's")
    parser.add_argument("--out", required=True)
    parser.add_argument("--template", help="row template, by default tech/template.toml")
    args = parser.parse_args(argv)
    if args.sites == bool(args.gds or args.cell) or (not args.sites and not (args.gds and args.cell)):
        parser.error("give either --sites or both --gds and --cell")
    try:
        if args.sites:
            text = format_sites(tpl.load(args.template))
        else:
            text = build(args.gds, args.cell, args.template)
    except (LefError, tpl.TemplateError) as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    files.write(args.out, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
