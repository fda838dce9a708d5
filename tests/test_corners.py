from pathlib import Path

import numpy as np
import pytest

from powerdetect.corners import Corner, all_corners, check_run, crossings, summarize, summarize_folder, write_tables
from powerdetect.simulator import SimulationError

CASES = Path(__file__).parent / "cases" / "corners"
TT = Corner("tt", "0.60", "27")
TIME = np.linspace(0, 16e-3, 16001)


def flag(points, vdd=0.6):
    times, levels = zip(*points)
    return np.interp(TIME, times, [level * vdd for level in levels])


# CROSSINGS

def test_crossings_interpolate_and_give_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.0, 1.0, 0.0])
    assert crossings(time, signal, 0.25) == [(0.25, 1), (2.75, -1)]


# SUMMARY

def test_rise_and_fall_are_timed_from_their_steps():
    # crosses VDD/2 at 4.8 ms on the way up and at 11.3 ms on the way down
    summary = summarize(TT, TIME, flag([(0, 0), (4.7e-3, 0), (4.9e-3, 1), (11.2e-3, 1), (11.4e-3, 0), (16e-3, 0)]))
    assert summary.rose_on_70 and summary.low_on_30
    assert summary.rise_ms == pytest.approx(0.8, abs=0.01)
    assert summary.fall_ms == pytest.approx(1.3, abs=0.01)
    assert summary.rising_edges == 1
    assert summary.quiet_peak_pct == pytest.approx(0, abs=1e-9)


def test_flag_high_on_the_first_part_is_not_low():
    summary = summarize(TT, TIME, flag([(0, 0), (1e-3, 0), (1.1e-3, 0.8), (16e-3, 0.8)]))
    assert summary.quiet_peak_pct == pytest.approx(80, rel=1e-6)
    assert not summary.low_on_30
    assert not summary.rose_on_70


def test_power_up_blip_is_kept_apart():
    summary = summarize(TT, TIME, flag([(0, 0), (12e-6, 0.4), (20e-6, 0), (16e-3, 0)]))
    assert summary.power_up_pct == pytest.approx(40, rel=1e-6)
    assert summary.quiet_peak_pct == pytest.approx(0, abs=1e-9)
    assert summary.low_on_30


def test_flag_that_never_rises():
    summary = summarize(TT, TIME, flag([(0, 0), (16e-3, 0.05)]))
    assert not summary.rose_on_70 and summary.low_on_30
    assert summary.rise_ms is None and summary.fall_ms is None
    assert summary.end_pct == pytest.approx(5, rel=1e-6)


def test_flag_stuck_high_after_the_step_down():
    summary = summarize(TT, TIME, flag([(0, 0), (5e-3, 0), (5.2e-3, 1), (16e-3, 1)]))
    assert summary.rose_on_70 and not summary.low_on_30
    assert summary.fall_ms is None


def test_short_run_fails():
    with pytest.raises(SimulationError, match="covers"):
        summarize(TT, TIME[:12001], flag([(0, 0), (16e-3, 0)])[:12001])


# RUN FOLDERS

def test_run_folder_gives_the_known_edges(tmp_path):
    summary, table = summarize_folder(CASES, TT)
    assert summary.rise_ms == pytest.approx(0.8, abs=0.01)
    assert summary.fall_ms == pytest.approx(1.3, abs=0.01)
    text = write_tables([summary], tmp_path)
    assert "| tt | 0.60 | 27 | yes | 0.80 | 1.30 | yes |" in text
    assert (tmp_path / "table.csv").read_text().splitlines()[1].startswith("tt,0.60,27,yes,0.80,1.30,yes,")


@pytest.mark.parametrize("case, message", [
    ("truncated", "covers"),
    ("garbled", "non-number"),
    ("failed", "reported an error"),
    ("missing", "no ngspice log"),
])
def test_bad_runs_fail(case, message):
    with pytest.raises(SimulationError, match=message):
        summarize_folder(CASES / case, TT)


def test_missing_output_fails(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: powerdetect\n")
    with pytest.raises(SimulationError, match="no simulator output"):
        check_run(tmp_path)


def test_twenty_corners():
    corners = all_corners()
    assert len(corners) == 20 and len({c.name for c in corners}) == 20
