"""Row check of a placed design: every VSS rail of every instance lies on a VSS line of the rows."""

import argparse
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from orc import files
from orc import template as tpl
from orc import openroad

ORIENTS = ("R0", "MX", "MY", "R180")

# Writes rows, masters and instances of the loaded block. A VSS rail is a box of a GROUND
# terminal that spans the whole width of its master.
DUMP_TCL = """\
set out [open $dump_path w]
set block [ord::get_db_block]
puts $out "dbu [$block getDefUnits]"
foreach row [$block getRows] {
    set site [$row getSite]
    set origin [$row getOrigin]
    puts $out "row [$row getName] [$site getName] [lindex $origin 0] [lindex $origin 1] [$row getOrient] [$site getHeight]"
}
set masters [dict create]
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set location [$inst getLocation]
    puts $out "inst [$inst getName] [$master getName] [lindex $location 0] [lindex $location 1] [$inst getOrient]"
    dict set masters [$master getName] $master
}
dict for {name master} $masters {
    set width [$master getWidth]
    set rails {}
    foreach mterm [$master getMTerms] {
        if {[$mterm getSigType] != "GROUND"} { continue }
        foreach mpin [$mterm getMPins] {
            foreach box [$mpin getGeometry] {
                if {[$box xMin] <= 0 && [$box xMax] >= $width} {
                    lappend rails [expr {([$box yMin] + [$box yMax]) / 2}]
                }
            }
        }
    }
    puts $out "master $name $width [$master getHeight] [join [lsort -integer -unique $rails] { }]"
}
puts $out "end"
close $out
"""


class RowError(Exception):
    """A dump that can't be judged."""


@dataclass
class Placement:
    dbu: int = 0
    rows: list = field(default_factory=list)        # (name, site, x, y, orient, height)
    masters: dict = field(default_factory=dict)     # name -> (width, height, [rail y])
    instances: list = field(default_factory=list)   # (name, master, x, y, orient)


def parse(text, where="dump"):
    placement = Placement()
    for number, words, line in openroad.records(text, where, RowError):
        try:
            if words[0] == "dbu" and len(words) == 2:
                placement.dbu = int(words[1])
            elif words[0] == "row" and len(words) == 7:
                name, site, x, y, orient, height = words[1:]
                placement.rows.append((name, site, int(x), int(y), orient, int(height)))
            elif words[0] == "inst" and len(words) == 6:
                name, master, x, y, orient = words[1:]
                placement.instances.append((name, master, int(x), int(y), orient))
            elif words[0] == "master" and len(words) >= 4:
                placement.masters[words[1]] = (int(words[2]), int(words[3]), [int(y) for y in words[4:]])
            else:
                raise ValueError
        except ValueError:
            raise RowError(f"{where}:{number}: can't read {line.strip()!r}") from None
    if placement.dbu <= 0:
        raise RowError(f"{where}: no database unit")
    return placement


def lines(placement, site):
    """(VSS line ys, VDD line ys) of the rows of SITE, whose cells have VSS at the bottom in R0."""
    vss, vdd = set(), set()
    for name, row_site, _x, y, orient, height in placement.rows:
        if row_site != site:
            continue
        if orient == "R0":
            vss.add(y)
            vdd.add(y + height)
        elif orient == "MX":
            vdd.add(y)
            vss.add(y + height)
        else:
            raise RowError(f"row {name} has orientation {orient}, which kit rows never have")
    if not vss:
        raise RowError(f"no row of site {site}")
    if both := vss & vdd:
        raise RowError(f"rows of site {site} put VSS and VDD on one line at y = {min(both)}")
    return vss, vdd


def rails_of(instance, masters):
    """Absolute y of every VSS rail of an instance."""
    name, master, _x, y, orient = instance
    if master not in masters:
        raise RowError(f"instance {name}: no master line for {master}")
    _width, height, rails = masters[master]
    if not rails:
        raise RowError(f"master {master} has no VSS rail across its width")
    if orient not in ORIENTS:
        raise RowError(f"instance {name} has orientation {orient}")
    if orient in ("R0", "MY"):
        return sorted(y + rail for rail in rails)
    return sorted(y + height - rail for rail in rails)


def judge(placement, site):
    """Problems, one line each, and the number of double-height instances judged."""
    vss, vdd = lines(placement, site)
    if not placement.instances:
        raise RowError("no instances")
    row_height = max(height for _n, row_site, _x, _y, _o, height in placement.rows if row_site == site)
    scale = placement.dbu
    problems, double = [], 0
    for instance in placement.instances:
        name, master, x, y, orient = instance
        if placement.masters.get(master, (0, 0))[1] > row_height:
            double += 1
        for rail in rails_of(instance, placement.masters):
            if rail in vss:
                continue
            where = "a VDD line" if rail in vdd else "no row line"
            problems.append(f"{name} ({master}, {orient} at {x / scale:.3f} {y / scale:.3f}): "
                            f"VSS rail at y = {rail / scale:.3f} is on {where}")
    return problems, double


def dump(odb, out):
    """Runs openroad on a database and writes the dump."""
    return openroad.dump_db(odb, out, DUMP_TCL, RowError)


def check(odb, site=None, work=None):
    site = site or tpl.load().site_name
    with tempfile.TemporaryDirectory(dir=work) as folder:
        text = dump(odb, Path(folder) / "rows.txt")
    placement = parse(text, str(odb))
    problems, double = judge(placement, site)
    return placement, problems, double


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m orc.rows", description=__doc__)
    parser.add_argument("odb")
    parser.add_argument("--site", help="the single-height site of the rows, by default the template's")
    parser.add_argument("--report", help="also write the verdict here")
    args = parser.parse_args(argv)
    try:
        placement, problems, double = check(args.odb, args.site)
    except (RowError, tpl.TemplateError) as error:
        print(f"rows: {error}", file=sys.stderr)
        return 1
    verdict = "FAIL" if problems else "PASS"
    text = "\n".join(problems + [f"rows: {verdict}: {len(placement.instances)} instances, {double} double-height, "
                                 f"{len(problems)} VSS rails off a VSS line"]) + "\n"
    print(text, end="")
    if args.report:
        files.write(args.report, text)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
