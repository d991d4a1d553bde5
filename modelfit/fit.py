# ============================================================================
# fit.py  Block model parameters from block simulations
# ============================================================================

import numpy as np
from scipy.optimize import least_squares


class FitError(RuntimeError):
    pass


def check_range(name, value, low, high):
    """A fitted value outside its physical range fails the fit."""
    if not np.isfinite(value) or not low <= value <= high:
        raise FitError(f"{name} = {value:.6g} is outside {low:.6g} to {high:.6g}")
    return float(value)


def _log_residual(model, data):
    ratio = model / data
    return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])


def _passband(frequency, response, drop):
    """Points of a low-pass response down to drop below its low-frequency level."""
    level = np.abs(response[0])
    keep = np.abs(response) >= level * drop
    if np.count_nonzero(keep) < 4:
        raise FitError("too few points in the passband to fit")
    return frequency[keep], response[keep]


# ----------------------------------------------------------------------------
# Preamplifier
# ----------------------------------------------------------------------------

def two_pole(frequency, gain, f_dominant, f_second):
    s = 1j * frequency
    return gain / ((1 + s / f_dominant) * (1 + s / f_second))


def fit_preamp_poles(frequency_0, response_0, frequency_1, response_1):
    """Dominant pole at bw 0 and 1 and one second pole shared by both.

    The gain is the low-frequency level, so that the poles cannot trade it
    for a better fit far above the passband.
    """
    if np.real(response_0[0]) <= 0 or np.real(response_1[0]) <= 0:
        raise FitError("preamplifier response is inverted at low frequency")
    gain = np.abs(response_1[0])
    if abs(np.abs(response_0[0]) / gain - 1) > 0.01:
        raise FitError("preamplifier gain differs between bw 0 and bw 1")
    f0, h0 = _passband(frequency_0, response_0, 0.1)
    f1, h1 = _passband(frequency_1, response_1, 0.1)

    def residual(x):
        f_bw0, f_bw1, f_second = np.exp(x)
        return np.concatenate([_log_residual(two_pole(f0, gain, f_bw0, f_second), h0),
                               _log_residual(two_pole(f1, gain, f_bw1, f_second), h1)])

    start = [_corner(f0, h0), _corner(f1, h1), 10 * _corner(f1, h1)]
    result = least_squares(residual, np.log(start))
    if not result.success:
        raise FitError(f"preamplifier pole fit: {result.message}")
    f_bw0, f_bw1, f_second = np.exp(result.x)
    if f_second < f_bw1:
        raise FitError("preamplifier second pole fell below the bw 1 pole")
    return {
        "gain":     check_range("gain", gain, 10, 1e3),
        "f_bw0":    check_range("f_bw0", f_bw0, 1e3, 1e7),
        "f_bw1":    check_range("f_bw1", f_bw1, 1e4, 1e8),
        "f_second": check_range("f_second", f_second, 1e5, 1e10),
    }


def _corner(frequency, response):
    """First 3 dB crossing, interpolated on log axes; the last frequency if none."""
    level = np.log(np.abs(response[0]) / np.sqrt(2))
    magnitude = np.log(np.abs(response))
    below = np.nonzero(magnitude < level)[0]
    if not below.size:
        return frequency[-1]
    index = below[0]
    if index == 0:
        return frequency[0]
    share = (magnitude[index - 1] - level) / (magnitude[index - 1] - magnitude[index])
    return float(np.exp(np.log(frequency[index - 1]) + share * np.log(frequency[index] / frequency[index - 1])))


def fit_noise(frequency, density):
    """White floor and flicker corner from density^2 = white^2 (1 + f_flicker / f)."""
    if np.any(density <= 0):
        raise FitError("noise density is not positive")
    power = density ** 2
    rows = np.column_stack([1 / power, 1 / (frequency * power)])
    (white_power, flicker_power), *_ = np.linalg.lstsq(rows, np.ones_like(power), rcond=None)
    if white_power <= 0 or flicker_power < 0:
        raise FitError("noise fit gave a negative density")
    white = np.sqrt(white_power)
    return {
        "vn_white":  check_range("vn_white", white, 1e-10, 1e-7),
        "f_flicker": check_range("f_flicker", flicker_power / white_power, 0, 1e7),
    }


