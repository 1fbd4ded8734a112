"""The always-on net check on small dumps, and on netlists linked by openroad."""

import shutil
import subprocess
from pathlib import Path

import pytest

from orc import always_on

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "always_on"
OURS = {"aon_buf_x2", "iso_and_x1"}

# clean.v in dump form, with the supply nets that a routed database adds
CLEAN = """\
inst u_sleep_buf aon_buf_x2
inst u_iso_buf aon_buf_x2
inst u_ret_n_buf aon_buf_x2
inst u_state sg13g2_dfrbp_1
inst u_q iso_and_x1
port clk INPUT clk
port rst_n INPUT rst_n
port d INPUT d
port sleep INPUT sleep
port iso INPUT iso
port ret_n INPUT ret_n
port q OUTPUT q
net clk CLOCK
pin clk u_state sg13g2_dfrbp_1 CLK INPUT
net rst_n SIGNAL
pin rst_n u_state sg13g2_dfrbp_1 RESET_B INPUT
net d SIGNAL
pin d u_state sg13g2_dfrbp_1 D INPUT
net sleep SIGNAL
pin sleep u_sleep_buf aon_buf_x2 A INPUT
net iso SIGNAL
pin iso u_iso_buf aon_buf_x2 A INPUT
net ret_n SIGNAL
pin ret_n u_ret_n_buf aon_buf_x2 A INPUT
net sleep_aon SIGNAL
pin sleep_aon u_sleep_buf aon_buf_x2 X OUTPUT
net iso_aon SIGNAL
pin iso_aon u_iso_buf aon_buf_x2 X OUTPUT
pin iso_aon u_q iso_and_x1 ISO INPUT
net ret_n_aon SIGNAL
pin ret_n_aon u_ret_n_buf aon_buf_x2 X OUTPUT
net state SIGNAL
pin state u_state sg13g2_dfrbp_1 Q OUTPUT
pin state u_q iso_and_x1 A INPUT
net q SIGNAL
pin q u_q iso_and_x1 Y OUTPUT
net VDD POWER
pin VDD u_sleep_buf aon_buf_x2 VDD INOUT
pin VDD u_iso_buf aon_buf_x2 VDD INOUT
pin VDD u_ret_n_buf aon_buf_x2 VDD INOUT
net VDDV POWER
pin VDDV u_sleep_buf aon_buf_x2 VDDV INOUT
pin VDDV u_iso_buf aon_buf_x2 VDDV INOUT
pin VDDV u_ret_n_buf aon_buf_x2 VDDV INOUT
pin VDDV u_state sg13g2_dfrbp_1 VDD INOUT
pin VDDV u_q iso_and_x1 VDDV INOUT
net VSS GROUND
pin VSS u_state sg13g2_dfrbp_1 VSS INOUT
pin VSS u_q iso_and_x1 VSS INOUT
"""

# the tail of each control pin and output port problem
FROM_ISO = "it must be driven by one aon_buf_x2 X alone, whose input is on port iso"
ISOLATED = "it must be driven by one iso_and_x1 Y alone"

# a kit buffer and its pins, as lines to add
KIT_ON_SLEEP = ("inst u_kit sg13g2_buf_1", "net kit_out SIGNAL",
                "pin sleep u_kit sg13g2_buf_1 A INPUT", "pin kit_out u_kit sg13g2_buf_1 X OUTPUT")
KIT_AFTER_ISO = ("inst u_out sg13g2_buf_1", "net q_iso SIGNAL",
                 "pin q_iso u_out sg13g2_buf_1 A INPUT", "pin q u_out sg13g2_buf_1 X OUTPUT")
Q_AFTER_KIT = f"output port q: net q is driven by u_out (sg13g2_buf_1) pin X; {ISOLATED}"


# a second output, driven by a kit buffer from the flip-flop
def kit_output(port):
    return (f"inst u_{port} sg13g2_buf_1", f"port {port} OUTPUT {port}", f"net {port} SIGNAL",
            f"pin state u_{port} sg13g2_buf_1 A INPUT", f"pin {port} u_{port} sg13g2_buf_1 X OUTPUT")


