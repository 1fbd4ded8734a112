"""Feedback-delay sweep of the rdffr_x1 retention latch: Qcrit, delay and timing against the delay stage's L."""

import argparse
import math
import re
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from orc import files, qcrit
from orc.liberty import LOADS, SLEWS, SLEW_HIGH_PCT, SLEW_LOW_PCT
from orc.qcrit import QcritError
from orc.spice import SpiceError, deck_header, load_corner, number, read_subckt, run_deck

ROOT = Path(__file__).resolve().parent.parent
CELL = "rdffr_x1"
CDL = ROOT / "cells" / CELL / f"{CELL}.cdl"
LIMITS = ROOT / "signoff" / "cells.limits.toml"
CORNERS = ("tt", "ss")
LENGTHS_UM = (0.13, 0.25, 0.4, 0.6, 0.8, 1.0)
DELAY_DEVICES = ("MN20", "MP20", "MN21", "MP21")
STRIKES = (("LQ", 0), ("LQ", 1), ("QB2", 0), ("QB2", 1))
KEPT_HEADING = "## Choice of the delay"

# timing bench: the kit grid's second slew and second load
SLEW_NS = SLEWS[1]
LOAD_PF = LOADS[1]
FIRST_CLOCK_NS = 0.3
FIRST_CLOCK_LOW_NS = 1.0
CLOCK_NS = 2.2
# the nominal run waits for QB1D, which follows up to about 1.1 ns later at ss with L = 1 um
STOP_NS = 3.2
NOMINAL_STOP_NS = 4.2
MEASURE_FROM_NS = 2.0
SETUP_RANGE_NS = (-0.3, 0.7)
HOLD_RANGE_NS = (-0.3, 0.7)
HOLD_DATA_NS = 1.0
RESOLUTION_NS = 0.001
PUSHOUT = 1.1
TIMING_STEP_PS = 5.0
SETTLED = 0.1

# second estimate of one Qcrit figure
CHECK_CORNER = "ss"
CHECK_STRIKE = ("LQ", 1)
# The one-capacitor model must read low, and a factor of 2 either way leaves this range.
CHECK_RANGE = (0.5, 1.0)


class SweepError(Exception):
    pass


# netlists

@dataclass(frozen=True)
class Point:
    length_um: float | None = None
    conventional: bool = False

    @property
    def label(self):
        if self.conventional:
            return "conv"
        return "none" if self.length_um is None else f"L{self.length_um:g}"

    @property
    def name(self):
        if self.conventional:
            return "conventional stand-in"
        return "no delay stage" if self.length_um is None else f"L = {self.length_um:g} um"


NO_DELAY = Point()
CONVENTIONAL = Point(conventional=True)


def device_lines(lines, names):
    """{name: index} of the device lines NAMES; each must be there once."""
    found = {}
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].upper() in names:
            if words[0].upper() in found:
                raise SweepError(f"{words[0]} is in the netlist twice")
            found[words[0].upper()] = index
    missing = [name for name in names if name not in found]
    if missing:
        raise SweepError(f"devices {', '.join(missing)} not in the netlist")
    return found


def delay_lines(lines):
    return device_lines(lines, DELAY_DEVICES)


def with_length(text, length_um):
    """The netlist with L of the delay stage set to LENGTH_UM."""
    if not 0.13 <= length_um <= 10:
        raise SweepError(f"delay stage L {length_um} um out of range")
    lines = text.splitlines()
    for index in delay_lines(lines).values():
        line, count = re.subn(r"(?i)\bl=\S+", f"l={length_um:g}u", lines[index])
        if count != 1:
            raise SweepError(f"{lines[index].split()[0]}: {count} L parameters")
        lines[index] = line
    return "\n".join(lines) + "\n"


def without_delay(text):
    """The netlist with the delay stage taken out and QB1D joined to QB1."""
    lines = text.splitlines()
    drop = set(delay_lines(lines).values())
    kept = [re.sub(r"(?i)\bQB1D\b", "QB1", line) for index, line in enumerate(lines) if index not in drop]
    if any(re.search(r"(?i)\bDLY\b", line) for line in kept if not line.lstrip().startswith("*")):
        raise SweepError("node DLY still connected after the delay stage was taken out")
    return "\n".join(kept) + "\n"


