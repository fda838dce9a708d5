import argparse
import csv
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .simulator import SimulationError, read_log

# sign-off corner of each process, whose res and cap corner the run takes too
CORNERS = {"tt": "tt", "ss": "ss_cold", "ff": "ff_hot", "sf": "sf_hot", "fs": "fs_hot"}
WINDOW_MV = (18.0, 71.0)
BENCH = "dc_trip"
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$", re.M)
REQUIRED = ("in_window", "released")  # printed by every finished dc_trip run
OPTIONAL = ("dc_trip_pos_mv", "dc_trip_neg_mv", "hysteresis_pos_mv", "hysteresis_neg_mv")
# the measures of a polarity that never trips fail by design, so only these void a run
FAILURE = re.compile(r"timestep too small|singular|fatal|left the range|unknown subckt|no such subckt|could not find"
                     r"|unable to find", re.I)


@dataclass
class Sample:
    number: int
    seed: int
    pos_mv: float  # None where FLAG did not rise on the positive ramp
    neg_mv: float  # magnitude, None where FLAG did not rise on the negative ramp
    hysteresis_pos_mv: float
    hysteresis_neg_mv: float
    in_window: bool
    released: bool
    error: str = None  # why the run gave no figures


# READING THE RUNS

def read_figures(log):
    text = read_log(log, FAILURE, missing="no run log")
    figures = {}
    for name, printed in FIGURE.findall(text):
        if name not in REQUIRED + OPTIONAL:
            continue
        try:
            value = float(printed)
        except ValueError as error:
            raise SimulationError(f"{log}: {name} = {printed} is not a number") from error
        if not math.isfinite(value):
            raise SimulationError(f"{log}: {name} = {printed} is not finite")
        if name in figures and figures[name] != value:
            raise SimulationError(f"{log}: {name} printed twice with different values")
        figures[name] = value
    missing = [name for name in REQUIRED if name not in figures]
    if missing:
        raise SimulationError(f"{log}: no {', '.join(missing)}, so the run did not finish")
    return figures


def read_seed(deck):
    deck = Path(deck)
    if not deck.is_file():
        raise SimulationError(f"no deck {deck}")
    match = re.search(r"^\.option\s+seed\s*=\s*(\d+)", deck.read_text(errors="replace"), re.M | re.I)
    if not match:
        raise SimulationError(f"{deck} sets no seed")
    return int(match.group(1))


def read_samples(folder, expected, strict=True):
    """Samples 1 to expected. A run without figures raises, or with strict False is kept with its error."""
    runs = {}
    for run in Path(folder).glob(f"spec/{BENCH}/*_sample_*"):
        match = re.search(r"_sample_(\d+)$", run.name)
        if run.is_dir() and match:
            number = int(match.group(1))
            if number in runs:
                raise SimulationError(f"two runs of sample {number} in {folder}")
            runs[number] = run
    if sorted(runs) != list(range(1, expected + 1)):
        found = ", ".join(map(str, sorted(runs))) or "none"
        raise SimulationError(f"{folder}: expected samples 1 to {expected}, found {found}")

    samples = []
    for number, run in sorted(runs.items()):
        try:
            figures = read_figures(run / "run.log")
        except SimulationError as error:
            if strict:
                raise
            seed = read_seed(run / "run.sp") if (run / "run.sp").is_file() else None
            samples.append(Sample(number, seed, None, None, None, None, False, False, str(error)))
            continue
        samples.append(Sample(
            number=number,
            seed=read_seed(run / "run.sp"),
            pos_mv=figures.get("dc_trip_pos_mv"),
            neg_mv=figures.get("dc_trip_neg_mv"),
            hysteresis_pos_mv=figures.get("hysteresis_pos_mv"),
            hysteresis_neg_mv=figures.get("hysteresis_neg_mv"),
            in_window=figures["in_window"] == 1,
            released=figures["released"] == 1,
        ))
    return samples


def netlist_kind(folder):
    """Which cells signoff simulated from their layout, read from the netlists it copied."""
    names = sorted(path.name for path in Path(folder).glob("netlists/*.spice"))
    drawn = [name.removesuffix(".spice") for name in names if not name.endswith(".schematic.spice")]
    if not names:
        return "netlists unknown"
    return f"layout of {', '.join(drawn)}, schematic of the rest" if drawn else "schematic"


# STATISTICS AND TABLE

def statistics(values):
    values = np.array([v for v in values if v is not None], dtype=float)
    if values.size == 0:
        return {"count": 0, "mean": None, "sigma": None, "least": None, "greatest": None}
    return {"count": int(values.size), "mean": float(values.mean()),
            "sigma": float(values.std(ddof=1)) if values.size > 1 else None,
            "least": float(values.min()), "greatest": float(values.max())}


def _mv(value):
    return "none" if value is None else f"{value:.2f}"


def _row(sample):
    if sample.error:
        return {field: "void" for field in FIELDS} | {"sample": sample.number, "seed": "" if sample.seed is None else sample.seed}
    return {"sample": sample.number, "seed": sample.seed, "dc_trip_pos_mv": _mv(sample.pos_mv),
            "dc_trip_neg_mv": _mv(sample.neg_mv), "hysteresis_pos_mv": _mv(sample.hysteresis_pos_mv),
            "hysteresis_neg_mv": _mv(sample.hysteresis_neg_mv), "in_window": int(sample.in_window),
            "released": int(sample.released)}


