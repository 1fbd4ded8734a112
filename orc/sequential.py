"""Characterisation of a rising-edge flip-flop with asynchronous clear and, where it has one, a
retention pin."""

import itertools
import math
import threading
from dataclasses import dataclass, field
from pathlib import Path

from orc import liberty
from orc.liberty import CONSTRAINT_SLEWS, LOADS, SLEW_HIGH_PCT, SLEW_LOW_PCT, SLEWS
from orc.spice import Run, deck_header, number, run_one

# the combinational decks' step limits and first edge
MAX_STEP_NS = 0.1
RETRY_STEP_NS = 0.08
FIRST_EDGE_NS = 0.05
SETTLE_TOLERANCE = 0.01

# Output arcs: each window lets Q settle to 1e-5 of the swing at 0.3 pF and ss (10.4 ns after
# the clock edge in a trial); no edge follows a settled output except the clear with the clock
# high, so the combinational cells' longer windows buy nothing here.
ARC_SETTLE_NS = 1.0
ARC_SETTLE_NS_PER_PF = 40.0

# Each slew's output arcs run as two transients, the first LIGHT_LOADS loads and the rest, so
# that the light loads are not stepped through the heavy loads' long transitions (17 to 25 %
# less work in a trial).
LIGHT_LOADS = 4

# In rdffr_x1 the clear with the clock high has the master's output pulling Q down beside the
# clear stack, so it is the faster side state: 0.72 to 0.96 of the clear with the clock low over
# the whole grid at ss, the ratio rising with slew and load. It is measured at the fastest and
# slowest slews first. Where it is the slower there at any load, as in a flip-flop whose clear
# reaches Q only through the master while the clock is high, it is measured at the other slews
# too, and each point of the clear arc takes the slower side state.
CLEAR_HIGH_SLEWS = (0, len(SLEWS) - 1)

# Searches. A probe passes when Q and the slave's storage node both end within PASS_SHARE of
# the expected rail. Q alone is not enough: a pulse that ends after QB2 has flipped and before
# the delayed QB1D follows leaves both restoring stacks off, and the storage node floats (at
# 0.58 V for a 215 ps clock pulse at tt, with Q high for a while and then low). Such a node
# resolves, if at all, up to 2.8 ns after the pulse at tt, so a pulse probe ends PULSE_SETTLE_NS
# after its last edge. Setup, hold, recovery and removal end with the clock high and the slave
# driven by the master, which settles within SEARCH_SETTLE_NS.
SEARCH_SETTLE_NS = 1.0
PULSE_SETTLE_NS = 4.0
SEARCH_START_NS = 0.1
RESOLUTION_PS = 1.0
PROBE_LIMIT = 40
PASS_SHARE = 0.1

# the clock fall that starts a probe: fast, and this far before the probe's first ramp, which
# lets the master settle (0.3 ns moved a clock pulse's boundary by 1 ps against 1.0 ns)
CLOCK_FALL_SLEW = SLEWS[0]
GAP_NS = 0.5

# the warm start's first step: a few picoseconds plus a share of the change of input ramp
# from the neighbour, because the boundaries move with the edges' rates
WARM_STEP_PS = 4.0
WARM_STEP_SHARE = 0.1
COLD_STEP_PS = 20.0

# hidden-power events: each window lets the internal nodes settle after the ramp
HIDDEN_SETTLE_NS = 1.5


class SequentialError(Exception):
    pass


# the cell description's [sequential] table

@dataclass(frozen=True)
class Flop:
    """RETAIN is None for a flip-flop without a retention pin."""
    clock: str
    data: str
    clear: str
    clear_level: bool
    retain: str
    retain_level: bool
    output: str
    state_node: str
    master_node: str
    state: tuple

    @property
    def awake(self):
        """The retention pin at its idle level, as a level map; empty without the pin."""
        return {self.retain: not self.retain_level} if self.retain else {}


def pin_level(text, key):
    """(pin, active level) of 'PIN' or '!PIN'."""
    words = text.replace(" ", "")
    level = not words.startswith("!")
    name = words if level else words[1:]
    if not name or not name.replace("_", "").isalnum() or "!" in name:
        raise SequentialError(f"[sequential] {key} = {text!r}: expected a pin or its inverse")
    return name, level


def flop_of(spec):
    table = spec.sequential
    wanted = ["clocked_on", "next_state", "clear", "state_node", "master_node"]
    if "retain" in table:
        wanted.insert(3, "retain")
    missing = [key for key in wanted if not isinstance(table.get(key), str) or not table.get(key)]
    if missing:
        raise SequentialError(f"{spec.name}: [sequential] lacks {', '.join(missing)}")
    clock, rising = pin_level(table["clocked_on"], "clocked_on")
    if not rising:
        raise SequentialError(f"{spec.name}: only a rising clock is characterised")
    data, plain = pin_level(table["next_state"], "next_state")
    if not plain:
        raise SequentialError(f"{spec.name}: next_state must be a data pin")
    clear, clear_level = pin_level(table["clear"], "clear")
    retain, retain_level = pin_level(table["retain"], "retain") if "retain" in table \
        else (None, None)
    outputs = spec.outputs
    if len(outputs) != 1:
        raise SequentialError(f"{spec.name}: a flip-flop with {len(outputs)} outputs")
    state = tuple(table.get("state", ["IQ", "IQN"]))
    if spec.pin(outputs[0]).get("function") != state[0]:
        raise SequentialError(f"{spec.name}: output {outputs[0]} must have function {state[0]!r}")
    pins = [clock, data, clear] + ([retain] if retain else [])
    if sorted(pins) != sorted(spec.inputs):
        raise SequentialError(f"{spec.name}: [sequential] names {sorted(pins)}, the inputs are "
                              f"{sorted(spec.inputs)}")
    return Flop(clock, data, clear, clear_level, retain, retain_level, outputs[0],
                table["state_node"], table["master_node"], state)


# waveforms

def ramp_of(slew):
    return slew / ((SLEW_HIGH_PCT - SLEW_LOW_PCT) / 100)


def waveform(level, edges, vdd):
    """PWL points (ns, V) of straight ramps, each edge given by its 50 % time and slew.

    Edges alternate from LEVEL. Where two edges come closer than their ramps, each ramp runs
    until it meets the next one, so a short pulse is a triangle whose 50 % crossings are still
    the edges' times and whose peak falls short of the rail.
    """
    lines, rising = [], not level
    for time, slew in edges:
        lines.append((time, ramp_of(slew), 1 if rising else -1))
        rising = not rising
    points = [(0.0, vdd if level else 0.0)]
    for index, (time, ramp, sign) in enumerate(lines):
        begin, end = time - ramp / 2, time + ramp / 2
        if index and lines[index - 1][0] + lines[index - 1][1] / 2 > begin:
            begin = meeting(lines[index - 1], lines[index])
        if index + 1 < len(lines) and end > lines[index + 1][0] - lines[index + 1][1] / 2:
            end = meeting(lines[index], lines[index + 1])
        if begin < points[-1][0] - 1e-9 or end <= begin or begin < 0:
            raise SequentialError(f"edges at {[round(line[0], 4) for line in lines]} ns cross "
                                  f"each other or start before 0 ns")
        for moment in (begin, end):
            points.append((moment, vdd / 2 + sign * vdd * (moment - time) / ramp))
    return points


