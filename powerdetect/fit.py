import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import quad
from scipy.optimize import brentq, curve_fit, least_squares


class FitError(ValueError):
    pass


def _finite(name, *values):
    array = np.asarray(values, dtype=float) if len(values) > 1 else np.asarray(values[0], dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise FitError(f"{name} holds no data or a non-finite value")
    return array


# SQUARER

def ln_cosh(u):
    u = np.abs(u)
    return u + np.log1p(np.exp(-2 * u)) - math.log(2)


def squarer(x, k, vc, offset):
    """OUTB - OUTA in normal mode, where Y follows XP: offset + k vc^2 ln cosh(X / vc)."""
    return offset + k * vc * vc * ln_cosh(x / vc)


@dataclass(frozen=True)
class Transfer:
    k: float  # 1/V
    vc: float  # V
    offset: float  # V


def fit_transfer(x, d, span=80e-3):
    """Gain, compression and offset from the even part of a DC sweep of X from -span to +span or wider."""
    x = _finite("X", x)
    d = _finite("OUTB - OUTA", d)
    if x.shape != d.shape or x.ndim != 1:
        raise FitError(f"X and OUTB - OUTA differ in shape: {x.shape} and {d.shape}")
    order = np.argsort(x)
    x, d = x[order], d[order]
    if np.any(np.diff(x) <= 0):
        raise FitError("X repeats a value")
    if x[0] > -span or x[-1] < span:
        raise FitError(f"the sweep covers {x[0] * 1e3:.1f} to {x[-1] * 1e3:.1f} mV, not +-{span * 1e3:.0f} mV")

    # The odd part (half A's common mode moving with X) averages out over a sine.
    inside = np.abs(x) <= span * (1 + 1e-9)
    even = 0.5 * (d + np.interp(-x, x, d))
    x, even = x[inside], even[inside]
    if x.size < 5:
        raise FitError(f"{x.size} points inside +-{span * 1e3:.0f} mV")

    curvature = np.polyfit(x * x, even, 1)[0]
    start = (2 * curvature, 60e-3, float(np.interp(0, x, even)))
    try:
        (k, vc, offset), _ = curve_fit(squarer, x, even, p0=start, maxfev=20000)
    except (RuntimeError, ValueError) as error:
        raise FitError(f"the squarer fit did not converge: {error}") from error
    return Transfer(k=float(k), vc=float(abs(vc)), offset=float(offset))


def sine_mean(transfer, peak, points=720):
    """Mean of OUTB - OUTA over one period of a sine of the given peak, offset left out."""
    phase = (np.arange(points) + 0.5) * 2 * math.pi / points
    return float(np.mean(squarer(peak * np.sin(phase), transfer.k, transfer.vc, 0.0)))


def effective_peak(transfer, mean):
    """The sine peak whose mean output, offset left out, is the given mean."""
    if transfer.k <= 0:
        raise FitError(f"the squarer gain is {transfer.k:.4g} /V, not positive")
    if not mean > 0:
        raise FitError(f"a mean output of {mean * 1e3:.4g} mV above the offset has no sine peak")
    high = 1e-3
    while sine_mean(transfer, high) < mean:
        high *= 2
        if high > 10:
            raise FitError(f"no sine peak below 10 V gives a mean of {mean * 1e3:.4g} mV")
    return brentq(lambda peak: sine_mean(transfer, peak) - mean, 0.0, high, xtol=1e-9)


def input_pole(transfer, mean_low, mean_high, f_low, f_high):
    """Time constant of one pole ahead of the squarer, from its mean output for one sine at two frequencies."""
    if not 0 < f_low < f_high:
        raise FitError(f"frequencies {f_low} and {f_high} Hz are not in rising order")
    ratio = effective_peak(transfer, mean_high - transfer.offset) / effective_peak(transfer, mean_low - transfer.offset)
    if ratio >= 1:
        return 0.0
    w_low, w_high = 2 * math.pi * f_low, 2 * math.pi * f_high
    if ratio <= w_low / w_high:
        raise FitError(f"a loss of {ratio:.3f} from {f_low:g} to {f_high:g} Hz is more than one pole gives")
    # ratio^2 (1 + (w_high tau)^2) = 1 + (w_low tau)^2
    return math.sqrt((1 - ratio**2) / (ratio**2 * w_high**2 - w_low**2))


# AVERAGER

def fit_step(time, value, start):
    """Time constant of a single-pole step response that begins at start."""
    time = _finite("time", time)
    value = _finite("step response", value)
    if time.shape != value.shape:
        raise FitError("time and step response differ in length")
    after = time > start
    if np.count_nonzero(after) < 10:
        raise FitError(f"fewer than 10 points after the step at {start:g} s")
    t, v = time[after] - start, value[after]
    final, initial = v[-1], value[~after][-1] if np.any(~after) else v[0]
    if abs(final - initial) < 1e-12:
        raise FitError("the step response does not move")
    target = initial + (1 - math.exp(-1)) * (final - initial)
    crossed = np.nonzero((v - target) * np.sign(final - initial) >= 0)[0]
    if crossed.size == 0:
        raise FitError("the step response never reaches 63 % of its final value")
    guess = max(t[crossed[0]], 1e-9)

    def response(t, final, step, tau):
        return final - step * np.exp(-t / tau)

    try:
        (final, step, tau), _ = curve_fit(response, t, v, p0=(final, final - initial, guess), maxfev=20000)
    except (RuntimeError, ValueError) as error:
        raise FitError(f"the step fit did not converge: {error}") from error
    if not tau > 0 or tau > 2 * t[-1]:
        raise FitError(f"a step time constant of {tau:.3g} s does not fit a record of {t[-1]:.3g} s")
    return float(tau)


# COMPARATOR EDGES

@dataclass(frozen=True)
class Edge:
    level: float  # V, AVGB - AVGA held during the sweep
    rising: bool  # FLAG rose, with THR falling
    threshold: float  # V, THR - VCM at the edge


@dataclass(frozen=True)
class Comparator:
    offset: float  # V, at the average node
    thr_gain: float  # THR - VCM against AVGB - AVGA
    hysteresis: float  # V, referred to THR


def fit_edges(edges):
    """Offset, THR gain and hysteresis from a rising and a falling edge at each of two signal levels."""
    levels = {}
    for edge in edges:
        _finite("comparator edge", edge.level, edge.threshold)
        pair = levels.setdefault(edge.level, {})
        if edge.rising in pair:
            raise FitError(f"two {'rising' if edge.rising else 'falling'} edges at {edge.level * 1e3:g} mV")
        pair[edge.rising] = edge.threshold
    if len(levels) != 2:
        raise FitError(f"edges at {len(levels)} signal levels, not 2")

    centres, widths = {}, []
    for level, pair in levels.items():
        if set(pair) != {True, False}:
            raise FitError(f"the sweep at {level * 1e3:g} mV lacks its {'rising' if False in pair else 'falling'} edge")
        width = pair[False] - pair[True]
        if width <= 0:
            raise FitError(f"FLAG falls {-width * 1e3:.3f} mV below where it rises at {level * 1e3:g} mV")
        centres[level] = 0.5 * (pair[False] + pair[True])
        widths.append(width)

    low, high = sorted(levels)
    if centres[high] == centres[low]:
        raise FitError("the comparator does not follow THR")
    thr_gain = (high - low) / (centres[high] - centres[low])
    offset = low - thr_gain * centres[low]
    return Comparator(offset=float(offset), thr_gain=float(thr_gain), hysteresis=float(np.mean(widths)))


# LATCH
# The model's state z follows tau dz/dt = tanh(gain u + feedback z) - z, with u the input less
# its offset. With feedback above 1 it holds two states, and flips where u passes a fold.

def fold(feedback):
    return math.sqrt(1 - 1 / feedback)


def hysteresis_width(gain, feedback):
    if not feedback > 1:
        raise FitError(f"a feedback of {feedback:g} gives no hysteresis")
    z = fold(feedback)
    return 2 * (feedback * z - math.atanh(z)) / gain


def feedback_for(gain, width):
    """The feedback whose folds lie width apart at this gain."""
    if not (gain > 0 and width > 0):
        raise FitError(f"no feedback gives a width of {width:g} V at a gain of {gain:g} /V")
    high = 2.0
    while hysteresis_width(gain, high) < width:
        high *= 2
        if high > 1e9:
            raise FitError(f"a width of {width:g} V is out of reach at a gain of {gain:g} /V")
    return brentq(lambda feedback: hysteresis_width(gain, feedback) - width, 1 + 1e-12, high, xtol=1e-12)


def _low_state(gain, feedback, u):
    """The low stable state at input u, which must lie below the rising fold."""
    z_fold = fold(feedback)

    def balance(z):
        return math.tanh(gain * u + feedback * z) - z

    if balance(-z_fold) <= 0:
        return brentq(balance, -1.0, -z_fold, xtol=1e-14)
    raise FitError(f"u = {u * 1e3:.3f} mV lies above the rising fold, where no low state exists")


def latch_delay(gain, feedback, tau, before, after):
    """Time from a step of u, from before to after, until z crosses 0 (FLAG at half the supply)."""
    start = _low_state(gain, feedback, before)
    if after <= hysteresis_width(gain, feedback) / 2:
        raise FitError(f"u = {after * 1e3:.3f} mV does not pass the rising fold")

    def slowness(z):
        return 1.0 / (math.tanh(gain * after + feedback * z) - z)

    value, _ = quad(slowness, start, 0.0, limit=200)
    return tau * value


@dataclass(frozen=True)
class Latch:
    gain: float  # 1/V
    feedback: float
    tau: float  # s


@dataclass(frozen=True)
class Step:
    before: float  # V, u before the step
    after: float  # V, u after it
    delay: float  # s


def fit_latch(width, steps):
    """Gain and time constant of the latch from its delay after steps of two sizes, at a given width."""
    steps = list(steps)
    if len(steps) < 2:
        raise FitError(f"{len(steps)} step delays, not 2 or more")
    for step in steps:
        _finite("latch step", step.before, step.after, step.delay)
        if step.delay <= 0:
            raise FitError(f"a delay of {step.delay:g} s")
        if step.after <= width / 2:
            raise FitError(f"a step to u = {step.after * 1e3:.3f} mV stops short of the fold at "
                           f"{width / 2 * 1e3:.3f} mV")

    def residuals(logs):
        gain, tau = math.exp(logs[0]), math.exp(logs[1])
        feedback = feedback_for(gain, width)
        return [math.log(latch_delay(gain, feedback, tau, s.before, s.after) / s.delay) for s in steps]

    overdrive = min(s.after for s in steps) - width / 2
    start = (math.log(4 / overdrive), math.log(max(s.delay for s in steps)))
    try:
        result = least_squares(residuals, start, x_scale=1.0, bounds=([math.log(1 / width), -30], [30, 5]))
    except FitError as error:
        raise FitError(f"the latch fit left its range: {error}") from error
    gain, tau = math.exp(result.x[0]), math.exp(result.x[1])
    return Latch(gain=gain, feedback=feedback_for(gain, width), tau=tau)


# FIGURES

def trip_error_db(model, transistors):
    if not (model > 0 and transistors > 0):
        raise FitError(f"trips of {model} and {transistors} have no ratio in dB")
    return abs(20 * math.log10(model / transistors))


def flatness_db(trips):
    trips = _finite("trip", list(trips))
    if trips.size < 2 or np.any(trips <= 0):
        raise FitError("flatness needs two or more positive trips")
    return 20 * math.log10(trips.max() / trips.min())
