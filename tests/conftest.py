"""Shared fixtures: the library is built once per session, the kit checks run once."""
import concurrent.futures as cf
from pathlib import Path

import pytest

from obtick import build as B
from obtick import cores

ROOT = Path(__file__).resolve().parent.parent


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
