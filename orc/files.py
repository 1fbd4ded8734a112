"""Kit folder, TOML and GDS readers and the output writer that the tools share."""

import os
import tomllib
from pathlib import Path

KIT = "ihp-sg13g2"


class FileError(Exception):
    pass


def kit():
    """The ihp-sg13g2 folder under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FileError("PDK_ROOT is not set")
    folder = Path(root) / KIT
    if not folder.is_dir():
        raise FileError(f"no {KIT} under PDK_ROOT ({root})")
    return folder


def read_toml(path, what):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise FileError(f"{path}: {what} not found") from None
    except OSError as error:
        raise FileError(f"{path}: {what} unreadable ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise FileError(f"{path}: not valid TOML ({error})") from None


def read_gds(path):
    import klayout.db as db

    path = Path(path)
    if not path.is_file():
        raise FileError(f"{path}: GDS file not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise FileError(f"{path}: unreadable GDS ({error})") from None
    return layout


def write(path, text):
    """Writes through NAME.part and a rename, so a failure leaves the old file or none."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    scratch = path.with_name(path.name + ".part")
    scratch.write_text(text)
    os.replace(scratch, path)
