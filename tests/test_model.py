from pathlib import Path

import pytest

from powerdetect import fit, model
from powerdetect.simulator import SimulationError

ROOT = Path(__file__).resolve().parents[1]
NAMES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")


# LOGS

def write(path, text):
    path.write_text(text)
    return path


def test_figures(tmp_path):
    log = write(tmp_path / "run.log", "Circuit: x\nmean_low_mv = 6.37313\nxcmp.mirror   0.3\nsupply_na = 79.7\n")
    assert model.read_figures(log, ["supply_na", "mean_low_mv"]) == {"supply_na": 79.7, "mean_low_mv": 6.37313}


@pytest.mark.parametrize("text, message", [
    ("supply_na = 79.7\n", "prints no mean_low_mv"),
    ("mean_low_mv = \nsupply_na = 79.7\n", "prints mean_low_mv = '', not a number"),
    ("mean_low_mv = nan\nsupply_na = 79.7\n", "prints mean_low_mv = nan"),
    ("Error: measure mean_low failed\nmean_low_mv = 1\n", "ngspice reported an error"),
])
def test_bad_figures(tmp_path, text, message):
    log = write(tmp_path / "run.log", text)
    with pytest.raises(SimulationError, match=message):
        model.read_figures(log, ["mean_low_mv"])


def test_missing_log(tmp_path):
    with pytest.raises(SimulationError, match="no ngspice log"):
        model.read_figures(tmp_path / "absent.log", ["trip_mv"])


def test_columns(tmp_path):
    data = write(tmp_path / "ramp.txt", " time ramp_x d\n0 -0.1 0.03\n1e-3 0 0\n2e-3 0.1 0.03\n")
    columns = model.read_columns(data, ["time", "d"])
    assert list(columns["d"]) == [0.03, 0, 0.03]


@pytest.mark.parametrize("text, message", [
    (" time d\n0 1\n1 2\n", "no column ramp_x"),
    (" time ramp_x\n0 1\n1 x2\n", "non-number"),
    (" time ramp_x\n0 1\n", "1 data rows"),
    (" time ramp_x\n0 1\n1 2 3\n", "ragged"),
])
def test_bad_columns(tmp_path, text, message):
    with pytest.raises(SimulationError, match=message):
        model.read_columns(write(tmp_path / "ramp.txt", text), ["ramp_x"])


# DECKS

def test_trip_deck_on_the_model():
    text = model.trip_deck(ROOT, [Path("/run/header.spice"), Path("/run/model.spice")], 20e3, osdi="/run/p.osdi")
    assert ".include /run/header.spice\n.include /run/model.spice\n" in text
    assert f".include {ROOT / model.FIXTURE}\n" in text
    assert ".param frequency=20000\n" in text
    assert ".control\npre_osdi /run/p.osdi\n" in text
    assert ".include spice/" not in text


def test_trip_deck_at_a_threshold():
    text = model.trip_deck(ROOT, [Path("/run/cells.spice")], 5e3, threshold=2e-3)
    assert "Vthr thr_src vcm_src 0.002\n" in text and "pre_osdi" not in text


def test_trip_deck_without_its_include(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / model.TRIP).write_text((ROOT / model.TRIP).read_text().replace(".include spice/pd_detector.spice\n", ""))
    with pytest.raises(model.ModelError, match="0 times, not once"):
        model.trip_deck(tmp_path, [], 5e3)


def test_model_card(tmp_path):
    parameters = model.Parameters(
        transfer=fit.Transfer(8.25, 0.057, 1e-5), tau_input=4e-6, tau_average=0.49e-3,
        comparator=fit.Comparator(offset=-1e-5, thr_gain=1.008, hysteresis=1.72e-3),
        latch=fit.Latch(gain=1858.0, feedback=3.34, tau=0.708e-3), i_supply=69.7e-9, r_iref=32.9e6)
    card = model.write_model(tmp_path, parameters).read_text()
    assert "N1 VDD VSS INP INN VCM THR IREF TEST TY FLAG pd_model" in card
    assert ".model pd_model pd_detector_model k=8.25 vc=0.057 out_offset=1e-05 tau_input=4e-06" in card
    assert "hysteresis" not in card and "feedback=3.34" in card


# RUN

@pytest.fixture
def bare(tmp_path, monkeypatch):
    for name in NAMES:
        monkeypatch.delenv(name, raising=False)
    monkeypatch.chdir(tmp_path)
    return tmp_path


def test_bare_folder(bare, capsys):
    assert model.main([]) == 1
    assert "model: cannot run corner_header.sh" in capsys.readouterr().err


def test_signoff_without_netlist(bare, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(write(bare / "header.spice", "* header\n")))
    for name, value in (("SIGNOFF_DIR", bare / "run"), ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "0.6"),
                        ("SIGNOFF_TEMP", "27"), ("SIGNOFF_NETLIST", bare / "absent.spice")):
        monkeypatch.setenv(name, str(value))
    assert model.main([]) == 1
    assert f"model: no {bare / 'absent.spice'}" in capsys.readouterr().err


def test_missing_source(bare, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(write(bare / "header.spice", "* header\n")))
    for name, value in (("SIGNOFF_DIR", bare / "run"), ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "0.6"),
                        ("SIGNOFF_TEMP", "27"), ("SIGNOFF_NETLIST", write(bare / "cells.spice", "* cells\n"))):
        monkeypatch.setenv(name, str(value))
    assert model.main([]) == 1
    assert "model: no spice/pd_detector.spice in" in capsys.readouterr().err
