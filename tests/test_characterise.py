import math
import os
import re
import statistics
import subprocess
from pathlib import Path

import pytest

from orc import characterise, liberty, spice
from orc.characterise import Arc, CharacteriseError, Plan
from orc.liberty import LOADS, SLEWS
from orc.spice import SpiceError
from test_liberty import read_by_tools

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"
LIMITS = ROOT / "signoff" / "cells.limits.toml"
KIT_LEF = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
KIT_LIB = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
VDD = 1.2


def run_main(tmp_path, cells, netlist, cell_toml, lef, out=None, corner="tt", jobs=4):
    out = out or tmp_path / "out.lib"
    code = characterise.main([
        "--corner", corner, "--jobs", str(jobs), "--out", str(out), "--limits", str(LIMITS),
        "--cell-toml", cell_toml, "--netlist", netlist, "--lef", lef,
        "--work", str(tmp_path / "char"), *cells])
    return code, out


def rc_main(tmp_path, netlist=None, out=None):
    return run_main(tmp_path, ["char_rc_buf"],
                    netlist or str(CASES / "char_rc_buf" / "{cell}.spice"),
                    str(CASES / "char_rc_buf" / "cell.toml"),
                    str(CASES / "char_rc_buf" / "{cell}.lef"), out)


def cell_of(path, name):
    return liberty.parse(Path(path).read_text()).groups[0].find("cell", name)[0]


def tables(cell, pin, related, group="timing"):
    found = [item for item in cell.find("pin", pin)[0].find(group)
             if item.attributes["related_pin"] == related]
    assert len(found) == 1
    return {table.kind: liberty.table_values(table).values for table in found[0].groups}


# measures

def test_measures_are_read_from_a_good_log():
    text = (CASES / "char_logs" / "good.out").read_text()
    values = spice.parse_measures(text, ["d0r", "d0f", "q0r"])
    assert values["d0r"] == pytest.approx(1.932315e-10)
    assert values["q0r"] == pytest.approx(-1.27113e-13)


def test_a_failed_measure_is_an_error():
    text = (CASES / "char_logs" / "failed.out").read_text()
    with pytest.raises(SpiceError, match=r"1 failed \(d0f\)"):
        spice.parse_measures(text, ["d0r", "d0f", "q0r"])


def test_garbage_in_a_measure_is_an_error():
    text = (CASES / "char_logs" / "garbage.out").read_text()
    with pytest.raises(SpiceError, match=r"2 unreadable \(d0f, d0r\)"):
        spice.parse_measures(text, ["d0r", "d0f", "q0r"])


def test_a_missing_log_gives_missing_measures():
    with pytest.raises(SpiceError, match=r"1 missing \(d0r\)"):
        spice.parse_measures("", ["d0r"])


def test_ngspice_missing_from_path_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    run = spice.Run("probe", tmp_path / "probe", "* probe\n.end\n", ["x"])
    with pytest.raises(SpiceError, match="ngspice not found"):
        spice.run_one(run)


@pytest.mark.parametrize("message, retried", [
    ("doAnalyses: TRAN:  Timestep too small; time = 4.0236e-08", True),
    ("Error: unknown subckt: x0", False)])
def test_only_a_step_failure_gets_the_retry_deck(tmp_path, monkeypatch, message, retried):
    stems = []

    def fake_deck(name, folder, stem, text, measures):
        stems.append(stem)
        if stem == "deck":
            raise SpiceError(f"{name}: ngspice: {message}")
        return {"x": 1.0}

    monkeypatch.setattr(spice, "run_deck", fake_deck)
    run = spice.Run("probe", tmp_path, "* first\n.end\n", ["x"], retry="* second\n.end\n")
    if retried:
        assert spice.run_one(run) == {"x": 1.0}
        assert stems == ["deck", "retry"]
    else:
        with pytest.raises(SpiceError, match="unknown subckt"):
            spice.run_one(run)
        assert stems == ["deck"]


# netlists

@pytest.mark.parametrize("name, message", [
    ("missing", "netlist missing"),
    ("empty", "netlist empty"),
    ("garbled", "unreadable netlist line"),
    ("no_ends", "has no .ends"),
])
def test_bad_netlists_are_refused(name, message):
    with pytest.raises(SpiceError, match=message):
        spice.read_subckt(CASES / "char_bad" / f"{name}.spice", "char_rc_buf")


