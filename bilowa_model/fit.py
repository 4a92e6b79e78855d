"""Model parameters from block simulations."""

import math

import numpy as np
from scipy.optimize import brentq, least_squares

from bilowa_measure import OutputError

# Input steps of the stages bench: the time each ends and the time the next begins
STEP_DOWN = (6.02e-6, 13e-6)
STEP_UP = (18.02e-6, 26e-6)

# Output within this of rest counts as recovered
RECOVERED = 0.010

# Servo holds the output within this of its rest
HOLD = 0.005

# Fastest slew the fit may return, a pole-limited stage
SLEW_MAX = 1e10

# Subthreshold slope factor of the servo's input pair, which sets its tanh law
SLOPE_FACTOR = 1.3
BOLTZMANN_OVER_Q = 8.617333e-5


def band(freq, gain_db):
    """Peak gain in dB and the -3 dB edges below and above the peak."""
    freq = np.asarray(freq, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    peak = int(np.argmax(gain_db))
    level = gain_db[peak] - 3.0
    below = np.where(gain_db[:peak] < level)[0]
    above = np.where(gain_db[peak:] < level)[0]
    if not len(below) or not len(above):
        raise OutputError("gain does not fall 3 dB on both sides of its peak")
    low = below[-1]
    high = peak + above[0]
    f_low = _crossing(freq[low], freq[low + 1], gain_db[low], gain_db[low + 1], level)
    f_high = _crossing(freq[high - 1], freq[high], gain_db[high - 1], gain_db[high], level)
    return gain_db[peak], f_low, f_high


def _crossing(f0, f1, g0, g1, level):
    share = (level - g0) / (g1 - g0)
    return math.exp(math.log(f0) + share * (math.log(f1) - math.log(f0)))


def value_at(freq, values, point):
    """Log-frequency interpolation of a curve."""
    return float(np.interp(math.log(point), np.log(freq), values))


def noise_fit(freq, density, f_low, f_high, pole=None):
    """White and 1 Hz flicker densities (V/sqrt(Hz)) of a spectrum, optionally behind one pole."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    inside = (freq >= f_low) & (freq <= f_high)
    if inside.sum() < 5:
        raise OutputError(f"fewer than 5 noise points from {f_low:g} to {f_high:g} Hz")
    f = freq[inside]
    measured = np.log(density[inside] ** 2)
    shape = 1.0 if pole is None else 1.0 / (1.0 + (f / pole) ** 2)

    # Fit the power in log space, each term kept positive
    def residual(logs):
        white, flicker = np.exp(logs)
        return np.log((white**2 + flicker**2 / f) * shape) - measured

    start = np.log([density[inside][-1], density[inside][0] * math.sqrt(f[0])])
    found = least_squares(residual, start)
    white, flicker = np.exp(found.x)
    return float(white), float(flicker)


def hold_range(offsets, outputs):
    """Input offsets at which the servo stops holding the output, below and above zero."""
    offsets = np.asarray(offsets, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    centre = int(np.argmin(abs(offsets)))
    rest = outputs[centre]
    lost = abs(outputs - rest) > HOLD
    below = np.where(lost[:centre])[0]
    above = np.where(lost[centre:])[0]
    if not len(below) or not len(above):
        raise OutputError("the servo holds over the whole sweep, widen it")
    low = offsets[below[-1]]
    high = offsets[centre + above[0]]
    return float(low), float(high)


def recovery_time(times, output, rest, release, until):
    """Time from release until the output stays within RECOVERED of rest, up to until."""
    times = np.asarray(times, dtype=float)
    output = np.asarray(output, dtype=float)
    after = (times >= release) & (times <= until)
    if not after.any() or times[-1] < until:
        raise OutputError("the step record ends before its window")
    away = np.where(after & (abs(output - rest) > RECOVERED))[0]
    if not len(away):
        return 0.0
    if times[away[-1] + 1] > until:
        raise OutputError("the output has not recovered before the next step")
    return float(times[away[-1] + 1] - release)


def model_recovery(start, pole, slew):
    """Recovery time of the model's output law from start (V from rest) to RECOVERED."""
    omega = 2 * math.pi * pole
    if abs(start) <= RECOVERED:
        return 0.0

    # Slew at the rate limit, then settle on the pole
    # dv/dt = -slew tanh(omega v / slew) integrates to sinh(omega v / slew) falling exponentially.
    a = omega / slew
    return (_log_sinh(a * abs(start)) - _log_sinh(a * RECOVERED)) / omega


def _log_sinh(x):
    return x + math.log1p(-math.exp(-2 * x)) - math.log(2)


def slew_fit(start, pole, measured):
    """The slew rate that gives the measured recovery from start, or SLEW_MAX if the pole alone is slower."""
    if model_recovery(start, pole, SLEW_MAX) >= measured:
        return SLEW_MAX
    log_slew = brentq(lambda log_slew: model_recovery(start, pole, math.exp(log_slew)) - measured,
                      math.log(1e3), math.log(SLEW_MAX))
    return math.exp(log_slew)


def servo_linear(temp):
    """Differential input (V) of a subthreshold pair for tanh(1) of its tail current."""
    return 2 * SLOPE_FACTOR * BOLTZMANN_OVER_Q * (temp + 273.15)


def stage(ac, noise, sweep, steps, rest, temp):
    """Stage parameters from its ac curve, input noise, servo sweep and steps.

    ac is (freq, gain_db), noise (freq, density), sweep (offset, output less vref) and
    steps (time, output less vref); rest is the output less vref at the operating point,
    and temp the temperature in C.
    """
    peak_db, f_low, f_high = band(*ac)
    white, flicker = noise_fit(*noise, 3 * f_low, f_high / 3)
    range_low, range_high = hold_range(*sweep)

    # Swing and recovery each way
    times, output = steps
    fall_window = (times > STEP_DOWN[0] - 1e-6) & (times < STEP_DOWN[0])
    rise_window = (times > STEP_UP[0] - 1e-6) & (times < STEP_UP[0])
    if not fall_window.any() or not rise_window.any():
        raise OutputError("the step record misses a step")
    swing_down = rest - float(np.mean(output[fall_window]))
    swing_up = float(np.mean(output[rise_window])) - rest
    if swing_down <= 0 or swing_up <= 0:
        raise OutputError(f"the steps moved the output the wrong way ({swing_down:g}, {swing_up:g} V)")
    fall_recovery = recovery_time(times, output, rest, *STEP_DOWN)
    rise_recovery = recovery_time(times, output, rest, *STEP_UP)

    return {
        "gain": 10 ** (peak_db / 20),
        "pole": f_high,
        "highpass": f_low,
        "swing_up": swing_up,
        "swing_down": swing_down,
        "slew_up": slew_fit(swing_down, f_high, fall_recovery),
        "slew_down": slew_fit(swing_up, f_high, rise_recovery),
        "range_low": range_low,
        "range_high": range_high,
        "servo_offset": rest,
        "servo_linear": servo_linear(temp),
        "white": white,
        "flicker": flicker,
    }


def detector(impedance, noise, offset, responsivity):
    """Detector parameters from its output impedance, output noise, rest offset and responsivity."""
    freq, magnitude = impedance
    low = magnitude[0]
    falling = np.where(magnitude < low / math.sqrt(2))[0]
    if not len(falling):
        raise OutputError("det impedance does not fall 3 dB")
    k = falling[0]
    pole = math.exp(np.interp(low / math.sqrt(2), [magnitude[k], magnitude[k - 1]],
                              [math.log(freq[k]), math.log(freq[k - 1])]))
    white, flicker = noise_fit(*noise, 100.0, 1e6, pole)
    if not responsivity > 0:
        raise OutputError(f"responsivity {responsivity:g} V/W is not positive")
    return {"responsivity": responsivity, "offset": offset, "pole": pole, "white": white, "flicker": flicker}


def slicer(transfer, threshold, rise_delay, fall_delay):
    """Slicer parameters from its DC transfer (input less vth, wake over vdd) and delays."""
    inputs, level = (np.asarray(column, dtype=float) for column in transfer)
    high = level > 0.5
    if high.all() or not high.any():
        raise OutputError("the slicer does not trip inside the sweep")
    k = int(np.argmax(~high)) if high[0] else int(np.argmax(high))
    trip = float(np.interp(0.5, sorted([level[k - 1], level[k]]),
                           [inputs[k - 1], inputs[k]] if level[k - 1] < level[k] else [inputs[k], inputs[k - 1]]))
    between = inputs[(level > 0.1) & (level < 0.9)]
    width = float(between.max() - between.min()) if len(between) > 1 else 0.0
    return {
        "threshold": threshold,
        "offset": trip,
        "softness": max(width / 2.2, 20e-6),
        "delay": 0.5 * (rise_delay + fall_delay) / math.log(2),
    }
