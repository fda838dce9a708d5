import math
from dataclasses import dataclass


class GainError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    x: float  # V, INP - INN
    y: float  # V, TY - VCM
    value: float  # V, a trip or an output difference


def quadrant(x, y):
    if x == 0 or y == 0:
        raise GainError(f"X = {x} V and Y = {y} V do not lie in one quadrant")
    return ("+" if x > 0 else "-") + ("+" if y > 0 else "-")


def product_gain(points):
    """Four-quadrant gain (V++ + V-- - V+- - V-+) / (4 X Y), with one point in each quadrant."""
    by_quadrant = {}
    for point in points:
        if not all(math.isfinite(v) for v in (point.x, point.y, point.value)):
            raise GainError(f"non-finite point {point}")
        label = quadrant(point.x, point.y)
        if label in by_quadrant:
            raise GainError(f"two points in quadrant {label}")
        by_quadrant[label] = point
    missing = {"++", "+-", "-+", "--"} - by_quadrant.keys()
    if missing:
        raise GainError(f"no point in quadrant {', '.join(sorted(missing))}")

    # The cancellation of offset and hysteresis needs the same magnitudes in every quadrant.
    x = abs(by_quadrant["++"].x)
    y = abs(by_quadrant["++"].y)
    for label, point in by_quadrant.items():
        if not (math.isclose(abs(point.x), x, rel_tol=1e-9) and math.isclose(abs(point.y), y, rel_tol=1e-9)):
            raise GainError(f"quadrant {label} has |X|, |Y| = {abs(point.x)}, {abs(point.y)} V, not {x}, {y} V")

    total = sum(math.copysign(1, p.x) * math.copysign(1, p.y) * p.value for p in by_quadrant.values())
    return total / (4 * x * y)


def error_pct(measured, reference):
    if not (math.isfinite(measured) and math.isfinite(reference)) or reference == 0:
        raise GainError(f"cannot compare K = {measured} with a reference of {reference}")
    return 100 * abs(measured - reference) / abs(reference)
