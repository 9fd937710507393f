import math
from bisect import bisect_right
from numbers import Real


def _number(value, name):
    # float() takes True and "1e-9" as well, so booleans and strings are refused first
    if isinstance(value, bool) or not isinstance(value, Real):
        raise ValueError(f"{name} holds a value that is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} holds a non-finite value {value}")
    return value


def check_index(index, name="index"):
    if not isinstance(index, (list, tuple)):
        raise ValueError(f"{name} is not a list of numbers")
    values = [_number(value, name) for value in index]
    if not values:
        raise ValueError(f"{name} is empty")
    for lower, upper in zip(values, values[1:]):
        if not upper > lower:
            raise ValueError(f"{name} is not strictly increasing: {lower:g} then {upper:g}")
    return values


def check_table(index_1, index_2, values, name="table"):
    """Validated float copies of a table and its indices, with index_2 None for a 1-D table."""
    axis_1 = check_index(index_1, f"{name} index_1")
    if index_2 is None:
        rows = [_row(values, len(axis_1), name)]
        return axis_1, None, rows[0]

    axis_2 = check_index(index_2, f"{name} index_2")
    if not isinstance(values, (list, tuple)) or len(values) != len(axis_1):
        count = len(values) if isinstance(values, (list, tuple)) else "no"
        raise ValueError(f"{name} has {count} rows for {len(axis_1)} index_1 points")
    rows = [_row(row, len(axis_2), f"{name} row {i}") for i, row in enumerate(values)]
    return axis_1, axis_2, rows


def _row(row, size, name):
    if not isinstance(row, (list, tuple)) or len(row) != size:
        count = len(row) if isinstance(row, (list, tuple)) else "no"
        raise ValueError(f"{name} has {count} values for {size} index points")
    return [_number(value, name) for value in row]


def _query(value, name):
    if isinstance(value, bool) or not isinstance(value, Real):
        raise ValueError(f"{name} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite: {value}")
    return value


def _interval(axis, value):
    """Lower point of the interval used for value, and the fraction across it."""
    if len(axis) == 1:
        return 0, 0.0
    last = len(axis) - 1

    # off the grid the first or last interval is extended linearly, as OpenSTA does
    if value <= axis[0]:
        lower = 0
    elif value >= axis[last]:
        lower = last - 1
    else:
        lower = bisect_right(axis, value) - 1
    return lower, (value - axis[lower]) / (axis[lower + 1] - axis[lower])


def interpolate_1d(index, values, x):
    axis, _, row = check_table(index, None, values)
    x = _query(x, "x")
    i, fraction = _interval(axis, x)
    upper = min(i + 1, len(axis) - 1)
    return (1.0 - fraction) * row[i] + fraction * row[upper]


def interpolate(index_1, index_2, values, x, y):
    axis_1, axis_2, rows = check_table(index_1, index_2, values)
    x = _query(x, "x")
    y = _query(y, "y")
    i, dx = _interval(axis_1, x)
    j, dy = _interval(axis_2, y)
    i_upper = min(i + 1, len(axis_1) - 1)
    j_upper = min(j + 1, len(axis_2) - 1)
    return ((1.0 - dx) * (1.0 - dy) * rows[i][j]
            + dx * (1.0 - dy) * rows[i_upper][j]
            + dx * dy * rows[i_upper][j_upper]
            + (1.0 - dx) * dy * rows[i][j_upper])


def wider_miss(values, i, j, along_1, along_2):
    """The axis (0 or 1) along which grid cell (i, j) misses more: along_1 and along_2 are the
    entries at the midpoints of its lower edges along each axis, each against the mean of
    that edge's corners. A tie goes to the second axis."""
    miss_1 = abs(along_1 - 0.5 * (values[i][j] + values[i + 1][j]))
    miss_2 = abs(along_2 - 0.5 * (values[i][j] + values[i][j + 1]))
    return 0 if miss_1 > miss_2 else 1
