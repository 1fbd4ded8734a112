"""Write the one-page datasheet of a cell, cells/NAME/datasheet.md, from its views and the sign-off figures."""

import argparse
import csv
import re
import sys
from pathlib import Path

from orc import cells, compare, files, limits
from orc.specify import LibertyError, arcs, find_cell, unit

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("signoff") / "cells.toml"
PENDING = Path("signoff") / "pending"
VALUES = Path("build") / "signoff" / "cells" / "spec" / "values.csv"
CHARACTERISE = "make lib (orc/characterise.py)"
LEF = "make lef (orc/lef.py)"
ROWS = {1: "one row", 2: "two rows"}
PHASES = ("sleep", "wake")
SEQUENCE_KEYS = {"phase", "change", "does", "why", "pending"}
LEVELS = {True: "high", False: "low"}


class DatasheetError(Exception):
    pass


# sign-off configuration and figures

def configuration(root=ROOT, path=CONFIG):
    """The sign-off configuration with its included files, lists joined."""
    merged, todo, seen = {}, [path], set()
    while todo:
        current = todo.pop(0)
        if current in seen:
            continue
        seen.add(current)
        try:
            data = files.read_toml(root / current, "sign-off configuration")
        except files.FileError as error:
            raise DatasheetError(str(error)) from None
        included = data.pop("include", [])
        todo += [Path(name) for name in ([included] if isinstance(included, str) else included)]
        for key, value in data.items():
            if isinstance(value, list) and isinstance(merged.get(key), list):
                merged[key] = merged[key] + value
            else:
                merged.setdefault(key, value)
    return merged


def bench_rows(config, cell, root=ROOT):
    """[(spec row, bench name)] of the rows whose bench deck instantiates the cell."""
    benches = {}
    for bench in config.get("bench", []):
        try:
            text = (root / bench["deck"]).read_text()
        except OSError as error:
            raise DatasheetError(f"bench {bench['name']}: {error}") from None
        benches[bench["name"]] = {word.lower() for line in text.split("\n") if line[:1] in "xX" for word in line.split()[1:]}
    found = []
    for row in config.get("spec", []):
        bench, _, _ = row.get("figure", "").partition(".")
        if cell.lower() in benches.get(bench, ()):
            found.append((row, bench))
    return found


