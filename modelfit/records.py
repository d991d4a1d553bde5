# ============================================================================
# records.py  Long model records: linearity, reserve, sensor recovery
# ============================================================================

import argparse
import csv
import math
import os
import shutil
import sys
from pathlib import Path

from . import readout, spice
from .bench import DECKS, MODELS, R_CAL, R_REF, RESERVE_VIN, ROOT

TRAN_STOP = 0.5
SETTLE_STOP = 1.0
SETTLE_LIMIT_PCT = 0.1

POINTS_PER_DECADE = 4
LOWEST_VIN = 1e-7
HIGHEST_VIN = 0.1
LINEARITY_CODES = (0, 7)
SETTLE_CODE = 0
SETTLE_VIN = 1e-5

RESERVE_LIMIT_PCT = 10
RESERVE_RESOLUTION = 1.05
LOWEST_TONE = 1e-6
HIGHEST_TONE = 1.0

SENSOR_STEPS = 10


class RecordError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Grids and searches
# ----------------------------------------------------------------------------

def amplitude(step):
    """Pin amplitude of grid step, four a decade from 100 nV, to six digits."""
    return float(f"{LOWEST_VIN * 10 ** (step / POINTS_PER_DECADE):.6g}")


def sensor_grid(low=100, high=10000, steps=SENSOR_STEPS):
    """Sensors in equal logarithmic steps, ends included, to six digits."""
    ratio = math.log10(high / low)
    return [float(f"{low * 10 ** (ratio * step / steps):.6g}") for step in range(steps + 1)]


def tone_ladder(low=LOWEST_TONE, high=HIGHEST_TONE):
    """Decades of low and their halves: 1, 5, 10, 50 ... up to high."""
    tones = []
    decade = low
    while decade <= high * (1 + 1e-9):
        tones.append(decade)
        if 5 * decade <= high * (1 + 1e-9):
            tones.append(float(f"{5 * decade:.6g}"))
        decade = float(f"{10 * decade:.6g}")
    return tones


def ideal_output(gain, vin):
    return 2 * gain * vin / math.pi


def error_pct(output, gain, vin):
    """Zero-subtracted output against 2 A Vin / pi, in percent."""
    return readout.rectified_error_pct(output, 0, gain, vin)


def compression_point(points, limit=10):
    """Lowest amplitude whose output is limit percent or more below ideal."""
    for vin, error in sorted(points):
        if error <= -limit:
            return vin
    return None


def sweep_complete(points, limit=10, factor=2):
    """True once the sweep reaches factor times the compression point."""
    knee = compression_point(points, limit)
    return knee is not None and max(vin for vin, _ in points) >= factor * knee * (1 - 1e-9)


def within_range(points, limit):
    """Amplitudes from the lowest point up to the last before the first beyond limit."""
    if not points:
        raise RecordError("no points to take a range from")
    passing = []
    for vin, error in sorted(points):
        if abs(error) > limit:
            break
        passing.append(vin)
    if not passing:
        return None
    return passing[0], passing[-1]


def search_reserve(error_at, ladder, limit=RESERVE_LIMIT_PCT, resolution=RESERVE_RESOLUTION):
    """Largest passing tone within resolution, and every (tone, error) tried.

    The ladder is climbed until the first failing tone, and the bisection keeps
    the failing bound, so no tone above a failure is ever reported.
    """
    tried = []

    def passes(tone):
        error = error_at(tone)
        if not math.isfinite(error):
            raise RecordError(f"error at tone {tone:.6g} V is not finite")
        tried.append((tone, error))
        return abs(error) <= limit

    if list(ladder) != sorted(ladder) or len(set(ladder)) != len(ladder):
        raise RecordError("the tone ladder must rise")

    passing = failing = None
    for tone in ladder:
        if passes(tone):
            passing = tone
        else:
            failing = tone
            break
    if passing is None:
        raise RecordError(f"the lowest tone, {ladder[0]:.6g} V, already fails")
    if failing is None:
        raise RecordError(f"no tone up to {ladder[-1]:.6g} V fails")

    while failing / passing > resolution:
        middle = float(f"{math.sqrt(passing * failing):.6g}")
        if passes(middle):
            passing = middle
        else:
            failing = middle
    return passing, tried