# a second iso_and_x1, its ISO pin on a kit tie cell
def iso_on_tie(instance):
    return (f"inst {instance} iso_and_x1", "inst u_tie sg13g2_tielo", "port q2 OUTPUT q2", "net q2 SIGNAL",
            "net tie SIGNAL", f"pin state {instance} iso_and_x1 A INPUT", f"pin tie {instance} iso_and_x1 ISO INPUT",
            f"pin q2 {instance} iso_and_x1 Y OUTPUT", "pin tie u_tie sg13g2_tielo L_LO OUTPUT")


def dump(*lines, base=CLEAN, end=True, first=False):
    added = "".join(f"{line}\n" for line in lines)
    return (added + base if first else base + added) + ("end\n" if end else "")


def verdict(text, always_on_ports=always_on.ALWAYS_ON_PORTS):
    return always_on.judge(always_on.parse(text), OURS, always_on_ports)


# designs that pass

def test_clean_design_passes():
    design = always_on.parse(dump())
    assert always_on.judge(design, OURS) == []
    assert always_on.judged_nets(design, OURS) == {
        "sleep": "always-on", "iso": "always-on", "ret_n": "always-on",
        "sleep_aon": "always-on", "iso_aon": "always-on", "ret_n_aon": "always-on", "q": "isolated output"}


def test_kit_cell_on_an_ordinary_net_passes():
    assert verdict(dump("inst u_inv sg13g2_inv_1", "net state_n SIGNAL",
                        "pin state u_inv sg13g2_inv_1 A INPUT", "pin state_n u_inv sg13g2_inv_1 Y OUTPUT")) == []


def test_default_cells_are_the_library_cells():
    assert set(always_on.REQUIRED) <= always_on.our_cells()


# designs that fail

def test_kit_buffer_loading_sleep_fails():
    assert verdict(dump(*KIT_ON_SLEEP)) == [
        "always-on net sleep: kit cell u_kit (sg13g2_buf_1) has pin A (input) on it"]


def test_kit_buffer_driving_an_isolated_port_fails():
    moved = CLEAN.replace("pin q u_q iso_and_x1 Y OUTPUT", "pin q_iso u_q iso_and_x1 Y OUTPUT")
    assert verdict(dump(*KIT_AFTER_ISO, base=moved)) == [
        "isolated output net q_iso: kit cell u_out (sg13g2_buf_1) has pin A (input) on it", Q_AFTER_KIT]


def test_kit_cell_loading_an_always_on_buffer_output_fails():
    assert verdict(dump("inst u_inv sg13g2_inv_1", "net sleep_n SIGNAL",
                        "pin sleep_aon u_inv sg13g2_inv_1 A INPUT", "pin sleep_n u_inv sg13g2_inv_1 Y OUTPUT")) == [
        "always-on net sleep_aon: kit cell u_inv (sg13g2_inv_1) has pin A (input) on it"]


def test_kit_cell_driving_an_always_on_net_fails():
    assert verdict(dump("inst u_tie sg13g2_tiehi", "pin ret_n_aon u_tie sg13g2_tiehi L_HI OUTPUT")) == [
        "always-on net ret_n_aon: kit cell u_tie (sg13g2_tiehi) has pin L_HI (output) on it"]


def test_two_problems_in_either_order_are_both_reported():
    moved = CLEAN.replace("pin q u_q iso_and_x1 Y OUTPUT", "pin q_iso u_q iso_and_x1 Y OUTPUT")
    expected = ["always-on net sleep: kit cell u_kit (sg13g2_buf_1) has pin A (input) on it",
                "isolated output net q_iso: kit cell u_out (sg13g2_buf_1) has pin A (input) on it", Q_AFTER_KIT]
    assert verdict(dump(*KIT_ON_SLEEP, *KIT_AFTER_ISO, base=moved)) == expected
    assert verdict(dump(*KIT_AFTER_ISO, *KIT_ON_SLEEP, base=moved)) == expected


def test_named_always_on_port_is_judged():
    # rst_n is an ordinary net until it is named always-on
    ports = always_on.ALWAYS_ON_PORTS + ("rst_n",)
    assert verdict(dump(), ports) == [
        "always-on net rst_n: kit cell u_state (sg13g2_dfrbp_1) has pin RESET_B (input) on it"]


# control pins and output ports