def test_cdl_mosfets_become_subcircuit_calls():
    subckt = spice.read_subckt(ROOT / "cells" / "iso_and_x1" / "iso_and_x1.cdl", "iso_and_x1")
    assert subckt.ports == ["A", "ISO", "Y", "VDDV", "VSS"]
    assert "XMN0 AN A VSS VSS sg13_lv_nmos" in subckt.text


# functions and arcs

def spec(function, inputs):
    pins = [{"name": name, "direction": "input", "power": "VDD"} for name in inputs]
    pins.append({"name": "Y", "direction": "output", "power": "VDD", "function": function})
    return characterise.CellSpec("probe", {"VDD": "primary_power", "VSS": "primary_ground"},
                                 pins, {}, 1.0)


def test_isolation_and_arcs_and_senses():
    arcs = characterise.combinational_arcs(spec("A & !ISO", ["A", "ISO"]))
    assert arcs == [Arc("Y", "A", (("ISO", False),), True),
                    Arc("Y", "ISO", (("A", True),), False)]


@pytest.mark.parametrize("function", ["(A*B)", "A B", "!(!A | B')"])
def test_function_forms(function):
    tree = characterise.parse_function(function)
    truth = [characterise.evaluate(tree, {"A": a, "B": b}) for a in (0, 1) for b in (0, 1)]
    expected = {"(A*B)": [0, 0, 0, 1], "A B": [0, 0, 0, 1], "!(!A | B')": [0, 0, 0, 1]}
    assert [int(value) for value in truth] == expected[function]


def test_exclusive_or_has_both_senses():
    arcs = characterise.combinational_arcs(spec("A ^ B", ["A", "B"]))
    senses = {(arc.input, arc.side, arc.positive) for arc in arcs}
    assert ("A", (("B", False),), True) in senses
    assert ("A", (("B", True),), False) in senses


@pytest.mark.parametrize("function", ["A &", "(A | B", "A # B", "A & C"])
def test_bad_functions_are_refused(function):
    with pytest.raises(CharacteriseError):
        characterise.combinational_arcs(spec(function, ["A", "B"]))


@pytest.mark.parametrize("order", [0, 1])
def test_slowest_side_state_in_either_order(order):
    fast = {"delay": [[1.0, 5.0]], "transition": [[0.1, 0.5]], "energy": [[10.0, 50.0]]}
    slow = {"delay": [[2.0, 4.0]], "transition": [[0.2, 0.4]], "energy": [[20.0, 40.0]]}
    candidates = [fast, slow] if order == 0 else [slow, fast]
    picked = characterise.slowest(candidates)
    assert picked == {"delay": [[2.0, 5.0]], "transition": [[0.2, 0.5]],
                      "energy": [[20.0, 50.0]]}


def test_an_input_outside_every_function_is_refused():
    cell = spec("A", ["A", "B"])
    subckt = spice.Subckt("probe", ["A", "B", "Y", "VDD", "VSS"], "")
    with pytest.raises(CharacteriseError, match=r"inputs \['B'\] reach no output"):
        Plan(cell, subckt, spice.Corner("tt", "tt", VDD, 25), Path("unused"), 1.0)


# limits on measured values

@pytest.fixture
def plan():
    cell = characterise.load_cell(CASES / "char_rc_buf" / "cell.toml")
    subckt = spice.read_subckt(CASES / "char_rc_buf" / "char_rc_buf.spice", "char_rc_buf")
    corner = spice.Corner("tt", "tt", VDD, 25)
    item = Plan(cell, subckt, corner, Path("unused"), 7.2576)
    item.quiet = {(False,): 0.0, (True,): 0.0}
    return item


def fake_run(**changes):
    run = {}
    for edge, level in (("r", VDD), ("f", 0.0)):
        run.update({f"d0{edge}": 50e-12, f"s0{edge}": 40e-12, f"q0{edge}": 0.0,
                    f"c0{edge}": 0.0, f"v0{edge}": level, f"e0{edge}_vdd": 0.0})
    run.update(changes)
    return run


