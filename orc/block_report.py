"""Short report of the SAR control block from its routed database, with second measurements."""

import argparse
import re
import subprocess
import sys
import tempfile
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from orc import files
from orc import template as tpl
from orc import openroad

ROOT = Path(__file__).resolve().parent.parent
CELLS_CONFIG = ROOT / "signoff" / "cells.toml"
BLOCK_CONFIG = ROOT / "blocks" / "sar_ctrl" / "config.mk"
TRACK_VIA = "orc_via2_track"
SUPPLIES = {"POWER", "GROUND"}
PLACED = {"PLACED", "FIRM", "LOCKED", "COVER"}
UNPLACED = {"NONE", "UNPLACED"}

# second measurements: percentage points of utilisation, share of the flow's wire length
UTILISATION_POINTS = 1.0
WIRE_SHARE = 0.02

# kinds of cell, in the order of the table
FILLER_PREFIXES = ("sg13g2_fill_", "sg13g2_decap_")
TIE_PREFIXES = ("sg13g2_tiehi", "sg13g2_tielo")
BUFFER_PREFIXES = ("sg13g2_buf_", "sg13g2_inv_", "sg13g2_dlygate")
REGISTER_PREFIXES = ("sg13g2_df", "sg13g2_dl", "sg13g2_sdf")
KINDS = ("kit flip-flops and latches", "kit buffers and inverters", "other kit logic", "tie cells", "fillers")

# Writes the floorplan, instances, signal wires and supply shapes of the loaded block.
# Each signal wire is walked path by path, so a segment runs from the path's point or the
# previous shape's point to the next shape's point, which is the centre line the router
# measures.
DUMP_TCL = """\
set block [ord::get_db_block]
if {$block eq "NULL"} { error "the database holds no design" }
set tech [ord::get_db_tech]
set out [open $dump_path w]

# floorplan
puts $out "dbu [$block getDefUnits]"
foreach {kind box} [list die [$block getDieArea] core [$block getCoreArea]] {
    puts $out "$kind [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
}
foreach layer [$tech getLayers] {
    if {[$layer getType] eq "ROUTING"} { puts $out "layer [$layer getName]" }
}
foreach row [$block getRows] {
    set box [$row getBBox]
    puts $out "row [$row getName] [[$row getSite] getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
}

# instances
set masters [dict create]
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    puts $out "inst [$inst getName] [$master getName] [$inst getPlacementStatus]"
    dict set masters [$master getName] $master
}
dict for {name master} $masters {
    puts $out "master $name [$master getType] [$master getWidth] [$master getHeight]"
}

# signal wires
set path [odb::dbWirePath]
set shape [odb::dbWirePathShape]
set walker [odb::dbWirePathItr]
foreach net [$block getNets] {
    set type [$net getSigType]
    if {$type eq "POWER" || $type eq "GROUND"} { continue }
    set name [$net getName]
    puts $out "net $name $type"
    set wire [$net getWire]
    if {$wire eq "NULL"} { continue }
    $walker begin $wire
    while {[$walker getNextPath $path]} {
        set point [$path cget -point]
        set x [$point getX]
        set y [$point getY]
        while {[$walker getNextShape $shape]} {
            set box [$shape cget -shape]
            set point [$shape cget -point]
            if {[$box isVia]} {
                set via [$box getTechVia]
                if {$via eq "NULL"} { set via [$box getVia] }
                puts $out "via $name [$via getName]"
            } else {
                puts $out "seg $name [[$shape cget -layer] getName] $x $y [$point getX] [$point getY]"
            }
            set x [$point getX]
            set y [$point getY]
        }
    }
}

# supply shapes
foreach net [$block getNets] {
    if {[$net getSigType] ne "POWER" && [$net getSigType] ne "GROUND"} { continue }
    set name [$net getName]
    puts $out "supply $name [$net getSigType]"
    foreach swire [$net getSWires] {
        foreach box [$swire getWires] {
            if {[$box isVia]} {
                set via [$box getBlockVia]
                if {$via eq "NULL"} { set via [$box getTechVia] }
                puts $out "svia $name [$via getName]"
            } else {
                puts $out "sbox $name [[$box getTechLayer] getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
            }
        }
    }
}
foreach via [$block getVias] {
    set cuts [dict create]
    foreach box [$via getBoxes] {
        set layer [$box getTechLayer]
        if {$layer ne "NULL" && [$layer getType] eq "CUT"} { dict incr cuts [$layer getName] }
    }
    dict for {layer count} $cuts { puts $out "viadef [$via getName] $layer $count" }
}
puts $out "end"
close $out
"""


