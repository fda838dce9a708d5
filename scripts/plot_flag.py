#!/usr/bin/env python3
"""Plots the input, the averaged product and FLAG of a make sim run."""

import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main(data_file, image_file, title):
    with open(data_file) as source:
        header = source.readline().split()
    data = np.loadtxt(data_file, skiprows=1)
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise SystemExit(f"plot_flag: {data_file} is not a wrdata table of {len(header)} columns")
    columns = {name: data[:, i] for i, name in enumerate(header)}
    time_ms = 1e3 * columns["time"]

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 6))
    axes[0].plot(time_ms, 1e3 * columns["input"], linewidth=0.5)
    axes[0].set_ylabel("INP - INN (mV)")
    axes[1].plot(time_ms, 1e3 * columns["average"])
    axes[1].set_ylabel("AVGB - AVGA (mV)")
    axes[2].plot(time_ms, columns["v(flag)"])
    axes[2].set_ylabel("FLAG (V)")
    axes[2].set_xlabel("time (ms)")
    axes[0].set_title(title)
    for axis in axes:
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(image_file, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_flag.py DATA IMAGE TITLE")
    main(*sys.argv[1:])
