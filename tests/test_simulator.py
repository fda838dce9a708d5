import os
import re
from pathlib import Path

import numpy as np
import pytest

from powerdetect.procedure import Staircase
from powerdetect.simulator import (DONE, PROBES, SPICEINIT, SimulationError, check_log, quadrant_deck, read_table,
                                   run_ngspice, write_spiceinit)

CASES = Path(__file__).parent / "cases"
STAIRS = Staircase()
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def number(text):
    match = re.fullmatch(r"([-+0-9.e]+?)(meg|[fpnumkgt])?", text.lower())
    assert match, text
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def netlist(deck):
    cards = []
    for line in deck.split(".control")[0].splitlines():
        if line.startswith("+"):
            cards[-1] += " " + line[1:]
        elif line.strip() and not line.startswith(("*", ".")):
            cards.append(line)

    elements = {}
    for card in cards:
        name, *fields = card.split()
        if "PWL(" in card:
            values = [number(field) for field in card[card.index("PWL(") + 4:card.rindex(")")].split()]
            elements[name] = (fields[:2], np.reshape(values, (-1, 2)))
        elif name.startswith("X"):
            elements[name] = (fields[:-1], fields[-1])
        else:
            elements[name] = (fields[:2], number(fields[2]))
    return elements


def final(value):
    return value[-1, 1] if isinstance(value, np.ndarray) else value


def control(deck):
    return deck.split(".control")[1].split(".endc")[0].strip().splitlines()


def deck(vdd=0.6, x=40e-3, y=40e-3):
    return quadrant_deck("powerdetect tester, tt", ["/models/header.spice", "/cells/top.spice"], vdd, x, y, STAIRS,
                         "quadrant_pp.txt")


# DECK

@pytest.mark.parametrize("name, nodes, value", [
    ("Rinp", ["inp_src", "inp"], 50e3),
    ("Cinp", ["inp", "0"], 1e-12),
    ("Rinn", ["inn_src", "inn"], 50e3),
    ("Cinn", ["inn", "0"], 1e-12),
    ("Rvcm", ["vcm_src", "vcm"], 100e3),
    ("Rthr", ["thr_src", "thr"], 100e3),
    ("Iref", ["iref", "0"], 10e-9),
    ("Rref", ["iref", "0"], 1e9),
    ("Rtest", ["test_src", "test"], 10e3),
    ("Rty", ["ty_src", "ty"], 10e3),
    ("Cflag", ["flag", "0"], 20e-15),
])
def test_loads(name, nodes, value):
    found_nodes, found_value = netlist(deck())[name]
    assert found_nodes == nodes
    assert final(found_value) == pytest.approx(value, rel=1e-12)


def test_device():
    elements = netlist(deck())
    assert elements["XDUT"] == (["vdd", "0", "inp", "inn", "vcm", "thr", "iref", "test", "ty", "flag"], "pd_detector")
    driven = {node for name, (nodes, _) in elements.items() if name != "XDUT" for node in nodes}
    assert set(elements["XDUT"][0]) <= driven


def test_header():
    lines = deck().splitlines()
    assert lines[0] == "* powerdetect tester, tt"
    assert lines[1:3] == [".include /models/header.spice", ".include /cells/top.spice"]
    assert lines[-1] == ".end"


@pytest.mark.parametrize("vdd", [0.54, 0.6, 0.66])
def test_supply(vdd):
    elements = netlist(deck(vdd=vdd))
    assert elements["Vvdd"][0] == ["vdd", "0"]
    assert elements["Vvdd"][1] == pytest.approx(np.array([[0.0, 0.0], [10e-6, vdd]]))
    assert elements["Vvcm"][0] == ["vcm_src", "0"]
    assert elements["Vvcm"][1] == pytest.approx(np.array([[0.0, 0.0], [10e-6, vdd / 2]]))
    assert elements["Iref"][1] == pytest.approx(np.array([[0.0, 0.0], [10e-6, 10e-9]]))
    assert elements["Vtest"][0] == ["test_src", "0"]
    assert elements["Vtest"][1] == pytest.approx(np.array([[0.0, 0.0], [10e-6, vdd]]))


