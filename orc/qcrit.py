"""Qcrit search, and the ngspice deck of one strike on the retention latch in sleep."""

import math
from dataclasses import dataclass

from orc.spice import SpiceError, deck_header, number, run_deck

# search
FIRST_CHARGE_FC = 1.0
LAST_CHARGE_FC = 512.0
RESOLUTION_FC = 0.01

# 1 fC doubled up to 512 fC, then halved from at most 256 fC wide down to 0.01 fC
MAX_RUNS = 1 + 10 + 15

# strike: the charge of EXP(0 I TD TAU1 TD TAU2) is I * (TAU2 - TAU1)
RISE_PS = 10.0
FALL_PS = 100.0
STRIKE_NS = 0.2
WATCH_NS = 2.0

# With a 2 ps step limit Qcrit of LQ at tt fell in the same 0.01 fC bracket as with 1 and 0.5 ps.
# At 20 ps the solver lost 2 % of the strike's charge.
MAX_STEP_PS = 2.0

# before the strike a node is at its level within 10 % of VDD; after it LQ has held within 20 %
SETTLED = 0.1
DECIDED = 0.2
CHARGE_TOLERANCE = 0.01
CHARGE_FLOOR_FC = 0.001

# node levels in sleep: True follows the stored LQ, False is its inverse; enables are fixed
FOLLOWS_LQ = {"LQ": True, "QB1": False, "DLY": True, "QB1D": False, "QB2": False, "QB": False}
FIXED = {"PE": False, "PEB": True, "CE": False}
LATCH_NODES = ("LQ", "QB1", "DLY", "QB1D", "QB2", "QB")
PORTS = {"CLK", "D", "RESET_B", "RETN", "Q", "VDD", "VDDV", "VSS"}
MEASURES = ["lq_before", "node_before", "lq_after", "charge"]


class QcritError(Exception):
    pass


# search

@dataclass(frozen=True)
class Qcrit:
    """Bracket of the critical charge: HELD held, FLIPPED flipped; FLIPPED is None for a lower bound."""
    held_fc: float
    flipped_fc: float | None
    runs: int

    @property
    def lower_bound(self):
        return self.flipped_fc is None

    @property
    def low(self):
        return self.held_fc

    @property
    def high(self):
        return math.inf if self.flipped_fc is None else self.flipped_fc

    def text(self):
        if self.lower_bound:
            return f">= {self.held_fc:.3f} (lower bound)"
        return f"{self.held_fc:.3f} to {self.flipped_fc:.3f}"


def search(strike):
    """Runs STRIKE(charge in fC), which says True for flipped and False for held, and brackets Qcrit."""
    runs = 0

    def flips(charge):
        nonlocal runs
        runs += 1
        if runs > MAX_RUNS:
            raise QcritError(f"search ran past {MAX_RUNS} strikes")
        outcome = strike(charge)
        if not isinstance(outcome, bool):
            raise QcritError(f"strike at {charge:g} fC said {outcome!r}, not flipped or held")
        return outcome

    if flips(0.0):
        raise QcritError("the latch flips with no charge, so the deck or the circuit is broken")

    held, charge = 0.0, FIRST_CHARGE_FC
    while not flips(charge):
        held = charge
        if charge >= LAST_CHARGE_FC:
            return Qcrit(held, None, runs)
        charge *= 2
    flipped = charge

    while flipped - held > RESOLUTION_FC:
        middle = (held + flipped) / 2
        if flips(middle):
            flipped = middle
        else:
            held = middle
    return Qcrit(held, flipped, runs)


def margin(delayed, conventional):
    """Delayed lower end minus conventional upper end, so the bracket never helps a pass."""
    return delayed.low - conventional.high


def worst_margin(pairs):
    """(key, margin) of the least margin over {key: (delayed, conventional)}."""
    if not pairs:
        raise QcritError("no node to take a margin of")
    worst = None
    for key, (delayed, conventional) in pairs.items():
        value = margin(delayed, conventional)
        if worst is None or value < worst[1]:
            worst = (key, value)
    return worst


def gain_pct(delayed, baseline):
    """Delayed lower end over baseline upper end, in percent above 1; -100 against a baseline lower bound."""
    if baseline.high <= 0:
        raise QcritError(f"baseline Qcrit {baseline.high:g} fC is no charge to compare with")
    return (delayed.low / baseline.high - 1) * 100


# deck

def node_high(node, stored):
    """Level of NODE in sleep with LQ storing STORED (0 or 1)."""
    key = node.upper()
    if key in FIXED:
        return FIXED[key]
    if key in FOLLOWS_LQ:
        return bool(stored) == FOLLOWS_LQ[key]
    raise QcritError(f"node {node}: level in sleep unknown")


def flat_cell(subckt):
    """Device lines of SUBCKT at the top level, its ports becoming nets of the same names."""
    ports = {port.upper() for port in subckt.ports}
    if ports != PORTS:
        raise QcritError(f"{subckt.name}: ports {sorted(ports)}, the decks need {sorted(PORTS)}")
    return subckt.text.splitlines()[1:-1]


