import itertools
import math
import random

import numpy as np
import pytest

from powerdetect import fit

K = 8.0  # 1/V
VC = 55e-3  # V
OFFSET = 0.4e-3  # V


def sweep(k=K, vc=VC, offset=OFFSET, odd=0.03, span=100e-3):
    x = np.linspace(-span, span, 41)
    return x, fit.squarer(x, k, vc, offset) + odd * x


# SQUARER

def test_known_transfer():
    transfer = fit.fit_transfer(*sweep())
    assert transfer.k == pytest.approx(K, rel=1e-3)
    assert transfer.vc == pytest.approx(VC, rel=1e-3)
    assert transfer.offset == pytest.approx(OFFSET, abs=1e-6)


def test_small_signal_gain():
    # Normal mode: OUTB - OUTA = (K/2) X^2 at small X.
    x = 1e-3
    assert fit.squarer(x, K, VC, 0) == pytest.approx(K / 2 * x * x, rel=1e-3)


def test_swapped_halves_give_negative_gain():
    x, d = sweep()
    transfer = fit.fit_transfer(x, -d)
    assert transfer.k == pytest.approx(-K, rel=1e-3)
    assert transfer.offset == pytest.approx(-OFFSET, abs=1e-6)


def test_unsorted_sweep():
    x, d = sweep()
    order = np.random.default_rng(3).permutation(x.size)
    assert fit.fit_transfer(x[order], d[order]).k == pytest.approx(K, rel=1e-3)


@pytest.mark.parametrize("x, d, message", [
    (np.linspace(-50e-3, 50e-3, 21), np.zeros(21), "covers -50.0 to 50.0 mV"),
    (np.linspace(-0.1, 0.1, 21), np.full(21, np.nan), "non-finite"),
    (np.linspace(-0.1, 0.1, 21), np.zeros(20), "differ in shape"),
    (np.array([]), np.array([]), "no data"),
])
def test_bad_sweep(x, d, message):
    with pytest.raises(fit.FitError, match=message):
        fit.fit_transfer(x, d)


def test_input_pole():
    transfer = fit.Transfer(K, VC, OFFSET)
    tau, peak = 5e-6, 60e-3

    def mean(frequency):
        gain = 1 / math.hypot(1, 2 * math.pi * frequency * tau)
        return OFFSET + fit.sine_mean(transfer, peak * gain)

    assert fit.input_pole(transfer, mean(1e3), mean(20e3), 1e3, 20e3) == pytest.approx(tau, rel=1e-3)
    assert fit.input_pole(transfer, mean(1e3), mean(1e3), 1e3, 20e3) == 0


def test_input_pole_bad():
    transfer = fit.Transfer(K, VC, OFFSET)
    with pytest.raises(fit.FitError, match="rising order"):
        fit.input_pole(transfer, 6e-3, 5e-3, 20e3, 1e3)
    with pytest.raises(fit.FitError, match="no sine peak"):
        fit.input_pole(transfer, 6e-3, OFFSET - 1e-3, 1e3, 20e3)
    with pytest.raises(fit.FitError, match="not positive"):
        fit.input_pole(fit.Transfer(-K, VC, OFFSET), 6e-3, 5e-3, 1e3, 20e3)


# AVERAGER

def test_step():
    time = np.linspace(0, 3e-3, 1501)
    start, tau = 0.1e-3, 0.5e-3
    value = np.where(time > start, 12e-3 * (1 - np.exp(-(time - start) / tau)), 0) + 1e-4
    assert fit.fit_step(time, value, start) == pytest.approx(tau, rel=1e-3)


def test_falling_step():
    time = np.linspace(0, 3e-3, 1501)
    value = np.where(time > 0.1e-3, 5e-3 * np.exp(-(time - 0.1e-3) / 0.25e-3), 5e-3)
    assert fit.fit_step(time, value, 0.1e-3) == pytest.approx(0.25e-3, rel=1e-3)


def test_bad_step():
    time = np.linspace(0, 3e-3, 101)
    with pytest.raises(fit.FitError, match="does not move"):
        fit.fit_step(time, np.ones_like(time), 0.1e-3)
    with pytest.raises(fit.FitError, match="fewer than 10"):
        fit.fit_step(time, time, 2.95e-3)
    with pytest.raises(fit.FitError, match="differ in length"):
        fit.fit_step(time, time[:-1], 0.1e-3)


# COMPARATOR EDGES

