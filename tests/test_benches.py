"""The sleep benches, each against a hand calculation or a second simulation."""

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CORNERS = {corner["name"]: corner for corner in tomllib.loads((ROOT / "signoff" / "cells.limits.toml").read_text())["corner"]}
VALUE = re.compile(r"^(\w+)\s*=\s*([-+\d.eE]+)\s*$", re.M)


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / "ihp-sg13g2").is_dir():
        pytest.fail("PDK_ROOT does not hold ihp-sg13g2")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    return Path(root) / "ihp-sg13g2"


def ngspice(folder, body, corner, netlists=()):
    """{name: value} printed by a deck body run with the kit's models at a corner, as signoff runs a bench."""
    models = kit() / "libs.tech" / "ngspice"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(models / ".spiceinit", folder / ".spiceinit")
    setting = CORNERS[corner]
    lines = [f"* {corner}", f".lib {models / 'models' / 'cornerMOSlv.lib'} mos_{setting['process']}", f".temp {setting['temp']}"]
    for netlist in map(Path, netlists):
        # kit devices are subcircuits, so CDL's M lines become X lines
        converted = folder / f"{netlist.stem}.spice"
        converted.write_text(re.sub(r"(?m)^(M)", r"X\1", netlist.read_text()))
        lines.append(f".include {converted.name}")
    lines += [body, f".param vdd={setting['vdd']}", ".end", ""]
    (folder / "run.sp").write_text("\n".join(lines))
    environment = os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True, timeout=120)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert not re.search(r"(?im)^error|failed", done.stdout), done.stdout[-2000:]
    return {name.lower(): float(value) for name, value in VALUE.findall(done.stdout)}


def deck_body(name, edit=lambda text: text):
    """The bench deck less its title line and .end, as signoff takes it."""
    lines = edit((ROOT / "benches" / name).read_text()).split("\n")
    return "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")


def cell_netlist(cell):
    return ROOT / "cells" / cell / f"{cell}.cdl"


@pytest.mark.parametrize("name", ["iso_clamp.sp", "aon_swing.sp", "ret_retention.sp"])
def test_deck_form(name):
    text = (ROOT / "benches" / name).read_text()
    assert text.startswith("* ")
    assert not re.search(r"(?im)^\s*\.(lib|include|subckt|temp)\b", text)


# iso.clamp_mv

def clamp_device():
    """(width, length) in um of the NMOS whose gate is ISO and whose drain is Y."""
    for line in cell_netlist("iso_and_x1").read_text().split("\n"):
        words = line.split()
        if words and words[0].upper().startswith("M") and words[5] == "sg13_lv_nmos" and words[1:3] == ["Y", "ISO"]:
            sizes = dict(word.split("=") for word in words[6:])
            return float(sizes["w"].rstrip("u")), float(sizes["l"].rstrip("u"))
    pytest.fail("iso_and_x1 has no NMOS from Y gated by ISO")


def on_resistance(folder, corner):
    """Ohms of one clamp-sized NMOS with its gate at vdd, from a DC sweep of its drain over the first millivolt."""
    width, length = clamp_device()
    body = "\n".join([
        ".param vdd=1.2",
        "vg g 0 {vdd}",
        "vd d 0 0",
        f"xmn d g 0 0 sg13_lv_nmos w={width}u l={length}u ng=1 m=1",
        ".control",
        "dc vd 0 1m 0.5m",
        "let ron = (v(d)[2] - v(d)[0]) / abs(i(vd)[2] - i(vd)[0])",
        "print ron",
        ".endc",
    ])
    return ngspice(folder, body, corner)["ron"]


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_clamp_is_on_resistance_times_current(tmp_path, corner):
    clamp = ngspice(tmp_path / "bench", deck_body("iso_clamp.sp"), corner, [cell_netlist("iso_and_x1")])["clamp_mv"]
    expected = on_resistance(tmp_path / "device", corner) * 1e-6 * 1e3
    assert 0.5 < expected < 10, "the clamp device is not a plain on-state NMOS"
    assert clamp == pytest.approx(expected, rel=0.1)


def test_clamp_worst_with_a_high(tmp_path):
    """Y with A held high, as the deck holds it, is no lower than with A held low."""
    high = ngspice(tmp_path / "high", deck_body("iso_clamp.sp"), "ss", [cell_netlist("iso_and_x1")])["clamp_mv"]
    low_deck = deck_body("iso_clamp.sp", lambda text: re.sub(r"(?m)^(vvdd_a vdd_a 0) \{vdd\}", r"\1 0", text))
    low = ngspice(tmp_path / "low", low_deck, "ss", [cell_netlist("iso_and_x1")])["clamp_mv"]
    assert high >= low


