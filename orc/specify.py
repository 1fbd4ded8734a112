"""Fill the specify delays of our Verilog models from a Liberty file, and read Liberty for the other tools."""

import argparse
import re
import sys
from pathlib import Path

from orc import files

# Each delay is a grid entry of its table, at the input slew and load nearest 0.1 ns and 0.02 pF.
TARGET_SLEW_NS = 0.1
TARGET_LOAD_PF = 0.02

SLEW_VARIABLES = {"input_net_transition", "input_transition_time", "constrained_pin_transition",
                  "related_pin_transition"}
LOAD_VARIABLES = {"total_output_net_capacitance"}
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}

BEGIN = "// begin delays from Liberty, written by orc/specify.py"
END = "// end delays from Liberty"
ARC = re.compile(r"^(?P<indent>\s*)\(\s*(?P<related>\w+)\s*(?P<sense>[+-]?)=>\s*(?P<pin>\w+)\s*\)\s*=\s*"
                 r"(?P<values>\([^()]*\)|[^();]+?)\s*;\s*(//.*)?$")
CHECK = re.compile(r"^(?P<indent>\s*)\$(?P<kind>setuphold|recrem|width)\s*\((?P<args>[^;]*)\)\s*;\s*(//.*)?$")
EDGE = re.compile(r"^(?P<edge>posedge|negedge)\s+(?P<pin>\w+)$")
# Liberty timing types that a model must check, by the Verilog check that does it
CHECK_TYPES = {"setuphold": ("setup", "hold"), "recrem": ("recovery", "removal")}


class LibertyError(Exception):
    pass


# Liberty reader

class Group:
    def __init__(self, kind, args, place):
        self.kind, self.args, self.place = kind, args, place
        self.attrs, self.complex, self.groups = {}, {}, []

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def get(self, kind, name):
        found = [group for group in self.groups if group.kind == kind and group.name == name]
        return found[0] if found else None


TOKEN = re.compile(r'(?P<skip>\s+|/\*.*?\*/|\\\r?\n)|(?P<string>"(?:[^"\\\n]|\\.)*")|(?P<mark>[(){}:;,])|(?P<word>[^\s(){}:;,"]+)', re.S)


def _tokens(text, path):
    tokens, place = [], 0
    while place < len(text):
        match = TOKEN.match(text, place)
        if not match:
            raise LibertyError(f"{path}: line {text.count(chr(10), 0, place) + 1}: cannot read {text[place:place + 20]!r}")
        place = match.end()
        if match["skip"] is None:
            kind = "string" if match["string"] else "mark" if match["mark"] else "word"
            value = match[0][1:-1] if kind == "string" else match[0]
            tokens.append((kind, value, match.start()))
    return tokens


def parse_liberty(text, path="liberty"):
    """The library group of a Liberty text."""
    tokens = _tokens(text, path)
    at = 0

    def line(place):
        return text.count("\n", 0, place) + 1

    def fail(message, place):
        raise LibertyError(f"{path}: line {line(place)}: {message}")

    def take(mark=None):
        nonlocal at
        if at >= len(tokens):
            fail("the file ends inside a group", len(text))
        kind, value, place = tokens[at]
        if mark is not None and (kind != "mark" or value != mark):
            fail(f"expected '{mark}', found {value!r}", place)
        at += 1
        return kind, value, place

    def statements(group):
        while True:
            kind, value, place = take()
            if kind == "mark" and value == "}":
                return
            if kind == "mark":
                fail(f"unexpected {value!r}", place)
            _, mark, mark_place = take()
            if mark == ":":
                words = []
                while at < len(tokens) and tokens[at][:2] not in (("mark", ";"), ("mark", "}")):
                    words.append(take()[1])
                if at >= len(tokens):
                    fail("the file ends inside an attribute", len(text))
                if tokens[at][1] == ";":
                    take()
                if not words:
                    fail(f"{value} has no value", place)
                group.attrs[value] = " ".join(words)
            elif mark == "(":
                args = arguments()
                if at < len(tokens) and tokens[at][:2] == ("mark", "{"):
                    take()
                    inner = Group(value, args, place)
                    group.groups.append(inner)
                    statements(inner)
                else:
                    if at < len(tokens) and tokens[at][:2] == ("mark", ";"):
                        take()
                    group.complex.setdefault(value, []).append(args)
            else:
                fail(f"expected ':' or '(' after {value!r}", mark_place)

    def arguments():
        args, current = [], []
        while True:
            kind, value, place = take()
            if kind == "mark" and value == ")":
                if current:
                    args.append(" ".join(current))
                return args
            if kind == "mark" and value == ",":
                args.append(" ".join(current))
                current = []
            elif kind == "mark":
                fail(f"unexpected {value!r} in a list", place)
            else:
                current.append(value)

    if not tokens or tokens[0][1] != "library":
        raise LibertyError(f"{path}: no library group")
    take()
    take("(")
    library = Group("library", arguments(), 0)
    take("{")
    statements(library)
    if at != len(tokens):
        fail("text after the library group", tokens[at][2])
    return library


