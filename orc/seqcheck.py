"""Second simulation of a flip-flop's constraints and pulse widths at one point of its Liberty tables."""

import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from orc import files, liberty
from orc.characterise import CharacteriseError, load_cell
from orc.spice import SpiceError, deck_header, load_corner, number, read_subckt, run_deck

NETLIST = "build/extracted/{cell}.spice"
CELL_TOML = "cells/{cell}/cell.toml"
LIMITS = "signoff/cells.limits.toml"
FOLDER = "build/char_check"

# The searches stop with the boundary less than 1 ps below the table value. The cell must work
# a margin past the value and fail a margin short of that bracket. The margin covers the
# history of the cell's floating stack nodes, which this deck reaches through its pins and the
# characteriser by presets: 2 ps on the clock pulses at 31 ps ramps, and 7 ps on removal with a
# 4.2 ns clock ramp at ss, where a clock that had stopped low needs it later than a running
# one. So the margin is MARGIN_PS or RAMP_SHARE of the slowest ramp at the point, whichever is
# larger. A point is read only where each value is at least LEAST_MARGINS margins and bracket,
# and a pair differs by as much, so a factor of 2 and swapped rise and fall (or high and low)
# tables are caught.
MARGIN_PS = 3.0
RAMP_SHARE = 0.003
BRACKET_PS = 1.0
LEAST_MARGINS = 2.5

# Every copy is brought into its state through its pins, not preset: the clear at the
# operating point empties it, and a clock pulse loads a 1. Those edges take the fastest slew.
PREAMBLE_SLEW = 0.0186
PREAMBLE_PULSE_NS = 1.5
START_NS = 0.2

# A copy works when Q and the slave's storage node both end at the rail. After a pulse the
# storage node can float for nanoseconds before the latch's delayed feedback resolves it.
SETTLE_NS = 1.5
PULSE_SETTLE_NS = 4.0

# A pulse must fail PULSE_SHARE short of its value. The slave's write takes longer the longer it
# has held its old value: 301 ps to store a 0 at tt from the characteriser's preset state, and
# 285 ps here, where a clock pulse stored the 1 a nanosecond before. The table takes the longer.
PULSE_SHARE = 0.1

# Farther above the value the cell must work too, so a table that took the lower edge of a
# window where the cell fails is caught: (share of the value, least ps).
ABOVE = ((0.1, 10.0), (0.25, 25.0), (0.5, 50.0))

# figure: (constrained pin role, related pin role, timing type, table)
FIGURES = {
    "setup_rise": ("data", "clock", "setup_rising", "rise_constraint"),
    "setup_fall": ("data", "clock", "setup_rising", "fall_constraint"),
    "hold_rise": ("data", "clock", "hold_rising", "rise_constraint"),
    "hold_fall": ("data", "clock", "hold_rising", "fall_constraint"),
    "recovery": ("clear", "clock", "recovery_rising", "rise_constraint"),
    "removal": ("clear", "clock", "removal_rising", "rise_constraint"),
    "clock_high": ("clock", "clock", "min_pulse_width", "rise_constraint"),
    "clock_low": ("clock", "clock", "min_pulse_width", "fall_constraint"),
    "clear_low": ("clear", "clear", "min_pulse_width", "fall_constraint"),
}
# figures read at one point together, chosen where the two differ most
PAIRS = [("setup_rise", "setup_fall"), ("hold_rise", "hold_fall"), ("recovery", "removal"),
         ("clock_high", "clock_low"), ("clear_low",)]


class CheckError(Exception):
    pass


# the tables

def pins_of(description):
    table = description.sequential or {}
    roles = {}
    for role, key in (("clock", "clocked_on"), ("data", "next_state"), ("clear", "clear"),
                      ("retain", "retain")):
        text = table.get(key, "")
        if not text:
            raise CheckError(f"{description.name}: [sequential] has no {key}")
        roles[role] = text.replace("!", "").strip()
    if not table.get("clear", "").startswith("!") or not table.get("retain", "").startswith("!"):
        raise CheckError(f"{description.name}: the check knows an active-low clear and retention pin")
    if not table.get("state_node"):
        raise CheckError(f"{description.name}: [sequential] has no state_node")
    roles["output"], roles["state"] = description.outputs[0], table["state_node"]
    return roles


