"""Layout of iso_and_x1, one row high on VDDV and VSS."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from orc import magic  # noqa: E402

SITES = 6

# gate columns, left to right: A, AN, ISO
GATE_L = 0.13
GATES = {"A": 0.54, "AN": 1.05, "ISO": 1.56}
# diffusion contact columns between and beside the gates
COLUMNS = [0.35, 0.86, 1.37, 1.88]
ACTIV_X = (0.20, 2.03)

NMOS_Y = (0.48, 1.22)
PMOS_Y = (2.18, 3.30)
LOWER_PAD_Y = 1.46
UPPER_PAD_Y = 1.96


def build():
    tpl = magic.load_template()
    height = tpl.cell_height(1)
    cell = magic.Cell("iso_and_x1", tpl.cell_width(SITES), height)
    magic.single_row(cell, tpl)

    # devices
    cell.paint("ndiff", ACTIV_X[0], NMOS_Y[0], ACTIV_X[1], NMOS_Y[1])
    cell.paint("pdiff", ACTIV_X[0], PMOS_Y[0], ACTIV_X[1], PMOS_Y[1])
    for left in GATES.values():
        cell.paint("poly", left, NMOS_Y[0] - 0.18, left + GATE_L, PMOS_Y[1] + 0.18)

    # source and drain contacts; the PMOS node between AN and ISO is the series node
    nmos = [cell.contacts("ndc", x, *NMOS_Y) for x in COLUMNS]
    pmos = [cell.contacts("pdc", x, *PMOS_Y) for index, x in enumerate(COLUMNS) if index != 2]
    half = magic.CONT / 2

    # VSS: NMOS sources of the inverter and of both pull-downs
    for x in (COLUMNS[1], COLUMNS[3]):
        cell.paint("m1", x - half, 0.0, x + half, nmos[0][1])
    # VDDV: PMOS source of the inverter and of the series stack
    cell.paint("m1", COLUMNS[1] - half, pmos[1][0], COLUMNS[1] + half, height)

    # AN: inverter drains, up the left side to the AN gate
    x = COLUMNS[0]
    cell.paint("m1", x - half, nmos[0][0], x + half, pmos[0][1])
    an_x = 1.00
    cell.paint("poly", an_x, UPPER_PAD_Y - 0.15, GATES["AN"] + GATE_L, UPPER_PAD_Y + 0.15)
    cell.poly_contact(an_x, UPPER_PAD_Y)
    cell.paint("m1", x - half, UPPER_PAD_Y - 0.13, an_x + half, UPPER_PAD_Y + 0.13)

    # A: poly contact right of the AN strap
    a_x = 0.70
    cell.paint("poly", GATES["A"], LOWER_PAD_Y - 0.15, a_x + 0.15, LOWER_PAD_Y + 0.15)
    cell.poly_contact(a_x, LOWER_PAD_Y)
    cell.paint("m1", a_x - half, 1.33, 0.92, 1.65)
    cell.label("A", "m1", a_x - half, 1.33, 0.92, 1.65)

    # ISO: poly contact on its gate above the Y crossing
    iso_x = GATES["ISO"] + GATE_L / 2
    cell.poly_contact(iso_x, UPPER_PAD_Y)
    cell.paint("m1", 1.26, UPPER_PAD_Y - 0.13, iso_x + half, UPPER_PAD_Y + 0.13)
    cell.label("ISO", "m1", 1.26, UPPER_PAD_Y - 0.13, iso_x + half, UPPER_PAD_Y + 0.13)

    # Y: NMOS drain between AN and ISO, PMOS drain right of ISO, joined on the right side
    y_x = 2.28
    x = COLUMNS[2]
    cell.paint("m1", x - half, nmos[2][0], x + half, LOWER_PAD_Y + 0.13)
    cell.paint("m1", x - half, LOWER_PAD_Y - 0.13, y_x + half, LOWER_PAD_Y + 0.13)
    cell.paint("m1", y_x - half, LOWER_PAD_Y - 0.13, y_x + half, 3.10)
    x = COLUMNS[3]
    cell.paint("m1", x, 2.70, y_x, 2.96)
    cell.label("Y", "m1", y_x - half, LOWER_PAD_Y - 0.13, y_x + half, 3.10, direction="output")
    return cell


if __name__ == "__main__":
    magic.main(build)
