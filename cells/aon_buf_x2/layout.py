"""Layout of aon_buf_x2, two rows high, with its PMOS in a VDD island."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from orc import magic  # noqa: E402

SITES = 12

# Gates run horizontally from the NMOS in the side margins into the island, so
# each transistor's width is the width of its diffusion strip.
GATE_L = 0.13
ROW_PITCH = 0.51
ROWS = {"R0": 3.05, "R1": 2.54, "R2": 2.03, "R3": 1.52}
GATES = {"G1": 2.73, "G2": 2.22, "G3": 1.71}
PMOS_X = (2.41, 3.35)
NMOS_IN_X = (0.61, 1.25)
NMOS_OUT_X = (4.41, 5.15)
NTAP_Y = 4.51
HALF_DIFF = magic.CONT / 2 + magic.CONT_ACTIV_ENCLOSURE
ENDCAP = 0.18
BAR = 0.13


def bar(cell, x1, x2, y):
    cell.paint("m1", x1, y - BAR, x2, y + BAR)


def build():
    tpl = magic.load_template()
    height = tpl.cell_height(2)
    cell = magic.Cell("aon_buf_x2", tpl.cell_width(SITES), height)
    magic.double_row(cell, tpl)
    track = magic.vdd_track(cell, tpl)
    track_x = (track[0] + track[2]) / 2
    island = magic.island_box(cell, tpl)

    # diffusion strips: PMOS in the island, input NMOS left, output NMOS right
    top = ROWS["R0"] + HALF_DIFF
    cell.paint("pdiff", PMOS_X[0], ROWS["R3"] - HALF_DIFF, PMOS_X[1], top)
    cell.paint("ndiff", NMOS_IN_X[0], ROWS["R3"] - HALF_DIFF, NMOS_IN_X[1], ROWS["R2"] + HALF_DIFF)
    cell.paint("ndiff", NMOS_OUT_X[0], ROWS["R2"] - HALF_DIFF, NMOS_OUT_X[1], top)

    # island NWell and its tap, which sits above the VDDV rail under the track
    nwell_bottom = ROWS["R3"] - HALF_DIFF - tpl.section("rules")["nwell_enclose_pdiff"]
    cell.paint("ntap", PMOS_X[0], NTAP_Y - HALF_DIFF, PMOS_X[1], NTAP_Y + HALF_DIFF)
    nwell_top = NTAP_Y + HALF_DIFF + tpl.section("rules")["nwell_enclose_ntap"]
    cell.paint("nwell", island[0], nwell_bottom, island[2], nwell_top)
    cell.contact_row("ntapc", PMOS_X[0], PMOS_X[1], NTAP_Y)
    bar(cell, PMOS_X[0] + 0.07, PMOS_X[1] - 0.07, NTAP_Y)
    cell.via1(track_x, NTAP_Y)

    # gates: G1 and G2 drive the output stage, G3 the input stage
    for name in ("G1", "G2"):
        cell.paint("poly", PMOS_X[0] - ENDCAP, GATES[name], NMOS_OUT_X[1] + ENDCAP, GATES[name] + GATE_L)
    cell.paint("poly", NMOS_IN_X[0] - ENDCAP, GATES["G3"], PMOS_X[1] + ENDCAP, GATES["G3"] + GATE_L)

    # PMOS rows: VDD, X, VDD, AN from the top
    for name in ROWS:
        cell.contact_row("pdc", PMOS_X[0], PMOS_X[1], ROWS[name])
    spine = (2.10, 2.26)
    bar(cell, spine[0], PMOS_X[1] - 0.07, ROWS["R0"])
    bar(cell, spine[0], PMOS_X[1] - 0.07, ROWS["R2"])
    cell.paint("m1", spine[0], ROWS["R2"] - BAR, spine[1], ROWS["R0"] + BAR)
    cell.via1(track_x, ROWS["R0"])

    # output NMOS rows: VSS, X, VSS, with a strap down to the VSS rail
    for name in ("R0", "R1", "R2"):
        cell.contact_row("ndc", NMOS_OUT_X[0], NMOS_OUT_X[1], ROWS[name])
    strap = (5.28, 5.44)
    bar(cell, NMOS_OUT_X[0] + 0.07, strap[1], ROWS["R0"])
    bar(cell, NMOS_OUT_X[0] + 0.07, strap[1], ROWS["R2"])
    cell.paint("m1", strap[0], 0.0, strap[1], ROWS["R0"] + BAR)

    # input NMOS rows: VSS, AN, with a strap down to the VSS rail
    for name in ("R2", "R3"):
        cell.contact_row("ndc", NMOS_IN_X[0], NMOS_IN_X[1], ROWS[name])
    strap = (0.26, 0.42)
    bar(cell, strap[0], NMOS_IN_X[1] - 0.07, ROWS["R2"])
    cell.paint("m1", strap[0], 0.0, strap[1], ROWS["R2"] + BAR)

    # X: PMOS and NMOS drains on one bar across the right gap
    bar(cell, PMOS_X[0] + 0.07, NMOS_OUT_X[1] - 0.07, ROWS["R1"])
    cell.label("X", "m1", PMOS_X[0] + 0.07, ROWS["R1"] - BAR, NMOS_OUT_X[1] - 0.07, ROWS["R1"] + BAR,
               direction="output")

    # AN: drains of the input stage, along the bottom row to a poly contact in the right gap
    an_x = 3.97
    bar(cell, NMOS_IN_X[0] + 0.07, an_x + magic.CONT / 2, ROWS["R3"])
    cell.poly_contact(an_x, ROWS["R3"])
    cell.paint("poly", an_x - GATE_L / 2, ROWS["R3"], an_x + GATE_L / 2, GATES["G1"] + GATE_L)

    # A: poly contact in the left gap above the input gate
    a_x, a_y = 1.69, 2.30
    cell.paint("poly", a_x - GATE_L / 2, GATES["G3"], a_x + GATE_L / 2, a_y)
    cell.poly_contact(a_x, a_y)
    cell.paint("m1", 1.46, a_y - BAR, 1.92, a_y + BAR)
    cell.label("A", "m1", 1.46, a_y - BAR, 1.92, a_y + BAR)
    return cell


if __name__ == "__main__":
    magic.main(build)