def tables(path, cell, roles):
    """{figure: liberty.Table} of the cell, values in ns."""
    try:
        top = liberty.parse(Path(path).read_text()).groups[0]
    except (OSError, ValueError, IndexError) as error:
        raise CheckError(f"{path}: can't read the Liberty file ({error})") from None
    found = top.find("cell", cell)
    if len(found) != 1:
        raise CheckError(f"{path}: {len(found)} cells named {cell}")
    result = {}
    for figure, (pin_role, related_role, kind, table_kind) in FIGURES.items():
        pin, related = roles[pin_role], roles[related_role]
        groups = [group for pin_group in found[0].find("pin", pin) for group in pin_group.find("timing")
                  if group.attributes.get("timing_type") == kind
                  and group.attributes.get("related_pin") == related]
        if len(groups) != 1:
            raise CheckError(f"{cell}: {len(groups)} {kind} groups of {pin} against {related}")
        table = [group for group in groups[0].groups if group.kind == table_kind]
        if len(table) != 1:
            raise CheckError(f"{cell}: {kind} of {pin} has no {table_kind}")
        try:
            result[figure] = liberty.table_values(table[0])
        except (KeyError, ValueError) as error:
            raise CheckError(f"{cell}: {kind} {table_kind} unreadable ({error})") from None
    return result


def margin_ns(point):
    return max(MARGIN_PS / 1000, RAMP_SHARE * ramp_of(max(slew for slew in point if slew)))


def least_ns(point):
    return LEAST_MARGINS * (margin_ns(point) + BRACKET_PS / 1000)


def points(found):
    """{figure: (data or pin slew ns, clock slew ns or None, value ns)} at the point where each
    pair differs most, among points where every value and the pair's difference are at least
    least_ns and every pulse is longer than its ramp."""
    chosen = {}
    for pair in PAIRS:
        first = found[pair[0]]
        candidates = []
        if first.index_2:
            for row in range(len(first.index_1)):
                for column in range(len(first.index_2)):
                    values = [found[name].values[row][column] for name in pair]
                    spread = abs(values[0] - values[-1])
                    slews = (first.index_1[row], first.index_2[column])
                    candidates.append((spread, slews, values))
        else:
            for column in range(len(first.index_1)):
                values = [found[name].values[0][column] for name in pair]
                slew = first.index_1[column]
                if min(values) <= ramp_of(slew):
                    continue
                candidates.append((abs(values[0] - values[-1]), (slew, None), values))
        candidates = [item for item in candidates if min(abs(value) for value in item[2]) >= least_ns(item[1])
                      and (len(pair) == 1 or item[0] >= least_ns(item[1]))]
        if not candidates:
            raise CheckError(f"{'/'.join(pair)}: no point where every value and the pair's difference exceed "
                             f"{LEAST_MARGINS:g} margins and every pulse is longer than its ramp, so the check would "
                             f"not be tight")
        spread, slews, values = max(candidates, key=lambda item: (item[0], item[1]))
        for name, value in zip(pair, values):
            chosen[name] = (*slews, value)
    return chosen


# the decks

def ramp_of(slew):
    return slew / 0.6


class Stimulus:
    """Straight full-swing ramps per pin, each edge given by its 50 % time."""

    def __init__(self, vdd, levels):
        self.vdd, self.levels, self.edges = vdd, dict(levels), {pin: [] for pin in levels}

    def edge(self, pin, time, slew):
        self.edges[pin].append((time, ramp_of(slew)))

    def source(self, name, node_name, pin):
        level = self.levels[pin]
        points = [(0.0, level)]
        for time, ramp in sorted(self.edges[pin]):
            start = time - ramp / 2
            if start < points[-1][0]:
                raise CheckError(f"{pin}: edges at {time:g} ns overlap the one before")
            points += [(start, level), (time + ramp / 2, not level)]
            level = not level
        words = " ".join(f"{number(time * 1e-9)} {number(self.vdd if high else 0.0)}" for time, high in points)
        return f"{name} {node_name} 0 pwl({words})"


