import pytest


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss: the figure is over its bar")
def test_figure_within_its_bar():
    assert 2 <= 1


@pytest.mark.parametrize("value", [1, pytest.param(2, marks=pytest.mark.xfail(strict=True, raises=AssertionError,
                                                                              reason="listed miss: two"))])
def test_values(value):
    assert value == 1
