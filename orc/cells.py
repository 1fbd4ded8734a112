"""Reader of the cell descriptions, cells/NAME/cell.toml."""

from pathlib import Path

from orc import files

ROOT = Path(__file__).resolve().parent.parent
DIRECTIONS = ("input", "output", "inout")


class CellError(Exception):
    pass


def location(cell, root=ROOT):
    """The path of a description, given as a Path or by its cell's name."""
    if isinstance(cell, Path):
        return cell
    return Path(root) / "cells" / cell / "cell.toml"


def read(cell, root=ROOT):
    """The description's tables as written, unchecked."""
    try:
        return files.read_toml(location(cell, root), "cell description")
    except files.FileError as error:
        raise CellError(str(error)) from None


def load(cell, root=ROOT):
    """The description, checked for what every tool relies on."""
    path = location(cell, root)
    data = read(path)

    name = data.get("name")
    if not isinstance(name, str) or not name:
        raise CellError(f"{path}: missing name")
    rows = data.get("rows")
    if rows not in (1, 2):
        raise CellError(f"{path}: rows must be 1 or 2, not {rows!r}")

    supplies = data.get("supplies")
    if not isinstance(supplies, dict) or not supplies:
        raise CellError(f"{path}: missing [supplies]")
    for supply, kind in supplies.items():
        if not isinstance(kind, str) or not kind.endswith(("_power", "_ground")):
            raise CellError(f"{path}: supply {supply} has no power or ground type ({kind!r})")

    pins = data.get("pin")
    if not isinstance(pins, list) or not pins:
        raise CellError(f"{path}: no [[pin]]")
    seen = set(supplies)
    for entry in pins:
        pin = entry.get("name") if isinstance(entry, dict) else None
        direction = entry.get("direction") if isinstance(entry, dict) else None
        if not isinstance(pin, str) or not pin:
            raise CellError(f"{path}: a [[pin]] has no name")
        if direction not in DIRECTIONS:
            raise CellError(f"{path}: pin {pin} has direction {direction!r}")
        if pin in seen:
            raise CellError(f"{path}: pin {pin} is listed twice")
        seen.add(pin)
    return data
