# ------------------------------------------------------------------
# refine.py : table error between grid points
# ------------------------------------------------------------------
import math
import numbers
from dataclasses import dataclass

from utcorr.measure.constraint import MeasureError
from utcorr.views.lookup import TableError, lookup

INDEX_DECIMALS = 4
AXES           = ("index_1 {:g}", "index_2 {:g}")


@dataclass(frozen=True)
class Row:
    name:     str
    x1:       float
    x2:       float
    table:    float
    direct:   float
    error:    float
    bound:    float
    ratio:    float
    misses:   bool


# ------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------

def _number(value):
    return (isinstance(value, numbers.Real) and not isinstance(value, bool)
            and math.isfinite(value))


def _point(axes, x1, x2):
    if not _number(x1) or not _number(x2):
        raise MeasureError(f"point ({x1!r}, {x2!r}) is not a pair of finite numbers")
    return f"{axes[0].format(x1)}, {axes[1].format(x2)}"


def _limits(pct, floor):
    if not _number(pct) or pct < 0 or not _number(floor) or floor < 0:
        raise ValueError(f"bound of {pct!r}% and floor {floor!r} is not a pair of "
                         "non-negative finite numbers")


def _on_index(index, x):
    # Compare at the 4 decimals that a written index holds, because a point
    # equal there reads a table entry whatever the digits beyond.
    return any(round(x, INDEX_DECIMALS) == round(point, INDEX_DECIMALS) for point in index)


# ------------------------------------------------------------------
# One comparison
# ------------------------------------------------------------------

def compare(index_1, index_2, tables, name, x1, x2, direct, pct, floor, *, axes=AXES):
    _limits(pct, floor)
    point = _point(axes, x1, x2)
    if name not in tables:
        raise MeasureError(f"{name} at {point} has no written table")
    if not _number(direct):
        raise MeasureError(f"direct value of {name} at {point} gave {direct!r}")
    try:
        table = lookup(index_1, index_2, tables[name], x1, x2)
    except TableError as error:
        raise MeasureError(f"table {name} at {point}: {error}") from error

    bound = max(pct / 100 * abs(direct), floor)
    if bound == 0:
        raise MeasureError(f"{name} at {point} has a zero bound (direct {direct!r}, "
                           f"floor {floor!r})")
    error = table - direct
    return Row(name, float(x1), float(x2), table, float(direct), error, bound,
               abs(error) / bound, abs(error) > bound)


def _rows(index_1, index_2, tables, x1, x2, direct, pct, floor, axes):
    if not isinstance(direct, dict):
        raise MeasureError(f"direct values at {_point(axes, x1, x2)} are not a table of "
                           f"names: {direct!r}")
    for name in direct:
        if name not in tables:
            raise MeasureError(f"{name} at {_point(axes, x1, x2)} has no written table")
    return [compare(index_1, index_2, tables, name, x1, x2, direct.get(name), pct, floor,
                    axes=axes)
            for name in tables]


def worst(rows):
    rows = list(rows)
    if not rows:
        return None
    return min(rows, key=lambda row: (-row.ratio, row.name, row.x1, row.x2))


# ------------------------------------------------------------------
# Centres and refinement
# ------------------------------------------------------------------

def centre_pairs(index_1, index_2):
    return [((i, j), (index_1[i] + index_1[i + 1]) / 2, (index_2[j] + index_2[j + 1]) / 2)
            for i in range(len(index_1) - 1) for j in range(len(index_2) - 1)]


def refinements(index_1, index_2, tables, centres, pct, floor=0.0, *, axes=AXES):
    pairs = {cell: (x1, x2) for cell, x1, x2 in centre_pairs(index_1, index_2)}
    add_1, add_2, rows = set(), set(), []
    for cell in sorted(centres):
        if cell not in pairs:
            raise MeasureError(f"centre {cell} is not a cell of a {len(index_1)} by "
                               f"{len(index_2)} grid")
        x1, x2 = pairs[cell]
        cell_rows = _rows(index_1, index_2, tables, x1, x2, centres[cell], pct, floor, axes)
        rows.extend(cell_rows)
        if any(row.misses for row in cell_rows):
            add_1.add(round(x1, INDEX_DECIMALS))
            add_2.add(round(x2, INDEX_DECIMALS))
    return sorted(add_1), sorted(add_2), rows, worst(rows)


# ------------------------------------------------------------------
# Off-grid gate
# ------------------------------------------------------------------

def gate(index_1, index_2, tables, points, pct, floor, *, axes=AXES):
    _limits(pct, floor)
    points = list(points)
    rows, problems = [], []
    if not points:
        problems.append("gate has no points")

    for x1, x2, direct in points:
        # position on the grid
        point = _point(axes, x1, x2)
        if not (index_1[0] <= x1 <= index_1[-1] and index_2[0] <= x2 <= index_2[-1]):
            problems.append(f"gate point {point} lies outside the grid")
            continue
        if _on_index(index_1, x1) or _on_index(index_2, x2):
            problems.append(f"gate point {point} lies on a written index")
            continue

        # written tables against the direct run
        point_rows = _rows(index_1, index_2, tables, x1, x2, direct, pct, floor, axes)
        rows.extend(point_rows)
        problems.extend(f"{row.name} at {point} misses by {row.error:+.4g} against a bound "
                        f"of {row.bound:.4g}"
                        for row in point_rows if row.misses)
    return rows, worst(rows), problems, not problems
