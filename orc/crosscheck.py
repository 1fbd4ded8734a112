"""Second simulation of the kit comparison: one pair of extracted cells in one ngspice transient."""

import argparse
import json
import math
import sys
from pathlib import Path

from orc import compare, files
from orc.characterise import MAX_STEP_NS, CharacteriseError, combinational_arcs, edge_window, load_cell, time_step
from orc.liberty import LOADS, SLEW_HIGH_PCT, SLEW_LOW_PCT
from orc.liberty import SLEWS as LIBERTY_SLEWS
from orc.spice import SpiceError, deck_header, load_corner, number, read_subckt, run_deck

ROOT = Path(__file__).resolve().parent.parent
FOLDER = Path("build") / "compare" / "check"
NETLIST = "build/extracted/{cell}.spice"
LIMITS = Path("signoff") / "cells.limits.toml"
FIRST_EDGE_NS = 0.05

# The deck drives the exact point, where the tables are read bilinearly between grid points, so the
# two ratios of one edge part by 1 or 2 % at fanout 4 and less at a grid load. A factor of 2, or a
# swapped edge in a pair whose rise and fall ratios differ by a third, moves a ratio by 30 % or more.
TOLERANCE = 0.05

# an output has switched once it is within 10 % of its rail
SETTLED = 0.1

# A flip-flop is brought into its states through its pins: the clear empties it, the first clock
# edge loads a 1 and the second a 0. The side pins take the fastest slew of the grid.
CLEAR_RELEASE_NS = 0.2
CLOCK_START_NS = 1.0
DATA_GAP_NS = 1.0
SIDE_SLEW_NS = LIBERTY_SLEWS[0]

# Each flip-flop's own delays and energy are held to its tables too, because a factor common to
# both cells, such as a misread unit, leaves every ratio alone.
ABSOLUTE_TOLERANCE = 0.05


class CheckError(Exception):
    pass


# the deck

def node(copy, pin):
    return f"c{copy}_{pin}".lower()


def instance(copy, spec, subckt, related, pin, vdd):
    """Deck lines of one cell with its supplies, side inputs, input source and load, and its arc's sense."""
    found = [arc for arc in combinational_arcs(spec) if arc.input == related and arc.output == pin]
    if len(found) != 1:
        raise CheckError(f"{spec.name}: {len(found)} side states of {related} to {pin}; the check needs exactly one")
    arc = found[0]
    levels = {name: False for name in spec.inputs}
    levels.update(dict(arc.side))
    del levels[related]

    lines, nodes = [], []
    names = {name.lower(): name for name in [*spec.supplies, *(item["name"] for item in spec.pins)]}
    for port in subckt.ports:
        name = names.get(port.lower())
        if name is None:
            raise CheckError(f"{spec.name}: netlist port {port} is not in the cell description")
        kind = spec.supplies.get(name)
        if kind is not None and kind.endswith("_ground"):
            nodes.append("0")
            continue
        nodes.append(node(copy, name))
        if kind is not None:
            lines.append(f"vp{copy}_{name.lower()} {node(copy, name)} 0 {number(vdd)}")
    lines.append(f"x{copy} {' '.join(nodes)} {subckt.name}")
    for name, level in levels.items():
        lines.append(f"vs{copy}_{name.lower()} {node(copy, name)} 0 {number(vdd if level else 0)}")
    lines.append(f"vl{copy} {node(copy, pin)} {node(copy, 'load')} 0")
    for other in spec.outputs:
        if other != pin:
            lines.append(f"co{copy}_{other.lower()} {node(copy, other)} 0 {number(LOADS[0] * 1e-12)}")
    return lines, arc.positive


