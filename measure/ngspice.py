"""ngspice decks and runs of the scripts"""

import os
import re
import shutil
import subprocess
from pathlib import Path

# ngspice settings of the sign-off runs, so that a command bench's decks give the same figures as a plain bench
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# Log lines that void a run: ngspice errors, an operating point that fell back to a transient, and a
# co-simulation whose ports do not match, which leaves the logic outputs at 0
VOIDING = re.compile(r"error|fatal|aborted|transient op|no such|singular|mismatched", re.IGNORECASE)

PLACEHOLDER = re.compile(r"\$([A-Z][A-Z_]*)\b")


class NgspiceError(Exception):
    pass


def fill(text, values):
    """Replace each $NAME (capitals) of a deck template; a name without a value is an error.

    ngspice's own $&vector and $variable forms are lower case after the $, so they stay.
    """
    def replace(match):
        key = match.group(1)
        if key not in values:
            raise NgspiceError(f"deck placeholder ${key} has no value")
        return str(values[key])
    return PLACEHOLDER.sub(replace, text)


def write_deck(path, template, values, head=()):
    """Write a deck from its template, with the placeholders filled in and the head lines under the title."""
    path = Path(path)
    title, _, body = fill(Path(template).read_text(), values).partition("\n")
    path.write_text("\n".join([title, *head]) + "\n" + body)
    return path


def run_ngspice(deck, log, timeout):
    """Run a deck in its folder on one thread, write the log beside it and return the log text."""
    deck = Path(deck)
    folder = deck.parent
    log = folder / log
    program = shutil.which("ngspice")
    if program is None:
        raise NgspiceError("ngspice is not on PATH")

    # Run in the deck's folder, where a start-up file applies
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        completed = subprocess.run([program, "-b", deck.name], cwd=folder, env=environment,
                                   capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise NgspiceError(f"{deck}: ngspice still running after {timeout} s, stopped") from None
    text = completed.stdout + completed.stderr
    log.write_text(text)

    # Check the log as well as the exit code, because ngspice can exit 0 after an error
    if completed.returncode != 0:
        raise NgspiceError(f"{log}: ngspice exited with {completed.returncode}")
    for line in text.splitlines():
        if VOIDING.search(line):
            raise NgspiceError(f"{log}: ngspice: {line.strip()}")
    return text
