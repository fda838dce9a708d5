import shutil
from pathlib import Path

import pytest

from powerdetect.datasheet import (DatasheetError, insert, main, netlist_labels, read_specs, read_values, run_name,
                                   summarize, table)

CASES = Path(__file__).parent / "cases" / "datasheet"
RUN = CASES / "run"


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
    assert main([str(CASES / "garbled.csv"), "--run", "test", "--config", str(CASES / "specs.toml")]) == 1
    assert "not a number" in capsys.readouterr().err


# DOCUMENT

def test_table_replaces_the_text_between_the_markers(tmp_path):
    document = tmp_path / "document.md"
    shutil.copy(CASES / "document.md", document)
    values = RUN / "spec" / "values.csv"
    assert main([str(values), str(document), "--run", "signoff run test", "--config", str(RUN / "specs.toml"),
                 "--model-row", "model_agreement"]) == 0
    text = document.read_text()
    assert "old table" not in text
    assert "from " + str(values) + " (signoff run test) -->" in text
    assert "| power_typical | at most 1.6 | 0.057 | 0.057 | 0.057 | uW | 1 | schematic |" in text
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


# NETLIST COLUMN

def run_labels(folder=RUN, model_rows=("model_agreement",)):
    values = folder / "spec" / "values.csv"
    rows = list(dict.fromkeys(value.row for value in read_values(values)))
    return netlist_labels(values, rows, read_specs(folder / "specs.toml"), model_rows)


def test_netlist_comes_from_the_decks():
    labels = run_labels()
    assert labels["trip_typical"] == "pd_mult_core extracted"
    assert labels["trip_corners"] == "pd_mult_core extracted"
    assert labels["power_typical"] == "schematic"
    assert labels["model_agreement"] == "model"


def test_model_row_without_the_option_reads_its_decks():
    assert run_labels(model_rows=())["model_agreement"] == "pd_mult_core extracted"


def test_decks_that_disagree_are_both_named(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    deck = tmp_path / "run" / "spec" / "trip" / "tt" / "cells.spice"
    deck.write_text(deck.read_text().replace(", extracted by Magic", ""))
    assert run_labels(tmp_path / "run")["trip_typical"] == "pd_mult_core extracted, schematic"


def test_missing_decks_fail(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    shutil.rmtree(tmp_path / "run" / "spec" / "response")
    with pytest.raises(DatasheetError, match="no decks of bench response"):
        run_labels(tmp_path / "run")


def test_garbled_deck_fails(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    deck = tmp_path / "run" / "spec" / "trip" / "tt" / "cells.spice"
    deck.write_text(deck.read_text().replace("* The cells of bench trip", "* cells"))
    with pytest.raises(DatasheetError, match="signoff's cells of bench trip"):
        run_labels(tmp_path / "run")


def test_unknown_model_row_fails():
    with pytest.raises(DatasheetError, match="model row model_flatness has no values"):
        run_labels(model_rows=("model_flatness",))


def test_row_missing_from_the_configuration_fails(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    config = tmp_path / "run" / "specs.toml"
    config.write_text(config.read_text().replace('name = "power_typical"', 'name = "power_other"'))
    with pytest.raises(DatasheetError, match="row power_typical is not in the configuration"):
        run_labels(tmp_path / "run")