def deck(cells, corner, point, related_pins):
    """(deck text, measure names) of both cells on one transient.

    cells is [(spec, subckt)], ours first; related_pins is [(related, pin)] of each."""
    vdd, ns = corner.vdd, 1e-9
    share = (SLEW_HIGH_PCT - SLEW_LOW_PCT) / 100
    ramps = {edge: point.slews[edge] / share for edge in compare.EDGES}
    window = max(edge_window(max(point.slews.values()), point.load_pf, spec.drive)[1] for spec, _ in cells)
    starts = {"rise": FIRST_EDGE_NS, "fall": FIRST_EDGE_NS + window}
    step = time_step(min(ramps.values()))
    stop = math.ceil((starts["fall"] + window + FIRST_EDGE_NS) / step) * step

    lines = deck_header(f"kit comparison check, {cells[0][0].name} and {cells[1][0].name} at {point.name}, corner {corner.name}", corner)
    for _, subckt in cells:
        lines += subckt.text.splitlines()
    measures, names, senses = [], [], []
    for copy, ((spec, subckt), (related, pin)) in enumerate(zip(cells, related_pins)):
        body, positive = instance(copy, spec, subckt, related, pin, vdd)
        senses.append(positive)
        rise, fall = starts["rise"] * ns, starts["fall"] * ns
        lines += body
        lines.append(f"vi{copy} {node(copy, related)} 0 pwl(0 0 {number(rise)} 0 {number(rise + ramps['rise'] * ns)} {number(vdd)} "
                     f"{number(fall)} {number(vdd)} {number(fall + ramps['fall'] * ns)} 0)")
        lines.append(f"cl{copy} {node(copy, 'load')} 0 {number(point.load_pf * 1e-12)}")
        for edge in compare.EDGES:
            driving = compare.input_edge(edge, positive)
            begin, end = starts[driving] * ns, (starts[driving] + window) * ns
            tag = f"{copy}{edge[0]}"
            measures += [f".meas tran d{tag} trig v({node(copy, related)}) val={number(vdd / 2)} td={number(begin)} {driving}=1 "
                         f"targ v({node(copy, pin)}) val={number(vdd / 2)} td={number(begin)} {edge}=1",
                         f".meas tran v{tag} find v({node(copy, pin)}) at={number(end)}",
                         f".meas tran c{tag} integ i(vl{copy}) from={number(begin)} to={number(end)}"]
            names += [f"d{tag}", f"v{tag}", f"c{tag}"]
            for supply in spec.power:
                measures.append(f".meas tran e{tag}_{supply.lower()} integ i(vp{copy}_{supply.lower()}) from={number(begin)} to={number(end)}")
                names.append(f"e{tag}_{supply.lower()}")
    if senses[0] != senses[1]:
        raise CheckError(f"{cells[0][0].name} and {cells[1][0].name} differ in the sense of the checked arc")
    lines += [f".tran {number(step * ns)} {number(stop * ns)} 0 {number(MAX_STEP_NS * ns)}", *measures, ".end"]
    return "\n".join(lines), names


def figures(measured, copy, spec, vdd):
    """({edge: delay ns}, energy fJ) of one cell from the measures, after checking that each edge switched.

    The energy is what the supplies give over both windows, less the charge that the load takes while it rises.
    Leakage is left in: over both windows it comes to under 0.1 % of the energy at tt and under 0.3 % at ss."""
    delays, energy = {}, 0.0
    for edge in compare.EDGES:
        tag = f"{copy}{edge[0]}"
        target = vdd if edge == "rise" else 0.0
        if abs(measured[f"v{tag}"] - target) > SETTLED * vdd:
            raise CheckError(f"{spec.name}: the output ends its {edge} window at {measured[f'v{tag}']:.3f} V, not {target:g} V")
        delays[edge] = measured[f"d{tag}"] * 1e9
        if not math.isfinite(delays[edge]) or delays[edge] <= 0:
            raise CheckError(f"{spec.name}: output {edge} delay {delays[edge]:g} ns")
        energy += sum(-vdd * measured[f"e{tag}_{supply.lower()}"] for supply in spec.power)
        if edge == "rise":
            energy -= vdd * measured[f"c{tag}"]
    return delays, energy * 1e15


# flip-flops

def pwl_text(points, vdd):
    """pwl() of [(ns, level 0 or 1)] corners."""
    return "pwl(" + " ".join(f"{number(time * 1e-9)} {number(vdd * level)}" for time, level in points) + ")"


def clocked_timeline(point, window):
    """({name: ns} of the clocked deck's edges, {edge: ramp in ns}): each clock rise opens a window in which only the output moves."""
    share = (SLEW_HIGH_PCT - SLEW_LOW_PCT) / 100
    ramps = {"rise": point.slews["rise"] / share, "fall": point.slews["fall"] / share, "side": SIDE_SLEW_NS / share}
    times = {"release": CLEAR_RELEASE_NS, "first": CLOCK_START_NS}
    times["clock_fall"] = times["first"] + window
    times["data"] = times["clock_fall"] + ramps["fall"] + DATA_GAP_NS
    times["second"] = times["data"] + ramps["side"] + DATA_GAP_NS
    times["stop"] = times["second"] + window + FIRST_EDGE_NS
    return times, ramps