def conventional(text):
    """The latch as two cross-coupled inverters: the QB1 inverter drives the QB2 devices of the forward
    stage, and the delay stage, the QB2 inverter and the QB1D devices of both stacks are taken out."""
    lines = text.splitlines()
    drop = set(delay_lines(lines).values())
    found = device_lines(lines, ("MN18", "MP18", "MN19", "MP19", "MP22", "MN23", "MP23", "MN22"))
    drop |= {found[name] for name in ("MN19", "MP19", "MP22", "MN23")}
    for name, inner, rail in (("MP23", "MP22S", "VDD"), ("MN22", "MN22S", "VSS")):
        words = lines[found[name]].split()
        if words[3].upper() != inner:
            raise SweepError(f"{name}: source {words[3]}, expected {inner}")
        words[3] = rail
        lines[found[name]] = " ".join(words)
    kept = [re.sub(r"(?i)\bQB1\b", "QB2", line) for index, line in enumerate(lines) if index not in drop]
    for net in ("QB1D", "DLY", "MP22S", "MN22S"):
        if any(re.search(rf"(?i)\b{net}\b", line) for line in kept if not line.lstrip().startswith("*")):
            raise SweepError(f"node {net} still connected in the conventional latch")
    return "\n".join(kept) + "\n"


def netlist(point, text):
    if point.conventional:
        return conventional(text)
    return without_delay(text) if point.length_um is None else with_length(text, point.length_um)


# timing bench

def ramp_ns():
    return SLEW_NS / ((SLEW_HIGH_PCT - SLEW_LOW_PCT) / 100)


