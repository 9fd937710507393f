import math

import pytest

from bumtbf.table import check_table, interpolate, interpolate_1d

# 3 + 2x + 0.5y + 0.7xy + 4x^2 + 0.01y^2 on the grid: twisted and curved, no two corners alike
INDEX_1 = [0.02, 0.1, 0.4, 1.0]
INDEX_2 = [1.0, 5.0, 20.0, 60.0]
VALUES = [
    [3.5656, 5.8616, 17.3216, 69.8816],
    [3.82, 6.34, 18.64, 73.44],
    [5.23, 8.59, 24.04, 87.24],
    [10.21, 15.25, 37.0, 117.0],
]


def close(value):
    return pytest.approx(value, rel=1e-12, abs=1e-12)


def lookup(x, y):
    return interpolate(INDEX_1, INDEX_2, VALUES, x, y)


def test_grid_points_exact():
    for i, x in enumerate(INDEX_1):
        for j, y in enumerate(INDEX_2):
            assert lookup(x, y) == close(VALUES[i][j])


def test_first_interval_of_both_axes():
    # dx = 0.04 / 0.08 = 0.5, dy = 1 / 4 = 0.25
    hand = 0.5 * 0.75 * 3.5656 + 0.5 * 0.75 * 3.82 + 0.5 * 0.25 * 6.34 + 0.5 * 0.25 * 5.8616
    assert hand == close(4.2948)
    assert lookup(0.06, 2.0) == close(4.2948)


def test_inner_interval_against_hand_bilinear():
    # dx = 0.15 / 0.3 = 0.5, dy = 5 / 15 = 1/3, corners 6.34, 8.59, 18.64, 24.04
    hand = (0.5 * (2 / 3) * 6.34 + 0.5 * (2 / 3) * 8.59
            + 0.5 * (1 / 3) * 24.04 + 0.5 * (1 / 3) * 18.64)
    assert hand == close(12.09)
    assert lookup(0.25, 10.0) == close(12.09)

    # the surface is not bilinear, so the table differs from it between points
    surface = 3 + 2 * 0.25 + 0.5 * 10 + 0.7 * 0.25 * 10 + 4 * 0.25 ** 2 + 0.01 * 10 ** 2
    assert abs(lookup(0.25, 10.0) - surface) > 0.1


def test_last_interval_of_both_axes():
    # dx = dy = 0.5
    assert lookup(0.7, 40.0) == close((24.04 + 87.24 + 37.0 + 117.0) / 4)
    assert lookup(0.7, 40.0) == close(66.32)


def test_below_both_axes():
    # first intervals, dx = -0.02 / 0.08 = -0.25, dy = -1 / 4 = -0.25
    hand = (1.25 * 1.25 * 3.5656 - 0.25 * 1.25 * 3.82
            + 0.25 * 0.25 * 6.34 - 1.25 * 0.25 * 5.8616)
    assert hand == close(2.942)
    assert lookup(0.0, 0.0) == close(2.942)


def test_above_both_axes():
    # last intervals, dx = 0.9 / 0.6 = 1.5, dy = 60 / 40 = 1.5
    hand = (0.25 * 24.04 - 0.75 * 37.0 + 2.25 * 117.0 - 0.75 * 87.24)
    assert hand == close(176.08)
    assert lookup(1.3, 80.0) == close(176.08)


def test_off_grid_in_one_axis_only():
    # x below (dx = -0.25), y in the last interval (dy = 0.5)
    assert lookup(0.0, 40.0) == close(0.625 * 17.3216 - 0.125 * 18.64
                                      - 0.125 * 73.44 + 0.625 * 69.8816)
    assert lookup(0.0, 40.0) == close(42.992)

    # x above (dx = 1.5), y below (dy = -0.25)
    assert lookup(1.3, 0.0) == close(-0.625 * 5.23 + 1.875 * 10.21
                                     - 0.375 * 15.25 + 0.125 * 8.59)
    assert lookup(1.3, 0.0) == close(11.23)


def test_below_one_axis_above_the_other():
    # x below (dx = -0.25), y above in the last interval (dy = 60 / 40 = 1.5)
    assert lookup(0.0, 80.0) == close(-0.625 * 17.3216 + 0.125 * 18.64
                                      - 0.375 * 73.44 + 1.875 * 69.8816)
    assert lookup(0.0, 80.0) == close(94.992)


def test_just_past_each_limit():
    # slopes of the end intervals: (117 - 87.24) / 0.6, (3.82 - 3.5656) / 0.08,
    # (117 - 37) / 40, (5.8616 - 3.5656) / 4
    assert lookup(1.0 + 1e-6, 60.0) == pytest.approx(117.0 + 49.6e-6, rel=1e-12)
    assert lookup(0.02 - 1e-6, 1.0) == pytest.approx(3.5656 - 3.18e-6, rel=1e-12)
    assert lookup(1.0, 60.0 + 1e-3) == pytest.approx(117.0 + 2e-3, rel=1e-12)
    assert lookup(0.02, 1.0 - 1e-3) == pytest.approx(3.5656 - 0.574e-3, rel=1e-12)


def test_single_point_axis_is_constant_along_it():
    assert interpolate([0.5], INDEX_2, [VALUES[1]], 3.0, 10.0) == close(6.34 + (18.64 - 6.34) / 3)


def test_one_dimensional():
    index = [0.02, 0.1, 0.4, 1.0]
    values = [1.0, 1.8, 3.0, 7.5]
    for x, value in zip(index, values):
        assert interpolate_1d(index, values, x) == close(value)
    assert interpolate_1d(index, values, 0.25) == close(2.4)
    assert interpolate_1d(index, values, 0.0) == close(0.8)
    assert interpolate_1d(index, values, 1.6) == close(12.0)


