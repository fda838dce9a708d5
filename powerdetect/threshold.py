import argparse
import csv
import sys
from pathlib import Path

from .model import MAIN_FREQUENCY, ModelError, run_trip, trip_deck
from .simulator import SimulationError

THRESHOLDS = (1e-3, 1.5e-3, 2e-3, 3e-3, 4e-3, 5e-3, 6e-3, 7e-3, 8e-3)  # V, THR - VCM on the model


def transistor_points(values):
    """Trip against THR - VCM from the trip_typical rows of a signoff values.csv run with --at thr_offset."""
    path = Path(values)
    if not path.is_file():
        raise ModelError(f"no {path}")
    points = {}
    with open(path, newline="") as table:
        rows = csv.DictReader(table)
        if not {"row", "where", "value", "unit"} <= set(rows.fieldnames or ()):
            raise ModelError(f"{path} lacks the columns row, where, value and unit")
        for row in rows:
            if row["row"] != "trip_typical" or "thr_offset=" not in row["where"]:
                continue
            if row["unit"] != "mV":
                raise ModelError(f"{path}: trip_typical in {row['unit']!r}, not mV")
            try:
                threshold = float(row["where"].split("thr_offset=")[1].split()[0])
                points[threshold] = float(row["value"]) * 1e-3
            except (IndexError, ValueError) as error:
                raise ModelError(f"{path}: cannot read {row['where']!r} = {row['value']!r}") from error
    if len(points) < 3:
        raise ModelError(f"{path} holds {len(points)} trip_typical points at a thr_offset, not 3")
    return dict(sorted(points.items()))


def model_points(folder):
    folder = folder.resolve()  # the decks run in their own folder
    model = folder / "model"
    osdi, card, header = model / "powerdetect.osdi", model / "model.spice", folder / "header.spice"
    for path in (osdi, card, header):
        if not path.is_file():
            raise ModelError(f"no {path} (a model run's corner folder)")
    root = Path.cwd()
    out = folder / "threshold"
    return {threshold: run_trip(out, f"trip_{threshold * 1e3:g}mV",
                                trip_deck(root, [header, card], MAIN_FREQUENCY, osdi=osdi,
                                          threshold=threshold))
            for threshold in THRESHOLDS}


def plot(model, transistors, output, caption):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    axes.plot([t * 1e3 for t in model], [v * 1e3 for v in model.values()], "-", label="model")
    axes.plot([t * 1e3 for t in transistors], [v * 1e3 for v in transistors.values()], "o",
              label="transistors, extracted core")
    axes.axhspan(40, 60, color="0.9", zorder=0, label="tt window, 40 to 60 mV")
    axes.set_xlabel("V(THR) - V(VCM) (mV)")
    axes.set_ylabel("trip amplitude (mV peak)")
    axes.set_title(caption, fontsize=8)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m powerdetect.threshold",
                                     description="Trip against THR - VCM on the model, with transistor points.")
    parser.add_argument("model", type=Path,
                        help="corner folder of a model run, such as build/signoff/threshold-model/spec/model/tt")
    parser.add_argument("values", type=Path, help="values.csv of signoff sim trip --at thr_offset=...")
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    try:
        transistors = transistor_points(args.values)
        model = model_points(args.model)
    except (ModelError, SimulationError) as error:
        print(f"threshold: {error}", file=sys.stderr)
        return 1

    for threshold, trip in model.items():
        print(f"model THR - VCM = {threshold * 1e3:.1f} mV: trip {trip * 1e3:.2f} mV")
    for threshold, trip in transistors.items():
        print(f"transistors THR - VCM = {threshold * 1e3:.1f} mV: trip {trip * 1e3:.2f} mV")
    plot(model, transistors, args.output,
         "Trip at tt, 0.60 V, 27 C, 5 kHz, core extracted: model fitted by signoff sim model,\n"
         "points from signoff sim trip --at thr_offset (make threshold)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
