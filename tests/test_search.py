import pytest

from measure.search import SearchError, bisect


def test_rising_threshold_to_one_percent():
    found = bisect(lambda x: x >= 3.7, 0.0, 10.0, 0.01)
    assert abs(found - 3.7) <= 0.01 * 3.7


def test_falling_threshold():
    found = bisect(lambda x: x <= -2.5, 0.0, -8.0, 0.01)
    assert abs(found + 2.5) <= 0.01 * 2.5


def test_range_without_boundary_fails():
    with pytest.raises(SearchError):
        bisect(lambda x: x > 20, 0.0, 10.0, 0.01)
    with pytest.raises(SearchError):
        bisect(lambda x: True, 0.0, 10.0, 0.01)
