"""The Qcrit search against stub circuits, the margin rule, the strike deck and one real strike."""

import math
import os
import random
import stat
from pathlib import Path

import pytest

from orc import qcrit, spice
from orc.qcrit import Qcrit, QcritError

ROOT = Path(__file__).resolve().parents[1]
CDL = ROOT / "cells" / "rdffr_x1" / "rdffr_x1.cdl"
LIMITS = ROOT / "signoff" / "cells.limits.toml"
RESOLUTION = qcrit.RESOLUTION_FC
TINY = 1e-6


def threshold(charge_fc):
    """A stub circuit that flips from CHARGE_FC on, and the charges it was struck with."""
    struck = []

    def strike(charge):
        struck.append(charge)
        return charge >= charge_fc

    strike.struck = struck
    return strike


def brackets(result, charge_fc):
    return result.held_fc < charge_fc <= result.flipped_fc and result.flipped_fc - result.held_fc <= RESOLUTION


# search

def test_never_flipping_is_a_lower_bound_after_512_fc():
    strike = threshold(math.inf)
    result = qcrit.search(strike)
    assert result.lower_bound and result.held_fc == 512 and result.flipped_fc is None
    assert result.high == math.inf and result.text() == ">= 512.000 (lower bound)"
    assert strike.struck == [0.0, 1, 2, 4, 8, 16, 32, 64, 128, 256, 512]


def test_flipping_at_0_fc_fails():
    with pytest.raises(QcritError, match="no charge"):
        qcrit.search(threshold(0.0))


def test_flipping_at_any_charge_above_0_fc_is_bracketed_below_the_resolution():
    result = qcrit.search(threshold(TINY))
    assert result.held_fc == 0 and 0 < result.flipped_fc <= RESOLUTION


@pytest.mark.parametrize("boundary", [1.0, 4.0, 512.0])
@pytest.mark.parametrize("side", [-TINY, TINY])
def test_threshold_either_side_of_a_doubling_step(boundary, side):
    charge = boundary + side
    result = qcrit.search(threshold(charge))
    if boundary == 512 and side > 0:
        assert result.lower_bound and result.held_fc == 512
    else:
        assert brackets(result, charge)


@pytest.mark.parametrize("boundary", [12.0, 14.0, 13.0 + 1 / 128])
@pytest.mark.parametrize("side", [-TINY, TINY])
def test_threshold_either_side_of_a_bisection_step(boundary, side):
    strike = threshold(boundary + side)
    result = qcrit.search(strike)
    assert boundary in strike.struck
    assert brackets(result, boundary + side)


def test_bisection_stops_at_the_resolution():
    strike = threshold(10.0)
    result = qcrit.search(strike)
    assert 0.005 < result.flipped_fc - result.held_fc <= RESOLUTION
    # 0 and 1 to 8 fC held, 16 flipped, then ten halvings of 8 fC
    assert result.runs == len(strike.struck) == 6 + 10


def test_widest_bracket_stays_within_the_run_count():
    strike = threshold(256 + TINY)
    result = qcrit.search(strike)
    assert brackets(result, 256 + TINY) and result.runs == qcrit.MAX_RUNS


@pytest.mark.parametrize("answer", ["garbage", None, 1, 0.0])
def test_a_strike_that_says_neither_flipped_nor_held_fails(answer):
    with pytest.raises(QcritError, match="not flipped or held"):
        qcrit.search(lambda charge: answer)


def test_a_failing_strike_stops_the_search():
    def strike(charge):
        if charge > 2:
            raise QcritError("ngspice output unreadable")
        return False

    with pytest.raises(QcritError, match="unreadable"):
        qcrit.search(strike)


# margin rule

def searched(charge_fc):
    return qcrit.search(threshold(charge_fc))


@pytest.mark.parametrize("delayed, conventional, passes", [
    (10.202, 10.003, False),   # true margin 0.199 fC
    (10.198, 9.900, True),     # 0.298, read at least 0.278
    (10.224, 10.003, True),    # 0.221, read at least 0.201
])
def test_margin_either_side_of_0_2_fc(delayed, conventional, passes):
    value = qcrit.margin(searched(delayed), searched(conventional))
    assert (value >= 0.2) == passes
    assert delayed - conventional - 2 * RESOLUTION <= value <= delayed - conventional