def clocked_instance(copy, spec, subckt, output, times, ramps, load_pf, vdd, open_pins=()):
    """Deck lines of one flip-flop with its supplies, its pins driven through a clear, a 1 and a 0, and its load."""
    try:
        roles = compare.flop_pins(spec.sequential, f"{spec.name} [sequential]")
    except compare.CompareError as error:
        raise CheckError(str(error)) from None
    clock, data = roles["clocked_on"][0], roles["next_state"][0]
    clear = roles.get("clear")
    if clear is None:
        raise CheckError(f"{spec.name}: the check empties the flip-flop through its clear, and [sequential] gives none")
    fixed = {pin: not active for key, (pin, active) in roles.items() if key in ("preset", "retain")}
    if extra := set(spec.inputs) - {clock, data, clear[0], *fixed}:
        raise CheckError(f"{spec.name}: inputs {', '.join(sorted(extra))} have no role in [sequential]")

    lines, nodes = [], []
    names = {name.lower(): name for name in [*spec.supplies, *(item["name"] for item in spec.pins), *open_pins]}
    for port in subckt.ports:
        name = names.get(port.lower())
        if name is None:
            raise CheckError(f"{spec.name}: netlist port {port} is not in the cell description")
        kind = spec.supplies.get(name)
        if kind is not None and kind.endswith("_ground"):
            nodes.append("0")
            continue
        nodes.append(node(copy, name))
        if kind is not None:
            lines.append(f"vp{copy}_{name.lower()} {node(copy, name)} 0 {number(vdd)}")
        elif name in open_pins:
            lines.append(f"co{copy}_{name.lower()} {node(copy, name)} 0 {number(LOADS[0] * 1e-12)}")
    lines.append(f"x{copy} {' '.join(nodes)} {subckt.name}")

    first, second, fall = times["first"], times["second"], times["clock_fall"]
    clock_points = [(0, 0), (first, 0), (first + ramps["rise"], 1), (fall, 1), (fall + ramps["fall"], 0),
                    (second, 0), (second + ramps["rise"], 1)]
    active = 1 if clear[1] else 0
    waves = {clock: clock_points,
             data: [(0, 1), (times["data"], 1), (times["data"] + ramps["side"], 0)],
             clear[0]: [(0, active), (times["release"], active), (times["release"] + ramps["side"], 1 - active)]}
    for name, points in waves.items():
        lines.append(f"vs{copy}_{name.lower()} {node(copy, name)} 0 {pwl_text(points, vdd)}")
    for name, level in fixed.items():
        lines.append(f"vs{copy}_{name.lower()} {node(copy, name)} 0 {number(vdd if level else 0)}")
    lines.append(f"vl{copy} {node(copy, output)} {node(copy, 'load')} 0")
    lines.append(f"cl{copy} {node(copy, 'load')} 0 {number(load_pf * 1e-12)}")
    return lines, clock


