"""The sar_ctrl testbench and its runner: a pass on the RTL and on a Yosys netlist, and a fail on every wrong case and planted fault."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sar_ctrl"
FAULTS = ROOT / "tests" / "faults"
RTL = Path("blocks") / "sar_ctrl" / "rtl" / "sar_ctrl.v"
PASS_LINE = re.compile(r"^PASS sar_ctrl_tb", re.M)


def need(*tools):
    for tool in tools:
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")


def kit_liberty():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / "ihp-sg13g2").is_dir():
        pytest.fail("PDK_ROOT does not hold ihp-sg13g2")
    return Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"


def run(folder, target="sim-rtl", **variables):
    """make TARGET from the runner fragment at the repository root, with its output in FOLDER."""
    need("make", "iverilog", "vvp")
    settings = [f"{name}={value}" for name, value in variables.items()]
    return subprocess.run(["make", "-s", "-f", "blocks/sar_ctrl/sim.mk", target, f"SAR_SIM_DIR={folder / 'sim'}", *settings],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)


def assert_pass(done):
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr[-3000:]
    assert PASS_LINE.search(done.stdout), done.stdout[-3000:]


def assert_fail(done, reason):
    output = done.stdout + done.stderr
    assert done.returncode != 0, output[-3000:]
    assert not PASS_LINE.search(output), output[-3000:]
    assert reason in output, output[-3000:]


def faulty_rtl(folder, fault):
    """A copy of the RTL with one planted fault of tests/faults applied."""
    copy = folder / "fault"
    (copy / RTL).parent.mkdir(parents=True)
    shutil.copy(ROOT / RTL, copy / RTL)
    need("patch")
    subprocess.run(["patch", "-p1", "--forward", "--quiet", "-i", str(FAULTS / f"{fault}.patch")], cwd=copy, check=True)
    return copy / RTL


def synthesize(folder, rtl):
    """A flat netlist on the kit's cells with ours kept, as the flow's synthesis writes it."""
    need("yosys")
    kit = kit_liberty()
    ours = ROOT / "lib" / "orc_typ_1p20V_25C.lib"
    netlist = folder / "netlist.v"
    libraries = f"-liberty {kit} -liberty {ours} -dont_use aon_buf_x2 -dont_use iso_and_x1"
    script = [f"read_liberty -lib {ours}", f"read_liberty -lib {kit}", f"read_verilog {rtl}", "synth -top sar_ctrl -flatten",
              f"dfflibmap {libraries}", f"abc {libraries}", "opt_clean -purge",
              "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
              f"write_verilog -noattr -noexpr -nohex -nodec {netlist}"]
    (folder / "synth.ys").write_text("\n".join(script) + "\n")
    done = subprocess.run(["yosys", "-q", str(folder / "synth.ys")], capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr[-3000:]
    text = netlist.read_text()
    assert "sg13g2_dfrbpq_1" in text and "\\gen_iso[0].u_dac" in text, "the netlist is not mapped as expected"
    return netlist


# the two conversions

def data_lines(path):
    return [line.strip() for line in path.read_text().split("\n") if line.strip() and not line.startswith("//")]


def test_cases_hold_the_two_conversions():
    assert data_lines(CASES / "comp.mem") == ["0101010101", "1010101010"]
    assert data_lines(CASES / "code.mem") == ["0101010101", "1010101010"]


def test_rtl_passes(tmp_path):
    done = run(tmp_path)
    assert_pass(done)
    assert "PASS sar_ctrl_tb 2 conversions, 20 trials, 6 isolation checks" in done.stdout


def test_yosys_netlist_passes_as_synth_and_routed(tmp_path):
    netlist = synthesize(tmp_path, ROOT / RTL)
    assert_pass(run(tmp_path, "sim-synth", SAR_SYNTH_V=netlist))
    assert_pass(run(tmp_path, "sim-routed", SAR_ROUTED_V=netlist))


# case files

def test_wrong_expected_code_fails(tmp_path):
    done = run(tmp_path, SAR_EXPECTED=CASES / "wrong_code.mem")
    assert_fail(done, "conversion 2: code 1010101010, expected 1010101011")


@pytest.mark.parametrize("variable, case, reason", [
    ("SAR_COMP", "missing.mem", "cannot open"),
    ("SAR_EXPECTED", "missing.mem", "cannot open"),
    ("SAR_COMP", "short_line.mem", "'101010101' is not 10 bits"),
    ("SAR_EXPECTED", "bad_character.mem", "holds a character other than 0 and 1"),
    ("SAR_COMP", "one_conversion.mem", "1 comparator sequences but 2 expected codes"),
    ("SAR_EXPECTED", "one_conversion.mem", "2 comparator sequences but 1 expected codes"),
    ("SAR_COMP", "no_conversion.mem", "holds no conversion"),
])
def test_bad_case_file_fails(tmp_path, variable, case, reason):
    assert not (CASES / "missing.mem").exists()
    assert_fail(run(tmp_path, **{variable: CASES / case}), reason)


def test_sixteen_conversions_pass_and_seventeen_fail(tmp_path):
    done = run(tmp_path, SAR_COMP=CASES / "comp_16.mem", SAR_EXPECTED=CASES / "code_16.mem")
    assert_pass(done)
    assert "PASS sar_ctrl_tb 16 conversions, 160 trials, 6 isolation checks" in done.stdout
    done = run(tmp_path, SAR_COMP=CASES / "comp_17.mem", SAR_EXPECTED=CASES / "code_17.mem")
    assert_fail(done, "holds 17 conversions, more than 16")


def test_missing_plusargs_fail(tmp_path):
    assert_pass(run(tmp_path))
    compiled = tmp_path / "sim" / "rtl" / "sar_ctrl_tb.vvp"
    for plusargs, reason in [([], "no +comp=FILE given"), ([f"+comp={CASES / 'comp.mem'}"], "no +expected=FILE given")]:
        done = subprocess.run(["vvp", "-n", str(compiled), *plusargs], cwd=ROOT, capture_output=True, text=True, timeout=300)
        assert_fail(done, reason)


# planted faults in the design

@pytest.mark.parametrize("fault, reason", [
    ("sar_done_stuck", "conversion 1: done did not rise within 20 clocks of start"),
    ("sar_done_late", "conversion 1: done rose 11 clocks after start, expected 10"),
    ("sar_done_early", "conversion 1 trial of bit 0: done is 1, expected 0"),
    ("sar_done_twice", "conversion 1: done rose 2 times, expected once"),
    ("sar_dac_no_trial", "conversion 1 trial of bit 9: dac 0000000000, expected 1000000000"),
    ("sar_iso_tied_low", "conversion 1 trial of bit 4: dac 0101010000 with iso high, expected 0000000000"),
    ("sar_done_not_isolated", "conversion 1, clock 1 of iso after done: done is 1 with iso high, expected 0"),
])
def test_faulty_rtl_fails(tmp_path, fault, reason):
    assert_fail(run(tmp_path, SAR_RTL_V=faulty_rtl(tmp_path, fault)), reason)


@pytest.mark.parametrize("fault, reason", [
    ("sar_done_stuck", "conversion 1: done did not rise within 20 clocks of start"),
    ("sar_done_twice", "conversion 1: done rose 2 times, expected once"),
    ("sar_iso_tied_low", "conversion 1 trial of bit 4: dac 0101010000 with iso high, expected 0000000000"),
    ("sar_done_not_isolated", "conversion 1, clock 1 of iso after done: done is 1 with iso high, expected 0"),
])
def test_faulty_netlist_fails(tmp_path, fault, reason):
    netlist = synthesize(tmp_path, faulty_rtl(tmp_path, fault))
    assert_fail(run(tmp_path, "sim-synth", SAR_SYNTH_V=netlist), reason)


# runner

@pytest.mark.parametrize("target, variable", [("sim-synth", "SAR_SYNTH_V"), ("sim-routed", "SAR_ROUTED_V")])
def test_missing_netlist_fails(tmp_path, target, variable):
    missing = tmp_path / "missing.v"
    assert_fail(run(tmp_path, target, **{variable: missing}), f"{missing} does not exist")


def test_missing_pass_line_fails(tmp_path):
    done = run(tmp_path, SAR_TB=CASES / "silent_tb.v")
    assert_fail(done, "sim-rtl: no PASS line")
    assert (tmp_path / "sim" / "rtl" / "sim.log").exists()
