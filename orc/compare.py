"""Compare our cells with their kit peers, both extracted and characterised on one bench."""

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from orc import cells, files, lef, limits
from orc.characterise import drive_of
from orc.specify import LibertyError, arcs, find_cell, read_liberty, table, unit

ROOT = Path(__file__).resolve().parent.parent
STDCELL = Path("libs.ref") / "sg13g2_stdcell"
PROCESS_NAMES = {"tt": "typ", "ss": "slow", "ff": "fast"}
PEERS = Path("tech") / "peers"
PEER_LIB = "build/compare/peers_{corner}.lib"
CHECK = Path("build") / "compare" / "check.json"

# fanout 4: four inputs of the kit's smallest inverter for each unit of drive
LOAD_CELL = "sg13g2_inv_1"
LOAD_PIN = "A"
LOAD_COUNT = 4
POINTS = ("fanout 4", "largest load")

# The input slew is iterated until it repeats the peer's own output slew to 0.01 ps.
SLEW_STEPS = 50
SLEW_SETTLED_NS = 1e-5

EDGES = ("rise", "fall")
OTHER = {"rise": "fall", "fall": "rise"}
SENSES = {"positive_unate": True, "negative_unate": False}
SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLES = ("total_output_net_capacitance",)

# A clocked arc makes both output edges from its clock edge, a clear or a preset only the edge it forces.
CLOCK_EDGES = {"rising_edge": "rise", "falling_edge": "fall"}
FORCED_EDGES = {"combinational": EDGES, "clear": ("fall",), "preset": ("rise",)}

# the related pin's edge of each timing check, and the checked pin's edge of each table
CHECK_TYPES = {"setup_rising": "rise", "hold_rising": "rise", "recovery_rising": "rise", "removal_rising": "rise",
               "setup_falling": "fall", "hold_falling": "fall", "recovery_falling": "fall", "removal_falling": "fall",
               "min_pulse_width": None}
CHECK_TABLES = {"rise_constraint": "rise", "fall_constraint": "fall"}
CHECK_VARIABLES = {"constrained_pin_transition": "checked", "related_pin_transition": "related"}


class CompareError(Exception):
    pass


# inputs

def kit_root():
    try:
        return files.kit() / STDCELL
    except files.FileError as error:
        raise CompareError(str(error)) from None


def kit_lef():
    return kit_root() / "lef" / "sg13g2_stdcell.lef"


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


def peer_liberty(corner, root=ROOT):
    """The peers' Liberty of a corner, characterised on our bench."""
    path = root / PEER_LIB.format(corner=corner["name"])
    if not path.is_file():
        raise CompareError(f"{path}: not built; run make {PEER_LIB.format(corner=corner['name'])}")
    return path


def cell_description(name, root=ROOT):
    """A cell's description by name, or a peer's by its path."""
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


# pins

def pin_map(description, name):
    """({our pin: peer's pin}, {our pin: reason it meets none}) of a cell description."""
    where = f"cells/{name}/cell.toml"
    pins = {pin.get("name"): pin.get("direction") for pin in description.get("pin", []) if isinstance(pin, dict)}
    paired = description.get("peer_pins")
    left = description.get("peer_left_out", {})
    if not isinstance(paired, dict) or not paired:
        raise CompareError(f"{where} has no peer_pins")
    if not isinstance(left, dict):
        raise CompareError(f"{where}: peer_left_out is no table")
    for ours, theirs in paired.items():
        if ours not in pins:
            raise CompareError(f"{where}: peer_pins names {ours}, which is no pin of {name}")
        if not isinstance(theirs, str) or not theirs:
            raise CompareError(f"{where}: peer_pins gives {ours} no pin of the peer")
    if len(set(paired.values())) != len(paired):
        raise CompareError(f"{where}: peer_pins pairs two of our pins with one pin of the peer")
    for ours, reason in left.items():
        if ours not in pins:
            raise CompareError(f"{where}: peer_left_out names {ours}, which is no pin of {name}")
        if ours in paired:
            raise CompareError(f"{where}: {ours} is both paired and left out")
        if not isinstance(reason, str) or not reason.strip():
            raise CompareError(f"{where}: peer_left_out gives {ours} no reason")
    if missing := [pin for pin in pins if pin not in paired and pin not in left]:
        raise CompareError(f"{where}: {', '.join(missing)} neither in peer_pins nor in peer_left_out")
    if not {"input", "output"} <= {pins[pin] for pin in paired}:
        raise CompareError(f"{where}: peer_pins must pair an input and an output")
    return dict(paired), dict(left)


def pairs(our_cell, peer_cell, paired):
    """[((related, pin) of ours, (related, pin) of the peer's)] of every arc of ours between paired pins."""
    found = []
    for related, pin in arcs(our_cell):
        if related in paired and pin in paired:
            found.append(((related, pin), (paired[related], paired[pin])))
    theirs = set(arcs(peer_cell))
    for _, arc in found:
        if arc not in theirs:
            raise CompareError(f"{peer_cell.name} has no arc {arc[0]} => {arc[1]}")
    back = {peer_pin: pin for pin, peer_pin in paired.items()}
    for related, pin in theirs:
        if related in back and pin in back and ((back[related], back[pin]), (related, pin)) not in found:
            raise CompareError(f"{our_cell.name} has no arc {back[related]} => {back[pin]} to meet {peer_cell.name}'s {related} => {pin}")
    for pin, peer_pin in paired.items():
        if our_cell.get("pin", pin) is None:
            raise CompareError(f"{our_cell.name} has no pin {pin}")
        found_pin = peer_cell.get("pin", peer_pin)
        if found_pin is None:
            raise CompareError(f"{peer_cell.name} has no pin {peer_pin}")
        if found_pin.attrs.get("direction") != our_cell.get("pin", pin).attrs.get("direction"):
            raise CompareError(f"{our_cell.name} pin {pin} and {peer_cell.name} pin {peer_pin} differ in direction")
    if not found:
        raise CompareError(f"{our_cell.name}: no arc runs between paired pins")
    return found


# tables

def value_at(library, found, slew_ns, load_pf):
    """The table's value at a slew and load, bilinear between grid points and never beyond them."""
    time, capacitance = unit(library, "time_unit", "s"), unit(library, "capacitive_load_unit", "f")
    targets = {}
    for variable, _ in found.axes:
        if variable in SLEW_VARIABLES:
            targets[variable] = slew_ns * 1e-9 / time
        elif variable in LOAD_VARIABLES:
            targets[variable] = load_pf * 1e-12 / capacitance
        else:
            raise CompareError(f"{found.where}: axis {variable} is neither input slew nor load")
    return interpolate(found, targets)