def read_liberty(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LibertyError(f"{path}: {error.strerror}") from None
    return parse_liberty(text, path)


def numbers(text, what):
    try:
        return [float(word) for word in text.replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"{what}: not a list of numbers: {text[:40]!r}") from None


def unit(library, key, base):
    """The size of the library's unit, in the base unit (seconds, farads, watts)."""
    if key == "capacitive_load_unit":
        found = library.complex.get(key)
        if not found or len(found[0]) != 2:
            raise LibertyError(f"library {library.name} has no capacitive_load_unit")
        count, name = found[0]
        text = f"{count}{name}"
    else:
        text = library.attrs.get(key)
        if text is None:
            raise LibertyError(f"library {library.name} has no {key}")
    match = re.fullmatch(rf"([\d.]+)\s*([fpnum]?){base}", text.strip(), re.I)
    if not match:
        raise LibertyError(f"library {library.name}: cannot read {key} {text!r}")
    return float(match[1]) * PREFIXES[match[2].lower()]


def find_cell(library, name):
    cell = library.get("cell", name)
    if cell is None:
        raise LibertyError(f"library {library.name} has no cell {name}")
    return cell


def timing_groups(cell, related, pin):
    """The timing groups of the arc from related to pin."""
    output = cell.get("pin", pin)
    if output is None:
        return []
    return [group for group in output.all("timing") if group.attrs.get("related_pin") == related]


def arcs(cell):
    """[(related, pin)] of every timing group that has a cell delay table."""
    found = []
    for pin in cell.all("pin"):
        for group in pin.all("timing"):
            if group.all("cell_rise") or group.all("cell_fall"):
                found.append((group.attrs.get("related_pin", ""), pin.name))
    return list(dict.fromkeys(found))


class Table:
    def __init__(self, axes, values, where):
        self.axes, self.values, self.where = axes, values, where

    def low(self):
        return min(min(row) for row in self.values)

    def high(self):
        return max(max(row) for row in self.values)

    def entry(self, indices):
        row = self.values[indices[0]] if len(self.axes) == 2 else self.values[0]
        return row[indices[-1]]


def table(library, group, where):
    """The lookup table of a group such as cell_rise: axes [(variable, [index])] and rows of values."""
    template = None
    if group.name and group.name != "scalar":
        template = library.get("lu_table_template", group.name) or library.get("power_lut_template", group.name)
        if template is None:
            raise LibertyError(f"{where}: template {group.name} is not in the library")
    if group.name == "scalar" or "values" not in group.complex:
        raise LibertyError(f"{where} is no table")
    axes = []
    for number in (1, 2, 3):
        key = f"index_{number}"
        variable = template.attrs.get(f"variable_{number}") if template else None
        source = group if key in group.complex else template if template and key in template.complex else None
        if source is None:
            if variable:
                raise LibertyError(f"{where}: {key} is missing")
            continue
        if variable is None:
            variable = ("input_net_transition", "total_output_net_capacitance", "")[number - 1]
        axes.append((variable, numbers(" ".join(source.complex[key][-1]), f"{where} {key}")))
    if not 1 <= len(axes) <= 2:
        raise LibertyError(f"{where}: a table of {len(axes)} axes")
    rows = [numbers(row, f"{where} values") for row in group.complex["values"][-1]]
    shape = (len(axes[0][1]), len(axes[1][1])) if len(axes) == 2 else (1, len(axes[0][1]))
    if len(rows) == 1 and len(rows[0]) == shape[0] * shape[1] and shape[0] > 1:
        rows = [rows[0][at * shape[1]:(at + 1) * shape[1]] for at in range(shape[0])]
    if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
        raise LibertyError(f"{where}: values are not {shape[0]} by {shape[1]}")
    return Table(axes, rows, where)


def nearest_point(library, found):
    """(indices, slew in ns, load in pF) of the grid point nearest the target slew and load."""
    time, capacitance = unit(library, "time_unit", "s"), unit(library, "capacitive_load_unit", "f")
    indices, slew, load = [], None, None
    for variable, index in found.axes:
        if variable in SLEW_VARIABLES:
            target, scale = TARGET_SLEW_NS * 1e-9 / time, time / 1e-9
        elif variable in LOAD_VARIABLES:
            target, scale = TARGET_LOAD_PF * 1e-12 / capacitance, capacitance / 1e-12
        else:
            raise LibertyError(f"{found.where}: axis {variable} is neither input slew nor load")
        best = min(range(len(index)), key=lambda at: (abs(index[at] - target), at))
        indices.append(best)
        if variable in SLEW_VARIABLES:
            slew = index[best] * scale
        else:
            load = index[best] * scale
    return indices, slew, load


def arc_delay(library, cell, related, pin, edge):
    """(delay in ns, low and high of its tables in ns, slew in ns, load in pF) of one output edge, rise or fall.

    Where several timing groups serve one arc (by when), the slowest is taken."""
    groups = timing_groups(cell, related, pin)
    where = f"{cell.name} ({related} => {pin})"
    if not groups:
        raise LibertyError(f"{where}: no such arc in {library.name}")
    time = unit(library, "time_unit", "s") / 1e-9
    best = None
    for group in groups:
        tables = group.all(f"cell_{edge}")
        if not tables:
            raise LibertyError(f"{where}: no cell_{edge} table")
        found = table(library, tables[0], f"{where} cell_{edge}")
        indices, slew, load = nearest_point(library, found)
        value = found.entry(indices) * time
        if best is None or value > best[0]:
            best = (value, found.low() * time, found.high() * time, slew, load)
    if best[0] <= 0:
        raise LibertyError(f"{where}: cell_{edge} is {best[0]:g} ns at the chosen point")
    return best


def delay_text(value, low, high):
    """The delay to 0.1 ps, or exactly where rounding would leave the tables' range."""
    text = f"{value:.4f}"
    return text if low <= float(text) <= high and float(text) > 0 else repr(value)


def limit_text(value, low, high):
    """A timing-check limit to 0.1 ps, of either sign, or exactly where rounding would leave
    the tables' range."""
    text = f"{value:.4f}"
    return text if low <= float(text) <= high else repr(value)


def constraint(library, cell, pin, related, timing_type, kinds):
    """(limit in ns, low and high of its tables in ns, slew text) of a timing check: the larger
    of the KINDS (rise_constraint, fall_constraint) at the grid point nearest the target slew."""
    where = f"{cell.name} {timing_type} of {pin} against {related}"
    found = cell.get("pin", pin)
    groups = [group for group in (found.all("timing") if found else [])
              if group.attrs.get("related_pin") == related and group.attrs.get("timing_type") == timing_type]
    if len(groups) != 1:
        raise LibertyError(f"{where}: {len(groups)} timing groups in {library.name}, not one")
    time = unit(library, "time_unit", "s") / 1e-9
    best = None
    for kind in kinds:
        tables = groups[0].all(kind)
        if not tables:
            continue
        found = table(library, tables[0], f"{where} {kind}")
        indices, _, _ = nearest_point(library, found)
        slews = [index[at] * time for (_, index), at in zip(found.axes, indices)]
        value = found.entry(indices) * time
        if best is None or value > best[0]:
            best = (value, found.low() * time, found.high() * time, slews)
    if best is None:
        raise LibertyError(f"{where}: no {' or '.join(kinds)} table")
    return best


def edge_of(text, path):
    match = EDGE.match(text.strip())
    if not match:
        raise LibertyError(f"{path}: expected 'posedge PIN' or 'negedge PIN', found {text.strip()!r}")
    return match["edge"], match["pin"]


def check_line(library, cell, match, path):
    """(filled line, [(timing type, pin, related)] it covers) of one timing-check line."""
    kind, args = match["kind"], [arg.strip() for arg in match["args"].split(",")]
    wanted = {"setuphold": 4, "recrem": 4, "width": 2}[kind]
    if len(args) != wanted:
        raise LibertyError(f"{path}: ${kind} takes {wanted} arguments, found {len(args)}")
    if kind == "width":
        edge, pin = edge_of(args[0], path)
        value, low, high, slews = constraint(library, cell, pin, pin, "min_pulse_width",
                                             ["rise_constraint" if edge == "posedge" else "fall_constraint"])
        text = f"${kind}({edge} {pin}, {limit_text(value, low, high)});"
        return text, slews, [("min_pulse_width", pin, pin, edge)]
    if kind == "setuphold":
        (edge, related), pin = edge_of(args[0], path), args[1]
        kinds, constrained = ["rise_constraint", "fall_constraint"], pin
        if not re.fullmatch(r"\w+", pin):
            raise LibertyError(f"{path}: $setuphold data {pin!r} must be a plain pin")
    else:
        (pin_edge, pin), (edge, related) = edge_of(args[0], path), edge_of(args[1], path)
        kinds, constrained = ["rise_constraint" if pin_edge == "posedge" else "fall_constraint"], args[0]
    suffix = "rising" if edge == "posedge" else "falling"
    first, second = CHECK_TYPES[kind]
    values, covered, points = [], [], []
    for name in (first, second):
        value, low, high, slews = constraint(library, cell, pin, related, f"{name}_{suffix}", kinds)
        values.append(limit_text(value, low, high))
        covered.append((f"{name}_{suffix}", pin, related, None))
        points.append(slews)
    if kind == "setuphold":
        text = f"${kind}({edge} {related}, {constrained}, {values[0]}, {values[1]});"
    else:
        text = f"${kind}({constrained}, {edge} {related}, {values[0]}, {values[1]});"
    return text, points[0], covered


def constraint_groups(cell):
    """[(timing type, pin, related, edge)] of every constraint group that a model must check."""
    found = []
    for pin in cell.all("pin"):
        for group in pin.all("timing"):
            kind = group.attrs.get("timing_type", "")
            related = group.attrs.get("related_pin", "")
            if kind == "min_pulse_width":
                for table_kind, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                    if group.all(table_kind):
                        found.append((kind, pin.name, pin.name, edge))
            elif kind.split("_")[0] in ("setup", "hold", "recovery", "removal"):
                found.append((kind, pin.name, related, None))
    return found


# Verilog specify blocks

def module_name(text, path):
    found = re.findall(r"^\s*module\s+(\w+)", text, re.M)
    if len(found) != 1:
        raise LibertyError(f"{path}: expected one module, found {len(found)}")
    return found[0]


def fill(text, library, path="model"):
    """The model's text with every delay between the markers taken from the library."""
    name = module_name(text, path)
    cell = find_cell(library, name)
    lines = text.split("\n")
    begins = [at for at, line in enumerate(lines) if line.strip() == BEGIN]
    ends = [at for at, line in enumerate(lines) if line.strip() == END]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise LibertyError(f"{path}: expected one '{BEGIN}' and one '{END}' after it")
    begin, end = begins[0], ends[0]

    written, seen, checked = [], [], []
    for line in lines[begin + 1:end]:
        if not line.strip() or line.strip().startswith("// from "):
            continue
        match = ARC.match(line)
        check = CHECK.match(line)
        if check:
            text, slews, covered = check_line(library, cell, check, path)
            point = " and ".join(f"{slew:.4g} ns" for slew in slews)
            written.append(f"{check['indent']}{text}  // {point}")
            checked += covered
            continue
        if not match:
            raise LibertyError(f"{path}: cannot read the delay line {line.strip()!r}")
        related, pin = match["related"], match["pin"]
        arrow = f"{match['sense']}=>"
        if match["values"].startswith("("):
            rise = arc_delay(library, cell, related, pin, "rise")
            fall = arc_delay(library, cell, related, pin, "fall")
            points = sorted({f"{slew:.4g} ns, {load:.4g} pF" for _, _, _, slew, load in (rise, fall)})
            values = f"({delay_text(*rise[:3])}, {delay_text(*fall[:3])})"
        else:
            edges = [edge for edge in ("rise", "fall")
                     if any(group.all(f"cell_{edge}") for group in timing_groups(cell, related, pin))]
            if len(edges) != 1:
                raise LibertyError(f"{path}: ({related} => {pin}) has one delay, but Liberty has "
                                   f"{' and '.join(f'cell_{edge}' for edge in edges) or 'no table'}")
            only = arc_delay(library, cell, related, pin, edges[0])
            points = [f"{only[3]:.4g} ns, {only[4]:.4g} pF"]
            values = delay_text(*only[:3])
        written.append(f"{match['indent']}({related} {arrow} {pin}) = {values};"
                       f"  // {' and '.join(points)}")
        seen.append((related, pin))
    if not seen:
        raise LibertyError(f"{path}: no delay lines between the markers")
    if missing := [arc for arc in arcs(cell) if arc not in seen]:
        raise LibertyError(f"{path}: Liberty has arcs the model lacks: " + ", ".join(f"({a} => {b})" for a, b in missing))
    covered = {(kind, pin, related, edge) for kind, pin, related, edge in checked}
    if missing := [group for group in constraint_groups(cell) if group not in covered]:
        raise LibertyError(f"{path}: Liberty has checks the model lacks: "
                           + ", ".join(f"{kind} of {pin} against {related}" + (f" ({edge})" if edge else "")
                                       for kind, pin, related, edge in missing))
    indent = re.match(r"\s*", lines[begin])[0]
    header = f"{indent}// from {library.name}, at the grid point nearest {TARGET_SLEW_NS} ns and {TARGET_LOAD_PF} pF"
    return "\n".join(lines[:begin + 1] + [header] + written + lines[end:])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fill the specify delays of Verilog models from Liberty.")
    parser.add_argument("--lib", required=True, help="Liberty file, typical corner")
    parser.add_argument("--out-dir", type=Path, help="write the filled models here instead of over the given ones")
    parser.add_argument("models", nargs="+", help="Verilog models, one cell each")
    options = parser.parse_args(argv)

    try:
        library = read_liberty(options.lib)
        results = []
        for model in map(Path, options.models):
            try:
                text = model.read_text()
            except OSError as error:
                raise LibertyError(f"{model}: {error.strerror}") from None
            results.append((model, text, fill(text, library, model)))
    except LibertyError as error:
        print(f"specify: {error}", file=sys.stderr)
        return 1

    # Nothing is written until every model is filled, so a failure leaves every file as it was.
    for model, old, new in results:
        if options.out_dir:
            files.write(options.out_dir / model.name, new)
        elif new != old:
            files.write(model, new)
            print(f"specify: wrote {model}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