def reserve_db(tone, signal=RESERVE_VIN):
    return 20 * math.log10(tone / signal)


def worst_error(errors, calibration):
    """Sensor and error farthest from zero, the calibration sensor left out."""
    others = [(sensor, error) for sensor, error in errors.items() if sensor != calibration]
    if not others:
        raise RecordError("no sensor besides the calibration sensor")
    return max(others, key=lambda item: abs(item[1]))


def settling_shift_pct(short, long):
    """Change of a zero-subtracted output when the transient is lengthened."""
    if short == 0:
        raise RecordError("the shorter run gave no output")
    return 100 * (long / short - 1)


# ----------------------------------------------------------------------------
# Figures of one run
# ----------------------------------------------------------------------------

def single(figures, name):
    values = figures.get(name, [])
    if len(values) != 1:
        raise RecordError(f"expected one {name}, found {len(values)}")
    return values[0]


def paired(figures, key, requested, reading="lp_v"):
    """Readings in the order requested, checked against the echoed inputs."""
    keys = figures.get(key, [])
    values = figures.get(reading, [])
    if len(keys) != len(requested) or len(values) != len(requested):
        raise RecordError(f"{len(requested)} runs requested, {len(keys)} {key} and "
                          f"{len(values)} {reading} found")
    for echoed, wanted in zip(keys, requested):
        if not math.isclose(echoed, wanted, rel_tol=1e-9, abs_tol=1e-18):
            raise RecordError(f"{key} {echoed:.6g} read where {wanted:.6g} was run")
    return dict(zip(requested, values))


def find_cards(folder):
    """model_fit.spice and header.spice of one corner in a model bench folder."""
    folder = Path(folder)
    found = sorted(folder.glob("model_fit.spice")) or sorted(folder.glob("spec/model/*/model_fit.spice"))
    if len(found) != 1:
        raise RecordError(f"{folder}: expected one model_fit.spice, found {len(found)}")
    cards = found[0]
    header = cards.parent / "header.spice"
    if not header.is_file():
        raise RecordError(f"{cards.parent}: no header.spice beside model_fit.spice")
    text = cards.read_text()
    missing = [block for block in MODELS if f".model {block}_fit " not in text]
    if missing:
        raise RecordError(f"{cards}: no card for {', '.join(missing)}")
    return cards, header


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

class Runner:
    """Runs record decks on the fitted model from a folder of its own."""

    def __init__(self, cards, header, folder):
        self.includes = [header, cards, ROOT / "models" / "lia_model.spice"]
        self.folder = Path(folder)
        shutil.rmtree(self.folder, ignore_errors=True)
        self.folder.mkdir(parents=True)
        self.count = 0

        objects = [ROOT / "build" / "models" / f"{model}.osdi" for model in MODELS]
        missing = [path.name for path in objects if not path.is_file()]
        if missing:
            raise RecordError(f"compiled model missing: {', '.join(missing)} (make models)")
        lines = ["set num_threads=1"] + [f"osdi {path}" for path in objects]
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")
        os.environ["SPICE_USERINIT_DIR"] = str(self.folder)

    def run(self, deck, settings, expect):
        self.count += 1
        name = f"{self.count:03d}_{deck}"
        text = spice.assemble(DECKS / f"{deck}.sp", self.includes, settings)
        return spice.run(text, self.folder, name, expect)


def code_bits(code):
    return (code >> 2 & 1, code >> 1 & 1, code & 1)


def linearity_batch(runner, code, amplitudes, stop=TRAN_STOP):
    figures = runner.run("record_linearity",
                         [("code_bits", code_bits(code)), ("amplitudes", amplitudes),
                          ("tran_stop", (stop,))],
                         ["gain", "pin_ratio", "vin_v", "lp_v"])
    return single(figures, "gain"), paired(figures, "vin_v", amplitudes)