class ReportError(Exception):
    """A database, dump or log that can't be reported."""


@dataclass
class Block:
    dbu: int = 0
    die: tuple = ()
    core: tuple = ()
    layers: list = field(default_factory=list)          # routing layers, bottom up
    rows: list = field(default_factory=list)            # (name, site, x1, y1, x2, y2)
    instances: list = field(default_factory=list)       # (name, master, status)
    masters: dict = field(default_factory=dict)         # name -> (type, width, height)
    nets: dict = field(default_factory=dict)            # signal net -> type
    segments: list = field(default_factory=list)        # (net, layer, x1, y1, x2, y2)
    vias: list = field(default_factory=list)            # (net, via)
    supplies: dict = field(default_factory=dict)        # supply net -> type
    boxes: list = field(default_factory=list)           # (net, layer, x1, y1, x2, y2)
    supply_vias: list = field(default_factory=list)     # (net, via)
    cuts: dict = field(default_factory=dict)            # (via, cut layer) -> cuts


def _box(words):
    x1, y1, x2, y2 = (int(word) for word in words)
    if x2 < x1 or y2 < y1:
        raise ValueError
    return x1, y1, x2, y2


def parse(text, where="dump"):
    block = Block()
    for number, words, line in openroad.records(text, where, ReportError):
        kind, count = words[0], len(words)
        try:
            if kind == "dbu" and count == 2 and not block.dbu:
                block.dbu = int(words[1])
            elif kind == "die" and count == 5 and not block.die:
                block.die = _box(words[1:])
            elif kind == "core" and count == 5 and not block.core:
                block.core = _box(words[1:])
            elif kind == "layer" and count == 2 and words[1] not in block.layers:
                block.layers.append(words[1])
            elif kind == "row" and count == 7:
                block.rows.append((words[1], words[2], *_box(words[3:])))
            elif kind == "inst" and count == 4 and words[3] in PLACED | UNPLACED:
                block.instances.append(tuple(words[1:]))
            elif kind == "master" and count == 5 and words[1] not in block.masters:
                block.masters[words[1]] = (words[2], int(words[3]), int(words[4]))
            elif kind == "net" and count == 3 and words[2] not in SUPPLIES and words[1] not in block.nets:
                block.nets[words[1]] = words[2]
            elif kind == "seg" and count == 7 and words[1] in block.nets and words[2] in block.layers:
                x1, y1, x2, y2 = (int(word) for word in words[3:])
                if x1 != x2 and y1 != y2:
                    raise ValueError
                block.segments.append((words[1], words[2], x1, y1, x2, y2))
            elif kind == "via" and count == 3 and words[1] in block.nets:
                block.vias.append((words[1], words[2]))
            elif kind == "supply" and count == 3 and words[2] in SUPPLIES and words[1] not in block.supplies:
                block.supplies[words[1]] = words[2]
            elif kind == "sbox" and count == 7 and words[1] in block.supplies:
                block.boxes.append((words[1], words[2], *_box(words[3:])))
            elif kind == "svia" and count == 3 and words[1] in block.supplies:
                block.supply_vias.append((words[1], words[2]))
            elif kind == "viadef" and count == 4 and (words[1], words[2]) not in block.cuts:
                block.cuts[(words[1], words[2])] = int(words[3])
            else:
                raise ValueError
        except ValueError:
            raise ReportError(f"{where}:{number}: can't read {line.strip()!r}") from None

    # what every figure needs
    for name, present in (("database unit", block.dbu > 0), ("die line", block.die), ("core line", block.core),
                          ("routing layer", block.layers), ("row", block.rows), ("instance", block.instances)):
        if not present:
            raise ReportError(f"{where}: no {name}")
    for name, master, _status in block.instances:
        if master not in block.masters:
            raise ReportError(f"{where}: instance {name} names master {master}, which has no master line")
    return block


# figures

