"""Characterises cells from their extracted netlists with ngspice and writes one Liberty file."""

import argparse
import itertools
import math
import os
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from orc import cells, lef, liberty, sequential
from orc.liberty import LOADS, SLEWS, SLEW_HIGH_PCT, SLEW_LOW_PCT
from orc.spice import (Run, SpiceError, deck_header, load_corner, number, read_subckt,
                       run_one)

PROCESS_NAMES = {"tt": "typ", "ss": "slow", "ff": "fast", "sf": "sf", "fs": "fs"}

# Each edge's window settles the output to a few uV, because the next edge must start from
# the rail: 1 % left over moved an ss delay at 0.3 pF by 1.4 %.
SETTLE_NS = 1.0
SETTLE_NS_PER_PF = 60.0
SETTLE_TOLERANCE = 0.01
FIRST_EDGE_NS = 0.05

# Without its own limit the solver step stays at the print step through the settled part of
# each window, which costs 10x. Edges keep their accuracy from the tolerances in orc.spice.
MAX_STEP_NS = 0.1
RETRY_STEP_NS = 0.08


class CharacteriseError(Exception):
    pass


# cell descriptions

@dataclass
class CellSpec:
    name: str
    supplies: dict
    pins: list
    attributes: dict
    drive: float
    sequential: dict = None
    left_out: dict = field(default_factory=dict)

    def pin(self, name):
        for pin in self.pins:
            if pin["name"] == name:
                return pin
        raise CharacteriseError(f"{self.name}: no pin {name}")

    @property
    def inputs(self):
        return [pin["name"] for pin in self.pins if pin["direction"] == "input"]

    @property
    def outputs(self):
        return [pin["name"] for pin in self.pins if pin["direction"] == "output"]

    @property
    def power(self):
        return [name for name, kind in self.supplies.items() if kind.endswith("_power")]

    @property
    def ports(self):
        """Every netlist port: supplies, pins and the outputs that the description leaves out."""
        return [*self.supplies, *(pin["name"] for pin in self.pins), *self.left_out]

    def port_name(self, port):
        for name in self.ports:
            if name.lower() == port.lower():
                return name
        return None

    def check_ports(self, subckt):
        found = {port.lower() for port in subckt.ports}
        wanted = {name.lower() for name in self.supplies}
        wanted |= {pin["name"].lower() for pin in self.pins}
        if found != wanted | {name.lower() for name in self.left_out}:
            left = f" and left_out {sorted(self.left_out)}" if self.left_out else ""
            raise CharacteriseError(
                f"{self.name}: netlist ports {sorted(found)} differ from the cell "
                f"description's {sorted(wanted)}{left}")

    def left_out_loads(self, copy):
        """Each left-out output of instance COPY on its own net with the grid's least load."""
        return [f"co{copy}_{name.lower()} {node(copy, name)} 0 {number(LOADS[0] * 1e-12)}"
                for name in self.left_out]

    def ground_of(self, pin):
        if "ground" in pin:
            return pin["ground"]
        grounds = [name for name, kind in self.supplies.items() if kind.endswith("_ground")]
        if len(grounds) != 1:
            raise CharacteriseError(f"{self.name}: pin {pin['name']} needs a ground key")
        return grounds[0]


def drive_of(name):
    hit = re.search(r"_x?(\d+)$", name)
    return float(hit.group(1)) if hit else 1.0


def load_cell(path):
    try:
        data = cells.load(Path(path))
    except cells.CellError as error:
        raise CharacteriseError(str(error)) from None
    name, supplies, pins = data["name"], data["supplies"], data["pin"]
    for pin in pins:
        if pin.get("direction") not in ("input", "output"):
            raise CharacteriseError(f"{path}: pin {pin.get('name')} has direction "
                                    f"{pin.get('direction')!r}")
        if pin.get("power") not in supplies:
            raise CharacteriseError(f"{path}: pin {pin['name']} has no power in [supplies]")
    table = data.get("sequential")
    if table is not None and not isinstance(table, dict):
        raise CharacteriseError(f"{path}: [sequential] must be a table")
    return CellSpec(name, dict(supplies), pins, dict(data.get("attributes", {})),
                    float(data.get("drive", drive_of(name))), table,
                    left_out_of(path, data, supplies, pins))


