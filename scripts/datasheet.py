#!/usr/bin/env python3
# ============================================================================
# datasheet.py  Datasheet from the sign-off and plot runs
# ============================================================================

import argparse
import csv
import datetime
import fnmatch
import json
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
CELL_BORDER = re.compile(r"(?<!\\)\|")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
UNITS = {"us": "µs", "uW": "µW", "deg": "°"}
NOT_MEASURED = "not measured"
PAPER = ("“Ultra-Low-Power Synchronous Demodulation for Low-Level Sensor Signal "
         "Detection” (Maya-Hernández, Calvo-López, Sanz-Pascual)")


class DatasheetError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading a configuration and its includes
# ----------------------------------------------------------------------------

def read_toml(path):
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: missing") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def load_config(path, root):
    config = {"name": path.stem, "kind": None, "rows": [], "corners": [], "cells": [],
              "library": {}}

    def read(file):
        data = read_toml(file)
        includes = data.get("include", [])
        for name in [includes] if isinstance(includes, str) else includes:
            read(root / name)
        config["kind"] = data.get("kind", config["kind"])
        config["library"].update(data.get("library", {}))
        config["corners"] += data.get("corner", [])
        config["cells"] += data.get("cell", [])
        for row in data.get("spec", []):
            if "name" not in row or "figure" not in row:
                raise DatasheetError(f"{file}: a [[spec]] row lacks its name or figure")
            config["rows"].append(dict(row, origin=file.name))

    read(path)
    if config["kind"] is None:
        raise DatasheetError(f"{path}: no kind in the configuration or its includes")
    return config


# ----------------------------------------------------------------------------
# Reading a run folder
# ----------------------------------------------------------------------------

def read_values(path):
    try:
        handle = path.open(newline="")
    except FileNotFoundError:
        raise DatasheetError(f"{path}: missing") from None
    with handle:
        records = list(csv.reader(handle))
    if not records or records[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")

    values = []
    for number, record in enumerate(records[1:], start=2):
        if len(record) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(record)} fields, not 5")
        row, where, text, unit, netlist = record
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {text!r} is not a number") from None
        if not math.isfinite(value) or not row or not where:
            raise DatasheetError(f"{path}:{number}: unusable record {record}")
        values.append({"row": row, "where": where, "value": value, "unit": unit,
                       "netlist": netlist})
    return values


def read_table(path):
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: missing") from None
    # a cell may hold a pipe written as \|
    cells = [[cell.strip().replace("\\|", "|")
              for cell in CELL_BORDER.split(line.strip()[1:-1])]
             for line in lines if line.startswith("|")]
    if not cells or cells[0] != TABLE_HEADER:
        raise DatasheetError(f"{path}: header is not the sign-off table's")

    rows = {}
    for line in cells[2:]:
        if len(line) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}: row {line[0]!r} has {len(line)} columns")
        rows[line[0]] = dict(zip(TABLE_HEADER, line))
    return rows


def read_pending(path):
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: missing") from None
    pending = []
    for line in lines:
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            pending.append((key, reason.strip()))
    return pending


def pending_reason(pending, config_name, row_name):
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) < 2 or parts[1] != "spec":
            continue
        if not fnmatch.fnmatchcase(config_name, parts[0]):
            continue
        if len(parts) == 2 or fnmatch.fnmatchcase(row_name, parts[2]):
            return reason
    return None


def run_time(report, report_path):
    for key in ("date", "time", "started", "finished"):
        if isinstance(report.get(key), str):
            return f"{report[key]} (report.json)"
    stamp = datetime.datetime.fromtimestamp(report_path.stat().st_mtime, datetime.timezone.utc)
    return f"{stamp:%Y-%m-%d %H:%M} UTC (file time of report.json)"


def load_run(folder, root, pending):
    report_path = folder / "report.json"
    try:
        report = json.loads(report_path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{report_path}: missing") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{report_path}: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("name"), str):
        raise DatasheetError(f"{report_path}: no configuration name")

    name = report["name"]
    config_path = root / "signoff" / f"{name}.toml"
    config = load_config(config_path, root)
    values = read_values(folder / "spec" / "values.csv")
    table = read_table(folder / "spec" / "table.md")

    run = {
        "name": name,
        "config": config,
        "report": report,
        "folder": folder,
        "time": run_time(report, report_path),
        "command": f"signoff run signoff/{name}.toml",
        "verdict": report.get("verdict", "not given"),
        "version": report.get("version", "not given"),
    }
    run["rows"] = summarize_rows(run, values, table, pending)
    return run


# ----------------------------------------------------------------------------
# Least, typical and greatest of each row
# ----------------------------------------------------------------------------

def margin(row, value):
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins) if margins else 0.0


# the blocks' names in the datasheet's words
BLOCK_NAMES = {
    "lia_bias": "bias block",
    "lia_preamp": "preamplifier",
    "lia_highpass": "high-pass coupling",
    "lia_transconductor": "transconductor",
    "lia_tia": "tia",
}