def meeting(first, second):
    """Time where the ramp lines of two opposite edges cross."""
    (time_1, ramp_1, _), (time_2, ramp_2, _) = first, second
    if time_2 <= time_1:
        raise SequentialError(f"an edge at {time_2:g} ns does not follow the one at {time_1:g} ns")
    return (time_1 * ramp_2 + time_2 * ramp_1) / (ramp_1 + ramp_2)


def pwl(points):
    ns = 1e-9
    words = []
    last = None
    for time, volts in points:
        # ngspice wants the times of a PWL rising; two ramps that meet share a point
        if last is not None and time <= last:
            time = last + 1e-6
        words.append(f"{number(time * ns)} {number(volts)}")
        last = time
    return f"pwl({' '.join(words)})"


# one copy of the cell in a deck

@dataclass
class Copy:
    """Initial input levels, the edges of each input as (50 % time, slew), the stored state, the
    output load and, where the clock starts high, the master's state."""
    levels: dict
    edges: dict
    state: bool
    load: float = LOADS[0]
    master: bool = None


def node(copy, name):
    return f"k{copy}_{name}".lower()


@dataclass
class Deck:
    spec: object
    subckt: object
    corner: object
    flop: Flop
    lines: list = field(default_factory=list)
    names: list = field(default_factory=list)
    measures: list = field(default_factory=list)
    shortest_ramp: float = 1.0

    def __post_init__(self):
        self.lines = deck_header(f"{self.spec.name} {{title}}, corner {self.corner.name}",
                                 self.corner)
        self.lines += self.subckt.text.splitlines()

    def port_name(self, port):
        name = self.spec.port_name(port)
        if name is None:
            raise SequentialError(f"{self.spec.name}: port {port} unknown")
        return name

    def add(self, index, copy):
        vdd = self.corner.vdd
        nodes = []
        for port in self.subckt.ports:
            name = self.port_name(port)
            kind = self.spec.supplies.get(name)
            if kind is None:
                nodes.append(node(index, name))
            elif kind.endswith("_ground"):
                nodes.append("0")
            else:
                nodes.append(node(index, name))
                self.lines.append(f"vp{index}_{name.lower()} {node(index, name)} 0 {number(vdd)}")
        self.lines.append(f"x{index} {' '.join(nodes)} {self.subckt.name}")
        self.lines += self.spec.left_out_loads(index)
        for name in self.spec.inputs:
            edges = copy.edges.get(name, [])
            level = copy.levels[name]
            source = f"vs{index}_{name.lower()}"
            if edges:
                self.lines.append(f"{source} {node(index, name)} 0 "
                                  f"{pwl(waveform(level, edges, vdd))}")
                self.shortest_ramp = min(self.shortest_ramp,
                                         *(ramp_of(slew) for _, slew in edges))
            else:
                self.lines.append(f"{source} {node(index, name)} 0 {number(vdd if level else 0)}")
        output = node(index, self.flop.output)
        self.lines.append(f"vl{index} {output} {node(index, 'load')} 0")
        self.lines.append(f"cl{index} {node(index, 'load')} 0 {number(copy.load * 1e-12)}")
        self.lines.append(f".ic v(x{index}.{self.flop.state_node.lower()})="
                          f"{number(vdd if copy.state else 0)}")
        if copy.master is not None:
            self.lines.append(f".ic v(x{index}.{self.flop.master_node.lower()})="
                              f"{number(vdd if copy.master else 0)}")

    def measure(self, name, text):
        self.measures.append(f".meas tran {name} {text}")
        self.names.append(name)

    def run(self, name, folder, title, stop_ns):
        ns = 1e-9
        step = min(max(round(self.shortest_ramp / 5, 3), 0.002), 0.04)
        stop = math.ceil(stop_ns / step) * step
        lines = [line.replace("{title}", title) if index == 0 else line
                 for index, line in enumerate(self.lines)]
        analysis = f".tran {number(step * ns)} {number(stop * ns)} 0 {{}}"
        lines += [analysis] + self.measures + [".end"]
        text = "\n".join(lines)
        retry = text.replace(analysis, analysis.format(number(RETRY_STEP_NS * ns)))
        text = text.replace(analysis, analysis.format(number(MAX_STEP_NS * ns)))
        return Run(name, Path(folder), text, list(self.names), retry)


# searches

class Search:
    """Bisection for the least passing value of a figure that passes above a boundary.

    It starts from a guess and steps away from it, doubling the step, until one probe passes and
    one fails; then it halves the bracket until it is no wider than the resolution. The result
    is the passing end, so the cell works at the value and the boundary lies less than the
    resolution below it. A search that passes or fails at every value up to its bounds raises.
    """

    def __init__(self, name, guess, step, bounds, resolution=RESOLUTION_PS):
        self.name, self.step, self.bounds, self.resolution = name, step, bounds, resolution
        self.guess = min(max(guess, bounds[0]), bounds[1])
        self.low = self.high = None
        self.probes = []
        self.own = 0
        self.below = None

    @property
    def done(self):
        return self.below is not None or (self.low is not None and self.high is not None
                                          and self.high - self.low <= self.resolution)

    def rival(self, other):
        """Stops once OTHER fails at a value where this one passes: where only the larger of
        the two is wanted, this one's boundary no longer matters, and its result is the
        passing end of its bracket."""
        if self.below is None and self.high is not None and other.low is not None \
                and other.low >= self.high:
            self.below = other.name

    def probe(self):
        if self.done:
            return None
        if len(self.probes) >= PROBE_LIMIT:
            raise SequentialError(f"{self.name}: no boundary after {PROBE_LIMIT} probes")
        if self.low is None and self.high is None:
            return self.guess
        if self.low is None:
            value = self.high - self.step
            if value < self.bounds[0]:
                if self.high <= self.bounds[0]:
                    raise SequentialError(f"{self.name}: passes at every value down to "
                                          f"{self.bounds[0]:g} ps")
                value = self.bounds[0]
            return value
        if self.high is None:
            value = self.low + self.step
            if value > self.bounds[1]:
                if self.low >= self.bounds[1]:
                    raise SequentialError(f"{self.name}: fails at every value up to "
                                          f"{self.bounds[1]:g} ps")
                value = self.bounds[1]
            return value
        return round((self.low + self.high) / 2, 3)

    def record(self, value, passed, own=True):
        """Takes a probe's outcome; OWN is false for a probe that another search of the same
        experiment chose, which narrows the bracket but does not grow the step."""
        self.probes.append((value, passed))
        bracketed = self.low is not None and self.high is not None
        if passed:
            self.high = value if self.high is None else min(self.high, value)
        else:
            self.low = value if self.low is None else max(self.low, value)
        if self.low is not None and self.high is not None and self.low >= self.high:
            raise SequentialError(f"{self.name}: fails at {self.low:g} ps but passes at "
                                  f"{self.high:g} ps, so it is not monotonic")
        # the step doubles from the second probe that this search chose itself
        self.own += own
        if own and self.own > 1 and not bracketed and (self.low is None or self.high is None):
            self.step *= 2

    @property
    def width(self):
        if self.low is None or self.high is None:
            return math.inf
        return self.high - self.low

    @property
    def result(self):
        if not self.done:
            raise SequentialError(f"{self.name}: the search has not finished")
        return self.high


