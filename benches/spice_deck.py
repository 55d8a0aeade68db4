#!/usr/bin/env python3
# --------------------------------------------------------------------------
# spice_deck.py    Command-bench decks at the run's corner
# --------------------------------------------------------------------------
"""Write and run an ngspice deck inside a signoff command bench.

The run deck holds the bench's title, the corner header and cell netlist
that signoff gives in $SIGNOFF_HEADER and $SIGNOFF_NETLIST, then the deck
with every project file that it includes typed in place and $ROOT set to
the project's root. Any ngspice error, a time-out or a missing output
raises SimulationError.
"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# ngspice reads these from the run folder; the same settings as signoff's own runs
SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

ERROR_PATTERNS = re.compile(r"^\s*(error|fatal)\b|simulation interrupted|"
                            r"timestep too small|singular matrix|run simulation\(s\) aborted",
                            re.IGNORECASE | re.MULTILINE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


class SimulationError(Exception):
    """A simulation did not run to its end."""


def environment_file(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set: run inside a signoff command bench")
    path = Path(value)
    if not path.is_file():
        raise SimulationError(f"{name} names {path}, which does not exist")
    return path


def expand(path, seen=()):
    """A project deck with its own includes typed in and $ROOT resolved."""
    path = Path(path).resolve()
    if path in seen:
        raise SimulationError(f"{path} includes itself")
    if not path.is_file():
        raise SimulationError(f"no deck {path}")
    lines = []
    for line in path.read_text().splitlines():
        line = line.replace("$ROOT", str(ROOT))
        match = INCLUDE.match(line)
        if match:
            target = Path(match.group(1).strip("\"'"))
            if not target.is_absolute():
                target = path.parent / target
            if ROOT in target.resolve().parents:
                lines.append(f"* {path.name}: {line.strip()}")
                lines.extend(expand(target, seen + (path,)))
                continue
        lines.append(line)
    return lines


def write_deck(deck, folder, title=None, params=()):
    """run.sp in FOLDER for DECK at the run's corner; returns its path.

    PARAMS are lines (such as ".param offset = 1e-4") placed after the
    includes and ahead of the deck.
    """
    header = environment_file("SIGNOFF_HEADER")
    netlist = environment_file("SIGNOFF_NETLIST")
    body = expand(deck)
    if title is None:
        title, body = body[0], body[1:]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    run = folder / "run.sp"
    run.write_text("\n".join([title, f".include {header}", f".include {netlist}", *params, *body,
                              ""]))
    return run


def run(deck, folder, minutes, outputs=()):
    """Run DECK in FOLDER and return its log; every file of OUTPUTS must exist."""
    folder = Path(folder)
    log = folder / "run.log"
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    try:
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=stream,
                                  stderr=subprocess.STDOUT, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck} ran past {minutes} minutes") from None
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode} on {deck}, see {log}")
    found = ERROR_PATTERNS.search(text)
    if found:
        raise SimulationError(f"{deck}: {found.group(0).strip()}, see {log}")
    for name in outputs:
        if not (folder / name).is_file():
            raise SimulationError(f"{deck} wrote no {name}, see {log}")
    return text
