import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    pass


SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa")
DONE = "tester_run_complete"
PROBES = ("v(flag)", "v(thr)", "v(vcm)", "v(xdut.outa)", "v(xdut.outb)")
LOG_ERRORS = re.compile(
    r"^\s*error|fatal|no such|could not find|singular|timestep too small|unknown subckt|unable to find", re.I | re.M)


@dataclass
class Corner:
    folder: Path
    corner: str
    vdd: float
    temp: str
    seed: str
    header: Path
    netlist: Path


def add_corner_arguments(parser):
    """The --process, --vdd and --temp options of a tool that runs at a corner of its own."""
    parser.add_argument("--process", default="tt", choices=("tt", "ss", "ff", "sf", "fs"))
    parser.add_argument("--vdd", default="0.60")
    parser.add_argument("--temp", default="27")


def signoff_corner():
    """The corner, run folder and netlists that signoff hands a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"no {path}")
    return Corner(folder=folder, corner=os.environ["SIGNOFF_CORNER"], vdd=float(os.environ["SIGNOFF_VDD"]),
                  temp=os.environ["SIGNOFF_TEMP"], seed=os.environ.get("SIGNOFF_SEED", "not set"),
                  header=header, netlist=netlist)


def own_corner(root, folder, process, vdd, temp, res="typical", cap="typical", options=None):
    """A corner of our own: the header from corner_header.sh and the leaves' schematic netlists."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    try:
        with open(header, "w") as out:
            result = subprocess.run([str(root / "scripts" / "corner_header.sh"), process, temp, vdd, res, cap],
                                    stdout=out, stderr=subprocess.PIPE, text=True)
    except OSError as error:
        raise SimulationError(f"cannot run corner_header.sh: {error}") from error
    if result.returncode != 0:
        raise SimulationError(f"corner_header.sh failed: {result.stderr.strip()}")
    if options:
        with open(header, "a") as out:
            out.write(f".option {options}\n")

    leaves = sorted((root / "build" / "netlist").glob("*.spice"))
    if not leaves:
        raise SimulationError("no leaf netlists in build/netlist (make netlist)")
    cells = folder / "cells.spice"
    cells.write_text("".join(leaf.read_text() + "\n" for leaf in leaves))
    return Corner(folder=folder, corner=process, vdd=float(vdd), temp=temp, seed="none", header=header,
                  netlist=cells)


def write_spiceinit(folder):
    path = Path(folder) / ".spiceinit"
    lines = path.read_text().splitlines() if path.exists() else []
    missing = [line for line in SPICEINIT if line not in (entry.strip() for entry in lines)]
    if missing or not path.exists():
        path.write_text("\n".join(lines + missing) + "\n")


def _pwl(points):
    body = "\n".join(f"+ {t:.9g} {v:.9g}" for t, v in points)
    return f"PWL(\n{body}\n+ )"


def quadrant_deck(title, includes, vdd, x, y, stairs, data_file):
    vcm = vdd / 2
    lines = [f"* {title}"]
    lines += [f".include {path}" for path in includes]
    lines += [
        "",
        "* DEVICE UNDER TEST",
        "XDUT vdd 0 inp inn vcm thr iref test ty flag pd_detector",
        "",
        "* SUPPLY",
        f"Vvdd vdd 0 PWL(0 0 {stairs.ramp:.9g} {vdd:.9g})",
        "",
        "* FRONT END",
        f"Vinp inp_src 0 PWL(0 0 {stairs.ramp:.9g} {vcm + x / 2:.9g})",
        "Rinp inp_src inp 50k",
        "Cinp inp 0 1p",
        f"Vinn inn_src 0 PWL(0 0 {stairs.ramp:.9g} {vcm - x / 2:.9g})",
        "Rinn inn_src inn 50k",
        "Cinn inn 0 1p",
        "",
        "* REFERENCES",
        f"Vvcm vcm_src 0 PWL(0 0 {stairs.ramp:.9g} {vcm:.9g})",
        "Rvcm vcm_src vcm 100k",
        "Vthr thr_src 0 " + _pwl(stairs.pwl(vcm)),
        "Rthr thr_src thr 100k",
        f"Iref iref 0 PWL(0 0 {stairs.ramp:.9g} 10n)",
        "Rref iref 0 1G",
        "",
        "* TEST MODE",
        f"Vtest test_src 0 PWL(0 0 {stairs.ramp:.9g} {vdd:.9g})",
        "Rtest test_src test 10k",
        f"Vty ty_src 0 PWL(0 0 {stairs.ramp:.9g} {vcm + y:.9g})",
        "Rty ty_src ty 10k",
        "",
        "Cflag flag 0 20f",
        "",
        ".control",
        "set num_threads=1",
        "save " + " ".join(PROBES),
        # End the run once FLAG is well past its 50 % crossing, to save the rest of the staircase.
        f"stop when time > {stairs.first_time:.9g} when v(flag) > {0.8 * vdd:.9g}",
        f"tran {stairs.step_time / 50:.9g} {stairs.end_time:.9g} 0 {stairs.step_time / 5:.9g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data_file} " + " ".join(PROBES),
        f"echo {DONE}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def ngspice(deck, folder):
    """Runs a deck in batch mode in folder; its log, beside the deck, is returned unread."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    try:
        with open(log, "w") as out:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL)
    except FileNotFoundError as error:
        raise SimulationError(f"cannot start ngspice: {error}") from error
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode}, see {log}")
    return log


def run_ngspice(deck, folder):
    """A tester deck: its log must be clean and end with the completion marker."""
    log = ngspice(deck, folder)
    check_log(log)
    return log


def read_log(path, errors=LOG_ERRORS, missing="no ngspice log"):
    """The text of a simulator log; fails on a missing log and on the first line that errors matches."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{missing} {path}")
    text = path.read_text(errors="replace")
    match = errors.search(text)
    if match:
        line = text[text.rfind("\n", 0, match.start()) + 1:text.find("\n", match.end())]
        raise SimulationError(f"ngspice reported an error in {path}: {line.strip()}")
    return text


def check_log(path):
    text = read_log(path)
    if DONE not in text:
        raise SimulationError(f"ngspice stopped before writing its output, see {path}")


def read_table(path, names):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no simulator output {path}")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise SimulationError(f"simulator output {path} is empty")

    header = lines[0].split()
    wanted = ["time", *names]
    absent = [name for name in wanted if name not in header]
    if absent:
        raise SimulationError(f"simulator output {path} has no column {', '.join(absent)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise SimulationError(f"{path} line {number} has {len(fields)} fields, not {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise SimulationError(f"{path} line {number} holds a non-number: {line.strip()}") from error
        if not all(math.isfinite(v) for v in row):
            raise SimulationError(f"{path} line {number} holds a non-finite value: {line.strip()}")
        rows.append(row)
    if len(rows) < 2:
        raise SimulationError(f"simulator output {path} has {len(rows)} data rows")

    data = np.array(rows)
    return {name: data[:, header.index(name)] for name in wanted}