@dataclass
class Figures:
    dbu: int
    die: tuple                  # (width, height) in um
    core: tuple
    die_area: float             # um2
    core_area: float
    rows: int
    pairs: int
    row_height: float           # um
    cell_area: float            # um2, placed standard cells without fillers
    utilisation: float          # share of the core area
    kinds: list                 # (label, count), ours first
    instances: int
    wire: dict                  # routing layer -> signal wire length in um
    wire_total: float
    vias: int
    stripes: int                # VDD Metal3
    rails: int                  # VDDV Metal1
    straps: int                 # VSS TopMetal1 inside the core
    track_vias: int
    track_cuts: int             # Via2 cuts of the track vias


def kind_of(master, ours):
    if not master.startswith("sg13g2_"):
        if master not in ours:
            raise ReportError(f"master {master} is neither a kit cell nor one of our cells "
                              f"({' '.join(sorted(ours)) or 'none listed'})")
        return master
    if master.startswith(FILLER_PREFIXES):
        return "fillers"
    if master.startswith(TIE_PREFIXES):
        return "tie cells"
    # sg13g2_dlygate is a delay buffer, so it is sorted before the latches of sg13g2_dl
    if master.startswith(BUFFER_PREFIXES):
        return "kit buffers and inverters"
    if master.startswith(REGISTER_PREFIXES):
        return "kit flip-flops and latches"
    return "other kit logic"


def is_filler(master):
    return master.startswith(FILLER_PREFIXES)


def figures(block, ours):
    """Every figure of the report, in um and um2."""
    scale = block.dbu

    def size(box):
        return ((box[2] - box[0]) / scale, (box[3] - box[1]) / scale)

    def area(box):
        return (box[2] - box[0]) * (box[3] - box[1]) / scale ** 2

    # rows: single rows have the least height, row pairs twice that
    heights = Counter(y2 - y1 for _name, _site, _x1, y1, _x2, y2 in block.rows)
    low = min(heights)
    if odd := sorted(set(heights) - {low, 2 * low}):
        raise ReportError(f"rows {odd[0] / scale:.3f} um high, neither one nor two rows of {low / scale:.3f} um")

    # cells
    counts = Counter()
    cell_area = 0
    for name, master, status in block.instances:
        master_class, width, height = block.masters[master]
        if not master_class.startswith("CORE"):
            raise ReportError(f"instance {name} is a {master} of class {master_class}, not a standard cell")
        if status in UNPLACED:
            raise ReportError(f"instance {name} ({master}) is not placed")
        counts[kind_of(master, ours)] += 1
        if not is_filler(master):
            cell_area += width * height
    kinds = [(cell, counts[cell]) for cell in ours] + [(kind, counts[kind]) for kind in KINDS]

    # signal wires
    wire = {layer: 0 for layer in block.layers}
    for _net, layer, x1, y1, x2, y2 in block.segments:
        wire[layer] += abs(x2 - x1) + abs(y2 - y1)

    # supply grid
    x1, y1, x2, y2 = block.core

    def count(net, layer, across):
        found = 0
        for box_net, box_layer, bx1, by1, bx2, by2 in block.boxes:
            if box_net != net or box_layer != layer:
                continue
            if across and bx2 - bx1 > by2 - by1 and y1 <= (by1 + by2) // 2 <= y2:
                found += 1
            elif not across and by2 - by1 > bx2 - bx1 and bx1 >= x1 and bx2 <= x2:
                found += 1
        return found

    track_vias = sum(1 for _net, via in block.supply_vias if via == TRACK_VIA)
    if track_vias and (TRACK_VIA, "Via2") not in block.cuts:
        raise ReportError(f"{TRACK_VIA} is placed but has no Via2 cut in its definition")

    return Figures(
        dbu=scale, die=size(block.die), core=size(block.core), die_area=area(block.die), core_area=area(block.core),
        rows=heights[low], pairs=heights.get(2 * low, 0), row_height=low / scale,
        cell_area=cell_area / scale ** 2, utilisation=cell_area / scale ** 2 / area(block.core),
        kinds=kinds, instances=len(block.instances),
        wire={layer: length / scale for layer, length in wire.items()},
        wire_total=sum(wire.values()) / scale, vias=len(block.vias),
        stripes=count("VDD", "Metal3", True), rails=count("VDDV", "Metal1", True),
        straps=count("VSS", "TopMetal1", False),
        track_vias=track_vias, track_cuts=track_vias * block.cuts.get((TRACK_VIA, "Via2"), 0))