def on_iso(net):
    return CLEAN.replace("pin iso_aon u_q iso_and_x1 ISO INPUT", f"pin {net} u_q iso_and_x1 ISO INPUT")


def test_two_isolated_outputs_pass():
    design = always_on.parse(dump("inst u_q2 iso_and_x1", "port q2 OUTPUT q2", "net q2 SIGNAL",
                                  "pin state u_q2 iso_and_x1 A INPUT", "pin iso_aon u_q2 iso_and_x1 ISO INPUT",
                                  "pin q2 u_q2 iso_and_x1 Y OUTPUT"))
    assert always_on.judge(design, OURS) == []
    assert always_on.control_pins(design) == [("u_q", "iso_and_x1", "ISO", "iso"), ("u_q2", "iso_and_x1", "ISO", "iso")]
    assert always_on.output_ports(design) == ["q", "q2"]


@pytest.mark.parametrize("instance", ["u_a", "u_z"])
def test_one_of_two_iso_pins_on_a_tie_cell_fails(instance):
    # u_a sorts ahead of the good u_q, u_z after it
    assert verdict(dump(*iso_on_tie(instance))) == [
        f"control pin {instance} (iso_and_x1) ISO: net tie is driven by u_tie (sg13g2_tielo) pin L_LO; {FROM_ISO}"]


@pytest.mark.parametrize("first", [False, True])
def test_iso_net_with_a_second_driver_fails(first):
    tie = ("inst u_tie sg13g2_tielo", "pin iso_aon u_tie sg13g2_tielo L_LO OUTPUT")
    drivers = "u_tie (sg13g2_tielo) pin L_LO, u_iso_buf (aon_buf_x2) pin X with A on net iso" if first else \
              "u_iso_buf (aon_buf_x2) pin X with A on net iso, u_tie (sg13g2_tielo) pin L_LO"
    assert verdict(dump(*tie, first=first)) == [
        "always-on net iso_aon: kit cell u_tie (sg13g2_tielo) has pin L_LO (output) on it",
        f"control pin u_q (iso_and_x1) ISO: net iso_aon is driven by {drivers}; {FROM_ISO}"]


@pytest.mark.parametrize("base, drivers", [
    (on_iso("sleep_aon"), "is driven by u_sleep_buf (aon_buf_x2) pin X with A on net sleep"),
    (on_iso("iso"), "is driven by port iso"),
    (on_iso("state"), "is driven by u_state (sg13g2_dfrbp_1) pin Q"),
    (on_iso("VSS"), "is a ground net"),
    (CLEAN.replace("pin iso u_iso_buf aon_buf_x2 A INPUT\n", ""),
     "is driven by u_iso_buf (aon_buf_x2) pin X with A on no net"),
])
def test_iso_pin_not_buffered_from_iso_fails(base, drivers):
    net = next(line.split()[1] for line in base.splitlines() if "u_q iso_and_x1 ISO" in line)
    assert verdict(dump(base=base)) == [f"control pin u_q (iso_and_x1) ISO: net {net} {drivers}; {FROM_ISO}"]


def test_iso_pin_on_no_net_fails():
    assert verdict(dump(base=CLEAN.replace("pin iso_aon u_q iso_and_x1 ISO INPUT\n", ""))) == [
        "control pin u_q (iso_and_x1) ISO is on no net"]


@pytest.mark.parametrize("port", ["a_kit", "z_kit"])
def test_one_of_two_outputs_from_a_kit_buffer_fails(port):
    # a_kit sorts ahead of the good q, z_kit after it
    assert verdict(dump(*kit_output(port))) == [
        f"output port {port}: net {port} is driven by u_{port} (sg13g2_buf_1) pin X; {ISOLATED}"]


@pytest.mark.parametrize("first", [False, True])
def test_output_with_a_second_driver_fails(first):
    kit = ("inst u_out sg13g2_buf_1", "pin state u_out sg13g2_buf_1 A INPUT", "pin q u_out sg13g2_buf_1 X OUTPUT")
    drivers = "u_out (sg13g2_buf_1) pin X, u_q (iso_and_x1) pin Y" if first else \
              "u_q (iso_and_x1) pin Y, u_out (sg13g2_buf_1) pin X"
    assert verdict(dump(*kit, first=first)) == [
        "isolated output net q: kit cell u_out (sg13g2_buf_1) has pin X (output) on it",
        f"output port q: net q is driven by {drivers}; {ISOLATED}"]


