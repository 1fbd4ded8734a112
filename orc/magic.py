"""Magic Tcl writer for the library's layouts."""

import argparse
import pathlib
import subprocess
import sys

from orc import files, template

ROOT = pathlib.Path(__file__).resolve().parent.parent

# kit rules the drawing helpers use
CONT = 0.16
CONT_PITCH = 0.34
CONT_ACTIV_ENCLOSURE = 0.07
CONT_POLY_ENCLOSURE = 0.07
CONT_GATE_SPACE = 0.11
M1_CONT_EXTENSION = 0.05
VIA1_TILE = 0.20
VIA1_METAL_EXTENSION = 0.05
VIA2_TILE = 0.20

# Magic's gdsii style draws nBuLay (32/0) under every NWell that holds an ntap
# and the Substrate marker (40/0) over every ptap. The kit's cells carry
# neither, and Magic reads a narrow nBuLay back as a pnpMPA, so the writer
# deletes both from the GDS it keeps.
DROPPED_LAYERS = ((32, 0), (40, 0))


class MagicError(RuntimeError):
    pass


def magicrc():
    try:
        kit = files.kit()
    except files.FileError as error:
        raise MagicError(str(error)) from None
    path = kit / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not path.is_file():
        raise MagicError(f"no Magic set-up for ihp-sg13g2 under PDK_ROOT: {path}")
    return path


def load_template(path=None):
    return template.load(path)


def um(value):
    return f"{round(value, 4):g}um"


class Cell:
    """A cell drawn as a list of Magic paint, erase and label commands."""

    def __init__(self, name, width, height):
        self.name = name
        self.width = width
        self.height = height
        self.commands = []
        self.mask_hints = {}
        self.labels = []

    # primitives

    def paint(self, layer, x1, y1, x2, y2):
        if x2 <= x1 or y2 <= y1:
            raise MagicError(f"{self.name}: empty {layer} box {x1} {y1} {x2} {y2}")
        self.commands.append(f"box {um(x1)} {um(y1)} {um(x2)} {um(y2)}")
        self.commands.append(f"paint {layer}")

    def erase(self, layer, x1, y1, x2, y2):
        self.commands.append(f"box {um(x1)} {um(y1)} {um(x2)} {um(y2)}")
        self.commands.append(f"erase {layer}")

    def hint(self, mask, x1, y1, x2, y2):
        """Adds a rectangle to a generated mask layer (Magic's MASKHINTS_ property)."""
        self.mask_hints.setdefault(mask, []).append((x1, y1, x2, y2))

    def label(self, name, layer, x1, y1, x2, y2, use="signal", direction="input"):
        self.labels.append((name, layer, x1, y1, x2, y2, use, direction))

    # contacts

    def contacts(self, kind, x, y1, y2, metal=True):
        """A column of diffusion contacts centred at x, filling y1..y2 of the diffusion."""
        return self._contact_line(kind, y1, y2, x, vertical=True, metal=metal)

    def contact_row(self, kind, x1, x2, y, metal=True):
        """A row of diffusion contacts centred at y, filling x1..x2 of the diffusion."""
        return self._contact_line(kind, x1, x2, y, vertical=False, metal=metal)

    def _contact_line(self, kind, low, high, centre, vertical, metal):
        span = high - low - 2 * CONT_ACTIV_ENCLOSURE
        if span < CONT - 1e-6:
            raise MagicError(f"{self.name}: no room for a {kind} contact between {low} and {high}")
        count = int((span - CONT) / CONT_PITCH + 1e-6) + 1
        first = (low + high) / 2 - ((count - 1) * CONT_PITCH + CONT) / 2
        last = first + (count - 1) * CONT_PITCH + CONT

        def box(layer, a, b):
            if vertical:
                self.paint(layer, centre - CONT / 2, a, centre + CONT / 2, b)
            else:
                self.paint(layer, a, centre - CONT / 2, b, centre + CONT / 2)

        for index in range(count):
            box(kind, first + index * CONT_PITCH, first + index * CONT_PITCH + CONT)
        if metal:
            box("m1", first - M1_CONT_EXTENSION, last + M1_CONT_EXTENSION)
        return first - M1_CONT_EXTENSION, last + M1_CONT_EXTENSION

    def poly_contact(self, x, y, pad_x=0.0, pad_y=0.0):
        """A poly contact centred at (x, y), with its poly landing and a Metal1 pad."""
        half = CONT / 2
        self.paint("poly", x - half - CONT_POLY_ENCLOSURE, y - half - CONT_POLY_ENCLOSURE,
                   x + half + CONT_POLY_ENCLOSURE, y + half + CONT_POLY_ENCLOSURE)
        self.paint("pc", x - half, y - half, x + half, y + half)
        self.paint("m1", x - half - pad_x, y - half - M1_CONT_EXTENSION - pad_y,
                   x + half + pad_x, y + half + M1_CONT_EXTENSION + pad_y)

    def via1(self, x, y, horizontal=True):
        """One Via1 cut centred at (x, y); the metals extend along the given direction."""
        half = VIA1_TILE / 2
        ext_x = VIA1_METAL_EXTENSION if horizontal else 0.0
        ext_y = 0.0 if horizontal else VIA1_METAL_EXTENSION
        self.paint("m1", x - half - ext_x, y - half - ext_y, x + half + ext_x, y + half + ext_y)
        self.paint("m2", x - half - ext_x, y - half - ext_y, x + half + ext_x, y + half + ext_y)
        self.paint("via1", x - half, y - half, x + half, y + half)

    # output

    def tcl(self, gds):
        lines = ["drc off", "snap internal", f"load {self.name} -silent", "select top cell",
                 "erase *"]
        lines += self.commands
        for mask, boxes in sorted(self.mask_hints.items()):
            values = " ".join(f"{round(v, 4):g}" for box in boxes for v in box)
            lines.append(f"property MASKHINTS_{mask} \"{values}\"")
        for name, layer, x1, y1, x2, y2, use, direction in self.labels:
            lines.append(f"box {um(x1)} {um(y1)} {um(x2)} {um(y2)}")
            lines.append(f"label {name} FreeSans 0.1um 0 0 0 c {layer}")
            lines.append("port make")
            lines.append(f"port use {use}")
            lines.append(f"port class {direction}")
        lines.append(f"box 0um 0um {um(self.width)} {um(self.height)}")
        lines.append("property FIXED_BBOX [box values]")
        lines.append("select top cell")
        lines.append(f"gds write {gds}")
        lines.append("quit -noprompt")
        return "\n".join(lines) + "\n"

    def write(self, gds):
        gds = pathlib.Path(gds).resolve()
        work = ROOT / "build" / "magic" / self.name
        work.mkdir(parents=True, exist_ok=True)
        gds.parent.mkdir(parents=True, exist_ok=True)
        if gds.exists():
            gds.unlink()
        script = work / f"{self.name}.tcl"
        script.write_text(self.tcl(gds))
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)],
            cwd=work, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
        (work / "magic.out").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or not gds.is_file():
            raise MagicError(f"{self.name}: Magic did not write {gds}; see {work / 'magic.out'}")
        problems = [line for line in result.stdout.splitlines() if "problems occurred" in line]
        if problems:
            raise MagicError(f"{self.name}: Magic reported a problem while writing GDS: {problems[0]}")
        drop_layers(gds)
        return gds