def passed(final, expected, vdd, label):
    """Whether a node ends within PASS_SHARE of the expected rail. A node between the rails has
    not resolved, and that counts as a failure; a level no circuit can reach is an error."""
    if not math.isfinite(final) or final < -0.2 * vdd or final > 1.2 * vdd:
        raise SequentialError(f"{label}: ends at {final:g} V")
    target = vdd if expected else 0.0
    return abs(final - target) <= PASS_SHARE * vdd


# the scenarios of a search

@dataclass(frozen=True)
class Scenario:
    """One search's stimulus, with the constrained pin's slew and the related pin's.

    Data and the clear have held their levels long before the probe, so Q starts at the value
    that the clock last took (the clear's for recovery and removal). Setup and hold of the same
    data edge are one experiment read two ways, and so are recovery and removal: the probe moves
    the edge to a time T against the clock, and Q at the end says which side of the boundary T
    lies on.
    For pulses, LEVEL is the value that the pulse must leave in Q.
    """
    kind: str
    level: bool
    slew: float
    related_slew: float = 0.0

    def time(self, value):
        """The edge's time against the clock edge (ns) for a probe VALUE (ns)."""
        return -value if self.kind in ("setup", "recovery") else value

    @property
    def experiment(self):
        """Probes of two scenarios with equal experiments and times share one copy."""
        if self.kind in ("setup", "hold"):
            return ("data", self.level, self.slew, self.related_slew)
        if self.kind in ("recovery", "removal"):
            return ("release", self.slew, self.related_slew)
        return (self.kind, self.level, self.slew)

    @property
    def settle(self):
        return SEARCH_SETTLE_NS if self.kind in ("setup", "hold", "recovery", "removal") \
            else PULSE_SETTLE_NS

    @property
    def initial(self):
        """Q before the probe."""
        if self.kind in ("setup", "hold", "clock_high", "clock_low"):
            return not self.level
        return self.kind in ("clear_clock_low", "clear_clock_high")

    @property
    def expected(self):
        """The level that Q holds at the end of a passing probe."""
        if self.kind == "hold":
            return not self.level
        if self.kind == "recovery":
            return True
        if self.kind in ("removal", "clear_clock_low", "clear_clock_high"):
            return False
        return self.level

    def build(self, flop, value, reference, fall=None):
        """(copy, first ramp start ns, last ramp end ns) with the related edge at REFERENCE.

        Setup, hold, recovery and removal start with the clock high and the master preset, and
        a fast clock fall at FALL (50 %, ns) comes first. The master's feedback stack node then
        holds what the last high phase left in it, as in a clocked flip-flop; preset with the
        clock low, it floats at its leakage balance instead, which moved those boundaries by 1
        to 3 ps. The pulses start from their first level as it stands: a high pulse that follows
        a start with the clock high finds the slave's pull-up stack node at its leakage balance
        rather than at Q, as it is after a low phase, and passed 3 ps too early.
        """
        levels, edges, master, first, last = self.edges(flop, value, reference)
        if not levels[flop.clock] and self.kind in ("setup", "hold", "recovery", "removal"):
            half = ramp_of(CLOCK_FALL_SLEW) / 2
            if fall is None:
                fall = first - GAP_NS - half
            if fall + half + GAP_NS > first + 1e-9:
                raise SequentialError(f"{self.kind}: the clock fall at {fall:g} ns comes too "
                                      f"close to the edges from {first:g} ns")
            # the master is preset to what it held when the clock last rose, which is Q
            edges[flop.clock] = [(fall, CLOCK_FALL_SLEW), *edges.get(flop.clock, [])]
            levels[flop.clock], master = True, self.initial
            first = fall - half
        return Copy(levels, edges, self.initial, master=master), first, last

    def edges(self, flop, value, reference):
        """(levels, edges, master, first ramp start, last ramp end) of the probe itself."""
        clock, data, clear = flop.clock, flop.data, flop.clear
        release = not flop.clear_level
        levels = {clock: False, data: False, clear: release, **flop.awake}
        edges, master = {}, None
        moment = reference + self.time(value)
        # data moves to LEVEL around the clock edge
        if self.kind in ("setup", "hold"):
            levels[data] = not self.level
            edges[data] = [(moment, self.slew)]
            edges[clock] = [(reference, self.related_slew)]
        # the clear is released around the clock edge with data high
        elif self.kind in ("recovery", "removal"):
            levels[data] = True
            levels[clear] = not release
            edges[clear] = [(moment, self.slew)]
            edges[clock] = [(reference, self.related_slew)]
        # a clock pulse that must store LEVEL
        elif self.kind == "clock_high":
            levels[data] = self.level
            edges[clock] = [(reference, self.slew), (reference + value, self.slew)]
        # the clock is high with the master closed on the old value and data at the new one,
        # and a low pulse must open the master long enough to take it
        elif self.kind == "clock_low":
            levels[clock], levels[data], master = True, self.level, not self.level
            edges[clock] = [(reference, self.slew), (reference + value, self.slew)]
        # a clear pulse with the clock low or high
        elif self.kind in ("clear_clock_low", "clear_clock_high"):
            levels[data] = True
            edges[clear] = [(reference, self.slew), (reference + value, self.slew)]
            if self.kind == "clear_clock_high":
                levels[clock], master = True, True
        else:
            raise SequentialError(f"unknown scenario {self.kind}")
        spans = [(time - ramp_of(slew) / 2, time + ramp_of(slew) / 2)
                 for pin_edges in edges.values() for time, slew in pin_edges]
        first = min(begin for begin, _ in spans)
        last = max(end for _, end in spans)
        return levels, edges, master, first, last


CONSTRAINTS = {
    # table key: (scenario kind, level of the constrained edge or of Q after a pulse)
    "setup_rise": ("setup", True),
    "setup_fall": ("setup", False),
    "hold_rise": ("hold", True),
    "hold_fall": ("hold", False),
    "recovery": ("recovery", True),
    "removal": ("removal", True),
}

PULSES = {
    "clock_high_1": ("clock_high", True),
    "clock_high_0": ("clock_high", False),
    "clock_low_1": ("clock_low", True),
    "clock_low_0": ("clock_low", False),
    "clear_clock_low": ("clear_clock_low", False),
    "clear_clock_high": ("clear_clock_high", False),
}


# side states of one pulse-width table, which takes the largest
PULSE_RIVALS = (("clock_high_1", "clock_high_0"), ("clock_low_1", "clock_low_0"),
                ("clear_clock_low", "clear_clock_high"))


def bounds(kind, scenario):
    """Search range in ps: beyond it the cell is broken, not slow."""
    reach = 3000 + 1000 * (ramp_of(scenario.slew) + ramp_of(scenario.related_slew))
    if kind in PULSES:
        return (1.0, reach)
    return (-reach, reach)