def edges(offset=0.3e-3, thr_gain=1.02, widths=(1.5e-3, 1.8e-3), levels=(2e-3, 6e-3)):
    result = []
    for level, width in zip(levels, widths):
        centre = (level - offset) / thr_gain
        result += [fit.Edge(level, True, centre - width / 2), fit.Edge(level, False, centre + width / 2)]
    return result


@pytest.mark.parametrize("order", list(itertools.permutations(range(4))))
def test_edges_in_every_order(order):
    given = edges()
    comparator = fit.fit_edges([given[i] for i in order])
    assert comparator.offset == pytest.approx(0.3e-3, abs=1e-9)
    assert comparator.thr_gain == pytest.approx(1.02, rel=1e-9)
    assert comparator.hysteresis == pytest.approx(1.65e-3, rel=1e-9)


def test_unequal_widths_both_ways():
    one = fit.fit_edges(edges(widths=(1.0e-3, 2.0e-3)))
    other = fit.fit_edges(edges(widths=(2.0e-3, 1.0e-3)))
    assert one.hysteresis == pytest.approx(1.5e-3) and other.hysteresis == pytest.approx(1.5e-3)


def test_negative_offset_sign():
    assert fit.fit_edges(edges(offset=-0.5e-3)).offset == pytest.approx(-0.5e-3, abs=1e-9)


def test_bad_edges():
    given = edges()
    with pytest.raises(fit.FitError, match="FLAG falls"):
        swapped = [fit.Edge(e.level, not e.rising, e.threshold) for e in given]
        fit.fit_edges(swapped)
    with pytest.raises(fit.FitError, match="lacks its falling edge"):
        fit.fit_edges(given[:3])
    with pytest.raises(fit.FitError, match="two rising edges"):
        fit.fit_edges(given + [given[0]])
    with pytest.raises(fit.FitError, match="1 signal levels"):
        fit.fit_edges(given[:2])
    with pytest.raises(fit.FitError, match="non-finite"):
        fit.fit_edges(given[:3] + [fit.Edge(given[3].level, False, math.nan)])


# LATCH

def test_feedback_gives_width():
    for gain in (500.0, 2000.0, 1e5):
        feedback = fit.feedback_for(gain, 1.7e-3)
        assert feedback > 1
        assert fit.hysteresis_width(gain, feedback) == pytest.approx(1.7e-3, rel=1e-9)


def test_latch_fit():
    gain, width, tau = 1800.0, 1.7e-3, 0.7e-3
    feedback = fit.feedback_for(gain, width)
    steps = [fit.Step(-2e-3, after, fit.latch_delay(gain, feedback, tau, -2e-3, after)) for after in (1.35e-3, 2.85e-3)]
    assert steps[0].delay > steps[1].delay
    latch = fit.fit_latch(width, reversed(steps))
    assert latch.gain == pytest.approx(gain, rel=1e-3)
    assert latch.tau == pytest.approx(tau, rel=1e-3)


def test_bad_latch():
    with pytest.raises(fit.FitError, match="stops short"):
        fit.fit_latch(2e-3, [fit.Step(-2e-3, 0.5e-3, 1e-3), fit.Step(-2e-3, 3e-3, 0.5e-3)])
    with pytest.raises(fit.FitError, match="not 2 or more"):
        fit.fit_latch(2e-3, [fit.Step(-2e-3, 3e-3, 0.5e-3)])
    with pytest.raises(fit.FitError, match="above the rising fold"):
        fit.latch_delay(1800.0, fit.feedback_for(1800.0, 2e-3), 1e-3, 1.5e-3, 3e-3)


# FIGURES

def test_trip_error_both_ways():
    ratio = 10 ** (1 / 20)
    assert fit.trip_error_db(ratio * 50e-3, 50e-3) == pytest.approx(1.0)
    assert fit.trip_error_db(50e-3, ratio * 50e-3) == pytest.approx(1.0)
    with pytest.raises(fit.FitError):
        fit.trip_error_db(0, 50e-3)


def test_flatness_any_order():
    trips = [53e-3, 54e-3, 55e-3, 56e-3, 2 * 53e-3]
    for _ in range(5):
        random.Random(7).shuffle(trips)
        assert fit.flatness_db(trips) == pytest.approx(20 * math.log10(2))
    with pytest.raises(fit.FitError):
        fit.flatness_db([50e-3])
    with pytest.raises(fit.FitError):
        fit.flatness_db([50e-3, math.nan])