def drop_layers(gds):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    for layer, datatype in DROPPED_LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is not None:
            layout.delete_layer(index)
    layout.write(str(gds))


# row furniture

TAP_CONT_X = 0.16


def rail(cell, tpl, name, y, use):
    half = tpl.rail_width / 2
    cell.paint("m1", 0.0, y - half, cell.width, y + half)
    cell.label(name, "m1", 0.0, y - half, cell.width, y + half, use=use, direction="inout")


def tap_contacts(cell, tpl, kind, y):
    """Tap contacts on the site pitch along a rail line."""
    pitch = tpl.site_width
    for index in range(tpl.sites(cell.width)):
        x = index * pitch + TAP_CONT_X
        cell.paint(kind, x, y - CONT / 2, x + CONT, y + CONT / 2)


def ptap(cell, tpl, y):
    taps = tpl.section("ptap")
    low, high = taps["activ_y"]
    cell.paint("ptap", 0.0, y + low, cell.width, y + high)
    tap_contacts(cell, tpl, "ptapc", y)
    ext = taps["psd_x_extension"]
    low, high = taps["psd_y"]
    cell.hint("PSD", -ext, y + low, cell.width + ext, y + high)


RAIL_USE = {"VSS": "ground", "VDDV": "power"}


def rails(cell, tpl, rows):
    for name, y in tpl.rails(rows):
        rail(cell, tpl, name, y, RAIL_USE[name])
        if name == "VSS":
            ptap(cell, tpl, y)


def double_row(cell, tpl):
    """Rails and taps of a two-row cell: VSS, VDDV and VSS; the VDDV rail has no tap."""
    rails(cell, tpl, 2)


def vdd_track(cell, tpl):
    """The Metal2 VDD track at the middle of a two-row cell; returns its box."""
    box = tpl.vdd_track_box(cell.width)
    cell.paint("m2", *box)
    cell.label(tpl.vdd_pin, "m2", *box, use="power", direction="inout")
    return box


def island_box(cell, tpl):
    return tpl.island_box(cell.width)


def single_row(cell, tpl):
    """Rails, taps, NWell and the PMOS pSD band of a one-row cell on VDDV and VSS."""
    rails(cell, tpl, 1)
    height = tpl.site_height
    low, high = tpl.section("ntap")["activ_y"]
    cell.paint("ntap", 0.0, low, cell.width, high)
    tap_contacts(cell, tpl, "ntapc", height)
    nwell = tpl.section("nwell")
    cell.paint("nwell", -nwell["x_extension"], nwell["y"][0], cell.width + nwell["x_extension"], nwell["y"][1])
    psd = tpl.section("pmos_psd")
    cell.hint("PSD", -psd["x_extension"], psd["y"][0], cell.width + psd["x_extension"], psd["y"][1])


def main(build):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    try:
        build().write(args.out)
    except MagicError as error:
        sys.exit(f"layout: {error}")