def block_name(cell):
    return BLOCK_NAMES.get(cell, cell)


def drawn_cells(config):
    return [cell.get("name") for cell in config["cells"] if cell.get("layout")]


def chain_mark(config):
    """What a transistor row of a chain configuration simulates."""
    drawn = drawn_cells(config)
    cells = config["library"].get("cells", [])
    if drawn and set(cells) <= set(drawn):
        return "transistors, every block extracted"
    if drawn:
        return "transistors, extracted " + join_words([block_name(cell) for cell in drawn])
    return "transistors"


def source_mark(config, row):
    if row["figure"].split(".")[0] == "model":
        return "model"
    if config["kind"] == "analog":
        return "extracted" if config["library"].get("layout") else "schematic"
    return chain_mark(config)


def close(first, second):
    return math.isclose(first, second, rel_tol=2e-3, abs_tol=1e-9)


def summarize_rows(run, values, table, pending):
    config = run["config"]
    names = {row["name"] for row in config["rows"]}
    for value in values:
        if value["row"] not in names:
            raise DatasheetError(f"values.csv row {value['row']} is not in configuration "
                                 f"{config['name']}")

    summaries = []
    for row in config["rows"]:
        row_values = [value for value in values if value["row"] == row["name"]]
        about = row.get("about", row["name"])
        if about not in table:
            raise DatasheetError(f"table.md of {run['name']} has no row {about!r}")
        entry = table[about]
        summary = {
            "row": row,
            "mark": source_mark(config, row),
            "status": entry["Status"],
            "open": pending_reason(pending, config["name"], row["name"]),
            "count": len(row_values),
        }
        for value in row_values:
            if value["unit"] != row.get("unit", value["unit"]):
                raise DatasheetError(f"{row['name']}: unit {value['unit']} is not "
                                     f"{row['unit']}")

        if row_values:
            least = min(row_values, key=lambda value: value["value"])
            greatest = max(row_values, key=lambda value: value["value"])
            at_typical = [value for value in row_values if value["where"] == "tt"]
            samples = [value for value in row_values if value["where"].startswith("tt sample")]
            if at_typical:
                typical = min(at_typical, key=lambda value: margin(row, value["value"]))
                summary["typical"] = typical["value"]
                summary["typical_note"] = ""
            elif samples:
                summary["typical"] = statistics.median(value["value"] for value in samples)
                summary["typical_note"] = "median"
            summary["least"] = least
            summary["greatest"] = greatest

            # signoff's own table must agree with the picks
            try:
                table_least = float(entry["Least"])
                table_greatest = float(entry["Greatest"])
            except ValueError:
                raise DatasheetError(f"table.md row {about!r} has no least and greatest "
                                     "although values.csv has values") from None
            if not close(table_least, least["value"]) or not close(table_greatest,
                                                                  greatest["value"]):
                raise DatasheetError(f"{row['name']}: values.csv gives {least['value']} to "
                                     f"{greatest['value']}, table.md {table_least} to "
                                     f"{table_greatest}")
        elif entry["Least"] or entry["Greatest"]:
            raise DatasheetError(f"{row['name']}: table.md has figures but values.csv none")
        summaries.append(summary)
    return summaries


# ----------------------------------------------------------------------------
# Text helpers
# ----------------------------------------------------------------------------

def number(value, digits=4):
    if value == 0:
        return "0"
    text = f"{value:.{digits}g}"
    return text.replace("-", "−")


def unit_text(unit):
    return UNITS.get(unit, unit)


def limit_text(row):
    unit = unit_text(row.get("unit", ""))
    if "min" in row and "max" in row:
        return f"{number(row['min'])} to {number(row['max'])} {unit}"
    if "min" in row:
        return f"≥ {number(row['min'])} {unit}"
    if "max" in row:
        return f"≤ {number(row['max'])} {unit}"
    return "none"


def markdown_table(headers, rows, align):
    # a pipe inside a cell is written as \| so that it does not end the cell
    headers = [str(cell).replace("|", "\\|") for cell in headers]
    rows = [[str(cell).replace("|", "\\|") for cell in row] for row in rows]
    widths = [max(len(str(cell)) for cell in column) for column in zip(headers, *rows)]

    def line(cells):
        padded = [str(cell).rjust(width) if side == "r" else str(cell).ljust(width)
                  for cell, width, side in zip(cells, widths, align)]
        return "| " + " | ".join(padded) + " |"

    rule = "|" + "|".join("-" * (width + 1) + (":" if side == "r" else "-")
                          for width, side in zip(widths, align)) + "|"
    return "\n".join([line(headers), rule] + [line(row) for row in rows])


def run_sentence(run):
    return (f"configuration {run['name']}, `{run['command']}`, {run['time']}, "
            f"signoff {run['version']}, verdict {run['verdict']}")


# ----------------------------------------------------------------------------
# Electrical characteristics
# ----------------------------------------------------------------------------

