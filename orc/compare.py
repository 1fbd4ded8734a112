"""Compare our cells with their nearest kit cells: area, delay, leakage and switching energy."""

import argparse
import sys
from pathlib import Path

from orc import cells, files, lef, limits
from orc.specify import LibertyError, find_cell, nearest_point, read_liberty, table, unit

ROOT = Path(__file__).resolve().parent.parent
STDCELL = Path("libs.ref") / "sg13g2_stdcell"
PROCESS_NAMES = {"tt": "typ", "ss": "slow", "ff": "fast"}
FIGURES = [
    ("area_um2", "area", "um2"),
    ("delay_ns", "delay, slowest arc and edge", "ns"),
    ("leakage_pw", "leakage (cell_leakage_power)", "pW"),
    ("energy_fj", "switching energy, rise plus fall, largest arc", "fJ"),
]


class CompareError(Exception):
    pass


# inputs

def kit_root():
    try:
        return files.kit() / STDCELL
    except files.FileError as error:
        raise CompareError(str(error)) from None


def corners(root=ROOT):
    """{name: corner} of the locked limits file."""
    try:
        return limits.corners(root / "signoff" / "cells.limits.toml")
    except limits.LimitsError as error:
        raise CompareError(str(error)) from None


def kit_liberty(corner):
    """The kit's Liberty file of a corner, as sg13g2_stdcell_typ_1p20V_25C.lib."""
    process = PROCESS_NAMES.get(corner["process"])
    if process is None:
        raise CompareError(f"corner {corner['name']}: the kit ships no {corner['process']} library")
    volts = f"{corner['vdd']:.2f}".replace(".", "p")
    temperature = f"{corner['temp']:g}".replace("-", "m")
    return kit_root() / "lib" / f"sg13g2_stdcell_{process}_{volts}V_{temperature}C.lib"


def our_liberty(corner, root=ROOT):
    found = corner.get("lib", [])
    if len(found) != 1:
        raise CompareError(f"corner {corner['name']}: expected one lib, found {len(found)}")
    return root / found[0]


def cell_description(name, root=ROOT):
    try:
        return cells.read(name, root)
    except cells.CellError as error:
        raise CompareError(str(error)) from None


def lef_size(path, macro):
    """(width, height) in um of a macro's SIZE."""
    try:
        return lef.macro_size(path, macro)
    except lef.LefError as error:
        raise CompareError(str(error)) from None


def lef_area(path, macro):
    width, height = lef_size(path, macro)
    return width * height


# tables

def value_at(library, found, slew_ns, load_pf):
    """The table's value at a slew and load, bilinear between grid points and never beyond them."""
    time, capacitance = unit(library, "time_unit", "s"), unit(library, "capacitive_load_unit", "f")
    spots = []
    for variable, index in found.axes:
        if variable in ("input_net_transition", "input_transition_time"):
            target = slew_ns * 1e-9 / time
        elif variable == "total_output_net_capacitance":
            target = load_pf * 1e-12 / capacitance
        else:
            raise CompareError(f"{found.where}: axis {variable} is neither input slew nor load")
        if any(later <= earlier for earlier, later in zip(index, index[1:])):
            raise CompareError(f"{found.where}: index {index} does not rise")
        margin = 1e-6 * max(abs(index[0]), abs(index[-1]))
        if not index[0] - margin <= target <= index[-1] + margin:
            raise CompareError(f"{found.where}: {target:g} lies outside its index {index[0]:g} to {index[-1]:g}")
        lower = max([at for at in range(max(len(index) - 1, 1)) if index[at] <= target + margin], default=0)
        upper = min(lower + 1, len(index) - 1)
        share = 0.0 if upper == lower else min(max((target - index[lower]) / (index[upper] - index[lower]), 0.0), 1.0)
        spots.append((lower, upper, share))
    if len(spots) == 1:
        lower, upper, share = spots[0]
        row = found.values[0]
        return row[lower] + (row[upper] - row[lower]) * share
    (row_low, row_high, row_share), (column_low, column_high, column_share) = spots

    def along(row):
        values = found.values[row]
        return values[column_low] + (values[column_high] - values[column_low]) * column_share

    return along(row_low) + (along(row_high) - along(row_low)) * row_share


def output_pins(cell):
    return [pin for pin in cell.all("pin") if pin.attrs.get("direction") == "output"]


def stated_point(library, cell):
    """(slew ns, load pF): the grid point of the cell's first delay table nearest 0.1 ns and 0.02 pF."""
    for pin in output_pins(cell):
        for group in pin.all("timing"):
            for kind in ("cell_rise", "cell_fall"):
                if group.all(kind):
                    _, slew, load = nearest_point(library, table(library, group.all(kind)[0], f"{cell.name} {kind}"))
                    if slew is None or load is None:
                        raise CompareError(f"{cell.name} {kind}: a delay table needs both slew and load")
                    return slew, load
    raise CompareError(f"{cell.name} has no delay table")


def arc_delays(library, cell, slew, load):
    """{(related, pin, edge): ns} of every arc at the point."""
    time = unit(library, "time_unit", "s") / 1e-9
    found = {}
    for pin in output_pins(cell):
        for group in pin.all("timing"):
            related = group.attrs.get("related_pin", "")
            for edge in ("rise", "fall"):
                tables = group.all(f"cell_{edge}")
                if not tables:
                    raise CompareError(f"{cell.name} ({related} => {pin.name}): no cell_{edge} table")
                value = value_at(library, table(library, tables[0], f"{cell.name} {pin.name} cell_{edge}"), slew, load) * time
                found[related, pin.name, edge] = max(found.get((related, pin.name, edge), value), value)
    if not found:
        raise CompareError(f"{cell.name} has no timing arc")
    return found