@pytest.mark.parametrize("vdd", [0.54, 0.66])
@pytest.mark.parametrize("x, y", [(40e-3, 40e-3), (40e-3, -40e-3), (-40e-3, 40e-3), (-40e-3, -40e-3), (20e-3, -60e-3)])
def test_quadrant(vdd, x, y):
    elements = netlist(deck(vdd, x, y))
    positive = final(elements["Vinp"][1])
    negative = final(elements["Vinn"][1])
    assert elements["Vinp"][0] == ["inp_src", "0"]
    assert elements["Vinn"][0] == ["inn_src", "0"]
    assert positive - negative == pytest.approx(x, abs=1e-12)
    assert (positive + negative) / 2 == pytest.approx(vdd / 2, abs=1e-12)

    nodes, points = elements["Vty"]
    assert nodes == ["ty_src", "0"]
    assert points[:, 0] == pytest.approx([0.0, 10e-6])
    assert points[0, 1] == 0.0
    assert points[-1][1] - final(elements["Vvcm"][1]) == pytest.approx(y, abs=1e-12)


def test_threshold():
    nodes, points = netlist(deck())["Vthr"]
    assert nodes == ["thr_src", "0"]
    assert points == pytest.approx(np.array(STAIRS.pwl(0.3)), abs=1e-12)
    assert points[0, 1] == pytest.approx(0.33, abs=1e-12)
    assert points[-1, 1] == pytest.approx(0.27, abs=1e-12)


def test_control():
    lines = control(deck())
    assert "set num_threads=1" in lines
    assert f"save {' '.join(PROBES)}" in lines
    tran = next(line for line in lines if line.startswith("tran ")).split()
    assert number(tran[2]) == pytest.approx(STAIRS.end_time, rel=1e-9)
    assert f"wrdata quadrant_pp.txt {' '.join(PROBES)}" in lines
    assert lines[-1] == f"echo {DONE}"


# SPICEINIT

def test_spiceinit_new(tmp_path):
    write_spiceinit(tmp_path)
    assert (tmp_path / ".spiceinit").read_text().splitlines() == list(SPICEINIT)


def test_spiceinit_kept(tmp_path):
    path = tmp_path / ".spiceinit"
    path.write_text("set color0=white\nset ngbehavior=hsa\n")
    write_spiceinit(tmp_path)
    write_spiceinit(tmp_path)
    lines = path.read_text().splitlines()
    assert lines[:2] == ["set color0=white", "set ngbehavior=hsa"]
    assert sorted(lines[2:]) == sorted(set(SPICEINIT) - {"set ngbehavior=hsa"})


# TABLE

def test_table():
    table = read_table(CASES / "quadrant.txt", PROBES)
    assert list(table) == ["time", *PROBES]
    assert table["time"] == pytest.approx([0.0, 10e-6, 2.01e-3, 2.06e-3, 2.11e-3])
    assert table["v(flag)"] == pytest.approx([0.0, 0.0, 0.0, 0.0, 0.6])
    assert table["v(xdut.outb)"][2] - table["v(xdut.outa)"][2] == pytest.approx(14.42e-3, abs=1e-12)


def test_table_subset():
    assert list(read_table(CASES / "quadrant.txt", ["v(thr)"])) == ["time", "v(thr)"]


def test_table_missing(tmp_path):
    with pytest.raises(SimulationError, match="no simulator output"):
        read_table(tmp_path / "quadrant.txt", PROBES)


@pytest.mark.parametrize("text", ["", "\n  \n"])
def test_table_empty(tmp_path, text):
    path = tmp_path / "quadrant.txt"
    path.write_text(text)
    with pytest.raises(SimulationError, match="is empty"):
        read_table(path, PROBES)


