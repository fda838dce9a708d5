import argparse
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .gain import GainError, Point, error_pct, product_gain
from .procedure import Staircase, TripError, find_trip, value_at
from .simulator import (PROBES, SimulationError, add_corner_arguments, own_corner, quadrant_deck, read_table,
                        run_ngspice, signoff_corner, write_spiceinit)

X = 40e-3  # V, forced differential input
Y = 40e-3  # V, forced TY - VCM
QUADRANTS = (("pp", X, Y), ("pm", X, -Y), ("mp", -X, Y), ("mm", -X, -Y))
TOP = Path("spice/pd_detector.spice")


@dataclass
class Setup:
    folder: Path
    corner: str
    vdd: float
    temp: str
    seed: str
    includes: list


@dataclass
class Result:
    name: str
    x: float
    y: float
    trip: float = None  # V, THR - VCM
    step: int = None
    output: float = None  # V, OUTB - OUTA at the trip
    error: str = None


def _arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m powerdetect.tester",
                                     description="Production test of K on the whole detector in ngspice.")
    add_corner_arguments(parser)
    parser.add_argument("--jobs", type=int, default=1, choices=(1, 2), help="ngspice runs at a time")
    return parser.parse_args(argv)


def _setup(root, corner):
    return Setup(folder=corner.folder, corner=corner.corner, vdd=corner.vdd, temp=corner.temp, seed=corner.seed,
                 includes=[corner.header, corner.netlist, root / TOP])


def _run_quadrant(setup, stairs, name, x, y):
    result = Result(name=name, x=x, y=y)
    deck = setup.folder / f"quadrant_{name}.sp"
    data = f"quadrant_{name}.txt"
    try:
        (setup.folder / data).unlink(missing_ok=True)
        title = f"powerdetect tester, {setup.corner}, X = {x * 1e3:+.0f} mV, Y = {y * 1e3:+.0f} mV"
        deck.write_text(quadrant_deck(title, setup.includes, setup.vdd, x, y, stairs, data))
        run_ngspice(deck, setup.folder)

        wave = read_table(setup.folder / data, PROBES)
        trip = find_trip(wave["time"], wave["v(flag)"], setup.vdd, stairs)
        result.trip, result.step = trip.level, trip.step

        # D is read at the trip: the averager is still charging from power-up at the first step.
        outb = value_at(wave["time"], wave["v(xdut.outb)"], trip.time, "OUTB")
        outa = value_at(wave["time"], wave["v(xdut.outa)"], trip.time, "OUTA")
        result.output = outb - outa
    except (SimulationError, TripError) as error:
        result.error = str(error)
    return result


def _label(name):
    return name.replace("p", "+").replace("m", "-")


def _millivolts(value):
    return "" if value is None else f"{value * 1e3:.3f}"


def write_procedure(path, setup, stairs, results, figures, failures, cpu_seconds):
    lines = [
        "# Tester procedure",
        "",
        f"Run of the whole detector on transistors (schematic) at corner {setup.corner}, "
        f"VDD = {setup.vdd:.3f} V, {setup.temp} C, seed {setup.seed}.",
        f"Every quadrant settles for {stairs.settle * 1e3:.1f} ms after a {stairs.ramp * 1e6:.0f} us supply ramp. "
        f"THR then steps down from VCM {stairs.start * 1e3:+.2f} mV in {stairs.step * 1e3:.2f} mV steps of "
        f"{stairs.step_time * 1e6:.0f} us until FLAG rises, at most to VCM {stairs.last * 1e3:+.2f} mV.",
        "",
        "| Quadrant | X (mV) | Y (mV) | THR start (mV) | Step (mV) | Step time (us) | Trip step | Trip (mV) | D (mV) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for r in results:
        step = "" if r.step is None else str(r.step)
        lines.append(f"| {_label(r.name)} | {r.x * 1e3:+.1f} | {r.y * 1e3:+.1f} | {stairs.start * 1e3:+.2f} | "
                     f"{-stairs.step * 1e3:.2f} | {stairs.step_time * 1e6:.0f} | {step} | {_millivolts(r.trip)} | "
                     f"{_millivolts(r.output)} |")
    lines.append("")
    lines.append("Trip and THR start are THR - VCM. D is OUTB - OUTA at the trip.")
    lines.append("")

    if failures:
        lines += ["## Failures", ""] + [f"- {failure}" for failure in failures] + [""]
    if figures:
        lines += ["## Results", "", "| Figure | Value |", "|---|---|"]
        lines += [f"| {name} | {value:.4f} |" for name, value in figures.items()]
        lines.append("")
    lines.append(f"ngspice used {cpu_seconds:.1f} s of CPU.")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    args = _arguments(argv)
    root = Path.cwd()
    stairs = Staircase()
    try:
        if os.environ.get("SIGNOFF_HEADER"):
            setup = _setup(root, signoff_corner())
            jobs = 1
        else:
            folder = root / "build" / "tester" / f"{args.process}_{args.vdd}_{args.temp}"
            setup = _setup(root, own_corner(root, folder, args.process, args.vdd, args.temp))
            jobs = args.jobs
        if not (root / TOP).is_file():
            raise SimulationError(f"no {TOP} in {root}")
        setup.folder.mkdir(parents=True, exist_ok=True)
        write_spiceinit(setup.folder)
    except SimulationError as error:
        print(f"tester: {error}", file=sys.stderr)
        return 1

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda quadrant: _run_quadrant(setup, stairs, *quadrant), QUADRANTS))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_seconds = usage.ru_utime + usage.ru_stime

    figures = {}
    failures = [f"quadrant {_label(r.name)}: {r.error}" for r in results if r.error]
    if not failures:
        try:
            k_tester = product_gain(Point(r.x, r.y, r.trip) for r in results)
            k_dc = product_gain(Point(r.x, r.y, r.output) for r in results)
            figures = {"k_tester": k_tester, "k_dc": k_dc, "k_error_pct": error_pct(k_tester, k_dc)}
        except GainError as error:
            failures.append(str(error))
    write_procedure(setup.folder / "procedure.md", setup, stairs, results, figures, failures, cpu_seconds)

    if failures:
        for failure in failures:
            print(f"tester: {failure}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