def worst_delay(library, cell, slew, load):
    """ns of the slowest arc and output edge at the point."""
    return max(arc_delays(library, cell, slew, load).values())


def leakage(library, cell):
    if "cell_leakage_power" not in cell.attrs:
        raise CompareError(f"{cell.name} has no cell_leakage_power")
    try:
        value = float(cell.attrs["cell_leakage_power"])
    except ValueError:
        raise CompareError(f"{cell.name}: cell_leakage_power {cell.attrs['cell_leakage_power']!r}") from None
    return value * unit(library, "leakage_power_unit", "W") / 1e-12


def arc_energies(library, cell, slew, load):
    """{(related, pin): fJ} of rise plus fall internal energy, summed over supplies.

    Groups of one arc and supply that differ by when are taken at their largest."""
    scale = unit(library, "capacitive_load_unit", "f") * unit(library, "voltage_unit", "V") ** 2 / 1e-15
    each = {}
    for pin in output_pins(cell):
        for group in pin.all("internal_power"):
            related = group.attrs.get("related_pin")
            if not related:
                continue
            total = 0.0
            for kind in ("rise_power", "fall_power"):
                tables = group.all(kind)
                if not tables:
                    raise CompareError(f"{cell.name} internal_power of {related} to {pin.name}: no {kind} table")
                total += value_at(library, table(library, tables[0], f"{cell.name} {pin.name} {kind}"), slew, load)
            key = (related, pin.name, group.attrs.get("related_pg_pin", ""))
            each[key] = max(each.get(key, total), total)
    if not each:
        raise CompareError(f"{cell.name} has no internal_power on an output")
    arcs = {}
    for (related, pin, _), total in each.items():
        arcs[related, pin] = arcs.get((related, pin), 0.0) + total * scale
    return arcs


def energy(library, cell, slew, load):
    """fJ of the arc that takes the most energy."""
    return max(arc_energies(library, cell, slew, load).values())


def figures(library, cell, slew, load, area):
    return {"area_um2": area, "delay_ns": worst_delay(library, cell, slew, load),
            "leakage_pw": leakage(library, cell), "energy_fj": energy(library, cell, slew, load)}


# comparison

class Loaded:
    """Liberty files read once each."""

    def __init__(self):
        self.files = {}

    def __call__(self, path):
        if path not in self.files:
            try:
                self.files[path] = read_liberty(path)
            except LibertyError as error:
                raise CompareError(str(error)) from None
        return self.files[path]


def compare(name, corner, root=ROOT, loaded=None, our_lib=None, kit_lib=None, our_lef=None, kit_lef=None):
    """{figure: (ours, kit's)} with the peer's name and the stated point, for one cell at one corner."""
    loaded = loaded or Loaded()
    peer = cell_description(name, root).get("peer")
    if not peer:
        raise CompareError(f"cells/{name}/cell.toml names no peer")
    ours, kit = loaded(our_lib or our_liberty(corner, root)), loaded(kit_lib or kit_liberty(corner))
    try:
        our_cell, kit_cell = find_cell(ours, name), find_cell(kit, peer)
        slew, load = stated_point(kit, kit_cell)
        mine = figures(ours, our_cell, slew, load, lef_area(our_lef or root / "lef" / f"{name}.lef", name))
        theirs = figures(kit, kit_cell, slew, load, lef_area(kit_lef or kit_root() / "lef" / "sg13g2_stdcell.lef", peer))
    except LibertyError as error:
        raise CompareError(str(error)) from None
    return {"cell": name, "peer": peer, "corner": corner["name"], "slew_ns": slew, "load_pf": load,
            "figures": {key: (mine[key], theirs[key]) for key, _, _ in FIGURES}}


def table_lines(results):
    """A Markdown table of several comparisons."""
    lines = ["| cell | kit cell | corner | figure | ours | kit | ours / kit |", "| --- | --- | --- | --- | --- | --- | --- |"]
    for result in results:
        for key, words, unit_name in FIGURES:
            mine, theirs = result["figures"][key]
            ratio = f"{mine / theirs:.2f}" if theirs else "-"
            lines.append(f"| {result['cell']} | {result['peer']} | {result['corner']} | {words} ({unit_name}) "
                         f"| {mine:.4g} | {theirs:.4g} | {ratio} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare our cells with their nearest kit cells.")
    parser.add_argument("--corner", action="append", help="corner of signoff/cells.limits.toml (default: all)")
    parser.add_argument("--out", type=Path, help="write a markdown page here instead of printing the table")
    parser.add_argument("cells", nargs="+")
    options = parser.parse_args(argv)
    try:
        known = corners()
        chosen = options.corner or list(known)
        if unknown := [name for name in chosen if name not in known]:
            raise CompareError(f"no corner {', '.join(unknown)} in signoff/cells.limits.toml")
        loaded = Loaded()
        results = [compare(cell, known[corner], loaded=loaded) for corner in chosen for cell in options.cells]
    except CompareError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    lines = table_lines(results)
    for corner in chosen:
        points = sorted({(result["slew_ns"], result["load_pf"], result["peer"]) for result in results if result["corner"] == corner})
        lines += [""] + [f"{corner}: {peer} and ours at input slew {slew:g} ns and load {load:g} pF"
                         for slew, load, peer in points]
    if options.out:
        head = ["# Comparison with the kit's cells", "",
                "Generated by orc/compare.py (make compare) from lib/, lef/ and the kit's Liberty and LEF.", ""]
        files.write(options.out, "\n".join(head + lines) + "\n")
    else:
        print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