@pytest.mark.parametrize("share, fails", [(0.009, False), (0.011, True)])
def test_output_must_settle_within_one_percent(plan, share, fails):
    run = fake_run(v0r=VDD * (1 - share))
    arc = plan.arcs[0]
    if fails:
        with pytest.raises(CharacteriseError, match="not 1.2 V"):
            plan.edges(run, 0, arc, 0.001, 1e-9)
    else:
        plan.edges(run, 0, arc, 0.001, 1e-9)


@pytest.mark.parametrize("key, value, fails", [
    ("d0f", 0.0, False), ("d0f", -1e-15, True), ("d0r", math.nan, True),
    ("s0r", 1e-15, False), ("s0r", 0.0, True)])
def test_negative_delay_and_empty_slew_are_refused(plan, key, value, fails):
    run = fake_run(**{key: value})
    if fails:
        with pytest.raises(CharacteriseError):
            plan.edges(run, 0, plan.arcs[0], 0.001, 1e-9)
    else:
        plan.edges(run, 0, plan.arcs[0], 0.001, 1e-9)


# hand calculations on an ideal RC buffer

def ramp_into_rc(ramp, tau, level):
    """Time at which a unit ramp of length RAMP through time constant TAU reaches LEVEL."""
    def response(time):
        if time <= ramp:
            return (time - tau * (1 - math.exp(-time / tau))) / ramp
        return 1 - tau / ramp * (math.exp(ramp / tau) - 1) * math.exp(-time / tau)

    low, high = 0.0, ramp + 40 * tau
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if response(middle) < level else (low, middle)
    return low


