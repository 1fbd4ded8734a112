import math
import os
import re
import stat
from pathlib import Path

import pytest

from orc import characterise, liberty, sequential, spice
from orc.liberty import CONSTRAINT_SLEWS, LOADS, SLEWS
from orc.sequential import (PROBE_LIMIT, Scenario, Search, SequentialError, SequentialPlan, Task,
                            ramp_of)
from test_liberty import read_by_tools

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "rdffr_x1"
PEER = ROOT / "tech" / "peers" / "sg13g2_dfrbp_1.toml"
PEER_NETLIST = ROOT / "tests" / "fixtures" / "char_sg13g2_dfrbp_1.spice"
VDD = 1.2


@pytest.fixture
def plan(tmp_path):
    spec = characterise.load_cell(CELL / "cell.toml")
    subckt = spice.read_subckt(CELL / "rdffr_x1.cdl", "rdffr_x1")
    return SequentialPlan(spec, subckt, spice.Corner("tt", "tt", VDD, 25), tmp_path, 100.0)


# the kit's flip-flop: no retention pin, and Q_N left out of its description
@pytest.fixture
def peer(tmp_path):
    spec = characterise.load_cell(PEER)
    subckt = spice.read_subckt(PEER_NETLIST, "sg13g2_dfrbp_1")
    return SequentialPlan(spec, subckt, spice.Corner("tt", "tt", VDD, 25), tmp_path, 52.6176)


# the bisection

def search_to_end(search, boundary):
    """Runs SEARCH against a cell that passes at and above BOUNDARY ps."""
    while (value := search.probe()) is not None:
        search.record(value, value >= boundary)
    return search.result


@pytest.mark.parametrize("boundary", [-250.3, -3.2, 0.0, 7.77, 480.0])
@pytest.mark.parametrize("guess", [0.0, 100.0, -400.0])
def test_search_ends_within_a_picosecond_above_the_boundary(boundary, guess):
    result = search_to_end(Search("probe", guess, 20.0, (-1000.0, 1000.0)), boundary)
    assert boundary <= result < boundary + 1.0


@pytest.mark.parametrize("boundary, fails", [(999.5, False), (1000.5, True)])
def test_a_search_that_never_passes_raises(boundary, fails):
    search = Search("probe", 0.0, 20.0, (-1000.0, 1000.0))
    if fails:
        with pytest.raises(SequentialError, match="fails at every value up to 1000 ps"):
            search_to_end(search, boundary)
    else:
        assert search_to_end(search, boundary) >= boundary


@pytest.mark.parametrize("boundary, fails", [(-999.5, False), (-1000.5, True)])
def test_a_search_that_never_fails_raises(boundary, fails):
    search = Search("probe", 0.0, 20.0, (-1000.0, 1000.0))
    if fails:
        with pytest.raises(SequentialError, match="passes at every value down to -1000 ps"):
            search_to_end(search, boundary)
    else:
        assert search_to_end(search, boundary) >= boundary


@pytest.mark.parametrize("high, done", [(11.0, True), (11.001, False)])
def test_the_search_stops_at_a_one_picosecond_bracket(high, done):
    search = Search("probe", 10.0, 4.0, (-100.0, 100.0))
    search.record(10.0, False)
    search.record(high, True)
    assert search.done == done


def test_a_search_without_a_boundary_stops_at_the_probe_limit():
    search = Search("probe", 0.0, 20.0, (-1000.0, 1000.0), resolution=1e-12)
    with pytest.raises(SequentialError, match=f"no boundary after {PROBE_LIMIT} probes"):
        search_to_end(search, 3.3)


@pytest.mark.parametrize("order", [0, 1])
def test_a_pass_below_a_failure_is_refused(order):
    search = Search("probe", 0.0, 20.0, (-100.0, 100.0))
    outcomes = [(5.0, True), (10.0, False)]
    with pytest.raises(SequentialError, match="not monotonic"):
        for value, passed in outcomes[::1 if order else -1]:
            search.record(value, passed)


def test_the_step_doubles_from_the_searchs_second_own_probe():
    search = Search("probe", 0.0, 4.0, (-100.0, 100.0))
    search.record(0.0, True, own=False)
    search.record(-1.0, True)
    assert search.step == 4.0
    search.record(-5.0, True)
    assert search.step == 8.0


@pytest.mark.parametrize("order", [0, 1])
def test_a_rival_above_stops_the_lower_search(order):
    lower, upper = Search("lower", 0.0, 4.0, (0.0, 500.0)), Search("upper", 0.0, 4.0, (0.0, 500.0))
    lower.record(100.0, True)
    lower.record(50.0, False)
    upper.record(120.0, False)
    upper.record(200.0, True)
    pair = [(lower, upper), (upper, lower)][order]
    pair[0].rival(pair[1])
    pair[1].rival(pair[0])
    assert lower.done and lower.result == 100.0
    assert not upper.done


