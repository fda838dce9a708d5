#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

PERIOD = 0.2e-3  # one period of the 5 kHz input
SETTLE = 3e-3
COLUMNS = ("time", "v(peak)", "average", "v(flag)")
PASSIVES = {"typical": "res/cap typical", "high": "res/cap high", "low": "res/cap low"}


def label(folder):
    process, vdd, temp, passives = folder.name.split("_")
    return f"{process} {vdd} V {temp} C, {PASSIVES[passives]}"


def read_run(table):
    table = Path(table)
    with table.open() as source:
        header = tuple(source.readline().split())
    if header != COLUMNS:
        raise SystemExit(f"plot_transfer: {table} has columns {header}, not {COLUMNS}")
    data = np.loadtxt(table, skiprows=1)
    if data.ndim != 2 or data.shape[0] < 100:
        raise SystemExit(f"plot_transfer: {table} holds too few points")
    time, peak, average, flag = data.T
    if np.any(np.diff(time) <= 0):
        raise SystemExit(f"plot_transfer: time does not increase in {table}")

    log = (table.parent / "run.log").read_text()
    found = re.search(r"^thr_offset_mv = (\S+)$", log, re.M)
    if not found:
        raise SystemExit(f"plot_transfer: no thr_offset_mv in {table.parent / 'run.log'}")
    threshold = float(found.group(1))

    # MEAN OVER EACH INPUT PERIOD
    periods = int((time[-1] - SETTLE) / PERIOD)
    grid = SETTLE + np.arange(periods * 50) * PERIOD / 50
    peak_mean = np.interp(grid, time, peak).reshape(periods, 50).mean(axis=1)
    average_mean = np.interp(grid, time, average).reshape(periods, 50).mean(axis=1)

    # FIRST RISING FLAG EDGE
    half = flag.max() / 2
    rising = np.flatnonzero((flag[1:] > half) & (flag[:-1] <= half) & (time[1:] > SETTLE))
    trip = None
    if rising.size:
        i = rising[0]
        moment = time[i] + (half - flag[i]) * (time[i + 1] - time[i]) / (flag[i + 1] - flag[i])
        trip = (np.interp(moment, time, peak), np.interp(moment, grid, np.interp(grid, time, average)))
    return peak_mean, average_mean, threshold, trip


def main(image, tables):
    figure, axis = plt.subplots(figsize=(7, 4.5))
    thresholds = set()
    for table in tables:
        peak, average, threshold, trip = read_run(table)
        thresholds.add(threshold)
        line, = axis.plot(1e3 * peak, 1e3 * average, label=label(Path(table).parent))
        if trip:
            axis.plot(1e3 * trip[0], 1e3 * trip[1], "o", color=line.get_color())
            print(f"{Path(table).parent.name}: FLAG rose at {1e3 * trip[0]:.2f} mV peak, "
                  f"AVGB - AVGA {1e3 * trip[1]:.2f} mV")
        else:
            print(f"{Path(table).parent.name}: FLAG did not rise")
    if len(thresholds) != 1:
        raise SystemExit(f"plot_transfer: the runs use different THR - VCM: {sorted(thresholds)} mV")
    threshold = thresholds.pop()
    axis.axhline(threshold, color="black", linestyle="--", linewidth=0.8,
                 label=f"THR - VCM = {threshold:g} mV")

    axis.set_xlabel("input amplitude (mV peak, 5 kHz, ramped at 1.5 mV/ms)")
    axis.set_ylabel("AVGB - AVGA, mean over one period (mV)")
    axis.set_title("make transfer, schematic (all leaves, core not extracted)\n"
                   "dots: FLAG's first rising edge", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(image, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit("usage: plot_transfer.py IMAGE TRANSFER_TABLE...")
    main(sys.argv[1], sys.argv[2:])
