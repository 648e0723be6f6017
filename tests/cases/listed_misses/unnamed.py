import pytest
from pytest import mark


@pytest.mark.xfail(strict=True, reason="listed miss: no exception named")
def test_without_raises():
    assert 2 <= 1


@mark.xfail(raises=AssertionError, reason="listed miss: not strict")
def test_not_strict():
    assert 2 <= 1


@pytest.mark.parametrize("value", [pytest.param(2, marks=pytest.mark.xfail(strict=True))])
def test_parameter_without_raises(value):
    assert value == 1


@pytest.mark.xfail
def test_bare_mark():
    assert 2 <= 1
