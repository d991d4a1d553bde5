# ============================================================================
# spice.py  ngspice runs, printed figures and written tables
# ============================================================================

import math
import re
import subprocess
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
TROUBLE = re.compile(r"error|failed|aborted|singular|timestep too small|not found|no such|not available|invalid|can.t",
                     re.IGNORECASE)

# ngspice falls back from one operating-point method to the next and reports
# each that gave up; a point that none reaches ends in an error line.
HOMOTOPY = re.compile(r"^Warning: (Dynamic gmin|True gmin|Source) stepping failed$")


class SimulationError(RuntimeError):
    pass


def assemble(template, includes, settings=()):
    """Deck text: the template's title line, then includes, then the body."""
    text = Path(template).read_text()
    title, _, body = text.partition("\n")
    base = Path(template).resolve().parent

    lines = [title]
    lines += [f".include {Path(path).resolve()}" for path in includes]
    body = re.sub(r"^(\.include\s+)(\S+)",
                  lambda match: match.group(1) + str((base / match.group(2)).resolve()),
                  body, flags=re.MULTILINE)

    # control variables the body reads
    if settings:
        lines.append(".control")
        lines += [f"set {name} = ( {' '.join(str(value) for value in values)} )"
                  for name, values in settings]
        lines.append(".endc")
    return "\n".join(lines) + "\n" + body


def parse_figures(log):
    """Every "name = number" line, in order; names may repeat."""
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise SimulationError(f"unreadable figure: {line.strip()}")
        if not math.isfinite(value):
            raise SimulationError(f"figure is not finite: {line.strip()}")
        figures.setdefault(name, []).append(value)
    return figures


def run(deck, folder, name, expect):
    """Runs one deck in folder; returns its figures, each name in expect present."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)

    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}")
    for line in log.splitlines():
        if TROUBLE.search(line) and not HOMOTOPY.search(line):
            raise SimulationError(f"{name}: {line.strip()}")

    figures = parse_figures(log)
    missing = [item for item in expect if item not in figures]
    if missing:
        raise SimulationError(f"{name}: no figure {', '.join(missing)}")
    return figures


def read_table(path, columns):
    """A wrdata file as an array of its columns, checked for count and size."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing table {path.name}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as problem:
        raise SimulationError(f"unreadable table {path.name}: {problem}")
    if data.shape[0] < 3 or data.shape[1] != columns:
        raise SimulationError(f"table {path.name} has shape {data.shape}, expected {columns} columns")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"table {path.name} holds a value that is not finite")
    return data.T


def read_complex(path):
    """frequency and complex response from a wrdata file of one complex vector"""
    frequency, real, imaginary = read_table(path, 3)
    return frequency, real + 1j * imaginary