def clocked_deck(cells, corner, point, related_pins, open_pins=((), ())):
    """(deck text, measure names) of both flip-flops on one transient, each clocked from a clear to 1 and then to 0.

    The rise window opens at the first clock edge and the fall window at the second; each ends before the next
    edge of any pin."""
    vdd, ns = corner.vdd, 1e-9
    window = max(edge_window(point.slews["rise"], point.load_pf, spec.drive)[1] for spec, _ in cells)
    times, ramps = clocked_timeline(point, window)
    step = time_step(min(ramps.values()))
    stop = math.ceil(times["stop"] / step) * step

    lines = deck_header(f"kit comparison check, {cells[0][0].name} and {cells[1][0].name} clocked at {point.name}, "
                        f"corner {corner.name}", corner)
    for _, subckt in cells:
        lines += subckt.text.splitlines()
    measures, names = [], []
    for copy, ((spec, subckt), (related, pin), opened) in enumerate(zip(cells, related_pins, open_pins)):
        body, clock = clocked_instance(copy, spec, subckt, pin, times, ramps, point.load_pf, vdd, opened)
        if clock != related:
            raise CheckError(f"{spec.name}: the checked arc runs from {related}, not from the clock {clock}")
        lines += body
        for edge, start in (("rise", times["first"]), ("fall", times["second"])):
            begin, end = start * ns, (start + window) * ns
            tag = f"{copy}{edge[0]}"
            measures += [f".meas tran d{tag} trig v({node(copy, related)}) val={number(vdd / 2)} td={number(begin)} rise=1 "
                         f"targ v({node(copy, pin)}) val={number(vdd / 2)} td={number(begin)} {edge}=1",
                         f".meas tran v{tag} find v({node(copy, pin)}) at={number(end)}",
                         f".meas tran c{tag} integ i(vl{copy}) from={number(begin)} to={number(end)}"]
            names += [f"d{tag}", f"v{tag}", f"c{tag}"]
            for supply in spec.power:
                measures.append(f".meas tran e{tag}_{supply.lower()} integ i(vp{copy}_{supply.lower()}) "
                                f"from={number(begin)} to={number(end)}")
                names.append(f"e{tag}_{supply.lower()}")
    lines += [f".tran {number(step * ns)} {number(stop * ns)} 0 {number(MAX_STEP_NS * ns)}", *measures, ".end"]
    return "\n".join(lines), names


# the judgement

def judge(simulated, tabled, tolerance=TOLERANCE):
    """[problem] of each ratio, ours over the peer's, that lies more than tolerance from its table ratio.

    Both arguments map a figure (an output edge or energy) to (ours, peer's)."""
    problems = []
    if set(simulated) != set(tabled):
        return [f"simulated figures {sorted(simulated)} differ from the tables' {sorted(tabled)}"]
    for key in simulated:
        values = [*simulated[key], *tabled[key]]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in values):
            problems.append(f"{key}: values {values} are not all positive numbers")
            continue
        ratio, expected = simulated[key][0] / simulated[key][1], tabled[key][0] / tabled[key][1]
        if abs(ratio / expected - 1) > tolerance:
            problems.append(f"{key}: simulated ratio {ratio:.3f}, table ratio {expected:.3f}, "
                            f"{(ratio / expected - 1) * 100:+.1f} % against a tolerance of {tolerance * 100:g} %")
    return problems


def judge_values(cell, pairs, tolerance=ABSOLUTE_TOLERANCE):
    """[problem] of each figure of one cell, {figure: (simulated, table)}, that lies more than tolerance from its table."""
    problems = []
    for key, (simulated, tabled) in pairs.items():
        if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in (simulated, tabled)):
            problems.append(f"{cell} {key}: values {[simulated, tabled]} are not both positive numbers")
        elif abs(simulated / tabled - 1) > tolerance:
            problems.append(f"{cell} {key}: simulated {simulated:.4g}, table {tabled:.4g}, "
                            f"{(simulated / tabled - 1) * 100:+.1f} % against a tolerance of {tolerance * 100:g} %")
    return problems