def check_value_at(library, found, slews_ns):
    """A timing check table's value at the slews of the checked and the related pin ({'checked': ns, 'related': ns})."""
    time = unit(library, "time_unit", "s")
    targets = {}
    for variable, _ in found.axes:
        role = CHECK_VARIABLES.get(variable)
        if role is None or slews_ns.get(role) is None:
            raise CompareError(f"{found.where}: axis {variable} is not the slew of the checked or the related pin")
        targets[variable] = slews_ns[role] * 1e-9 / time
    return interpolate(found, targets)


def interpolate(found, targets):
    """The table's value at {variable: target in the library's units}, bilinear and never beyond the grid."""
    spots = []
    for variable, index in found.axes:
        target = targets[variable]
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


def arc_groups(cell, related, pin, kind="timing"):
    """The groups of a kind (timing, internal_power) of an arc; timing checks are no arc."""
    output = cell.get("pin", pin)
    groups = [group for group in output.all(kind) if group.attrs.get("related_pin") == related
              and group.attrs.get("timing_type") not in CHECK_TYPES] if output else []
    if not groups:
        raise CompareError(f"{cell.name}: no {kind} group from {related} to {pin}")
    return groups


def arc_table(library, cell, group, related, pin, kind):
    tables = group.all(kind)
    if not tables:
        raise CompareError(f"{cell.name} ({related} => {pin}): no {kind} table")
    return table(library, tables[0], f"{cell.name} ({related} => {pin}) {kind}")


def arc_sense(cell, related, pin):
    """True for a positive unate arc, False for a negative one."""
    senses = {group.attrs.get("timing_sense") for group in arc_groups(cell, related, pin)}
    if len(senses) != 1 or not senses <= set(SENSES):
        raise CompareError(f"{cell.name} ({related} => {pin}): timing_sense {', '.join(sorted(map(str, senses)))}, "
                           "and only a unate arc can be compared")
    return SENSES[senses.pop()]


def input_edge(edge, positive):
    """The input edge that makes an output edge."""
    return edge if positive else OTHER[edge]


def edge_map(cell, related, pin):
    """{output edge: the input edge that makes it} of an arc, for each output edge its timing type gives.

    Every timing group of the arc must hold a delay table for each of those edges and for no other."""
    where = f"{cell.name} ({related} => {pin})"
    groups = arc_groups(cell, related, pin)
    types = {group.attrs.get("timing_type", "combinational") for group in groups}
    if len(types) != 1:
        raise CompareError(f"{where}: timing types {', '.join(sorted(types))} in one arc")
    kind = types.pop()
    if kind in CLOCK_EDGES:
        found = {edge: CLOCK_EDGES[kind] for edge in EDGES}
    elif kind in FORCED_EDGES:
        positive = arc_sense(cell, related, pin)
        found = {edge: input_edge(edge, positive) for edge in FORCED_EDGES[kind]}
    else:
        raise CompareError(f"{where}: timing_type {kind} cannot be compared")
    for group in groups:
        for edge in EDGES:
            if edge in found and not group.all(f"cell_{edge}"):
                raise CompareError(f"{where}: no cell_{edge} table")
            if edge not in found and group.all(f"cell_{edge}"):
                raise CompareError(f"{where}: a {kind} arc with a cell_{edge} table")
    return found


def lookup(library, cell, related, pin, kind, slew_ns, load_pf):
    """ns of a delay or transition table at a point, the largest over the arc's timing groups."""
    time = unit(library, "time_unit", "s") / 1e-9
    return max(value_at(library, arc_table(library, cell, group, related, pin, kind), slew_ns, load_pf) * time
               for group in arc_groups(cell, related, pin))


def grid(library, cell, related, pin):
    """(slews in ns, loads in pF) of the arc's first cell_rise table."""
    found = arc_table(library, cell, arc_groups(cell, related, pin)[0], related, pin, "cell_rise")
    time, capacitance = unit(library, "time_unit", "s") / 1e-9, unit(library, "capacitive_load_unit", "f") / 1e-12
    axes = {}
    for variable, index in found.axes:
        if variable in SLEW_VARIABLES:
            axes["slew"] = [value * time for value in index]
        elif variable in LOAD_VARIABLES:
            axes["load"] = [value * capacitance for value in index]
    if set(axes) != {"slew", "load"}:
        raise CompareError(f"{found.where}: the table needs a slew and a load axis")
    return axes["slew"], axes["load"]


@dataclass
class Point:
    """A load and the slews of a rising and a falling input edge."""
    name: str
    load_pf: float
    slews: dict
    steps: int = 0


def settle_slews(library, cell, related, pin, load_pf):
    """({edge: ns}, steps): the slews that a chain of the cell, each stage loaded with load_pf, passes on.

    Each step drives the arc with the slews the last step gave out, starting at the grid's least slew.
    In a chain of flip-flops each output clocks the next stage, so both output slews come from the clock edge."""
    edges = edge_map(cell, related, pin)
    if set(edges) != set(EDGES):
        raise CompareError(f"{cell.name} ({related} => {pin}): the slews need an arc with both output edges")
    start = grid(library, cell, related, pin)[0][0]
    slews = {edge: start for edge in EDGES}
    for step in range(1, SLEW_STEPS + 1):
        given = {edge: lookup(library, cell, related, pin, f"{edge}_transition", slews[edges[edge]], load_pf)
                 for edge in EDGES}
        if all(abs(given[edge] - slews[edge]) <= SLEW_SETTLED_NS for edge in EDGES):
            return given, step
        slews = given
    raise CompareError(f"{cell.name} ({related} => {pin}): the input slew at {load_pf:g} pF did not settle in {SLEW_STEPS} steps")


