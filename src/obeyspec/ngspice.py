# Running ngspice

import math
import re
import shutil
import subprocess
from pathlib import Path

THREADS = re.compile(r"^\s*set\s+num_threads\s*=\s*1\s*$", re.IGNORECASE | re.MULTILINE)
ASSIGNMENT = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?")
ERROR = re.compile(r"\berror\b|^\s*fatal\b", re.IGNORECASE)


class NgspiceError(RuntimeError):
    pass


def executable():
    path = shutil.which("ngspice")
    if path is None:
        raise NgspiceError("ngspice is not on PATH")
    return path


def parse_values(text, deck="the deck"):
    """Every `name = number` line of ngspice's output, as a dict of floats.

    A line that has that shape but no finite number after the sign, and a name
    printed twice, are errors.
    """
    values = {}
    for line in text.splitlines():
        match = ASSIGNMENT.fullmatch(line)
        if not match:
            continue
        name, value = match.groups()
        if not NUMBER.fullmatch(value):
            raise NgspiceError(f"{deck}: unparsed value in {line.strip()!r}")
        number = float(value)
        if not math.isfinite(number):
            raise NgspiceError(f"{deck}: {name} is not a finite number ({value})")
        if name in values:
            raise NgspiceError(f"{deck}: {name} is printed more than once")
        values[name] = number
    return values


def first_error(text):
    for line in text.splitlines():
        if ERROR.search(line):
            return line.strip()
    return None


def run(deck_text, folder, name="deck.cir", expect=(), osdi=()):
    """Run one deck in batch mode in its own folder and return its printed values.

    An earlier deck of the same name is overwritten and its log removed first. The
    deck must set num_threads to 1, and every name in expect must be printed. The
    compiled models in osdi are loaded through a .spiceinit in the folder.
    """
    folder = Path(folder)
    deck = folder / name
    if not THREADS.search(deck_text):
        raise NgspiceError(f"{deck}: the deck does not set num_threads=1")
    program = executable()

    # write the deck beside a fresh log
    folder.mkdir(parents=True, exist_ok=True)
    log = deck.with_suffix(".log")
    log.unlink(missing_ok=True)
    deck.write_text(deck_text)

    # load compiled models before the deck is read, since .control comes too late
    init = folder / ".spiceinit"
    if osdi:
        init.write_text("".join(f"osdi {path}\n" for path in osdi))
    else:
        init.unlink(missing_ok=True)

    # run it, keeping every line that ngspice prints
    result = subprocess.run([program, "-b", deck.name], cwd=folder,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.write_text(output)

    # ngspice can exit 0 after an error in a control block, so read the log too
    error = first_error(output)
    if result.returncode != 0 or error:
        reason = error or f"exit status {result.returncode}, and no error line"
        raise NgspiceError(f"ngspice failed on {deck}: {reason} (log {log})")

    values = parse_values(output, deck)
    missing = [key for key in expect if key not in values]
    if missing:
        raise NgspiceError(f"{deck} printed no {', '.join(missing)} (log {log})")
    return values