def preamble(stimulus, roles, stored):
    """Edges that leave Q at STORED by the time returned: the clear is released, and a 1 is
    clocked in by a pulse of PREAMBLE_PULSE_NS, well above the slow corner's least."""
    stimulus.levels[roles["clear"]] = False
    stimulus.edge(roles["clear"], START_NS, PREAMBLE_SLEW)
    if stored:
        stimulus.levels[roles["data"]] = True
        stimulus.edge(roles["clock"], START_NS + 0.3, PREAMBLE_SLEW)
        stimulus.edge(roles["clock"], START_NS + 0.3 + PREAMBLE_PULSE_NS, PREAMBLE_SLEW)
        return START_NS + 0.3 + PREAMBLE_PULSE_NS + 1.0
    return START_NS + 1.0


def probe(figure, value, point, roles, vdd, level):
    """(stimulus, Q before the figure's edges, Q expected at the end, time of the figure's first
    edge, time of its last edge ends) of one probe: the figure's constraint or width VALUE ns."""
    clock, data, clear = roles["clock"], roles["data"], roles["clear"]
    slew, related_slew = point[0], point[1] or point[0]
    levels = {clock: False, data: False, clear: True, roles["retain"]: True}
    stimulus = Stimulus(vdd, levels)
    if figure.startswith(("setup", "hold")):
        new = figure.endswith("rise")
        start = preamble(stimulus, roles, not new)
        reference = start + 0.5 + abs(value) + ramp_of(max(slew, related_slew)) / 2
        moment = reference - value if figure.startswith("setup") else reference + value
        stimulus.edge(data, moment, slew)
        stimulus.edge(clock, reference, related_slew)
        expected = new if figure.startswith("setup") else not new
        return stimulus, not new, expected, start, max(moment, reference) + ramp_of(max(slew, related_slew))
    if figure in ("recovery", "removal"):
        stimulus.levels[data] = True
        stimulus.levels[clear] = False
        start = START_NS + 1.0
        reference = start + 0.5 + abs(value) + ramp_of(max(slew, related_slew)) / 2
        moment = reference - value if figure == "recovery" else reference + value
        stimulus.edge(clear, moment, slew)
        stimulus.edge(clock, reference, related_slew)
        return stimulus, False, figure == "recovery", start, max(moment, reference) + ramp_of(max(slew, related_slew))
    if figure == "clock_high":
        # the preamble leaves data at the stored level, the opposite of LEVEL
        start = preamble(stimulus, roles, not level)
        stimulus.edge(data, start, PREAMBLE_SLEW)
        reference = start + 0.5 + ramp_of(slew) / 2
        stimulus.edge(clock, reference, slew)
        stimulus.edge(clock, reference + value, slew)
        return stimulus, not level, level, start, reference + value + ramp_of(slew)
    if figure == "clock_low":
        # the clock closes the master on the stored level, then data moves to LEVEL
        start = preamble(stimulus, roles, not level)
        stimulus.edge(clock, start, PREAMBLE_SLEW)
        stimulus.edge(data, start + 0.5, PREAMBLE_SLEW)
        reference = start + 1.0 + ramp_of(slew) / 2
        stimulus.edge(clock, reference, slew)
        stimulus.edge(clock, reference + value, slew)
        return stimulus, not level, level, start, reference + value + ramp_of(slew)
    if figure == "clear_low":
        start = preamble(stimulus, roles, True)
        if level:
            stimulus.edge(clock, start, PREAMBLE_SLEW)
        reference = start + 0.5 + ramp_of(slew) / 2
        stimulus.edge(clear, reference, slew)
        stimulus.edge(clear, reference + value, slew)
        return stimulus, True, False, start, reference + value + ramp_of(slew)
    raise CheckError(f"unknown figure {figure}")


