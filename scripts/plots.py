#!/usr/bin/env python3
# ============================================================================
# plots.py  Datasheet plots from the plot runs
# ============================================================================

import argparse
import csv
import datetime
import sys
from pathlib import Path

import matplotlib.pyplot as plt
import numpy as np

# what the sweeps simulate is read from their configuration, as the datasheet reads it
sys.path.insert(0, str(Path(__file__).resolve().parent))
from datasheet import DatasheetError, chain_mark, load_config  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LINEARITY_HEADER = ["code", "vin_v", "output_v", "ideal_v", "error_pct"]
OFFSET_LIMIT_MV = 50
VAJ_NOMINAL = 0.42


# the sweeps' configuration: its name and what it simulates, set by main
CONFIG = {}


class PlotError(Exception):
    pass


# ----------------------------------------------------------------------------
# Run files
# ----------------------------------------------------------------------------

def run_file(runs, bench, corner, name):
    return runs / f"{bench}_{corner}" / "spec" / bench / corner / name


def file_time(path):
    stamp = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return f"{stamp:%Y-%m-%d %H:%M} UTC"


def read_sweep(path, names):
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise PlotError(f"{path} is missing") from None
    if not lines or lines[0].split() != names:
        raise PlotError(f"{path}: header is not {' '.join(names)}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]
                         if line.strip()])
    except ValueError:
        raise PlotError(f"{path}: a field is not a number") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names):
        raise PlotError(f"{path}: expected rows of {len(names)} numbers")
    return {name: data[:, index] for index, name in enumerate(names)}


def run_note(bench, corners, path):
    return (f"Configuration {CONFIG['name']}, bench {bench}, corner {corners}, "
            f"{CONFIG['source']}; run of {file_time(path)} (file time)")


def new_figure():
    figure = plt.figure(figsize=(7, 4.5), dpi=100)
    axes = figure.add_axes([0.11, 0.19, 0.85, 0.71])
    axes.grid(True, which="both", linewidth=0.3, alpha=0.6)
    return figure, axes


def save(figure, note, path):
    figure.text(0.01, 0.015, note, fontsize=7, color="0.3", wrap=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"plots: wrote {path}")


# ----------------------------------------------------------------------------
# Plots from the transistor sweeps
# ----------------------------------------------------------------------------

def gain_plot(runs, output):
    figure, axes = new_figure()
    last = None
    for bw in (1, 0):
        for code, colour in (("000", "C0"), ("111", "C1")):
            path = run_file(runs, "gain_sweep", "tt", f"gain_{code}_bw{bw}.txt")
            sweep = read_sweep(path, ["frequency", "gain_db", "phase_deg"])
            keep = (sweep["frequency"] >= 10) & (sweep["frequency"] <= 1e6)
            axes.semilogx(sweep["frequency"][keep], sweep["gain_db"][keep], color=colour,
                          linestyle="-" if bw else "--", label=f"code {code}, bw = {bw}")
            last = path
    axes.set_xlim(10, 1e6)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain, out − vcm over inp − inn (dB)")
    axes.set_title("Chain gain, reference static")
    axes.legend(loc="lower center", fontsize=8)
    save(figure, run_note("gain_sweep", "tt", last), output / "gain_frequency.png")


def noise_plot(runs, output):
    path = run_file(runs, "noise_sweep", "tt", "noise_sweep.txt")
    sweep = read_sweep(path, ["frequency", "vn_nv"])
    figure, axes = new_figure()
    axes.loglog(sweep["frequency"], sweep["vn_nv"])
    axes.set_xlim(10, 1e6)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input-referred noise (nV/√Hz)")
    axes.set_title("Input-referred noise density, .noise with the reference static")
    note = run_note("noise_sweep", "tt", path) + "; source resistors noiseless"
    save(figure, note, output / "noise_density.png")


