import itertools
import math

import pytest

from powerdetect.gain import GainError, Point, error_pct, product_gain

GAIN = 9.0  # 1/V
OFFSET = 3e-3  # V
HYSTERESIS = 1.5e-3  # V
X = 40e-3
Y = 40e-3


def trips(gain=GAIN, x=X, y=Y):
    # Comparator offset, hysteresis and lone X and Y terms must all cancel.
    return [Point(sx * x, sy * y, gain * sx * x * sy * y + OFFSET + HYSTERESIS / 2 + 0.05 * sx * x - 0.02 * sy * y)
            for sx, sy in ((1, 1), (1, -1), (-1, 1), (-1, -1))]


def test_known_gain():
    assert product_gain(trips()) == pytest.approx(GAIN, rel=1e-9)


def test_negative_gain():
    assert product_gain(trips(gain=-GAIN)) == pytest.approx(-GAIN, rel=1e-9)


def test_other_magnitudes():
    assert product_gain(trips(x=20e-3, y=60e-3)) == pytest.approx(GAIN, rel=1e-9)


def test_plain_trips():
    points = [Point(X, Y, 17e-3), Point(-X, -Y, 16e-3), Point(X, -Y, 2e-3), Point(-X, Y, 3e-3)]
    assert product_gain(points) == pytest.approx((17 + 16 - 2 - 3) * 1e-3 / (4 * X * Y), rel=1e-12)


def test_any_order():
    values = {product_gain(order) for order in itertools.permutations(trips())}
    assert all(value == pytest.approx(GAIN, rel=1e-9) for value in values)


def test_generator():
    assert product_gain(point for point in trips()) == pytest.approx(GAIN, rel=1e-9)


def test_zero_input():
    points = trips()
    points[0] = Point(0.0, Y, points[0].value)
    with pytest.raises(GainError, match="do not lie in one quadrant"):
        product_gain(points)


def test_wrong_quadrant():
    points = trips()
    points[1] = Point(-X, Y, points[1].value)
    with pytest.raises(GainError, match=r"two points in quadrant -\+"):
        product_gain(points)


def test_missing_quadrant():
    with pytest.raises(GainError, match=r"no point in quadrant \+-"):
        product_gain(trips()[:1] + trips()[2:])


def test_duplicate():
    with pytest.raises(GainError, match=r"two points in quadrant \+\+"):
        product_gain(trips() + trips()[:1])


def test_empty():
    with pytest.raises(GainError, match="no point in quadrant"):
        product_gain([])


@pytest.mark.parametrize("index, x, y", [(0, 2 * X, Y), (3, -X, -Y / 2), (2, -X * 1.001, Y)])
def test_unequal_magnitude(index, x, y):
    points = trips()
    points[index] = Point(x, y, points[index].value)
    with pytest.raises(GainError, match=r"has \|X\|, \|Y\|"):
        product_gain(points)


@pytest.mark.parametrize("field", ["x", "y", "value"])
@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_non_finite(field, bad):
    points = trips()
    fields = {"x": points[2].x, "y": points[2].y, "value": points[2].value, field: bad}
    points[2] = Point(**fields)
    with pytest.raises(GainError, match="non-finite"):
        product_gain(points)


def test_error_pct():
    assert error_pct(9.9, 9.0) == pytest.approx(10.0, rel=1e-12)
    assert error_pct(8.1, 9.0) == pytest.approx(10.0, rel=1e-12)
    assert error_pct(9.0, 10.0) == pytest.approx(10.0, rel=1e-12)
    assert error_pct(10.0, 9.0) == pytest.approx(100 / 9, rel=1e-12)
    assert error_pct(-9.9, -9.0) == pytest.approx(10.0, rel=1e-12)


@pytest.mark.parametrize("measured, reference", [(9.0, 0.0), (math.nan, 9.0), (9.0, math.inf)])
def test_error_pct_bad(measured, reference):
    with pytest.raises(GainError, match="cannot compare"):
        error_pct(measured, reference)
