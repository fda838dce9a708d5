import pytest

from powerdetect import threshold
from powerdetect.model import ModelError

HEADER = "row,where,value,unit,netlist\n"
ROWS = ("trip_typical,tt thr_offset=0.008,80.1,mV,extracted\n"
        "trip_corners,tt temp=0 thr_offset=0.002 vdd=0.54,39.0,mV,extracted\n"
        "trip_typical,tt thr_offset=0.002,38.2,mV,extracted\n"
        "trip_typical,tt thr_offset=0.004,54.3,mV,extracted\n")


def csv(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_points_in_order(tmp_path):
    points = threshold.transistor_points(csv(tmp_path, HEADER + ROWS))
    assert list(points) == [0.002, 0.004, 0.008]
    assert points[0.002] == pytest.approx(38.2e-3) and points[0.008] == pytest.approx(80.1e-3)


@pytest.mark.parametrize("text, message", [
    (HEADER + ROWS.splitlines(keepends=True)[0], "1 trip_typical points"),
    ("row,value\n", "lacks the columns"),
    (HEADER + ROWS.replace("54.3", "fifty"), "cannot read"),
    (HEADER + ROWS.replace("38.2,mV", "38.2,V"), "not mV"),
])
def test_bad_points(tmp_path, text, message):
    with pytest.raises(ModelError, match=message):
        threshold.transistor_points(csv(tmp_path, text))


def test_missing_csv(tmp_path):
    with pytest.raises(ModelError, match="no "):
        threshold.transistor_points(tmp_path / "absent.csv")