# second measurements

@dataclass
class Check:
    figure: str
    ours: str
    theirs: str
    source: str
    limit: str
    passed: bool


def last_match(path, pattern, what):
    """Groups of the last line of a log that matches PATTERN."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: {what} not found")
    found = None
    for line in path.read_text(errors="replace").splitlines():
        if match := re.match(pattern, line.strip()):
            found = match.groups()
    if found is None:
        raise ReportError(f"{path}: no {what} line")
    return found


def config_box(path, name):
    """A box of four coordinates in um from a line NAME = X1 Y1 X2 Y2 of the block's config.mk."""
    (value,) = last_match(path, rf"(?:export\s+)?{name}\s*[:?]?=\s*(.*)$", f"{name} in the block configuration")
    try:
        box = tuple(float(word) for word in value.split())
    except ValueError:
        raise ReportError(f"{path}: {name} is not four numbers: {value!r}") from None
    if len(box) != 4 or box[2] <= box[0] or box[3] <= box[1]:
        raise ReportError(f"{path}: {name} is not a box: {value!r}")
    return box


def def_components(path):
    """The COMPONENTS count of a DEF file, which must agree with its own entries."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: DEF file not found")
    declared, entries, inside = None, 0, False
    for line in path.read_text(errors="replace").splitlines():
        text = line.strip()
        if match := re.fullmatch(r"COMPONENTS\s+(\d+)\s*;", text):
            declared, inside = int(match.group(1)), True
        elif text.startswith("END COMPONENTS"):
            inside = False
        elif inside and text.startswith("- "):
            entries += 1
    if declared is None:
        raise ReportError(f"{path}: no COMPONENTS section")
    if entries != declared:
        raise ReportError(f"{path}: COMPONENTS {declared} but {entries} entries")
    return declared


def within(ours, theirs, limit):
    # a hair of slack, so that a difference of exactly the limit passes despite rounding
    return abs(ours - theirs) <= limit * (1 + 1e-9)


def cross_checks(result, logs, def_path, config=BLOCK_CONFIG, row_height=None):
    """Each figure that signoff does not measure, against the flow's own figure or a hand calculation."""
    logs = Path(logs)
    row_height = row_height or tpl.load().site_height
    scale = result.dbu
    checks = []

    def add(figure, ours, theirs, source, limit, passed):
        checks.append(Check(figure, ours, theirs, source, limit, passed))

    # floorplan against config.mk, in database units
    def size(name):
        box = [round(value * scale) for value in config_box(config, name)]
        return box[2] - box[0], box[3] - box[1]

    for figure, name, ours in (("die area", "DIE_AREA", result.die_area), ("core area", "CORE_AREA", result.core_area)):
        width, height = size(name)
        add(figure, f"{ours:.4f} um2", f"{width * height / scale ** 2:.4f} um2", f"{name} in config.mk", "exact",
            round(ours * scale ** 2) == width * height)
    rows = size("CORE_AREA")[1] / round(row_height * scale)
    add("rows", f"{result.rows}", f"{rows:g}", f"CORE_AREA height over the {row_height} um site", "exact",
        result.rows == rows)

    # one VDD stripe and one VDDV rail on the VDDV line in the middle of every row pair
    for figure, ours in (("row pairs", result.pairs), ("VDD Metal3 stripes", result.stripes),
                         ("VDDV Metal1 rails", result.rails)):
        add(figure, f"{ours}", f"{rows / 2:g}", "half the rows of CORE_AREA", "exact", ours == rows / 2)

    # flow's own figures
    _area, percent = last_match(logs / "6_report.log", r"Design area ([\d.]+) um\^2 ([\d.]+)% utilization\.$",
                                "Design area")
    ours = 100 * result.utilisation
    add("utilisation", f"{ours:.2f} %", f"{float(percent):g} %", "Design area in 6_report.log",
        f"{UTILISATION_POINTS:g} point", within(ours, float(percent), UTILISATION_POINTS))

    (length,) = last_match(logs / "5_2_route.log", r"Total wire length = ([\d.]+) um\.$", "Total wire length")
    add("signal wire length", f"{result.wire_total:.1f} um", f"{float(length):g} um",
        "Total wire length in 5_2_route.log", f"{100 * WIRE_SHARE:g} %",
        within(result.wire_total, float(length), WIRE_SHARE * float(length)))

    (vias,) = last_match(logs / "5_2_route.log", r"Total number of vias = (\d+)\.$", "Total number of vias")
    add("signal vias", f"{result.vias}", vias, "Total number of vias in 5_2_route.log", "exact",
        result.vias == int(vias))

    cuts, _cells = last_match(logs / "5_1_grt.log", r"vdd_cuts: (\d+) Via2 cuts under the VDD tracks of (\d+) cells$",
                              "vdd_cuts")
    add("Via2 cuts under VDD tracks", f"{result.track_cuts}", cuts, "vdd_cuts line in 5_1_grt.log", "exact",
        result.track_cuts == int(cuts))

    components = def_components(def_path)
    add("instances", f"{result.instances}", f"{components}", "COMPONENTS in 6_final.def", "exact",
        result.instances == components)
    return checks


