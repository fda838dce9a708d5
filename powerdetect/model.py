import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import fit
from .simulator import (SimulationError, add_corner_arguments, ngspice, own_corner, read_log, signoff_corner,
                        write_spiceinit)

SOURCE = Path("model/powerdetect.va")
TOP = Path("spice/pd_detector.spice")
FIXTURE = Path("benches/fixture.spice")
TRIP = Path("benches/trip.sp")
FIT_DECKS = (Path("benches/model/core.sp"), Path("benches/model/comparator.sp"))
FREQUENCIES = (1e3, 2e3, 5e3, 10e3, 20e3)  # Hz, the flatness sweep
MAIN_FREQUENCY = 5e3  # Hz, the trip bench's own
STEP_START = 0.1e-3  # s, the averager step in benches/model/core.sp
SINE_FREQUENCIES = (1e3, 20e3)  # Hz, its two sine runs
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (.*?)\s*$", re.M)


class ModelError(RuntimeError):
    pass


# LOGS AND TABLES

def read_figures(log, names):
    """The named 'name = number' lines of an ngspice log; a missing or garbled one fails."""
    text = read_log(log)
    found = {}
    for name, value in FIGURE.findall(text):
        found[name] = value
    figures = {}
    for name in names:
        if name not in found:
            raise SimulationError(f"{log} prints no {name}")
        try:
            figures[name] = float(found[name])
        except ValueError:
            raise SimulationError(f"{log} prints {name} = '{found[name]}', not a number") from None
        if not math.isfinite(figures[name]):
            raise SimulationError(f"{log} prints {name} = {found[name]}")
    return figures


