# ============================================================================
# test_datasheet.py  Datasheet generator on made-up runs
# ============================================================================

import importlib.util
import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "datasheet.py"

spec = importlib.util.spec_from_file_location("datasheet", SCRIPT)
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

LIMITS = """
kind = "models"
kit  = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name   = "gain_000"
figure = "gain.gain_000_db"
min    = 76
max    = 86
unit   = "dB"
about  = "Chain gain"

[[spec]]
name   = "pm_tia"
figure = "stability_tia.pm_deg"
min    = 55
unit   = "deg"
about  = "Transimpedance margin"

[[spec]]
name   = "noise_10k"
figure = "noise.vn_10k"
max    = 30
unit   = "nV/rtHz"
about  = "Input noise"

[[spec]]
name   = "power"
figure = "power.power_uw"
max    = 1900
unit   = "uW"
about  = "Supply power"

[[spec]]
name   = "model_gain"
figure = "model.gain_error_db"
min    = -1
max    = 1
unit   = "dB"
about  = "Model gain error"

[[spec]]
name   = "reserve"
figure = "model.reserve_error_pct"
min    = -10
max    = 10
unit   = "%"
about  = "Reserve error"
"""

CHAIN = """
include = "signoff/lia.limits.toml"

[library]
cells = ["lia_preamp", "lia_tia"]
schematic = "cells/{cell}.spice"

[[cell]]
name   = "lia_preamp"
layout = "build/layout/lia_preamp.gds"

[[spec]]
name    = "out_offset"
figure  = "cmrr.out_offset_mv"
min     = -100
max     = 100
unit    = "mV"
samples = 3
about   = "Output offset"
"""

PREAMP_LIMITS = """
kind = "analog"
kit  = "sky130"

[[spec]]
name   = "preamp_noise_10k"
figure = "preamp_noise.vn_10k"
max    = 30
unit   = "nV/rtHz"
about  = "Preamplifier noise"
"""

PREAMP = """
include = "signoff/lia_preamp.limits.toml"

[library]
cells  = ["lia_preamp"]
layout = "build/layout/lia_preamp.gds"
"""

# Greatest before least in gain_000, least before greatest in pm_tia, and two
# figures at tt in pm_tia, of which the one nearer its limit is typical.
CHAIN_VALUES = [
    ("gain_000", "tt", 80.0, "dB"),
    ("gain_000", "ss_cold", 84.5, "dB"),
    ("gain_000", "ff_hot", 77.25, "dB"),
    ("pm_tia", "ss_cold", 58.75, "deg"),
    ("pm_tia", "tt", 70.5, "deg"),
    ("pm_tia", "tt", 66.0, "deg"),
    ("pm_tia", "ff_hot", 88.5, "deg"),
    ("power", "tt", 800.0, "uW"),
    ("model_gain", "tt", 0.25, "dB"),
    ("model_gain", "ss_cold", -0.5, "dB"),
    ("reserve", "tt", -4.0, "%"),
    ("reserve", "ss_cold", 6.0, "%"),
    ("out_offset", "tt sample 1", 5.0, "mV"),
    ("out_offset", "tt sample 2", -7.5, "mV"),
    ("out_offset", "tt sample 3", 2.0, "mV"),
]

PREAMP_VALUES = [
    ("preamp_noise_10k", "ss_hot", 12.0, "nV/rtHz"),
    ("preamp_noise_10k", "tt", 10.0, "nV/rtHz"),
]

ABOUT = {"gain_000": "Chain gain", "pm_tia": "Transimpedance margin", "noise_10k": "Input noise",
         "power": "Supply power", "model_gain": "Model gain error", "reserve": "Reserve error",
         "out_offset": "Output offset", "preamp_noise_10k": "Preamplifier noise"}


def write_run(folder, name, rows, values, netlist):
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps({"name": name, "verdict": "OPEN",
                                                    "version": "test", "checks": {}}))
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},{where},{value},{unit},{netlist}" for row, where, value, unit in values]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")

    table = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        figures = [value for entry, _, value, _ in values if entry == row]
        if figures:
            table.append(f"| {ABOUT[row]} | x | x | x | x | {min(figures)} | {max(figures)} "
                         "| met on the schematic |")
        else:
            table.append(f"| {ABOUT[row]} | x |  | x |  |  |  | not measured |")
    (folder / "spec" / "table.md").write_text("\n".join(table) + "\n")