def fit_clip(vin, vout, gain):
    """Half the saturated differential output swing."""
    slope = np.gradient(vout, vin)
    if max(abs(slope[0]), abs(slope[-1])) > 0.05 * gain:
        raise FitError("the output does not saturate within the sweep")
    return {"vclip": check_range("vclip", 0.5 * (vout.max() - vout.min()), 0.05, 1.8)}


# ----------------------------------------------------------------------------
# High-pass coupling
# ----------------------------------------------------------------------------

def highpass_corner(vaj, f_floor, f_vaj, vaj_ref, v_slope):
    return f_floor + f_vaj * np.exp((vaj_ref - vaj) / v_slope)


def fit_highpass(vaj, corner, vaj_ref):
    """Floor, corner at vaj_ref and slope of f_hp = f_floor + f_vaj exp((vaj_ref - vaj) / v_slope)."""
    vaj = np.asarray(vaj, float)
    corner = np.asarray(corner, float)
    if vaj.size < 3 or np.any(corner <= 0):
        raise FitError("high-pass fit needs three or more positive corners")

    def residual(x):
        f_floor, log_f_vaj, log_slope = x
        model = highpass_corner(vaj, f_floor, np.exp(log_f_vaj), vaj_ref, np.exp(log_slope))
        return np.log(model / corner)

    nearest = np.argmin(np.abs(vaj - vaj_ref))
    start = [0.01 * corner.min(), np.log(corner[nearest]), np.log(0.04)]
    result = least_squares(residual, start, bounds=([0, -np.inf, np.log(1e-3)],
                                                    [corner.min(), np.inf, np.log(1.0)]))
    if not result.success:
        raise FitError(f"high-pass fit: {result.message}")
    worst = np.max(np.abs(result.fun))
    if worst > np.log(1.25):
        raise FitError(f"high-pass law misses a corner by {100 * (np.exp(worst) - 1):.0f}%")
    f_floor, log_f_vaj, log_slope = result.x
    return {
        "f_floor": check_range("f_floor", f_floor, 0, 1e2),
        "f_vaj":   check_range("f_vaj", np.exp(log_f_vaj), 1e-4, 1e4),
        "vaj_ref": float(vaj_ref),
        "v_slope": check_range("v_slope", np.exp(log_slope), 0.01, 0.2),
    }


# ----------------------------------------------------------------------------
# Transconductor
# ----------------------------------------------------------------------------

def code_law(code, r_deg):
    return 2 * (8 - np.asarray(code, float)) / (8 * r_deg)


def fit_degeneration(code, conductance):
    """R_deg of G(D) = 2 (8 - D) / (8 R_deg), by least squares on the log of G.

    Returns R_deg and each code's departure from the law in percent.
    """
    code = np.asarray(code, float)
    conductance = np.asarray(conductance, float)
    if sorted(code) != list(range(8)):
        raise FitError("transconductance needs codes 0 to 7 once each")
    if np.any(conductance <= 0):
        raise FitError("a code's transconductance is not positive")
    r_deg = np.exp(np.mean(np.log(code_law(code, 1.0) / conductance)))
    departure = 100 * (conductance / code_law(code, r_deg) - 1)
    return check_range("r_deg", r_deg, 1e2, 1e5), departure


# ----------------------------------------------------------------------------
# Transimpedance amplifier
# ----------------------------------------------------------------------------

def fit_tia(frequency, transimpedance):
    """R_f from the low-frequency level and the pole where it falls by 3 dB."""
    if np.real(transimpedance[0]) <= 0:
        raise FitError("transimpedance is inverted at low frequency")
    r_f = np.abs(transimpedance[0])
    f_pole = _corner(frequency, transimpedance)
    if f_pole >= frequency[-1]:
        raise FitError("transimpedance does not fall by 3 dB within the sweep")
    return {
        "r_f":    check_range("r_f", r_f, 1e4, 1e6),
        "f_pole": check_range("f_pole", f_pole, 1e3, 1e9),
    }


def fit_swing(current, vout, vcm):
    """Output limits from a current sweep that drives the output into both rails."""
    slope = np.gradient(vout, current)
    middle = np.max(np.abs(slope))
    if max(abs(slope[0]), abs(slope[-1])) > 0.05 * middle:
        raise FitError("the tia output does not saturate within the sweep")
    return {
        "out_max": check_range("out_max", vout.max(), vcm, 1.9),
        "out_min": check_range("out_min", vout.min(), 0, vcm),
    }