def test_margin_just_above_0_2_fc_never_reads_more():
    # a true 0.201 fC may read as less than 0.2 fC, never as more than 0.201 fC
    value = qcrit.margin(searched(10.204), searched(10.003))
    assert 0.181 <= value <= 0.201


def test_margin_never_exceeds_the_true_margin():
    generator = random.Random(8)
    for _ in range(200):
        conventional = generator.uniform(1, 40)
        delayed = conventional + generator.uniform(0.15, 0.25)
        assert qcrit.margin(searched(delayed), searched(conventional)) <= delayed - conventional


def test_margin_against_a_conventional_lower_bound_is_no_pass():
    assert qcrit.margin(searched(20.0), Qcrit(512.0, None, 11)) == -math.inf


def test_margin_of_a_delayed_lower_bound_uses_512_fc():
    assert qcrit.margin(Qcrit(512.0, None, 11), Qcrit(9.99, 10.0, 16)) == pytest.approx(502.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_margin_picks_the_least_in_either_order(order):
    pairs = {("LQ", 1): (Qcrit(10.5, 10.51, 16), Qcrit(10.0, 10.01, 16)),
             ("QB1", 0): (Qcrit(30.0, 30.01, 16), Qcrit(29.7, 29.71, 16))}
    pairs = dict(list(pairs.items())[::order])
    key, value = qcrit.worst_margin(pairs)
    assert key == ("QB1", 0) and value == pytest.approx(0.29)


def test_worst_margin_of_nothing_fails():
    with pytest.raises(QcritError):
        qcrit.worst_margin({})


def test_gain_takes_the_lower_end_over_the_upper_end():
    assert qcrit.gain_pct(Qcrit(11.0, 11.01, 16), Qcrit(9.99, 10.0, 16)) == pytest.approx(10.0)
    assert qcrit.gain_pct(Qcrit(9.99, 10.0, 16), Qcrit(11.0, 11.01, 16)) < 0
    assert qcrit.gain_pct(Qcrit(20.0, 20.01, 16), Qcrit(512.0, None, 11)) == -100


# strike deck

@pytest.fixture(scope="module")
def cell():
    return spice.read_subckt(CDL, "rdffr_x1")


@pytest.fixture(scope="module")
def corner():
    return spice.load_corner(LIMITS, "tt")


def test_nmos_strike_on_a_high_node(cell, corner):
    text = qcrit.deck(cell, corner, "LQ", 1, 9.0)
    amplitude = 9e-15 / 90e-12
    assert f"istrike LQ strike EXP(0 {spice.number(amplitude)} 2e-10 1e-11 2e-10 1e-10)" in text
    assert "vstrike strike VSS 0" in text
    assert ".ic v(LQ)=1.2 v(QB1)=0 v(DLY)=1.2 v(QB1D)=0 v(QB2)=0" in text
    assert "vvddv VDDV 0 0" in text and "vretn RETN 0 0" in text


def test_pmos_strike_on_a_low_node(cell, corner):
    text = qcrit.deck(cell, corner, "QB2", 1, 9.0)
    assert "istrike strike QB2 EXP(" in text and "vstrike VDD strike 0" in text
    text = qcrit.deck(cell, corner, "LQ", 0, 9.0)
    assert "istrike strike LQ EXP(" in text and ".ic v(LQ)=0 v(QB1)=1.2" in text


def test_enable_nodes_are_struck_at_their_own_level(cell, corner):
    for stored in (0, 1):
        assert "istrike strike PE EXP(" in qcrit.deck(cell, corner, "PE", stored, 1.0)
        assert "istrike strike CE EXP(" in qcrit.deck(cell, corner, "CE", stored, 1.0)
        assert "istrike PEB strike EXP(" in qcrit.deck(cell, corner, "PEB", stored, 1.0)


@pytest.mark.parametrize("node, stored, charge, message", [
    ("NOPE", 1, 1.0, "no node"), ("MN16S", 1, 1.0, "level in sleep unknown"),
    ("LQ", 2, 1.0, "not 0 or 1"), ("LQ", 1, -1.0, "charge"), ("LQ", 1, math.nan, "charge")])
def test_deck_refuses_what_it_cannot_strike(cell, corner, node, stored, charge, message):
    with pytest.raises(QcritError, match=message):
        qcrit.deck(cell, corner, node, stored, charge)


def test_deck_needs_the_cell_ports(corner):
    cell = spice.Subckt("other", ["A", "Y", "VDD", "VSS"], ".subckt other A Y VDD VSS\nXM1 Y A VSS VSS sg13_lv_nmos\n.ends")
    with pytest.raises(QcritError, match="ports"):
        qcrit.deck(cell, corner, "Y", 1, 1.0)


# judgement of one run

GOOD = {"lq_before": 1.2, "node_before": 1.2, "lq_after": 1.19, "charge": 5e-15}


@pytest.mark.parametrize("stored, after, flipped, unsettled", [
    (1, 1.19, False, False), (1, 0.97, False, False), (1, 0.95, True, True), (1, 0.61, True, True),
    (1, 0.01, True, False), (0, 0.23, False, False), (0, 0.25, True, True), (0, 1.19, True, False)])
def test_lq_after_the_strike(stored, after, flipped, unsettled):
    volts = 1.2 if stored else 0.0
    values = dict(GOOD, lq_before=volts, node_before=volts, lq_after=after)
    assert qcrit.judge(values, "LQ", stored, 1.2, 5.0) == (flipped, unsettled)


@pytest.mark.parametrize("key, value, message", [
    ("lq_before", 1.07, "before the strike"), ("charge", 5.1e-15, "injected"),
    ("charge", 0.0, "injected"), ("lq_after", math.nan, "after the strike")])
def test_a_run_that_did_not_do_what_it_says_fails(key, value, message):
    with pytest.raises(QcritError, match=message):
        qcrit.judge(dict(GOOD, **{key: value}), "LQ", 1, 1.2, 5.0)


def test_a_struck_node_away_from_its_level_fails():
    values = dict(GOOD, node_before=0.5)
    with pytest.raises(QcritError, match="QB2 at 0.500 V"):
        qcrit.judge(values, "QB2", 1, 1.2, 5.0)


def fake_ngspice(folder, log_text):
    """An ngspice on PATH that writes LOG_TEXT to its -o file, or no file when it is None."""
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "ngspice"
    body = "exit 0\n" if log_text is None else f"cat > \"$3\" <<'EOF'\n{log_text}\nEOF\n"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return str(folder) + os.pathsep + os.environ.get("PATH", "")


@pytest.mark.parametrize("log_text", [
    "lq_before = 1.2\nnode_before = garbage\nlq_after = 1.2\ncharge = 0",
    "lq_before = 1.2\nnode_before = 1.2\ncharge = 0",
    "Segmentation fault",
    None])
def test_garbled_or_missing_ngspice_output_fails_the_search(tmp_path, monkeypatch, cell, corner, log_text):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", log_text))
    runner = qcrit.StrikeRunner(cell, corner, "LQ", 1, tmp_path / "run")
    with pytest.raises(QcritError, match="measures"):
        qcrit.search(runner)


# second estimate

def test_lumped_node_without_restoring_current_needs_c_times_a_fifth_of_vdd():
    strike = qcrit.lumped_strike([0.0, 0.6, 1.2], [0.0, 0.0, 0.0], 5e-15, True, 1.2)
    result = qcrit.search(strike)
    assert result.held_fc < 1.2 + 0.02 and result.flipped_fc > 1.2 - 0.02


def test_lumped_node_with_restoring_current_needs_more():
    bare = qcrit.search(qcrit.lumped_strike([0.0, 1.2], [0.0, 0.0], 5e-15, False, 1.2))
    held = qcrit.search(qcrit.lumped_strike([0.0, 1.2], [0.0, -60e-6], 5e-15, False, 1.2))
    assert held.low > bare.high + 1.0


def test_lumped_node_refuses_bad_inputs():
    with pytest.raises(QcritError):
        qcrit.lumped_strike([0.0, 1.2], [0.0], 5e-15, True, 1.2)
    with pytest.raises(QcritError):
        qcrit.lumped_strike([0.0, 1.2], [0.0, 0.0], 0.0, True, 1.2)


# one real strike pair on a kept copy of the schematic, whose Qcrit of LQ is 29.12 fC at tt:
# 0.8 times that holds and 1.25 times flips, so a factor of 2 in the charge is caught

def test_real_strike_on_lq_holds_below_qcrit_and_flips_above(tmp_path, corner):
    cell = spice.read_subckt(ROOT / "tests" / "cases" / "char_rdffr_x1.cdl", "rdffr_x1")
    runner = qcrit.StrikeRunner(cell, corner, "LQ", 1, tmp_path / "strike")
    assert runner(0.8 * 29.12) is False
    assert runner(1.25 * 29.13) is True
