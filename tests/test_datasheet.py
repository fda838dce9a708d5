import shutil
from pathlib import Path

import pytest

from powerdetect.datasheet import DatasheetError, insert, main, read_specs, read_values, run_name, summarize, table

CASES = Path(__file__).parent / "cases" / "datasheet"


def by_row(summaries):
    return {summary.row: summary for summary in summaries}


# MIN, TYP AND MAX

@pytest.mark.parametrize("name", ["values.csv", "values_reversed.csv"])
def test_min_typ_max_in_either_order(name):
    rows = by_row(summarize(read_values(CASES / name), read_specs(CASES / "specs.toml")))
    corners = rows["trip_corners"]
    assert (corners.least, corners.greatest, corners.points) == (50.0, 65.2, 3)
    assert corners.typical == 54.3  # from trip_typical, the same figure at tt
    assert corners.limit == "30 to 80"
    assert (rows["trip_vcm"].least, rows["trip_vcm"].greatest) == (55.4, 56.6)
    assert rows["trip_vcm"].typical is None  # held at ss_cold alone
    assert rows["power_typical"].typical == 0.048
    assert rows["power_typical"].limit == "at most 1.6"
    assert rows["power_typical"].unit == "uW"


def test_without_specs_typ_is_the_rows_own():
    rows = by_row(summarize(read_values(CASES / "values.csv")))
    assert rows["trip_typical"].typical == 54.3
    assert rows["trip_corners"].typical is None
    assert rows["trip_corners"].limit == ""


def test_table_lists_every_row_once():
    text = table(summarize(read_values(CASES / "values.csv")))
    assert text.count("| trip_corners |") == 1
    assert "| trip_corners |  | 50 |  | 65.2 | mV | 3 | schematic |" in text


# BAD INPUT

def test_missing_file_fails():
    with pytest.raises(DatasheetError, match="no such values file"):
        read_values(CASES / "absent.csv")


def test_missing_column_fails():
    with pytest.raises(DatasheetError, match="no column unit"):
        read_values(CASES / "missing_column.csv")


def test_garbled_number_fails():
    with pytest.raises(DatasheetError, match="line 3: value '6x5.2' of row trip_corners is not a number"):
        read_values(CASES / "garbled.csv")


def test_short_line_fails():
    with pytest.raises(DatasheetError, match="line 2"):
        read_values(CASES / "short_line.csv")


def test_main_reports_a_bad_file_and_exits_nonzero(capsys):
    assert main([str(CASES / "garbled.csv"), "--run", "test"]) == 1
    assert "not a number" in capsys.readouterr().err


# DOCUMENT

def test_table_replaces_the_text_between_the_markers(tmp_path):
    document = tmp_path / "document.md"
    shutil.copy(CASES / "document.md", document)
    assert main([str(CASES / "values.csv"), str(document), "--run", "signoff run test"]) == 0
    text = document.read_text()
    assert "old table" not in text
    assert "from " + str(CASES / "values.csv") + " (signoff run test) -->" in text
    assert text.index("Text before.") < text.index("| trip_typical |") < text.index("Text after.")


def test_document_without_markers_fails():
    with pytest.raises(DatasheetError, match="begin marker"):
        insert("# Datasheet\n", "table", "values.csv", "run")


def test_run_is_named_from_the_signoff_folder():
    assert run_name("build/signoff/powerdetect/spec/values.csv") == "signoff run signoff/powerdetect.toml"
    assert run_name("build/signoff/powerdetect.sim.trip/spec/values.csv") == \
        "signoff sim signoff/powerdetect.toml trip"
    with pytest.raises(DatasheetError, match="--run"):
        run_name(CASES / "values.csv")


def test_points_outside_a_rows_corners_are_left_out():
    values = read_values(CASES / "one_corner.csv")
    rows = by_row(summarize(values, read_specs(CASES / "specs.toml")))
    assert "trip_typical" not in rows  # held at tt alone, run here at ss_cold
    assert (rows["trip_corners"].least, rows["trip_corners"].greatest) == (53.1, 58.8)
    assert rows["trip_corners"].typical is None
