"""Reader of the corner table of the library's limits, signoff/cells.limits.toml."""

from pathlib import Path

from orc import files

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "cells.limits.toml"


class LimitsError(Exception):
    pass


def corners(path=LIMITS):
    """{name: corner} of the limits file."""
    try:
        data = files.read_toml(path, "limits file")
    except files.FileError as error:
        raise LimitsError(str(error)) from None
    return by_name(data.get("corner"), path)


def by_name(rows, where):
    """{name: corner} of a list of [[corner]] tables; every name must be given once."""
    if not isinstance(rows, list) or not rows:
        raise LimitsError(f"{where}: no [[corner]]")
    found = {}
    for row in rows:
        name = row.get("name") if isinstance(row, dict) else None
        if not isinstance(name, str) or not name:
            raise LimitsError(f"{where}: a [[corner]] has no name")
        if name in found:
            raise LimitsError(f"{where}: corner {name} is listed twice")
        found[name] = row
    return found