@pytest.fixture
def project(tmp_path):
    root = tmp_path / "project"
    (root / "signoff").mkdir(parents=True)
    (root / "cells").mkdir()
    shutil.copy(ROOT / "cells" / "lia.spice", root / "cells" / "lia.spice")
    (root / "signoff" / "lia.limits.toml").write_text(LIMITS)
    (root / "signoff" / "lia.toml").write_text(CHAIN)
    (root / "signoff" / "lia_preamp.limits.toml").write_text(PREAMP_LIMITS)
    (root / "signoff" / "lia_preamp.toml").write_text(PREAMP)
    (root / "signoff" / "pending").write_text(
        "lia:spec:noise_10k  the noise bench is not run yet\n")

    chain_rows = ["gain_000", "pm_tia", "noise_10k", "power", "model_gain", "reserve",
                  "out_offset"]
    write_run(tmp_path / "runs" / "lia", "lia", chain_rows, CHAIN_VALUES, "schematic")
    write_run(tmp_path / "runs" / "lia_preamp", "lia_preamp", ["preamp_noise_10k"],
              PREAMP_VALUES, "layout")

    log = tmp_path / "plots" / "gain_sweep_tt" / "spec" / "gain_sweep" / "tt" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("f_high_000_bw1_hz = 400000\n")
    return tmp_path


def generate(base):
    output = base / "doc" / "datasheet.md"
    output.parent.mkdir(exist_ok=True)
    code = datasheet.main(["--root", str(base / "project"), "--chain", str(base / "runs" / "lia"),
                           "--block", str(base / "runs" / "lia_preamp"),
                           "--plots", str(base / "plots"), "--records", str(base / "records"),
                           "--output", str(output)])
    return code, output


def table_row(text, name):
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells[0] == name:
            return cells
    raise AssertionError(f"no row {name}")


def test_least_typical_greatest(project):
    code, output = generate(project)
    assert code == 0
    text = output.read_text()

    row = table_row(text, "gain_000")
    assert row[2:7] == ["77.25 dB", "ff_hot", "80 dB", "84.5 dB", "ss_cold"]
    row = table_row(text, "pm_tia")
    assert row[2:7] == ["58.75 °", "ss_cold", "66 °", "88.5 °", "ff_hot"]
    row = table_row(text, "out_offset")
    assert row[2:7] == ["−7.5 mV", "tt sample 2", "2 mV (median)", "5 mV", "tt sample 1"]


def test_marks_and_open_rows(project):
    code, output = generate(project)
    assert code == 0
    text = output.read_text()

    assert table_row(text, "gain_000")[-1] == "transistors, extracted preamplifier"
    assert table_row(text, "model_gain")[-1] == "model"
    assert table_row(text, "reserve")[-1] == "model"
    assert table_row(text, "preamp_noise_10k")[-1] == "extracted"

    row = table_row(text, "noise_10k")
    assert row[2] == row[4] == row[5] == "not measured"
    assert row[8] == "not measured, open (1)"
    assert "the noise bench is not run yet" in text


def test_run_is_named(project):
    code, output = generate(project)
    text = output.read_text()
    assert "Generated by scripts/datasheet.py" in text.splitlines()[2]
    assert "`signoff run signoff/lia.toml`" in text
    assert "file time of report.json" in text


def test_figure_of_merit(project):
    # 40 dB of reserve, 400 kHz, 0.2 uV and 800 uW
    expected = 40 + 10 * math.log10(400e3 / (0.2e-6 * 800e-6))
    code, output = generate(project)
    row = table_row(output.read_text(), "FOM, eq. (6) recomputed (dB)")
    assert row[1] == f"{expected:.1f} (A, B)"


def test_figure_of_merit_not_measured_without_reserve(project):
    values = project / "runs" / "lia" / "spec" / "values.csv"
    values.write_text("\n".join(line for line in values.read_text().splitlines()
                                if not line.startswith("reserve,")) + "\n")
    table = project / "runs" / "lia" / "spec" / "table.md"
    table.write_text(table.read_text().replace(
        "| Reserve error | x | x | x | x | -4.0 | 6.0 | met on the schematic |",
        "| Reserve error | x |  | x |  |  |  | not measured |"))
    code, output = generate(project)
    assert code == 0
    text = output.read_text()
    assert table_row(text, "Dynamic reserve (dB)")[1] == "not measured (model)"
    assert table_row(text, "FOM, eq. (6) recomputed (dB)")[1] == "not measured"


def test_reserve_record_replaces_the_row(project):
    records = project / "records"
    records.mkdir()
    (records / "reserve.csv").write_text(
        "tone_v,error_pct\n1e-06,-0.1\n0.0001,-200\n5e-05,-0.2\n7e-05,-3\n9e-05,-50\n")
    (records / "reserve.txt").write_text("reserve tt: largest passing tone\n")
    code, output = generate(project)
    assert code == 0
    text = output.read_text()
    reserve_db = 20 * math.log10(7e-5 / 200e-9)
    assert table_row(text, "Dynamic reserve (dB)")[1] == f"{reserve_db:.1f} at ε_r = -3 % (C)"
    expected = reserve_db + 10 * math.log10(400e3 / (0.2e-6 * 800e-6))
    assert table_row(text, "FOM, eq. (6) recomputed (dB)")[1] == f"{expected:.1f} (A, B, C)"
    assert "make record-reserve CORNER=tt" in text


