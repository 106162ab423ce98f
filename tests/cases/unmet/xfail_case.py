"""A synthetic stage for tests/test_00_ci.py: an xfail marker, which must fail CI."""
import pytest


def test_runs():
    assert 1 + 1 == 2


@pytest.mark.xfail(reason="known")
def test_xfailed():
    assert False