def probes(figure, value, point):
    """[(label, value ns, side level, must pass)] of one figure: every side state must work a
    margin past the value and at each of ABOVE, and at least one must fail a margin short of
    the bracket (a pulse PULSE_SHARE short, where that is more)."""
    pulse = FIGURES[figure][2] == "min_pulse_width"
    sides = [True, False] if pulse else [None]
    margin = margin_ns(point)
    short = BRACKET_PS / 1000 + margin
    if pulse:
        short = max(short, PULSE_SHARE * value)
    found = []
    for side in sides:
        found.append((f"works {margin * 1000:g} ps past", value + margin, side, True))
        for share, least in ABOVE:
            found.append((f"works +{share:.0%}", value + max(share * abs(value), least / 1000), side, True))
        found.append((f"disturbed {short * 1000:g} ps short", value - short, side, False))
    return found


def deck(description, subckt, corner, figure, value, point, roles):
    vdd = corner.vdd
    lines = deck_header(f"{description.name} second simulation of {figure}, corner {corner.name}", corner)
    lines += subckt.text.splitlines()
    lines += [f"vdd vdd 0 {number(vdd)}"]
    names, measures, plan = [], [], []
    end = 0.0
    built = []
    for copy, (label, probe_value, side, must_pass) in enumerate(probes(figure, value, point)):
        stimulus, initial, expected, start, last = probe(figure, probe_value, point, roles, vdd, side)
        built.append((copy, label, probe_value, side, must_pass, stimulus, initial, expected, start))
        end = max(end, last)
    end += PULSE_SETTLE_NS if FIGURES[figure][2] == "min_pulse_width" else SETTLE_NS
    kinds = {name.lower(): kind for name, kind in description.supplies.items()}
    for copy, label, probe_value, side, must_pass, stimulus, initial, expected, start in built:
        ports = []
        for port in subckt.ports:
            kind = kinds.get(port.lower())
            if kind is None:
                ports.append(f"c{copy}_{port.lower()}")
            else:
                ports.append("0" if kind.endswith("_ground") else "vdd")
        lines.append(f"x{copy} {' '.join(ports)} {subckt.name}")
        for pin in stimulus.levels:
            lines.append(stimulus.source(f"v{copy}_{pin.lower()}", f"c{copy}_{pin.lower()}", pin))
        lines.append(f"c{copy} c{copy}_{roles['output'].lower()} 0 1f")
        measures.append(f".meas tran b{copy} find v(c{copy}_{roles['output'].lower()}) at={number((start - 0.05) * 1e-9)}")
        measures.append(f".meas tran e{copy} find v(c{copy}_{roles['output'].lower()}) at={number(end * 1e-9)}")
        measures.append(f".meas tran s{copy} find v(x{copy}.{roles['state'].lower()}) at={number(end * 1e-9)}")
        names += [f"b{copy}", f"e{copy}", f"s{copy}"]
        plan.append((label, probe_value, side, must_pass, initial, expected))
    lines += [f".tran 5p {number((end + 0.05) * 1e-9)} 0 0.1n", *measures, ".end"]
    return "\n".join(lines), names, plan


# the judgement

def level_of(volts, vdd):
    """True or False within 10 % of a rail, None between."""
    if not math.isfinite(volts):
        return None
    if volts >= 0.9 * vdd:
        return True
    if volts <= 0.1 * vdd:
        return False
    return None


