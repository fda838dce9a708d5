import pytest

from powerdetect import tester

NAMES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP",
         "SIGNOFF_SEED")


@pytest.fixture
def root(tmp_path, monkeypatch):
    for name in NAMES:
        monkeypatch.delenv(name, raising=False)
    monkeypatch.chdir(tmp_path)
    return tmp_path


@pytest.fixture
def signoff(root, monkeypatch):
    for name in ("header", "netlist"):
        (root / f"{name}.spice").write_text(f"* {name}\n")
    (root / "spice").mkdir()
    (root / tester.TOP).write_text("* top\n")
    values = {"SIGNOFF_HEADER": root / "header.spice", "SIGNOFF_NETLIST": root / "netlist.spice",
              "SIGNOFF_DIR": root / "run", "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "0.6", "SIGNOFF_TEMP": "27"}
    for name, value in values.items():
        monkeypatch.setenv(name, str(value))
    return root


def fake_quadrant(gain, output_gain, failing=None):
    def run(setup, stairs, name, x, y):
        result = tester.Result(name=name, x=x, y=y, trip=gain * x * y + 2e-3, step=1, output=output_gain * x * y - 1e-3)
        if name == failing:
            result.trip, result.error = None, "FLAG did not rise by THR = VCM -30.00 mV"
        return result
    return run


# OWN SETUP

def test_bare_folder(root, capsys):
    assert tester.main([]) == 1
    assert "tester: cannot run corner_header.sh" in capsys.readouterr().err


def test_no_netlist(root, capsys):
    script = root / "scripts" / "corner_header.sh"
    script.parent.mkdir()
    script.write_text("#!/bin/sh\necho '* header'\n")
    script.chmod(0o755)
    assert tester.main(["--process", "ss", "--vdd", "0.54", "--temp", "0"]) == 1
    assert "tester: no leaf netlists in build/netlist" in capsys.readouterr().err
    assert (root / "build" / "tester" / "ss_0.54_0" / "header.spice").read_text() == "* header\n"


def test_failing_header(root, capsys):
    script = root / "scripts" / "corner_header.sh"
    script.parent.mkdir()
    script.write_text("#!/bin/sh\necho 'corner_header: no kit' >&2\nexit 1\n")
    script.chmod(0o755)
    assert tester.main([]) == 1
    assert "tester: corner_header.sh failed: corner_header: no kit" in capsys.readouterr().err


# SIGNOFF SETUP

def test_no_netlist_variable(signoff, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert tester.main([]) == 1
    assert "tester: SIGNOFF_NETLIST not set" in capsys.readouterr().err


def test_missing_netlist(signoff, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(signoff / "absent.spice"))
    assert tester.main([]) == 1
    assert f"tester: no {signoff / 'absent.spice'}" in capsys.readouterr().err


def test_no_top(signoff, capsys):
    (signoff / tester.TOP).unlink()
    assert tester.main([]) == 1
    assert "tester: no spice/pd_detector.spice" in capsys.readouterr().err


# FIGURES

def test_figures(signoff, monkeypatch, capsys):
    monkeypatch.setattr(tester, "_run_quadrant", fake_quadrant(9.0, 10.0))
    assert tester.main([]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["k_tester"]) == pytest.approx(9.0, rel=1e-5)
    assert float(figures["k_dc"]) == pytest.approx(10.0, rel=1e-5)
    assert float(figures["k_error_pct"]) == pytest.approx(10.0, rel=1e-5)
    procedure = (signoff / "run" / "procedure.md").read_text()
    assert "| +- | +40.0 | -40.0 | +30.00 | -0.25 | 50 | 1 | -12.400 | -17.000 |" in procedure
    assert "| k_error_pct | 10.0000 |" in procedure


def test_failed_quadrant(signoff, monkeypatch, capsys):
    monkeypatch.setattr(tester, "_run_quadrant", fake_quadrant(9.0, 10.0, failing="mp"))
    assert tester.main([]) == 1
    assert "tester: quadrant -+: FLAG did not rise" in capsys.readouterr().err
    procedure = (signoff / "run" / "procedure.md").read_text()
    assert "## Failures" in procedure
    assert "k_tester" not in procedure


# ONE QUADRANT

def test_output_at_trip(tmp_path, monkeypatch):
    stairs = tester.Staircase()
    trip_step = 40
    trip_time = stairs.step_start(trip_step) + 10e-6

    def fake_ngspice(deck, folder):
        time = [0.0, stairs.first_time, trip_time - 1e-6, trip_time + 1e-6, trip_time + 20e-6]
        flag = [0.0, 0.0, 0.0, 0.6, 0.6]
        outb = [0.4, 0.408, 0.410, 0.410, 0.410]
        outa = [0.4, 0.4, 0.4, 0.4, 0.4]
        rows = ["time v(flag) v(thr) v(vcm) v(xdut.outa) v(xdut.outb)"]
        rows += [f"{t} {f} 0.3 0.3 {a} {b}" for t, f, a, b in zip(time, flag, outa, outb)]
        (tmp_path / "quadrant_pp.txt").write_text("\n".join(rows) + "\n")

    monkeypatch.setattr(tester, "run_ngspice", fake_ngspice)
    setup = tester.Setup(folder=tmp_path, corner="tt", vdd=0.6, temp="27", seed="1", includes=[])
    result = tester._run_quadrant(setup, stairs, "pp", 40e-3, 40e-3)
    assert result.error is None
    assert result.step == trip_step
    assert result.output == pytest.approx(10e-3, abs=1e-9)