FIELDS = ("sample", "seed", "dc_trip_pos_mv", "dc_trip_neg_mv", "hysteresis_pos_mv", "hysteresis_neg_mv",
          "in_window", "released")


def write_tables(samples, folder, title):
    folder = Path(folder)
    rows = [_row(s) for s in samples]
    voided = [s.number for s in samples if s.error]
    finished = [s for s in samples if not s.error]
    with open(folder / "table.csv", "w", newline="") as target:
        writer = csv.DictWriter(target, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(rows)

    lines = [f"DC trip of {len(samples)} mismatch samples, {title}", "",
             "| Polarity | Trips | Mean (mV) | Sigma (mV) | Least (mV) | Greatest (mV) |",
             "|---|---|---|---|---|---|"]
    for polarity, values in (("positive", [s.pos_mv for s in finished]), ("negative", [s.neg_mv for s in finished])):
        stats = statistics(values)
        lines.append(f"| {polarity} | {stats['count']} of {len(finished)} | {_mv(stats['mean'])} | "
                     f"{_mv(stats['sigma'])} | {_mv(stats['least'])} | {_mv(stats['greatest'])} |")
    lines += ["", f"Both polarities in {WINDOW_MV[0]:g} to {WINDOW_MV[1]:g} mV: "
              f"{sum(s.in_window for s in finished)} of {len(finished)}. "
              f"Released at zero input: {sum(s.released for s in finished)} of {len(finished)}."]
    if voided:
        lines += ["", f"Runs that gave no figures (void): sample {', '.join(map(str, voided))}."]
    lines += ["",
              "| Sample | Seed | Positive (mV) | Negative (mV) | Hysteresis + (mV) | Hysteresis - (mV) "
              "| In window | Released |",
              "|---|---|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(str(row[field]) for field in FIELDS) + " |" for row in rows]
    text = "\n".join(lines) + "\n"
    (folder / "table.md").write_text(text)
    return text


def plot(samples, image, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    values = [(s.pos_mv, s.neg_mv) for s in samples]
    positive = [p for p, _ in values if p is not None]
    negative = [n for _, n in values if n is not None]
    everything = positive + negative
    low = min(everything + [WINDOW_MV[0]]) - 2
    high = max(everything + [WINDOW_MV[1]]) + 2
    bins = np.linspace(low, high, 40)

    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.axvspan(*WINDOW_MV, color="0.92", label="18 to 71 mV")
    axis.hist(positive, bins=bins, alpha=0.7, label=f"positive ({len(positive)})")
    axis.hist(negative, bins=bins, alpha=0.7, label=f"negative ({len(negative)})")
    axis.set_xlabel("DC trip |X| (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"DC trip, {len(samples)} mismatch samples\n{title}", fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    Path(image).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(image, dpi=80)
    plt.close(figure)


# COMMAND LINE

def _arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m powerdetect.montecarlo",
                                     description="DC trip of each mismatch sample, from the dc_trip bench.")
    parser.add_argument("--process", default="ss", choices=sorted(CORNERS))
    parser.add_argument("--vdd", default="0.54")
    parser.add_argument("--temp", default="0")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--out", default="build/mc")
    parser.add_argument("--plot", help="default build/plots/mc_PROCESS_VDD_TEMP.png")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--config", default="signoff/powerdetect.toml")
    parser.add_argument("--reuse", action="store_true", help="tabulate the runs already in --out")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = _arguments(argv)
    if arguments.samples < 1:
        print("montecarlo: --samples must be at least 1", file=sys.stderr)
        return 1
    corner = CORNERS[arguments.process]
    image = arguments.plot or f"build/plots/mc_{arguments.process}_{arguments.vdd}_{arguments.temp}.png"

    if not arguments.reuse:
        command = [arguments.signoff, "sim", arguments.config, BENCH, "--corner", corner,
                   "--samples", str(arguments.samples), "--at", f"vdd={arguments.vdd}",
                   "--at", f"temp={arguments.temp}", "--out", arguments.out, "-j", str(arguments.jobs)]
        print(" ".join(command), flush=True)
        # signoff exits 1 when a row misses its limit too. That verdict is not ours to pass on, so a
        # failed run is caught below instead, by its missing or unreadable figures.
        status = subprocess.run(command, stdin=subprocess.DEVNULL).returncode
        if status not in (0, 1):
            print(f"montecarlo: signoff sim exited with {status}", file=sys.stderr)
            return 1

    title = (f"{arguments.process} (corner {corner}), {arguments.vdd} V, {arguments.temp} C, "
             f"{netlist_kind(arguments.out)}")
    try:
        samples = read_samples(arguments.out, arguments.samples, strict=False)
    except SimulationError as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 1
    print(write_tables(samples, arguments.out, title), end="")
    plot(samples, image, title)
    print(f"montecarlo: {Path(arguments.out) / 'table.md'}, {Path(arguments.out) / 'table.csv'}, {image}")
    errors = [sample.error for sample in samples if sample.error]
    if errors:
        print("\n".join(f"montecarlo: {error}" for error in errors), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
