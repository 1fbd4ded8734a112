"""The second simulation of the kit comparison: its judgement, its deck and one real transient."""

import shutil
from pathlib import Path

import pytest

from orc import compare, crosscheck
from orc.characterise import CellSpec, load_cell
from orc.spice import load_corner, number, read_subckt

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"
LIB = CASES / "compare_typ.lib"
LIMITS = ROOT / "signoff" / "cells.limits.toml"
TOLERANCE = crosscheck.TOLERANCE
SOURCES = {"our_lib": LIB, "peer_lib": LIB, "kit_lib": LIB, "our_lef": CASES / "compare_cells.lef"}


# judgement

@pytest.mark.parametrize("share, holds", [(1 + TOLERANCE * 0.98, True), (1 + TOLERANCE * 1.02, False),
                                          (1 - TOLERANCE * 0.98, True), (1 - TOLERANCE * 1.02, False)])
def test_ratio_at_the_tolerance(share, holds):
    tabled = {"rise": (1.78, 1.0), "fall": (0.96, 1.0)}
    simulated = {"rise": (1.78 * share, 1.0), "fall": (0.96, 1.0)}
    assert (crosscheck.judge(simulated, tabled) == []) == holds


def test_swapped_edges_fail():
    tabled = {"rise": (1.78, 1.0), "fall": (0.96, 1.0)}
    simulated = {"rise": (0.96, 1.0), "fall": (1.78, 1.0)}
    problems = crosscheck.judge(simulated, tabled)
    assert len(problems) == 2 and problems[0].startswith("rise: simulated ratio 0.960, table ratio 1.780")


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_fails(factor):
    assert crosscheck.judge({"energy": (20.0 * factor, 16.0)}, {"energy": (20.0, 16.0)})


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan"), float("inf"), None])
def test_value_that_is_no_positive_number_fails(value):
    assert "not all positive numbers" in crosscheck.judge({"rise": (value, 1.0)}, {"rise": (1.0, 1.0)})[0]


def test_figures_missing_from_either_side_fail():
    assert "differ" in crosscheck.judge({"rise": (1.0, 1.0)}, {"rise": (1.0, 1.0), "fall": (1.0, 1.0)})[0]


# the deck

def cells(*names):
    found = []
    for name, toml, netlist in names:
        found.append((load_cell(toml), read_subckt(netlist, name)))
    return found


ISO = ("iso_and_x1", ROOT / "cells" / "iso_and_x1" / "cell.toml", ROOT / "cells" / "iso_and_x1" / "iso_and_x1.cdl")
AND = ("sg13g2_and2_1", ROOT / "tech" / "peers" / "sg13g2_and2_1.toml", FIXTURES / "char_sg13g2_and2_1.spice")
BUF = ("sg13g2_buf_2", ROOT / "tech" / "peers" / "sg13g2_buf_2.toml", FIXTURES / "char_sg13g2_buf_2.spice")
POINT = compare.Point("largest load", 0.3, {"rise": 1.2, "fall": 0.9})


def test_side_inputs_sit_where_the_arc_passes():
    text, names = crosscheck.deck(cells(ISO, AND), load_corner(LIMITS, "tt"), POINT, [("A", "Y"), ("A", "X")])
    lines = text.splitlines()
    assert "vs0_iso c0_iso 0 0" in lines and "vs1_b c1_b 0 1.2" in lines
    assert "cl0 c0_load 0 3e-13" in lines and "cl1 c1_load 0 3e-13" in lines
    assert ".option num_threads=1" in lines
    assert "vi0 c0_a 0 pwl(0 0 5e-11 0 2.05e-09 1.2 " in text
    assert {"d0r", "d0f", "d1r", "d1f", "e0r_vddv", "e1f_vdd"} <= set(names)


def test_inverting_arc_measures_its_rise_from_the_falling_input():
    iso = cells(ISO)[0]
    text, _ = crosscheck.deck([iso, iso], load_corner(LIMITS, "tt"), POINT, [("ISO", "Y"), ("ISO", "Y")])
    rise = [line for line in text.splitlines() if line.startswith(".meas tran d0r ")][0]
    assert "fall=1 targ v(c0_y)" in rise and rise.endswith("rise=1")


def test_pair_of_other_senses_fails():
    with pytest.raises(crosscheck.CheckError, match="differ in the sense"):
        crosscheck.deck(cells(ISO, AND), load_corner(LIMITS, "tt"), POINT, [("ISO", "Y"), ("A", "X")])


def test_arc_with_two_side_states_fails():
    spec = CellSpec("xor_x1", {"VDD": "primary_power", "VSS": "primary_ground"},
                    [{"name": "A", "direction": "input", "power": "VDD"}, {"name": "B", "direction": "input", "power": "VDD"},
                     {"name": "X", "direction": "output", "power": "VDD", "function": "A ^ B"}], {}, 1.0)
    with pytest.raises(crosscheck.CheckError, match="2 side states of A to X"):
        crosscheck.instance(0, spec, None, "A", "X", 1.2)