def nodes_of(subckt):
    """Net names of a flat subcircuit, upper case."""
    found = set(port.upper() for port in subckt.ports)
    for line in subckt.text.splitlines()[1:-1]:
        words = line.split()
        if not words or words[0].startswith("+"):
            continue
        kind = words[0][0].upper()
        count = 4 if kind in "XM" else 2
        found.update(word.upper() for word in words[1:1 + count] if "=" not in word)
    return found


def sleep_sources(vdd):
    return [f"vvdd VDD 0 {number(vdd)}", "vvddv VDDV 0 0", "vvss VSS 0 0",
            "vclk CLK 0 0", "vretn RETN 0 0", "vreset RESET_B 0 0", "vd D 0 0"]


def deck(subckt, corner, node, stored, charge_fc):
    """Deck text of one strike on NODE with LQ storing STORED, in sleep with VDDV at 0 V."""
    if stored not in (0, 1):
        raise QcritError(f"stored value {stored!r} is not 0 or 1")
    if charge_fc < 0 or not math.isfinite(charge_fc):
        raise QcritError(f"charge {charge_fc!r} fC")
    cell = flat_cell(subckt)
    nets = nodes_of(subckt)
    if node.upper() not in nets:
        raise QcritError(f"{subckt.name}: no node {node}")
    if "LQ" not in nets:
        raise QcritError(f"{subckt.name}: no latch node LQ")

    vdd, ns, ps = corner.vdd, 1e-9, 1e-12
    high = node_high(node, stored)
    kind = "NMOS" if high else "PMOS"
    lines = deck_header(f"{subckt.name} {kind}-drain strike of {charge_fc:g} fC on {node}, "
                        f"LQ storing {stored}, sleep, corner {corner.name}", corner)

    # the cell flattened, so the strike can reach an inner node
    lines += cell
    lines += sleep_sources(vdd)

    levels = []
    for name in LATCH_NODES:
        if name in nets:
            levels.append(f"v({name})={number(vdd if node_high(name, stored) else 0)}")
    lines.append(".ic " + " ".join(levels))

    amplitude = charge_fc * 1e-15 / ((FALL_PS - RISE_PS) * ps)
    start = STRIKE_NS * ns
    source = f"EXP(0 {number(amplitude)} {number(start)} {number(RISE_PS * ps)} {number(start)} {number(FALL_PS * ps)})"
    if high:
        lines += [f"istrike {node} strike {source}", "vstrike strike VSS 0"]
    else:
        lines += [f"istrike strike {node} {source}", "vstrike VDD strike 0"]

    stop = (STRIKE_NS + WATCH_NS) * ns
    before = start - 10 * ps
    lines += [
        f".tran 1p {number(stop + 10 * ps)} 0 {number(MAX_STEP_PS * ps)}",
        f".meas tran lq_before find v(LQ) at={number(before)}",
        f".meas tran node_before find v({node}) at={number(before)}",
        f".meas tran lq_after find v(LQ) at={number(stop)}",
        f".meas tran charge integ i(vstrike) from=0 to={number(stop)}",
        ".end",
    ]
    return "\n".join(lines)


def judge(values, node, stored, vdd, charge_fc):
    """(flipped, unsettled) of one strike; raises on a deck that did not do what it says.

    LQ has held only if it is back within 20 % of VDD of its stored level. A latch whose two
    feedback inverters trip at different levels can leave LQ floating between them with both
    stacks off, and such an LQ has not held. LQ counts as unsettled while more than 20 % of VDD
    from both rails, which the caller lists.
    """
    stored_volts = vdd if stored else 0.0
    node_volts = vdd if node_high(node, stored) else 0.0
    if abs(values["lq_before"] - stored_volts) > SETTLED * vdd:
        raise QcritError(f"LQ at {values['lq_before']:.3f} V before the strike, not {stored_volts:g} V")
    if abs(values["node_before"] - node_volts) > SETTLED * vdd:
        raise QcritError(f"{node} at {values['node_before']:.3f} V before the strike, not {node_volts:g} V")
    injected = values["charge"] * 1e15
    if abs(injected - charge_fc) > CHARGE_TOLERANCE * charge_fc + CHARGE_FLOOR_FC:
        raise QcritError(f"strike injected {injected:.4f} fC, not {charge_fc:g} fC")
    after = values["lq_after"]
    if not math.isfinite(after):
        raise QcritError(f"LQ at {after!r} V after the strike")
    flipped = abs(after - stored_volts) > DECIDED * vdd
    unsettled = DECIDED * vdd < after < (1 - DECIDED) * vdd
    return flipped, unsettled