def judge(figure, outcomes):
    """[problem] of one figure from [(label, side, must pass, initial ok, passed)]."""
    problems = []
    for label, side, must_pass, initial_ok, passed in outcomes:
        if not initial_ok:
            problems.append(f"{figure} {label}{'' if side is None else f' (level {int(side)})'}: "
                            f"Q was not in its state before the edges")
    if problems:
        return problems
    works = [item for item in outcomes if item[2]]
    disturbed = [item for item in outcomes if not item[2]]
    if not works or not disturbed:
        return [f"{figure}: needs a probe on each side of the value"]
    for label, side, _, _, passed in works:
        if not passed:
            where = label.split(" ", 1)[1] if "+" not in label else f"{label.split('+')[1]} above"
            problems.append(f"{figure}: fails {where} the table value"
                            + ("" if side is None else f" storing {int(side)}"))
    if all(passed for _, _, _, _, passed in disturbed):
        problems.append(f"{figure}: still works {disturbed[0][0].split(' ', 1)[1]} of the table value")
    return problems


def check(cell, corner_name, lib, root=".", netlist=NETLIST, cell_toml=CELL_TOML, folder=FOLDER,
          jobs=1, only=None):
    root = Path(root)
    try:
        corner = load_corner(root / LIMITS, corner_name)
        description = load_cell(root / cell_toml.format(cell=cell))
        subckt = read_subckt(root / netlist.format(cell=cell), cell)
    except (SpiceError, CharacteriseError) as error:
        raise CheckError(str(error)) from None
    roles = pins_of(description)
    chosen = points(tables(lib, cell, roles))
    figures = [figure for figure in FIGURES if only is None or figure in only]

    def one(figure):
        slew, related_slew, value = chosen[figure]
        text, names, plan = deck(description, subckt, corner, figure, value, (slew, related_slew), roles)
        try:
            measured = run_deck(f"check {cell} {figure}", Path(folder) / corner.name / figure, "check", text, names)
        except SpiceError as error:
            raise CheckError(str(error)) from None
        outcomes, probes_out = [], []
        for copy, (label, probe_value, side, must_pass, initial, expected) in enumerate(plan):
            initial_ok = level_of(measured[f"b{copy}"], corner.vdd) == initial
            passed = (level_of(measured[f"e{copy}"], corner.vdd) == expected
                      and level_of(measured[f"s{copy}"], corner.vdd) == expected)
            outcomes.append((label, side, must_pass, initial_ok, passed))
            probes_out.append({"probe": label, "ps": round(probe_value * 1000, 3), "side": side,
                               "q_end_v": measured[f"e{copy}"], "storage_end_v": measured[f"s{copy}"],
                               "works": passed})
        return {"figure": figure, "slew_ns": slew, "related_slew_ns": related_slew,
                "table_ps": value * 1000, "probes": probes_out, "problems": judge(figure, outcomes)}

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(one, figures))
    return {"cell": cell, "corner": corner_name, "lib": str(lib), "least_margin_ps": MARGIN_PS,
            "figures": results, "passed": not any(item["problems"] for item in results)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--lib", required=True, help="the Liberty file to check")
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--cell-toml", default=CELL_TOML)
    parser.add_argument("--work", default=FOLDER)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--out", type=Path, required=True, help="the record, written only when every figure holds")
    parser.add_argument("cell")
    options = parser.parse_args(argv)
    if options.out.exists():
        options.out.unlink()
    try:
        record = check(options.cell, options.corner, options.lib, netlist=options.netlist,
                       cell_toml=options.cell_toml, folder=options.work, jobs=options.jobs)
    except CheckError as error:
        print(f"seqcheck: {error}", file=sys.stderr)
        return 1
    for item in record["figures"]:
        probes_text = ", ".join(f"{probe['probe']} {probe['ps']:g} ps {'works' if probe['works'] else 'fails'}"
                                for probe in item["probes"])
        print(f"seqcheck: {record['cell']} {record['corner']} {item['figure']}: table {item['table_ps']:.1f} ps "
              f"at {item['slew_ns']:g} ns" + (f" and {item['related_slew_ns']:g} ns" if item["related_slew_ns"] else "")
              + f"; {probes_text}")
        for problem in item["problems"]:
            print(f"seqcheck: {problem}", file=sys.stderr)
    if not record["passed"]:
        return 1
    files.write(options.out, json.dumps(record, indent=1) + "\n")
    print(f"seqcheck: wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