@pytest.mark.parametrize("order", [0, 1])
def test_the_widest_side_state_sets_a_pulse_width(order):
    results = {"clock_high_1": 152.5, "clock_high_0": 110.0}
    keys = ["clock_high_1", "clock_high_0"][::1 if order else -1]
    assert sequential.widest(results, keys) == 152.5


# the warm start

def grid_slews():
    return {(row, column): (CONSTRAINT_SLEWS[row], CONSTRAINT_SLEWS[column])
            for row in range(3) for column in range(3)}


@pytest.mark.parametrize("point, used", [((0, 1), (0, 0)), ((0, 2), (0, 1)), ((1, 0), (0, 0)),
                                         ((2, 0), (1, 0))])
def test_the_warm_start_on_an_edge_of_the_grid_takes_its_neighbour(point, used):
    results = {(row, column): 100.0 * row + 10.0 * column + 1.0 for row in range(3) for column in range(3)}
    guess, step = sequential.warm_start(point, results, grid_slews())
    assert guess == results[used]
    change = sum(abs(ramp_of(a) - ramp_of(b)) for a, b in zip(grid_slews()[point], grid_slews()[used]))
    assert step == pytest.approx(sequential.WARM_STEP_PS + sequential.WARM_STEP_SHARE * change * 1000)
    assert sequential.before(point) == [used]


@pytest.mark.parametrize("point", [(1, 1), (2, 2), (1, 2), (2, 1)])
def test_the_warm_start_inside_the_grid_adds_the_row_change(point):
    results = {(row, column): 100.0 * row ** 2 + 10.0 * column ** 3 for row in range(3) for column in range(3)}
    guess, step = sequential.warm_start(point, results, grid_slews())
    row, column = point
    assert guess == pytest.approx(results[(row, column - 1)] + results[(row - 1, column)]
                                  - results[(row - 1, column - 1)])
    assert step == sequential.WARM_STEP_PS
    assert sorted(sequential.before(point)) == sorted([(row, column - 1), (row - 1, column), (row - 1, column - 1)])


def test_the_first_point_starts_cold():
    assert sequential.warm_start((0, 0), {}, grid_slews()) is None
    assert sequential.before((0, 0)) == []


# waveforms

def crossings(points, vdd):
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - vdd / 2) * (v1 - vdd / 2) < 0:
            found.append(t0 + (vdd / 2 - v0) / (v1 - v0) * (t1 - t0))
    return found


def test_a_ramp_crosses_half_swing_at_its_time():
    points = sequential.waveform(False, [(1.0, 0.06)], VDD)
    assert points == [(0.0, 0.0), pytest.approx((0.95, 0.0)), pytest.approx((1.05, VDD))]


@pytest.mark.parametrize("width", [0.4, 1.0, 3.0])
def test_a_pulse_shorter_than_its_ramps_is_a_triangle_with_the_same_crossings(width):
    slew = 1.263
    points = sequential.waveform(False, [(5.0, slew), (5.0 + width, slew)], VDD)
    assert crossings(points, VDD) == [pytest.approx(5.0), pytest.approx(5.0 + width)]
    ramp = ramp_of(slew)
    assert max(volts for _, volts in points) == pytest.approx(min(VDD, VDD * (width + ramp) / (2 * ramp)))


def test_a_chain_of_short_pulses_keeps_every_crossing():
    points = sequential.waveform(False, [(5.0, 2.5), (5.2, 2.5), (5.4, 2.5)], VDD)
    assert crossings(points, VDD) == [pytest.approx(5.0), pytest.approx(5.2), pytest.approx(5.4)]


@pytest.mark.parametrize("edges, message", [([(5.0, 0.0186), (4.9, 0.0186)], "does not follow"),
                                            ([(0.01, 0.0186)], "start before 0 ns")])
def test_edges_out_of_order_or_before_zero_are_refused(edges, message):
    with pytest.raises(SequentialError, match=message):
        sequential.waveform(False, edges, VDD)


# the pass criterion

@pytest.mark.parametrize("volts, expected, passes", [
    (0.91 * VDD, True, True), (0.89 * VDD, True, False), (0.09 * VDD, False, True),
    (0.11 * VDD, False, False), (0.5 * VDD, True, False), (0.5 * VDD, False, False)])
