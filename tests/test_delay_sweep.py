"""The delay sweep's netlist copies, timing bench, bisection, second-estimate bar and page."""

from pathlib import Path

import pytest

from orc import delay_sweep, spice
from orc.delay_sweep import Point, Strikes, SweepError
from orc.qcrit import Qcrit

ROOT = Path(__file__).resolve().parents[1]
CDL = ROOT / "cells" / "rdffr_x1" / "rdffr_x1.cdl"
LIMITS = ROOT / "signoff" / "cells.limits.toml"
DELAY = ("MN20", "MP20", "MN21", "MP21")


@pytest.fixture(scope="module")
def text():
    return CDL.read_text()


@pytest.fixture(scope="module")
def corner():
    return spice.load_corner(LIMITS, "tt")


def device(text, name):
    return next(line for line in text.splitlines() if line.split()[:1] == [name])


# netlist copies

def test_length_is_set_on_the_four_delay_devices_only(text):
    changed = delay_sweep.with_length(text, 0.25)
    for name in DELAY:
        assert " l=0.25u " in device(changed, name)
    assert device(changed, "MN18") == device(text, "MN18")
    assert len(changed.splitlines()) == len(text.splitlines())


@pytest.mark.parametrize("length", [0.12, 10.5])
def test_length_out_of_range_fails(text, length):
    with pytest.raises(SweepError, match="out of range"):
        delay_sweep.with_length(text, length)


def test_missing_or_doubled_delay_device_fails(text):
    missing = "\n".join(line for line in text.splitlines() if line.split()[:1] != ["MP21"])
    with pytest.raises(SweepError, match="MP21"):
        delay_sweep.with_length(missing, 0.4)
    with pytest.raises(SweepError, match="MP21"):
        delay_sweep.without_delay(missing)
    doubled = text + device(text, "MN20") + "\n"
    with pytest.raises(SweepError, match="twice"):
        delay_sweep.with_length(doubled, 0.4)


def test_device_with_two_lengths_fails(text):
    twice = text.replace(device(text, "MN21"), device(text, "MN21") + " l=0.2u")
    with pytest.raises(SweepError, match="2 L parameters"):
        delay_sweep.with_length(twice, 0.4)


def test_no_delay_joins_qb1d_to_qb1(tmp_path, text):
    joined = delay_sweep.without_delay(text)
    for name in DELAY:
        assert not any(line.split()[:1] == [name] for line in joined.splitlines())
    assert device(joined, "MP22").split()[2] == "QB1" and device(joined, "MN23").split()[2] == "QB1"
    path = tmp_path / "rdffr_x1.cdl"
    path.write_text(joined)
    nets = delay_sweep.qcrit.nodes_of(spice.read_subckt(path, "rdffr_x1"))
    assert "QB1D" not in nets and "DLY" not in nets and "QB1" in nets


def test_conventional_stand_in_is_two_cross_coupled_inverters(tmp_path, text):
    latch = delay_sweep.conventional(text)
    for name in (*DELAY, "MN19", "MP19", "MP22", "MN23"):
        assert not any(line.split()[:1] == [name] for line in latch.splitlines())
    assert device(latch, "MN18").split()[1:3] == ["QB2", "LQ"] and device(latch, "MP18").split()[1:3] == ["QB2", "LQ"]
    assert device(latch, "MP23").split()[1:5] == ["MP23S", "QB2", "VDD", "VDD"]
    assert device(latch, "MN22").split()[1:5] == ["MN25S", "QB2", "VSS", "VSS"]
    assert device(latch, "MN24").split()[2] == "QB2" and device(latch, "MP24").split()[2] == "QB2"
    assert device(latch, "MP25") == device(text, "MP25")
    path = tmp_path / "rdffr_x1.cdl"
    path.write_text(latch)
    nets = delay_sweep.qcrit.nodes_of(spice.read_subckt(path, "rdffr_x1"))
    assert {"LQ", "QB2"} <= nets and not {"QB1", "QB1D", "DLY", "MP22S", "MN22S"} & nets


def test_conventional_stand_in_of_a_changed_stack_fails(text):
    with pytest.raises(SweepError, match="MP23: source"):
        delay_sweep.conventional(text.replace(device(text, "MP23"), "MP23 MP23S QB2 VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1"))
    with pytest.raises(SweepError, match="MN22"):
        delay_sweep.conventional(text.replace(device(text, "MN22") + "\n", ""))


def test_dly_left_connected_fails(text):
    extra = text.replace(".ENDS", "MN99 X DLY VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1\n.ENDS")
    with pytest.raises(SweepError, match="DLY"):
        delay_sweep.without_delay(extra)


# timing bench

def test_clock_has_its_50_percent_points_at_the_edges():
    ramp = delay_sweep.ramp_ns()
    assert ramp == pytest.approx(delay_sweep.SLEW_NS / 0.6)
    wave = delay_sweep.pwl(False, [1.0], 1.2)
    assert wave == f"pwl(0 0 {spice.number((1.0 - ramp / 2) * 1e-9)} 0 {spice.number((1.0 + ramp / 2) * 1e-9)} 1.2)"