def status_text(summary):
    status = summary["status"]
    if status.startswith("met"):
        text = "met"
    elif status.startswith("missed"):
        text = "missed"
    elif status.startswith("not measured"):
        text = NOT_MEASURED
    else:
        text = status
    if summary["row"].get("stretch"):
        text += " (stretch)"
    return text


def characteristics_table(summaries, notes):
    headers = ["Row", "Characteristic", "Least", "at", "Typical (tt)", "Greatest", "at",
               "Limit", "Status", "Source"]
    lines = []
    for summary in summaries:
        row = summary["row"]
        unit = unit_text(row.get("unit", ""))
        status = status_text(summary)
        if summary["open"] is not None:
            if summary["open"] not in notes:
                notes.append(summary["open"])
            status += f", open ({notes.index(summary['open']) + 1})"

        if summary["count"]:
            least = f"{number(summary['least']['value'])} {unit}"
            greatest = f"{number(summary['greatest']['value'])} {unit}"
            if "typical" in summary:
                typical = f"{number(summary['typical'])} {unit}"
                if summary["typical_note"]:
                    typical += f" ({summary['typical_note']})"
            else:
                typical = "not at tt"
            least_at = summary["least"]["where"]
            greatest_at = summary["greatest"]["where"]
        else:
            least = typical = greatest = NOT_MEASURED
            least_at = greatest_at = ""

        lines.append([row["name"], row.get("about", ""), least, least_at, typical, greatest,
                      greatest_at, limit_text(row), status, summary["mark"]])
    return markdown_table(headers, lines, "llrlrrllll")


def notes_text(notes):
    return "\n".join(f"{index}. On the pending list: {reason}."
                     for index, reason in enumerate(notes, 1))


# ----------------------------------------------------------------------------
# Plot runs
# ----------------------------------------------------------------------------

RESERVE_LIMIT_PCT = 10


def largest_passing_tone(rows):
    """Largest tone whose reading is within the limit, below every tone that failed."""
    if not rows:
        raise DatasheetError("the reserve record holds no tone")
    failing = [tone for tone, error in rows if abs(error) > RESERVE_LIMIT_PCT]
    ceiling = min(failing) if failing else math.inf
    passing = [tone for tone, error in rows if abs(error) <= RESERVE_LIMIT_PCT and tone < ceiling]
    if not passing:
        raise DatasheetError("no tone of the reserve record keeps the reading within 10%")
    return max(passing)


def reserve_record(records):
    """The dynamic reserve record of the model (make record-reserve), or None."""
    path = records / "reserve.csv"
    if not path.exists():
        return None
    try:
        lines = path.read_text().split()
        if lines[0] != "tone_v,error_pct":
            raise ValueError("header")
        rows = [tuple(float(field) for field in line.split(",")) for line in lines[1:]]
        if any(len(row) != 2 or not all(math.isfinite(value) for value in row) for row in rows):
            raise ValueError("row")
    except (IndexError, ValueError):
        raise DatasheetError(f"{path}: unreadable reserve record") from None
    tone = largest_passing_tone(rows)
    stamp = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    corner = "tt"
    summary = records / "reserve.txt"
    if summary.exists():
        first = summary.read_text().split()
        if len(first) > 1 and first[0] == "reserve":
            corner = first[1].rstrip(":")
    return {
        "tone_v": tone,
        "error_pct": dict(rows)[tone],
        "label": (f"model, `make record-reserve CORNER={corner}`, table {path.as_posix()}, "
                  f"{stamp:%Y-%m-%d %H:%M} UTC (file time)"),
    }


def plot_run(plots, bench, corner):
    log = plots / f"{bench}_{corner}" / "spec" / bench / corner / "run.log"
    if not log.exists():
        return None
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    stamp = datetime.datetime.fromtimestamp(log.stat().st_mtime, datetime.timezone.utc)
    return {
        "figures": figures,
        "label": (f"configuration lia_plots, bench {bench}, corner {corner}, "
                  f"`signoff sim plots/lia_plots.toml {bench} --corner {corner} "
                  f"--out {plots}/{bench}_{corner}`, {stamp:%Y-%m-%d %H:%M} UTC "
                  "(time of its run.log)"),
    }


# ----------------------------------------------------------------------------
# Comparison with Table V of the paper
# ----------------------------------------------------------------------------