def check(name, corner_name, point_name, root=ROOT, folder=None, netlist=NETLIST, loaded=None, **sources):
    """The check's record: the point, both cells' simulated and table figures, and whether each ratio held."""
    root = Path(root)
    try:
        corner = load_corner(root / LIMITS, corner_name)
    except SpiceError as error:
        raise CheckError(str(error)) from None
    try:
        result = compare.compare(name, compare.corners(root)[corner_name], root, loaded, **sources)
    except compare.CompareError as error:
        raise CheckError(str(error)) from None
    point = [(at, found) for at, found in enumerate(result["points"]) if found.name == point_name]
    if not point:
        raise CheckError(f"no point {point_name!r}; the points are {', '.join(compare.POINTS)}")
    at, point = point[0]
    rows = [row for row in result["delays"] if row["point"] == at]
    both = [row for row in rows if sum(other["arc"] == row["arc"] for other in rows) == len(compare.EDGES)]
    if not both:
        raise CheckError(f"{name}: no arc with both output edges to check")
    arc, peer_arc = both[0]["arc"], both[0]["peer_arc"]
    rows = {row["edge"]: row for row in rows if row["arc"] == arc}
    energy_row = [row for row in result["energies"] if row["point"] == at and row["arc"] == arc][0]

    cells = []
    for cell, toml in ((name, root / "cells" / name / "cell.toml"), (result["peer"], root / compare.PEERS / f"{result['peer']}.toml")):
        try:
            spec = load_cell(toml)
            subckt = read_subckt(root / netlist.format(cell=cell), cell)
        except (CharacteriseError, SpiceError) as error:
            raise CheckError(str(error)) from None
        cells.append((spec, subckt))
    clocked = [spec.sequential is not None for spec, _ in cells]
    if clocked[0] != clocked[1]:
        raise CheckError(f"{name} and {result['peer']}: only one of them is a flip-flop")
    if clocked[0]:
        text, names = clocked_deck(cells, corner, point, [arc, peer_arc], [(), tuple(result["peer_left_out"])])
    else:
        text, names = deck(cells, corner, point, [arc, peer_arc])
    try:
        measured = run_deck(f"check {name}", Path(folder or root / FOLDER), "check", text, names)
    except SpiceError as error:
        raise CheckError(str(error)) from None
    (our_delays, our_energy), (peer_delays, peer_energy) = [figures(measured, copy, spec, corner.vdd)
                                                            for copy, (spec, _) in enumerate(cells)]

    simulated = {edge: (our_delays[edge], peer_delays[edge]) for edge in compare.EDGES}
    simulated["energy"] = (our_energy, peer_energy)
    tabled = {edge: (rows[edge]["ours"], rows[edge]["bench"]) for edge in compare.EDGES}
    tabled["energy"] = (energy_row["ours"], energy_row["bench"])
    problems = judge(simulated, tabled)
    absolute = {}
    if clocked[0]:
        for side, (spec, _) in enumerate(cells):
            absolute[spec.name] = {key: {"simulated": simulated[key][side], "table": tabled[key][side]} for key in simulated}
            problems += judge_values(spec.name, {key: (simulated[key][side], tabled[key][side]) for key in simulated})
    return {"cell": name, "peer": result["peer"], "corner": corner_name, "point": point.name, "arc": list(arc),
            "peer_arc": list(peer_arc), "load_pf": point.load_pf, "slews": point.slews, "tolerance": TOLERANCE,
            "edges": {edge: {"ours_ns": simulated[edge][0], "peer_ns": simulated[edge][1],
                             "table_ours_ns": tabled[edge][0], "table_peer_ns": tabled[edge][1]} for edge in compare.EDGES},
            "energy": {"ours_fj": our_energy, "peer_fj": peer_energy,
                       "table_ours_fj": tabled["energy"][0], "table_peer_fj": tabled["energy"][1]},
            **({"absolute": absolute, "absolute_tolerance": ABSOLUTE_TOLERANCE} if clocked[0] else {}),
            "problems": problems, "passed": not problems}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check one point of the kit comparison with a second simulation.")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--point", required=True, choices=compare.POINTS)
    parser.add_argument("--out", type=Path, required=True, help="the record, written only when every ratio holds")
    parser.add_argument("cell")
    options = parser.parse_args(argv)
    if options.out.exists():
        options.out.unlink()
    try:
        record = check(options.cell, options.corner, options.point)
    except CheckError as error:
        print(f"crosscheck: {error}", file=sys.stderr)
        return 1
    for edge, values in record["edges"].items():
        print(f"crosscheck: {record['cell']} against {record['peer']}, output {edge}: simulated "
              f"{values['ours_ns'] / values['peer_ns']:.3f}, tables {values['table_ours_ns'] / values['table_peer_ns']:.3f}")
    energy = record["energy"]
    print(f"crosscheck: {record['cell']} against {record['peer']}, energy: simulated "
          f"{energy['ours_fj'] / energy['peer_fj']:.3f}, tables {energy['table_ours_fj'] / energy['table_peer_fj']:.3f}")
    for cell, found in record.get("absolute", {}).items():
        for figure, values in found.items():
            print(f"crosscheck: {cell} {figure}: simulated {values['simulated']:.4g}, table {values['table']:.4g}")
    if record["problems"]:
        for problem in record["problems"]:
            print(f"crosscheck: {problem}", file=sys.stderr)
        return 1
    files.write(options.out, json.dumps(record, indent=1) + "\n")
    print(f"crosscheck: wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