def linearity_sweep(runner, code):
    """A, the zero reading and (vin, output) from 100 nV to twice compression."""
    outputs = {}
    gain = zero = None
    step = 0
    while True:
        batch = [amplitude(step + offset) for offset in range(POINTS_PER_DECADE)]
        batch = [vin for vin in batch if vin <= HIGHEST_VIN * (1 + 1e-9)]
        if not batch:
            raise RecordError(f"code {code:03b}: the output is not 10% below ideal "
                              f"by {HIGHEST_VIN:.6g} V")
        requested = ([0.0] if zero is None else []) + batch
        batch_gain, readings = linearity_batch(runner, code, requested)
        if gain is None:
            gain, zero = batch_gain, readings.pop(0.0)
        elif not math.isclose(batch_gain, gain, rel_tol=1e-6):
            raise RecordError(f"code {code:03b}: A moved from {gain:.6g} to {batch_gain:.6g}")
        outputs.update({vin: reading - zero for vin, reading in readings.items()})

        points = [(vin, error_pct(output, gain, vin)) for vin, output in outputs.items()]
        if sweep_complete(points):
            return gain, zero, outputs
        step += POINTS_PER_DECADE


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def engineering(value, unit):
    for scale, prefix in ((1, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n")):
        if abs(value) >= scale:
            return f"{value / scale:.3g} {prefix}{unit}"
    return f"{value:.3g} {unit}"


def describe_range(found):
    if found is None:
        return "none"
    return f"{engineering(found[0], 'V')} to {engineering(found[1], 'V')}"


def record_linearity(runner):
    rows = []
    summary = []
    sweeps = {}
    for code in LINEARITY_CODES:
        gain, zero, outputs = linearity_sweep(runner, code)
        sweeps[code] = outputs
        points = []
        for vin in sorted(outputs):
            ideal = ideal_output(gain, vin)
            error = error_pct(outputs[vin], gain, vin)
            points.append((vin, error))
            rows.append((code, f"{vin:.6g}", f"{outputs[vin]:.9g}", f"{ideal:.9g}", f"{error:.6g}"))
        knee = compression_point(points)
        summary += [
            f"code {code:03b}: A = {gain:.6g}, zero input {engineering(zero, 'V')} above vcm, "
            f"{len(points)} points to {engineering(max(outputs), 'V')}",
            f"code {code:03b}: within 1% from {describe_range(within_range(points, 1))}",
            f"code {code:03b}: within 10% from {describe_range(within_range(points, 10))}",
            f"code {code:03b}: first point 10% or more below ideal at {engineering(knee, 'V')}",
        ]

    # settling of one point with a transient twice as long
    requested = [0.0, SETTLE_VIN]
    _, readings = linearity_batch(runner, SETTLE_CODE, requested, SETTLE_STOP)
    longer = readings[SETTLE_VIN] - readings[0.0]
    shift = settling_shift_pct(sweeps[SETTLE_CODE][SETTLE_VIN], longer)
    summary.append(f"settling: {engineering(SETTLE_VIN, 'V')} at code {SETTLE_CODE:03b} moves "
                   f"{shift:+.4f}% from {TRAN_STOP:g} s to {SETTLE_STOP:g} s")
    if abs(shift) > SETTLE_LIMIT_PCT:
        raise RecordError(f"a {SETTLE_STOP:g} s transient moves the output {shift:+.4f}%, "
                          f"more than {SETTLE_LIMIT_PCT}%")

    return summary, ("code", "vin_v", "output_v", "ideal_v", "error_pct"), rows


def record_reserve(runner):
    def run(signal, tone):
        figures = runner.run("model_reserve",
                             [("signal", (signal,)), ("tones", (tone,)), ("tran_stop", (TRAN_STOP,))],
                             ["gain", "pin_ratio", "tone_v", "lp_v"])
        return single(figures, "gain"), paired(figures, "tone_v", [tone])[tone]

    gain, zero = run(0, 0)

    def error_at(tone):
        tone_gain, reading = run(RESERVE_VIN, tone)
        if not math.isclose(tone_gain, gain, rel_tol=1e-6):
            raise RecordError(f"A moved from {gain:.6g} to {tone_gain:.6g}")
        return readout.rectified_error_pct(reading, zero, gain, RESERVE_VIN)

    largest, tried = search_reserve(error_at, tone_ladder())
    rows = [(f"{tone:.6g}", f"{error:.6g}") for tone, error in tried]
    summary = [
        f"A = {gain:.6g}, zero input {engineering(zero, 'V')} above vcm, {len(tried)} tones tried",
        f"largest passing tone: {engineering(largest, 'V')} at the pins "
        f"(resolution {100 * (RESERVE_RESOLUTION - 1):.0f}%)",
        f"dynamic reserve: {reserve_db(largest):.2f} dB over {engineering(RESERVE_VIN, 'V')}",
    ]
    return summary, ("tone_v", "error_pct"), rows


def record_sensor(runner):
    sensors = sensor_grid()
    if R_CAL not in sensors:
        raise RecordError(f"the sensor grid lacks the calibration sensor, {R_CAL} Ohm")
    figures = runner.run("model_sensor", [("sensors", sensors), ("tran_stop", (TRAN_STOP,))],
                         ["sensor_ohm", "lp_v", "lp_zero_v"])
    readings = paired(figures, "sensor_ohm", sensors)
    zero = single(figures, "lp_zero_v")

    errors = readout.sensor_errors_pct(sensors, [readings[sensor] for sensor in sensors], zero,
                                       R_REF, R_CAL)
    scale = readout.divider_scale(R_REF, R_CAL, readings[R_CAL] - zero)
    rows = []
    for sensor in sensors:
        reading = readings[sensor] - zero
        recovered = readout.sensor_resistance(reading, scale, R_REF)
        rows.append((f"{sensor:.6g}", f"{reading:.9g}", f"{recovered:.8g}", f"{errors[sensor]:.6g}"))

    worst_sensor, worst = worst_error(errors, R_CAL)
    summary = [
        f"{len(sensors)} sensors from {sensors[0]:g} to {sensors[-1]:g} Ohm, calibrated at {R_CAL} Ohm",
        f"worst error: {worst:+.4f}% at {worst_sensor:g} Ohm",
    ]
    return summary, ("sensor_ohm", "reading_v", "recovered_ohm", "error_pct"), rows


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(rows)


RECORDS = {"linearity": record_linearity, "reserve": record_reserve, "sensor": record_sensor}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m modelfit.records")
    parser.add_argument("name", choices=sorted(RECORDS))
    parser.add_argument("--fit", required=True, help="model bench folder of one corner")
    parser.add_argument("--out", required=True, help="folder for the tables")
    options = parser.parse_args(arguments)

    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)

    # stale results of an earlier run must not outlive a failed one
    table = out / f"{options.name}.csv"
    summary_file = out / f"{options.name}.txt"
    for path in (table, summary_file):
        path.unlink(missing_ok=True)

    try:
        cards, header = find_cards(options.fit)
        corner = cards.parent.name
        runner = Runner(cards, header, out / f"{options.name}_{corner}")
        summary, columns, rows = RECORDS[options.name](runner)
    except (RecordError, spice.SimulationError, readout.ReadoutError) as problem:
        print(f"record {options.name}: {problem}", file=sys.stderr)
        return 1

    # a copy beside the decks keeps each corner's table
    write_csv(table, columns, rows)
    write_csv(runner.folder / table.name, columns, rows)

    lines = [f"{options.name} {corner}: {line}" for line in summary]
    lines.append(f"{options.name} {corner}: {runner.count} ngspice decks, "
                 f"table {table}, decks and logs in {runner.folder}")
    summary_file.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