def read_values(path):
    """[{row, where, value, unit, netlist}] of signoff's spec/values.csv."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}; run signoff run signoff/cells.toml first") from None
    needed = {"row", "where", "value", "unit", "netlist"}
    if not rows or not needed <= set(rows[0]):
        raise DatasheetError(f"{path}: expected the columns {', '.join(sorted(needed))} and at least one row")
    for row in rows:
        try:
            row["value"] = float(row["value"])
        except ValueError:
            raise DatasheetError(f"{path}: row {row['row']} has the value {row['value']!r}") from None
    return rows


def pending_rows(root=ROOT, path=PENDING):
    """{row: reason} of the pending list."""
    try:
        text = (root / path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise DatasheetError(f"{path}: line {number} gives row {key} no reason")
        found[key] = reason.strip()
    return found


def worst(values, spec, corner):
    """(value, netlist) of the row at the corner that lies nearest its limit: the largest under a max, the least over a min."""
    found = [row for row in values if row["row"] == spec["name"] and row["where"].split()[:1] == [corner]]
    if not found:
        raise DatasheetError(f"no value of row {spec['name']} at {corner}; run signoff run signoff/cells.toml first")
    pick = max if "max" in spec else min
    chosen = pick(found, key=lambda row: row["value"])
    netlists = sorted({row["netlist"] for row in found})
    return chosen["value"], " and ".join(netlists)


# the page

def number(value):
    return f"{value:.4g}"


def evaluate(function, levels):
    """A Liberty function of 0/1 levels, in its common operators."""
    text = function.replace("*", "&").replace("+", "|")
    text = re.sub(r"!\s*", " not ", text).replace("&", " and ").replace("|", " or ")
    names = set(re.findall(r"[A-Za-z_]\w*", text)) - {"not", "and", "or"}
    if missing := names - set(levels):
        raise DatasheetError(f"function {function!r} names {', '.join(sorted(missing))}, which no pin gives")
    return int(bool(eval(text, {"__builtins__": {}}, dict(levels))))


def summary(description):
    name, pins = description["name"], description.get("pin", [])
    attributes = description.get("attributes", {})
    supplies = description.get("supplies", {})
    outputs = [pin for pin in pins if pin["direction"] == "output"]
    used = {pin.get("power") for pin in pins}
    primary = [supply for supply, kind in supplies.items() if kind == "primary_power"]
    lines = []
    if attributes.get("always_on"):
        idle = [supply for supply in primary if supply not in used]
        lines.append(f"{name} is an always-on cell. It runs from {' and '.join(sorted(used))}"
                     + (f" and keeps working while {' and '.join(idle)} is off." if idle else "."))
    if attributes.get("is_isolation_cell"):
        enable = [pin["name"] for pin in pins if pin.get("attributes", {}).get("isolation_cell_enable_pin")]
        if len(enable) != 1 or len(outputs) != 1:
            raise DatasheetError(f"{name}: an isolation cell needs one enable pin and one output")
        inputs = [pin["name"] for pin in pins if pin["direction"] == "input"]
        held = {evaluate(outputs[0]["function"], {pin: int(pin == enable[0]) | other for pin in inputs})
                for other in (0, 1)}
        if len(held) != 1:
            raise DatasheetError(f"{name}: the output does not hold one level while {enable[0]} is high")
        level = "low" if held.pop() == 0 else "high"
        lines.append(f"{name} is an isolation cell. While {enable[0]} is high, {outputs[0]['name']} is held {level}, "
                     f"also with {' and '.join(primary)} off.")
    if "sequential" in description:
        roles = flop_roles(description)
        state = [pin["name"] for pin in outputs if pin.get("function") == roles["state"]]
        if len(state) != 1:
            raise DatasheetError(f"{name}: no single output has the function {roles['state']}")
        words = [f"{name} is a flip-flop. {state[0]} takes {roles['next_state'][0]} at each rising edge of {roles['clocked_on'][0]}"]
        if "clear" in roles:
            words.append(f"and is cleared while {roles['clear'][0]} is {LEVELS[roles['clear'][1]]}")
        if "preset" in roles:
            words.append(f"and is set while {roles['preset'][0]} is {LEVELS[roles['preset'][1]]}")
        text = ", ".join(words) + "."
        if "retain" in roles:
            pin, active = roles["retain"]
            text += f" {pin} is the retention pin, active {LEVELS[active]}."
        lines.append(text)
    hand = description.get("datasheet", {})
    if not isinstance(hand, dict) or not isinstance(hand.get("summary", ""), str):
        raise DatasheetError(f"cells/{name}/cell.toml: [datasheet] must be a table whose summary is text")
    if hand.get("summary", "").strip():
        lines.append(hand["summary"].strip())
    return " ".join(lines)


def flop_roles(description):
    """{key: (pin, active level)} of the [sequential] table and its state variable under 'state'."""
    try:
        roles = compare.flop_pins(description["sequential"], f"cells/{description['name']}/cell.toml [sequential]")
    except compare.CompareError as error:
        raise DatasheetError(str(error)) from None
    state = description["sequential"].get("state", ["IQ", "IQN"])
    if not isinstance(state, list) or len(state) != 2 or not all(isinstance(item, str) for item in state):
        raise DatasheetError(f"cells/{description['name']}/cell.toml [sequential]: state must name two variables")
    return dict(roles, state=state[0])


ROLE_WORDS = {"clocked_on": "clock, rising edge", "next_state": "data", "clear": "asynchronous clear", "preset": "asynchronous set",
              "retain": "retention"}


def pin_roles(description):
    """{pin: its role in words} of a flip-flop's inputs; empty for other cells."""
    if "sequential" not in description:
        return {}
    found = {}
    for key, value in flop_roles(description).items():
        if key in ROLE_WORDS:
            pin, active = value
            found[pin] = ROLE_WORDS[key] + (f", active {LEVELS[active]}" if key in ("clear", "preset", "retain") else "")
    return found


def liberty_rows(library, cell, point, description=None):
    """[(figure, value, unit)] of every arc, timing check and clock energy of ours read from one corner's Liberty at a point."""
    rows = []
    found = arcs(cell)
    for related, pin in found:
        for edge in compare.edge_map(cell, related, pin):
            rows.append((f"delay {related} to {pin}, output {edge}", compare.delay(library, cell, related, pin, edge, point), "ns"))
    for check in compare.timing_checks(cell):
        rows.append((compare.check_name(check), compare.timing_check(library, cell, check, point), "ns"))
    for related, pin in found:
        made = " plus ".join(compare.edge_map(cell, related, pin))
        rows.append((f"switching energy {related} to {pin}, {made}", compare.energy(library, cell, related, pin, point), "fJ"))
    held = compare.held_states(description or {}, cell.name)
    if held:
        clock, states = held
        value = max(compare.clock_energy(library, cell, clock, compare.liberty_levels(cell, levels, state), point)
                    for state, levels in states.items())
        rows.append((f"clock energy, {clock} rise plus fall with the state held", value, "fJ"))
    rows.append(("leakage (cell_leakage_power)", compare.leakage(library, cell), "pW"))
    return rows


