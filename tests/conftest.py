"""Shared fixtures: the library is built once per session, the kit checks run once."""
import concurrent.futures as cf
import os
from pathlib import Path

import pytest

from obtick import build as B

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def built():
    """{cell: (CellDef, gdstk cell, info)} for every cell, written to build/."""
    return B.build("all", progress=lambda m: None)


@pytest.fixture(scope="session")
def checked(built):
    from obtick import check
    return check.check("all", jobs=max(2, os.cpu_count() or 2))


@pytest.fixture(scope="session")
def pool():
    with cf.ThreadPoolExecutor(max(2, min(4, os.cpu_count() or 2))) as ex:
        yield ex