def test_overlapping_edges_fail():
    with pytest.raises(SweepError, match="overlap"):
        delay_sweep.pwl(True, [1.0, 1.1], 1.2)


@pytest.fixture(scope="module")
def cell():
    return spice.read_subckt(CDL, "rdffr_x1")


def test_timing_deck_tests_setup_or_hold(cell, corner):
    with pytest.raises(SweepError, match="either"):
        delay_sweep.timing_deck(cell, corner, "rise")
    with pytest.raises(SweepError, match="either"):
        delay_sweep.timing_deck(cell, corner, "rise", setup_ns=0.1, hold_ns=0.1)


def test_data_edge_inside_the_first_clock_pulse_fails(cell, corner):
    with pytest.raises(SweepError, match="first clock pulse"):
        delay_sweep.timing_deck(cell, corner, "rise", setup_ns=delay_sweep.CLOCK_NS - 0.9)


def test_nominal_deck_measures_the_delay_only_where_there_is_one(tmp_path, cell, corner, text):
    deck, names = delay_sweep.timing_deck(cell, corner, "rise", setup_ns=0.5)
    assert names == ["q_before", "q_end", "clk_q", "qb1_qb1d"]
    assert "vvddv VDDV 0 1.2" in deck and "vretn RETN 0 1.2" in deck
    assert "trig v(QB1) val=0.6" in deck and "fall=1" in deck.split("trig v(QB1)")[1]
    path = tmp_path / "rdffr_x1.cdl"
    path.write_text(delay_sweep.without_delay(text))
    _, names = delay_sweep.timing_deck(spice.read_subckt(path, "rdffr_x1"), corner, "fall", hold_ns=0.0)
    assert names == ["q_before", "q_end", "clk_q"]


@pytest.mark.parametrize("edge, before, check, end, result", [
    ("rise", 0.0, 1.0, 1.2, True),
    ("rise", 0.0, 0.5, 1.2, False),     # too late at the pushout point
    ("rise", 0.0, 1.0, 0.0, False),     # captured the old value
    ("fall", 1.2, 0.2, 0.0, True),
    ("fall", 1.2, 0.7, 0.0, False),
])
def test_capture_judgement(edge, before, check, end, result):
    values = {"q_before": before, "q_check": check, "q_end": end}
    assert delay_sweep.captured(values, edge, 1.2, check=True) is result


def test_capture_after_a_first_edge_that_stored_nothing_fails():
    with pytest.raises(SweepError, match="before the measured clock edge"):
        delay_sweep.captured({"q_before": 1.2, "q_check": 1.2, "q_end": 1.2}, "rise", 1.2, check=True)


@pytest.mark.parametrize("end", [0.6, 1.2 * 0.89, 0.132])
def test_q_still_resolving_at_the_end_is_not_captured(end):
    assert delay_sweep.captured({"q_before": 0.0, "q_check": 1.2, "q_end": end}, "rise", 1.2, check=True) is False


@pytest.mark.parametrize("fail_end, pass_end", [(-0.3, 0.7), (0.7, -0.3)])
@pytest.mark.parametrize("edge", [0.0412, 0.0418, -0.0307])
def test_bisection_brackets_the_edge_to_1_ps_in_either_direction(fail_end, pass_end, edge):
    if fail_end < pass_end:
        def passes(value):
            return value >= edge
    else:
        def passes(value):
            return value <= edge
    found, failed = delay_sweep.bisect(passes, fail_end, pass_end)
    assert passes(found) and not passes(failed)
    assert abs(found - failed) <= delay_sweep.RESOLUTION_NS


def test_bisection_fails_when_an_end_is_wrong():
    with pytest.raises(SweepError, match="must pass"):
        delay_sweep.bisect(lambda value: False, -0.3, 0.7)
    with pytest.raises(SweepError, match="must fail"):
        delay_sweep.bisect(lambda value: True, -0.3, 0.7)


# second estimate and page

def check(estimate, search):
    return {"qcrit": Qcrit(estimate, estimate + 0.01, 16), "search": Qcrit(search, search + 0.01, 16)}


@pytest.mark.parametrize("estimate, fails", [(4.9, True), (5.1, False), (9.9, False), (10.1, True),
                                             (7.5 / 2, True), (7.5 * 2, True)])
def test_second_estimate_bar(estimate, fails):
    if fails:
        with pytest.raises(SweepError, match="ratio"):
            delay_sweep.judge_check(check(estimate, 10.0))
    else:
        delay_sweep.judge_check(check(estimate, 10.0))


def strikes(low, high=None):
    return Strikes(Qcrit(low, high if high is not None else low + 0.01, 16), [])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_gain_shows_the_worse_stored_value(order):
    found = {("LQ", 0): strikes(11.0), ("LQ", 1): strikes(10.5)}
    baseline = {("LQ", 0): strikes(9.99, 10.0), ("LQ", 1): strikes(9.99, 10.0)}
    found = {key: found[key] for key in [("LQ", stored) for stored in order]}
    assert delay_sweep.worst_gain(found, baseline) == "+5.0"