# document

def provenance(root=ROOT):
    """(OpenROAD version, commit of the tree, whether the tree has uncommitted changes)."""
    def run(*command):
        try:
            done = subprocess.run(command, capture_output=True, text=True, cwd=root, stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise ReportError(f"{command[0]} not found") from None
        if done.returncode != 0:
            raise ReportError(f"{' '.join(command)} failed (exit {done.returncode}): {done.stderr.strip()}")
        return done.stdout.strip()

    version = run("openroad", "-version")
    if not version:
        raise ReportError("openroad -version printed nothing")
    commit = run("git", "rev-parse", "--short", "HEAD")
    return version.split()[0], commit, bool(run("git", "status", "--porcelain"))


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    return "\n".join(lines + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows])


def document(result, odb, version, commit, dirty, checks=None):
    try:
        where = Path(odb).resolve().relative_to(ROOT)
    except ValueError:
        where = Path(odb)
    tree = f"{commit} + uncommitted changes" if dirty else commit
    run = (f"Every figure on this page was made by `make block-report`, which reads the routed database of "
           f"`make block` ({where}), with OpenROAD {version} on commit {tree}.")
    if dirty:
        run += (" The tree had changes that were not committed when the figures were made, so that commit "
                "alone may not give the same figures.")
    if checks is None:
        run += " The flow's logs were not read on this run, so the figures have no second measurement."
    else:
        run += (" The second measurements at the end come from the flow's logs of the same run, the DEF "
                "written beside the database and the block's config.mk.")

    floorplan = [
        ("die", f"{result.die[0]:.2f} x {result.die[1]:.2f} um"),
        ("die area", f"{result.die_area:.2f} um2"),
        ("core", f"{result.core[0]:.2f} x {result.core[1]:.2f} um"),
        ("core area", f"{result.core_area:.2f} um2"),
        (f"rows of {result.row_height:.2f} um", f"{result.rows}"),
        ("row pairs", f"{result.pairs}"),
        ("placed standard cells, fillers excluded", f"{result.cell_area:.2f} um2"),
        ("utilisation of the core", f"{100 * result.utilisation:.1f} %"),
    ]
    cells = [(kind, count) for kind, count in result.kinds] + [("total", result.instances)]
    wires = [(layer, f"{length:.1f} um") for layer, length in result.wire.items()]
    wires += [("total", f"{result.wire_total:.1f} um"), ("vias", f"{result.vias}")]
    grid = [
        ("VDD stripes on Metal3", f"{result.stripes}"),
        ("VDDV rails on Metal1", f"{result.rails}"),
        ("VSS straps on TopMetal1 inside the core", f"{result.straps}"),
        (f"Via2 cuts under the VDD tracks of our cells ({TRACK_VIA})",
         f"{result.track_cuts} cuts in {result.track_vias} vias"),
        ("in-block resistance from a VDD stripe through one header to the far end of its VDDV rail",
         "pending until sw_hdr_x8 is in the block (design review, DR-11)"),
    ]

    parts = [
        "# SAR control block",
        "Generated by orc/block_report.py (make block-report). Edit the generator or the block, not this page.",
        "The SAR control block (sar_ctrl) is the 10-bit successive-approximation controller that we place and "
        "route with the stock OpenROAD flow to show our cells at work in a real block. The whole block sits in "
        "one switched domain. Every cell takes its supply from VDDV on the Metal1 rails, and our double-height "
        "cells also reach the true supply VDD, which stays on in sleep, through two Via2 cuts from their Metal2 "
        "track to a Metal3 stripe. The registers are the kit's flip-flops for now, and VDDV is a pin of the "
        "block until the header sw_hdr_x8 exists to drive it from VDD.",
        "## Run",
        run,
        "## Floorplan",
        table(("figure", "value"), floorplan),
        "## Cells",
        "Every cell whose name does not start with sg13g2_ is ours and has a row of its own.",
        table(("kind", "instances"), cells),
        "## Signal routing",
        "Wire length is the centre-line length of the routed segments of every net other than VDD, VDDV and "
        "VSS.",
        table(("layer", "wire length"), wires),
        "## Power grid",
        "The grid is counted as drawn in the routed database.",
        table(("item", "count"), grid),
    ]
    if checks is not None:
        parts += [
            "## Second measurements",
            "Each figure that the sign-off run does not measure is compared with the flow's own figure or with "
            "a hand calculation from the block's configuration. `python3 -m orc.block_report --check` repeats "
            "the comparison and fails when a pair is off by more than its limit.",
            table(("figure", "this page", "second measurement", "from", "limit"),
                  [(check.figure, check.ours, check.theirs, check.source, check.limit) for check in checks]),
        ]
    return "\n\n".join(parts) + "\n"


