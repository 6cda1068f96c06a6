# ======================================================================
# ngspice.py  Batch ngspice runs for command benches
# ======================================================================
"""Decks that a command bench writes and runs itself, under signoff's settings."""

import os
import re
import subprocess
from pathlib import Path

from bentar.figures import BadInput, number

ROOT = Path(__file__).resolve().parents[1]

ERROR_LINE = re.compile(r"^\s*(error\b|.*\berror:)|\bfailed\b|\bnot found\b|singular matrix|timestep too small",
                        re.IGNORECASE)


class SimulationFailed(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise BadInput(f"${name} is not set")
    return value


# signoff gives every command bench $SPICE_USERINIT_DIR, whose .spiceinit
# holds the settings of its own deck runs (one thread, ngbehavior=hsa, the
# project root on the source path). A run without it fails, to avoid
# simulating the kit under other settings.
def start_file():
    path = Path(environment("SPICE_USERINIT_DIR")) / ".spiceinit"
    if not path.is_file():
        raise BadInput(f"{path} does not exist")
    return path


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def flatten(path, cells, seen=()):
    """A deck's text with its includes read in, less the listed cells' own files.

    An include is looked up beside its file, then from the project's root,
    as in signoff's deck runs. The listed cells come from $SIGNOFF_NETLIST,
    and $ROOT becomes the project's root."""
    path = Path(path).resolve()
    if path in seen:
        raise BadInput(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        include = re.match(r"^\s*\.include\s+\"?([^\s\"]+)\"?", line, re.IGNORECASE)
        if include:
            target = path.parent / include[1]
            if not target.exists():
                target = ROOT / include[1]
            if not target.is_file():
                raise BadInput(f"{path}: no file {include[1]} beside it or in the project")
            target = target.resolve()
            if target.suffix == ".spice" and target.stem in cells:
                continue
            lines.append(flatten(target, cells, seen + (path,)))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def preamble(title, header, netlist):
    return f"{title}\n.include {header}\n.include {netlist}\n"


def run_deck(directory, name, deck, rawfile=None):
    """Write NAME.sp in directory, run it with ngspice in batch mode there and return its log.

    With rawfile, the saved vectors are written there too."""
    start_file()
    directory = Path(directory)
    deck_path = directory / f"{name}.sp"
    log_path = directory / f"{name}.log"
    deck_path.write_text(deck)
    with open(log_path, "w") as log:
        options = ["-r", str(rawfile)] if rawfile else []
        result = subprocess.run(["ngspice", "-b", *options, deck_path.name], cwd=directory, stdout=log,
                                stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
    text = log_path.read_text()
    if result.returncode != 0:
        raise SimulationFailed(f"ngspice stopped with code {result.returncode} on {deck_path}, see {log_path}")
    errors = error_lines(text)
    if errors:
        raise SimulationFailed(f"{deck_path}: {errors[0]} (see {log_path})")
    return text


def error_lines(log):
    return [line.strip() for line in log.splitlines() if ERROR_LINE.search(line)]


def required(values, name):
    """The numbers printed under name, from figures.every_value()."""
    if name not in values:
        raise SimulationFailed(f"{name} was never printed")
    return [number(name, word) for word in values[name]]