def capacitances(library, cell):
    scale = unit(library, "capacitive_load_unit", "f") / 1e-15
    found = {}
    for pin in cell.all("pin"):
        if pin.attrs.get("direction") == "input":
            if "capacitance" not in pin.attrs:
                raise DatasheetError(f"{cell.name} pin {pin.name} has no capacitance")
            found[pin.name] = float(pin.attrs["capacitance"]) * scale
    return found


def sequence_rows(description, root=ROOT):
    """[(phase, change, time, does, why)] of the [[sequence]] steps in a cell's description, in order."""
    where = f"cells/{description['name']}/cell.toml [[sequence]]"
    steps = description.get("sequence", [])
    if not isinstance(steps, list):
        raise DatasheetError(f"{where} is no list of tables")
    pending = pending_rows(root) if any(isinstance(step, dict) and "pending" in step for step in steps) else {}
    rows, phases = [], []
    for number, step in enumerate(steps, 1):
        if not isinstance(step, dict):
            raise DatasheetError(f"{where}: step {number} is no table")
        if unknown := set(step) - SEQUENCE_KEYS:
            raise DatasheetError(f"{where}: step {number} has the unknown keys {', '.join(sorted(unknown))}")
        if step.get("phase") not in PHASES:
            raise DatasheetError(f"{where}: step {number} has phase {step.get('phase')!r}, not sleep or wake")
        for key in ("change", "does", "why"):
            if not isinstance(step.get(key), str) or not step[key].strip():
                raise DatasheetError(f"{where}: step {number} has no {key}")
        time = ""
        if "pending" in step:
            if step["pending"] not in pending:
                raise DatasheetError(f"{where}: step {number} waits for pending row {step['pending']}, which is no longer "
                                     "on the pending list; give the measured time instead")
            time = f"not yet measured, pending row {step['pending']}"
        phases.append(step["phase"])
        rows.append((step["phase"], step["change"].strip(), time, step["does"].strip(), step["why"].strip()))
    if phases and (phases != sorted(phases, key=PHASES.index) or set(phases) != set(PHASES)):
        raise DatasheetError(f"{where}: the sleep steps must come first and the wake steps after them")
    return rows