def test_one_dimensional_last_interval_and_just_past_each_end():
    index = [0.02, 0.1, 0.4, 1.0]
    values = [1.0, 1.8, 3.0, 7.5]

    # last interval, fraction 0.5
    assert interpolate_1d(index, values, 0.7) == close(5.25)

    # slopes of the end intervals: 0.8 / 0.08 and 4.5 / 0.6
    assert interpolate_1d(index, values, 0.02 - 1e-6) == pytest.approx(1.0 - 10e-6, rel=1e-12)
    assert interpolate_1d(index, values, 1.0 + 1e-6) == pytest.approx(7.5 + 7.5e-6, rel=1e-12)


def test_one_dimensional_single_point_is_constant():
    assert interpolate_1d([0.5], [2.5], 0.0) == close(2.5)
    assert interpolate_1d([0.5], [2.5], 3.0) == close(2.5)


@pytest.mark.parametrize("index_1, index_2, values, message", [
    ([0.02, 0.4, 0.1, 1.0], INDEX_2, VALUES, "not strictly increasing"),
    (INDEX_1, [1.0, 5.0, 5.0, 60.0], VALUES, "not strictly increasing"),
    (INDEX_1, INDEX_2, VALUES[:3], "3 rows for 4"),
    (INDEX_1, INDEX_2, VALUES[:3] + [[10.21, 15.25, 37.0]], "3 values for 4"),
    (INDEX_1, INDEX_2, VALUES[:3] + [[10.21, 15.25, 37.0, 117.0, 120.0]], "5 values for 4"),
    (INDEX_1, INDEX_2, VALUES[:3] + [[10.21, math.nan, 37.0, 117.0]], "non-finite"),
    (INDEX_1, INDEX_2, VALUES[:3] + [[10.21, math.inf, 37.0, 117.0]], "non-finite"),
    ([0.02, 0.1, math.nan, 1.0], INDEX_2, VALUES, "non-finite"),
    (INDEX_1, INDEX_2, VALUES[:3] + [[10.21, "x", 37.0, 117.0]], "not a number"),
    ([], [], [], "empty"),
])
def test_garbled_table_raises(index_1, index_2, values, message):
    with pytest.raises(ValueError, match=message):
        interpolate(index_1, index_2, values, 0.3, 10.0)
    with pytest.raises(ValueError, match=message):
        check_table(index_1, index_2, values)


def test_garbled_query_or_1d_raises():
    with pytest.raises(ValueError, match="not finite"):
        lookup(math.nan, 10.0)
    with pytest.raises(ValueError, match="not finite"):
        lookup(0.3, math.inf)
    with pytest.raises(ValueError, match="3 values for 4"):
        interpolate_1d(INDEX_1, [1.0, 2.0, 3.0], 0.3)
    with pytest.raises(ValueError, match="not strictly increasing"):
        interpolate_1d([0.1, 0.02, 0.4, 1.0], [1.0, 2.0, 3.0, 4.0], 0.3)
    with pytest.raises(ValueError, match="empty"):
        interpolate_1d([], [], 0.3)


@pytest.mark.parametrize("index_1, index_2, values", [
    (INDEX_1, INDEX_2, VALUES[:3] + [[10.21, True, 37.0, 117.0]]),
    (INDEX_1, INDEX_2, VALUES[:3] + [[10.21, False, 37.0, 117.0]]),
    ([0.02, 0.1, 0.4, True], INDEX_2, VALUES),
    (INDEX_1, [True, 5.0, 20.0, 60.0], VALUES),
    (INDEX_1, INDEX_2, VALUES[:3] + [[10.21, "15.25", 37.0, 117.0]]),
    (["0.02", 0.1, 0.4, 1.0], INDEX_2, VALUES),
    (INDEX_1, INDEX_2, VALUES[:3] + [[10.21, None, 37.0, 117.0]]),
])
def test_boolean_or_string_is_no_number(index_1, index_2, values):
    with pytest.raises(ValueError, match="not a number"):
        check_table(index_1, index_2, values)


def test_boolean_in_1d_table_or_query_raises():
    with pytest.raises(ValueError, match="not a number"):
        check_table([0.1, 0.2], None, [1.0, True])
    with pytest.raises(ValueError, match="not a number"):
        lookup(True, 10.0)
    with pytest.raises(ValueError, match="not a number"):
        lookup(0.3, "10")


def test_integers_are_numbers():
    axis_1, axis_2, rows = check_table([1, 2], [3, 4], [[5, 6], [7, 8]])
    assert (axis_1, axis_2, rows) == ([1.0, 2.0], [3.0, 4.0], [[5.0, 6.0], [7.0, 8.0]])
    assert all(type(value) is float for value in axis_1 + axis_2 + rows[0] + rows[1])


@pytest.mark.parametrize("along_1, along_2, axis", [
    (2.5, 4.0, 1), (3.0, 3.5, 0), (2.5, 3.5, 1), (1.0, 3.5, 0), (2.5, 2.0, 1)])
def test_wider_miss_takes_the_axis_that_misses_more(along_1, along_2, axis):
    # corners 1 and 3 down the first axis and 1 and 5 across, so the edge means are 2 and 3;
    # misses of 0.5 and 1.0 in both orders, a tie, and misses below the means
    from bumtbf.table import wider_miss
    assert wider_miss([[1.0, 5.0], [3.0, 7.0]], 0, 0, along_1, along_2) == axis
