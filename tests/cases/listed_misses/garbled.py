import pytest


@pytest.mark.xfail(strict=True, raises=AssertionError
def test_cut_short(:
