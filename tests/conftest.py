# ============================================================================
# conftest.py  Runs project decks on ideal test cells
# ============================================================================

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["lia_bias", "lia_preamp", "lia_highpass", "lia_transconductor", "lia_tia"]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


INIT = ["set num_threads=1", "optran 1 1 1 0 10u 0"]


def write_config(path, bench, overrides, deck=None, init=INIT):
    lines = [
        'include = "signoff/lia.limits.toml"',
        "[library]",
        "cells = [" + ", ".join(f'"{cell}"' for cell in CELLS) + "]",
        'schematic = "tests/cases/ideal/{cell}.spice"',
        "[spice]",
        "init = [" + ", ".join(f'"{line}"' for line in init) + "]",
    ]
    for cell, schematic in overrides.items():
        lines += ["[[cell]]", f'name = "{cell}"', f'schematic = "{schematic}"']
    lines += ["[[bench]]", f'name = "{bench}"', f'deck = "{deck or f"benches/{bench}.sp"}"']
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def run_deck(tmp_path, request):
    """Run one project deck at one corner on the ideal cells; return its figures."""

    def run(bench, overrides=None, corner="tt"):
        name = "test_" + re.sub(r"\W", "_", request.node.name)
        config = tmp_path / f"{name}.toml"
        write_config(config, bench, overrides or {})
        result = subprocess.run(
            ["signoff", "sim", str(config), bench, "--corner", corner],
            cwd=ROOT, capture_output=True, text=True, timeout=600,
        )
        log = ROOT / "build" / "signoff" / f"{name}.sim.{bench}" / "spec" / bench / corner / "run.log"
        figures = {}
        if log.exists():
            for line in log.read_text().splitlines():
                match = FIGURE.match(line)
                if match:
                    figures.setdefault(match.group(1), []).append(float(match.group(2)))
        return result, figures

    return run