def test_q_must_end_within_ten_percent_of_the_rail(volts, expected, passes):
    assert sequential.passed(volts, expected, VDD, "probe") == passes


@pytest.mark.parametrize("volts", [math.nan, math.inf, 1.3 * VDD, -0.3 * VDD])
def test_an_impossible_q_is_an_error(volts):
    with pytest.raises(SequentialError, match="probe: ends at"):
        sequential.passed(volts, True, VDD, "probe")


# the scenarios

@pytest.mark.parametrize("key, initial, expected", [
    ("setup_rise", False, True), ("setup_fall", True, False), ("hold_rise", False, False),
    ("hold_fall", True, True), ("recovery", False, True), ("removal", False, False)])
def test_constraint_scenarios_start_and_end_as_a_clocked_flop_would(key, initial, expected):
    kind, level = sequential.CONSTRAINTS[key]
    scenario = Scenario(kind, level, 0.0186, 0.0186)
    assert (scenario.initial, scenario.expected) == (initial, expected)


@pytest.mark.parametrize("first, second", [("setup_rise", "hold_rise"), ("setup_fall", "hold_fall"),
                                           ("recovery", "removal")])
def test_setup_and_hold_share_one_experiment_at_mirrored_values(first, second):
    one, two = (Scenario(*sequential.CONSTRAINTS[key], 0.3294, 0.0186) for key in (first, second))
    assert one.experiment == two.experiment
    assert one.time(0.025) == two.time(-0.025)


def test_a_probe_starts_with_a_clock_fall_and_its_edges_where_the_value_puts_them(plan):
    flop = plan.flop
    copy, first, last = Scenario("setup", True, 0.0186, 0.0186).build(flop, 0.05, 2.0, 1.0)
    assert copy.levels[flop.clock] is True and copy.master is False and copy.state is False
    assert copy.edges[flop.clock] == [(1.0, sequential.CLOCK_FALL_SLEW), (2.0, 0.0186)]
    assert copy.edges[flop.data] == [(pytest.approx(1.95), 0.0186)]
    copy, _, _ = Scenario("hold", True, 0.0186, 0.0186).build(flop, 0.05, 2.0, 1.0)
    assert copy.edges[flop.data] == [(pytest.approx(2.05), 0.0186)]
    with pytest.raises(SequentialError, match="too close"):
        Scenario("setup", True, 0.0186, 0.0186).build(flop, 0.05, 2.0, 1.8)


def test_a_pulse_starts_from_its_first_level_as_it_stands(plan):
    flop = plan.flop
    copy, _, _ = Scenario("clock_high", True, 0.0186).build(flop, 0.15, 2.0, 1.0)
    assert copy.levels[flop.clock] is False and copy.master is None
    assert copy.edges[flop.clock] == [(2.0, 0.0186), (pytest.approx(2.15), 0.0186)]
    copy, _, _ = Scenario("clock_low", True, 0.0186).build(flop, 0.07, 2.0)
    assert copy.levels[flop.clock] is True and copy.master is False and copy.state is False


# the cell description

def test_legal_states_keep_the_clock_low_while_retaining(plan):
    states = sequential.legal_states(plan.flop)
    assert len(states) == 20
    assert not [state for state in states if state["CLK"] and not state["RETN"]]
    assert not [state for state in states if not state["RESET_B"] and state["RETN"] and state["Q"]]


def test_every_hidden_edge_is_measured_in_the_state_its_when_names(plan):
    for pin, when, before, after in plan.hidden_walk():
        if when:
            assert characterise.evaluate(characterise.parse_function(when), before), (pin, when, before)
        if when is not None:
            assert before["Q"] == after["Q"], (pin, when)


@pytest.mark.parametrize("key, value", [("clocked_on", "!CLK"), ("next_state", "!D"), ("clear", "RESET_B & D")])
def test_unsupported_sequential_descriptions_are_refused(plan, key, value):
    plan.spec.sequential = dict(plan.spec.sequential, **{key: value})
    with pytest.raises(SequentialError):
        sequential.flop_of(plan.spec)


@pytest.mark.parametrize("value, message", [
    ("", "lacks retain"), (5, "lacks retain"), ("!!RETN", "expected a pin or its inverse"),
    ("!D", r"names \['CLK', 'D', 'D', 'RESET_B'\]"), (None, r"names \['CLK', 'D', 'RESET_B'\], the inputs are")])
def test_a_garbled_or_missing_retain_key_of_a_retention_flop_is_refused(plan, value, message):
    table = {key: item for key, item in plan.spec.sequential.items() if key != "retain"}
    plan.spec.sequential = table if value is None else dict(table, retain=value)
    with pytest.raises(SequentialError, match=message):
        sequential.flop_of(plan.spec)