# Section III, Table V, "Performance comparison of integrated LIAs", typed from
# the paper. None stands for the table's n.a.
PAPER_DESIGNS = [
    # name, technology um, supply V, gain dB, BW kHz, noise, DR dB, DR note,
    # resolution uV, power mW, printed FOM dB
    ("Paper's prototype", "0.18", "1.8", "72.6 to 82.6", 115, "11.9 at 5 kHz (simulated)",
     43.5, "at ε_r = 3.5 %", 0.2, 0.885, 192),
    ("[21]", "0.18", "1.8", "24.7 to 42", 125, None, 35.5, "at ε_r = 5.3 %", 25, 0.417, 166),
    ("[23]", "0.7", "±2.5", "51 to 109", 50, "17 at 20 kHz", 50, "", 0.2, 25, 180),
    ("[24]", "0.35", "±1.0", "10 to 110", None, "34 at 77 Hz (simulated)", None, "", 0.5, 3,
     None),
    ("[25]", "0.18", "1.8", None, 20000, None, 30, "", None, 37, None),
    ("[26]", "0.35", "1.8", "106", 0.025, None, 34, "", 0.012, 2, 154),
    ("[27]", "0.18", "1.2", "0 to 40", 700, None, 33, "at ε_r = 2 %", 1, 1.7, 179),
]

# The paper's reference list, for the column heads
PAPER_REFERENCES = {
    "[21]": "Maya-Hernández et al., 2015",
    "[23]": "Gnudi et al., 1999",
    "[24]": "D'Amico et al., 2010",
    "[25]": "Hu and Chodavarapu, 2013",
    "[26]": "De Marcellis et al., 2016",
    "[27]": "Valero et al., 2014",
}

# The specification's reserve case: 200 nV in phase beside a 20 uV tone
RESERVE_SIGNAL_V = 200e-9
RESERVE_TONE_V = 20e-6


def figure_of_merit(reserve_db, bandwidth_hz, resolution_v, power_w):
    # Eq. (6) prints the resolution in uV, but Table V's figures come out of
    # it only with the resolution in volts, so volts are used here.
    return reserve_db + 10 * math.log10(bandwidth_hz / (resolution_v * power_w))


def row_summary(run, name):
    for summary in run["rows"]:
        if summary["row"]["name"] == name:
            return summary
    return None


def typical_of(run, name):
    summary = row_summary(run, name)
    if summary is None or not summary["count"]:
        return None
    return summary.get("typical")


def ip_figures(chain, gain_run, reserve_run=None):
    figures = {}
    gain_000 = typical_of(chain, "gain_000")
    step_111 = typical_of(chain, "gain_step_111")
    if gain_000 is not None and step_111 is not None:
        figures["gain"] = (gain_000 - step_111, gain_000)

    if gain_run and "f_high_000_bw1_hz" in gain_run["figures"]:
        figures["bandwidth_hz"] = gain_run["figures"]["f_high_000_bw1_hz"]

    for name in ("noise_5k", "noise_10k"):
        value = typical_of(chain, name)
        if value is not None:
            figures[name] = value

    power = typical_of(chain, "power")
    if power is not None:
        figures["power_w"] = power * 1e-6

    # The reserve row holds a 200 nV signal beside a 20 uV tone, so a met row
    # shows 40 dB of reserve and 200 nV of resolution, no more.
    reserve = row_summary(chain, "reserve")
    if reserve and reserve["count"] and reserve["status"].startswith("met"):
        worst = max((reserve["least"], reserve["greatest"]), key=lambda v: abs(v["value"]))
        figures["reserve_db"] = 20 * math.log10(RESERVE_TONE_V / RESERVE_SIGNAL_V)
        figures["reserve_error"] = worst["value"]
        figures["resolution_v"] = RESERVE_SIGNAL_V
        figures["reserve_source"] = "A"

    # the long record finds the largest tone, so it replaces the row's 40 dB
    if reserve_run and "reserve_db" in figures:
        figures["reserve_db"] = 20 * math.log10(reserve_run["tone_v"] / RESERVE_SIGNAL_V)
        figures["reserve_error"] = reserve_run["error_pct"]
        figures["reserve_source"] = "C"
    return figures


def reserve_tone_text(reserve_run):
    return f"{reserve_run['tone_v'] * 1e6:.3g} µV at the pins"


