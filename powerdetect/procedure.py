import math
from dataclasses import dataclass

import numpy as np


class TripError(RuntimeError):
    pass


@dataclass(frozen=True)
class Staircase:
    start: float = 30e-3  # V, THR - VCM at the first step
    last: float = -30e-3  # V, THR - VCM at the last step
    step: float = 0.25e-3  # V
    step_time: float = 50e-6  # s
    ramp: float = 10e-6  # s, supply ramp from 0
    settle: float = 2e-3  # s, after the supply ramp
    edge: float = 100e-9  # s

    @property
    def steps(self):
        return round((self.start - self.last) / self.step) + 1

    @property
    def first_time(self):
        return self.ramp + self.settle

    @property
    def end_time(self):
        return self.first_time + self.steps * self.step_time

    def level(self, n):
        return self.start - n * self.step

    def step_start(self, n):
        return self.first_time + n * self.step_time

    def pwl(self, vcm):
        points = [(0.0, vcm + self.start)]
        for n in range(1, self.steps):
            t = self.step_start(n)
            points.append((t, vcm + self.level(n - 1)))
            points.append((t + self.edge, vcm + self.level(n)))
        return points


@dataclass(frozen=True)
class Trip:
    step: int
    level: float  # V, THR - VCM at the step where FLAG rose
    time: float  # s, FLAG's rising 50 % crossing


def _check_waveform(time, values, name):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise TripError(f"{name} has {values.size} samples against {time.size} times")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise TripError(f"{name} holds a non-finite sample")
    if np.any(np.diff(time) < 0):
        raise TripError(f"time runs backwards in {name}")
    return time, values


def value_at(time, values, t, name="waveform"):
    time, values = _check_waveform(time, values, name)
    if not time[0] <= t <= time[-1]:
        raise TripError(f"{name} covers {time[0]:.6g} to {time[-1]:.6g} s, not {t:.6g} s")
    return float(np.interp(t, time, values))


def find_trip(time, flag, vdd, stairs):
    time, flag = _check_waveform(time, flag, "FLAG")
    half = vdd / 2
    start = stairs.first_time

    if time[-1] < start:
        raise TripError(f"FLAG ends at {time[-1] * 1e3:.4f} ms, before the first THR step at {start * 1e3:.4f} ms")
    if value_at(time, flag, start, "FLAG") >= half:
        raise TripError(f"FLAG is already high at the first step (THR = VCM {stairs.start * 1e3:+.2f} mV)")

    # first sample above half VDD once the steps have started
    after = np.nonzero((time > start) & (flag >= half))[0]
    if after.size == 0:
        if time[-1] < stairs.end_time - stairs.step_time:
            raise TripError(
                f"FLAG ends at {time[-1] * 1e3:.4f} ms without rising, before the last step at "
                f"{stairs.step_start(stairs.steps - 1) * 1e3:.4f} ms (truncated output)")
        raise TripError(f"FLAG did not rise by THR = VCM {stairs.last * 1e3:+.2f} mV")

    j = after[0]
    t_low, v_low = (time[j - 1], flag[j - 1]) if time[j - 1] >= start else (start, value_at(time, flag, start))
    crossing = t_low + (half - v_low) * (time[j] - t_low) / (flag[j] - v_low)

    n = math.floor((crossing - start) / stairs.step_time)
    if n == 0:
        raise TripError(f"FLAG rose at the first step (THR = VCM {stairs.start * 1e3:+.2f} mV), before THR moved")
    if n >= stairs.steps:
        raise TripError(f"FLAG did not rise by THR = VCM {stairs.last * 1e3:+.2f} mV")
    return Trip(step=n, level=stairs.level(n), time=crossing)