@pytest.mark.parametrize("lines, problem", [
    (("port q_open OUTPUT -",), "output port q_open is on no net"),
    (("port d_out OUTPUT d",), f"output port d_out: net d is driven by port d; {ISOLATED}"),
    (("port q_low OUTPUT VSS",), f"output port q_low: net VSS is a ground net; {ISOLATED}"),
])
def test_output_not_from_an_isolation_cell_fails(lines, problem):
    assert verdict(dump(*lines)) == [problem]


def test_unisolated_output_is_left_out():
    design = always_on.parse(dump(*kit_output("a_kit"), *kit_output("z_kit")))
    assert always_on.judge(design, OURS, unisolated=["a_kit", "z_kit"]) == []
    assert always_on.output_ports(design, ["z_kit"]) == ["a_kit", "q"]
    assert always_on.judge(design, OURS, unisolated=["z_kit"]) == [
        f"output port a_kit: net a_kit is driven by u_a_kit (sg13g2_buf_1) pin X; {ISOLATED}"]


@pytest.mark.parametrize("base, unisolated, message", [
    (CLEAN, ["d"], "unisolated port d is not an output port of the design"),
    (CLEAN, ["wake"], "unisolated port wake is not an output port"),
    (CLEAN.replace("port q OUTPUT q", "port q INOUT q"), [], "the design has no output ports"),
])
def test_bad_output_list_fails(base, unisolated, message):
    with pytest.raises(always_on.AlwaysOnError, match=message):
        always_on.judge(always_on.parse(dump(base=base)), OURS, unisolated=unisolated)


def test_missing_control_port_fails():
    # iso left out of the always-on ports, so only the ISO pins need it
    with pytest.raises(always_on.AlwaysOnError, match="port iso is not in the design or on no net"):
        verdict(dump(base=without("iso")), ("sleep", "ret_n"))


# dumps that can't be read

@pytest.mark.parametrize("text, message", [
    ("", "no end line"),
    (dump(end=False), "no end line"),
    (dump("net late"), "can't read"),
    (dump("pin sleep u_sleep_buf aon_buf_x2 A"), "can't read"),
    (dump("net late WIRE"), "can't read"),
    (dump("pin sleep u_sleep_buf aon_buf_x2 A SIDEWAYS"), "can't read"),
    (dump("net sleep SIGNAL"), "can't read"),
    (dump("frame 1"), "can't read"),
    (dump() + "net late SIGNAL\n", "after the end line"),
    (dump("pin lost u_state sg13g2_dfrbp_1 Q_N OUTPUT"), "net lost, which has no net line"),
    (dump("pin d u_ghost sg13g2_buf_1 A INPUT"), "instance line gives none"),
    (dump("pin d u_state sg13g2_dfrbp_2 Q_N OUTPUT"), "instance line gives sg13g2_dfrbp_1"),
    (dump("port wake INPUT wake"), "net wake, which has no net line"),
    (dump("pin rst_n u_state sg13g2_dfrbp_1 D INPUT"), "pin u_state/D is on more than one net"),
])
def test_garbled_dump_fails(text, message):
    with pytest.raises(always_on.AlwaysOnError, match=message):
        verdict(text)


# designs that can't be judged

def without(*words):
    return "".join(line + "\n" for line in CLEAN.splitlines() if not set(words) & set(line.split()))


@pytest.mark.parametrize("text, ports, message", [
    (dump(base=without("sleep")), None, "always-on port sleep is not in the design"),
    (dump(), ("sleep", "iso", "ret_n", "wake"), "always-on port wake is not in the design"),
    (dump(base=CLEAN.replace("port ret_n INPUT ret_n", "port ret_n INPUT -")), None, "port ret_n is on no net"),
    (dump(base=without("u_q")), None, "no iso_and_x1 in the design.*found 3 aon_buf_x2, 1 sg13g2_dfrbp_1"),
    (dump(base=without("u_sleep_buf", "u_iso_buf", "u_ret_n_buf")), None,
     "no aon_buf_x2 in the design.*found 1 iso_and_x1, 1 sg13g2_dfrbp_1"),
    (dump(base=CLEAN.replace("aon_buf_x2 X OUTPUT", "aon_buf_x2 Z OUTPUT")), None, "no aon_buf_x2 has its X on a net"),
    (dump(base=CLEAN.replace("port iso INPUT iso", "port iso INPUT VDD")), None, "VDD is a power net"),
])
def test_unjudgeable_design_fails(text, ports, message):
    with pytest.raises(always_on.AlwaysOnError, match=message):
        verdict(text, ports or always_on.ALWAYS_ON_PORTS)


