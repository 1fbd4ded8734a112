"""Icarus runs of the hand-written Verilog models, plain and with supply ports."""

import itertools
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

CELLS = {
    "aon_buf_x2": {"inputs": ["A"], "output": "X", "supplies": ["VDD", "VDDV", "VSS"]},
    "iso_and_x1": {"inputs": ["A", "ISO"], "output": "Y", "supplies": ["VDDV", "VSS"]},
}


def simulate(folder, cell, rows, powered):
    """The output level after each row of {port: level}; ports left out of a row keep their level."""
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    info = CELLS[cell]
    ports = info["inputs"] + (info["supplies"] if powered else [])
    lines = ["`timescale 1ns/1ps", "module bench;"]
    lines += [f"reg drive_{port} = 1'bz; wire {port} = drive_{port};" for port in ports]
    lines.append(f"wire {info['output']};")
    links = ", ".join(f".{port}({port})" for port in ports + [info["output"]])
    lines.append(f"{cell} dut ({links});")
    lines.append("initial begin")
    for row in rows:
        lines += [f"drive_{port} = 1'b{level};" for port, level in row.items()]
        lines.append(f"#1 $display(\"LEVEL %b\", {info['output']});")
    lines += ["$finish;", "end", "endmodule", ""]
    bench = folder / "bench.v"
    bench.write_text("\n".join(lines))
    defines = ["-DUSE_POWER_PINS"] if powered else []
    model = ROOT / "cells" / cell / f"{cell}.v"
    subprocess.run(["iverilog", "-g2012", *defines, "-s", "bench", "-o", str(folder / "bench.vvp"), str(model), str(bench)],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(folder / "bench.vvp")], check=True, capture_output=True, text=True)
    levels = re.findall(r"^LEVEL (\S)$", done.stdout, re.M)
    assert len(levels) == len(rows), done.stdout
    return levels


def function(cell, row):
    if cell == "aon_buf_x2":
        return row["A"]
    return str(int(row["A"] == "1" and row["ISO"] == "0"))


# truth tables

@pytest.mark.parametrize("cell", sorted(CELLS))
@pytest.mark.parametrize("powered", [False, True], ids=["plain", "powered"])
def test_truth_table(tmp_path, cell, powered):
    inputs = CELLS[cell]["inputs"]
    rows = [dict(zip(inputs, levels)) for levels in itertools.product("01", repeat=len(inputs))]
    if powered:
        supplies = {"VDD": "1", "VDDV": "1", "VSS": "0"}
        rows[0] |= {port: supplies[port] for port in CELLS[cell]["supplies"]}
    assert simulate(tmp_path, cell, rows, powered) == [function(cell, row) for row in rows]


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_floating_input_gives_x(tmp_path, cell):
    row = {port: "1" if port == "A" else "0" for port in CELLS[cell]["inputs"]}
    row["A"] = "z"
    assert simulate(tmp_path, cell, [row], False) == ["x"]


# isolation clamp

def test_clamp_holds_y_low_with_vddv_off(tmp_path):
    rows = [{"VDDV": "0", "VSS": "0", "ISO": "1", "A": level} for level in "01xz"]
    assert simulate(tmp_path, "iso_and_x1", rows, True) == ["0"] * 4


def test_clamp_with_vddv_floating(tmp_path):
    rows = [{"VDDV": "z", "VSS": "0", "ISO": "1", "A": "1"}, {"ISO": "0"}]
    assert simulate(tmp_path, "iso_and_x1", rows, True) == ["0", "x"]


def test_iso_low_with_vddv_off_gives_x(tmp_path):
    rows = [{"VDDV": "0", "VSS": "0", "ISO": "0", "A": level} for level in "01"]
    assert simulate(tmp_path, "iso_and_x1", rows, True) == ["x", "x"]


def test_clamp_needs_vss(tmp_path):
    rows = [{"VDDV": "1", "VSS": "1", "ISO": "1", "A": "1"}, {"VSS": "z"}]
    assert simulate(tmp_path, "iso_and_x1", rows, True) == ["x", "x"]


def test_iso_unknown_while_powered(tmp_path):
    rows = [{"VDDV": "1", "VSS": "0", "ISO": "x", "A": "0"}, {"A": "1"}]
    assert simulate(tmp_path, "iso_and_x1", rows, True) == ["0", "x"]


# always-on buffer

def test_aon_buffer_works_with_vddv_off(tmp_path):
    rows = [{"VDD": "1", "VDDV": "0", "VSS": "0", "A": "0"}, {"A": "1"}, {"VDDV": "z"}, {"A": "0"}]
    assert simulate(tmp_path, "aon_buf_x2", rows, True) == ["0", "1", "1", "0"]


@pytest.mark.parametrize("supplies", [{"VDD": "0", "VSS": "0"}, {"VDD": "z", "VSS": "0"}, {"VDD": "1", "VSS": "x"}],
                         ids=["vdd_off", "vdd_open", "vss_unknown"])
def test_aon_buffer_unpowered_gives_x(tmp_path, supplies):
    rows = [{"VDDV": "1", "A": level} | supplies for level in "01"]
    assert simulate(tmp_path, "aon_buf_x2", rows, True) == ["x", "x"]