def read_columns(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no simulator output {path}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise SimulationError(f"simulator output {path} has {max(len(lines) - 1, 0)} data rows")
    header = lines[0]
    absent = [name for name in names if name not in header]
    if absent:
        raise SimulationError(f"simulator output {path} has no column {', '.join(absent)}")
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise SimulationError(f"{path} line {number} is ragged: {len(row)} fields, not {len(header)}")
    try:
        data = np.array([[float(field) for field in row] for row in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"simulator output {path} holds a non-number: {error}") from error
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"simulator output {path} holds a non-finite value")
    return {name: data[:, header.index(name)] for name in names}


# SIMULATION

def _replace_once(text, old, new, deck):
    if text.count(old) != 1:
        raise ModelError(f"{deck} holds '{old}' {text.count(old)} times, not once")
    return text.replace(old, new)


def trip_deck(root, includes, frequency, osdi=None, threshold=None):
    """The trip bench with the detector taken from includes, at another input frequency or THR - VCM."""
    text = (root / TRIP).read_text()
    if threshold is not None:
        text = _replace_once(text, "Vthr thr_src vcm_src {thr_offset}\n",
                             f"Vthr thr_src vcm_src {threshold:.9g}\n", TRIP)
    text = _replace_once(text, f".include {TOP}\n", "".join(f".include {path}\n" for path in includes), TRIP)
    text = _replace_once(text, f".include {FIXTURE}\n", f".include {root / FIXTURE}\n", TRIP)
    text = _replace_once(text, ".param frequency=5k\n", f".param frequency={frequency:.9g}\n", TRIP)
    if osdi:
        text = _replace_once(text, ".control\n", f".control\npre_osdi {osdi}\n", TRIP)
    return text


def run_trip(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return read_figures(ngspice(deck, folder), ["trip_mv"])["trip_mv"] * 1e-3


# FIT

@dataclass
class Parameters:
    transfer: fit.Transfer
    tau_input: float  # s
    tau_average: float  # s
    comparator: fit.Comparator
    latch: fit.Latch
    i_supply: float  # A, VDD current apart from IREF
    r_iref: float  # ohm

    def card(self):
        values = {
            "k": self.transfer.k, "vc": self.transfer.vc, "out_offset": self.transfer.offset,
            "tau_input": self.tau_input, "tau_average": self.tau_average,
            "cmp_offset": self.comparator.offset, "thr_gain": self.comparator.thr_gain,
            "gain": self.latch.gain, "feedback": self.latch.feedback, "tau_compare": self.latch.tau,
            "i_supply": self.i_supply, "r_iref": self.r_iref,
        }
        return " ".join(f"{name}={value:.9g}" for name, value in values.items())


def run_fit(root, corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    (folder / "header.spice").write_text(f".include {corner.header}\n")
    (folder / "cells.spice").write_text(f".include {corner.netlist}\n")
    for deck in FIT_DECKS:
        if not (root / deck).is_file():
            raise ModelError(f"no {deck}")
        (folder / deck.name).write_text((root / deck).read_text())

    # SQUARER AND AVERAGER
    log = ngspice(folder / "core.sp", folder)
    core = read_figures(log, ["ramp_start_ms", "supply_na", "iref_drop_mv", "sine_peak_mv", "mean_low_mv",
                              "mean_high_mv"])
    ramp = read_columns(folder / "core_ramp.txt", ["time", "ramp_x", "d", "cm"])
    on_ramp = ramp["time"] > core["ramp_start_ms"] * 1e-3
    x, d, cm = ramp["ramp_x"][on_ramp], ramp["d"][on_ramp], ramp["cm"][on_ramp]
    step = read_columns(folder / "core_step.txt", ["time", "d"])
    transfer = fit.fit_transfer(x, d)
    tau_input = fit.input_pole(transfer, core["mean_low_mv"] * 1e-3, core["mean_high_mv"] * 1e-3, *SINE_FREQUENCIES)
    tau_average = fit.fit_step(step["time"], step["d"], STEP_START)

    # COMPARATOR
    # Its inputs sit where the averager leaves them near the trip.
    common_mode = float(np.interp(core["sine_peak_mv"] * 1e-3, x, cm))
    (folder / "params.spice").write_text(f".param common_mode={common_mode:.9g}\n")
    names = ["level_low_mv", "level_high_mv", "low_rise_mv", "low_fall_mv", "high_rise_mv", "high_fall_mv",
             "small_overdrive_mv", "large_overdrive_mv", "small_delay_us", "large_delay_us"]
    sweep = read_figures(ngspice(folder / "comparator.sp", folder), names)
    volts = {name[:-3]: value * 1e-3 for name, value in sweep.items() if name.endswith("_mv")}
    comparator = fit.fit_edges([
        fit.Edge(volts["level_low"], True, volts["low_rise"]),
        fit.Edge(volts["level_low"], False, volts["low_fall"]),
        fit.Edge(volts["level_high"], True, volts["high_rise"]),
        fit.Edge(volts["level_high"], False, volts["high_fall"]),
    ])

    # The steps start from THR 1 mV above the falling edge and end below the rising edge.
    width = comparator.thr_gain * comparator.hysteresis

    def u(threshold):
        return volts["level_low"] - comparator.thr_gain * threshold - comparator.offset

    before = u(volts["low_fall"] + 1e-3)
    steps = [fit.Step(before, u(volts["low_rise"] - volts[f"{size}_overdrive"]), sweep[f"{size}_delay_us"] * 1e-6)
             for size in ("small", "large")]
    latch = fit.fit_latch(width, steps)

    return Parameters(transfer=transfer, tau_input=tau_input, tau_average=tau_average, comparator=comparator,
                      latch=latch, i_supply=core["supply_na"] * 1e-9 - 10e-9,
                      r_iref=core["iref_drop_mv"] * 1e-3 / 10e-9), common_mode


# MODEL

def compile_model(root, folder):
    folder.mkdir(parents=True, exist_ok=True)
    osdi = folder / "powerdetect.osdi"
    try:
        result = subprocess.run(["openvaf", str(root / SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    except FileNotFoundError as error:
        raise ModelError(f"cannot start openvaf: {error}") from error
    if result.returncode != 0 or not osdi.is_file():
        raise ModelError(f"openvaf failed on {SOURCE}: {(result.stdout + result.stderr).strip()}")
    return osdi


def write_model(folder, parameters):
    path = folder / "model.spice"
    path.write_text(
        ".subckt pd_detector VDD VSS INP INN VCM THR IREF TEST TY FLAG\n"
        "N1 VDD VSS INP INN VCM THR IREF TEST TY FLAG pd_model\n"
        ".ends pd_detector\n"
        f".model pd_model pd_detector_model {parameters.card()}\n")
    return path


def table(corner, netlist_kind, parameters, common_mode, trips):
    p = parameters
    rows = [
        ("k", f"{p.transfer.k:.3f}", "1/V", "squarer gain from the front end's source, normal mode"),
        ("vc", f"{p.transfer.vc * 1e3:.2f}", "mV", "ln cosh compression"),
        ("out_offset", f"{p.transfer.offset * 1e3:.4f}", "mV", "OUTB - OUTA at zero input"),
        ("tau_input", f"{p.tau_input * 1e6:.2f}", "us", "squarer pole, from its mean output at 1 and 20 kHz"),
        ("tau_average", f"{p.tau_average * 1e3:.4f}", "ms", "averager step, core output resistance included"),
        ("cmp_offset", f"{p.comparator.offset * 1e3:.4f}", "mV", "comparator offset at AVGB - AVGA"),
        ("thr_gain", f"{p.comparator.thr_gain:.4f}", "", "THR - VCM against AVGB - AVGA"),
        ("hysteresis", f"{p.comparator.hysteresis * 1e3:.4f}", "mV", "referred to THR"),
        ("gain", f"{p.latch.gain:.4g}", "1/V", "latch input gain, from the delays"),
        ("feedback", f"{p.latch.feedback:.4f}", "", "latch loop gain, sets the hysteresis"),
        ("tau_compare", f"{p.latch.tau * 1e6:.1f}", "us", "latch pole"),
        ("i_supply", f"{p.i_supply * 1e9:.2f}", "nA", "VDD current apart from IREF"),
        ("r_iref", f"{p.r_iref * 1e-6:.2f}", "Mohm", "IREF pin to VDD"),
    ]
    lines = [f"# Model parameters, {corner.corner}, {corner.vdd:.3f} V, {corner.temp} C", "",
             f"Fitted to block runs on transistors ({netlist_kind}), seed {corner.seed}. The comparator ran with "
             f"its inputs at {common_mode:.4f} V, where the averager leaves them at a 60 mV peak sine.", "",
             "| Parameter | Value | Unit | From |", "|---|---|---|---|"]
    lines += [f"| {name} | {value} | {unit} | {about} |" for name, value, unit, about in rows]
    lines += ["", "| Trip at | Model (mV) | Transistors (mV) |", "|---|---|---|"]
    for frequency, (model, transistors) in trips.items():
        lines.append(f"| {frequency / 1e3:g} kHz | {model * 1e3:.2f} | "
                     f"{'' if transistors is None else f'{transistors * 1e3:.2f}'} |")
    return "\n".join(lines) + "\n"


# RUN

def _arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m powerdetect.model",
                                     description="Fits the Verilog-A model to block runs and compares its trip.")
    add_corner_arguments(parser)
    parser.add_argument("--res", default="typical", choices=("typical", "high", "low"))
    parser.add_argument("--cap", default="typical", choices=("typical", "high", "low"))
    return parser.parse_args(argv)


def run(root, corner, netlist_kind):
    folder = corner.folder
    transistor_includes = [corner.header, corner.netlist, root / TOP]
    with ThreadPoolExecutor(max_workers=2) as pool:
        transistor_run = pool.submit(run_trip, folder / "transistors", "trip",
                                     trip_deck(root, transistor_includes, MAIN_FREQUENCY))
        parameters, common_mode = run_fit(root, corner, folder / "fit")
        transistor_trip = transistor_run.result()

    osdi = compile_model(root, folder / "model")
    model = write_model(folder / "model", parameters)
    model_trips = {}
    for frequency in FREQUENCIES:
        text = trip_deck(root, [corner.header, model], frequency, osdi=osdi)
        model_trips[frequency] = run_trip(folder / "model", f"trip_{frequency / 1e3:g}k", text)

    trips = {f: (model_trips[f], transistor_trip if f == MAIN_FREQUENCY else None) for f in FREQUENCIES}
    (folder / "parameters.md").write_text(table(corner, netlist_kind, parameters, common_mode, trips))

    figures = {
        "model_trip_mv": model_trips[MAIN_FREQUENCY] * 1e3,
        "transistor_trip_mv": transistor_trip * 1e3,
        "trip_error_db": fit.trip_error_db(model_trips[MAIN_FREQUENCY], transistor_trip),
        "flatness_db": fit.flatness_db(model_trips.values()),
    }
    figures.update({f"model_trip_{f / 1e3:g}khz_mv": trip * 1e3 for f, trip in model_trips.items()})
    figures.update({
        "model_k": parameters.transfer.k,
        "model_vc_mv": parameters.transfer.vc * 1e3,
        "model_out_offset_mv": parameters.transfer.offset * 1e3,
        "model_tau_input_us": parameters.tau_input * 1e6,
        "model_tau_average_ms": parameters.tau_average * 1e3,
        "model_cmp_offset_mv": parameters.comparator.offset * 1e3,
        "model_thr_gain": parameters.comparator.thr_gain,
        "model_hysteresis_mv": parameters.comparator.hysteresis * 1e3,
        "model_latch_gain": parameters.latch.gain,
        "model_tau_compare_us": parameters.latch.tau * 1e6,
    })
    return figures


def main(argv=None):
    args = _arguments(argv)
    root = Path.cwd()
    try:
        if os.environ.get("SIGNOFF_HEADER"):
            corner, kind = signoff_corner(), "the netlists of the sign-off run"
        else:
            folder = root / "build" / "model" / f"{args.process}_{args.vdd}_{args.temp}"
            corner = own_corner(root, folder, args.process, args.vdd, args.temp, args.res, args.cap,
                                options="reltol=1e-4")
            kind = "schematic"
        for path in (TOP, FIXTURE, TRIP, SOURCE):
            if not (root / path).is_file():
                raise ModelError(f"no {path} in {root}")
        figures = run(root, corner, kind)
    except (SimulationError, ModelError, fit.FitError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    if kind == "schematic":
        print((corner.folder / "parameters.md").read_text())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