def test_own_cell_missing_from_our_cells_fails():
    with pytest.raises(always_on.AlwaysOnError, match="aon_buf_x2 is not among our cells"):
        always_on.judge(always_on.parse(dump()), {"iso_and_x1"})


# databases and netlists read by openroad

def test_missing_database_fails(tmp_path, capsys):
    with pytest.raises(always_on.AlwaysOnError, match="database not found"):
        always_on.check(tmp_path / "none.odb", work=tmp_path)
    assert always_on.main([str(tmp_path / "none.odb")]) == 1
    assert "database not found" in capsys.readouterr().err


def test_text_file_as_database_fails(tmp_path):
    bad = tmp_path / "bad.odb"
    bad.write_text("not a database\n")
    with pytest.raises(always_on.AlwaysOnError, match="could not dump"):
        always_on.check(bad, work=tmp_path)


def test_missing_openroad_fails(tmp_path, monkeypatch):
    bad = tmp_path / "any.odb"
    bad.write_text("not a database\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(always_on.AlwaysOnError, match="openroad not found"):
        always_on.check(bad, work=tmp_path)


def run_netlist(path, capsys, *options):
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on PATH")
    code = always_on.main([str(path), "--top", "aon_case", *options])
    return code, capsys.readouterr()


def patched(name, folder):
    copy = folder / "tests" / "cases" / "always_on"
    copy.mkdir(parents=True)
    shutil.copy(CASE / "clean.v", copy)
    patch = ROOT / "tests" / "faults" / name
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(patch)], cwd=folder, check=True)
    return copy / "clean.v"


def test_clean_netlist_passes(capsys):
    code, output = run_netlist(CASE / "clean.v", capsys)
    assert code == 0, output.out + output.err
    assert output.out == ("always_on: PASS: 7 nets judged, 4 instances on them, "
                          "1 control pins and 1 output ports traced, 0 problems\n")


@pytest.mark.parametrize("patch, problem", [
    ("kit_buffer_on_sleep.patch", "always-on net sleep: kit cell u_sleep_kit (sg13g2_buf_1) has pin A (input) on it"),
    ("iso_pins_on_tielo.patch", "control pin u_q (iso_and_x1) ISO: net iso_tie is driven by u_iso_tie (sg13g2_tielo) "
                                f"pin L_LO; {FROM_ISO}"),
    ("output_not_isolated.patch", f"output port q: net q is driven by u_q_kit (sg13g2_buf_1) pin X; {ISOLATED}"),
])
def test_faulty_netlist_fails(patch, problem, capsys, tmp_path):
    code, output = run_netlist(patched(patch, tmp_path), capsys)
    assert code == 1, output.out + output.err
    assert output.out.splitlines()[0] == problem
    assert output.out.splitlines()[1].startswith("always_on: FAIL:")
    assert output.out.splitlines()[1].endswith(", 1 problems")


def test_unisolated_netlist_output_passes(capsys, tmp_path):
    code, output = run_netlist(patched("output_not_isolated.patch", tmp_path), capsys, "--unisolated", "q")
    assert code == 0, output.out + output.err
    assert output.out == ("always_on: PASS: 7 nets judged, 4 instances on them, "
                          "1 control pins and 0 output ports traced, 1 exempt (q), 0 problems\n")


# the routed SAR control block, as `make block` leaves it

@pytest.mark.parametrize("variant", ["base", "straps"])
def test_routed_block_passes(variant, capsys):
    odb = ROOT / "build" / "sar_ctrl" / "results" / "ihp-sg13g2" / "sar_ctrl" / variant / "6_final.odb"
    code = always_on.main([str(odb)])
    output = capsys.readouterr()
    assert code == 0, output.out + output.err
    assert output.out.startswith("always_on: PASS:")