def warm_start(point, results, slews):
    """(guess ps, first step ps) of the search at POINT of a grid from the finished points.

    Inside the grid the guess adds the change along the row to the point before it, which holds
    to a few picoseconds because the data and clock slews act nearly independently; on the first
    row or column it is the neighbour's result, and the step grows with the ramp change."""
    row, column = point
    if row and column:
        guess = (results[(row, column - 1)] + results[(row - 1, column)]
                 - results[(row - 1, column - 1)])
        return guess, WARM_STEP_PS
    if column:
        other = (row, column - 1)
    elif row:
        other = (row - 1, column)
    else:
        return None
    change = sum(abs(ramp_of(slews[point][at]) - ramp_of(slews[other][at])) for at in (0, 1))
    return results[other], WARM_STEP_PS + WARM_STEP_SHARE * change * 1000


def before(point):
    """The grid points that the warm start at POINT reads."""
    row, column = point
    if row and column:
        return [(row, column - 1), (row - 1, column), (row - 1, column - 1)]
    if column:
        return [(row, column - 1)]
    if row:
        return [(row - 1, column)]
    return []


# scheduling

@dataclass
class Task:
    """Work for one thread: FUNCTION(results) runs once every task in AFTER has finished."""
    name: str
    function: object
    after: tuple = ()
    priority: int = 0


class Counter:
    def __init__(self):
        self.count = 0
        self.lock = threading.Lock()

    def add(self, number=1):
        with self.lock:
            self.count += number


def run_tasks(tasks, jobs):
    """Runs TASKS on JOBS threads as their dependencies allow; the first failure stops the rest.

    Ready tasks start in order of priority, then of name, so the long chains of searches start
    first; the results do not depend on the order."""
    from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait

    names = [task.name for task in tasks]
    if len(set(names)) != len(names):
        raise SequentialError("two tasks share a name")
    known = set(names)
    for task in tasks:
        if set(task.after) - known:
            unknown = sorted(set(task.after) - known)
            raise SequentialError(f"task {task.name} waits for unknown {unknown}")
    waiting = {task.name: task for task in tasks}
    results, running = {}, {}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        try:
            while waiting or running:
                ready = sorted((task for task in waiting.values()
                                if all(name in results for name in task.after)),
                               key=lambda task: (-task.priority, task.name))
                for task in ready:
                    if len(running) >= max(1, jobs):
                        break
                    del waiting[task.name]
                    running[pool.submit(task.function, results)] = task.name
                if not running:
                    raise SequentialError(f"tasks {sorted(waiting)} wait for each other")
                finished, _ = wait(running, return_when=FIRST_COMPLETED)
                for future in finished:
                    name = running.pop(future)
                    results[name] = future.result()
        except BaseException:
            for future in running:
                future.cancel()
            raise
    return results


# the plan of one flip-flop

def legal_states(flop):
    """Input and stored levels of the leakage table: the clock stays low while the cell retains,
    and an active clear empties the latch unless it retains."""
    states = []
    for retaining in ((False, True) if flop.retain else (False,)):
        for clock in ((False,) if retaining else (False, True)):
            for data in (False, True):
                for clearing in (False, True):
                    for stored in (False, True):
                        if clearing and not retaining and stored:
                            continue
                        state = {flop.clock: clock, flop.data: data,
                                 flop.clear: flop.clear_level if clearing
                                 else not flop.clear_level}
                        if flop.retain:
                            state[flop.retain] = flop.retain_level if retaining \
                                else not flop.retain_level
                        states.append({**state, flop.output: stored})
    return states


def state_key(state, order):
    return tuple(state[name] for name in order)


