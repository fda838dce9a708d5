from pathlib import Path

import pytest

from powerdetect.montecarlo import main, netlist_kind, read_figures, read_samples, statistics, write_tables
from powerdetect.simulator import SimulationError

CASES = Path(__file__).parent / "cases" / "mc"


# KNOWN SAMPLES

def test_samples_keep_their_polarity_and_seed():
    samples = read_samples(CASES / "good", 3)
    assert [s.number for s in samples] == [1, 2, 3]
    assert [s.seed for s in samples] == [11, 12, 13]
    assert [s.pos_mv for s in samples] == [30, 40, 50]
    assert [s.neg_mv for s in samples] == [36, 44, None]
    assert [s.in_window for s in samples] == [True, True, False]
    assert all(s.released for s in samples)


def test_statistics_of_the_positive_trips():
    stats = statistics([30.0, 40.0, 50.0, None])
    assert stats["count"] == 3
    assert stats["mean"] == pytest.approx(40.0)
    assert stats["sigma"] == pytest.approx(10.0)
    assert (stats["least"], stats["greatest"]) == (30.0, 50.0)


def test_table_counts_trips_and_window(tmp_path):
    text = write_tables(read_samples(CASES / "good", 3), tmp_path, "ss, 0.54 V, 0 C")
    assert "| positive | 3 of 3 | 40.00 | 10.00 | 30.00 | 50.00 |" in text
    assert "| negative | 2 of 3 | 40.00 | 5.66 | 36.00 | 44.00 |" in text
    assert "18 to 71 mV: 2 of 3" in text
    assert "| 3 | 13 | 50.00 | none |" in text
    assert (tmp_path / "table.csv").read_text().splitlines()[1] == "1,11,30.00,36.00,1.40,1.50,1,1"


def test_reuse_writes_table_and_histogram(tmp_path):
    image = tmp_path / "mc.png"
    out = tmp_path / "mc"
    out.mkdir()
    (out / "spec").symlink_to(CASES / "good" / "spec")
    assert main(["--reuse", "--samples", "3", "--out", str(out), "--plot", str(image)]) == 0
    assert image.stat().st_size > 1000
    assert (out / "table.md").is_file()


# BAD RUNS

@pytest.mark.parametrize("case, samples, message", [
    ("garbled", 3, "not a number"),
    ("unfinished", 3, "did not finish"),
    ("short", 3, "expected samples 1 to 3"),
    ("good", 4, "expected samples 1 to 4"),
    ("missing", 3, "found none"),
    ("voided", 3, "Timestep too small"),
])
def test_bad_runs_fail(case, samples, message):
    with pytest.raises(SimulationError, match=message):
        read_samples(CASES / case, samples)


def test_reuse_tabulates_a_voided_run_and_fails(tmp_path):
    out = tmp_path / "mc"
    out.mkdir()
    (out / "spec").symlink_to(CASES / "voided" / "spec")
    assert main(["--reuse", "--samples", "3", "--out", str(out), "--plot", str(tmp_path / "mc.png")]) == 1
    text = (out / "table.md").read_text()
    assert "| positive | 2 of 2 | 40.00 | 14.14 | 30.00 | 50.00 |" in text
    assert "| 2 | 12 | void | void |" in text
    assert "(void): sample 2." in text


def test_missing_log_fails(tmp_path):
    with pytest.raises(SimulationError, match="no run log"):
        read_figures(tmp_path / "run.log")


def test_netlist_kind_names_the_drawn_cells(tmp_path):
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "pd_bias.schematic.spice").write_text("")
    assert netlist_kind(tmp_path) == "schematic"
    (tmp_path / "netlists" / "pd_mult_core.spice").write_text("")
    assert netlist_kind(tmp_path) == "layout of pd_mult_core, schematic of the rest"
