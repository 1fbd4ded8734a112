"""Loader for the row template, tech/template.toml."""

from pathlib import Path

from orc import files

DEFAULT_PATH = Path(__file__).resolve().parent.parent / "tech" / "template.toml"

# keys every reader relies on, with the kind of value expected
SCHEMA = {
    "site": {"name": "str", "width": "num", "height": "num"},
    "rails": {"layer": "str", "width": "num"},
    "ptap": {"activ_y": "pair", "psd_y": "pair", "psd_x_extension": "num"},
    "ntap": {"activ_y": "pair"},
    "nwell": {"y": "pair", "x_extension": "num"},
    "pmos_psd": {"y": "pair", "x_extension": "num"},
    "double": {"height": "num", "rails": "rails", "site": "str", "site_symmetry": "str"},
    "island": {"side_margin": "num", "y": "pair"},
    "vdd_track": {"layer": "str", "pin": "str", "y": "pair", "width": "num", "via2_cuts": "int"},
    "stripe": {"layer": "str", "width": "num"},
    "reserved": {"lowest_layer": "str"},
    "kit_reach": {
        "nwell_side": "num", "psd_side": "num", "nwell_bottom": "num",
        "nwell_top": "num", "psd_top": "num",
    },
    "rules": {
        "nwell_space_other_net": "num", "nwell_space_ndiff": "num",
        "nwell_enclose_pdiff": "num", "nwell_space_ptap": "num",
        "nwell_enclose_ntap": "num",
    },
}

LAYER_NAMES = (
    "Activ", "GatPoly", "Cont", "Metal1", "Metal1_pin", "Metal1_text", "pSD",
    "Via1", "Metal2", "Metal2_pin", "Metal2_text", "Via2", "Metal3", "NWell",
    "prBoundary",
)


class TemplateError(Exception):
    pass


