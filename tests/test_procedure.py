import math

import numpy as np
import pytest

from powerdetect.procedure import Staircase, TripError, find_trip, value_at

VDD = 0.6
VCM = VDD / 2
STAIRS = Staircase()
SAMPLE = 1e-6  # s


def grid(end=STAIRS.end_time):
    return np.arange(0.0, end + SAMPLE / 2, SAMPLE)


def comparator_flag(time, trip, delay=3e-6):
    points = np.array(STAIRS.pwl(VCM))
    threshold = np.interp(time - delay, points[:, 0], points[:, 1])
    return np.where(threshold - VCM < trip, VDD, 0.0)


def edge_flag(time, rise, width=2e-6):
    return VDD * np.clip((time - rise) / width + 0.5, 0.0, 1.0)


# STAIRCASE

def test_staircase():
    assert STAIRS.steps == 241
    assert STAIRS.first_time == pytest.approx(2.01e-3)
    assert STAIRS.end_time == pytest.approx(2.01e-3 + 241 * 50e-6)
    assert STAIRS.level(0) == pytest.approx(30e-3)
    assert STAIRS.level(STAIRS.steps - 1) == pytest.approx(-30e-3)


def test_pwl_levels():
    points = np.array(STAIRS.pwl(VCM))
    assert points[0] == pytest.approx([0.0, VCM + 30e-3])
    assert np.all(np.diff(points[:, 0]) > 0)
    middles = [STAIRS.step_start(n) + STAIRS.step_time / 2 for n in range(STAIRS.steps)]
    expected = [VCM + 30e-3 - n * 0.25e-3 for n in range(STAIRS.steps)]
    assert np.interp(middles, points[:, 0], points[:, 1]) == pytest.approx(expected, abs=1e-12)


# KNOWN TRIPS

@pytest.mark.parametrize("trip, step", [(15.6e-3, 58), (15.5e-3 + 1e-6, 58), (15.5e-3 - 1e-6, 59), (-29.9e-3, 240),
                                        (29.9e-3, 1)])
def test_known_level(trip, step):
    time = grid()
    found = find_trip(time, comparator_flag(time, trip), VDD, STAIRS)
    assert found.step == step
    assert found.level == pytest.approx(30e-3 - step * 0.25e-3, abs=1e-12)
    assert STAIRS.step_start(step) < found.time < STAIRS.step_start(step + 1)


def test_crossing_time():
    time = grid()
    rise = STAIRS.step_start(100) + 12.3e-6
    found = find_trip(time, edge_flag(time, rise), VDD, STAIRS)
    assert found.time == pytest.approx(rise, abs=1e-12)
    assert found.step == 100


@pytest.mark.parametrize("before, after, step", [(25e-6, 5e-6, 99), (5e-6, 25e-6, 100)])
def test_edge_between_steps(before, after, step):
    boundary = STAIRS.step_start(100)
    time = np.array([0.0, STAIRS.first_time, boundary - before, boundary + after, STAIRS.end_time])
    flag = np.array([0.0, 0.0, 0.0, VDD, VDD])
    found = find_trip(time, flag, VDD, STAIRS)
    assert found.time == pytest.approx(boundary + (after - before) / 2, abs=1e-12)
    assert found.step == step
    assert found.level == pytest.approx(STAIRS.level(step), abs=1e-12)


def test_sparse_before_start():
    time = np.array([0.0, STAIRS.first_time - 20e-6, STAIRS.step_start(5) + 20e-6, STAIRS.end_time])
    flag = np.array([0.0, 0.0, VDD, VDD])
    found = find_trip(time, flag, VDD, STAIRS)
    assert found.step == 2


def test_stopped_after_trip():
    time = grid(STAIRS.step_start(42) + 10e-6)
    found = find_trip(time, comparator_flag(time, 19.6e-3), VDD, STAIRS)
    assert found.step == 42


# FAILURES

def test_never_rises():
    time = grid()
    with pytest.raises(TripError, match=r"did not rise by THR = VCM -30\.00 mV"):
        find_trip(time, np.zeros_like(time), VDD, STAIRS)


def test_rises_after_last_step():
    time = grid(STAIRS.end_time + 200e-6)
    with pytest.raises(TripError, match="did not rise"):
        find_trip(time, edge_flag(time, STAIRS.end_time + 100e-6), VDD, STAIRS)


def test_already_high():
    time = grid()
    with pytest.raises(TripError, match=r"already high at the first step \(THR = VCM \+30\.00 mV\)"):
        find_trip(time, edge_flag(time, 1e-3), VDD, STAIRS)


def test_rises_in_first_step():
    time = grid()
    with pytest.raises(TripError, match="rose at the first step"):
        find_trip(time, edge_flag(time, STAIRS.first_time + 20e-6), VDD, STAIRS)


def test_truncated_in_steps():
    time = grid(5e-3)
    with pytest.raises(TripError, match="truncated output"):
        find_trip(time, np.zeros_like(time), VDD, STAIRS)


def test_truncated_before_steps():
    time = grid(1e-3)
    with pytest.raises(TripError, match="before the first THR step"):
        find_trip(time, np.zeros_like(time), VDD, STAIRS)


@pytest.mark.parametrize("where", ["flag", "time"])
@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_non_finite(where, bad):
    waves = {"time": grid()}
    waves["flag"] = comparator_flag(waves["time"], 10e-3)
    waves[where][5000] = bad
    with pytest.raises(TripError, match="non-finite sample"):
        find_trip(waves["time"], waves["flag"], VDD, STAIRS)


def test_backwards_time():
    time = grid()
    time[[6000, 6001]] = time[[6001, 6000]]
    with pytest.raises(TripError, match="time runs backwards in FLAG"):
        find_trip(time, comparator_flag(time, 10e-3), VDD, STAIRS)


@pytest.mark.parametrize("time, flag", [
    (np.arange(10.0), np.zeros(9)),
    (np.zeros(1), np.zeros(1)),
    (np.zeros((2, 5)), np.zeros((2, 5))),
])
def test_garbled_shape(time, flag):
    with pytest.raises(TripError, match="samples against"):
        find_trip(time, flag, VDD, STAIRS)


# VALUE AT

def test_value_at():
    assert value_at([0.0, 1.0, 2.0], [0.0, 1.0, 4.0], 1.5) == pytest.approx(2.5)


def test_value_outside():
    with pytest.raises(TripError, match=r"OUTB covers 0 to 2 s, not 3 s"):
        value_at([0.0, 1.0, 2.0], [0.0, 1.0, 4.0], 3.0, "OUTB")