@dataclass
class SequentialPlan:
    spec: object
    subckt: object
    corner: object
    folder: Path
    area: float
    flop: Flop = None
    loads: list = field(default_factory=list)
    run_count: Counter = field(default_factory=Counter)

    def __post_init__(self):
        self.spec.check_ports(self.subckt)
        self.flop = flop_of(self.spec)
        self.loads = [LOADS[0]] + [load * self.spec.drive for load in LOADS[1:]]
        self.order = [*self.spec.inputs, self.flop.output]

    def deck(self):
        return Deck(self.spec, self.subckt, self.corner, self.flop)

    def run(self, run):
        self.run_count.add()
        return run_one(run)

    # tasks

    def tasks(self):
        name = self.spec.name
        tasks = [Task(f"{name}/leakage", lambda results: self.run(self.leakage()))]
        for index in range(len(SLEWS)):
            for group, label in enumerate(("light", "heavy")):
                tasks.append(Task(f"{name}/arcs{index}{label}",
                                  lambda results, index=index, group=group:
                                  self.run(self.arcs(index, group)),
                                  priority=index + group))
            tasks.append(Task(f"{name}/hidden{index}",
                              lambda results, index=index: self.run(self.hidden(index)),
                              priority=index))
        extremes = tuple(f"{name}/arcs{index}{label}" for index in CLEAR_HIGH_SLEWS
                         for label in ("light", "heavy"))
        for index in range(len(SLEWS)):
            if index in CLEAR_HIGH_SLEWS:
                continue
            for group, label in enumerate(("light", "heavy")):
                tasks.append(Task(f"{name}/clear_high{index}{label}",
                                  lambda results, index=index, group=group:
                                  self.clear_high(index, group, results),
                                  extremes, priority=index + group))
        for point in itertools.product(range(len(CONSTRAINT_SLEWS)), repeat=2):
            after = tuple(f"{name}/constraints{row}{column}" for row, column in before(point))
            tasks.append(Task(f"{name}/constraints{point[0]}{point[1]}",
                              lambda results, point=point: self.constraint_point(point, results),
                              after, priority=100))
        for index in range(len(CONSTRAINT_SLEWS)):
            after = (f"{name}/pulses{index - 1}",) if index else ()
            tasks.append(Task(f"{name}/pulses{index}",
                              lambda results, index=index: self.pulse_point(index, results),
                              after, priority=99))
        return tasks

    # searches in lockstep: one deck per step carries a copy for each experiment and time that
    # an unfinished search asks for

    def lockstep(self, label, searches, scenarios, rivals=()):
        """Runs SEARCHES together. Searches of one experiment share its copy: the one with the
        widest bracket picks the probe's time and every one of them reads the outcome. Of each
        group of RIVALS only the largest result is wanted."""
        vdd, step, log = self.corner.vdd, 0, []
        groups = {}
        for key in sorted(searches):
            groups.setdefault(scenarios[key].experiment, []).append(key)
        while True:
            trials = []
            for experiment in sorted(groups, key=str):
                open_keys = [key for key in groups[experiment] if not searches[key].done]
                if not open_keys:
                    continue
                driver = min(open_keys, key=lambda key: (-searches[key].width, key))
                moment = scenarios[driver].time(searches[driver].probe() / 1000)
                values = {key: scenarios[key].time(moment) * 1000 for key in open_keys}
                trials.append((driver, values))
            if not trials:
                (self.folder / label).mkdir(parents=True, exist_ok=True)
                (self.folder / label / "probes.txt").write_text("\n".join(log) + "\n")
                return {key: search.result for key, search in searches.items()}
            # every copy's clock fall, where it has one, comes at one time, before the earliest
            # probe edge
            half = ramp_of(CLOCK_FALL_SLEW) / 2
            earliest = min(scenarios[driver].edges(self.flop, values[driver] / 1000, 0.0)[3]
                           for driver, values in trials)
            fall = earliest - GAP_NS - half
            shift = SEARCH_START_NS + half - fall
            deck, end = self.deck(), 0.0
            for index, (driver, values) in enumerate(trials):
                copy, _, last = scenarios[driver].build(self.flop, values[driver] / 1000, shift,
                                                        fall + shift)
                deck.add(index, copy)
                end = max(end, last + scenarios[driver].settle)
            state = self.flop.state_node.lower()
            for index in range(len(trials)):
                output = f"v({node(index, self.flop.output)})"
                deck.measure(f"b{index}", f"find {output} at={number(SEARCH_START_NS / 2 * 1e-9)}")
                deck.measure(f"e{index}", f"find {output} at={number(end * 1e-9)}")
                deck.measure(f"s{index}", f"find v(x{index}.{state}) at={number(end * 1e-9)}")
            run = deck.run(f"{self.spec.name}/{label}/step{step}",
                           self.folder / label / f"step{step}", f"{label} step {step}",
                           end + 0.05)
            measured = self.run(run)
            for index, (driver, values) in enumerate(trials):
                for key, value in values.items():
                    scenario = scenarios[key]
                    text = f"{self.spec.name} {label} {key} at {value:g} ps"
                    if not passed(measured[f"b{index}"], scenario.initial, vdd, f"{text}, Q"):
                        raise SequentialError(f"{text}: Q starts at {measured[f'b{index}']:.3f} "
                                              f"V, not at its initial state")
                    outcome = (passed(measured[f"e{index}"], scenario.expected, vdd, f"{text}, Q")
                               and passed(measured[f"s{index}"], scenario.expected, vdd,
                                          f"{text}, storage node"))
                    searches[key].record(value, outcome, own=key == driver)
                    log.append(f"step {step} {key} {value:.3f} ps "
                               f"{'pass' if outcome else 'fail'} Q {measured[f'e{index}']:.4f} V "
                               f"storage {measured[f's{index}']:.4f} V")
            for group in rivals:
                for key in group:
                    for other in group:
                        if other != key:
                            searches[key].rival(searches[other])
            step += 1

    def constraint_point(self, point, results):
        slews = {grid: tuple(CONSTRAINT_SLEWS[at] for at in grid)
                 for grid in itertools.product(range(len(CONSTRAINT_SLEWS)), repeat=2)}
        data_slew, clock_slew = slews[point]
        searches, scenarios = {}, {}
        for key, (kind, level) in CONSTRAINTS.items():
            scenarios[key] = Scenario(kind, level, data_slew, clock_slew)
            found = {grid: results[f"{self.spec.name}/constraints{grid[0]}{grid[1]}"][key]
                     for grid in before(point)}
            start = warm_start(point, found, slews)
            guess, step = start if start else (0.0, COLD_STEP_PS)
            searches[key] = Search(f"{self.spec.name} {key} at {point}", guess, step,
                                   bounds(key, scenarios[key]))
        return self.lockstep(f"constraints{point[0]}{point[1]}", searches, scenarios)

    def pulse_point(self, index, results):
        slew = CONSTRAINT_SLEWS[index]
        searches, scenarios = {}, {}
        for key, (kind, level) in PULSES.items():
            scenarios[key] = Scenario(kind, level, slew)
            if index == 0:
                guess, step = 100.0, COLD_STEP_PS
            else:
                guess = results[f"{self.spec.name}/pulses{index - 1}"][key]
                change = ramp_of(slew) - ramp_of(CONSTRAINT_SLEWS[index - 1])
                step = WARM_STEP_PS + WARM_STEP_SHARE * change * 1000
            searches[key] = Search(f"{self.spec.name} {key} at {index}", guess, step,
                                   bounds(key, scenarios[key]))
        return self.lockstep(f"pulses{index}", searches, scenarios, PULSE_RIVALS)

    # delays, slews and energies of the output: one transient per input slew with a copy of the
    # cell for each load and case. Every case starts from its preset state, so all edges come
    # at once in one window.

    def arc_cases(self, index):
        cases = ["rise", "fall", "clear_clock_low"]
        if index in CLEAR_HIGH_SLEWS:
            cases.append("clear_clock_high")
        if self.flop.retain:
            cases.append("clear_retain")
        return cases

    def arc_copies(self, index, group, cases=None):
        """[(case, load, copy)] and the window of one output-arc deck, with every case of the
        slew or only CASES."""
        flop, slew = self.flop, SLEWS[index]
        loads = [load for at, load in enumerate(self.loads) if (at >= LIGHT_LOADS) == group]
        ramp = ramp_of(slew)
        settle = ARC_SETTLE_NS + ARC_SETTLE_NS_PER_PF * max(loads) / self.spec.drive
        window = math.ceil((ramp + settle) * 1000) / 1000
        middle = FIRST_EDGE_NS + ramp / 2
        base = {flop.clock: False, flop.clear: not flop.clear_level, **flop.awake}

        def copy_of(case, load):
            if case == "rise":
                return Copy({**base, flop.data: True}, {flop.clock: [(middle, slew)]}, False, load)
            if case == "fall":
                return Copy({**base, flop.data: False}, {flop.clock: [(middle, slew)]}, True, load)
            if case == "clear_clock_low":
                return Copy({**base, flop.data: True}, {flop.clear: [(middle, slew)]}, True, load)
            if case == "clear_clock_high":
                return Copy({**base, flop.clock: True, flop.data: True},
                            {flop.clear: [(middle, slew)]}, True, load, master=True)
            return Copy({**base, flop.data: True, flop.clear: flop.clear_level,
                         flop.retain: flop.retain_level}, {flop.retain: [(middle, slew)]},
                        True, load)

        copies = [(case, load, copy_of(case, load)) for load in loads
                  for case in (cases or self.arc_cases(index))]
        return copies, window

    def arc_events(self):
        """{case: (input that moves, state before, state after)}."""
        flop = self.flop
        idle = {flop.clear: not flop.clear_level, **flop.awake}
        cleared = {flop.clear: flop.clear_level, **flop.awake}
        events = {
            "rise": (flop.clock, {**idle, flop.clock: False, flop.data: True, flop.output: False},
                     {**idle, flop.clock: True, flop.data: True, flop.output: True}),
            "fall": (flop.clock, {**idle, flop.clock: False, flop.data: False, flop.output: True},
                     {**idle, flop.clock: True, flop.data: False, flop.output: False}),
            "clear_clock_low": (
                flop.clear, {**idle, flop.clock: False, flop.data: True, flop.output: True},
                {**cleared, flop.clock: False, flop.data: True, flop.output: False}),
            "clear_clock_high": (
                flop.clear, {**idle, flop.clock: True, flop.data: True, flop.output: True},
                {**cleared, flop.clock: True, flop.data: True, flop.output: False}),
        }
        # the slave kept Q through an active clear, which acts once retention ends
        if flop.retain:
            events["clear_retain"] = (
                flop.retain, {**cleared, flop.retain: flop.retain_level, flop.clock: False,
                              flop.data: True, flop.output: True},
                {**cleared, flop.clock: False, flop.data: True, flop.output: False})
        return events

    def arcs(self, index, group, cases=None, label="arcs"):
        vdd, ns = self.corner.vdd, 1e-9
        copies, window = self.arc_copies(index, group, cases)
        deck = self.deck()
        events = self.arc_events()
        begin, end = FIRST_EDGE_NS * ns, (FIRST_EDGE_NS + window) * ns
        low, high = SLEW_LOW_PCT / 100, SLEW_HIGH_PCT / 100
        for number_, (case, load, copy) in enumerate(copies):
            deck.add(number_, copy)
            output = f"v({node(number_, self.flop.output)})"
            pin, _, after = events[case]
            in_dir = "rise" if after[pin] else "fall"
            out_rises = after[self.flop.output]
            out_dir = "rise" if out_rises else "fall"
            first, second = (low, high) if out_rises else (high, low)
            deck.measure(f"d{number_}", f"trig v({node(number_, pin)}) val={number(vdd / 2)} "
                                        f"td={number(begin)} {in_dir}=1 targ {output} "
                                        f"val={number(vdd / 2)} td={number(begin)} {out_dir}=1")
            deck.measure(f"s{number_}", f"trig {output} val={number(vdd * first)} "
                                        f"td={number(begin)} {out_dir}=1 targ {output} "
                                        f"val={number(vdd * second)} td={number(begin)} "
                                        f"{out_dir}=1")
            deck.measure(f"c{number_}", f"integ i(vl{number_}) from={number(begin)} "
                                        f"to={number(end)}")
            deck.measure(f"v{number_}", f"find {output} at={number(end)}")
            for supply in self.spec.power:
                deck.measure(f"e{number_}_{supply.lower()}",
                             f"integ i(vp{number_}_{supply.lower()}) from={number(begin)} "
                             f"to={number(end)}")
        label = f"{label}{index}{'heavy' if group else 'light'}"
        return deck.run(f"{self.spec.name}/{label}", self.folder / label,
                        f"{'output arcs' if cases is None else ' and '.join(cases)} at input "
                        f"slew {SLEWS[index]} ns, {'heavy' if group else 'light'} loads",
                        FIRST_EDGE_NS * 2 + window)

    def clear_high(self, index, group, results):
        """The clear with the clock high at a middle slew, run only where it is the slower side
        state at the fastest or slowest slew; None otherwise."""
        delays = {}
        for extreme in CLEAR_HIGH_SLEWS:
            for at, label in enumerate(("light", "heavy")):
                run = results[f"{self.spec.name}/arcs{extreme}{label}"]
                for number_, (case, load, _) in enumerate(self.arc_copies(extreme, at)[0]):
                    delays[(case, extreme, load)] = run[f"d{number_}"] * 1e9
        if not self.slower_clear(delays):
            return None
        return self.run(self.arcs(index, group, ["clear_clock_high"], "clear_high"))

    def slower_clear(self, delays):
        """[(slew index, load, ns with the clock high, ns with it low)] at the fastest and slowest
        slews where the clear with the clock high is not the faster."""
        found = []
        for index in CLEAR_HIGH_SLEWS:
            for load in self.loads:
                low, high = (delays[(case, index, load)]
                             for case in ("clear_clock_low", "clear_clock_high"))
                if not high < low:
                    found.append((index, load, high, low))
        return found

    # the inputs' own energy and charge: one copy walks through these edges, each in a window
    # of its own; None marks an edge that moves Q, whose energy belongs to an output arc

    def hidden_events(self):
        flop = self.flop
        clock, data, clear, retain = flop.clock, flop.data, flop.clear, flop.retain
        when_clear = condition([(clear, not flop.clear_level)])
        when_clearing = condition([(clear, flop.clear_level)])
        events = [
            (data, f"!{clock}&{when_clear}"), (data, f"!{clock}&{when_clear}"),
            (clock, f"{when_clear}&!{data}&!{flop.output}"),
            (data, clock), (data, clock), (data, None),
            (clock, f"{when_clear}&{data}&!{flop.output}"),
            (clock, None),
            (clock, f"{when_clear}&{data}&{flop.output}"),
            (clock, f"{when_clear}&{data}&{flop.output}"),
            (data, None),
            (clock, f"{when_clear}&!{data}&{flop.output}"),
            (clock, None),
            (clock, f"{when_clear}&!{data}&!{flop.output}"),
            (clear, f"!{flop.output}"),
            (data, f"!{clock}&{when_clearing}"),
            (clock, when_clearing), (clock, when_clearing),
            (data, f"!{clock}&{when_clearing}"),
            (clear, f"!{flop.output}"),
        ]
        if retain:
            events += [(retain, ""), (retain, "")]
        return events

    def hidden_walk(self):
        """[(pin, when, state before, state after)] of the hidden-power walk, Q from the flop's
        behaviour."""
        flop = self.flop
        state = {flop.clock: False, flop.data: False, flop.clear: not flop.clear_level,
                 **flop.awake, flop.output: False}
        walk = []
        for pin, when in self.hidden_events():
            before = dict(state)
            state[pin] = not state[pin]
            retaining = bool(flop.retain) and state[flop.retain] == flop.retain_level
            if state[flop.clear] == flop.clear_level and not retaining:
                state[flop.output] = False
            elif pin == flop.clock and state[pin] and not retaining:
                state[flop.output] = state[flop.data]
            walk.append((pin, when, before, dict(state)))
        return walk

    def hidden(self, index):
        vdd, ns, slew = self.corner.vdd, 1e-9, SLEWS[index]
        ramp = ramp_of(slew)
        window = math.ceil((ramp + HIDDEN_SETTLE_NS) * 1000) / 1000
        walk = self.hidden_walk()
        edges = {}
        for number_, (pin, _, _, _) in enumerate(walk):
            edges.setdefault(pin, []).append((FIRST_EDGE_NS + number_ * window + ramp / 2, slew))
        first = walk[0][2]
        copy = Copy({pin: first[pin] for pin in self.spec.inputs}, edges, first[self.flop.output])
        deck = self.deck()
        deck.add(0, copy)
        for number_, (pin, _, before, after) in enumerate(walk):
            begin = (FIRST_EDGE_NS + number_ * window) * ns
            end = begin + window * ns
            deck.measure(f"q{number_}", f"integ i(vs0_{pin.lower()}) from={number(begin)} "
                                        f"to={number(end)}")
            deck.measure(f"v{number_}", f"find v({node(0, self.flop.output)}) at={number(end)}")
            for supply in self.spec.power:
                deck.measure(f"e{number_}_{supply.lower()}",
                             f"integ i(vp0_{supply.lower()}) from={number(begin)} "
                             f"to={number(end)}")
        stop = FIRST_EDGE_NS * 2 + len(walk) * window
        return deck.run(f"{self.spec.name}/hidden{index}", self.folder / f"hidden{index}",
                        f"input energies at slew {slew} ns", stop)

    def hidden_window(self, index):
        return math.ceil((ramp_of(SLEWS[index]) + HIDDEN_SETTLE_NS) * 1000) / 1000

    # leakage per state from the operating point, as for the combinational cells: the stored
    # state is preset, and with the clock high the master too, because it then closes the loop
    # through the slave. A transient into each state would leave stacked nodes drifting for
    # microseconds, and its currents at nanoamperes are the solver's noise.

    def leakage(self):
        flop, vdd = self.flop, self.corner.vdd
        deck = self.deck()
        for number_, state in enumerate(legal_states(flop)):
            copy = Copy({pin: state[pin] for pin in self.spec.inputs}, {}, state[flop.output])
            deck.add(number_, copy)
            if state[flop.clock]:
                deck.lines.append(f".ic v(x{number_}.{flop.master_node.lower()})="
                                  f"{number(vdd if state[flop.output] else 0)}")
            deck.measure(f"v{number_}", f"find v({node(number_, flop.output)}) at=20p")
            for supply in self.spec.power:
                deck.measure(f"l{number_}_{supply.lower()}",
                             f"avg i(vp{number_}_{supply.lower()}) from=0 to=20p")
            for pin in self.spec.inputs:
                if state[pin]:
                    deck.measure(f"l{number_}_{pin.lower()}",
                                 f"avg i(vs{number_}_{pin.lower()}) from=0 to=20p")
        text = "\n".join([deck.lines[0].replace("{title}", "leakage per state"), *deck.lines[1:],
                          ".tran 1p 20p", *deck.measures, ".end"])
        return Run(f"{self.spec.name}/leakage", self.folder / "leakage", text, list(deck.names))

    # assembly

    def assemble(self, results):
        flop, vdd, name = self.flop, self.corner.vdd, self.spec.name
        leakage, quiet = [], {}
        run = results[f"{name}/leakage"]
        for number_, state in enumerate(legal_states(flop)):
            when = condition([(pin, state[pin]) for pin in self.order])
            if not passed(run[f"v{number_}"], state[flop.output], vdd, f"{name} leakage {when}"):
                raise SequentialError(f"{name}: Q is {run[f'v{number_}']:.3f} V in the leakage "
                                      f"state {when}")
            supplies = sum(-run[f"l{number_}_{supply.lower()}"] * vdd
                           for supply in self.spec.power)
            inputs = sum(-run[f"l{number_}_{pin.lower()}"] * vdd
                         for pin in self.spec.inputs if state[pin])
            watts = supplies + inputs
            if not math.isfinite(watts) or watts <= 0:
                raise SequentialError(f"{name}: leakage {watts:g} W in state {when}")
            leakage.append((when, watts * 1e12))
            quiet[state_key(state, self.order)] = supplies
        self.quiet = quiet

        arcs = {}
        for index in range(len(SLEWS)):
            for group, label in enumerate(("light", "heavy")):
                arcs.update(self.arc_figures(index, group,
                                             results[f"{name}/arcs{index}{label}"]))
                high = results.get(f"{name}/clear_high{index}{label}")
                if high is not None:
                    arcs.update(self.arc_figures(index, group, high, ["clear_clock_high"]))
        hidden, charges = self.hidden_figures(results)
        constraints = {point: results[f"{name}/constraints{point[0]}{point[1]}"]
                       for point in itertools.product(range(len(CONSTRAINT_SLEWS)), repeat=2)}
        pulses = [results[f"{name}/pulses{index}"] for index in range(len(CONSTRAINT_SLEWS))]

        pins = []
        for spec_pin in self.spec.pins:
            pin = liberty.Pin(
                name=spec_pin["name"], direction=spec_pin["direction"],
                related_power_pin=spec_pin["power"],
                related_ground_pin=self.spec.ground_of(spec_pin),
                function=spec_pin.get("function", ""),
                attributes=dict(spec_pin.get("attributes", {})))
            if pin.direction == "input":
                pin.capacitance = capacitance(name, pin.name, charges[pin.name], vdd)
                pin.max_transition = SLEWS[-1]
                pin.power = hidden[pin.name]
            else:
                pin.power_down_function = f"!{pin.related_power_pin} + {pin.related_ground_pin}"
                pin.max_capacitance = self.loads[-1]
            pins.append(pin)
        by_name = {pin.name: pin for pin in pins}
        by_name[flop.clock].attributes["clock"] = True
        by_name[flop.data].attributes["nextstate_type"] = "data"
        self.output_tables(by_name[flop.output], arcs)
        self.constraint_tables(by_name, constraints, pulses)

        ff = liberty.Flop(flop.state[0], flop.state[1], self.clocked_on(), flop.data,
                          self.clear_function(), self.spec.sequential.get("state_down", ""))
        return liberty.Cell(name, self.area, dict(self.spec.supplies), pins, leakage,
                            dict(self.spec.attributes), ff)

    def clocked_on(self):
        """The plain clock: the cell's rule keeps the clock low while it retains, and under
        that rule the slave's gating by the retention pin changes nothing at a clock edge."""
        return self.flop.clock

    def clear_function(self):
        flop = self.flop
        active = ("" if flop.clear_level else "!") + flop.clear
        if not flop.retain:
            return active
        return f"{active}&{'' if flop.retain_level is False else '!'}{flop.retain}"

    def arc_figures(self, index, group, run, cases=None):
        vdd, ns = self.corner.vdd, 1e-9
        copies, window = self.arc_copies(index, group, cases)
        events = self.arc_events()
        found = {}
        for number_, (case, load, _copy) in enumerate(copies):
            pin, before, after = events[case]
            out_rises = after[self.flop.output]
            label = f"{self.spec.name} {case} {pin}->{self.flop.output} load {load:g} pF"
            target = vdd if out_rises else 0.0
            if abs(run[f"v{number_}"] - target) > SETTLE_TOLERANCE * vdd:
                raise SequentialError(f"{label}: output at {run[f'v{number_}']:.3f} V, not "
                                      f"{target:g} V, at the end of its window")
            delay, slew = run[f"d{number_}"] * 1e9, run[f"s{number_}"] * 1e9
            if not math.isfinite(delay) or delay <= 0:
                raise SequentialError(f"{label}: delay {delay:g} ns")
            if not math.isfinite(slew) or slew <= 0:
                raise SequentialError(f"{label}: transition {slew:g} ns")
            energy = sum(-vdd * run[f"e{number_}_{supply.lower()}"] for supply in self.spec.power)
            energy -= (self.quiet[state_key(before, self.order)]
                       + self.quiet[state_key(after, self.order)]) / 2 * window * ns
            if out_rises:
                energy -= vdd * run[f"c{number_}"]
            found[(case, index, load)] = {"delay": delay, "transition": slew,
                                          "energy": energy * 1e12}
        return found

    def hidden_figures(self, results):
        """{pin: [liberty.Power]} and {pin: {'rise': [pF], 'fall': [pF]}} from the walks."""
        vdd, ns = self.corner.vdd, 1e-9
        walk = self.hidden_walk()
        energies, charges = {}, {pin: {"rise": [], "fall": []} for pin in self.spec.inputs}
        for index in range(len(SLEWS)):
            run = results[f"{self.spec.name}/hidden{index}"]
            window = self.hidden_window(index)
            for number_, (pin, when, before, after) in enumerate(walk):
                stored = after[self.flop.output]
                label = f"{self.spec.name} {pin} edge {number_} at slew {SLEWS[index]} ns"
                if not passed(run[f"v{number_}"], stored, vdd, label):
                    raise SequentialError(f"{label}: Q ends at {run[f'v{number_}']:.3f} V, not "
                                          f"{'high' if stored else 'low'}")
                if when is None:
                    continue
                rising = after[pin]
                charge = run[f"q{number_}"]
                charges[pin]["rise" if rising else "fall"].append(
                    (-charge if rising else charge) / vdd * 1e12)
                energy = sum(-vdd * run[f"e{number_}_{supply.lower()}"]
                             for supply in self.spec.power)
                energy -= (self.quiet[state_key(before, self.order)]
                           + self.quiet[state_key(after, self.order)]) / 2 * window * ns
                energies.setdefault((pin, when), {}).setdefault(
                    "rise_power" if rising else "fall_power", {})[index] = energy * 1e12
        powers = {pin: [] for pin in self.spec.inputs}
        for (pin, when), tables in energies.items():
            related_pg = self.spec.pin(pin)["power"]
            made = {}
            for kind in ("rise_power", "fall_power"):
                values = tables.get(kind)
                if values is None:
                    values = {index: 0.0 for index in range(len(SLEWS))}
                made[kind] = liberty.Table(list(SLEWS), [],
                                           [[values[index] for index in range(len(SLEWS))]])
            powers[pin].append(liberty.Power("", related_pg, made, when=when))
        return powers, charges

    def output_tables(self, pin, arcs):
        flop, slews = self.flop, list(SLEWS)

        def table(case, key):
            return [[arcs[(case, index, load)][key] for load in self.loads]
                    for index in range(len(slews))]

        tables = {f"{edge}_{key}": liberty.Table(slews, self.loads, table(case, key))
                  for edge, case in (("rise", "rise"), ("fall", "fall"))
                  for key in ("delay", "transition", "energy")}
        pin.timing.append(liberty.Timing(flop.clock, "non_unate", {
            "cell_rise": tables["rise_delay"], "rise_transition": tables["rise_transition"],
            "cell_fall": tables["fall_delay"], "fall_transition": tables["fall_transition"],
        }, timing_type="rising_edge"))
        slower = self.slower_clear({key: figures["delay"] for key, figures in arcs.items()})
        everywhere = all(("clear_clock_high", index, load) in arcs
                         for index in range(len(slews)) for load in self.loads)
        if slower and not everywhere:
            index, load, high, low = slower[0]
            raise SequentialError(
                f"{self.spec.name}: the clear with the clock high takes {high:g} ns at "
                f"slew {slews[index]} ns and load {load:g} pF, more than with the clock "
                f"low ({low:g} ns), so it must be measured at every slew")
        if slower:
            clear = slower_side({case: {key: table(case, key)
                                        for key in ("delay", "transition", "energy")}
                                 for case in ("clear_clock_low", "clear_clock_high")})
        else:
            clear = {key: table("clear_clock_low", key)
                     for key in ("delay", "transition", "energy")}
        sense = "positive_unate" if not flop.clear_level else "negative_unate"
        pin.timing.append(liberty.Timing(flop.clear, sense, {
            "cell_fall": liberty.Table(slews, self.loads, clear["delay"]),
            "fall_transition": liberty.Table(slews, self.loads, clear["transition"]),
        }, timing_type="clear"))
        if flop.retain:
            retain = {key: table("clear_retain", key)
                      for key in ("delay", "transition", "energy")}
            sense = "negative_unate" if not flop.retain_level else "positive_unate"
            pin.timing.append(liberty.Timing(flop.retain, sense, {
                "cell_fall": liberty.Table(slews, self.loads, retain["delay"]),
                "fall_transition": liberty.Table(slews, self.loads, retain["transition"]),
            }, timing_type="clear"))
        pin.power.append(liberty.Power(flop.clock, pin.related_power_pin, {
            "rise_power": tables["rise_energy"], "fall_power": tables["fall_energy"]}))
        pin.power.append(liberty.Power(flop.clear, pin.related_power_pin, {
            "fall_power": liberty.Table(slews, self.loads, clear["energy"])}))
        if flop.retain:
            pin.power.append(liberty.Power(flop.retain, pin.related_power_pin, {
                "fall_power": liberty.Table(slews, self.loads, retain["energy"])}))

    def constraint_tables(self, pins, constraints, pulses):
        flop, slews = self.flop, list(CONSTRAINT_SLEWS)
        size = len(slews)

        def grid(key):
            return liberty.Table(slews, slews, [[constraints[(row, column)][key] / 1000
                                                 for column in range(size)]
                                                for row in range(size)])

        def widths(*keys):
            return liberty.Table(slews, [], [[widest(pulses[index], keys) / 1000
                                              for index in range(size)]])

        data, clear, clock = pins[flop.data], pins[flop.clear], pins[flop.clock]
        data.timing.append(liberty.Timing(flop.clock, "", {
            "rise_constraint": grid("setup_rise"), "fall_constraint": grid("setup_fall")},
            timing_type="setup_rising"))
        data.timing.append(liberty.Timing(flop.clock, "", {
            "rise_constraint": grid("hold_rise"), "fall_constraint": grid("hold_fall")},
            timing_type="hold_rising"))
        release = "rise_constraint" if not flop.clear_level else "fall_constraint"
        assert_kind = "fall_constraint" if not flop.clear_level else "rise_constraint"
        clear.timing.append(liberty.Timing(flop.clock, "", {release: grid("recovery")},
                                           timing_type="recovery_rising"))
        clear.timing.append(liberty.Timing(flop.clock, "", {release: grid("removal")},
                                           timing_type="removal_rising"))
        clear.timing.append(liberty.Timing(flop.clear, "", {
            assert_kind: widths("clear_clock_low", "clear_clock_high")},
            timing_type="min_pulse_width"))
        clock.timing.append(liberty.Timing(flop.clock, "", {
            "rise_constraint": widths("clock_high_1", "clock_high_0"),
            "fall_constraint": widths("clock_low_1", "clock_low_0")},
            timing_type="min_pulse_width"))


def slower_side(states):
    """Per grid point, the figures of the side state with the larger delay; STATES maps each
    state to its delay, transition and energy tables, and the first state wins a tie."""
    first = next(iter(states.values()))
    picked = {key: [row[:] for row in first[key]] for key in first}
    for row in range(len(first["delay"])):
        for column in range(len(first["delay"][row])):
            slowest = max(states.values(), key=lambda tables: tables["delay"][row][column])
            for key in picked:
                picked[key][row][column] = slowest[key][row][column]
    return picked


def widest(results, keys):
    """The largest of the side states' pulse widths."""
    return max(results[key] for key in keys)


def condition(pairs):
    return "&".join(name if level else "!" + name for name, level in pairs)


def capacitance(cell, pin, charges, vdd):
    rise, fall = charges["rise"], charges["fall"]
    if not rise or not fall:
        raise SequentialError(f"{cell}: pin {pin} has no rising or no falling edge to measure")
    for value in rise + fall:
        if not math.isfinite(value) or value <= 0:
            raise SequentialError(f"{cell}: pin {pin} capacitance {value:g} pF")
    return (sum(rise) / len(rise), sum(fall) / len(fall),
            (min(rise), max(rise)), (min(fall), max(fall)))