def _is_num(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _kind_ok(kind, value):
    if kind == "str":
        return isinstance(value, str) and value != ""
    if kind == "num":
        return _is_num(value)
    if kind == "int":
        return isinstance(value, int) and not isinstance(value, bool)
    if kind == "pair":
        return (isinstance(value, list) and len(value) == 2
                and all(_is_num(v) for v in value) and value[0] < value[1])
    if kind == "rails":
        return (isinstance(value, list) and len(value) > 0
                and all(isinstance(r, list) and len(r) == 2 and isinstance(r[0], str)
                        and _is_num(r[1]) for r in value))
    raise ValueError(kind)


def snap(value):
    """Round a length in um to the 1 nm database grid."""
    return round(value * 1000) / 1000


def nm(value):
    return round(value * 1000)


class Template:
    def __init__(self, data, path):
        self.data = data
        self.path = Path(path)
        self._validate()

    def _fail(self, message):
        raise TemplateError(f"{self.path}: {message}")

    def _validate(self):
        for section, keys in SCHEMA.items():
            table = self.data.get(section)
            if not isinstance(table, dict):
                self._fail(f"missing section [{section}]")
            for key, kind in keys.items():
                if key not in table:
                    self._fail(f"missing key {section}.{key}")
                if not _kind_ok(kind, table[key]):
                    self._fail(f"bad value for {section}.{key}: {table[key]!r}")

        layers = self.data.get("layers")
        if not isinstance(layers, dict):
            self._fail("missing section [layers]")
        for name in LAYER_NAMES:
            if name not in layers:
                self._fail(f"missing key layers.{name}")
            value = layers[name]
            if not (isinstance(value, list) and len(value) == 2
                    and all(isinstance(v, int) and not isinstance(v, bool) and v >= 0 for v in value)):
                self._fail(f"bad value for layers.{name}: {value!r}")

        if self.site_width <= 0 or self.site_height <= 0:
            self._fail("site size must be positive")
        if nm(self.data["double"]["height"]) != 2 * nm(self.site_height):
            self._fail("double.height is not twice site.height")
        rail_ys = [nm(y) for _, y in self.data["double"]["rails"]]
        if rail_ys != sorted(rail_ys) or rail_ys[0] != 0 or rail_ys[-1] != nm(self.data["double"]["height"]):
            self._fail("double.rails must run upwards from 0 to double.height")
        if self.data["double"]["site"] == self.site_name:
            self._fail("double.site must differ from site.name")
        if not set(self.data["double"]["site_symmetry"].split()) <= {"X", "Y", "R90"}:
            self._fail(f"bad value for double.site_symmetry: {self.data['double']['site_symmetry']!r}")
        for name in (self.data["rails"]["layer"], self.data["vdd_track"]["layer"],
                     self.data["stripe"]["layer"], self.data["reserved"]["lowest_layer"]):
            if name not in layers:
                self._fail(f"layer {name} is not in [layers]")

    # site and widths
    @property
    def site_name(self):
        return self.data["site"]["name"]

    @property
    def site_width(self):
        return self.data["site"]["width"]

    @property
    def site_height(self):
        return self.data["site"]["height"]

    def site_of(self, rows):
        """Name of the site a cell of 1 or 2 rows names in its LEF."""
        self.cell_height(rows)
        return self.site_name if rows == 1 else self.data["double"]["site"]

    @property
    def double_site(self):
        """(name, width, height, symmetry) of the double-height site."""
        double = self.data["double"]
        return double["site"], self.site_width, snap(double["height"]), double["site_symmetry"]

    def cell_width(self, sites):
        if not isinstance(sites, int) or sites < 1:
            raise TemplateError(f"site count must be a positive integer, not {sites!r}")
        return snap(sites * self.site_width)

    def sites(self, width):
        """Site count of a width in um; fails if the width is not whole sites."""
        count, rest = divmod(nm(width), nm(self.site_width))
        if rest or count < 1:
            raise TemplateError(f"width {width} um is not a whole number of {self.site_width} um sites")
        return count

    def cell_height(self, rows):
        if rows not in (1, 2):
            raise TemplateError(f"cells are one or two rows high, not {rows!r}")
        return snap(rows * self.site_height)

    # rails
    def rails(self, rows):
        """(net, y) of every rail, bottom up, for a cell of 1 or 2 rows."""
        height = nm(self.cell_height(rows))
        return [(net, snap(y)) for net, y in self.data["double"]["rails"] if nm(y) <= height]

    @property
    def rail_layer(self):
        return self.data["rails"]["layer"]

    @property
    def rail_width(self):
        return self.data["rails"]["width"]

    # double-height boxes, (x0, y0, x1, y1) in um
    def island_box(self, width):
        margin = self.data["island"]["side_margin"]
        y0, y1 = self.data["island"]["y"]
        x0, x1 = snap(margin), snap(width - margin)
        if x1 <= x0:
            raise TemplateError(f"width {width} um leaves no island between the {margin} um margins")
        return (x0, snap(y0), x1, snap(y1))

    def vdd_track_box(self, width):
        half = self.data["vdd_track"]["width"] / 2
        y0, y1 = self.data["vdd_track"]["y"]
        return (snap(width / 2 - half), snap(y0), snap(width / 2 + half), snap(y1))

    @property
    def vdd_pin(self):
        return self.data["vdd_track"]["pin"]

    @property
    def vdd_track_layer(self):
        return self.data["vdd_track"]["layer"]

    # layers
    def layer(self, name):
        layers = self.data["layers"]
        if name not in layers:
            raise TemplateError(f"{self.path}: no layer {name} in [layers]")
        return tuple(layers[name])

    def section(self, name):
        return self.data[name]


def load(path=None):
    path = Path(path) if path is not None else DEFAULT_PATH
    try:
        data = files.read_toml(path, "template file")
    except files.FileError as error:
        raise TemplateError(str(error)) from None
    return Template(data, path)