def render(name, root=ROOT, values_path=None, loaded=None, libs=None, peer_libs=None, kit_libs=None, lef=None, peer_lef=None):
    """The datasheet's text."""
    loaded = loaded or compare.Loaded()
    try:
        description = cells.load(name, root)
        config = configuration(root)
        corners = limits.by_name(config.get("corner"), CONFIG)
    except (cells.CellError, limits.LimitsError) as error:
        raise DatasheetError(str(error)) from None
    if not {"tt", "ss"} <= set(corners):
        raise DatasheetError("the configuration needs the corners tt and ss")
    order = ["tt", "ss"]
    libs = libs or {corner: compare.our_liberty(corners[corner], root) for corner in order}
    lef = lef or root / "lef" / f"{name}.lef"
    values = read_values(values_path or root / VALUES)
    steps = sequence_rows(description, root)
    hand = description.get("datasheet", {})
    if not isinstance(hand, dict):
        raise DatasheetError(f"cells/{name}/cell.toml: [datasheet] is no table")

    try:
        comparisons = {corner: compare.compare(name, corners[corner], root, loaded, our_lib=libs[corner], our_lef=lef,
                                               peer_lib=(peer_libs or {}).get(corner), kit_lib=(kit_libs or {}).get(corner),
                                               peer_lef=peer_lef) for corner in order}
        found = {corner: find_cell(loaded(libs[corner]), name) for corner in order}
        figures = {corner: liberty_rows(loaded(libs[corner]), found[corner], comparisons[corner]["points"][0], description)
                   for corner in order}
        capacitance = capacitances(loaded(libs["tt"]), found["tt"])
        known = compare.weaknesses([comparisons[corner] for corner in order])
    except LibertyError as error:
        raise DatasheetError(str(error)) from None
    if [row[0] for row in figures["tt"]] != [row[0] for row in figures["ss"]]:
        raise DatasheetError(f"{name}: the arcs of tt and ss differ")
    width, height = compare.lef_size(lef, name)
    result = comparisons["tt"]
    peer = result["peer"]
    roles = pin_roles(description)
    checked = bool(result["checks"])

    lines = [f"Generated by orc/datasheet.py from cells/{name}/cell.toml, lib/, lef/, the kit comparison and the sign-off run. "
             "Edit those, not this page.", ""]
    lines += [f"# {name}", ""]
    functions = [f"{pin['name']} = {pin['function']}" for pin in description.get("pin", []) if pin.get("function")]
    rows_high = description.get("rows")
    lines += [" ".join(filter(None, [f"Function: {', '.join(functions)}.", summary(description),
                                     f"The cell is {width:g} by {height:g} um" + (f", {ROWS.get(rows_high, rows_high)} high." if rows_high else "."),
                                     "It is placed in the rows of sg13g2_stdcell."])), ""]

    lines += ["## Pins", "", "| pin | direction | supply | function | capacitance at tt (fF) |", "| --- | --- | --- | --- | --- |"]
    for pin in description.get("pin", []):
        value = number(capacitance[pin["name"]]) if pin["name"] in capacitance else ""
        function = pin.get("function") or roles.get(pin["name"], "")
        lines.append(f"| {pin['name']} | {pin['direction']} | {pin.get('power', '')} | {function} | {value} |")
    lines += [""]

    inside = hand.get("feeds", {})
    if not isinstance(inside, dict) or not set(inside) <= set(description.get("supplies", {})):
        raise DatasheetError(f"cells/{name}/cell.toml: [datasheet] feeds must map supplies of the cell to text")
    header = "| supply | Liberty pg_type | feeds |" + (" inside the cell |" if inside else "")
    lines += ["## Supplies", "", header, "| --- | --- | --- |" + (" --- |" if inside else "")]
    for supply, kind in description.get("supplies", {}).items():
        fed = [pin["name"] for pin in description.get("pin", []) if pin.get("power") == supply]
        feeds = ", ".join(fed) if fed else "ground of every pin" if kind.endswith("ground") else "passes through"
        lines.append(f"| {supply} | {kind} | {feeds} |" + (f" {inside.get(supply, '')} |" if inside else ""))
    lines += [""]

    conditions = ", and corner ".join(f"{corner} is {corners[corner]['vdd']:g} V and {corners[corner]['temp']:g} C with {corners[corner]['process']} devices"
                                      for corner in order)
    lines += ["## Figures", "", f"Corner {conditions}. "
              f"Delays and energies are read from Liberty at fanout 4, whose load and input slews at each corner are given under Against {peer}. "
              + (f"{compare.CHECK_WORDS} {compare.CLOCK_WORDS} " if checked else "")
              + "A bench figure is the worst of its runs at that corner.", "",
              "| figure | tt | ss | unit | limit | made by |", "| --- | --- | --- | --- | --- | --- |"]
    for (words, typical, unit_name), (_, slow, _) in zip(figures["tt"], figures["ss"]):
        lines.append(f"| {words} | {number(typical)} | {number(slow)} | {unit_name} |  | {CHARACTERISE} |")
    for spec, bench in bench_rows(config, name, root):
        picked = {corner: worst(values, spec, corner) for corner in order}
        netlists = " and ".join(sorted({netlist for _, netlist in picked.values()}))
        limit = " and ".join(f"{word} {spec[key]:g}" for key, word in (("max", "at most"), ("min", "at least")) if key in spec)
        lines.append(f"| {spec.get('about', spec['figure'])} | {number(picked['tt'][0])} | {number(picked['ss'][0])} "
                     f"| {spec.get('unit', '')} | {limit} | signoff run signoff/cells.toml, bench {bench}, {netlists} netlist |")
    lines.append(f"| area, at every corner | {number(width * height)} |  | um2 |  | {LEF} |")
    lines += [""]

    if steps:
        lines += ["## Sleep and wake", "",
                  "Sleep is entered with the sleep steps below, in order, and left with the wake steps, in order.", "",
                  "| step | change | minimum time | what it does | why |", "| --- | --- | --- | --- | --- |"]
        for number_, (phase, change, time, does, why) in enumerate(steps, 1):
            lines.append(f"| {number_}, {phase} | {change} | {time} | {does} | {why} |")
        lines += [""]

    paired = ", ".join(f"{ours} meets {theirs}" for ours, theirs in result["pins"].items())
    lines += [f"## Against {peer}", "",
              f"{peer} is the nearest cell of sg13g2_stdcell. Both cells are extracted and characterised on one bench, "
              "as the Points section of Comparison with the kit's cells describes, and are read arc by arc at two points. "
              "Fanout 4 is the capacitance of four inputs of sg13g2_inv_1 for each unit of drive, and the largest load is the last of the grid. "
              f"At each load the input slews are those that {peer} passes on when it drives a copy of itself. "
              + (f"{compare.CHAIN_WORDS} " if result["clocked"] else "")
              + f"Pin {paired}."]
    for pin, reason in result["left_out"].items():
        lines[-1] += f" {pin} meets no pin of {peer}. {reason.strip()}"
    for pin, reason in result["peer_left_out"].items():
        lines[-1] += f" {pin} of {peer} is left out of its description on our bench. {reason.strip()}"
    lines += ["", "| corner | point | load (pF) | rising input slew (ns) | falling input slew (ns) |", "| --- | --- | --- | --- | --- |"]
    for corner in order:
        for point in comparisons[corner]["points"]:
            lines.append(f"| {corner} | {point.name} | {number(point.load_pf)} | {number(point.slews['rise'])} | {number(point.slews['fall'])} |")
    lines += ["", f"The last column gives {peer} in the kit's own Liberty at the same point, beside the bench figure.", "",
              f"| figure | corner | point | {name} | {peer} | ratio | {peer}, kit's Liberty |", "| --- | --- | --- | --- | --- | --- | --- |"]
    for corner in order:
        comparison = comparisons[corner]
        for row in comparison["delays"]:
            lines.append(f"| delay {compare.arc_name(row['arc'])}, output {row['edge']} (ns) | {corner} | {comparison['points'][row['point']].name} "
                         f"| {number(row['ours'])} | {number(row['bench'])} | {row['ours'] / row['bench']:.2f} | {number(row['kit'])} |")
        for row in comparison["energies"]:
            lines.append(f"| switching energy {compare.arc_name(row['arc'])}, {' plus '.join(row['edges'])} (fJ) | {corner} "
                         f"| {comparison['points'][row['point']].name} | {number(row['ours'])} | {number(row['bench'])} "
                         f"| {row['ours'] / row['bench']:.2f} | {number(row['kit'])} |")
        for row in comparison["clock"]:
            lines.append(f"| clock energy, {compare.clock_name(row)} (fJ) | {corner} | {comparison['points'][row['point']].name} "
                         f"| {number(row['ours'])} | {number(row['bench'])} | {row['ours'] / row['bench']:.2f} | {number(row['kit'])} |")
        leaks = comparison["leakage"]
        lines.append(f"| leakage (pW) | {corner} |  | {number(leaks['ours'])} | {number(leaks['bench'])} "
                     f"| {leaks['ours'] / leaks['bench']:.2f} | {number(leaks['kit'])} |")
    area = result["area"]
    lines += [f"| area (um2) |  |  | {number(area['ours'])} | {number(area['peer'])} | {area['ours'] / area['peer']:.2f} |  |", ""]

    if checked:
        lines += ["A timing check can be negative, so the two cells are set apart by their difference.", "",
                  f"| timing check | corner | point | {name} (ns) | {peer} (ns) | difference (ns) | {peer}, kit's Liberty (ns) |",
                  "| --- | --- | --- | --- | --- | --- | --- |"]
        for corner in order:
            comparison = comparisons[corner]
            for row in comparison["checks"]:
                lines.append(f"| {compare.check_name(row['check'])} | {corner} | {comparison['points'][row['point']].name} "
                             f"| {number(row['ours'])} | {number(row['bench'])} | {row['ours'] - row['bench']:+.4f} | {number(row['kit'])} |")
        lines += [""]

    if known:
        lines += ["## Known weakness" + ("es" if len(known) > 1 else ""), ""]
        for entry, ratios in known:
            lines += [compare.weakness_text([comparisons[corner] for corner in order], entry, ratios), ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write cells/NAME/datasheet.md.")
    parser.add_argument("--values", type=Path, help=f"signoff's values.csv (default {VALUES})")
    parser.add_argument("cells", nargs="+")
    options = parser.parse_args(argv)
    try:
        loaded = compare.Loaded()
        pages = {name: render(name, values_path=options.values, loaded=loaded) for name in options.cells}
    except (DatasheetError, compare.CompareError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for name, text in pages.items():
        path = ROOT / "cells" / name / "datasheet.md"
        files.write(path, text)
        print(f"datasheet: wrote {path.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
