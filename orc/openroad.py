"""Runs openroad on a Tcl script that writes a dump file, for the checks that read a block."""

import subprocess
from pathlib import Path


def run_dump(load, body, what, out, error):
    """Writes LOAD, the dump path and BODY as one script, runs it and returns the dump.
    Every failure raises ERROR with a message that names WHAT was read."""
    out = Path(out)
    script = out.with_suffix(".tcl")
    script.write_text(load + f"set dump_path {{{out.resolve()}}}\n" + body)
    if out.exists():
        out.unlink()
    try:
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                              capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise error("openroad not found") from None
    if done.returncode != 0 or not out.is_file():
        tail = (done.stdout + done.stderr).strip().splitlines()[-3:]
        raise error(f"openroad could not dump {what} (exit {done.returncode}): {' | '.join(tail)}")
    return out.read_text()


def dump_db(odb, out, body, error):
    """The dump of BODY run on a database."""
    odb = Path(odb)
    if not odb.is_file():
        raise error(f"{odb}: database not found")
    return run_dump(f"read_db {{{odb.resolve()}}}\n", body, odb, out, error)


def records(text, where, error):
    """(line number, words, line) of each line of a dump up to its end line. Text after the
    end line, or no end line at all, raises ERROR when the reading reaches it."""
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if ended:
            raise error(f"{where}:{number}: text after the end line")
        if words == ["end"]:
            ended = True
            continue
        yield number, words, line
    if not ended:
        raise error(f"{where}: no end line, so the dump is cut short")