def load_capacitance(kit):
    """pF of one input of the kit's load inverter."""
    cell = find_cell(kit, LOAD_CELL)
    pin = cell.get("pin", LOAD_PIN)
    if pin is None or "capacitance" not in pin.attrs:
        raise CompareError(f"{LOAD_CELL} pin {LOAD_PIN} has no capacitance in library {kit.name}")
    try:
        value = float(pin.attrs["capacitance"])
    except ValueError:
        raise CompareError(f"{LOAD_CELL} pin {LOAD_PIN}: capacitance {pin.attrs['capacitance']!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise CompareError(f"{LOAD_CELL} pin {LOAD_PIN}: capacitance {value:g}")
    return value * unit(kit, "capacitive_load_unit", "f") / 1e-12


def points(bench, cell, related, pin, kit, drive):
    """The two points of a pair: fanout 4 and the largest load of the grid, each with the peer's own slews."""
    loads = [LOAD_COUNT * load_capacitance(kit) * drive, grid(bench, cell, related, pin)[1][-1]]
    found = []
    for name, load in zip(POINTS, loads):
        slews, steps = settle_slews(bench, cell, related, pin, load)
        found.append(Point(name, load, slews, steps))
    return found


def delay(library, cell, related, pin, edge, point):
    """ns of one output edge of an arc."""
    edges = edge_map(cell, related, pin)
    if edge not in edges:
        raise CompareError(f"{cell.name} ({related} => {pin}): no output {edge} in this arc")
    return lookup(library, cell, related, pin, f"cell_{edge}", point.slews[edges[edge]], point.load_pf)


def energy(library, cell, related, pin, point):
    """fJ of an arc's internal energy over the output edges it makes (rise plus fall), summed over supplies.

    Groups of one supply that differ by when are taken at their largest."""
    edges = edge_map(cell, related, pin)
    scale = unit(library, "capacitive_load_unit", "f") * unit(library, "voltage_unit", "V") ** 2 / 1e-15
    each = {}
    for group in arc_groups(cell, related, pin, "internal_power"):
        total = sum(value_at(library, arc_table(library, cell, group, related, pin, f"{edge}_power"),
                             point.slews[source], point.load_pf) for edge, source in edges.items())
        supply = group.attrs.get("related_pg_pin", "")
        each[supply] = max(each.get(supply, total), total)
    return sum(each.values()) * scale


def leakage(library, cell):
    if "cell_leakage_power" not in cell.attrs:
        raise CompareError(f"{cell.name} has no cell_leakage_power")
    try:
        value = float(cell.attrs["cell_leakage_power"])
    except ValueError:
        raise CompareError(f"{cell.name}: cell_leakage_power {cell.attrs['cell_leakage_power']!r}") from None
    return value * unit(library, "leakage_power_unit", "W") / 1e-12


# timing checks

def timing_checks(cell):
    """[(timing type, checked pin, related pin, table)] of every timing check of a cell."""
    found = []
    for pin in cell.all("pin"):
        for group in pin.all("timing"):
            kind = group.attrs.get("timing_type")
            if kind not in CHECK_TYPES:
                continue
            related = group.attrs.get("related_pin", pin.name)
            if kind == "min_pulse_width" and related != pin.name:
                raise CompareError(f"{cell.name}: min_pulse_width of {pin.name} against another pin, {related}")
            tables = [name for name in CHECK_TABLES if group.all(name)]
            if not tables:
                raise CompareError(f"{cell.name}: {kind} of {pin.name} against {related} has no rise_constraint or fall_constraint table")
            found += [(kind, pin.name, related, name) for name in tables]
    order = list(CHECK_TYPES)
    return sorted(dict.fromkeys(found), key=lambda check: order.index(check[0]))


def timing_check(library, cell, check, point):
    """ns of a timing check at a point, the largest over its groups.

    The checked pin's edge is read at the point's slew of that edge and the related pin's at the slew of its
    active edge. A pulse width reads the pulse's first edge."""
    kind, pin, related, name = check
    where = f"{cell.name} {kind} of {pin} against {related}"
    found = cell.get("pin", pin)
    groups = [group for group in (found.all("timing") if found else [])
              if group.attrs.get("timing_type") == kind and group.attrs.get("related_pin", pin) == related]
    if not groups:
        raise CompareError(f"{where}: no such timing group")
    slews = {"checked": point.slews[CHECK_TABLES[name]], "related": point.slews[CHECK_TYPES[kind] or CHECK_TABLES[name]]}
    time = unit(library, "time_unit", "s") / 1e-9
    values = []
    for group in groups:
        tables = group.all(name)
        if not tables:
            raise CompareError(f"{where}: no {name} table")
        values.append(check_value_at(library, table(library, tables[0], f"{where} {name}"), slews) * time)
    return max(values)


# a flip-flop's clock energy with its state held

def when_holds(text, levels, where):
    """Whether a Liberty when condition holds at {pin: level}."""
    if not re.fullmatch(r"[\w\s!&|*+()]+", text):
        raise CompareError(f"{where}: cannot read when {text!r}")
    if missing := set(re.findall(r"[A-Za-z_]\w*", text)) - set(levels):
        raise CompareError(f"{where}: when {text!r} names {', '.join(sorted(missing))}, which the held state does not give")
    words = re.sub(r"!\s*", " not ", text.replace("*", "&").replace("+", "|")).replace("&", " and ").replace("|", " or ")
    try:
        return bool(eval(words, {"__builtins__": {}}, {name: bool(level) for name, level in levels.items()}))
    except SyntaxError:
        raise CompareError(f"{where}: cannot read when {text!r}") from None


def flop_pins(table, where):
    """{key: (pin, active level)} of the clocked_on, next_state, clear, preset and retain a [sequential] table gives."""
    if not isinstance(table, dict):
        raise CompareError(f"{where} is no table")
    found = {}
    for key in ("clocked_on", "next_state", "clear", "preset", "retain"):
        if key not in table and key not in ("clocked_on", "next_state"):
            continue
        text = table.get(key)
        if not isinstance(text, str) or not re.fullmatch(r"\s*!?\s*\w+\s*", text):
            raise CompareError(f"{where}: {key} = {text!r} is neither a pin nor its inverse")
        found[key] = (text.replace("!", "").strip(), "!" not in text)
    if not found["clocked_on"][1]:
        raise CompareError(f"{where}: only a rising clock is compared")
    if not found["next_state"][1]:
        raise CompareError(f"{where}: next_state must be a plain data pin")
    return found


def held_states(description, name):
    """(clock pin, {state: {pin: level}}) of a flip-flop's description, holding 0 and 1 with its data pin at the
    state and its clear, preset and retain pins released; None for a cell without [sequential]."""
    if "sequential" not in description:
        return None
    found = flop_pins(description["sequential"], f"cells/{name}/cell.toml [sequential]")
    released = {pin: not active for key, (pin, active) in found.items() if key in ("clear", "preset", "retain")}
    data = found["next_state"][0]
    return found["clocked_on"][0], {state: {**released, data: state} for state in (False, True)}


def liberty_levels(cell, given, state):
    """The given input levels with each output that shows the state or its inverse, by its function."""
    flops = cell.all("ff")
    if len(flops) != 1 or len(flops[0].args) != 2:
        raise CompareError(f"{cell.name}: expected one ff group with two state variables")
    names = flops[0].args
    levels = dict(given)
    for pin in cell.all("pin"):
        function = pin.attrs.get("function", "").replace(" ", "")
        if pin.attrs.get("direction") == "output" and function:
            if function == names[0]:
                levels[pin.name] = state
            elif function in (names[1], f"!{names[0]}"):
                levels[pin.name] = not state
    return levels


def clock_energy(library, cell, clock, levels, point):
    """fJ of a clock pin's own internal energy over one rise and one fall in a held state, summed over supplies.

    In each supply the groups whose when holds are taken at their largest, and a group without when serves
    only where none holds."""
    where = f"{cell.name} pin {clock}"
    pin = cell.get("pin", clock)
    groups = [group for group in (pin.all("internal_power") if pin else []) if group.attrs.get("related_pin", clock) == clock]
    if not groups:
        raise CompareError(f"{where}: no internal_power group of its own")
    scale = unit(library, "capacitive_load_unit", "f") * unit(library, "voltage_unit", "V") ** 2 / 1e-15
    supplies = {}
    for group in groups:
        supplies.setdefault(group.attrs.get("related_pg_pin", ""), []).append(group)
    total = 0.0
    for supply, found in supplies.items():
        chosen = [group for group in found if "when" in group.attrs and when_holds(group.attrs["when"], levels, where)]
        chosen = chosen or [group for group in found if "when" not in group.attrs]
        if not chosen:
            state = "&".join(f"{'' if level else '!'}{name}" for name, level in levels.items())
            raise CompareError(f"{where}: no internal_power group{' of ' + supply if supply else ''} holds at {state}")
        sums = []
        for group in chosen:
            parts = []
            for edge in EDGES:
                tables = group.all(f"{edge}_power")
                if not tables:
                    raise CompareError(f"{where}: an internal_power group without {edge}_power")
                parts.append(value_at(library, table(library, tables[0], f"{where} {edge}_power"), point.slews[edge], point.load_pf))
            sums.append(sum(parts))
        total += max(sums)
    return total * scale


# comparison

def compare(name, corner, root=ROOT, loaded=None, our_lib=None, peer_lib=None, kit_lib=None, our_lef=None, peer_lef=None):
    """One cell against its peer at one corner: pins, points, and each figure of ours, of the peer on our bench
    and of the peer in the kit's Liberty."""
    loaded = loaded or Loaded()
    description = cell_description(name, root)
    peer = description.get("peer")
    if not peer:
        raise CompareError(f"cells/{name}/cell.toml names no peer")
    paired, left = pin_map(description, name)
    drive = float(description.get("drive", drive_of(name)))
    peer_description = cell_description(Path(root) / PEERS / f"{peer}.toml")
    if peer_description.get("name") != peer:
        raise CompareError(f"{PEERS / f'{peer}.toml'} describes {peer_description.get('name')!r}, not {peer}")
    peer_drive = float(peer_description.get("drive", drive_of(peer)))
    if peer_drive != drive:
        raise CompareError(f"{name} has drive {drive:g} and its peer {peer} {peer_drive:g}")
    peer_left = peer_left_out(peer_description, peer)
    held = held_states(description, name)
    ours = loaded(our_lib or our_liberty(corner, root))
    bench = loaded(peer_lib or peer_liberty(corner, root))
    kit = loaded(kit_lib or kit_liberty(corner))

    try:
        our_cell, bench_cell, kit_cell = find_cell(ours, name), find_cell(bench, peer), find_cell(kit, peer)
        matched = pairs(our_cell, bench_cell, paired)
        pairs(our_cell, kit_cell, paired)
        if missing := [pin for pin in peer_left if kit_cell.get("pin", pin) is None]:
            raise CompareError(f"{PEERS / f'{peer}.toml'} leaves out {', '.join(missing)}, which {peer} does not have")
        edges = {}
        for (related, pin), (peer_related, peer_pin) in matched:
            maps = [edge_map(our_cell, related, pin), edge_map(bench_cell, peer_related, peer_pin),
                    edge_map(kit_cell, peer_related, peer_pin)]
            if any(found != maps[0] for found in maps[1:]):
                raise CompareError(f"{name} ({related} => {pin}) and {peer} ({peer_related} => {peer_pin}) differ in sense")
            edges[related, pin] = [edge for edge in EDGES if edge in maps[0]]
        lead = [pair for pair in matched if len(edges[pair[0]]) == len(EDGES)]
        if not lead:
            raise CompareError(f"{name}: no paired arc makes both output edges, so no point can be set")
        found = points(bench, bench_cell, *lead[0][1], kit, drive)
        clocked = arc_groups(bench_cell, *lead[0][1])[0].attrs.get("timing_type") in CLOCK_EDGES
        checks = paired_checks(our_cell, [bench_cell, kit_cell], paired)

        delays, energies, constraints, clocks = [], [], [], []
        for at, point in enumerate(found):
            for (related, pin), (peer_related, peer_pin) in matched:
                for edge in edges[related, pin]:
                    delays.append({"arc": (related, pin), "peer_arc": (peer_related, peer_pin), "edge": edge, "point": at,
                                   "ours": delay(ours, our_cell, related, pin, edge, point),
                                   "bench": delay(bench, bench_cell, peer_related, peer_pin, edge, point),
                                   "kit": delay(kit, kit_cell, peer_related, peer_pin, edge, point)})
                energies.append({"arc": (related, pin), "peer_arc": (peer_related, peer_pin), "point": at,
                                 "edges": tuple(edges[related, pin]),
                                 "ours": energy(ours, our_cell, related, pin, point),
                                 "bench": energy(bench, bench_cell, peer_related, peer_pin, point),
                                 "kit": energy(kit, kit_cell, peer_related, peer_pin, point)})
            for check, peer_check in checks:
                constraints.append({"check": check, "peer_check": peer_check, "point": at,
                                    "ours": timing_check(ours, our_cell, check, point),
                                    "bench": timing_check(bench, bench_cell, peer_check, point),
                                    "kit": timing_check(kit, kit_cell, peer_check, point)})
            if held:
                clocks.append(held_clock_energies(held, paired, point, at, (ours, our_cell), (bench, bench_cell), (kit, kit_cell)))
        leaks = {"ours": leakage(ours, our_cell), "bench": leakage(bench, bench_cell), "kit": leakage(kit, kit_cell)}
    except LibertyError as error:
        raise CompareError(str(error)) from None
    area = {"ours": lef_area(our_lef or Path(root) / "lef" / f"{name}.lef", name), "peer": lef_area(peer_lef or kit_lef(), peer)}
    return {"cell": name, "peer": peer, "corner": corner["name"], "pins": paired, "left_out": left, "points": found,
            "delays": delays, "energies": energies, "checks": constraints, "clock": clocks, "leakage": leaks, "area": area,
            "peer_left_out": peer_left, "clocked": clocked, "weakness": description.get("weakness", [])}


def peer_left_out(description, peer):
    """{pin: reason} of the peer's pins that its description leaves out."""
    where = PEERS / f"{peer}.toml"
    left = description.get("left_out", {})
    if not isinstance(left, dict):
        raise CompareError(f"{where}: left_out is no table")
    described = {pin.get("name") for pin in description.get("pin", []) if isinstance(pin, dict)}
    for pin, reason in left.items():
        if not isinstance(reason, str) or not reason.strip():
            raise CompareError(f"{where}: left_out gives {pin} no reason")
        if pin in described:
            raise CompareError(f"{where}: {pin} is both described and left out")
    return dict(left)


def paired_checks(our_cell, peer_cells, paired):
    """[(our check, the peer's check)] of every timing check of ours between paired pins, which each peer cell must
    have, and which must meet every check of theirs between paired pins."""
    back = {theirs: ours for ours, theirs in paired.items()}
    found = [(check, (check[0], paired[check[1]], paired[check[2]], check[3])) for check in timing_checks(our_cell)
             if check[1] in paired and check[2] in paired]
    for cell in peer_cells:
        theirs = timing_checks(cell)
        for (kind, pin, related, table_name), peer_check in found:
            if peer_check not in theirs:
                raise CompareError(f"{cell.name} has no {kind} {table_name} of {peer_check[1]} against {peer_check[2]}")
        for kind, pin, related, table_name in theirs:
            if pin in back and related in back and (kind, back[pin], back[related], table_name) not in [check for check, _ in found]:
                raise CompareError(f"{our_cell.name} has no {kind} {table_name} of {back[pin]} against {back[related]} "
                                   f"to meet {cell.name}'s")
    return found


def held_clock_energies(held, paired, point, at, ours, bench, kit):
    """The row of the clock energy with the state held, at a point: each cell at the larger of its two states.

    The peer's levels are ours on the paired pins, and a pin of ours that meets none of the peer's is dropped."""
    clock, states = held
    if clock not in paired:
        raise CompareError(f"the clock {clock} meets no pin of the peer")
    row = {"pin": clock, "peer_pin": paired[clock], "point": at}
    for side, (library, cell), mapping in (("ours", ours, None), ("bench", bench, paired), ("kit", kit, paired)):
        found = []
        for state, levels in states.items():
            given = dict(levels) if mapping is None else {mapping[pin]: level for pin, level in levels.items() if pin in mapping}
            pin = clock if mapping is None else mapping[clock]
            found.append(clock_energy(library, cell, pin, liberty_levels(cell, given, state), point))
        row[side] = max(found)
    return row


def weaknesses(results):
    """[(weakness entry, {(point, corner): ratio of our delay to the peer's on the bench})] of one cell's [[weakness]] entries.

    An entry names a paired input, an output edge and a point, and ours must be the slower there at every corner."""
    if not results:
        raise CompareError("no comparison to read the weaknesses from")
    name = results[0]["cell"]
    found = []
    for entry in results[0]["weakness"]:
        if not isinstance(entry, dict):
            raise CompareError(f"cells/{name}/cell.toml: a weakness is no table")
        where = f"cells/{name}/cell.toml weakness {entry.get('pin')} {entry.get('edge')}"
        if not isinstance(entry.get("reason"), str) or not entry["reason"].strip():
            raise CompareError(f"{where}: no reason")
        if entry.get("point") not in POINTS:
            raise CompareError(f"{where}: point {entry.get('point')!r} is not one of {', '.join(POINTS)}")
        ratios = {}
        for result in results:
            for at, point in enumerate(result["points"]):
                rows = [row for row in result["delays"] if row["arc"][0] == entry.get("pin") and row["edge"] == entry.get("edge")
                        and row["point"] == at]
                if len(rows) != 1:
                    raise CompareError(f"{where}: no paired arc from {entry.get('pin')} with output edge {entry.get('edge')!r}")
                ratios[point.name, result["corner"]] = rows[0]["ours"] / rows[0]["bench"]
        if faster := [corner for (point, corner), ratio in ratios.items() if point == entry["point"] and ratio <= 1]:
            raise CompareError(f"{where}: {name} is no slower than its peer at {', '.join(faster)}; remove the weakness")
        found.append((entry, ratios))
    return found


POINT_WORDS = {"fanout 4": "at fanout 4", "largest load": "at the largest load"}


def weakness_text(results, entry, ratios):
    """One paragraph on a weakness, its ratios at every point and corner and its reason."""
    first = results[0]
    row = [row for row in first["delays"] if row["arc"][0] == entry["pin"]][0]
    arc, peer_arc = row["arc"], row["peer_arc"]
    corners_seen = list(dict.fromkeys(result["corner"] for result in results))
    parts = []
    for point in [entry["point"]] + [other for other in POINTS if other != entry["point"]]:
        loads = list(dict.fromkeys(number(found.load_pf) for result in results for found in result["points"] if found.name == point))
        times = " and ".join(f"{ratios[point, corner]:.2f} times at {corner}" for corner in corners_seen)
        parts.append(f"{times} {POINT_WORDS[point]} ({' and '.join(loads)} pF)")
    parts[0] = parts[0].replace(" times at", " times as long at", 1)
    return (f"{arc[1]} takes longer to {entry['edge']} from {arc[0]} than {peer_arc[1]} of {first['peer']} does: "
            + ", and ".join(parts) + f". {entry['reason'].strip()}")


# the check's figures

def read_check(path, results):
    """The second simulation's result, checked against the comparison it claims to match."""
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CompareError(f"{path}: missing; run make compare-check") from None
    except (OSError, json.JSONDecodeError) as error:
        raise CompareError(f"{path}: unreadable ({error})") from None
    try:
        key = (data["cell"], data["corner"], data["point"])
        arc = tuple(data["arc"])
        edges = {edge: {field: float(data["edges"][edge][field]) for field in ("ours_ns", "peer_ns", "table_ours_ns", "table_peer_ns")}
                 for edge in EDGES}
        spent = {field: float(data["energy"][field]) for field in ("ours_fj", "peer_fj", "table_ours_fj", "table_peer_fj")}
        tolerance, passed = float(data["tolerance"]), data["passed"]
        load, slews = float(data["load_pf"]), {edge: float(data["slews"][edge]) for edge in EDGES}
        absolute = None
        if "absolute" in data:
            absolute = {cell: {figure: {field: float(data["absolute"][cell][figure][field]) for field in ("simulated", "table")}
                               for figure in (*EDGES, "energy")} for cell in (data["cell"], data["peer"])}
            float(data["absolute_tolerance"])
    except (KeyError, TypeError, ValueError) as error:
        raise CompareError(f"{path}: garbled ({error!r})") from None
    if absolute:
        given = {side: {**{edge: (edges[edge][f"{side}_ns"], edges[edge][f"table_{side}_ns"]) for edge in EDGES},
                        "energy": (spent[f"{side}_fj"], spent[f"table_{side}_fj"])} for side in ("ours", "peer")}
        for side, cell in (("ours", data["cell"]), ("peer", data["peer"])):
            if any(not math.isclose(absolute[cell][figure][field], value, rel_tol=1e-9)
                   for figure, values in given[side].items() for field, value in zip(("simulated", "table"), values)):
                raise CompareError(f"{path}: garbled (the figures of {cell} disagree with its ratios)")
    if passed is not True:
        raise CompareError(f"{path}: the second simulation did not pass")
    result = [found for found in results if (found["cell"], found["corner"]) == key[:2]]
    if not result:
        raise CompareError(f"{path}: checks {key[0]} at {key[1]}, which this comparison does not hold")
    point = [at for at, found in enumerate(result[0]["points"]) if found.name == key[2]]
    if not point:
        raise CompareError(f"{path}: no point {key[2]!r}")
    recorded = [((row["ours"], row["bench"]), (edges[row["edge"]]["table_ours_ns"], edges[row["edge"]]["table_peer_ns"]))
                for row in result[0]["delays"] if row["point"] == point[0] and row["arc"] == arc]
    recorded += [((row["ours"], row["bench"]), (spent["table_ours_fj"], spent["table_peer_fj"]))
                 for row in result[0]["energies"] if row["point"] == point[0] and row["arc"] == arc]
    same = all(math.isclose(mine, written, rel_tol=1e-9) for values, copy in recorded for mine, written in zip(values, copy))
    if len(recorded) != len(EDGES) + 1 or not same:
        raise CompareError(f"{path}: made from other tables than this comparison; run make compare-check")
    return dict(data, edges=edges, energy=spent, tolerance=tolerance, load_pf=load, slews=slews, absolute=absolute)


# the page

def number(value):
    return f"{value:.4g}"


def arc_name(arc):
    return f"{arc[0]} to {arc[1]}"


EDGE_WORDS = {"rise": "rising", "fall": "falling"}


def check_name(check):
    """A timing check in words, as 'setup, D rising against CLK rising' or 'minimum pulse width, CLK high'."""
    kind, pin, related, name = check
    if kind == "min_pulse_width":
        return f"minimum pulse width, {pin} {'high' if CHECK_TABLES[name] == 'rise' else 'low'}"
    return f"{kind.split('_')[0]}, {pin} {EDGE_WORDS[CHECK_TABLES[name]]} against {related} {EDGE_WORDS[CHECK_TYPES[kind]]}"


def clock_name(row):
    return f"{row['pin']} with the state held, rise plus fall"


CHECK_WORDS = ("A timing check is read with the checked pin's edge at the point's slew of that edge and the clock's "
               "rising edge at the rising slew, and a minimum pulse width at the slew of the pulse's first edge.")
CLOCK_WORDS = ("The clock energy of a flip-flop is the clock pin's own internal energy over one rising and one falling edge "
               "while the state holds (data equal to the state, clear and retention released), the larger of the states "
               "0 and 1. The clock toggles on every cycle, the output only when the data changes.")
CHAIN_WORDS = ("For a flip-flop each copy's output clocks the next copy, so both slews are those of the output after a "
               "rising clock edge, and the data and clear pins are read at the same slews.")


def page(results, checks, command):
    peers = list(dict.fromkeys(result["peer"] for result in results))
    corners_seen = list(dict.fromkeys(result["corner"] for result in results))
    lines = ["# Comparison with the kit's cells", "",
             "Generated by orc/compare.py (make compare). Edit the generator, cells/NAME/cell.toml or tech/peers/, not this page.", "",
             "Each of our cells is set beside its peer, the nearest cell of sg13g2_stdcell, on one bench. "
             "Both cells are extracted by `signoff extract` and characterised by orc/characterise.py with the same decks, "
             "grid and corners, so a ratio compares like with like. "
             "The peer's figure in the kit's own Liberty stands in a column of its own. "
             "It comes with the kit, not from this bench, and its distance from the bench figure shows how far "
             "a comparison against the kit's Liberty would be off.", "",
             "## Run", "",
             f"Every figure on this page was made by `{command}` on the tree this page is committed with. "
             f"For each peer ({', '.join(peers)}) that ran `signoff extract signoff/cells.toml PEER`, and at each corner "
             f"({', '.join(corners_seen)}) `python3 -m orc.characterise --corner CORNER --cell-toml 'tech/peers/{{cell}}.toml' "
             f"--netlist 'build/extracted/{{cell}}.spice'` with the kit's LEF, into {PEER_LIB.format(corner='CORNER')}. "
             "Our cells were read from lib/ and lef/, the peers' areas from the kit's LEF and the load inverter's capacitance "
             "from the kit's Liberty of each corner. The second simulation at the end is `make compare-check`, "
             "which `make compare` runs first.", ""]

    lines += ["## Pins", "",
              "Two cells are compared arc by arc, from one input to one output, on the pins that cells/NAME/cell.toml pairs.", "",
              "| cell | kit cell | pins paired (ours = kit's) | left out |", "| --- | --- | --- | --- |"]
    seen = {}
    for result in results:
        seen.setdefault(result["cell"], result)
    for result in seen.values():
        paired = ", ".join(f"{ours} = {theirs}" for ours, theirs in result["pins"].items())
        lines.append(f"| {result['cell']} | {result['peer']} | {paired} | {', '.join(result['left_out']) or 'none'} |")
    lines.append("")
    for result in seen.values():
        for pin, reason in result["left_out"].items():
            lines += [f"{pin} of {result['cell']} meets no pin of {result['peer']}. {reason.strip()}", ""]
        for pin, reason in result["peer_left_out"].items():
            lines += [f"{pin} of {result['peer']} is left out of its description on our bench. {reason.strip()}", ""]

    lines += ["## Points", "",
              f"Each pair is read at two loads. Fanout 4 is the capacitance of {LOAD_COUNT} inputs of {LOAD_CELL} "
              f"(pin {LOAD_PIN} in the kit's Liberty of the corner) for each unit of drive, and the drive is read from "
              "the cell's name as the characteriser reads it. The largest load is the last of the grid. "
              "At each load the input slews are those that the peer passes on when it drives a copy of itself with that load. "
              f"They are found by iteration on the peer's transition tables of the bench, from the grid's least slew, "
              f"until a step moves neither slew by more than {SLEW_SETTLED_NS * 1e3:g} ps, "
              f"and the comparison fails if {SLEW_STEPS} steps do not get there. "
              "An output edge is read at the slew of the input edge that makes it."
              + (f" {CHAIN_WORDS}" if any(result["clocked"] for result in results) else ""), "",
              "| cell | kit cell | corner | point | load (pF) | rising input slew (ns) | falling input slew (ns) | steps |",
              "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for result in results:
        for point in result["points"]:
            lines.append(f"| {result['cell']} | {result['peer']} | {result['corner']} | {point.name} | {number(point.load_pf)} "
                         f"| {number(point.slews['rise'])} | {number(point.slews['fall'])} | {point.steps} |")
    lines.append("")

    lines += ["## Delay", "",
              "Delays run from 50 % of the input to 50 % of the output. The bench columns hold ours and the peer's on one bench, "
              "and the last two give the peer in the kit's Liberty at the same point.", "",
              "| cell | arc | kit arc | output edge | corner | point | ours (ns) | kit cell, bench (ns) | ours / kit cell "
              "| kit cell, kit's Liberty (ns) | kit's Liberty / bench |",
              "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for result in results:
        for row in result["delays"]:
            lines.append(f"| {result['cell']} | {arc_name(row['arc'])} | {arc_name(row['peer_arc'])} | {row['edge']} "
                         f"| {result['corner']} | {result['points'][row['point']].name} | {number(row['ours'])} "
                         f"| {number(row['bench'])} | {row['ours'] / row['bench']:.2f} | {number(row['kit'])} "
                         f"| {row['kit'] / row['bench']:.2f} |")
    lines.append("")

    lines += ["## Switching energy", "",
              "The switching energy of an arc is its rise plus fall internal energy. That is the energy drawn from the supplies "
              "over both edges, less leakage and less the supply voltage times the charge that the load takes while it rises.", "",
              "| cell | arc | kit arc | corner | point | ours (fJ) | kit cell, bench (fJ) | ours / kit cell "
              "| kit cell, kit's Liberty (fJ) | kit's Liberty / bench |",
              "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for result in results:
        for row in result["energies"]:
            only = "" if len(row["edges"]) == len(EDGES) else f", {' plus '.join(row['edges'])} only"
            lines.append(f"| {result['cell']} | {arc_name(row['arc'])}{only} | {arc_name(row['peer_arc'])} | {result['corner']} "
                         f"| {result['points'][row['point']].name} | {number(row['ours'])} | {number(row['bench'])} "
                         f"| {row['ours'] / row['bench']:.2f} | {number(row['kit'])} | {row['kit'] / row['bench']:.2f} |")
    if any(result["clock"] for result in results):
        lines += ["", CLOCK_WORDS, "",
                  "| cell | clock | kit clock | corner | point | ours (fJ) | kit cell, bench (fJ) | ours / kit cell "
                  "| kit cell, kit's Liberty (fJ) | kit's Liberty / bench |",
                  "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
        for result in results:
            for row in result["clock"]:
                lines.append(f"| {result['cell']} | {clock_name(row)} | {row['peer_pin']} | {result['corner']} "
                             f"| {result['points'][row['point']].name} | {number(row['ours'])} | {number(row['bench'])} "
                             f"| {row['ours'] / row['bench']:.2f} | {number(row['kit'])} | {row['kit'] / row['bench']:.2f} |")
    lines.append("")

    if any(result["checks"] for result in results):
        lines += ["## Timing checks", "",
                  f"{CHECK_WORDS} A check can be negative, so the two cells are set apart by their difference, not a ratio.", "",
                  "| cell | check | kit cell's check | corner | point | ours (ns) | kit cell, bench (ns) | ours - kit cell (ns) "
                  "| kit cell, kit's Liberty (ns) | kit's Liberty - bench (ns) |",
                  "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
        for result in results:
            for row in result["checks"]:
                lines.append(f"| {result['cell']} | {check_name(row['check'])} | {check_name(row['peer_check'])} "
                             f"| {result['corner']} | {result['points'][row['point']].name} | {number(row['ours'])} "
                             f"| {number(row['bench'])} | {row['ours'] - row['bench']:+.4f} | {number(row['kit'])} "
                             f"| {row['kit'] - row['bench']:+.4f} |")
        lines.append("")

    lines += ["## Leakage and area", "",
              "Leakage is cell_leakage_power, and area is the SIZE of each LEF macro.", "",
              "| cell | kit cell | figure | corner | ours | kit cell, bench | ours / kit cell | kit cell, kit's Liberty | kit's Liberty / bench |",
              "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for result in results:
        leaks = result["leakage"]
        lines.append(f"| {result['cell']} | {result['peer']} | leakage (pW) | {result['corner']} | {number(leaks['ours'])} "
                     f"| {number(leaks['bench'])} | {leaks['ours'] / leaks['bench']:.2f} | {number(leaks['kit'])} "
                     f"| {leaks['kit'] / leaks['bench']:.2f} |")
    for result in seen.values():
        area = result["area"]
        lines.append(f"| {result['cell']} | {result['peer']} | area (um2) |  | {number(area['ours'])} | {number(area['peer'])} "
                     f"| {area['ours'] / area['peer']:.2f} |  |  |")
    lines.append("")

    known = [(cell, found) for cell in seen for found in weaknesses([result for result in results if result["cell"] == cell])]
    if known:
        lines += ["## Known weaknesses", ""]
        for cell, (entry, ratios) in known:
            lines += [f"{cell}: {weakness_text([result for result in results if result['cell'] == cell], entry, ratios)}", ""]

    lines += ["## Second simulation", ""]
    for check in checks:
        lines += second_simulation(check)
    return "\n".join(lines) + "\n"


def second_simulation(check):
    arc = f"{check['arc'][0]} to {check['arc'][1]}"
    ratios = [values["table_ours_ns"] / values["table_peer_ns"] for values in check["edges"].values()]
    spread = max(ratios) / min(ratios) - 1
    where = (f"at corner {check['corner']} and point {check['point']} ({number(check['load_pf'])} pF, input slews "
             f"{number(check['slews']['rise'])} ns rising and {number(check['slews']['fall'])} ns falling)")
    if check.get("absolute"):
        spreads = []
        for cell in (check["cell"], check["peer"]):
            rise, fall = (check["absolute"][cell][edge]["table"] for edge in EDGES)
            spreads.append(f"{(max(rise, fall) / min(rise, fall) - 1) * 100:.0f} % for {cell}")
        lines = [f"The flip-flops {check['cell']} and {check['peer']} are checked in a transient of their own {where}. "
                 "Each netlist is emptied through its clear and then clocked to 1 and to 0 through its pins, with its "
                 "clock at the point's rising slew and its data and clear at the grid's least slew. "
                 f"Each ratio of ours to the peer must lie within {check['tolerance'] * 100:g} % of the ratio read from the tables. "
                 f"The tables' rise and fall ratios differ by only {spread * 100:.0f} % here, so each cell's own figures must also "
                 f"lie within {float(check['absolute_tolerance']) * 100:g} % of its tables. The tables' rise and fall delays differ by "
                 f"{' and '.join(spreads)}, so a swapped edge misses by that much, and a factor of 2, "
                 "also one common to both cells, by more.", ""]
    else:
        lines = [f"One ratio of each output edge is checked by `make compare-check` (orc/crosscheck.py): a single ngspice transient "
                 f"holds both extracted netlists, {check['cell']} and {check['peer']}, each with its own straight-ramp driver and load, "
                 f"{where}. "
                 f"Its ratio of ours to the peer must lie within {check['tolerance'] * 100:g} % of the ratio read from the tables. "
                 f"The tables' rise and fall ratios differ by {spread * 100:.0f} % here, so a swapped edge would miss by that much, "
                 "and a factor of 2 or a swapped sense by more.", ""]
    lines += ["| arc | output edge | ours (ns) | kit cell (ns) | simulated ratio | table ratio | off by |",
              "| --- | --- | --- | --- | --- | --- | --- |"]
    for edge, values in check["edges"].items():
        simulated = values["ours_ns"] / values["peer_ns"]
        tabled = values["table_ours_ns"] / values["table_peer_ns"]
        lines.append(f"| {arc} | {edge} | {number(values['ours_ns'])} | {number(values['peer_ns'])} | {simulated:.3f} "
                     f"| {tabled:.3f} | {(simulated / tabled - 1) * 100:+.2f} % |")
    spent = check["energy"]
    simulated, tabled = spent["ours_fj"] / spent["peer_fj"], spent["table_ours_fj"] / spent["table_peer_fj"]
    lines += ["", f"The same transient gives the switching energy of both cells, from their supplies as the characteriser takes it "
              "but with leakage left in.", "",
              "| arc | figure | ours (fJ) | kit cell (fJ) | simulated ratio | table ratio | off by |",
              "| --- | --- | --- | --- | --- | --- | --- |",
              f"| {arc} | switching energy, rise plus fall | {number(spent['ours_fj'])} | {number(spent['peer_fj'])} "
              f"| {simulated:.3f} | {tabled:.3f} | {(simulated / tabled - 1) * 100:+.2f} % |", ""]
    if check.get("absolute"):
        lines += ["Each flip-flop against its own tables:", "",
                  "| cell | figure | simulated | table | off by |", "| --- | --- | --- | --- | --- |"]
        for cell, found in check["absolute"].items():
            for figure, values in found.items():
                words = f"delay {arc}, output {figure} (ns)" if figure in EDGES else f"switching energy {arc}, rise plus fall (fJ)"
                lines.append(f"| {cell} | {words} | {number(values['simulated'])} | {number(values['table'])} "
                             f"| {(values['simulated'] / values['table'] - 1) * 100:+.2f} % |")
        lines.append("")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare our cells with their kit peers on one bench.")
    parser.add_argument("--corner", action="append", help="corner of signoff/cells.limits.toml (default: all)")
    parser.add_argument("--out", type=Path, help="write the page here instead of printing the delay ratios")
    parser.add_argument("--check", type=Path, action="append",
                        help=f"a second simulation's result, once for each (default {CHECK})")
    parser.add_argument("cells", nargs="+")
    options = parser.parse_args(argv)
    try:
        known = corners()
        chosen = options.corner or list(known)
        if unknown := [name for name in chosen if name not in known]:
            raise CompareError(f"no corner {', '.join(unknown)} in signoff/cells.limits.toml")
        loaded = Loaded()
        results = [compare(cell, known[corner], loaded=loaded) for cell in options.cells for corner in chosen]
        checks = [read_check(path, results) for path in options.check or [ROOT / CHECK]] if options.out else None
    except CompareError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    if options.out:
        files.write(options.out, page(results, checks, "make compare"))
        print(f"compare: wrote {options.out}")
        return 0
    for result in results:
        for row in result["delays"]:
            print(f"{result['cell']} {arc_name(row['arc'])} {row['edge']} {result['corner']} "
                  f"{result['points'][row['point']].name}: {row['ours'] / row['bench']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