def highpass_plot(runs, output, corners):
    figure, axes = new_figure()
    dropped = []
    last = None
    for corner in corners:
        path = run_file(runs, "highpass_sweep", corner, "highpass_sweep.txt")
        sweep = read_sweep(path, ["vaj_v", "f_hp_hz", "offset_mv"])
        valid = np.abs(sweep["offset_mv"]) <= OFFSET_LIMIT_MV
        if not valid.any():
            raise PlotError(f"{path}: no point has a DC operating point")
        if not valid.all():
            dropped.append(f"{corner} from {sweep['vaj_v'][~valid].min():.2f} V")
        axes.semilogy(sweep["vaj_v"][valid], sweep["f_hp_hz"][valid], marker=".",
                      label=corner)
        last = path
    axes.axvline(VAJ_NOMINAL, color="0.4", linestyle=":", linewidth=1)
    axes.text(VAJ_NOMINAL + 0.005, axes.get_ylim()[1] / 3, "nominal 0.42 V", fontsize=8,
              color="0.3")
    axes.set_xlabel("vaj (V)")
    axes.set_ylabel("High-pass corner (Hz)")
    axes.set_title("High-pass corner against vaj")
    axes.legend(fontsize=8)
    note = run_note("highpass_sweep", ", ".join(corners), last)
    if dropped:
        note += ("; no DC operating point (coupled nodes over 50 mV from vb), not drawn: "
                 + ", ".join(dropped))
    save(figure, note, output / "highpass_vaj.png")


# ----------------------------------------------------------------------------
# Plot from the model's long record
# ----------------------------------------------------------------------------

def read_linearity(path):
    try:
        handle = path.open(newline="")
    except FileNotFoundError:
        raise PlotError(f"{path} is missing: it is written by the model's long-record "
                        "target, which must run before make plots") from None
    with handle:
        records = list(csv.reader(handle))
    if not records or records[0] != LINEARITY_HEADER:
        raise PlotError(f"{path}: header is not {','.join(LINEARITY_HEADER)}")

    rows = []
    for number, record in enumerate(records[1:], start=2):
        if not record:
            continue
        try:
            code = int(record[0])
            values = [float(field) for field in record[1:]]
        except (ValueError, IndexError):
            raise PlotError(f"{path}:{number}: not a code and four numbers") from None
        if code not in (0, 7) or len(values) != 4 or not np.all(np.isfinite(values)):
            raise PlotError(f"{path}:{number}: code {code} or values {values} unusable")
        rows.append([code] + values)
    if not rows:
        raise PlotError(f"{path}: no data")
    return np.array(rows)


def linearity_plot(path, output):
    data = read_linearity(path)
    figure, axes = new_figure()
    hidden = 0
    for code, colour in ((0, "C0"), (7, "C1")):
        rows = data[data[:, 0] == code]
        if not len(rows):
            raise PlotError(f"{path}: no rows for code {code}")
        rows = rows[np.argsort(rows[:, 1])]
        positive = (rows[:, 1] > 0) & (rows[:, 2] > 0)
        hidden += int((~positive).sum())
        axes.loglog(rows[positive, 1], rows[positive, 2], "o", color=colour, markersize=4,
                    label=f"code {code:03b}, output")
        axes.loglog(rows[rows[:, 1] > 0, 1], rows[rows[:, 1] > 0, 3], "-", color=colour,
                    linewidth=1, label=f"code {code:03b}, 2·A·Vin/π")
    axes.set_xlabel("Input amplitude at the pins (V)")
    axes.set_ylabel("Averaged output, zero input subtracted (V)")
    axes.set_title("Averaged output against input amplitude")
    axes.legend(fontsize=8)
    note = f"Model, long record {path}, written {file_time(path)} (file time)"
    if hidden:
        note += (f"; {hidden} point{'s' if hidden > 1 else ''} at or below zero "
                 "not drawn on the log axes")
    save(figure, note, output / "linearity.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots.")
    parser.add_argument("--runs", type=Path, default=Path("build/plots"))
    parser.add_argument("--linearity", type=Path,
                        default=Path("build/records/linearity.csv"))
    parser.add_argument("--output", type=Path, default=Path("doc"))
    parser.add_argument("--config", type=Path, default=Path("plots/lia_plots.toml"),
                        help="configuration of the sweeps, relative to the project root")
    parser.add_argument("--highpass-corners", nargs="+", default=["tt", "ss_hot", "ff_cold"])
    arguments = parser.parse_args(argv)
    try:
        config = load_config(ROOT / arguments.config, ROOT)
    except DatasheetError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    CONFIG.update(name=arguments.config.stem, source=chain_mark(config))

    # every plot is tried, and any failure fails the whole command
    failures = []
    jobs = [
        ("gain", lambda: gain_plot(arguments.runs, arguments.output)),
        ("noise", lambda: noise_plot(arguments.runs, arguments.output)),
        ("highpass", lambda: highpass_plot(arguments.runs, arguments.output,
                                           arguments.highpass_corners)),
        ("linearity", lambda: linearity_plot(arguments.linearity, arguments.output)),
    ]
    for name, job in jobs:
        try:
            job()
        except PlotError as error:
            failures.append(f"plots: {name}: {error}")

    for failure in failures:
        print(failure, file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
