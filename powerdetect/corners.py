import argparse
import csv
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .simulator import SPICEINIT, SimulationError, read_log, read_table

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SUPPLIES = ("0.54", "0.66")
TEMPERATURES = ("0", "70")
# passives follow the sign-off corners: ss with res and cap high, ff with both low
RESCAP = {"ss": "high", "ff": "low"}

# 30 mV peak, 70 mV peak from 4 to 10 ms, then 30 mV peak, as in benches/sim.sp
RAMP_END = 10e-6
SETTLED = 0.1e-3  # FLAG can blip for about 10 us after the supply ramp
STEP_UP = 4e-3
STEP_DOWN = 10e-3
END = 16e-3
COLUMNS = ("input", "average", "v(flag)")


@dataclass(frozen=True)
class Corner:
    process: str
    vdd: str
    temp: str

    @property
    def name(self):
        return f"{self.process}_{self.vdd}_{self.temp}"


@dataclass
class Summary:
    corner: Corner
    rose_on_70: bool
    low_on_30: bool
    rise_ms: float  # after the step up, None if FLAG never rose during the 70 mV part
    fall_ms: float  # after the step down, None if FLAG did not fall after it
    power_up_pct: float  # highest FLAG from the supply ramp's end to SETTLED
    quiet_peak_pct: float  # highest FLAG from SETTLED to the step up
    end_pct: float
    rising_edges: int


def all_corners():
    return [Corner(p, v, t) for p in PROCESSES for v in SUPPLIES for t in TEMPERATURES]


# WAVEFORM ANALYSIS

def crossings(time, signal, level):
    """Times at which signal crosses level, linearly interpolated, as (time, +1 rising or -1 falling)."""
    above = signal > level
    events = []
    for i in np.flatnonzero(above[1:] != above[:-1]):
        t0, t1, s0, s1 = time[i], time[i + 1], signal[i], signal[i + 1]
        events.append((t0 + (level - s0) * (t1 - t0) / (s1 - s0), 1 if above[i + 1] else -1))
    return events


def peak(time, signal, start, stop):
    inside = signal[(time > start) & (time < stop)]
    ends = np.interp([start, stop], time, signal)
    return float(max(np.max(ends), np.max(inside, initial=-np.inf)))


def summarize(corner, time, flag):
    vdd = float(corner.vdd)
    if time[0] > RAMP_END or time[-1] < END * (1 - 1e-3):
        raise SimulationError(f"{corner.name}: the run covers {time[0] * 1e3:.3f} to {time[-1] * 1e3:.3f} ms, "
                              f"not 0 to {END * 1e3:g} ms")
    if np.any(np.diff(time) <= 0):
        raise SimulationError(f"{corner.name}: time does not increase")

    half = vdd / 2
    events = crossings(time, flag, half)
    rises = [t for t, kind in events if kind > 0]
    rise = next((t for t in rises if STEP_UP <= t < STEP_DOWN), None)
    fall = next((t for t, kind in events if kind < 0 and t >= STEP_DOWN), None)
    power_up = peak(time, flag, RAMP_END, SETTLED)
    quiet_peak = peak(time, flag, SETTLED, STEP_UP)
    end_level = float(flag[-1])
    late_rises = [t for t in rises if t >= STEP_DOWN]

    return Summary(
        corner=corner,
        rose_on_70=rise is not None,
        low_on_30=quiet_peak < half and end_level < half and not late_rises,
        rise_ms=None if rise is None else 1e3 * (rise - STEP_UP),
        fall_ms=None if fall is None else 1e3 * (fall - STEP_DOWN),
        power_up_pct=100 * power_up / vdd,
        quiet_peak_pct=100 * quiet_peak / vdd,
        end_pct=100 * end_level / vdd,
        rising_edges=len(rises),
    )


# RUNS

def check_run(folder):
    read_log(Path(folder) / "run.log")
    return read_table(Path(folder) / "flag.txt", COLUMNS)


def prepare(folder, corner, root, netlists):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("run.log", "flag.txt"):
        (folder / stale).unlink(missing_ok=True)
    rescap = RESCAP.get(corner.process, "typical")
    header = subprocess.run([str(root / "scripts/corner_header.sh"), corner.process, corner.temp, corner.vdd,
                             rescap, rescap], capture_output=True, text=True)
    if header.returncode != 0:
        raise SimulationError(f"{corner.name}: corner_header.sh failed: {header.stderr.strip()}")
    (folder / "header.spice").write_text(header.stdout)
    (folder / "cells.spice").write_text("".join(Path(path).read_text() for path in netlists))
    for name in ("spice/pd_detector.spice", "benches/fixture.spice"):
        (folder / Path(name).name).write_text((root / name).read_text())
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")


def simulate(corner, out, root, netlists):
    folder = out / corner.name
    prepare(folder, corner, root, netlists)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(root / "benches/sim.sp")], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise SimulationError(f"{corner.name}: ngspice exited with {result.returncode}, see {folder / 'run.log'}")
    return check_run(folder)