def test_a_retain_key_without_its_pin_is_refused(peer):
    peer.spec.sequential = dict(peer.spec.sequential, retain="!RETN")
    with pytest.raises(SequentialError, match=r"names \['CLK', 'D', 'RESET_B', 'RETN'\]"):
        sequential.flop_of(peer.spec)


def test_a_flip_flop_without_a_retention_pin_has_no_retention_states(peer):
    flop = peer.flop
    assert (flop.retain, flop.retain_level, flop.awake) == (None, None, {})
    states = sequential.legal_states(flop)
    # the kit's leakage table has these twelve states too
    assert len(states) == 12
    assert all(sorted(state) == ["CLK", "D", "Q", "RESET_B"] for state in states)
    assert not [state for state in states if not state["RESET_B"] and state["Q"]]
    assert sorted(peer.arc_events()) == ["clear_clock_high", "clear_clock_low", "fall", "rise"]
    cases = {case for case, _, _ in peer.arc_copies(0, 0)[0]}
    assert cases == {"rise", "fall", "clear_clock_low", "clear_clock_high"}
    assert {pin for pin, _, _, _ in peer.hidden_walk()} == {"CLK", "D", "RESET_B"}
    assert peer.clear_function() == "!RESET_B"


def test_every_hidden_edge_of_the_peer_is_measured_in_the_state_its_when_names(peer):
    for pin, when, before, after in peer.hidden_walk():
        if when:
            assert characterise.evaluate(characterise.parse_function(when), before), (pin, when, before)
        if when is not None:
            assert before["Q"] == after["Q"], (pin, when)


def peer_decks(peer):
    """Every kind of deck of the peer: leakage, output arcs, hidden power and one search step."""
    runs = [peer.leakage(), peer.arcs(0, 0), peer.arcs(len(SLEWS) - 1, 1), peer.hidden(0)]

    def stop(run):
        runs.append(run)
        raise SequentialError("stopped after the first step")

    peer.run = stop
    for point in (lambda: peer.constraint_point((0, 0), {}), lambda: peer.pulse_point(0, {})):
        with pytest.raises(SequentialError, match="stopped after the first step"):
            point()
    return runs


def test_q_n_has_its_own_net_and_the_least_load_in_every_deck(peer):
    for run in peer_decks(peer):
        lines = run.deck.splitlines()
        copies = [line.split() for line in lines if line.startswith("x")]
        assert copies, run.name
        for words in copies:
            copy = words[0][1:]
            assert words[1:3] == [f"k{copy}_q", f"k{copy}_q_n"], run.name
            assert f"co{copy}_q_n k{copy}_q_n 0 1e-15" in lines, run.name
        assert not [line for line in lines if line.startswith(".meas") and "q_n" in line], run.name
        assert "retn" not in run.deck.lower(), run.name


def test_a_peer_without_its_left_out_port_is_refused(peer):
    peer.spec.left_out = {}
    with pytest.raises(characterise.CharacteriseError, match="differ from the cell description's"):
        SequentialPlan(peer.spec, peer.subckt, peer.corner, peer.folder, peer.area)


# the lockstep against an ideal flip-flop

IDEAL = {"capture": {True: 0.0031, False: 0.0125}, "release": 0.0215,
         "clock_high": {True: 0.1524, False: 0.1096}, "clock_low": {True: 0.0691, False: 0.0672},
         "clear": {False: 0.1839, True: 0.0977}}


def pwl_crossings(text, vdd):
    words = [float(word) for word in re.search(r"pwl\(([^)]*)\)", text)[1].split()]
    points = list(zip(words[0::2], words[1::2]))
    return [(time * 1e9, volts > vdd / 2) for time, volts in
            ((t0 + (vdd / 2 - v0) / (v1 - v0) * (t1 - t0), v1) for (t0, v0), (t1, v1) in zip(points, points[1:])
             if (v0 - vdd / 2) * (v1 - vdd / 2) < 0)], points[0][1] > vdd / 2


