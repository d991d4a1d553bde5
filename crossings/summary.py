# ============================================================================
# summary.py  Table of crossing runs against the limits
# ============================================================================

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Block figures shown without a limit
SHOWN = {
    "transconductor": ["g_000_us", "step_111_db", "vb_margin_low_mv", "vb_margin_high_mv"],
    "tia":            ["rt_10k_kohm", "f3db_khz"],
    "bias":           ["settle_us", "vcm_v", "copy_gm_ua"],
}

BENCH_LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<mismatch> mismatch)?: (?P<rest>.*)$")
ROW_LINE = re.compile(r"^row (?P<row>\w+), (?P<status>[^:]+): ")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^(?P<low>{NUMBER})(?:\.\.(?P<high>{NUMBER}))?(?:\(sigma (?P<sigma>{NUMBER})\))?$")


# ----------------------------------------------------------------------------
# Limits from the configuration and its includes
# ----------------------------------------------------------------------------

def read_rows(config):
    rows = []
    data = tomllib.loads((ROOT / config).read_text())
    included = data.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        rows += read_rows(path)
    return rows + data.get("spec", [])


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}"
    if "min" in row:
        return f">= {row['min']:g} {unit}"
    return f"<= {row['max']:g} {unit}"


def within(row, low, high):
    return row.get("min", -float("inf")) <= low and high <= row.get("max", float("inf"))


# ----------------------------------------------------------------------------
# One run's printed lines
# ----------------------------------------------------------------------------

def parse_figures(text):
    figures = {}
    for item in text.split(", "):
        name, equals, value = item.partition("=")
        if not equals or not re.fullmatch(r"\w+", name):
            return None

        # nan or a bad number fails only a figure that is judged or shown
        match = VALUE.match(value.strip())
        if match:
            low = float(match["low"])
            figures[name] = (low, float(match["high"]) if match["high"] else low)
        else:
            figures[name] = None
    return figures


def read_run(log_path, bench, corner):
    nominal, samples, verdicts, problems = None, None, {}, []
    for line in log_path.read_text(errors="replace").splitlines():
        line = line.strip()
        match = BENCH_LINE.match(line)
        if match and match["bench"] == bench and match["corner"] == corner:
            figures = parse_figures(match["rest"])
            if figures is None:
                problems.append(line)
            elif match["mismatch"]:
                samples = figures
            else:
                nominal = figures
        match = ROW_LINE.match(line)
        if match:
            verdicts[match["row"]] = match["status"].startswith("met")
    return nominal, samples, verdicts, problems


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def value_text(low, high):
    low_text, high_text = f"{low:.4g}", f"{high:.4g}"
    return low_text if low_text == high_text else f"{low_text} to {high_text}"


def judge_run(directory, corner, bench, rows, samples_expected):
    lines, failed = [], False
    log_path = directory / corner / f"{bench}.log"
    rc_path = directory / corner / f"{bench}.rc"
    if not log_path.exists() or not rc_path.exists():
        return [(corner, bench, "-", "-", "-", "NOT RUN")], True
    rc = rc_path.read_text().strip()
    nominal, samples, verdicts, problems = read_run(log_path, bench, corner)

    # a mismatch run prints its samples alone, a plain run its nominal figures
    figure_sets = [("", nominal)] if nominal else []
    if samples_expected:
        figure_sets += [(" (samples)", samples)] if samples else []
        if samples is None:
            problems.append("no mismatch figures parsed")
    elif nominal is None:
        problems.append("no figures parsed")
    for problem in problems:
        lines.append((corner, bench, "-", "-", "-", f"FAILED ({problem[:60]})"))
        failed = True
    bench_rows = [row for row in rows if row["figure"].split(".")[0] == bench]
    for label, figures in figure_sets:
        for row in bench_rows:
            name = row["figure"].split(".")[1]
            if figures.get(name) is None:
                lines.append((corner, bench, name + label, "-", limit_text(row), "NO FIGURE"))
                failed = True
                continue
            low, high = figures[name]
            met = within(row, low, high) and verdicts.get(row["name"], True)
            failed |= not met
            lines.append((corner, bench, name + label, value_text(low, high), limit_text(row),
                          "met" if met else "MISSED"))
        for name in SHOWN.get(bench, []):
            if figures.get(name) is None:
                lines.append((corner, bench, name + label, "-", "no limit", "NO FIGURE"))
                failed = True
                continue
            lines.append((corner, bench, name + label, value_text(*figures[name]), "no limit", "-"))

    if rc != "0" and not failed:
        lines.append((corner, bench, "-", "-", "-", f"FAILED (exit {rc})"))
        failed = True
    return lines, failed


def main():
    parser = argparse.ArgumentParser(description="Summarize crossing runs")
    parser.add_argument("directory", type=Path)
    parser.add_argument("--config", default="crossings/lia_crossings.toml")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--samples", action="store_true")
    args = parser.parse_args()

    # Rows set at tt only are judged at every crossing as well, because the
    # crossings are where their margins are sought.
    rows = [row for row in read_rows(args.config) if not row.get("stretch")]
    table, any_failed = [], False
    for corner in args.corners:
        for bench in args.benches:
            lines, failed = judge_run(args.directory, corner, bench, rows, args.samples)
            table += lines
            any_failed |= failed

    header = ("crossing", "bench", "figure", "value", "limit", "status")
    widths = [max(len(str(line[column])) for line in table + [header]) for column in range(6)]
    for line in [header, tuple("-" * width for width in widths)] + table:
        print("  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip())

    print()
    print("crossings: FAILED" if any_failed else "crossings: every run parsed, every limit met")
    return 1 if any_failed else 0


if __name__ == "__main__":
    sys.exit(main())