def measures(**changes):
    values = {"d0r": 1e-10, "v0r": 1.19, "c0r": 3e-13, "e0r_vdd": -5e-13, "d0f": 9e-11, "v0f": 0.01, "c0f": -3e-13, "e0f_vdd": -1e-14}
    values.update(changes)
    return values


def test_figures_from_measures_by_hand():
    spec = load_cell(BUF[1])
    delays, energy = crosscheck.figures(measures(), 0, spec, 1.2)
    assert delays == pytest.approx({"rise": 0.1, "fall": 0.09})
    assert energy == pytest.approx((1.2 * 5e-13 + 1.2 * 1e-14 - 1.2 * 3e-13) * 1e15)


@pytest.mark.parametrize("changes, message", [({"v0r": 1.07}, "ends its rise window at 1.070 V"),
                                              ({"v0f": 0.13}, "ends its fall window at 0.130 V"),
                                              ({"d0f": -1e-12}, "output fall delay")])
def test_output_that_does_not_switch_fails(changes, message):
    with pytest.raises(crosscheck.CheckError, match=message):
        crosscheck.figures(measures(**changes), 0, load_cell(BUF[1]), 1.2)


def test_output_just_inside_its_rail_passes():
    crosscheck.figures(measures(v0r=1.2 * (1 - crosscheck.SETTLED) + 0.001), 0, load_cell(BUF[1]), 1.2)


# runs

def test_one_transient_of_a_kit_buffer_against_itself(tmp_path):
    """Both copies must agree exactly, and each lie near the kit's Liberty at that point."""
    corner = load_corner(LIMITS, "tt")
    point = compare.Point("fanout 4", 0.0234 * 2, {"rise": 0.0966, "fall": 0.0966})
    text, names = crosscheck.deck(cells(BUF, BUF), corner, point, [("A", "X"), ("A", "X")])
    measured = crosscheck.run_deck("test", tmp_path, "check", text, names)
    (ours, our_energy), (theirs, their_energy) = [crosscheck.figures(measured, copy, load_cell(BUF[1]), corner.vdd) for copy in (0, 1)]
    assert ours == theirs and our_energy == their_energy
    library = compare.Loaded()(compare.kit_liberty(compare.corners()["tt"]))
    cell = library.get("cell", "sg13g2_buf_2")
    for edge in compare.EDGES:
        assert ours[edge] == pytest.approx(compare.lookup(library, cell, "A", "X", f"cell_{edge}", 0.0966, 0.0468), rel=0.15)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(crosscheck.CheckError, match="netlist missing"):
        crosscheck.check("iso_and_x1", "tt", "largest load", folder=tmp_path, netlist=str(tmp_path / "{cell}.spice"), **SOURCES)


def test_garbled_netlist_fails(tmp_path):
    (tmp_path / "iso_and_x1.spice").write_text(".subckt iso_and_x1 A ISO Y VDDV VSS\n+++ ???\n?? bad\n.ends\n")
    with pytest.raises(crosscheck.CheckError, match="unreadable netlist line"):
        crosscheck.check("iso_and_x1", "tt", "largest load", folder=tmp_path, netlist=str(tmp_path / "{cell}.spice"), **SOURCES)


def test_unknown_point_fails(tmp_path):
    with pytest.raises(crosscheck.CheckError, match="no point 'fanout 3'"):
        crosscheck.check("iso_and_x1", "tt", "fanout 3", folder=tmp_path, **SOURCES)


def test_failed_command_leaves_no_record(tmp_path, capsys):
    out = tmp_path / "check.json"
    out.write_text("{}")
    assert crosscheck.main(["--corner", "nokit_corner", "--point", "fanout 4", "--out", str(out), "iso_and_x1"]) == 1
    assert not out.exists()
    assert "no [[corner]] named 'nokit_corner'" in capsys.readouterr().err


# flip-flops

RDFFR = ("rdffr_x1", ROOT / "cells" / "rdffr_x1" / "cell.toml", ROOT / "tests" / "cases" / "char_rdffr_x1.cdl")
DFRBP = ("sg13g2_dfrbp_1", ROOT / "tech" / "peers" / "sg13g2_dfrbp_1.toml", FIXTURES / "char_sg13g2_dfrbp_1.spice")
SAMPLE = ROOT / "tests" / "cases" / "char_rdffr_x1_tt.lib"
CLOCKED = compare.Point("largest load", 0.3, {"rise": 1.2, "fall": 0.9})


def clocked_text():
    return crosscheck.clocked_deck(cells(RDFFR, DFRBP), load_corner(LIMITS, "tt"), CLOCKED, [("CLK", "Q"), ("CLK", "Q")],
                                   [(), ("Q_N",)])