def test_gain_against_a_lower_bound_is_not_given():
    found = {("LQ", 0): strikes(11.0), ("LQ", 1): Strikes(Qcrit(512.0, None, 11), [])}
    assert delay_sweep.worst_gain(found, {("LQ", 0): strikes(10.0), ("LQ", 1): strikes(10.0)}) == "n/a"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_margin_shows_the_worse_stored_value(order):
    found = {("LQ", stored): strikes(value) for stored, value in zip(order, (11.0, 10.5))}
    stand_in = {("LQ", 0): strikes(10.29, 10.3), ("LQ", 1): strikes(10.29, 10.3)}
    assert delay_sweep.worst_lq_margin(found, stand_in) == "+0.20"


def test_margin_over_a_stand_in_that_never_flips_is_not_given():
    found = {("LQ", 0): strikes(11.0), ("LQ", 1): strikes(10.5)}
    stand_in = {("LQ", 0): strikes(10.0), ("LQ", 1): Strikes(Qcrit(512.0, None, 11), [])}
    assert delay_sweep.worst_lq_margin(found, stand_in) == "n/a"


def test_figure_text_marks_bounds_and_unsettled_runs():
    assert delay_sweep.fc(Strikes(Qcrit(512.0, None, 11), [])) == ">= 512"
    assert delay_sweep.fc(Strikes(Qcrit(10.3125, 10.3203, 16), [(10.3203, 0.59)])) == "10.31 *"


def test_hand_written_section_is_kept(tmp_path):
    page = tmp_path / "sweep.md"
    assert delay_sweep.kept_section(page) == ""
    page.write_text("# title\n\ntable\n\n## Choice of the delay\n\nWe pick 1 um.\n")
    assert delay_sweep.kept_section(page) == "## Choice of the delay\n\nWe pick 1 um.\n"
    page.write_text("# title\n\ntable\n")
    assert delay_sweep.kept_section(page) == ""


def test_every_point_has_its_own_label():
    points = [Point(length) for length in delay_sweep.LENGTHS_UM] + [delay_sweep.NO_DELAY, delay_sweep.CONVENTIONAL]
    assert len({point.label for point in points}) == len(points)
    assert delay_sweep.NO_DELAY.name == "no delay stage" and Point(0.4).label == "L0.4"


def fake_run(corner):
    points = [Point(0.4), delay_sweep.NO_DELAY, delay_sweep.CONVENTIONAL]
    figures = {Point(0.4): (21.57, 20.45), delay_sweep.NO_DELAY: (16.62, 18.2), delay_sweep.CONVENTIONAL: (15.34, 17.2)}
    results = {}
    for point in points:
        one, zero = figures[point]
        results[(corner.name, point, "qcrit", "LQ", 1)] = Strikes(Qcrit(one, one + 0.0078, 18), [(one + 0.01, 0.85)])
        results[(corner.name, point, "qcrit", "LQ", 0)] = strikes(zero)
        results[(corner.name, point, "qcrit", "QB2", 0)] = Strikes(Qcrit(512.0, None, 11), [])
        results[(corner.name, point, "qcrit", "QB2", 1)] = Strikes(Qcrit(512.0, None, 11), [])
        timed = {"clk_q_rise": 0.64, "clk_q_fall": 0.633, "setup_rise": 0.031, "setup_fall": 0.046,
                 "hold_rise": -0.031, "hold_fall": 0.012, "runs": 50}
        if point.length_um:
            timed.update(delay_rise=0.317, delay_fall=0.337)
        results[(corner.name, point, "timing")] = timed
    results[(corner.name, delay_sweep.NO_DELAY, "trip")] = {"QB1": 0.528, "QB2": 0.423, "runs": 1}
    return {"corners": [corner], "points": points, "results": results, "check": None, "seconds": 60.0,
            "runs": 300, "jobs": 3}


def test_page_lists_every_figure_and_keeps_the_hand_written_part():
    corner = spice.load_corner(LIMITS, "ss")
    text = delay_sweep.page(fake_run(corner), "python3 -m orc.delay_sweep --jobs 3 --out x.md",
                            "## Choice of the delay\n\nWe pick 0.4 um.\n")
    assert "| ss | L = 0.4 um | 317 | 337 | 20.45 | 21.57 * | +12.3 | +3.24 | >= 512 | >= 512 |" in text
    assert "| ss | no delay stage | joined | joined | 18.20 | 16.62 * | baseline |" in text
    assert "| ss | conventional stand-in | none | none | 17.20 | 15.34 * | -7.7 | stand-in |" in text
    assert "| ss | L = 0.4 um | QB2 | 0 |" in text and "| ss | conventional stand-in | QB2 | 1 |" in text
    assert "| ss | L = 0.4 um | LQ | 1 | 1 | 21.580 to 21.580 | 0.850 to 0.850 |" in text
    assert "| ss | L = 0.4 um | 640 | 633 | 31 | 46 | -31 | 12 |" in text
    assert "puts QB1 and QB2 at VDD / 2 at 0.528 V and 0.423 V at ss. While" in text
    assert "## Second estimate" not in text
    assert text.endswith("## Choice of the delay\n\nWe pick 0.4 um.\n")