def summarize_folder(out, corner):
    table = check_run(out / corner.name)
    return summarize(corner, table["time"], table["v(flag)"]), table


# TABLE AND FIGURE

def _number(value):
    return "" if value is None else f"{round(value, 2) + 0.0:.2f}"


FIELDS = ("process", "vdd_v", "temp_c", "rose_on_70", "rise_ms", "fall_ms", "low_on_30", "power_up_pct",
          "quiet_peak_pct", "end_pct", "rising_edges")


def rows(summaries):
    for s in summaries:
        yield {"process": s.corner.process, "vdd_v": s.corner.vdd, "temp_c": s.corner.temp,
               "rose_on_70": "yes" if s.rose_on_70 else "no", "rise_ms": _number(s.rise_ms),
               "fall_ms": _number(s.fall_ms), "low_on_30": "yes" if s.low_on_30 else "no",
               "power_up_pct": _number(s.power_up_pct), "quiet_peak_pct": _number(s.quiet_peak_pct),
               "end_pct": _number(s.end_pct), "rising_edges": str(s.rising_edges)}


def write_tables(summaries, folder):
    folder = Path(folder)
    with open(folder / "table.csv", "w", newline="") as target:
        writer = csv.DictWriter(target, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(rows(summaries))

    lines = [
        "| Process | VDD (V) | Temp (C) | Rose on 70 mV | Rise after 4 ms (ms) | Fall after 10 ms (ms) "
        "| Low on 30 mV | Power-up peak (% VDD) | First 30 mV peak (% VDD) | End (% VDD) | Rising edges |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    lines += ["| " + " | ".join(row[field] for field in FIELDS) + " |" for row in rows(summaries)]
    text = "\n".join(lines) + "\n"
    (folder / "table.md").write_text(text)
    return text


def plot(results, image):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(len(PROCESSES), len(SUPPLIES) * len(TEMPERATURES), sharex=True, sharey=True,
                                figsize=(8, 6.5))
    settings = [(v, t) for v in SUPPLIES for t in TEMPERATURES]
    for summary, table in results:
        corner = summary.corner
        axis = axes[PROCESSES.index(corner.process), settings.index((corner.vdd, corner.temp))]
        axis.axvspan(1e3 * STEP_UP, 1e3 * STEP_DOWN, color="0.9")
        axis.plot(1e3 * table["time"], table["v(flag)"] / float(corner.vdd), linewidth=0.8)
        axis.set_ylim(-0.1, 1.1)
        axis.tick_params(labelsize=6)
    for column, (vdd, temp) in enumerate(settings):
        axes[0, column].set_title(f"{vdd} V, {temp} C", fontsize=7)
        axes[-1, column].set_xlabel("time (ms)", fontsize=7)
    for row, process in enumerate(PROCESSES):
        axes[row, 0].set_ylabel(f"{process}\nFLAG / VDD", fontsize=7)
    figure.suptitle("FLAG, 30 / 70 / 30 mV peak at 5 kHz (shaded: 70 mV), schematic", fontsize=8)
    figure.tight_layout()
    Path(image).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(image, dpi=70)
    plt.close(figure)


# COMMAND LINE

def _arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m powerdetect.corners",
                                     description="The make sim bench at every process, supply and temperature extreme.")
    parser.add_argument("--netlists", nargs="+", required=True, help="leaf netlists in the order of make sim")
    parser.add_argument("--out", default="build/corners")
    parser.add_argument("--plot", default="build/plots/corners.png")
    parser.add_argument("--jobs", type=int, default=4, choices=(1, 2, 3, 4), help="ngspice runs at a time")
    parser.add_argument("--reuse", action="store_true", help="tabulate the runs already in --out")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = _arguments(argv)
    root = Path(__file__).resolve().parent.parent
    out = Path(arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    netlists = [Path(path).resolve() for path in arguments.netlists]
    missing = [str(path) for path in netlists if not path.is_file()]
    if missing:
        print(f"corners: no netlist {', '.join(missing)}", file=sys.stderr)
        return 1

    corners = all_corners()
    if not arguments.reuse:
        def run(corner):
            try:
                simulate(corner, out, root, netlists)
                return None
            except SimulationError as error:
                return str(error)

        with ThreadPoolExecutor(arguments.jobs) as pool:
            errors = [error for error in pool.map(run, corners) if error]
        if errors:
            print("\n".join(f"corners: {error}" for error in errors), file=sys.stderr)
            return 1

    results = []
    errors = []
    for corner in corners:
        try:
            results.append(summarize_folder(out, corner))
        except SimulationError as error:
            errors.append(str(error))
    if errors:
        print("\n".join(f"corners: {error}" for error in errors), file=sys.stderr)
        return 1

    print(write_tables([summary for summary, _ in results], out), end="")
    plot(results, arguments.plot)
    print(f"corners: {out / 'table.md'}, {out / 'table.csv'}, {arguments.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