def test_clocked_deck_clears_then_clocks_a_one_and_a_zero():
    text, names = clocked_text()
    lines = text.splitlines()
    window = crosscheck.edge_window(1.2, 0.3, 1.0)[1]
    times, ramps = crosscheck.clocked_timeline(CLOCKED, window)
    assert times["first"] == 1.0 and times["clock_fall"] == pytest.approx(1.0 + window)
    assert times["data"] > times["clock_fall"] + ramps["fall"] and times["second"] > times["data"] + ramps["side"]
    assert "vs0_retn c0_retn 0 1.2" in lines
    assert [line for line in lines if line.startswith("vs1_reset_b ")][0].startswith("vs1_reset_b c1_reset_b 0 pwl(0 0 2e-10 0 ")
    assert [line for line in lines if line.startswith("vs1_d ")][0].startswith("vs1_d c1_d 0 pwl(0 1.2 ")
    assert "co1_q_n c1_q_n 0 1e-15" in lines and "cl1 c1_load 0 3e-13" in lines
    rise = [line for line in lines if line.startswith(".meas tran d1r ")][0]
    fall = [line for line in lines if line.startswith(".meas tran d1f ")][0]
    assert "trig v(c1_clk) val=0.6 td=1e-09 rise=1" in rise and rise.endswith("rise=1")
    assert f"trig v(c1_clk) val=0.6 td={number(times['second'] * 1e-9)} rise=1 targ v(c1_q)" in fall and fall.endswith("fall=1")
    assert {"e0r_vdd", "e0r_vddv", "e1f_vdd", "c1r"} <= set(names)


def test_left_out_port_without_a_load_fails():
    with pytest.raises(crosscheck.CheckError, match="netlist port Q_N is not in the cell description"):
        crosscheck.clocked_deck(cells(RDFFR, DFRBP), load_corner(LIMITS, "tt"), CLOCKED, [("CLK", "Q"), ("CLK", "Q")])


def test_flip_flop_without_a_clear_fails():
    spec, subckt = cells(DFRBP)[0]
    spec.sequential = {key: value for key, value in spec.sequential.items() if key != "clear"}
    with pytest.raises(crosscheck.CheckError, match="gives none"):
        crosscheck.clocked_instance(0, spec, subckt, "Q", *crosscheck.clocked_timeline(CLOCKED, 20.0), 0.3, 1.2, ("Q_N",))


@pytest.mark.parametrize("share, holds", [(1 + crosscheck.ABSOLUTE_TOLERANCE * 0.98, True), (1 + crosscheck.ABSOLUTE_TOLERANCE * 1.02, False),
                                          (1 - crosscheck.ABSOLUTE_TOLERANCE * 0.98, True), (1 - crosscheck.ABSOLUTE_TOLERANCE * 1.02, False),
                                          (2.0, False), (0.5, False)])
def test_own_figure_at_the_tolerance(share, holds):
    assert (crosscheck.judge_values("rdffr_x1", {"rise": (1.43 * share, 1.43)}) == []) == holds


def test_own_figures_swapped_fail():
    """rise 1.43 and fall 1.25 ns, 14 % apart, as rdffr_x1 at 0.3 pF."""
    problems = crosscheck.judge_values("rdffr_x1", {"rise": (1.25, 1.43), "fall": (1.43, 1.25)})
    assert len(problems) == 2 and problems[0].startswith("rdffr_x1 rise: simulated 1.25, table 1.43")


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan"), None])
def test_own_figure_that_is_no_positive_number_fails(value):
    assert "not both positive numbers" in crosscheck.judge_values("rdffr_x1", {"energy": (value, 80.0)})[0]


def test_one_transient_of_both_flip_flops(tmp_path):
    """rdffr_x1 against the Liberty the characteriser made from the same netlist, and sg13g2_dfrbp_1 against the kit's
    Liberty, which stands in for the bench until the kit cell is characterised on it. The kit's Liberty counts the energy
    that charges the load, 0.3 pF times (1.2 V) squared or 432 fJ, which our bench leaves out, so only that energy misses."""
    for cell, source in (("rdffr_x1", RDFFR[2]), ("sg13g2_dfrbp_1", DFRBP[2])):
        shutil.copy(source, tmp_path / f"{cell}.spice")
    kit = compare.kit_liberty(compare.corners()["tt"])
    record = crosscheck.check("rdffr_x1", "tt", "largest load", folder=tmp_path / "run", netlist=str(tmp_path / "{cell}.spice"),
                              our_lib=SAMPLE, peer_lib=kit, kit_lib=kit, our_lef=CASES / "compare_cells.lef")
    assert [problem.split(":")[0] for problem in record["problems"]] == ["energy", "sg13g2_dfrbp_1 energy"]
    ours = record["absolute"]["rdffr_x1"]
    for figure in ("rise", "fall", "energy"):
        assert ours[figure]["simulated"] == pytest.approx(ours[figure]["table"], rel=crosscheck.ABSOLUTE_TOLERANCE)
    peer = record["absolute"]["sg13g2_dfrbp_1"]["energy"]
    assert peer["simulated"] + 0.3 * 1.2 ** 2 * 1e3 == pytest.approx(peer["table"], rel=0.05)
