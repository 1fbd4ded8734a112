"""The second simulation of rdffr_x1's constraints and pulse widths: its judgement, its choice of
point, and real transients against tables that are right, halved or swapped."""

from pathlib import Path

import pytest

from orc import liberty, seqcheck
from orc.liberty import CONSTRAINT_SLEWS
from orc.seqcheck import CheckError

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "rdffr_x1"


# judgement

def outcomes(works, disturbed, initial=True):
    return [("works 3 ps past", None, True, initial, works), ("disturbed 4 ps short", None, False, initial, disturbed)]


@pytest.mark.parametrize("works, disturbed, problem", [
    (True, False, None), (False, False, "fails 3 ps past"), (True, True, "still works 4 ps short")])
def test_each_side_of_the_value_is_judged(works, disturbed, problem):
    problems = seqcheck.judge("setup_rise", outcomes(works, disturbed))
    assert problems == [] if problem is None else problem in problems[0]


def test_a_failure_far_above_the_value_is_named():
    found = outcomes(True, False) + [("works +25%", None, True, True, False)]
    assert seqcheck.judge("clock_high", found) == ["clock_high: fails 25% above the table value"]


def test_a_copy_out_of_its_state_is_a_problem_not_a_pass():
    assert "was not in its state" in seqcheck.judge("setup_rise", outcomes(True, False, initial=False))[0]


@pytest.mark.parametrize("order", [0, 1])
def test_a_pulse_needs_every_side_to_work_and_one_to_fail(order):
    sides = [("works 3 ps past", True, True, True, True), ("disturbed 30 ps short", True, False, True, False),
             ("works 3 ps past", False, True, True, True), ("disturbed 30 ps short", False, False, True, True)]
    assert seqcheck.judge("clock_high", sides[::1 if order else -1]) == []
    sides[2] = ("works 3 ps past", False, True, True, False)
    assert "storing 0" in seqcheck.judge("clock_high", sides[::1 if order else -1])[0]


@pytest.mark.parametrize("volts, level", [(1.09, True), (1.07, None), (0.13, None), (0.11, False), (float("nan"), None)])
def test_levels_are_within_ten_percent_of_a_rail(volts, level):
    assert seqcheck.level_of(volts, 1.2) == level


# choice of point

def grid(values):
    return liberty.Table(list(CONSTRAINT_SLEWS), list(CONSTRAINT_SLEWS), values)


def widths(values):
    return liberty.Table(list(CONSTRAINT_SLEWS), [], [values])


def found_tables(**changes):
    base = {name: grid([[0.05, 0.06, 0.07], [0.08, 0.09, 0.10], [0.11, 0.12, 0.13]]) for name in
            ("setup_rise", "hold_rise", "recovery")}
    base["removal"] = grid([[-0.05, -0.06, -0.07], [-0.08, -0.09, -0.10], [-0.11, -0.12, -0.13]])
    base["setup_fall"] = grid([[0.05, 0.06, 0.07], [0.08, 0.15, 0.10], [0.11, 0.12, 0.13]])
    base["hold_fall"] = grid([[0.05, 0.08, 0.07], [0.08, 0.09, 0.10], [0.11, 0.12, 0.13]])
    base["clock_high"] = widths([0.15, 0.27, 0.57])
    base["clock_low"] = widths([0.07, 0.20, 0.40])
    base["clear_low"] = widths([0.18, 0.30, 0.76])
    base.update(changes)
    return base


def test_each_pair_is_read_where_it_differs_most():
    chosen = seqcheck.points(found_tables())
    assert chosen["setup_fall"] == (CONSTRAINT_SLEWS[1], CONSTRAINT_SLEWS[1], 0.15)
    assert chosen["hold_rise"] == (CONSTRAINT_SLEWS[0], CONSTRAINT_SLEWS[1], 0.06)
    # only the fastest slew's pulses are longer than their ramps
    assert chosen["clock_low"] == (CONSTRAINT_SLEWS[0], None, 0.07)


@pytest.mark.parametrize("changes", [
    {"recovery": grid([[0.005] * 3] * 3), "removal": grid([[0.009] * 3] * 3)},
    {"hold_fall": grid([[0.05, 0.06, 0.07], [0.08, 0.09, 0.10], [0.11, 0.12, 0.13]])},
    {"clear_low": widths([0.009, 0.30, 0.40])}])
def test_a_point_too_close_to_catch_an_error_is_refused(changes):
    with pytest.raises(CheckError, match="would not be tight"):
        seqcheck.points(found_tables(**changes))


@pytest.mark.parametrize("point, margin", [((0.0186, 0.0186), 3.0), ((0.3294, 0.0186), 3.0),
                                           ((0.0186, 2.5074), 12.537)])
def test_the_margin_grows_with_the_slowest_ramp_and_still_catches_a_factor_of_two(point, margin):
    assert seqcheck.margin_ns(point) * 1000 == pytest.approx(margin, abs=0.001)
    # half the least value a point may carry lies outside the window of margin and bracket
    assert seqcheck.least_ns(point) / 2 > seqcheck.margin_ns(point) + seqcheck.BRACKET_PS / 1000
    assert seqcheck.PULSE_SHARE < 0.5


def test_a_pulse_must_fail_a_tenth_short_and_a_constraint_four_picoseconds_short():
    pulse = {label: value for label, value, side, _ in seqcheck.probes("clock_high", 0.3, (0.0186, None))}
    assert pulse["disturbed 30 ps short"] == pytest.approx(0.27)
    setup = {label: value for label, value, side, _ in seqcheck.probes("setup_rise", 0.3, (0.0186, 0.0186))}
    assert setup["disturbed 4 ps short"] == pytest.approx(0.296)
    assert setup["works +50%"] == pytest.approx(0.45) and setup["works 3 ps past"] == pytest.approx(0.303)


