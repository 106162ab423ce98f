"""A synthetic stage for tests/test_00_ci.py: a skip marker, which must fail CI."""
import pytest


def test_runs():
    assert 1 + 1 == 2


@pytest.mark.skip(reason="not ready")
def test_skipped():
    assert False
