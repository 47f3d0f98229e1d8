# ------------------------------------------------------------------
# lookup.py : Liberty table lookup with linear extrapolation
# ------------------------------------------------------------------
import bisect
import math


class TableError(ValueError):
    pass


# ------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------

def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TableError(f"{what} is not a number: {value!r}")
    if not math.isfinite(value):
        raise TableError(f"{what} is not finite: {value!r}")
    return float(value)


def _check_index(index, name):
    points = [_finite(value, f"{name}[{position}]") for position, value in enumerate(index)]
    if not points:
        raise TableError(f"{name} is empty")
    for position in range(1, len(points)):
        if points[position] <= points[position - 1]:
            raise TableError(
                f"{name} is not strictly increasing at position {position}: "
                f"{points[position - 1]} then {points[position]}")
    return points


def _interval(points, x):
    # Points outside the grid use the first or last interval, so the
    # weight below runs past 0 or 1 and the result extrapolates linearly.
    position = bisect.bisect_right(points, x) - 1
    position = min(max(position, 0), len(points) - 2)
    lower, upper = points[position], points[position + 1]
    return position, (x - lower) / (upper - lower)


# ------------------------------------------------------------------
# One axis
# ------------------------------------------------------------------

def lookup_1d(index, values, x):
    points = _check_index(index, "index_1")
    if len(values) != len(points):
        raise TableError(f"table has {len(values)} values for {len(points)} index points")
    row = [_finite(value, f"values[{position}]") for position, value in enumerate(values)]
    x = _finite(x, "lookup point")

    if len(points) == 1:
        return row[0]

    position, weight = _interval(points, x)
    return (1.0 - weight) * row[position] + weight * row[position + 1]


# ------------------------------------------------------------------
# Two axes
# ------------------------------------------------------------------

def lookup(index_1, index_2, values, x1, x2):
    points_1 = _check_index(index_1, "index_1")
    points_2 = _check_index(index_2, "index_2")
    if len(values) != len(points_1):
        raise TableError(f"table has {len(values)} rows for {len(points_1)} index_1 points")
    table = []
    for row_number, row in enumerate(values):
        if len(row) != len(points_2):
            raise TableError(
                f"table row {row_number} has {len(row)} values for {len(points_2)} index_2 points")
        table.append([_finite(value, f"values[{row_number}][{column}]")
                      for column, value in enumerate(row)])
    x1 = _finite(x1, "lookup point x1")
    x2 = _finite(x2, "lookup point x2")

    # A 1 by 1 table is a constant. The project never writes a table with
    # one point on a single axis, so such a table is refused, not guessed.
    if len(points_1) == 1 and len(points_2) == 1:
        return table[0][0]
    if len(points_1) == 1 or len(points_2) == 1:
        raise TableError(
            f"table of {len(points_1)} by {len(points_2)} points needs at least 2 points "
            "on each axis (or 1 by 1)")

    row, weight_1 = _interval(points_1, x1)
    column, weight_2 = _interval(points_2, x2)
    lower_left = table[row][column]
    lower_right = table[row][column + 1]
    upper_left = table[row + 1][column]
    upper_right = table[row + 1][column + 1]
    return ((1.0 - weight_1) * (1.0 - weight_2) * lower_left
            + (1.0 - weight_1) * weight_2 * lower_right
            + weight_1 * (1.0 - weight_2) * upper_left
            + weight_1 * weight_2 * upper_right)