# openroad

def dump(odb, out):
    """Runs openroad on a database and returns the dump."""
    return openroad.dump_db(odb, out, DUMP_TCL, ReportError)


def our_cells(path=CELLS_CONFIG):
    try:
        cells = files.read_toml(path, "library configuration").get("library", {}).get("cells")
    except files.FileError as error:
        raise ReportError(str(error)) from None
    if not cells or not all(isinstance(cell, str) for cell in cells):
        raise ReportError(f"{path}: no [library] cells list")
    return list(cells)


def measure(odb, ours=None, work=None):
    ours = ours if ours is not None else our_cells()
    with tempfile.TemporaryDirectory(dir=work) as folder:
        text = dump(odb, Path(folder) / "block.txt")
    return figures(parse(text, str(odb)), ours)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m orc.block_report", description=__doc__)
    parser.add_argument("--odb", required=True, help="routed database of the block")
    parser.add_argument("--out", help="the report to write, doc/sar_ctrl.md")
    parser.add_argument("--logs", help="the flow's log folder, for the second measurements")
    parser.add_argument("--def", dest="def_path", help="DEF of the routed block, by default beside the database")
    parser.add_argument("--config", default=str(BLOCK_CONFIG), help="the block's config.mk")
    parser.add_argument("--check", action="store_true",
                        help="compare with the flow's figures and the hand calculations, and write nothing")
    args = parser.parse_args(argv)
    if args.check and not args.logs:
        parser.error("--check needs --logs")
    if not args.check and not args.out:
        parser.error("--out is needed unless --check is given")

    def_path = args.def_path or str(Path(args.odb).with_suffix(".def"))
    try:
        result = measure(args.odb)
        checks = cross_checks(result, args.logs, def_path, args.config) if args.logs else None
    except (ReportError, tpl.TemplateError) as error:
        print(f"block_report: {error}", file=sys.stderr)
        return 1

    for check in checks or ():
        verdict = "PASS" if check.passed else "FAIL"
        print(f"{verdict} {check.figure}: {check.ours} here, {check.theirs} from {check.source} (limit {check.limit})")
    if failed := [check for check in checks or () if not check.passed]:
        print(f"block_report: {len(failed)} of {len(checks)} second measurements disagree"
              + ("" if args.check else f", so {args.out} is not written"), file=sys.stderr)
        return 1
    if args.check:
        print(f"block_report: all {len(checks)} second measurements agree")
        return 0

    try:
        text = document(result, args.odb, *provenance(), checks)
    except ReportError as error:
        print(f"block_report: {error}", file=sys.stderr)
        return 1
    files.write(args.out, text)
    print(f"block_report: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
