"""ngspice runs for the characteriser: corners, netlists, decks and measures."""

import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from orc import files, limits

KIT = files.KIT
MODEL_LIB = "libs.tech/ngspice/models/cornerMOSlv.lib"
OSDI_DIR = "libs.tech/ngspice/osdi"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

# The default charge tolerance (10 fC) lets a 20 ps edge at light load pass in two steps, so
# its slew reads 2x long. These settle delays and slews to 0.5 ps at the default step.
OPTIONS = "reltol=1e-4 chgtol=1e-16"


class SpiceError(Exception):
    """A netlist, deck or ngspice run that can't give trusted numbers."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def model_section(self):
        return "mos_" + self.process


def load_corner(limits_path, name):
    try:
        rows = limits.corners(limits_path)
    except limits.LimitsError as error:
        raise SpiceError(str(error)) from None
    if name not in rows:
        raise SpiceError(f"{limits_path}: no [[corner]] named {name!r}")
    row = rows[name]
    return Corner(row["name"], row["process"], float(row["vdd"]), float(row["temp"]))


def pdk_root():
    try:
        kit = files.kit()
    except files.FileError as error:
        raise SpiceError(str(error)) from None
    if not (kit / MODEL_LIB).is_file():
        raise SpiceError(f"no ngspice models under $PDK_ROOT/{KIT}/{MODEL_LIB}")
    return kit


def deck_header(title, corner):
    kit = pdk_root()
    return [
        f"* {title}",
        f'.lib "{kit / MODEL_LIB}" {corner.model_section}',
        f".temp {corner.temp:g}",
        ".option num_threads=1",
        f".option {OPTIONS}",
    ]


def spiceinit_text():
    kit = pdk_root()
    return "".join(f"osdi '{kit / OSDI_DIR / name}'\n" for name in OSDI)


# netlists

@dataclass
class Subckt:
    name: str
    ports: list
    text: str


ELEMENT = re.compile(r"^[A-Za-z]\S*\s")


def read_subckt(path, name):
    """Reads cell NAME from a flat netlist, extracted or CDL, and returns its ports and text.

    CDL writes the kit's MOSFETs as M devices, but the ngspice models are subcircuits, so
    such lines get an X prefix.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: netlist missing")
    lines = path.read_text(errors="replace").splitlines()
    if not any(line.strip() for line in lines):
        raise SpiceError(f"{path}: netlist empty")

    body, ports, inside = [], None, False
    for line_number, raw in enumerate(lines, 1):
        line = raw.strip()
        if not line or line.startswith(("*", "$")):
            continue
        words = line.split()
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            ports = [word for word in words[2:] if "=" not in word]
            inside = True
            continue
        if not inside:
            continue
        if key.startswith(".ends"):
            inside = False
            break
        if line.startswith("+"):
            body.append(line)
            continue
        if not ELEMENT.match(line + " ") or len(words) < 3:
            raise SpiceError(f"{path}:{line_number}: unreadable netlist line: {raw[:60]!r}")
        if key[0] == "m" and len(words) > 5 and words[5].lower().startswith("sg13_"):
            line = "X" + line
        body.append(line)

    if ports is None:
        raise SpiceError(f"{path}: no .subckt {name}")
    if inside:
        raise SpiceError(f"{path}: .subckt {name} has no .ends")
    if not body:
        raise SpiceError(f"{path}: .subckt {name} has no devices")
    text = "\n".join([f".subckt {name} {' '.join(ports)}", *body, f".ends {name}"])
    return Subckt(name, ports, text)


# measures

MEASURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")
FAILED_LINE = re.compile(r"^\s*\.meas\w*\s+\w+\s+(\S+).*failed", re.IGNORECASE)
ERROR_MEASURE = re.compile(r"^\s*Error:\s*measure\s+(\S+)", re.IGNORECASE)


def parse_measures(log_text, names):
    """Returns {name: value} for every expected measure, or raises naming the bad ones."""
    wanted = {name.lower() for name in names}
    found, failed, garbage = {}, set(), set()
    for line in log_text.splitlines():
        for pattern in (FAILED_LINE, ERROR_MEASURE):
            hit = pattern.match(line)
            if hit and hit.group(1).lower() in wanted:
                failed.add(hit.group(1).lower())
        hit = MEASURE_LINE.match(line)
        if not hit or hit.group(1).lower() not in wanted:
            continue
        key, word = hit.group(1).lower(), hit.group(2)
        if word.lower().startswith("failed"):
            failed.add(key)
            continue
        try:
            value = float(word)
        except ValueError:
            garbage.add(key)
            continue
        if not math.isfinite(value):
            garbage.add(key)
            continue
        found[key] = value

    missing = wanted - found.keys() - failed - garbage
    problems = []
    for label, keys in (("failed", failed), ("unreadable", garbage), ("missing", missing)):
        if keys:
            shown = ", ".join(sorted(keys)[:6]) + (" ..." if len(keys) > 6 else "")
            problems.append(f"{len(keys)} {label} ({shown})")
    if problems:
        raise SpiceError("measures " + "; ".join(problems))
    return {name: found[name.lower()] for name in names}


# runs

ERROR_WORDS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                         r"no such vector|unknown subckt|could not find", re.IGNORECASE)


@dataclass
class Run:
    name: str
    folder: Path
    deck: str
    measures: list
    retry: str = ""


def run_one(run):
    """Runs one deck in its own folder on one thread and returns its measures.

    ngspice 45 can stop with 'timestep too small' on the very last point of a transient for
    some pairs of stop time and step limit, so a run that has a retry deck (another step
    limit) gets one more go.
    """
    try:
        return run_deck(run.name, run.folder, "deck", run.deck, run.measures)
    except SpiceError as error:
        if not run.retry or "timestep too small" not in str(error).lower():
            raise
    return run_deck(run.name, run.folder, "retry", run.retry, run.measures)


def run_deck(name, folder, stem, text, measures):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text())
    deck = folder / f"{stem}.sp"
    log = folder / f"{stem}.log"
    deck.write_text(text if text.endswith("\n") else text + "\n")
    if log.exists():
        log.unlink()

    env = dict(os.environ, OMP_NUM_THREADS="1", PDK=KIT)
    try:
        done = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=folder,
                              env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise SpiceError(f"{name}: ngspice not found") from error
    text = log.read_text(errors="replace") if log.exists() else ""
    for line in text.splitlines():
        if ERROR_WORDS.search(line) and not ERROR_MEASURE.match(line):
            raise SpiceError(f"{name}: ngspice: {line.strip()[:100]} (see {log})")
    if done.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited {done.returncode} (see {log})")
    try:
        return parse_measures(text, measures)
    except SpiceError as error:
        raise SpiceError(f"{name}: {error} (see {log})") from None


def run_all(runs, jobs):
    """Runs every deck on a pool of JOBS workers; the first failure stops the rest."""
    results = {}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {run.name: pool.submit(run_one, run) for run in runs}
        try:
            for name, future in futures.items():
                results[name] = future.result()
        except BaseException:
            for future in futures.values():
                future.cancel()
            raise
    return results


def number(value):
    """SPICE text of a float, exact enough for a deck."""
    return f"{value:.9g}"
