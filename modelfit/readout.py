# ============================================================================
# readout.py  Low-pass output readings, sensor recovery, worst figures
# ============================================================================

import math


class ReadoutError(RuntimeError):
    pass


def worst(values):
    """The value farthest from zero; the first of equals."""
    values = list(values)
    if not values:
        raise ReadoutError("no values to pick the worst from")
    return max(values, key=abs)


def rectified_error_pct(signal, zero, gain, vin):
    """Zero-subtracted low-pass output against 2 A Vin / pi, in percent."""
    if gain <= 0 or vin <= 0:
        raise ReadoutError("gain and input amplitude must be positive")
    expected = 2 * gain * vin / math.pi
    return 100 * ((signal - zero) / expected - 1)


def divider_scale(r_ref, r_cal, reading):
    """Reading that a full divider ratio of one would give, from the calibration sensor."""
    if reading <= 0:
        raise ReadoutError("calibration reading is not positive")
    return reading * (r_ref + r_cal) / r_cal


def sensor_resistance(reading, scale, r_ref):
    """Sensor resistance from a zero-subtracted reading of the divider r / (r_ref + r)."""
    ratio = reading / scale
    if not 0 < ratio < 1:
        raise ReadoutError(f"divider ratio {ratio:.6g} is outside 0 to 1")
    return r_ref * ratio / (1 - ratio)


def sensor_errors_pct(sensors, readings, zero, r_ref, r_cal):
    """Each sensor's recovered resistance against its value, calibrated at r_cal."""
    if len(sensors) != len(readings):
        raise ReadoutError("each sensor needs one reading")
    by_sensor = dict(zip(sensors, readings))
    if r_cal not in by_sensor:
        raise ReadoutError("no reading at the calibration sensor")
    scale = divider_scale(r_ref, r_cal, by_sensor[r_cal] - zero)
    return {sensor: 100 * (sensor_resistance(reading - zero, scale, r_ref) / sensor - 1)
            for sensor, reading in by_sensor.items()}
