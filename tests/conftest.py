"""Shared fixtures: the library is built once per session, the kit checks run once.

The checkout's root is put first on sys.path, so that the tests import the planted faults as
`tests.faults` (tests/faults/: deliberate test bugs, never part of the product) however pytest is started."""
import concurrent.futures as cf
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from obtick import build as B  # noqa: E402
from obtick import cores  # noqa: E402


@pytest.fixture(scope="session")
def built():
    """{cell: (CellDef, gdstk cell, info)} for every cell, written to build/."""
    return B.build("all", progress=lambda m: None)


@pytest.fixture(scope="session")
def checked(built):
    from obtick import check
    return check.check("all", jobs=cores.jobs())


@pytest.fixture(scope="session")
def pool():
    with cf.ThreadPoolExecutor(cores.jobs()) as ex:
        yield ex
