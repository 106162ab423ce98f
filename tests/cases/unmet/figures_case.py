"""A synthetic stage for tests/test_00_ci.py (copied there as tests/test_figures.py): one figure
met, one unmet, one test broken by something other than its figure."""


def test_met():
    assert 2.0 >= 1.5, "speed: 2.00x the reference, target >= 1.5x"


def test_unmet():
    assert 0.94 >= 1.5, "speed: 0.94x the reference, target >= 1.5x"


def test_broken():
    raise RuntimeError("the bench did not run")