def ideal_run(run, vdd=VDD, garble=None, state_node="lq"):
    """Measures of a probe deck as an ideal flip-flop with the IDEAL boundaries would give them."""
    text = run.deck
    copies = sorted({int(found) for found in re.findall(r"^x(\d+) ", text, re.M)})
    measured = {}
    for copy in copies:
        pins, start = {}, {}
        for name in ("clk", "d", "reset_b"):
            line = re.search(rf"^vs{copy}_{name} \S+ 0 (.*)$", text, re.M)[1]
            if line.startswith("pwl"):
                pins[name], start[name] = pwl_crossings(line, vdd)
            else:
                pins[name], start[name] = [], float(line) > vdd / 2
        state = float(re.search(rf"^\.ic v\(x{copy}\.{state_node}\)=(\S+)", text, re.M)[1]) > vdd / 2
        clock = [edge for edge in pins["clk"]]
        if clock and start["clk"] and len(clock) in (2, 3) and not clock[0][1] and pins["d"] + pins["reset_b"]:
            clock = clock[1:]
        elif clock and start["clk"] and len(clock) == 3:
            clock = clock[1:]
        if pins["d"] and clock and clock[-1][1]:
            (moment, new), rise = pins["d"][0], clock[-1][0]
            final = new if moment - rise < IDEAL["capture"][new] else not new
        elif len(pins["reset_b"]) == 1:
            final = pins["reset_b"][0][0] - clock[-1][0] < -IDEAL["release"]
        elif len(pins["reset_b"]) == 2:
            width = pins["reset_b"][1][0] - pins["reset_b"][0][0]
            final = False if width >= IDEAL["clear"][bool(start["clk"] and not clock)] else state
        elif len(clock) == 2 and clock[0][1]:
            final = start["d"] if clock[1][0] - clock[0][0] >= IDEAL["clock_high"][start["d"]] else state
        elif len(clock) == 2:
            final = start["d"] if clock[1][0] - clock[0][0] >= IDEAL["clock_low"][start["d"]] else state
        else:
            raise AssertionError(f"copy {copy}: no scenario fits {pins}")
        measured[f"b{copy}"] = vdd if state else 0.0
        measured[f"e{copy}"] = measured[f"s{copy}"] = vdd if final else 0.0
    if garble:
        measured.update(garble)
    return measured


@pytest.fixture
def ideal(plan, monkeypatch):
    runs = []

    def fake(run):
        runs.append(run)
        return ideal_run(run)

    monkeypatch.setattr(plan, "run", fake)
    return runs


def test_constraint_searches_find_an_ideal_flops_boundaries(plan, ideal):
    found = plan.constraint_point((0, 0), {})
    expected = {"setup_rise": -3.1, "hold_rise": 3.1, "setup_fall": -12.5, "hold_fall": 12.5,
                "recovery": 21.5, "removal": -21.5}
    for key, boundary in expected.items():
        assert boundary <= found[key] < boundary + 1.0, key
    # setup and hold of one edge share each copy, so a step carries three copies at most
    assert max(len(re.findall(r"^x\d+ ", run.deck, re.M)) for run in ideal) == 3


def test_searches_of_a_flop_without_retention_find_an_ideal_flops_boundaries(peer, monkeypatch):
    monkeypatch.setattr(peer, "run", lambda run: ideal_run(run, state_node="net5"))
    found = peer.constraint_point((0, 0), {})
    expected = {"setup_rise": -3.1, "hold_rise": 3.1, "setup_fall": -12.5, "hold_fall": 12.5,
                "recovery": 21.5, "removal": -21.5}
    for key, boundary in expected.items():
        assert boundary <= found[key] < boundary + 1.0, key
    found = peer.pulse_point(0, {})
    for key, boundary in (("clock_high_1", 152.4), ("clock_low_1", 69.1), ("clear_clock_low", 183.9)):
        assert boundary <= found[key] < boundary + 1.0, key


def test_a_point_inside_the_grid_starts_from_its_neighbours(plan, ideal):
    results = {}
    for point in ((0, 0), (0, 1), (1, 0)):
        results[f"rdffr_x1/constraints{point[0]}{point[1]}"] = plan.constraint_point(point, results)
    cold = len(ideal)
    found = plan.constraint_point((1, 1), results)
    # the ideal flop's boundaries do not move with the slews, so the guess is exact and the
    # search only has to bracket it with its first step and halve that twice
    assert len(ideal) - cold <= 4
    assert -3.1 <= found["setup_rise"] < -2.1


def test_pulse_searches_keep_the_widest_side_state(plan, ideal):
    found = plan.pulse_point(0, {})
    for key, boundary in (("clock_high_1", 152.4), ("clock_low_1", 69.1), ("clear_clock_low", 183.9)):
        assert boundary <= found[key] < boundary + 1.0, key
    assert found["clock_high_0"] >= 109.6 and found["clock_high_0"] < found["clock_high_1"]


@pytest.mark.parametrize("garble, message", [({"e0": math.nan}, "Q: ends at nan"),
                                             ({"s0": 1.5 * VDD}, "storage node: ends at 1.8"),
                                             ({"b0": 0.6}, "Q starts at 0.600 V")])
