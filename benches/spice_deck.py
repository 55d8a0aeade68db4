#!/usr/bin/env python3
# --------------------------------------------------------------------------
# spice_deck.py    Command-bench decks at the run's corner
# --------------------------------------------------------------------------
"""Write and run an ngspice deck inside a signoff command bench.

The run deck holds the bench's title, the corner header and cell netlist
that signoff gives in $SIGNOFF_HEADER and $SIGNOFF_NETLIST, then the deck
with every project file that it includes typed in place and $ROOT set to
the project's root. ngspice lowercases quoted strings, so each d_cosim
image is copied into the run folder under a lowercase name and passed by
that relative name. Any ngspice error, a co-simulator that cannot start,
a time-out or a missing output raises SimulationError.
"""

import os
import re
import shutil
import signal
import subprocess
import time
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
SIM_ARGS = re.compile(r'(sim_args\s*=\s*\[\s*")([^"]+)(")', re.IGNORECASE)
QUOTED_PATH = re.compile(r'"(/[^"]*)"')

# A co-simulator that cannot start leaves ngspice running with a dead
# controller, or deadlocked in the Icarus shim, so these stop a run at once.
COSIM_FAILURES = re.compile(r"^.*(unable to open input file|"
                            r"mismatched xspice/co-simulator \w+ counts).*$",
                            re.IGNORECASE | re.MULTILINE)
POLL_SECONDS = 1.0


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


def localise_images(lines, folder):
    """LINES with each d_cosim image copied into FOLDER under a lowercase name.

    Two images with one lowercase name would overwrite each other, so that
    raises SimulationError, as does any absolute path left in a string.
    """
    copied = {}

    def local(match):
        source = Path(match.group(2))
        if not source.is_file():
            raise SimulationError(f"no co-simulation image {source}")
        name = source.name.lower()
        if copied.setdefault(name, source) != source:
            raise SimulationError(f"two co-simulation images named {name}")
        shutil.copyfile(source, folder / name)
        return match.group(1) + name + match.group(3)

    result = []
    for line in lines:
        if not line.lstrip().startswith("*"):
            line = SIM_ARGS.sub(local, line)
            quoted = QUOTED_PATH.search(line)
            if quoted:
                raise SimulationError(f"absolute path in a string, which ngspice lowercases: "
                                      f"{quoted.group(1)}")
        result.append(line)
    return result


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
    body = localise_images(body, folder)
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
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=stream,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            returncode = watch(process, log, deck, minutes)
        finally:
            if process.poll() is None:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
    text = log.read_text(errors="replace")
    found = COSIM_FAILURES.search(text)
    if found:
        raise SimulationError(f"{deck}: co-simulator failed: {found.group(0).strip()}, see {log}")
    if returncode != 0:
        raise SimulationError(f"ngspice exited with {returncode} on {deck}, see {log}")
    found = ERROR_PATTERNS.search(text)
    if found:
        raise SimulationError(f"{deck}: {found.group(0).strip()}, see {log}")
    for name in outputs:
        if not (folder / name).is_file():
            raise SimulationError(f"{deck} wrote no {name}, see {log}")
    return text


def watch(process, log, deck, minutes):
    """Wait for PROCESS, reading LOG as it grows; returns the exit code.

    A co-simulator failure in the log stops the run at once.
    """
    deadline = time.monotonic() + 60 * minutes
    seen = ""
    with open(log, errors="replace") as stream:
        while True:
            try:
                return process.wait(timeout=POLL_SECONDS)
            except subprocess.TimeoutExpired:
                pass
            # keep the last partial line, so a message split across reads is found
            seen = seen[seen.rfind("\n") + 1:] + stream.read()
            found = COSIM_FAILURES.search(seen)
            if found:
                raise SimulationError(f"{deck}: co-simulator failed: {found.group(0).strip()}, "
                                      f"see {log}")
            if time.monotonic() > deadline:
                raise SimulationError(f"{deck} ran past {minutes} minutes")