def join_words(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def noise_text(figures):
    parts = [f"{figures[name]:.1f} at {frequency}"
             for name, frequency in (("noise_5k", "5 kHz"), ("noise_10k", "10 kHz"))
             if name in figures]
    return ", ".join(parts) + " (A)" if parts else NOT_MEASURED


def comparison_section(chain, gain_run, reserve_run=None):
    figures = ip_figures(chain, gain_run, reserve_run)
    missing = NOT_MEASURED

    ip = {
        "technology": "0.13 (SKY130)",
        "supply": "1.7 to 1.9",
        "gain": (f"{figures['gain'][0]:.1f} to {figures['gain'][1]:.1f} (A)"
                 if "gain" in figures else missing),
        "bandwidth": (f"{figures['bandwidth_hz'] / 1e3:.0f} (B)"
                      if "bandwidth_hz" in figures else missing),
        "noise": noise_text(figures),
        "reserve": (f"{figures['reserve_db']:.1f} at ε_r = {figures['reserve_error']:.2g} % "
                    f"({figures['reserve_source']})"
                    if "reserve_db" in figures else f"{missing} (model)"),
        "resolution": (f"{figures['resolution_v'] * 1e6:.1f} (A)"
                       if "resolution_v" in figures else f"{missing} (model)"),
        "power": f"{figures['power_w'] * 1e3:.3f} (A)" if "power_w" in figures else missing,
    }
    terms = ("reserve_db", "bandwidth_hz", "resolution_v", "power_w")
    if all(term in figures for term in terms):
        ip_fom = figure_of_merit(*(figures[term] for term in terms))
        ip["fom"] = f"{ip_fom:.1f} (A, B{', C' if figures['reserve_source'] == 'C' else ''})"
    else:
        ip["fom"] = missing

    def cell(value, fmt="{}"):
        return "n.a." if value is None else fmt.format(value)

    heads = ["Parameter", "This IP"] + [design[0] for design in PAPER_DESIGNS]
    recomputed = []
    for design in PAPER_DESIGNS:
        bandwidth, reserve, resolution, power = design[4], design[6], design[8], design[9]
        if None in (bandwidth, reserve, resolution, power):
            recomputed.append("n.a.")
        else:
            recomputed.append(f"{figure_of_merit(reserve, bandwidth * 1e3, resolution * 1e-6, power * 1e-3):.1f}")

    rows = [
        ["CMOS technology (µm)", ip["technology"]] + [d[1] for d in PAPER_DESIGNS],
        ["Supply (V)", ip["supply"]] + [d[2] for d in PAPER_DESIGNS],
        ["Gain (dB)", ip["gain"]] + [cell(d[3]) for d in PAPER_DESIGNS],
        ["Bandwidth (kHz)", ip["bandwidth"]] + [cell(d[4], "{:g}") for d in PAPER_DESIGNS],
        ["Input-referred noise (nV/√Hz)", ip["noise"]] + [cell(d[5]) for d in PAPER_DESIGNS],
        ["Dynamic reserve (dB)", ip["reserve"]]
        + [cell(d[6], "{:g}") + (f" {d[7]}" if d[6] is not None and d[7] else "")
           for d in PAPER_DESIGNS],
        ["Resolution (µV)", ip["resolution"]] + [cell(d[8], "{:g}") for d in PAPER_DESIGNS],
        ["Power (mW)", ip["power"]] + [cell(d[9], "{:g}") for d in PAPER_DESIGNS],
        ["FOM, Table V (dB)", "—"] + [cell(d[10], "{:g}") for d in PAPER_DESIGNS],
        ["FOM, eq. (6) recomputed (dB)", ip["fom"]] + recomputed,
    ]
    table = markdown_table(heads, rows, "l" + "r" * (len(heads) - 1))

    # worked example for the paper's design and for this IP
    example = PAPER_DESIGNS[0]
    example_fom = figure_of_merit(example[6], example[4] * 1e3, example[8] * 1e-6,
                                  example[9] * 1e-3)
    if all(term in figures for term in terms):
        ip_line = (f"For this IP, FOM = {figures['reserve_db']:.1f} + 10·log10("
                   f"{figures['bandwidth_hz']:.4g} / ({figures['resolution_v']:.3g} × "
                   f"{figures['power_w']:.4g})) = {ip_fom:.1f} dB.")
    else:
        absent = [label for term, label in (("reserve_db", "the dynamic reserve"),
                                            ("resolution_v", "the resolution"),
                                            ("bandwidth_hz", "the bandwidth"),
                                            ("power_w", "the power")) if term not in figures]
        ip_line = (f"For this IP, {join_words(absent)} "
                   f"{'is' if len(absent) == 1 else 'are'} not measured yet, so its FOM is "
                   "not computed. The dynamic reserve and the resolution will come from the "
                   "model bench's reserve row, which takes 200 nV in phase at 10 kHz beside a "
                   "20 µV tone at 13 kHz, so a met row shows 40 dB and 0.2 µV.")

    references = "; ".join(f"{key} {text}" for key, text in PAPER_REFERENCES.items())
    sources = ["(A) " + run_sentence(chain) + "."]
    if gain_run:
        sources.append("(B) chain gain 3 dB below its 10 kHz value, code 000, bw = 1, "
                       f"{gain_run['label']}.")
    else:
        sources.append("(B) the gain_sweep plot run was not found, so the bandwidth is not "
                       "measured (`make plots`).")
    if reserve_run:
        sources.append("(C) largest 13 kHz tone that keeps 200 nV at 10 kHz within 10% of "
                       f"2·A·Vin/π after 0.5 s, {reserve_tone_text(reserve_run)}, "
                       f"{reserve_run['label']}.")

    return "\n".join([
        "## 6 Comparison with published integrated lock-in amplifiers",
        "",
        f"The paper {PAPER} compares its prototype with other integrated lock-in amplifiers "
        "in section III, Table V, and defines a figure of merit in its equation (6). The table "
        "below repeats the paper's figures, typed from Table V, beside those of this IP. "
        "The columns [21] to [27] are the paper's references "
        f"({references}). The paper's prototype is a measured chip, and every figure of this "
        "IP is a simulation, marked with the run that made it.",
        "",
        table,
        "",
        "Figures of this IP come from the runs below. The gain is that of code 111 and of "
        "code 000 at tt, and the noise is the .noise figure with the reference static at tt.",
        "",
        "\n".join(f"- {source}" for source in sources),
        "",
        "Equation (6) of the paper reads",
        "",
        "    FOM = DR(dB) + 10·log10[ BW(Hz) / (Resolution · Power(W)) ]",
        "",
        "with the resolution labelled in µV. Table V's figures follow from it only with the "
        "resolution in volts. For the paper's prototype, "
        f"FOM = {example[6]} + 10·log10({example[4] * 1e3:g} / ({example[8] * 1e-6:g} × "
        f"{example[9] * 1e-3:g})) = {example_fom:.1f} dB, as the table's 192, while the "
        "resolution in µV would give 60 dB less for every design. The recomputed row uses "
        "volts for every column and agrees with the printed row within 0.5 dB.",
        "",
        ip_line,
    ])


# ----------------------------------------------------------------------------
# Fixed sections
# ----------------------------------------------------------------------------

DIAGRAM = r"""
            bw            vaj                 ref   gain2..0
            |              |                   |       |
 inp --->+----------+ pre_p +----------+ gm_p +---+-------+---+ iout +-------+ out ---> RC low-pass
         | preamp   |------>| highpass |----->| transconductor|----->|  tia  |------>  10 Hz, 2nd order
 inn --->| 40 dB    |------>| 10 pF+PR |----->| FVF, +-Gm(D)  |      | 100 k |
         +----------+ pre_n +----------+ gm_n +---------------+      +-------+
              ^  ^              ^ vb <----------+  ^                ^  ^
              |  +--- vcm ------+---------------|--+----------------+  |
         +----+-----------------+---------------+-------------------+--+-- vcm pin
         | bias: 10 uA in, a sunk 10 uA copy per block, vcm, settle     |
         +--------------------------------------------------------------+
""".strip("\n")

# pin, direction, level, load or source, function
PINS = [
    ("vdd", "supply", "1.7 to 1.9 V", "the whole IP", "supply"),
    ("vss", "supply", "0 V", "the whole IP", "ground and substrate"),
    ("inp, inn", "input", "common mode 0.2 V (0 to 0.3 V), about 45 µV peak full scale at code 000",
     "gates of the 720/5 µm pfet_01v8 input pair", "differential sensor signal"),
    ("ref", "input", "0 / VDD square, 5 to 100 kHz",
     "one inverter of the reference buffer (pfet 1/0.15 µm, nfet 0.5/0.15 µm)",
     "reference, high in phase with a rising input"),
    ("gain2, gain1, gain0", "input", "static CMOS",
     "one inverter each (pfet 1/0.15 µm on vtune, nfet 0.5/0.15 µm)",
     "gain code D, gain ∝ (8 − D)/8"),
    ("bw", "input", "static CMOS", "one inverter (pfet 2/0.5 µm, nfet 1/0.5 µm)",
     "1 wide preamplifier bandwidth, 0 narrow"),
    ("vaj", "input", "0.42 V nominal, range in section 5.3",
     "gates of two 0.42/8 µm pfet_01v8", "high-pass corner adjustment"),
    ("ibias", "input", "10 µA into the pin, about 0.6 V",
     "diode-connected nfet_01v8, 8/4 µm", "bias current"),
    ("out", "output", "vcm ± 0.6 V",
     "external RC low-pass, two 40 kΩ / 400 nF sections, and 10 pF",
     "rectified output"),
    ("vcm", "output", "VDD/2",
     "res_high_po divider of about 145 kΩ with 5 pF, no DC load",
     "output reference, measure out − vcm"),
]

CONDITIONS = [
    ("Supply voltage", "1.7", "1.8", "1.9", "V"),
    ("Temperature", "−20", "27", "85", "°C"),
    ("Reference frequency", "5", "10", "100", "kHz"),
    ("Bias current into ibias", "", "10", "", "µA"),
    ("Input common mode (PMOS pair)", "0", "0.2", "0.3", "V"),
    ("Sensor resistance, in a divider with 1 kΩ", "0.1", "1", "10", "kΩ"),
    ("vaj", "", "0.42", "", "V"),
    ("Output low-pass, two sections of 40 kΩ and 400 nF, corner of each", "", "9.95", "",
     "Hz"),
    ("Output pin and board capacitance", "", "10", "", "pF"),
]

def check_pins(root):
    path = root / "cells" / "lia.spice"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: missing") from None
    match = re.search(r"^\.subckt\s+lia\s+(.+)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise DatasheetError(f"{path}: no .subckt lia")
    ports = match.group(1).split()
    listed = [name.strip() for pin in PINS for name in pin[0].split(",")]
    if sorted(ports) != sorted(listed):
        raise DatasheetError(f"pin table {listed} differs from the ports of lia {ports}")


def check_blocks(chain, blocks):
    """One run of its own configuration for each block that the chain draws."""
    drawn = drawn_cells(chain["config"])
    names = [block["name"] for block in blocks]
    if sorted(names) != sorted(drawn):
        raise DatasheetError(f"block runs {names} are not one for each drawn block {drawn} "
                             f"of configuration {chain['name']}")
    order = chain["config"]["library"].get("cells", []) + drawn
    blocks.sort(key=lambda block: order.index(block["name"]))


def corner_table(config):
    lines = []
    for corner in config["corners"]:
        lines.append([corner.get("name", ""), corner.get("process", ""),
                      f"{corner.get('vdd', '')} V", f"{number(corner.get('temp', 0))} °C",
                      corner.get("res", "typical"), corner.get("cap", "typical")])
    return markdown_table(["Corner", "Process", "Supply", "Temperature", "Resistors",
                           "Capacitors"], lines, "llrrll")


def layout_table(run):
    checks = run["report"].get("checks", {})
    figures = run["report"].get("figures", {})
    lines = []
    for check, label in (("drc", "DRC"), ("lvs", "LVS"), ("pex", "Extraction")):
        items = checks.get(check, {}).get("items", [])
        text = "; ".join(item.get("text", "") for item in items) or "not run"
        status = checks.get(check, {}).get("status", "not run")
        lines.append([label, status, text])
    for key, value in figures.items():
        if key.endswith(".area_um2"):
            lines.append(["Cell area", "", f"{value:,.0f} µm²"])
    return markdown_table(["Check", "Status", "Result"], lines, "lll")


# {mark} stands for what the chain configuration simulates
PLOTS = [
    ("gain_frequency.png", "5.1 Gain against frequency",
     "The chain gain from inp − inn to out − vcm is shown for codes 000 and 111 with bw at 0 "
     "and 1, with the reference static, at tt ({mark}, bench gain_sweep)."),
    ("noise_density.png", "5.2 Input-referred noise",
     "The input-referred noise density at the pins is computed by .noise with the reference "
     "static and the source resistors noiseless, at tt ({mark}, bench noise_sweep). "
     "Because ngspice "
     "has no periodic noise analysis, the noise with the reference running is an estimate "
     "from this curve."),
    ("highpass_vaj.png", "5.3 High-pass corner against vaj",
     "The coupling corner is plotted against vaj at tt, ss_hot and ff_cold ({mark}, bench "
     "highpass_sweep). Each sweep runs from 0.10 V in 20 mV steps to 0.64 V or to the first "
     "corner below 0.1 Hz, whichever comes first, and a point whose coupled nodes sit more "
     "than 50 mV from vb at the operating point would be left out."),
    ("linearity.png", "5.4 Averaged output against input amplitude",
     "The zero-subtracted low-pass output and the ideal 2·A·Vin/π are plotted against the pin "
     "amplitude for codes 000 and 111, from the model's long record "
     "(`make record-linearity`, whose table and time are named on the plot)."),
    ("lia_preamp_layout.png", "5.5 Preamplifier layout",
     "The drawn preamplifier is shown as streamed by the layout script "
     "(`make layout-picture`)."),
]


def plots_section(output_folder, mark):
    parts = ["## 5 Plots", "",
             "Each plot names the configuration, bench and corner of the run behind it. "
             "The sweeps are run by `make plots`."]
    for file, title, sentence in PLOTS:
        sentence = sentence.replace("{mark}", mark)
        parts += ["", f"### {title}", ""]
        if (output_folder / file).exists():
            parts += [sentence, "", f"![{title[4:]}]({file})"]
        else:
            parts += [sentence + f" The plot ({file}) is not made yet."]
    return "\n".join(parts)


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def characteristics_section(chain, blocks):
    limits_rows = [s for s in chain["rows"] if s["row"]["origin"].endswith(".limits.toml")]
    project_rows = [s for s in chain["rows"] if not s["row"]["origin"].endswith(".limits.toml")]
    chain_notes, project_notes = [], []

    parts = [
        "## 4 Electrical characteristics",
        "",
        "Each row gives the least and greatest figure over the corners of section 3, or over "
        "the fixed-seed mismatch samples where the row is judged on them, with the corner or "
        "sample that sets it, and the figure at tt. Where a row prints several figures at tt "
        "(two loops, two codes), the one nearest its limit is given. For rows judged on "
        "mismatch samples alone, the typical column gives the median of the samples. "
        "The source column says what was simulated: the chain's transistors with the "
        "blocks named extracted from their layouts, a drawn block alone from its extracted "
        "layout, or the Verilog-A model. "
        "Rows that the last run could not measure are printed as not measured, and rows on "
        "the pending list (signoff/pending) are marked open.",
        "",
        "### 4.1 Specification",
        "",
        f"The specification's rows are given below, from the run of {run_sentence(chain)}.",
        "",
        characteristics_table(limits_rows, chain_notes),
    ]
    if chain_notes:
        parts += ["", notes_text(chain_notes)]
    parts += [
        "",
        "### 4.2 Rows added by the project",
        "",
        "The project adds rows of its own to the same configuration, from the same run "
        f"({run_sentence(chain)}).",
        "",
        characteristics_table(project_rows, project_notes),
    ]
    if project_notes:
        parts += ["", notes_text(project_notes)]
    parts += [
        "",
        "### 4.3 Drawn blocks",
        "",
        "Each drawn block is judged alone from its extracted layout in a configuration of its "
        "own, with the layout checks of the same run.",
    ]
    for index, block in enumerate(blocks, 1):
        block_notes = []
        parts += [
            "",
            f"#### 4.3.{index} {block_name(block['name']).capitalize()}",
            "",
            f"From the run of {run_sentence(block)}.",
            "",
            characteristics_table(block["rows"], block_notes),
        ]
        if block_notes:
            parts += ["", notes_text(block_notes)]
        parts += ["", layout_table(block)]
    return "\n".join(parts)


def document(chain, blocks, gain_run, output_folder, reserve_run=None):
    pin_rows = [list(pin) for pin in PINS]
    condition_rows = [list(condition) for condition in CONDITIONS]
    return "\n".join([
        "# SAIL lock-in amplifier datasheet",
        "",
        "> Generated by scripts/datasheet.py (`make datasheet`) and not to be edited by hand. "
        f"Runs: {'; '.join(run_sentence(run) for run in [chain] + blocks)}. Plot runs are "
        "named in section 5.",
        "",
        "## 1 Description",
        "",
        "SAIL is a single-phase analog lock-in amplifier IP for SKY130 sensor-interface chips. "
        "It amplifies the differential voltage of a resistive sensor by about 80 dB, "
        "rectifies it in the current domain with a square reference of 5 to 100 kHz, and "
        "delivers a voltage whose average over whole reference periods is 2·A·Vin/π. "
        "The transconductor's output cascodes, steered by the reference, are the rectifying "
        "switches. A 3-bit code scales the gain by (8 − D)/8, and a bandwidth pin narrows "
        "the preamplifier for low reference frequencies. An external second-order RC "
        "low-pass at 10 Hz takes the average. Every block is hand-written SPICE on the kit's "
        "devices, and the IP holds no synthesised logic.",
        "",
        "```",
        DIAGRAM,
        "```",
        "",
        "## 2 Pins",
        "",
        "The top cell `lia` (cells/lia.spice) has the pins below. Levels are those that the "
        "benches apply, and loads are the devices that each pin meets inside the IP.",
        "",
        markdown_table(["Pin", "Direction", "Level", "Load or source in the IP", "Function"],
                       pin_rows, "lllll"),
        "",
        "## 3 Operating conditions",
        "",
        "The IP is specified over the conditions below, which the benches apply through "
        "benches/include/chain.inc and benches/include/lowpass.inc.",
        "",
        markdown_table(["Condition", "Min", "Typical", "Max", "Unit"], condition_rows,
                       "lrrrl"),
        "",
        "Every bench drives inp from a divider of a 1 kΩ resistor and the sensor, with inn at "
        "the divider's bias through an equal source resistance. The reference comes from a "
        "0 to VDD pulse with 10 ns edges through 1 kΩ, static pins are driven through 10 kΩ, "
        "and out drives the low-pass. The corners of configuration lia, at which every row is "
        "judged unless it names fewer, are listed below.",
        "",
        corner_table(chain["config"]),
        "",
        characteristics_section(chain, blocks),
        "",
        plots_section(output_folder, chain_mark(chain["config"])),
        "",
        comparison_section(chain, gain_run, reserve_run),
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet from sign-off runs.")
    parser.add_argument("--chain", type=Path, default=Path("build/signoff/lia"),
                        help="run folder of signoff/lia.toml")
    parser.add_argument("--block", type=Path, action="append", default=[],
                        help="run folder of a drawn block's configuration, once for each "
                             "block that the chain configuration draws")
    parser.add_argument("--plots", type=Path, default=Path("build/plots"),
                        help="folder of the plot runs")
    parser.add_argument("--records", type=Path, default=Path("build/records"),
                        help="folder of the model's long records")
    parser.add_argument("--root", type=Path, default=ROOT, help="project root")
    parser.add_argument("--output", type=Path, default=Path("doc/datasheet.md"))
    arguments = parser.parse_args(argv)

    try:
        root = arguments.root.resolve()
        pending = read_pending(root / "signoff" / "pending")
        check_pins(root)
        chain = load_run(arguments.chain, root, pending)
        blocks = [load_run(folder, root, pending) for folder in arguments.block]
        check_blocks(chain, blocks)
        gain_run = plot_run(arguments.plots, "gain_sweep", "tt")
        reserve_run = reserve_record(arguments.records)
        text = document(chain, blocks, gain_run, arguments.output.parent, reserve_run)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    arguments.output.write_text(text)
    print(f"datasheet: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