# real transients on the schematic, at tt

# Constraint and pulse tables of rdffr_x1 from orc.characterise on tests/cases/char_rdffr_x1.cdl at
# tt, in ns. That copy of the schematic is kept as it was, so the cell's own schematic may move on.
TT = {
    ("CLK", "min_pulse_width", "rise_constraint"): [[0.30125, 0.300159, 0.634187]],
    ("CLK", "min_pulse_width", "fall_constraint"): [[0.069375, 0.195666, 0.397086]],
    ("D", "setup_rising", "rise_constraint"): [[0.0025, -0.084441, -0.269529],
                                               [0.125681, 0.034622, -0.154312],
                                               [0.376405, 0.298501, 0.145567]],
    ("D", "setup_rising", "fall_constraint"): [[0.01625, -0.014019, -0.08227],
                                               [0.126354, 0.084966, 0.04187],
                                               [0.398582, 0.337349, 0.330253]],
    ("D", "hold_rising", "rise_constraint"): [[-0.001875, 0.085312, 0.270246],
                                              [-0.124809, -0.033622, 0.155312],
                                              [-0.375688, -0.297501, -0.144567]],
    ("D", "hold_rising", "fall_constraint"): [[-0.015625, 0.014891, 0.082987],
                                              [-0.125482, -0.083966, -0.04087],
                                              [-0.397865, -0.336349, -0.329253]],
    ("RESET_B", "recovery_rising", "rise_constraint"): [[-0.014375, -0.109409, -0.314412],
                                                        [0.058862, -0.035672, -0.239675],
                                                        [0.212257, 0.119723, -0.08378]],
    ("RESET_B", "removal_rising", "rise_constraint"): [[0.015, 0.110281, 0.315129],
                                                       [-0.05799, 0.036172, 0.240675],
                                                       [-0.21154, -0.118723, 0.08428]],
    ("RESET_B", "min_pulse_width", "fall_constraint"): [[0.458125, 0.5209, 0.915139]],
}


def write_tables(path, tables):
    pins = {}
    for (pin, kind, table_kind), values in tables.items():
        related = pin if kind == "min_pulse_width" else "CLK"
        index_2 = [] if kind == "min_pulse_width" else list(CONSTRAINT_SLEWS)
        timing = pins.setdefault(pin, {}).setdefault((related, kind), liberty.Timing(related, "", {}, timing_type=kind))
        timing.tables[table_kind] = liberty.Table(list(CONSTRAINT_SLEWS), index_2, values)
    cell_pins = [liberty.Pin(name, "input", "VDDV", "VSS", timing=list(found.values())) for name, found in pins.items()]
    flop = liberty.Flop("IQ", "IQN", "CLK", "D", "!RESET_B&RETN")
    cell = liberty.Cell("rdffr_x1", 100.0, {"VDD": "backup_power", "VDDV": "primary_power", "VSS": "primary_ground"},
                        cell_pins, [], {}, flop)
    liberty.write(liberty.Library("orc_typ_1p20V_25C", 1.2, 25, {"VDD": 1.2, "VDDV": 1.2, "VSS": 0.0}, [cell]), path)
    return path


def run_check(tmp_path, tables, only):
    lib = write_tables(tmp_path / "tt.lib", tables)
    return seqcheck.check("rdffr_x1", "tt", lib, root=ROOT, netlist="tests/cases/char_{cell}.cdl",
                          folder=tmp_path / "check", jobs=2, only=only)


def problems(record):
    return {item["figure"]: item["problems"] for item in record["figures"]}


def test_the_tables_hold_in_a_second_simulation(tmp_path):
    record = run_check(tmp_path, TT, None)
    assert problems(record) == {figure: [] for figure in seqcheck.FIGURES}, \
        "the tables no longer hold on the kept schematic"


def test_a_halved_setup_is_caught(tmp_path):
    tables = dict(TT)
    tables[("D", "setup_rising", "fall_constraint")] = [[value / 2 for value in row]
                                                        for row in TT[("D", "setup_rising", "fall_constraint")]]
    record = run_check(tmp_path, tables, ["setup_fall"])
    # halving moves the point where the pair differs most, so either side of the value may show it
    assert problems(record)["setup_fall"]


def test_swapped_hold_edges_are_caught(tmp_path):
    tables = dict(TT)
    rise, fall = ("D", "hold_rising", "rise_constraint"), ("D", "hold_rising", "fall_constraint")
    tables[rise], tables[fall] = TT[fall], TT[rise]
    record = run_check(tmp_path, tables, ["hold_rise", "hold_fall"])
    assert all(problems(record)[figure] for figure in ("hold_rise", "hold_fall"))


def test_doubled_clock_high_width_is_caught(tmp_path):
    tables = dict(TT)
    tables[("CLK", "min_pulse_width", "rise_constraint")] = [[2 * value for value in TT[("CLK", "min_pulse_width",
                                                                                         "rise_constraint")][0]]]
    record = run_check(tmp_path, tables, ["clock_high"])
    assert "still works" in problems(record)["clock_high"][0]


def test_a_missing_table_fails(tmp_path):
    tables = {key: value for key, value in TT.items() if key[1] != "removal_rising"}
    with pytest.raises(CheckError, match="0 removal_rising groups"):
        run_check(tmp_path, tables, ["recovery"])
