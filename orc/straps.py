"""Strap check of a routed block: a double-height cell of ours under every VSS strap, with the strap's via stack landing on its rails."""

import argparse
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from orc import always_on
from orc import openroad

# Writes the core, the rows' height, our instances and the VSS straps and Via1 cuts of the
# loaded block. A strap is a TopMetal1 box taller than wide inside the core.
DUMP_TCL = """\
set out [open $dump_path w]
set block [ord::get_db_block]
set core [$block getCoreArea]
puts $out "dbu [$block getDefUnits]"
puts $out "core [$core xMin] [$core yMin] [$core xMax] [$core yMax]"
puts $out "row_height [[[lindex [$block getRows] 0] getSite] getHeight]"
foreach inst [$block getInsts] {
    set box [$inst getBBox]
    puts $out "inst [$inst getName] [[$inst getMaster] getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
}
set vss [$block findNet VSS]
if {$vss ne "NULL"} {
    foreach swire [$vss getSWires] {
        foreach box [$swire getWires] {
            if {[$box isVia]} {
                set via [$box getBlockVia]
                if {$via eq "NULL" || [[$via getBottomLayer] getName] ne "Metal1"} { continue }
                puts $out "via1 [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
            } elseif {[[$box getTechLayer] getName] eq "TopMetal1" && [$box getDY] > [$box getDX]} {
                puts $out "strap [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
            }
        }
    }
}
puts $out "end"
close $out
"""


class StrapError(Exception):
    """A dump that can't be judged."""


@dataclass
class Grid:
    dbu: int = 0
    core: tuple = ()
    row_height: int = 0
    instances: list = field(default_factory=list)  # (name, master, x1, y1, x2, y2)
    straps: list = field(default_factory=list)     # (x1, y1, x2, y2)
    vias: list = field(default_factory=list)       # (x1, y1, x2, y2)


def parse(text, where="dump"):
    grid = Grid()
    for number, words, line in openroad.records(text, where, StrapError):
        try:
            if words[0] == "dbu" and len(words) == 2:
                grid.dbu = int(words[1])
            elif words[0] == "core" and len(words) == 5:
                grid.core = tuple(map(int, words[1:]))
            elif words[0] == "row_height" and len(words) == 2:
                grid.row_height = int(words[1])
            elif words[0] == "inst" and len(words) == 7:
                grid.instances.append((words[1], words[2], *map(int, words[3:])))
            elif words[0] in ("strap", "via1") and len(words) == 5:
                (grid.straps if words[0] == "strap" else grid.vias).append(tuple(map(int, words[1:])))
            else:
                raise ValueError
        except ValueError:
            raise StrapError(f"{where}:{number}: can't read {line.strip()!r}") from None
    if grid.dbu <= 0 or not grid.core or grid.row_height <= 0:
        raise StrapError(f"{where}: no database unit, core or row height")
    return grid


def judge(grid, ours):
    """Problems, one line each, and the (strap x, instance) pairs found."""
    x1, _y1, x2, _y2 = grid.core
    columns = sorted({(left, right) for left, _b, right, _t in grid.straps if left >= x1 and right <= x2})
    if not columns:
        raise StrapError("no VSS strap crosses the core")
    tall = [inst for inst in grid.instances if inst[1] in ours and inst[5] - inst[3] == 2 * grid.row_height]
    scale, problems, found = grid.dbu, [], []
    for left, right in columns:
        under = [inst for inst in tall if inst[2] <= left and inst[4] >= right]
        where = f"the VSS strap at x = {left / scale:.3f} to {right / scale:.3f}"
        if not under:
            problems.append(f"{where} has no double-height cell of ours under it")
            continue
        for name, master, ix1, iy1, ix2, iy2 in under:
            landed = {y for vx1, vy1, vx2, vy2 in grid.vias for y in (iy1, iy2)
                      if vx1 >= left and vx2 <= right and vy1 < y < vy2}
            if landed != {iy1, iy2}:
                problems.append(f"{where}: {name} ({master}) has the strap's Via1 cuts on "
                                f"{len(landed)} of its two VSS rails")
            found.append((left, name))
    return problems, found


def dump(odb, out):
    return openroad.dump_db(odb, out, DUMP_TCL, StrapError)


def check(odb, ours=None):
    try:
        ours = set(ours or always_on.our_cells())
    except always_on.AlwaysOnError as error:
        raise StrapError(str(error)) from None
    with tempfile.TemporaryDirectory() as folder:
        text = dump(odb, Path(folder) / "straps.txt")
    return judge(parse(text, str(odb)), ours)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m orc.straps", description=__doc__)
    parser.add_argument("odb")
    parser.add_argument("--ours", nargs="+", help="our cells, by default those of signoff/cells.toml")
    args = parser.parse_args(argv)
    try:
        problems, found = check(args.odb, args.ours)
    except StrapError as error:
        print(f"straps: {error}", file=sys.stderr)
        return 1
    for line in problems:
        print(line)
    verdict = "FAIL" if problems else "PASS"
    print(f"straps: {verdict}: {len(found)} double-height cells under VSS straps, {len(problems)} problems")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
