#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from powerdetect.datasheet import DatasheetError, extracted_cells, read_values, run_name  # noqa: E402

ROWS = ("trip_typical", "trip_corners")
WINDOW = (30, 80)  # mV peak, every corner and extreme
TYPICAL_WINDOW = (40, 60)  # mV peak, tt alone


def points(path):
    # A one-corner signoff sim also runs trip_typical at that corner, where it repeats the corner's own point.
    values = [value for value in read_values(path)
              if value.row == "trip_corners" or (value.row == "trip_typical" and value.where == "tt")]
    if not values:
        raise DatasheetError(f"{path}: no row {' or '.join(ROWS)}")
    units = {value.unit for value in values}
    if units != {"mV"}:
        raise DatasheetError(f"{path}: trip rows in {', '.join(sorted(units))}, not mV")
    return values


def describe(path, run):
    extracted = extracted_cells(path)
    netlists = sorted({value.netlist for value in read_values(path)})
    cells = f"{', '.join(extracted)} extracted, other leaves schematic" if extracted else "no extracted cell found"
    return f"{run} ({cells}; signoff label: {', '.join(netlists)})"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trip amplitude of every corner and extreme against its window")
    parser.add_argument("values", nargs="+", help="spec/values.csv of signoff runs")
    parser.add_argument("--image", required=True)
    parser.add_argument("--run", action="append", default=[],
                        help="the command that wrote each csv, in order, where its folder does not tell")
    arguments = parser.parse_args(argv)
    if arguments.run and len(arguments.run) != len(arguments.values):
        raise SystemExit("plot_trip: give --run once for every csv or not at all")

    try:
        runs = arguments.run or [run_name(path) for path in arguments.values]
        seen = {}
        for path in arguments.values:
            for value in points(path):
                key = (value.row, value.where)
                if key in seen:
                    raise DatasheetError(f"{value.row} at {value.where} appears in more than one csv")
                seen[key] = value
        captions = [describe(path, run) for path, run in zip(arguments.values, runs)]
    except DatasheetError as error:
        raise SystemExit(f"plot_trip: {error}") from None

    values = sorted(seen.values(), key=lambda value: (value.where.split()[0], value.row != "trip_typical", value.where))
    figure, axis = plt.subplots(figsize=(8, 4.8))
    axis.axhspan(*WINDOW, color="tab:green", alpha=0.12, label=f"{WINDOW[0]} to {WINDOW[1]} mV, every corner")
    for i, value in enumerate(values):
        typical = value.row == "trip_typical"
        if typical:
            axis.plot([i - 0.4, i + 0.4], [TYPICAL_WINDOW[0]] * 2, color="tab:blue", linewidth=1)
            axis.plot([i - 0.4, i + 0.4], [TYPICAL_WINDOW[1]] * 2, color="tab:blue", linewidth=1)
        axis.plot(i, value.value, "s" if typical else "o", color="tab:blue" if typical else "black")
    axis.plot([], [], color="tab:blue", linewidth=1, label=f"{TYPICAL_WINDOW[0]} to {TYPICAL_WINDOW[1]} mV, tt")
    axis.set_xticks(range(len(values)))
    axis.set_xticklabels([value.where for value in values], rotation=60, ha="right", fontsize=7)
    axis.set_ylabel("trip amplitude (mV peak, 5 kHz)")
    axis.set_ylim(20, 90)
    axis.grid(True, axis="y", alpha=0.3)
    axis.legend(fontsize=8, loc="upper left")
    axis.set_title("\n".join(captions), fontsize=7)
    figure.tight_layout()
    figure.savefig(arguments.image, dpi=80)
    for value in values:
        print(f"{value.row} {value.where}: {value.value:.2f} mV")


if __name__ == "__main__":
    main()