def pwl(start_high, edges, vdd):
    """PWL text of a signal starting at START_HIGH that toggles with its 50 % points at EDGES (ns)."""
    ramp, level = ramp_ns(), start_high
    points = [(0.0, level)]
    for edge in edges:
        points += [(edge - ramp / 2, level), (edge + ramp / 2, not level)]
        level = not level
    times = [moment for moment, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise SweepError(f"edges {edges} ns overlap with a {ramp:.3f} ns ramp")
    return "pwl(" + " ".join(f"{number(moment * 1e-9)} {number(vdd if high else 0)}" for moment, high in points) + ")"


def timing_deck(subckt, corner, edge, setup_ns=None, hold_ns=None, check_ns=None):
    """Normal operation: a first clock edge stores the inverse of the target, the second clock edge
    at CLOCK_NS captures the target (1 for edge rise) with D set SETUP_NS before it, or set
    HOLD_DATA_NS before it and changed back HOLD_NS after it."""
    if (setup_ns is None) == (hold_ns is None):
        raise SweepError("a timing deck tests either setup or hold")
    target = edge == "rise"
    vdd, ns = corner.vdd, 1e-9
    if setup_ns is not None:
        data_edges = [CLOCK_NS - setup_ns]
    else:
        data_edges = [CLOCK_NS - HOLD_DATA_NS, CLOCK_NS + hold_ns]
    if data_edges[0] <= FIRST_CLOCK_LOW_NS + ramp_ns():
        raise SweepError(f"D changes at {data_edges[0]:.3f} ns, while the first clock pulse is on")

    what = f"setup {setup_ns:g} ns" if setup_ns is not None else f"hold {hold_ns:g} ns"
    stop = STOP_NS if check_ns is not None else NOMINAL_STOP_NS
    lines = deck_header(f"{subckt.name} Q {edge} at the second clock edge, {what}, corner {corner.name}", corner)
    lines += qcrit.flat_cell(subckt)
    lines += [f"vvdd VDD 0 {number(vdd)}", f"vvddv VDDV 0 {number(vdd)}", "vvss VSS 0 0",
              f"vretn RETN 0 {number(vdd)}", f"vreset RESET_B 0 {number(vdd)}",
              f"vclk CLK 0 {pwl(False, [FIRST_CLOCK_NS, FIRST_CLOCK_LOW_NS, CLOCK_NS], vdd)}",
              f"vd D 0 {pwl(not target, data_edges, vdd)}",
              f"cload Q 0 {number(LOAD_PF * 1e-12)}",
              f".tran 1p {number((stop + 0.01) * ns)} 0 {number(TIMING_STEP_PS * 1e-12)}",
              f".meas tran q_before find v(Q) at={number((CLOCK_NS - ramp_ns()) * ns)}",
              f".meas tran q_end find v(Q) at={number(stop * ns)}"]
    names = ["q_before", "q_end"]
    if check_ns is not None:
        lines.append(f".meas tran q_check find v(Q) at={number((CLOCK_NS + check_ns) * ns)}")
        names.append("q_check")
    else:
        way = "rise" if target else "fall"
        other = "fall" if target else "rise"
        start = number(MEASURE_FROM_NS * ns)
        half = number(vdd / 2)
        lines.append(f".meas tran clk_q trig v(CLK) val={half} td={start} rise=1 targ v(Q) val={half} td={start} {way}=1")
        names.append("clk_q")
        if "QB1D" in qcrit.nodes_of(subckt):
            lines.append(f".meas tran qb1_qb1d trig v(QB1) val={half} td={start} {other}=1 "
                         f"targ v(QB1D) val={half} td={start} {other}=1")
            names.append("qb1_qb1d")
    lines.append(".end")
    return "\n".join(lines), names


def captured(values, edge, vdd, check):
    """True if Q took the target in time and kept it; raises if the first edge did not store its value.

    Near a constraint the latches can still be resolving at the end of the run, and such a Q counts
    as not captured.
    """
    target = vdd if edge == "rise" else 0.0
    if abs(values["q_before"] - (vdd - target)) > SETTLED * vdd:
        raise SweepError(f"Q at {values['q_before']:.3f} V before the measured clock edge, not {vdd - target:g} V")
    if abs(values["q_end"] - target) > SETTLED * vdd:
        return False
    if check:
        return abs(values["q_check"] - target) < vdd / 2
    return True


def bisect(passes, fail_end, pass_end, resolution=RESOLUTION_NS):
    """(least passing value, greatest failing value), between ends that must fail and pass."""
    if not passes(pass_end):
        raise SweepError(f"fails at {pass_end:g}, the end that must pass")
    if passes(fail_end):
        raise SweepError(f"passes at {fail_end:g}, the end that must fail")
    steps = math.ceil(math.log2(abs(pass_end - fail_end) / resolution))
    for _ in range(steps):
        middle = (fail_end + pass_end) / 2
        if passes(middle):
            pass_end = middle
        else:
            fail_end = middle
    return pass_end, fail_end


def timing(subckt, corner, folder, label):
    """CLK-to-Q, QB1->QB1D delay, setup and hold, each for the rising and the falling Q, in ns."""
    out, runs = {}, 0

    def run(name, text, names):
        nonlocal runs
        runs += 1
        try:
            return run_deck(f"{label} {name}", folder, "timing", text, names)
        except SpiceError as error:
            raise SweepError(str(error)) from None

    for edge in ("rise", "fall"):
        text, names = timing_deck(subckt, corner, edge, setup_ns=SETUP_RANGE_NS[1])
        values = run(f"{edge} nominal", text, names)
        if not captured(values, edge, corner.vdd, check=False):
            raise SweepError(f"{label}: Q {edge} not captured with {SETUP_RANGE_NS[1]} ns setup")
        clock_to_q = values["clk_q"] * 1e9
        out[f"clk_q_{edge}"] = clock_to_q
        if "qb1_qb1d" in values:
            # Q rising writes LQ high, so QB1 and QB1D fall
            out["delay_" + ("fall" if edge == "rise" else "rise")] = values["qb1_qb1d"] * 1e9
        check = PUSHOUT * clock_to_q

        def passes(key, value):
            text, names = timing_deck(subckt, corner, edge, check_ns=check, **{key: value})
            return captured(run(f"{edge} {key} {value:.4f}", text, names), edge, corner.vdd, check=True)

        try:
            out[f"setup_{edge}"] = bisect(lambda value: passes("setup_ns", value), *SETUP_RANGE_NS)[0]
            out[f"hold_{edge}"] = bisect(lambda value: passes("hold_ns", value), *HOLD_RANGE_NS)[0]
        except SweepError as error:
            raise SweepError(f"{label} Q {edge}: {error}") from None
    out["runs"] = runs
    return out


# second estimate

def lumped_estimate(subckt, corner, node, stored, folder):
    """Qcrit of NODE from its capacitance and static restoring current, and the inputs used."""
    try:
        text, steps = qcrit.restoring_deck(subckt, corner, node)
        currents = run_deck(f"{subckt.name} restoring current", folder, "restoring", text, steps)
        text, names = qcrit.capacitance_deck(subckt, corner, node, stored)
        capacitance = run_deck(f"{subckt.name} capacitance", folder, "capacitance", text, names)["cap"]
    except SpiceError as error:
        raise SweepError(str(error)) from None
    values = [currents[name] for name in steps]
    volts = [index * qcrit.SWEEP_STEP_V for index in range(len(values))]
    high = qcrit.node_high(node, stored)
    result = qcrit.search(qcrit.lumped_strike(volts, values, capacitance, high, corner.vdd))
    trip = next(volts[index] for index in range(len(values) - 1)
                if 0.1 * corner.vdd < volts[index] < 0.9 * corner.vdd and values[index] * values[index + 1] <= 0)
    peak = max(abs(value) for value, volt in zip(values, volts) if (volt > trip) == high)
    return {"qcrit": result, "capacitance_ff": capacitance * 1e15, "trip_v": trip,
            "peak_ua": peak * 1e6, "swing_v": abs((corner.vdd if high else 0.0) - trip)}


def trip_points(subckt, corner, folder):
    """LQ at which QB1 and QB2 cross VDD / 2, from a DC sweep of LQ in sleep."""
    text, _ = qcrit.restoring_deck(subckt, corner, "LQ")
    lines = [line for line in text.splitlines() if not line.startswith(".meas") and line != ".end"]
    half = number(corner.vdd / 2)
    lines += [f".meas dc trip_qb1 find v(LQ) when v(QB1)={half} cross=1",
              f".meas dc trip_qb2 find v(LQ) when v(QB2)={half} cross=1", ".end"]
    try:
        values = run_deck(f"{subckt.name} trip points {corner.name}", folder, "trip", "\n".join(lines),
                          ["trip_qb1", "trip_qb2"])
    except SpiceError as error:
        raise SweepError(str(error)) from None
    return {"QB1": values["trip_qb1"], "QB2": values["trip_qb2"], "runs": 1}


# the sweep

@dataclass
class Strikes:
    qcrit: qcrit.Qcrit
    unsettled: list


@dataclass
class Task:
    key: tuple
    weight: int
    work: object


def plan(points, corners, subckts, work):
    tasks = []
    for corner in corners:
        for point in points:
            subckt = subckts[point]
            base = Path(work) / corner.name / point.label
            for node, stored in STRIKES:
                folder = base / f"{node}_{stored}"
                label = f"{corner.name} {point.label} {node} stored {stored}"
                runner = qcrit.StrikeRunner(subckt, corner, node, stored, folder, label)
                tasks.append(Task((corner.name, point, "qcrit", node, stored), 16,
                                  lambda runner=runner: Strikes(qcrit.search(runner), runner.unsettled)))
            if point == NO_DELAY:
                tasks.append(Task((corner.name, point, "trip"), 1,
                                  lambda subckt=subckt, corner=corner, base=base:
                                  trip_points(subckt, corner, base / "trip")))
            label = f"{corner.name} {point.label}"
            tasks.append(Task((corner.name, point, "timing"), 60,
                              lambda subckt=subckt, corner=corner, base=base, label=label:
                              timing(subckt, corner, base / "timing", label)))
    return sorted(tasks, key=lambda task: -task.weight)


def run_tasks(tasks, jobs, log=None):
    results = {}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {pool.submit(task.work): task for task in tasks}
        pending = set(futures)
        while pending:
            done, pending = wait(pending, return_when=FIRST_COMPLETED)
            for future in done:
                error = future.exception()
                if error is not None:
                    for other in pending:
                        other.cancel()
                    raise error
                results[futures[future].key] = future.result()
                if log:
                    log(futures[future].key)
    return results


def sweep(corner_names, lengths, jobs, work, cdl=CDL, limits=LIMITS, log=None):
    corners = [load_corner(limits, name) for name in corner_names]
    text = Path(cdl).read_text()
    points = [Point(length) for length in lengths] + [NO_DELAY, CONVENTIONAL]
    subckts = {}
    for point in points:
        path = Path(work) / "netlists" / f"{CELL}_{point.label}.cdl"
        files.write(path, netlist(point, text))
        subckts[point] = read_subckt(path, CELL)

    started = time.monotonic()
    results = run_tasks(plan(points, corners, subckts, work), jobs, log)
    check = None
    if CHECK_CORNER in corner_names:
        corner = corners[corner_names.index(CHECK_CORNER)]
        node, stored = CHECK_STRIKE
        check = lumped_estimate(subckts[NO_DELAY], corner, node, stored,
                                Path(work) / corner.name / "none" / "estimate")
        check["search"] = results[(corner.name, NO_DELAY, "qcrit", node, stored)].qcrit
    seconds = time.monotonic() - started
    runs = sum(value.qcrit.runs if isinstance(value, Strikes) else value["runs"] for value in results.values())
    if check:
        runs += 2
    return {"corners": corners, "points": points, "results": results, "check": check,
            "seconds": seconds, "runs": runs}


# the page

def fc(strikes):
    result = strikes.qcrit
    text = f">= {result.low:.0f}" if result.lower_bound else f"{result.low:.2f}"
    return text + (" *" if strikes.unsettled else "")


def ps(value_ns):
    return f"{value_ns * 1000:.0f}"


def worst_gain(found, baseline):
    """Least gain of LQ over the point without delay, over both stored values, as text."""
    gains = []
    for stored in (0, 1):
        result, base = found[("LQ", stored)].qcrit, baseline[("LQ", stored)].qcrit
        if result.lower_bound or base.lower_bound:
            return "n/a"
        gains.append(qcrit.gain_pct(result, base))
    return f"{min(gains):+.1f}"


def worst_lq_margin(found, stand_in):
    """Least margin of LQ over the conventional stand-in, over both stored values, as text."""
    value = qcrit.worst_margin({stored: (found[("LQ", stored)].qcrit, stand_in[("LQ", stored)].qcrit)
                                for stored in (0, 1)})[1]
    return "n/a" if math.isinf(value) else f"{value:+.2f}"


def qcrit_table(run):
    results = run["results"]
    rows = ["| corner | latch | QB1D rise (ps) | QB1D fall (ps) | LQ, 0 stored (fC) | LQ, 1 stored (fC) | "
            "gain of LQ (%) | margin of LQ (fC) | QB2, 0 stored (fC) | QB2, 1 stored (fC) |",
            "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for corner in run["corners"]:
        def found(point):
            return {(node, stored): results[(corner.name, point, "qcrit", node, stored)] for node, stored in STRIKES}

        baseline, stand_in = found(NO_DELAY), found(CONVENTIONAL)
        for point in run["points"]:
            figures = found(point)
            timed = results[(corner.name, point, "timing")]
            missing = "joined" if point == NO_DELAY else "none"
            delays = [ps(timed[f"delay_{edge}"]) if f"delay_{edge}" in timed else missing for edge in ("rise", "fall")]
            gain = "baseline" if point == NO_DELAY else worst_gain(figures, baseline)
            margin = "stand-in" if point == CONVENTIONAL else worst_lq_margin(figures, stand_in)
            rows.append(f"| {corner.name} | {point.name} | {delays[0]} | {delays[1]} | {fc(figures[('LQ', 0)])} | "
                        f"{fc(figures[('LQ', 1)])} | {gain} | {margin} | {fc(figures[('QB2', 0)])} | "
                        f"{fc(figures[('QB2', 1)])} |")
    return rows


def timing_table(run):
    results = run["results"]
    rows = ["| corner | latch | CLK to Q rise (ps) | CLK to Q fall (ps) | setup, Q rise (ps) | "
            "setup, Q fall (ps) | hold, Q rise (ps) | hold, Q fall (ps) |",
            "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for corner in run["corners"]:
        for point in run["points"]:
            timed = results[(corner.name, point, "timing")]
            rows.append(f"| {corner.name} | {point.name} | " + " | ".join(
                ps(timed[key]) for key in ("clk_q_rise", "clk_q_fall", "setup_rise", "setup_fall",
                                           "hold_rise", "hold_fall")) + " |")
    return rows


def strike_rows(run, wanted):
    """Rows (corner, point name, node, stored, strikes) of the searches that WANTED picks, in table order."""
    rows = []
    for corner in run["corners"]:
        for point in run["points"]:
            for node, stored in STRIKES:
                strikes = run["results"][(corner.name, point, "qcrit", node, stored)]
                if wanted(strikes):
                    rows.append((corner.name, point.name, node, stored, strikes))
    return rows


def run_text(run, command):
    corners = " and ".join(f"{corner.name} ({corner.vdd:g} V, {corner.temp:g} C)" for corner in run["corners"])
    return (f"Every figure on this page comes from one run of `{command}`. It simulates the schematic netlist "
            f"(cells/{CELL}/{CELL}.cdl and its copies) with the kit's ngspice models at {corners}, the "
            f"corners of signoff/cells.limits.toml. The netlist has no wiring parasitics, so every node "
            f"carries only its devices' own capacitance. The transient step is limited to "
            f"{qcrit.MAX_STEP_PS:g} ps in the strike runs and {TIMING_STEP_PS:g} ps in the timing runs. The "
            f"run made {run['runs']} ngspice runs, each on one thread, and took {run['seconds'] / 60:.1f} "
            f"minutes with {run['jobs']} runs at a time.")


def page(run, command, kept):
    lines = [
        "# Feedback-delay sweep of rdffr_x1",
        "",
        f"Generated by orc/delay_sweep.py (`{command}`). Edit the generator, not the tables. The "
        f"sections from \"{KEPT_HEADING[3:]}\" to the end are written by hand, and the generator keeps them.",
        "",
        "The retention latch of rdffr_x1 restores LQ through a PMOS stack and an NMOS stack, each gated by "
        "QB1D and QB2, so a pull path opens only when both feedback nodes agree. This is the delayed "
        "dual-feedback latch of the reference paper, A Radiation-Hardened SAR ADC with Delay-Based Dual "
        "Feedback Flip-Flops for Sensor Readout Systems (Section 3.2). The delay stage from QB1 to QB1D is two inverters of W = 0.30 um. The sweep sets "
        "the L of all four of its devices (MN20, MP20, MN21, MP21) in a copy of the hand CDL. At the point "
        "without a delay stage the four devices are taken out and QB1D is joined to QB1, which gives the "
        "dual-feedback latch without delay.",
        "",
        "The conventional stand-in is a copy with the delay stage, the QB2 inverter and both QB1D devices "
        "of the stacks (MP22, MN23) taken out. The QB1 inverter (MN18, MP18) then drives the node, renamed "
        "QB2, that gates MP23, MN22 and the output, so LQ and QB2 form two cross-coupled inverters. LQ is "
        "driven back by MP23 and MN22 through the enable devices MP25 and MN25, with the sizes of rdffr_x1. "
        "It stands in for the conventional study variant, which has not been drawn yet, and shows what the "
        "stacks cost in restoring current.",
        "",
        "## Run",
        "",
        run_text(run, command),
        "",
        "## Qcrit",
        "",
        f"Each Qcrit comes from the search of orc/qcrit.py in sleep, with VDDV, CLK, RESET_B and D at 0 V "
        f"and RETN low. The stored value is set by .ic on the latch nodes. The strike is an ngspice EXP "
        f"current with time constants of {qcrit.RISE_PS:g} ps and {qcrit.FALL_PS:g} ps and equal delays. "
        f"It flows from the node to VSS when the node is high (NMOS drain) and from VDD into the node when "
        f"it is low (PMOS drain). A run has held only if LQ is back within {qcrit.DECIDED * 100:.0f} % of "
        f"VDD of its stored level {qcrit.WATCH_NS:g} ns after the strike, and has flipped otherwise. The "
        f"search first runs 0 fC, which must hold, then "
        f"doubles from 1 fC up to 512 fC and bisects until the charge that held and the charge that "
        f"flipped are {qcrit.RESOLUTION_FC} fC apart. The table gives the charge that held. QB2 is low "
        f"when 1 is stored.",
        "",
        trip_text(run),
        "",
        "The gain is the lower end of LQ's Qcrit over the upper end without a delay stage, and the margin "
        "is the lower end minus the upper end of the conventional stand-in at the same corner. Each shows "
        "the worse of the two stored values. The delays are from QB1 to QB1D at 50 % of VDD, named by the "
        "edge of QB1D and measured in the timing bench below when the second clock edge writes the latch.",
        "",
        *qcrit_table(run),
        "",
    ]

    bounds = strike_rows(run, lambda strikes: strikes.qcrit.lower_bound)
    lines += ["### Lower bounds", ""]
    if bounds:
        lines += ["These strikes held at 512 fC, so their Qcrit is a lower bound (>= 512 in the table).", "",
                  "| corner | latch | node | stored |", "| --- | --- | --- | --- |"]
        lines += [f"| {corner} | {name} | {node} | {stored} |" for corner, name, node, stored, _ in bounds]
    else:
        lines.append("No strike held at 512 fC.")
    lines.append("")

    unsettled = strike_rows(run, lambda strikes: strikes.unsettled)
    lines += ["### Runs not settled after 2 ns", ""]
    if unsettled:
        lines += [f"In these runs LQ was still more than {qcrit.DECIDED * 100:.0f} % of VDD away from both rails "
                  f"{qcrit.WATCH_NS:g} ns after the strike, so they count as flipped. The searches they belong "
                  f"to carry a * in the table, and each has one row here.", "",
                  "| corner | latch | node | stored | runs | charges (fC) | LQ (V) |",
                  "| --- | --- | --- | --- | --- | --- | --- |"]
        for corner, name, node, stored, strikes in unsettled:
            charges = [charge for charge, _ in strikes.unsettled]
            volts = [value for _, value in strikes.unsettled]
            lines.append(f"| {corner} | {name} | {node} | {stored} | {len(charges)} | {min(charges):.3f} to "
                         f"{max(charges):.3f} | {min(volts):.3f} to {max(volts):.3f} |")
    else:
        lines.append(f"In every run LQ was within {qcrit.DECIDED * 100:.0f} % of VDD of a rail {qcrit.WATCH_NS:g} ns "
                     f"after the strike.")
    lines += [
        "",
        "## Timing",
        "",
        f"CLK to Q, setup and hold come from the same netlists in normal operation (VDD, VDDV, RETN and "
        f"RESET_B high), at an input slew of {SLEW_NS} ns (20 to 80 %) on CLK and D and a load of "
        f"{LOAD_PF} pF on Q, the second points of the kit's grids. A first clock edge stores the inverse "
        f"value and the second clock edge captures the tested one. Setup is the least time from D to CLK, "
        f"and hold the least time from CLK to D changing back, for which Q reaches 50 % of VDD no later "
        f"than {PUSHOUT:g} times the CLK to Q of a capture with {SETUP_RANGE_NS[1]:g} ns of setup and then "
        f"keeps its value. Each search checks that its ends fail and pass, then bisects to "
        f"{RESOLUTION_NS * 1000:g} ps and gives the passing end. A negative hold means that D may change "
        f"before the clock edge.",
        "",
        *timing_table(run),
        "",
    ]

    check = run.get("check")
    if check:
        lines += check_text(check) + [""]
    if kept:
        lines += kept.rstrip("\n").splitlines() + [""]
    return "\n".join(lines)


def trip_text(run):
    trips = [run["results"][(corner.name, NO_DELAY, "trip")] for corner in run["corners"]]
    where = " and ".join(f"{trip['QB1']:.3f} V and {trip['QB2']:.3f} V at {corner.name}"
                         for corner, trip in zip(run["corners"], trips))
    return (f"The two feedback inverters trip at different levels of LQ. A DC sweep of LQ in sleep, on the "
            f"netlist without a delay stage, puts QB1 and QB2 at VDD / 2 at {where}. While LQ lies between "
            f"the two, one feedback node has switched and the other has not, so once QB1D has followed QB1 "
            f"both stacks are off.")


def check_text(check):
    corner, (node, stored) = CHECK_CORNER, CHECK_STRIKE
    estimate, search = check["qcrit"], check["search"]
    ratio = estimate.low / search.low
    return [
        "## Second estimate",
        "",
        f"One figure, Qcrit of {node} with {stored} stored at {corner} without the delay stage, is "
        f"estimated again with the struck node as one capacitor. Its capacitance, "
        f"{check['capacitance_ff']:.2f} fF, is Im(1/Z) / (2 pi f) of an AC run at "
        f"{qcrit.CAPACITANCE_HZ / 1e9:g} GHz in the stored state. Its restoring current is the static "
        f"current that the latch drives into the node while a DC sweep forces the node in sleep. That "
        f"current changes sign at {check['trip_v']:.2f} V, {check['swing_v']:.2f} V from the stored "
        f"level, and peaks at {check['peak_ua']:.1f} uA on the stored side. The capacitor alone needs "
        f"{check['capacitance_ff'] * check['swing_v']:.2f} fC to reach that point, and the rest of the "
        f"charge goes against the restoring current while the strike lasts.",
        "",
        f"The same strikes are integrated against these two in steps of {qcrit.LUMPED_STEP_PS:g} ps, and "
        f"the same search gives {estimate.text()} fC against {search.text()} fC from the transistor-level "
        f"runs, a ratio of {ratio:.2f}. The model must read low. Its restoring current collapses as soon "
        f"as the node passes the trip point, as if the feedback inverters followed the node at once, and "
        f"its capacitance leaves out the Miller capacitance that the inverters add while they switch. Both "
        f"make the real node harder to flip. The sweep fails unless the ratio is between "
        f"{CHECK_RANGE[0]:g} and {CHECK_RANGE[1]:g}, so a factor of 2 in the strike's charge either way, "
        f"or a strike of the wrong sense, is caught.",
    ]


def kept_section(path):
    path = Path(path)
    if not path.is_file():
        return ""
    text = path.read_text()
    start = text.find("\n" + KEPT_HEADING + "\n")
    return text[start + 1:] if start >= 0 else ""


def judge_check(check):
    if check is None:
        return
    ratio = check["qcrit"].low / check["search"].low
    if not CHECK_RANGE[0] <= ratio <= CHECK_RANGE[1]:
        raise SweepError(f"second estimate {check['qcrit'].text()} fC against {check['search'].text()} fC, "
                         f"ratio {ratio:.2f} outside {CHECK_RANGE[0]:g} to {CHECK_RANGE[1]:g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m orc.delay_sweep", description=__doc__)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--out", required=True)
    parser.add_argument("--work", default="build/delay_sweep")
    parser.add_argument("--corner", action="append", help="corner of signoff/cells.limits.toml (default: tt and ss)")
    parser.add_argument("--length", action="append", type=float, help="delay stage L in um (default: the sweep's)")
    args = parser.parse_args(argv)

    corners = args.corner or list(CORNERS)
    lengths = args.length or list(LENGTHS_UM)
    command = f"python3 -m orc.delay_sweep --jobs {args.jobs} --out {args.out}"
    command += "".join(f" --corner {name}" for name in args.corner or [])
    command += "".join(f" --length {length:g}" for length in args.length or [])

    def log(key):
        print(f"delay_sweep: done {' '.join(str(part.label if isinstance(part, Point) else part) for part in key)}",
              file=sys.stderr, flush=True)

    try:
        run = sweep(corners, lengths, args.jobs, args.work, log=log)
        run["jobs"] = args.jobs
        judge_check(run["check"])
        files.write(args.out, page(run, command, kept_section(args.out)))
    except (SweepError, QcritError, SpiceError, OSError) as error:
        print(f"delay_sweep: error: {error}", file=sys.stderr)
        return 1
    print(f"delay_sweep: {args.out}: {len(run['points'])} points at {', '.join(corners)}, {run['runs']} ngspice "
          f"runs, {run['seconds']:.0f} s on {args.jobs} jobs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