def test_largest_passing_tone_in_both_orders():
    rows = [(1e-5, 0.1), (3e-5, -9.9), (2e-5, 0.2)]
    assert datasheet.largest_passing_tone(rows) == 3e-5
    assert datasheet.largest_passing_tone(rows[::-1]) == 3e-5

    # a tone that passes above one that failed is not taken
    rows = [(1e-5, 0.1), (5e-5, 20), (8e-5, 1)]
    assert datasheet.largest_passing_tone(rows) == 1e-5
    assert datasheet.largest_passing_tone(rows[::-1]) == 1e-5
    with pytest.raises(datasheet.DatasheetError):
        datasheet.largest_passing_tone([(1e-5, 11)])


def test_garbled_reserve_record_fails(project):
    records = project / "records"
    records.mkdir()
    (records / "reserve.csv").write_text("tone_v,error_pct\n1e-06,abc\n")
    code, output = generate(project)
    assert code != 0
    assert not output.exists()


def test_paper_figures_of_merit():
    for design in datasheet.PAPER_DESIGNS:
        bandwidth, reserve, resolution, power, printed = (design[4], design[6], design[8],
                                                          design[9], design[10])
        if printed is None:
            continue
        fom = datasheet.figure_of_merit(reserve, bandwidth * 1e3, resolution * 1e-6,
                                        power * 1e-3)
        assert fom == pytest.approx(printed, abs=0.5), design[0]


def test_missing_values_fail(project):
    (project / "runs" / "lia" / "spec" / "values.csv").unlink()
    code, output = generate(project)
    assert code != 0
    assert not output.exists()


def test_garbled_values_fail(project):
    values = project / "runs" / "lia" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("80.0", "eighty"))
    code, output = generate(project)
    assert code != 0
    assert not output.exists()


def test_swapped_table_fails(project):
    table = project / "runs" / "lia" / "spec" / "table.md"
    table.write_text(table.read_text().replace("| 77.25 | 84.5 |", "| 84.5 | 77.25 |"))
    code, output = generate(project)
    assert code != 0


def test_missing_report_exits_nonzero(project):
    (project / "runs" / "lia_preamp" / "report.json").unlink()
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--root", str(project / "project"),
         "--chain", str(project / "runs" / "lia"), "--block", str(project / "runs" / "lia_preamp"),
         "--output", str(project / "datasheet.md")],
        capture_output=True, text=True)
    assert result.returncode != 0
    assert "report.json" in result.stderr
    assert not (project / "datasheet.md").exists()


def test_every_block_drawn_is_named_so(project):
    chain = project / "project" / "signoff" / "lia.toml"
    chain.write_text(chain.read_text().replace('cells = ["lia_preamp", "lia_tia"]',
                                               'cells = ["lia_preamp"]'))
    code, output = generate(project)
    assert code == 0
    text = output.read_text()
    assert table_row(text, "gain_000")[-1] == "transistors, every block extracted"
    assert "at tt (transistors, every block extracted, bench gain_sweep)" in text


def test_a_drawn_block_without_its_run_fails(project):
    chain = project / "project" / "signoff" / "lia.toml"
    chain.write_text(chain.read_text() + '\n[[cell]]\nname   = "lia_tia"\n'
                     'layout = "build/layout/lia_tia.gds"\n')
    code, output = generate(project)
    assert code != 0
    assert not output.exists()


def test_block_sections_name_their_runs(project):
    code, output = generate(project)
    assert code == 0
    text = output.read_text()
    assert "#### 4.3.1 Preamplifier" in text
    assert "`signoff run signoff/lia_preamp.toml`" in text


def test_pipe_inside_a_row_name(project):
    name = "Droop, 100 (1 - |Rt(100k)|/|Rt(1k)|)"
    limits = project / "project" / "signoff" / "lia_preamp.limits.toml"
    limits.write_text(limits.read_text().replace('about  = "Preamplifier noise"',
                                                 f'about  = "{name}"'))
    table = project / "runs" / "lia_preamp" / "spec" / "table.md"
    table.write_text(table.read_text().replace("Preamplifier noise",
                                               name.replace("|", "\\|")))
    code, output = generate(project)
    assert code == 0
    row = table_row(output.read_text().replace("\\|", "/"), "preamp_noise_10k")
    assert row[1] == name.replace("|", "/")
    assert row[2:7] == ["10 nV/rtHz", "tt", "10 nV/rtHz", "12 nV/rtHz", "ss_hot"]