@pytest.fixture(scope="module")
def rc_library(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    code, out = rc_main(folder)
    assert code == 0
    return out


@pytest.mark.parametrize("row, column", [(1, 3), (6, 6)])
def test_rc_delay_and_slew_by_hand(rc_library, row, column):
    cell = cell_of(rc_library, "char_rc_buf")
    found = tables(cell, "X", "A")
    ramp = SLEWS[row] / 0.6
    tau = LOADS[column] * 1.0  # 1 kohm times pF, in ns
    delay = ramp_into_rc(ramp, tau, 0.5) - ramp / 2
    slew = ramp_into_rc(ramp, tau, 0.8) - ramp_into_rc(ramp, tau, 0.2)
    for kind, expected in (("cell_rise", delay), ("cell_fall", delay),
                           ("rise_transition", slew), ("fall_transition", slew)):
        assert found[kind][row][column] == pytest.approx(expected, rel=0.01, abs=0.0005), kind


def test_rc_input_capacitance_and_leakage_by_hand(rc_library):
    cell = cell_of(rc_library, "char_rc_buf")
    pin = cell.find("pin", "A")[0]
    assert float(pin.attributes["rise_capacitance"]) == pytest.approx(0.002, rel=0.02)
    assert float(pin.attributes["fall_capacitance"]) == pytest.approx(0.002, rel=0.02)
    leakage = {group.attributes["when"]: float(group.attributes["value"])
               for group in cell.find("leakage_power")}
    assert leakage == {"!A": pytest.approx(1.2e6, rel=0.005), "A": pytest.approx(1.2e6, rel=0.005)}
    assert float(cell.attributes["area"]) == pytest.approx(1.92 * 3.78)


def test_rc_energy_by_hand(rc_library):
    # The CCCS draws the load current from VDD both ways, so a rising output costs nothing
    # beyond the load's CV2 and a falling one returns CV2 to the supply.
    cell = cell_of(rc_library, "char_rc_buf")
    found = tables(cell, "X", "A", "internal_power")
    load_energy = LOADS[5] * VDD * VDD
    assert abs(found["rise_power"][3][5]) < 0.01 * load_energy
    assert found["fall_power"][3][5] == pytest.approx(-load_energy, rel=0.01)


def test_rc_library_reads_cleanly(rc_library):
    read_by_tools(rc_library, ["char_rc_buf"])


def test_rebuild_is_identical(tmp_path, rc_library):
    code, out = rc_main(tmp_path)
    assert code == 0
    assert out.read_text() == rc_library.read_text()


# failures write no Liberty

@pytest.mark.parametrize("name, message", [
    ("stuck", "failed (d0f"),
    ("garbled", "unreadable netlist line"),
    ("empty", "netlist empty"),
    ("missing", "netlist missing"),
    ("unknown_model", "ngspice: Error: unknown subckt"),
    ("wrong_ports", "netlist ports"),
])
def test_failures_write_no_liberty(tmp_path, capsys, name, message):
    out = tmp_path / "out.lib"
    out.write_text("stale\n")
    code, _ = rc_main(tmp_path, str(CASES / "char_bad" / f"{name}.spice"), out)
    assert code != 0
    assert not out.exists()
    assert not list(tmp_path.glob("*.part"))
    assert message in capsys.readouterr().err


# outputs that a description leaves out

PAIR = CASES / "char_rc_pair"


def pair_main(tmp_path, cell_toml=None, lef=None, out=None):
    return run_main(tmp_path, ["char_rc_pair"], str(PAIR / "{cell}.spice"),
                    str(cell_toml or PAIR / "cell.toml"), str(lef or PAIR / "{cell}.lef"), out,
                    jobs=2)


@pytest.fixture(scope="module")
def pair_library(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pair")
    code, out = pair_main(folder)
    assert code == 0
    return folder, out


def test_a_left_out_output_has_its_own_net_and_the_least_load_in_every_deck(pair_library):
    folder, _ = pair_library
    decks = sorted((folder / "char" / "tt" / "char_rc_pair").glob("*/deck.sp"))
    assert len(decks) == len(SLEWS) + 1
    for deck in decks:
        lines = deck.read_text().splitlines()
        copies = [line.split() for line in lines if line.startswith("x")]
        assert copies
        for words in copies:
            copy = words[0][1:]
            assert words[1:6] == [f"k{copy}_a", f"k{copy}_x", f"k{copy}_xb", f"k{copy}_vdd", "0"]
            assert f"co{copy}_xb k{copy}_xb 0 1e-15" in lines, deck
        assert not [line for line in lines if line.startswith(".meas") and "_xb" in line]


def test_a_left_out_output_gets_no_pin_and_no_arc(pair_library):
    _, out = pair_library
    cell = cell_of(out, "char_rc_pair")
    assert [pin.args[0] for pin in cell.find("pin")] == ["A", "X"]
    assert "XB" not in out.read_text()
    read_by_tools(out, ["char_rc_pair"])


def test_the_least_load_on_a_left_out_output_by_hand(pair_library):
    # XB's CCCS draws XB's current from VDD, and only X's own load is taken off the arc's
    # energy, so a rising edge costs 1 fF on XB times VDD squared and a falling edge returns
    # the charge of both loads.
    _, out = pair_library
    found = tables(cell_of(out, "char_rc_pair"), "X", "A", "internal_power")
    for row, column in ((0, 0), (3, 5)):
        assert found["rise_power"][row][column] == pytest.approx(LOADS[0] * VDD * VDD, rel=0.02)
        assert found["fall_power"][row][column] == pytest.approx(
            -(LOADS[column] + LOADS[0]) * VDD * VDD, rel=0.01)


def test_a_left_out_output_leaves_the_described_arc_alone(pair_library, rc_library):
    _, out = pair_library
    pair = tables(cell_of(out, "char_rc_pair"), "X", "A")
    single = tables(cell_of(rc_library, "char_rc_buf"), "X", "A")
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert pair[kind] == single[kind], kind


@pytest.mark.parametrize("text, message", [
    ("", "netlist ports ['a', 'vdd', 'vss', 'x', 'xb'] differ from the cell description's"),
    ('left_out = ["XB"]', "left_out must be a table of port = reason"),
    ('left_out = { XB = " " }', "left_out gives XB no reason"),
    ("left_out = { XB = 1 }", "left_out gives XB no reason"),
    ('left_out = { XB = "x", X = "y" }', "X is both described and left out"),
    ('left_out = { XC = "x" }', "and left_out ['XC']"),
    ('left_out = { XB = "x", XC = "y" }', "and left_out ['XB', 'XC']"),
])
def test_a_missing_or_garbled_left_out_fails(tmp_path, capsys, text, message):
    description = tmp_path / "cell.toml"
    original = (PAIR / "cell.toml").read_text()
    assert original.count("\nleft_out = ") == 1
    description.write_text(re.sub(r"\nleft_out = .*\n", f"\n{text}\n", original))
    out = tmp_path / "out.lib"
    code, _ = pair_main(tmp_path, description, out=out)
    assert code != 0
    assert not out.exists()
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("change, message", [
    (("PIN XB\n    DIRECTION OUTPUT", "PIN XB\n    DIRECTION INPUT"), "gives as INPUT, not OUTPUT"),
    (("PIN XB\n    DIRECTION OUTPUT", "PIN XB\n    DIRECTION INOUT"), "gives as INOUT, not OUTPUT"),
    (("  PIN XB\n    DIRECTION OUTPUT ;\n  END XB\n", ""), "char_rc_pair.lef does not have"),
    (("PIN XB\n    DIRECTION OUTPUT ;\n", "PIN XB\n"), "pin XB of MACRO char_rc_pair has no DIRECTION"),
])
def test_only_an_output_can_be_left_out(tmp_path, capsys, change, message):
    lef = tmp_path / "char_rc_pair.lef"
    text = (PAIR / "char_rc_pair.lef").read_text()
    assert change[0] in text
    lef.write_text(text.replace(*change))
    out = tmp_path / "out.lib"
    code, _ = pair_main(tmp_path, lef=lef, out=out)
    assert code != 0
    assert not out.exists()
    assert message in capsys.readouterr().err


# kit cells: against the kit's Liberty and second simulations

@pytest.fixture(scope="module")
def kit_library(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kit")
    code, out = run_main(folder, ["sg13g2_buf_2", "sg13g2_and2_1"],
                         str(FIXTURES / "char_{cell}.spice"),
                         str(CASES / "char_{cell}" / "cell.toml"), KIT_LEF)
    assert code == 0
    return out


@pytest.mark.parametrize("cell_name, pins", [("sg13g2_buf_2", ["A"]),
                                             ("sg13g2_and2_1", ["A", "B"])])
def test_kit_cells_near_the_kit_liberty(kit_library, cell_name, pins):
    ours = cell_of(kit_library, cell_name)
    kit = cell_of(os.path.expandvars(KIT_LIB), cell_name)
    output = ours.find("pin", "X")[0].attributes["function"]
    assert output
    for pin in pins:
        our_tables, kit_tables = tables(ours, "X", pin), tables(kit, "X", pin)
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            ratios = [mine / theirs for mine_row, kit_row in zip(our_tables[kind], kit_tables[kind])
                      for mine, theirs in zip(mine_row, kit_row)]
            assert 0.85 < min(ratios) and max(ratios) < 1.15, (pin, kind)
            assert statistics.median(ratios) == pytest.approx(1.0, abs=0.05), (pin, kind)

        energy = [tables(item, "X", pin, "internal_power") for item in (ours, kit)]
        sums = [[rise + fall for rise, fall in zip(energy_rows["rise_power"][3],
                                                  energy_rows["fall_power"][3])]
                for energy_rows in energy]
        for mine, theirs in zip(*sums):
            assert mine == pytest.approx(theirs, rel=0.2)

        for edge in ("rise", "fall"):
            mine = float(ours.find("pin", pin)[0].attributes[f"{edge}_capacitance"])
            theirs = float(kit.find("pin", pin)[0].attributes[f"{edge}_capacitance"])
            assert mine == pytest.approx(theirs, rel=0.2)

    mine = float(ours.attributes["cell_leakage_power"])
    theirs = float(kit.attributes["cell_leakage_power"])
    assert mine == pytest.approx(theirs, rel=0.25)


def single_run(tmp_path, body, control):
    """Runs one hand-written deck with a single sg13g2_buf_2 and returns its printed values."""
    kit = spice.pdk_root()
    deck = "\n".join([
        "* sg13g2_buf_2 second simulation",
        f'.lib "{kit / spice.MODEL_LIB}" mos_tt',
        f'.include "{FIXTURES / "char_sg13g2_buf_2.spice"}"',
        f".option {spice.OPTIONS}",
        ".temp 25",
        "vdd vdd 0 1.2",
        "x1 x a vdd 0 sg13g2_buf_2",
        *body, ".control", *control, ".endc", ".end", ""])
    (tmp_path / ".spiceinit").write_text(spice.spiceinit_text())
    (tmp_path / "check.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True,
                          text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stdout + done.stderr
    values = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if len(words) >= 3 and words[1] == "=":
            values[words[0]] = float(words[2])
    return values


def test_kit_leakage_against_an_operating_point(tmp_path, kit_library):
    # Liberty's leakage counts what every source gives, the input's gate current too
    values = single_run(tmp_path, ["va a 0 1.2", "cx x 0 1f"], ["op", "print i(vdd) i(va)"])
    expected = -(values["i(vdd)"] + values["i(va)"]) * VDD * 1e12
    cell = cell_of(kit_library, "sg13g2_buf_2")
    leakage = {group.attributes["when"]: float(group.attributes["value"])
               for group in cell.find("leakage_power")}
    assert leakage["A"] == pytest.approx(expected, rel=0.02)
    assert leakage["!A"] != pytest.approx(expected, rel=0.02)


def test_kit_input_capacitance_against_a_second_transient(tmp_path, kit_library):
    ramp = SLEWS[2] / 0.6
    body = [f"va a 0 pwl(0 0 1n 0 {1 + ramp}n 1.2 21n 1.2 {21 + ramp}n 0)", "cx x 0 0.1296p"]
    control = ["tran 1p 41n 0 100p", "meas tran rise integ i(va) from=1n to=21n",
               "meas tran fall integ i(va) from=21n to=41n"]
    values = single_run(tmp_path, body, control)
    pin = cell_of(kit_library, "sg13g2_buf_2").find("pin", "A")[0]
    assert float(pin.attributes["rise_capacitance"]) == pytest.approx(
        -values["rise"] / VDD * 1e12, rel=0.02)
    assert float(pin.attributes["fall_capacitance"]) == pytest.approx(
        values["fall"] / VDD * 1e12, rel=0.02)


def test_kit_library_reads_cleanly(kit_library):
    read_by_tools(kit_library, ["sg13g2_buf_2", "sg13g2_and2_1"])


# Release 1 cells from their schematics

@pytest.fixture(scope="module")
def release_library(tmp_path_factory):
    folder = tmp_path_factory.mktemp("release")
    code, out = run_main(folder, ["aon_buf_x2", "iso_and_x1"],
                         str(ROOT / "cells" / "{cell}" / "{cell}.cdl"),
                         str(ROOT / "cells" / "{cell}" / "cell.toml"),
                         str(CASES / "char_release1.lef"))
    assert code == 0
    return out


def test_release_cells_carry_supplies_and_attributes(release_library):
    aon = cell_of(release_library, "aon_buf_x2")
    assert aon.attributes["always_on"] == "true"
    assert {pin.args[0]: pin.attributes["pg_type"] for pin in aon.find("pg_pin")} == {
        "VDD": "backup_power", "VDDV": "primary_power", "VSS": "primary_ground"}
    for name in ("A", "X"):
        assert aon.find("pin", name)[0].attributes["related_power_pin"] == "VDD"
    power = aon.find("pin", "X")[0].find("internal_power")[0]
    assert power.attributes["related_pg_pin"] == "VDD"
    assert aon.find("pin", "X")[0].attributes["power_down_function"] == "!VDD + VSS"
    assert "power_down_function" not in aon.find("pin", "A")[0].attributes

    iso = cell_of(release_library, "iso_and_x1")
    assert iso.attributes["is_isolation_cell"] == "true"
    assert iso.find("pin", "ISO")[0].attributes["isolation_cell_enable_pin"] == "true"
    assert iso.find("pin", "A")[0].attributes["isolation_cell_data_pin"] == "true"
    senses = {timing.attributes["related_pin"]: timing.attributes["timing_sense"]
              for timing in iso.find("pin", "Y")[0].find("timing")}
    assert senses == {"A": "positive_unate", "ISO": "negative_unate"}
    assert iso.find("pin", "Y")[0].attributes["power_down_function"] == "!VDDV + VSS"
    assert float(iso.attributes["area"]) == pytest.approx(2.88 * 3.78)

    top = liberty.parse(release_library.read_text()).groups[0]
    assert top.args == ["orc_typ_1p20V_25C"]
    assert float(top.find("cell", "aon_buf_x2")[0].find("pin", "X")[0]
                 .attributes["max_capacitance"]) == pytest.approx(0.6)


def test_release_library_reads_cleanly(release_library):
    read_by_tools(release_library, ["aon_buf_x2", "iso_and_x1"])