# aon.sleep_swing_pct

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_swing_of_a_cmos_buffer_on_vdd(tmp_path, corner):
    """With X loaded by a capacitor alone, a static CMOS buffer on VDD swings from VSS to VDD."""
    found = ngspice(tmp_path, deck_body("aon_swing.sp"), corner, [cell_netlist("aon_buf_x2")])
    vdd = CORNERS[corner]["vdd"]
    assert found["x_low"] == pytest.approx(0, abs=0.005)
    assert found["x_high"] == pytest.approx(vdd, abs=0.005)
    assert 99 <= found["sleep_swing_pct"] <= 100.5
    assert found["sleep_swing_pct"] == pytest.approx((found["x_high"] - found["x_low"]) / vdd * 100, rel=1e-3)


def test_swing_of_a_buffer_on_vddv_fails(tmp_path):
    """A buffer wrongly fed from VDDV barely moves X in sleep."""
    found = ngspice(tmp_path, deck_body("aon_swing.sp"), "tt", [CASES / "bench_aon_on_vddv.cdl"])
    assert found["sleep_swing_pct"] < 90


# ret.held and ret.sleep_leak_na

def sleep_current(folder, corner, stored, netlist):
    """VDD current in nA of one flip-flop in the sleep state, from an operating point."""
    vdd = CORNERS[corner]["vdd"]
    body = "\n".join([
        "vvss vss 0 0",
        "vvdd vdd 0 {vdd}",
        "vvddv vddv 0 0",
        "vclk clk 0 0",
        "vd d 0 0",
        "vrst reset_b 0 0",
        "vret retn 0 0",
        "xdut clk d reset_b retn q vdd vddv vss rdffr_x1",
        f".nodeset v(xdut.lq)={stored * vdd}",
        ".control",
        "op",
        "let leak_na = -i(vvdd) * 1e9",
        "let stored = v(xdut.lq)",
        "print leak_na stored",
        ".endc",
    ])
    found = ngspice(folder, body, corner, [netlist])
    assert found["stored"] == pytest.approx(stored * vdd, abs=0.01), "the operating point lost the stored value"
    return found["leak_na"]


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_retention_keeps_both_values(tmp_path, corner):
    found = ngspice(tmp_path, deck_body("ret_retention.sp"), corner, [cell_netlist("rdffr_x1")])
    vdd = CORNERS[corner]["vdd"]
    assert found["held"] == 1
    assert found["q0_stored"] == pytest.approx(0, abs=0.01)
    assert found["q1_stored"] == pytest.approx(vdd, abs=0.01)
    assert found["q1_woken"] == pytest.approx(vdd, abs=0.01)
    assert found["lq1_slept"] == pytest.approx(vdd, abs=0.01)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_sleep_current_matches_operating_point(tmp_path, corner):
    """The transient's sleep current against the larger of two operating points, one per stored value.
    The transient still settles a little at tt, so the bound is loose there but still catches 2x."""
    found = ngspice(tmp_path / "bench", deck_body("ret_retention.sp"), corner, [cell_netlist("rdffr_x1")])
    expected = max(sleep_current(tmp_path / f"op{stored}", corner, stored, cell_netlist("rdffr_x1")) for stored in (0, 1))
    assert expected > 0.05
    assert found["sleep_leak_na"] == pytest.approx(expected, rel={"tt": 0.4, "ss": 0.1}[corner])


def test_sleep_current_takes_the_larger_cell(tmp_path):
    """With 1 nA more on one cell and 3 nA more on the other, in both orders, the figure is the 3 nA cell's.
    Each cell leaks under 1 nA at tt, so the figure lies between 3 and 4 nA."""
    for name, first, second in (("a", "1n", "3n"), ("b", "3n", "1n")):
        deck = deck_body("ret_retention.sp", lambda text: text.replace(
            "xdut0 clk", f"rextra0 vdd0 0 {{vdd / {first}}}\nrextra1 vdd1 0 {{vdd / {second}}}\nxdut0 clk"))
        found = ngspice(tmp_path / name, deck, "tt", [cell_netlist("rdffr_x1")])
        assert 3 < found["sleep_leak_na"] < 4


def test_retention_fails_with_the_latch_on_vddv(tmp_path):
    """A flip-flop whose VDD devices are all moved to VDDV loses its state in sleep."""
    text = cell_netlist("rdffr_x1").read_text()
    broken = re.sub(r"(?m)^(M\S+ .*?) VDD (VDD|VSS) ", r"\1 VDDV \2 ", text)
    broken = re.sub(r"(?m)^(M\S+ \S+ \S+) VDD ", r"\1 VDDV ", broken)
    assert broken != text
    path = tmp_path / "rdffr_x1.cdl"
    path.write_text(broken)
    found = ngspice(tmp_path / "bench", deck_body("ret_retention.sp"), "tt", [path])
    assert found["held"] == 0
    assert found["lq1_slept"] < 0.9 * CORNERS["tt"]["vdd"]