def test_a_probe_with_an_impossible_q_fails(plan, monkeypatch, garble, message):
    monkeypatch.setattr(plan, "run", lambda run: ideal_run(run, garble=garble))
    with pytest.raises(SequentialError, match=message):
        plan.constraint_point((0, 0), {})


def test_a_storage_node_left_between_the_rails_fails_the_probe(plan, monkeypatch):
    # Q at the rail but the storage node floating, as a pulse that ends inside the latch's
    # delayed feedback leaves it, is not a pass
    floating = {}

    def fake(run):
        measured = ideal_run(run)
        for name in list(measured):
            if name.startswith("s"):
                floating[name] = measured[name] = 0.5 * VDD
        return measured

    monkeypatch.setattr(plan, "run", fake)
    with pytest.raises(SequentialError, match="fails at every value up to"):
        plan.pulse_point(0, {})


def test_garbled_ngspice_output_fails(plan, tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\nprintf 'b0 = 1.2\\ne0 = 1.2e\\ns0 = 1.2\\nb1 = garbage\\n' > \"$3\"\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(spice.SpiceError, match="unreadable"):
        plan.constraint_point((0, 0), {})


# scheduling

def test_tasks_run_after_what_they_read():
    order = []

    def step(name):
        def function(results):
            order.append(name)
            return len(results)
        return function

    tasks = [Task("c", step("c"), ("a", "b")), Task("a", step("a")), Task("b", step("b"), ("a",))]
    results = sequential.run_tasks(tasks, 3)
    assert order == ["a", "b", "c"] and results == {"a": 0, "b": 1, "c": 2}


@pytest.mark.parametrize("tasks, message", [
    ([Task("a", lambda results: 1, ("b",)), Task("b", lambda results: 1, ("a",))], "wait for each other"),
    ([Task("a", lambda results: 1, ("z",))], "unknown"),
    ([Task("a", lambda results: 1), Task("a", lambda results: 2)], "share a name")])
def test_a_task_graph_that_can_not_run_is_refused(tasks, message):
    with pytest.raises(SequentialError, match=message):
        sequential.run_tasks(tasks, 2)


def test_a_failed_task_stops_the_run():
    def broken(results):
        raise SequentialError("broken")

    with pytest.raises(SequentialError, match="broken"):
        sequential.run_tasks([Task("a", broken), Task("b", lambda results: 1, ("a",))], 2)


# assembly from made-up measures

def made_up(run, plan):
    """Measures of the arcs, hidden-power and leakage decks: delays and slews of 100 ps, Q at the
    rail it should reach, charges and energies of a few femto units."""
    found = {}
    for name in run.measures:
        kind = name[0]
        if kind in "ds":
            found[name] = 100e-12
        elif kind == "c":
            found[name] = 1e-15
        elif kind == "q":
            found[name] = 0.0
        elif kind in "el":
            found[name] = -1e-9 if kind == "l" else -1e-15
        elif kind == "v":
            found[name] = 0.0
    return found


def arc_figures(case, index, load):
    """Made-up delay and transition (s) of an output arc: the clear with the clock low is the
    slowest case."""
    return (200e-12 if case == "clear_clock_low" else 150e-12) + load * 1e-9, 100e-12


def made_up_results(plan, figures=arc_figures, clear_high=False):
    name = plan.spec.name
    results = {}
    leakage = plan.leakage()
    results[f"{name}/leakage"] = {measure: (VDD if state["Q"] else 0.0) if measure.startswith("v") else -1e-9
                                  for measure, state in zip(leakage.measures, states_of(plan, leakage))}
    walk = plan.hidden_walk()
    for index in range(len(SLEWS)):
        run = plan.hidden(index)
        found = made_up(run, plan)
        for number, (pin, _, _, after) in enumerate(walk):
            found[f"v{number}"] = VDD if after["Q"] else 0.0
            found[f"q{number}"] = (-1 if after[pin] else 1) * 3e-15 * VDD
        results[f"{name}/hidden{index}"] = found
        for group, label in enumerate(("light", "heavy")):
            decks = [("arcs", None)]
            if clear_high and index not in sequential.CLEAR_HIGH_SLEWS:
                decks.append(("clear_high", ["clear_clock_high"]))
            for kind, cases in decks:
                run = plan.arcs(index, group, cases, kind)
                found = made_up(run, plan)
                copies, _ = plan.arc_copies(index, group, cases)
                events = plan.arc_events()
                for number, (case, load, _) in enumerate(copies):
                    found[f"v{number}"] = VDD if events[case][2]["Q"] else 0.0
                    found[f"d{number}"], found[f"s{number}"] = figures(case, index, load)
                results[f"{name}/{kind}{index}{label}"] = found
    for row in range(3):
        for column in range(3):
            results[f"{name}/constraints{row}{column}"] = {
                key: 10.0 * row - 5.0 * column + offset
                for offset, key in enumerate(sequential.CONSTRAINTS)}
    for index in range(3):
        results[f"{name}/pulses{index}"] = {key: 100.0 + 50 * index + offset
                                            for offset, key in enumerate(sequential.PULSES)}
    return results


@pytest.fixture
def assembled(plan):
    return plan, made_up_results(plan)


def states_of(plan, leakage):
    states = sequential.legal_states(plan.flop)
    return [states[int(re.match(r"[vl](\d+)", name)[1])] for name in leakage.measures]


def test_the_assembled_cell_carries_every_arc_check_and_attribute(assembled, tmp_path):
    plan, results = assembled
    cell = plan.assemble(results)
    assert (cell.flop.clocked_on, cell.flop.next_state, cell.flop.clear) == ("CLK", "D", "!RESET_B&RETN")
    assert cell.flop.power_down_function == "!VDD + VSS"
    pins = {pin.name: pin for pin in cell.pins}
    assert pins["CLK"].attributes == {"clock": True}
    assert pins["D"].attributes == {"nextstate_type": "data"}
    assert pins["RETN"].related_power_pin == "VDD" and pins["RETN"].capacitance
    assert pins["RETN"].attributes == {"retention_pin": ["save_restore", "1"]}
    timing = {(timing.related_pin, timing.timing_type): timing for pin in cell.pins for timing in pin.timing}
    assert sorted(timing) == sorted([
        ("CLK", "min_pulse_width"), ("CLK", "setup_rising"), ("CLK", "hold_rising"),
        ("CLK", "recovery_rising"), ("CLK", "removal_rising"), ("RESET_B", "min_pulse_width"),
        ("CLK", "rising_edge"), ("RESET_B", "clear"), ("RETN", "clear")])
    setup = timing[("CLK", "setup_rising")].tables["rise_constraint"]
    # rows are the data slew, columns the clock slew
    assert setup.values[2][0] == pytest.approx(0.020) and setup.values[0][2] == pytest.approx(-0.010)
    widths = timing[("CLK", "min_pulse_width")].tables
    assert widths["rise_constraint"].values == [[pytest.approx(0.101), pytest.approx(0.151), pytest.approx(0.201)]]
    assert widths["fall_constraint"].values[0][0] == pytest.approx(0.103)
    assert timing[("RESET_B", "min_pulse_width")].tables["fall_constraint"].values[0][0] == pytest.approx(0.105)
    assert timing[("RESET_B", "clear")].tables["cell_fall"].values[0][0] == pytest.approx(0.2 + LOADS[0])
    out = tmp_path / "orc_typ_1p20V_25C.lib"
    liberty.write(liberty.Library("orc_typ_1p20V_25C", VDD, 25, {"VDD": VDD, "VDDV": VDD, "VSS": 0.0}, [cell]), out)
    report = read_by_tools(out, ["rdffr_x1"])
    assert "Reg Clk to Q" in report and "setup" in report and "recovery" in report


def test_a_slower_clear_with_the_clock_high_fails_the_assembly(assembled):
    plan, results = assembled
    results["rdffr_x1/arcs6heavy"]["d3"] = 1e-9
    with pytest.raises(SequentialError, match="clear with the clock high takes"):
        plan.assemble(results)


def test_the_assembled_peer_has_no_retention_arc_or_attribute_and_no_q_n(peer, tmp_path):
    cell = peer.assemble(made_up_results(peer))
    assert (cell.flop.clocked_on, cell.flop.next_state, cell.flop.clear) == ("CLK", "D", "!RESET_B")
    assert cell.flop.power_down_function == ""
    assert [pin.name for pin in cell.pins] == ["CLK", "D", "RESET_B", "Q"]
    timing = sorted((timing.related_pin, timing.timing_type) for pin in cell.pins for timing in pin.timing)
    assert timing == sorted([
        ("CLK", "min_pulse_width"), ("CLK", "setup_rising"), ("CLK", "hold_rising"),
        ("CLK", "recovery_rising"), ("CLK", "removal_rising"), ("RESET_B", "min_pulse_width"),
        ("CLK", "rising_edge"), ("RESET_B", "clear")])
    assert [power.related_pin for power in cell.pins[3].power] == ["CLK", "RESET_B"]
    assert len(cell.leakage) == 12
    out = tmp_path / "orc_typ_1p20V_25C.lib"
    liberty.write(liberty.Library("orc_typ_1p20V_25C", VDD, 25, {"VDD": VDD, "VSS": 0.0}, [cell]), out)
    text = out.read_text()
    for word in ("Q_N", "RETN", "retention", "save_restore"):
        assert word not in text, word
    report = read_by_tools(out, ["sg13g2_dfrbp_1"])
    assert "Reg Clk to Q" in report and "setup" in report and "recovery" in report


# the clear with the clock high where it is the slower side state

def set_delay(plan, results, case, index, load, seconds):
    for group, label in enumerate(("light", "heavy")):
        for number, (found, at, _) in enumerate(plan.arc_copies(index, group)[0]):
            if (found, at) == (case, load):
                results[f"{plan.spec.name}/arcs{index}{label}"][f"d{number}"] = seconds


@pytest.mark.parametrize("index, at", [(0, 0), (len(SLEWS) - 1, len(LOADS) - 1)])
@pytest.mark.parametrize("margin, runs", [(-1e-15, False), (0.0, True), (1e-12, True)])
def test_the_clear_with_the_clock_high_runs_at_the_middle_slews_where_it_is_not_faster(
        peer, index, at, margin, runs):
    results = made_up_results(peer)
    load = peer.loads[at]
    set_delay(peer, results, "clear_clock_high", index, load,
              arc_figures("clear_clock_low", index, load)[0] + margin)
    ran = []
    peer.run = lambda run: ran.append(run) or {"ran": 1.0}
    found = peer.clear_high(3, 1, results)
    if not runs:
        assert found is None and not ran
        return
    assert found == {"ran": 1.0} and [run.name for run in ran] == ["sg13g2_dfrbp_1/clear_high3heavy"]
    lines = ran[0].deck.splitlines()
    assert len([line for line in lines if line.startswith("x")]) == len(LOADS) - sequential.LIGHT_LOADS
    for copy in range(len(LOADS) - sequential.LIGHT_LOADS):
        assert f"vs{copy}_clk k{copy}_clk 0 1.2" in lines
        assert f".ic v(x{copy}.net4)=1.2" in lines
        assert re.search(rf"^vs{copy}_reset_b k{copy}_reset_b 0 pwl\(", ran[0].deck, re.M)


def test_the_faster_clear_with_the_clock_high_adds_no_run_to_rdffr(assembled):
    plan, results = assembled
    plan.run = lambda run: pytest.fail(f"{run.name} ran")
    for index in range(1, len(SLEWS) - 1):
        for group in (0, 1):
            assert plan.clear_high(index, group, results) is None


@pytest.mark.parametrize("light", ["clear_clock_high", "clear_clock_low"])
def test_the_clear_arc_takes_the_slower_side_state_at_each_point(peer, light):
    # one side state is the slower at the light loads and the other at the heavy loads, and
    # each has its own transition, so the picked transition shows which state was picked
    def figures(case, index, load):
        if case not in ("clear_clock_low", "clear_clock_high"):
            return arc_figures(case, index, load)
        heavy = peer.loads.index(load) >= sequential.LIGHT_LOADS
        slower = (case == light) != heavy
        return (210e-12 if slower else 190e-12) + index * 1e-12, (130e-12 if case == "clear_clock_high" else 110e-12)

    cell = peer.assemble(made_up_results(peer, figures, clear_high=True))
    clear = [timing for timing in cell.pins[3].timing if timing.timing_type == "clear"][0]
    for index in range(len(SLEWS)):
        for column, load in enumerate(peer.loads):
            picked = light if column < sequential.LIGHT_LOADS else \
                ({"clear_clock_high", "clear_clock_low"} - {light}).pop()
            delay, transition = figures(picked, index, load)
            assert clear.tables["cell_fall"].values[index][column] == pytest.approx(delay * 1e9)
            assert clear.tables["fall_transition"].values[index][column] == pytest.approx(transition * 1e9)


def test_a_slower_clear_with_the_clock_high_missing_at_one_middle_slew_fails_the_assembly(peer):
    def figures(case, index, load):
        delay, transition = arc_figures(case, index, load)
        return delay + (100e-12 if case == "clear_clock_high" else 0.0), transition

    results = made_up_results(peer, figures, clear_high=True)
    peer.assemble(dict(results))
    del results["sg13g2_dfrbp_1/clear_high2heavy"]
    with pytest.raises(SequentialError, match="so it must be measured at every slew"):
        peer.assemble(results)


def test_a_library_without_a_flip_flop_has_no_constraint_templates():
    from test_liberty import sample_library

    assert "constraint_3x3" not in liberty.render(sample_library())