@pytest.mark.parametrize("rows, count", [(0, 0), (1, 1)])
def test_table_few_rows(tmp_path, rows, count):
    path = tmp_path / "quadrant.txt"
    path.write_text("\n".join((CASES / "quadrant.txt").read_text().splitlines()[:rows + 1]))
    with pytest.raises(SimulationError, match=f"has {count} data rows"):
        read_table(path, PROBES)


@pytest.mark.parametrize("old, new, message", [
    ("v(xdut.outb)", "v(xdut.outc)", r"has no column v\(xdut\.outb\)"),
    ("time", "t", "has no column time"),
    ("6.00000000e-01  3.29500000e-01", "6.00000000e-01", "line 6 has 5 fields, not 6"),
    ("3.29750000e-01", "3.29750000e-O1", "line 5 holds a non-number"),
    ("3.29750000e-01", "0,32975", "line 5 holds a non-number"),
    ("2.06000000e-03", "nan", "line 5 holds a non-finite value"),
    ("2.74510000e-01", "inf", "line 4 holds a non-finite value"),
])
def test_table_garbled(tmp_path, old, new, message):
    path = tmp_path / "quadrant.txt"
    path.write_text((CASES / "quadrant.txt").read_text().replace(old, new, 1))
    with pytest.raises(SimulationError, match=message):
        read_table(path, PROBES)


# LOG

def test_log():
    check_log(CASES / "quadrant.log")


def test_log_missing(tmp_path):
    with pytest.raises(SimulationError, match="no ngspice log"):
        check_log(tmp_path / "quadrant.log")


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xdut vdd 0 inp inn vcm thr iref test ty flag pd_detector",
    "Error on line 14 :",
    "doAnalyses: TRAN:  Timestep too small; time = 0.00211, timestep = 1.25e-19",
    "Warning: singular matrix:  check node xdut.outa",
    "Could not find include file /cells/top.spice",
    "Fatal error in the parser",
])
def test_log_error(tmp_path, line):
    path = tmp_path / "quadrant.log"
    path.write_text((CASES / "quadrant.log").read_text().replace("Initial", f"{line}\nInitial"))
    with pytest.raises(SimulationError, match=f"ngspice reported an error in .*: {re.escape(line)}$"):
        check_log(path)


@pytest.mark.parametrize("text", ["", "\nNote: No compatibility mode selected!\n"])
def test_log_incomplete(tmp_path, text):
    path = tmp_path / "quadrant.log"
    path.write_text(text)
    with pytest.raises(SimulationError, match="stopped before writing its output"):
        check_log(path)


def test_log_unfinished(tmp_path):
    path = tmp_path / "quadrant.log"
    path.write_text((CASES / "quadrant.log").read_text().replace(DONE, ""))
    with pytest.raises(SimulationError, match="stopped before writing its output"):
        check_log(path)


# RUN

def test_no_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    (tmp_path / "quadrant.sp").write_text(deck())
    with pytest.raises(SimulationError, match="cannot start ngspice"):
        run_ngspice(tmp_path / "quadrant.sp", tmp_path)


@pytest.mark.parametrize("script, message", [
    ("cat {log}\nexit 1", "ngspice exited with 1"),
    ("echo 'Error: no such vector'", "ngspice reported an error"),
])
def test_failed_run(tmp_path, monkeypatch, script, message):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\n{script.format(log=CASES / 'quadrant.log')}\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    (tmp_path / "quadrant.sp").write_text(deck())
    with pytest.raises(SimulationError, match=message):
        run_ngspice(tmp_path / "quadrant.sp", tmp_path)


def test_run(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    check = "[ \"$1 $2\" = '-b quadrant.sp' ] && [ -f quadrant.sp ]"
    fake.write_text(f"#!/bin/sh\n{check} && cat {CASES / 'quadrant.log'}\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    (tmp_path / "quadrant.sp").write_text(deck())
    assert run_ngspice(tmp_path / "quadrant.sp", tmp_path) == tmp_path / "quadrant.log"
    assert DONE in (tmp_path / "quadrant.log").read_text()