def left_out_of(path, data, supplies, pins):
    """{port: reason} of the outputs that a description leaves out."""
    left = data.get("left_out", {})
    if not isinstance(left, dict):
        raise CharacteriseError(f"{path}: left_out must be a table of port = reason")
    described = {name.lower() for name in supplies} | {pin["name"].lower() for pin in pins}
    for port, reason in left.items():
        if not isinstance(reason, str) or not reason.strip():
            raise CharacteriseError(f"{path}: left_out gives {port} no reason")
        if port.lower() in described:
            raise CharacteriseError(f"{path}: {port} is both described and left out")
    return dict(left)


def check_left_out(path, spec):
    """A port left out of the description gets only a load, so it must be an output."""
    if not spec.left_out:
        return
    try:
        directions = lef.pin_directions(path, spec.name)
    except lef.LefError as error:
        raise CharacteriseError(str(error)) from None
    directions = {pin.lower(): direction for pin, direction in directions.items()}
    for port in spec.left_out:
        direction = directions.get(port.lower())
        if direction is None:
            raise CharacteriseError(f"{spec.name}: left_out names {port}, which {path} does "
                                    f"not have")
        if direction != "OUTPUT":
            raise CharacteriseError(f"{spec.name}: left_out names {port}, which {path} gives as "
                                    f"{direction}, not OUTPUT")


def read_area(path, name):
    try:
        width, height = lef.macro_size(path, name)
    except lef.LefError as error:
        raise CharacteriseError(str(error)) from None
    return width * height


# Liberty functions

TOKEN = re.compile(r"\s*([A-Za-z_][\w\[\]]*|[01]|[!'&*|+^()])")


def parse_function(text):
    """Parses a Liberty function into nested tuples; space between operands means AND."""
    tokens, position = [], 0
    text = text.strip()
    while position < len(text):
        hit = TOKEN.match(text, position)
        if not hit:
            raise CharacteriseError(f"function {text!r}: can't read at {text[position:]!r}")
        tokens.append(hit.group(1))
        position = hit.end()
        while position < len(text) and text[position].isspace():
            position += 1

    def peek():
        return tokens[0] if tokens else None

    def take():
        return tokens.pop(0)

    def either():
        node = exclusive()
        while peek() in ("|", "+"):
            take()
            node = ("or", node, exclusive())
        return node

    def exclusive():
        node = product()
        while peek() == "^":
            take()
            node = ("xor", node, product())
        return node

    def product():
        node = factor()
        while peek() is not None and peek() not in ("|", "+", "^", ")", "'"):
            if peek() in ("&", "*"):
                take()
            node = ("and", node, factor())
        return node

    def factor():
        word = take() if tokens else None
        if word == "!":
            node = ("not", factor())
        elif word == "(":
            node = either()
            if peek() != ")":
                raise CharacteriseError(f"function {text!r}: unbalanced parenthesis")
            take()
        elif word in ("0", "1"):
            node = ("const", word == "1")
        elif word and re.match(r"[A-Za-z_]", word):
            node = ("pin", word)
        else:
            raise CharacteriseError(f"function {text!r}: unexpected {word!r}")
        while peek() == "'":
            take()
            node = ("not", node)
        return node

    tree = either()
    if tokens:
        raise CharacteriseError(f"function {text!r}: left over {' '.join(tokens)!r}")
    return tree


def evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        return values[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return not evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": left and right, "or": left or right, "xor": left != right}[kind]


def pins_of(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(pins_of(node) for node in tree[1:]))


def condition(state):
    return "&".join(name if level else "!" + name for name, level in state)


# arcs

@dataclass(frozen=True)
class Arc:
    output: str
    input: str
    side: tuple
    positive: bool

    @property
    def key(self):
        return (self.output, self.input, self.side)


def combinational_arcs(spec):
    arcs = []
    for output in spec.outputs:
        text = spec.pin(output).get("function")
        if not text:
            continue
        tree = parse_function(text)
        used = pins_of(tree)
        unknown = used - set(spec.inputs)
        if unknown:
            raise CharacteriseError(f"{spec.name}: function of {output} reads {sorted(unknown)}")
        for name in spec.inputs:
            if name not in used:
                continue
            others = [other for other in spec.inputs if other != name and other in used]
            for levels in itertools.product((False, True), repeat=len(others)):
                values = dict(zip(others, levels))
                high = evaluate(tree, {**values, name: True})
                low = evaluate(tree, {**values, name: False})
                if high != low:
                    arcs.append(Arc(output, name, tuple(zip(others, levels)), high))
    return arcs


def slowest(candidates):
    """Picks, per grid point, the side state with the largest delay.

    CANDIDATES is a list of {"delay": table, "transition": table, "energy": table}; the
    transition and energy come from the state whose delay was picked.
    """
    first = candidates[0]
    rows, columns = len(first["delay"]), len(first["delay"][0])
    picked = {key: [[0.0] * columns for _ in range(rows)] for key in first}
    for row in range(rows):
        for column in range(columns):
            best = max(candidates, key=lambda item: item["delay"][row][column])
            for key in first:
                picked[key][row][column] = best[key][row][column]
    return picked


# decks

def node(copy, pin):
    return f"k{copy}_{pin}".lower()


def edge_window(slew_ns, max_load_pf, drive):
    """Input ramp and the window each edge gets, on a 0.1 ps and a 1 ps grid."""
    ramp = round(slew_ns / ((SLEW_HIGH_PCT - SLEW_LOW_PCT) / 100), 4)
    settle = SETTLE_NS + SETTLE_NS_PER_PF * max_load_pf / drive
    return ramp, math.ceil((ramp + settle) * 1000) / 1000


def time_step(ramp_ns):
    """Print step from the input ramp, in whole ps; the solver's step may grow to MAX_STEP_NS."""
    return min(max(round(ramp_ns / 5, 3), 0.002), 0.04)


@dataclass
class Plan:
    spec: CellSpec
    subckt: object
    corner: object
    folder: Path
    area: float
    arcs: list = field(default_factory=list)
    loads: list = field(default_factory=list)
    states: list = field(default_factory=list)
    copies: list = field(default_factory=list)
    quiet: dict = field(default_factory=dict)

    def __post_init__(self):
        self.spec.check_ports(self.subckt)
        self.arcs = combinational_arcs(self.spec)
        self.loads = [LOADS[0]] + [load * self.spec.drive for load in LOADS[1:]]
        self.states = list(itertools.product((False, True), repeat=len(self.spec.inputs)))
        self.copies = [(arc, load) for arc in self.arcs for load in self.loads]
        idle = set(self.spec.inputs) - {arc.input for arc in self.arcs}
        if idle:
            raise CharacteriseError(f"{self.spec.name}: inputs {sorted(idle)} reach no output "
                                    f"function, so nothing measures them")

    def instance(self, copy, lines, fixed):
        """Instance COPY with its own supplies; FIXED maps input pins to DC levels."""
        vdd = self.corner.vdd
        nodes = []
        for port in self.subckt.ports:
            name = self.port_name(port)
            kind = self.spec.supplies.get(name)
            if kind is None:
                nodes.append(node(copy, name))
            elif kind.endswith("_ground"):
                nodes.append("0")
            else:
                nodes.append(node(copy, name))
                lines.append(f"vp{copy}_{name.lower()} {node(copy, name)} 0 {number(vdd)}")
        lines.append(f"x{copy} {' '.join(nodes)} {self.subckt.name}")
        lines += self.spec.left_out_loads(copy)
        for name, level in fixed.items():
            volts = number(vdd if level else 0)
            lines.append(f"vs{copy}_{name.lower()} {node(copy, name)} 0 {volts}")

    def levels(self, arc):
        """Input levels of an arc's copy; inputs outside the function are held low."""
        fixed = dict(arc.side)
        return {name: fixed.get(name, False) for name in self.spec.inputs}

    def port_name(self, port):
        name = self.spec.port_name(port)
        if name is None:
            raise CharacteriseError(f"{self.spec.name}: port {port} unknown")
        return name

    def transient(self, index):
        slew = SLEWS[index]
        vdd, low, high = self.corner.vdd, SLEW_LOW_PCT / 100, SLEW_HIGH_PCT / 100
        ramp, window = edge_window(slew, max(self.loads), self.spec.drive)
        edges = {"r": FIRST_EDGE_NS, "f": FIRST_EDGE_NS + window}
        step = time_step(ramp)
        stop = math.ceil((edges["f"] + window + FIRST_EDGE_NS) / step) * step
        ns = 1e-9

        lines = deck_header(f"{self.spec.name} arcs at input slew {slew} ns, corner "
                            f"{self.corner.name}", self.corner)
        lines += self.subckt.text.splitlines()
        saves, measures, names = [], [], []
        for copy, (arc, load) in enumerate(self.copies):
            fixed = self.levels(arc)
            del fixed[arc.input]
            self.instance(copy, lines, fixed)
            source, output = f"vi{copy}", node(copy, arc.output)
            rise, fall = edges["r"] * ns, edges["f"] * ns
            lines.append(f"{source} {node(copy, arc.input)} 0 pwl(0 0 {number(rise)} 0 "
                         f"{number(rise + ramp * ns)} {number(vdd)} {number(fall)} {number(vdd)} "
                         f"{number(fall + ramp * ns)} 0)")
            lines.append(f"vl{copy} {output} {node(copy, 'load')} 0")
            lines.append(f"cl{copy} {node(copy, 'load')} 0 {number(load * 1e-12)}")
            for other in self.spec.outputs:
                if other != arc.output:
                    lines.append(f"co{copy}_{other.lower()} {node(copy, other)} 0 "
                                 f"{number(LOADS[0] * 1e-12)}")
            saves += [f"v({node(copy, arc.input)})", f"v({output})", f"i({source})",
                      f"i(vl{copy})"]
            saves += [f"i(vp{copy}_{name.lower()})" for name in self.spec.power]

            for edge, start in edges.items():
                begin, end = start * ns, (start + window) * ns
                in_dir = "rise" if edge == "r" else "fall"
                out_rises = (edge == "r") == arc.positive
                out_dir = "rise" if out_rises else "fall"
                first, second = (low, high) if out_rises else (high, low)
                tag = f"{copy}{edge}"
                measures += [
                    f".meas tran d{tag} trig v({node(copy, arc.input)}) val={number(vdd / 2)} "
                    f"td={number(begin)} {in_dir}=1 targ v({output}) val={number(vdd / 2)} "
                    f"td={number(begin)} {out_dir}=1",
                    f".meas tran s{tag} trig v({output}) val={number(vdd * first)} "
                    f"td={number(begin)} {out_dir}=1 targ v({output}) val={number(vdd * second)} "
                    f"td={number(begin)} {out_dir}=1",
                    f".meas tran q{tag} integ i({source}) from={number(begin)} to={number(end)}",
                    f".meas tran c{tag} integ i(vl{copy}) from={number(begin)} to={number(end)}",
                    f".meas tran v{tag} find v({output}) at={number(end)}",
                ]
                names += [f"d{tag}", f"s{tag}", f"q{tag}", f"c{tag}", f"v{tag}"]
                for name in self.spec.power:
                    supply, label = f"vp{copy}_{name.lower()}", f"{tag}_{name.lower()}"
                    measures.append(f".meas tran e{label} integ i({supply}) from={number(begin)} "
                                    f"to={number(end)}")
                    names.append(f"e{label}")

        lines.append(f".save {' '.join(saves)}")
        analysis = f".tran {number(step * ns)} {number(stop * ns)} 0 {{}}"
        lines += [analysis] + measures + [".end"]
        text = "\n".join(lines)
        retry = text.replace(analysis, analysis.format(number(RETRY_STEP_NS * ns)))
        text = text.replace(analysis, analysis.format(number(MAX_STEP_NS * ns)))
        return Run(f"{self.spec.name}/slew{index}", self.folder / f"slew{index}", text, names,
                   retry)

    def leakage(self):
        lines = deck_header(f"{self.spec.name} leakage per input state, corner "
                            f"{self.corner.name}", self.corner)
        lines += self.subckt.text.splitlines()
        names, measures = [], []
        for copy, state in enumerate(self.states):
            self.instance(copy, lines, dict(zip(self.spec.inputs, state)))
            for other in self.spec.outputs:
                lines.append(f"co{copy}_{other.lower()} {node(copy, other)} 0 "
                             f"{number(LOADS[0] * 1e-12)}")
            sources = [f"vp{copy}_{name.lower()}" for name in self.spec.power]
            sources += [f"vs{copy}_{name.lower()}" for name, level in zip(self.spec.inputs, state)
                        if level]
            for source in sources:
                measures.append(f".meas tran l{source} avg i({source}) from=0 to=20p")
                names.append(f"l{source}")
        lines.append(".tran 1p 20p")
        lines += measures
        lines.append(".end")
        return Run(f"{self.spec.name}/leakage", self.folder / "leakage", "\n".join(lines), names)

    def runs(self):
        return [self.transient(index) for index in range(len(SLEWS))] + [self.leakage()]

    def tasks(self):
        return [sequential.Task(run.name, lambda results, run=run: run_one(run))
                for run in self.runs()]

    # assembly

    def assemble(self, results):
        vdd = self.corner.vdd
        leakage = []
        run = results[f"{self.spec.name}/leakage"]
        for copy, state in enumerate(self.states):
            supplies = sum(-run[f"lvp{copy}_{name.lower()}"] * vdd for name in self.spec.power)
            inputs = sum(-run[f"lvs{copy}_{name.lower()}"] * vdd
                         for name, level in zip(self.spec.inputs, state) if level)
            watts = supplies + inputs
            when = condition(zip(self.spec.inputs, state))
            if not math.isfinite(watts) or watts <= 0:
                raise CharacteriseError(f"{self.spec.name}: leakage {watts:g} W in state {when}")
            leakage.append((when, watts * 1e12))
            self.quiet[state] = supplies

        measured = {}
        for index in range(len(SLEWS)):
            run = results[f"{self.spec.name}/slew{index}"]
            window = self.window(index)
            for copy, (arc, load) in enumerate(self.copies):
                measured[(arc.key, index, load)] = self.edges(run, copy, arc, load, window)

        pins = []
        for spec_pin in self.spec.pins:
            name = spec_pin["name"]
            pin = liberty.Pin(
                name=name, direction=spec_pin["direction"],
                related_power_pin=spec_pin["power"],
                related_ground_pin=self.spec.ground_of(spec_pin),
                function=spec_pin.get("function", ""),
                attributes=dict(spec_pin.get("attributes", {})))
            if spec_pin["direction"] == "input":
                pin.capacitance = self.capacitance(name, measured)
                pin.max_transition = SLEWS[-1]
            else:
                pin.power_down_function = f"!{pin.related_power_pin} + {pin.related_ground_pin}"
                pin.max_capacitance = self.loads[-1]
                self.output_tables(pin, measured)
            pins.append(pin)

        return liberty.Cell(self.spec.name, self.area, dict(self.spec.supplies), pins, leakage,
                            dict(self.spec.attributes))

    def window(self, index):
        return edge_window(SLEWS[index], max(self.loads), self.spec.drive)[1] * 1e-9

    def edges(self, run, copy, arc, load, window):
        """Delay, slew, input charge and internal energy of both edges of one copy."""
        vdd, out = self.corner.vdd, {}
        label = f"{self.spec.name} {arc.input}->{arc.output} load {load:g} pF"
        for edge in ("r", "f"):
            tag = f"{copy}{edge}"
            out_rises = (edge == "r") == arc.positive
            target = vdd if out_rises else 0.0
            if abs(run[f"v{tag}"] - target) > SETTLE_TOLERANCE * vdd:
                raise CharacteriseError(
                    f"{label}: output at {run[f'v{tag}']:.3f} V, not {target:g} V, at the end "
                    f"of the {'rising' if edge == 'r' else 'falling'} input window")
            delay, slew = run[f"d{tag}"] * 1e9, run[f"s{tag}"] * 1e9
            if not math.isfinite(delay) or delay < 0:
                raise CharacteriseError(f"{label}: delay {delay:g} ns")
            if not math.isfinite(slew) or slew <= 0:
                raise CharacteriseError(f"{label}: transition {slew:g} ns")
            levels = self.levels(arc)
            before = self.quiet[tuple(levels[name] if name != arc.input else edge == "f"
                                      for name in self.spec.inputs)]
            after = self.quiet[tuple(levels[name] if name != arc.input else edge == "r"
                                     for name in self.spec.inputs)]
            energy = sum(-vdd * run[f"e{tag}_{name.lower()}"] for name in self.spec.power)
            energy -= (before + after) / 2 * window
            if out_rises:
                energy -= vdd * run[f"c{tag}"]
            out[edge] = {"delay": delay, "transition": slew, "energy": energy * 1e12,
                         "charge": run[f"q{tag}"]}
        return out

    def capacitance(self, name, measured):
        rise, fall = [], []
        for (key, _index, _load), edges in measured.items():
            if key[1] != name:
                continue
            rise.append(-edges["r"]["charge"] / self.corner.vdd * 1e12)
            fall.append(edges["f"]["charge"] / self.corner.vdd * 1e12)
        if not rise:
            return ()
        for value in rise + fall:
            if not math.isfinite(value) or value <= 0:
                raise CharacteriseError(f"{self.spec.name}: pin {name} capacitance {value:g} pF")
        return (sum(rise) / len(rise), sum(fall) / len(fall),
                (min(rise), max(rise)), (min(fall), max(fall)))

    def output_tables(self, pin, measured):
        slews = list(SLEWS)
        for input_name in self.spec.inputs:
            arcs = [arc for arc in self.arcs if arc.output == pin.name and arc.input == input_name]
            for positive in (True, False):
                group = [arc for arc in arcs if arc.positive == positive]
                if not group:
                    continue
                both = len({arc.positive for arc in arcs}) > 1
                when = "|".join(f"({condition(arc.side)})" if len(arc.side) > 1
                                else condition(arc.side) for arc in group) if both else ""
                tables = {}
                for direction in ("rise", "fall"):
                    candidates = []
                    for arc in group:
                        edge = "r" if (direction == "rise") == arc.positive else "f"
                        candidates.append({
                            key: [[measured[(arc.key, index, load)][edge][key]
                                   for load in self.loads] for index in range(len(slews))]
                            for key in ("delay", "transition", "energy")})
                    picked = slowest(candidates)
                    tables[direction] = {
                        key: liberty.Table(slews, self.loads, picked[key]) for key in picked}
                sense = "positive_unate" if positive else "negative_unate"
                pin.timing.append(liberty.Timing(input_name, sense, {
                    "cell_rise": tables["rise"]["delay"],
                    "rise_transition": tables["rise"]["transition"],
                    "cell_fall": tables["fall"]["delay"],
                    "fall_transition": tables["fall"]["transition"],
                }, when=when))
                pin.power.append(liberty.Power(input_name, pin.related_power_pin, {
                    "rise_power": tables["rise"]["energy"],
                    "fall_power": tables["fall"]["energy"],
                }, when=when))


# command line

def library_name(corner):
    volts = f"{corner.vdd:.2f}".replace(".", "p")
    temp = f"{corner.temp:g}".replace("-", "m")
    return f"orc_{PROCESS_NAMES.get(corner.process, corner.process)}_{volts}V_{temp}C"


def characterise(cells, corner, jobs, out, cell_path, netlist_path, lef_path, work):
    def path(template, name):
        return os.path.expandvars(template.format(cell=name))

    plans = []
    for name in cells:
        spec = load_cell(path(cell_path, name))
        if spec.name != name:
            raise CharacteriseError(f"{path(cell_path, name)}: describes {spec.name}")
        subckt = read_subckt(path(netlist_path, name), name)
        area = read_area(path(lef_path, name), name)
        kind = sequential.SequentialPlan if spec.sequential is not None else Plan
        plans.append(kind(spec, subckt, corner, Path(work) / corner.name / name, area))
        check_left_out(path(lef_path, name), spec)

    tasks = {plan.spec.name: plan.tasks() for plan in plans}
    started = time.monotonic()
    results = sequential.run_tasks([task for found in tasks.values() for task in found], jobs)
    seconds = time.monotonic() - started
    # a search's runs are known only once it has finished
    count = sum(plan.run_count.count if isinstance(plan, sequential.SequentialPlan)
                else len(tasks[plan.spec.name]) for plan in plans)

    cells_out = [plan.assemble(results) for plan in plans]
    voltages = {}
    for plan in plans:
        for name, kind in plan.spec.supplies.items():
            voltages[name] = corner.vdd if kind.endswith("_power") else 0.0
    library = liberty.Library(library_name(corner), corner.vdd, corner.temp, voltages, cells_out)
    liberty.write(library, out)
    return count, seconds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m orc.characterise", description=__doc__)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--out", required=True)
    parser.add_argument("--limits", default="signoff/cells.limits.toml")
    parser.add_argument("--cell-toml", default="cells/{cell}/cell.toml")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice")
    parser.add_argument("--lef", default="build/lef/{cell}.lef")
    parser.add_argument("--work", default="build/char")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)

    out = Path(args.out)
    try:
        corner = load_corner(args.limits, args.corner)
        count, seconds = characterise(args.cells, corner, args.jobs, out, args.cell_toml,
                                      args.netlist, args.lef, args.work)
    except (CharacteriseError, sequential.SequentialError, SpiceError, KeyError, ValueError,
            OSError) as error:
        if out.exists():
            out.unlink()
        print(f"characterise: error: {error}", file=sys.stderr)
        print(f"characterise: no Liberty written to {out}", file=sys.stderr)
        return 1
    print(f"characterise: {out}: {len(args.cells)} cells, {count} ngspice runs, "
          f"{seconds:.1f} s on {args.jobs} jobs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
