"""Icarus runs of the rdffr_x1 model, plain and with supply ports."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from orc import specify

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "cells" / "rdffr_x1" / "rdffr_x1.v"
LIB = ROOT / "tests" / "cases" / "model_seq_typ.lib"
INPUTS = ["CLK", "D", "RESET_B", "RETN"]
SUPPLIES = ["VDD", "VDDV", "VSS"]


def simulate(folder, rows, powered, model=MODEL, gspecify=False):
    """(Q after each row, warning lines). A row is {port: level}, applied together and held
    for 1 ns; ports left out keep their level. Inputs start low with RETN high, supplies on."""
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    ports = INPUTS + (SUPPLIES if powered else [])
    start = {"CLK": "0", "D": "0", "RESET_B": "0", "RETN": "1", "VDD": "1", "VDDV": "1", "VSS": "0"}
    lines = ["`timescale 1ns/1ps", "module bench;"]
    lines += [f"reg drive_{port} = 1'b{start[port]}; wire {port} = drive_{port};" for port in ports]
    lines.append("wire Q;")
    lines.append(f"rdffr_x1 dut ({', '.join(f'.{port}({port})' for port in ports + ['Q'])});")
    lines.append("initial begin")
    lines.append("#1;")
    for row in rows:
        lines += [f"drive_{port} = 1'b{level};" for port, level in row.items()]
        lines.append("#1 $display(\"LEVEL %b\", Q);")
    lines += ["$finish;", "end", "endmodule", ""]
    bench = folder / "bench.v"
    bench.write_text("\n".join(lines))
    flags = ["-DUSE_POWER_PINS"] if powered else []
    flags += ["-gspecify"] if gspecify else []
    subprocess.run(["iverilog", "-g2012", *flags, "-s", "bench", "-o", str(folder / "bench.vvp"), str(model), str(bench)],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(folder / "bench.vvp")], check=True, capture_output=True, text=True)
    levels = re.findall(r"^LEVEL (\S)$", done.stdout, re.M)
    assert len(levels) == len(rows), done.stdout
    return levels, re.findall(r"^WARNING: .*$", done.stdout, re.M)


CLEAR = {"RESET_B": "0"}
RELEASE = {"RESET_B": "1"}


def clock(data):
    return [{"D": data, "CLK": "0"}, {"CLK": "1"}]


# a flip-flop with clear

@pytest.mark.parametrize("powered", [False, True], ids=["plain", "powered"])
def test_rising_edges_store_data_and_the_clear_empties(tmp_path, powered):
    rows = [CLEAR, RELEASE, *clock("1"), *clock("0"), *clock("1"), {"D": "0"}, {"CLK": "0"}, CLEAR, RELEASE]
    levels, warnings = simulate(tmp_path, rows, powered)
    assert levels == ["0", "0", "0", "1", "1", "0", "0", "1", "1", "1", "0", "0"]
    assert warnings == []


@pytest.mark.parametrize("powered", [False, True], ids=["plain", "powered"])
def test_the_clear_wins_over_the_clock(tmp_path, powered):
    rows = [RELEASE, *clock("1"), {"CLK": "0", "RESET_B": "0"}, {"CLK": "1"}, {"RESET_B": "1"}, {"CLK": "0"}, {"CLK": "1"}]
    levels, _ = simulate(tmp_path, rows, powered)
    # the master was cleared while the clock was high, so the next rising edge stores D again
    assert levels == ["0", "0", "1", "0", "0", "0", "0", "1"]


# retention with supplies on

@pytest.mark.parametrize("powered", [False, True], ids=["plain", "powered"])
def test_retention_ignores_clock_and_clear_and_says_so(tmp_path, powered):
    rows = [RELEASE, *clock("1"), {"CLK": "0"}, {"RETN": "0"}, {"D": "0"}, {"CLK": "1"}, {"CLK": "0"}, CLEAR, RELEASE,
            {"RETN": "1"}]
    levels, warnings = simulate(tmp_path, rows, powered)
    assert levels == ["0", "0", "1", "1", "1", "1", "1", "1", "1", "1", "1"]
    assert len(warnings) == 4
    assert all("while RETN is low; the slave ignores it" in line for line in warnings)
    assert [re.search(r"(CLK|RESET_B) went to (\S)", line).groups() for line in warnings] == [
        ("CLK", "1"), ("CLK", "0"), ("RESET_B", "0"), ("RESET_B", "1")]


def test_a_clear_held_through_retention_acts_when_it_ends(tmp_path):
    rows = [RELEASE, *clock("1"), {"CLK": "0"}, {"RETN": "0"}, CLEAR, {"RETN": "1"}]
    levels, _ = simulate(tmp_path, rows, False)
    assert levels == ["0", "0", "1", "1", "1", "1", "0"]


# supplies

def sleep(retain_first):
    """Clock in a 1, then VDDV off with RETN low before or after it, then wake."""
    rows = [RELEASE, *clock("1"), {"CLK": "0"}]
    steps = [{"RETN": "0"}, {"VDDV": "0"}] if retain_first else [{"VDDV": "0"}, {"RETN": "0"}]
    return rows + steps + [{"VDDV": "1"}, {"RETN": "1"}]


def test_the_slave_keeps_its_value_when_retn_falls_first(tmp_path):
    levels, _ = simulate(tmp_path, sleep(True), True)
    assert levels == ["0", "0", "1", "1", "1", "x", "1", "1"]


def test_the_state_is_lost_when_vddv_falls_first(tmp_path):
    levels, _ = simulate(tmp_path, sleep(False), True)
    assert levels == ["0", "0", "1", "1", "x", "x", "x", "x"]


def test_the_master_is_lost_while_vddv_is_off(tmp_path):
    # the slave keeps the 1, but the master comes back unknown until the clock is low again
    rows = [RELEASE, *clock("1"), {"RETN": "0"}, {"VDDV": "0"}, {"VDDV": "1"}, {"RETN": "1"}, {"D": "0"}, {"CLK": "0"},
            {"CLK": "1"}]
    levels, _ = simulate(tmp_path, rows, True)
    assert levels == ["0", "0", "1", "1", "x", "1", "x", "x", "x", "0"]


def test_retn_rising_before_vddv_is_back_loses_the_state(tmp_path):
    rows = [RELEASE, *clock("1"), {"CLK": "0"}, {"RETN": "0"}, {"VDDV": "0"}, {"RETN": "1"}, {"VDDV": "1"}]
    levels, _ = simulate(tmp_path, rows, True)
    assert levels == ["0", "0", "1", "1", "1", "x", "x", "x"]


@pytest.mark.parametrize("supply, level", [("VDD", "0"), ("VDD", "z"), ("VSS", "x")])
def test_the_backup_supply_off_loses_everything(tmp_path, supply, level):
    rows = [RELEASE, *clock("1"), {"CLK": "0"}, {"RETN": "0"}, {supply: level}]
    levels, _ = simulate(tmp_path, rows, True)
    assert levels[-1] == "x"


# delays from Liberty

def test_filled_model_delays_q_by_the_clock_arc(tmp_path):
    model = tmp_path / "rdffr_x1.v"
    shutil.copy(MODEL, model)
    assert specify.main(["--lib", str(LIB), str(model)]) == 0
    text = model.read_text()
    assert "(CLK => Q) = (0.3110, 0.2890);" in text
    bench = tmp_path / "edges.v"
    bench.write_text("\n".join([
        "`timescale 1ns/1ps", "module edges; reg CLK = 0, D = 1, RESET_B = 0, RETN = 1; wire Q;",
        "rdffr_x1 dut (.CLK(CLK), .D(D), .RESET_B(RESET_B), .RETN(RETN), .Q(Q));",
        "always @(Q) $display(\"EDGE %0d %b\", $realtime * 1000, Q);",
        "initial begin #5 RESET_B = 1; #5 CLK = 1; #5 CLK = 0; D = 0; #5 CLK = 1; #5 $finish; end endmodule", ""]))
    subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(tmp_path / "e.vvp"), str(model), str(bench)],
                   check=True, capture_output=True)
    done = subprocess.run(["vvp", "-n", str(tmp_path / "e.vvp")], check=True, capture_output=True, text=True)
    edges = [(int(time), level) for time, level in re.findall(r"EDGE (\d+) (\S)", done.stdout)]
    assert edges[-2:] == [(10311, "1"), (20289, "0")]