class StrikeRunner:
    """The STRIKE callable of search() for one node and stored value; every run reuses FOLDER.
    UNSETTLED collects (charge in fC, LQ in V) of the runs whose LQ had not settled."""

    def __init__(self, subckt, corner, node, stored, folder, label=""):
        self.subckt, self.corner, self.node, self.stored = subckt, corner, node, stored
        self.folder = folder
        self.label = label or f"{subckt.name} {node} stored {stored} {corner.name}"
        self.unsettled = []

    def __call__(self, charge_fc):
        text = deck(self.subckt, self.corner, self.node, self.stored, charge_fc)
        try:
            values = run_deck(f"{self.label} at {charge_fc:g} fC", self.folder, "strike", text, MEASURES)
            flipped, unsettled = judge(values, self.node, self.stored, self.corner.vdd, charge_fc)
        except (SpiceError, QcritError) as error:
            raise QcritError(f"{self.label}: {error} (see {self.folder})") from None
        if unsettled:
            self.unsettled.append((charge_fc, values["lq_after"]))
        return flipped


# second estimate: the struck node as one capacitor against the latch's static restoring current

SWEEP_STEP_V = 0.01
CAPACITANCE_HZ = 1e9
LUMPED_STEP_PS = 0.1


def restoring_deck(subckt, corner, node):
    """DC sweep of NODE forced from 0 V to VDD in sleep; measure iK is the current the latch
    drives into NODE at K sweep steps."""
    cell = flat_cell(subckt)
    if node.upper() not in nodes_of(subckt):
        raise QcritError(f"{subckt.name}: no node {node}")
    vdd = corner.vdd
    count = round(vdd / SWEEP_STEP_V)
    lines = deck_header(f"{subckt.name} static restoring current of {node} in sleep, corner {corner.name}", corner)
    lines += cell + sleep_sources(vdd)
    lines += [f"vforce {node} 0 0", f".dc vforce 0 {number(count * SWEEP_STEP_V)} {number(SWEEP_STEP_V)}"]
    lines += [f".meas dc i{step} find i(vforce) at={number(step * SWEEP_STEP_V)}" for step in range(count + 1)]
    lines.append(".end")
    return "\n".join(lines), [f"i{step}" for step in range(count + 1)]


def capacitance_deck(subckt, corner, node, stored):
    """AC deck whose measure cap is the capacitance of NODE in the stored state, from Im(1/Z)."""
    cell = flat_cell(subckt)
    nets = nodes_of(subckt)
    if node.upper() not in nets:
        raise QcritError(f"{subckt.name}: no node {node}")
    vdd = corner.vdd
    lines = deck_header(f"{subckt.name} capacitance of {node}, LQ storing {stored}, sleep, corner {corner.name}",
                        corner)
    lines += cell + sleep_sources(vdd)
    levels = [f"v({name})={number(vdd if node_high(name, stored) else 0)}" for name in LATCH_NODES if name in nets]
    lines += [".nodeset " + " ".join(levels), f"iprobe 0 {node} dc 0 ac 1",
              ".control", f"ac lin 1 {number(CAPACITANCE_HZ)} {number(CAPACITANCE_HZ)}",
              f"let cap = imag(1 / v({node})) / (2 * pi * {number(CAPACITANCE_HZ)})",
              "print cap", ".endc", ".end"]
    return "\n".join(lines), ["cap"]


def lumped_strike(volts, currents, capacitance, node_high_first, vdd):
    """STRIKE callable of search() for one capacitor C dV/dt = I(V) - strike(t), where I(V) is the
    static restoring current at VOLTS; an NMOS-drain strike on a high node, a PMOS one on a low node."""
    if len(volts) != len(currents) or len(volts) < 2:
        raise QcritError("restoring current needs as many points as voltages, at least two")
    if not capacitance > 0:
        raise QcritError(f"node capacitance {capacitance!r} F")
    step = volts[1] - volts[0]
    stored_volts = vdd if node_high_first else 0.0
    sign = -1.0 if node_high_first else 1.0

    def restoring(volts_now):
        position = min(max((volts_now - volts[0]) / step, 0.0), len(volts) - 1.0)
        index = min(int(position), len(volts) - 2)
        share = position - index
        return currents[index] * (1 - share) + currents[index + 1] * share

    def strike(charge_fc):
        amplitude = charge_fc * 1e-15 / ((FALL_PS - RISE_PS) * 1e-12)
        start = STRIKE_NS * 1e-9
        dt, voltage, time = LUMPED_STEP_PS * 1e-12, stored_volts, 0.0
        while time < (STRIKE_NS + WATCH_NS) * 1e-9:
            current = 0.0
            if time > start:
                elapsed = time - start
                current = amplitude * (math.exp(-elapsed / (FALL_PS * 1e-12)) -
                                       math.exp(-elapsed / (RISE_PS * 1e-12)))
            voltage += (restoring(voltage) + sign * current) / capacitance * dt
            time += dt
        return abs(voltage - stored_volts) > DECIDED * vdd

    return strike
