"""The specification (spec/obtick.toml): every target, limit and tolerance, read from that one file.

`get("block.clock_period_ns")` gives one value; a missing key or an unreadable file is one error naming
it.  $OBTICK_SPEC names another file (tests judge a changed copy with it); the modules that judge read
their values from here when imported."""
import os
import tomllib
from functools import lru_cache
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PATH = ROOT / "spec" / "obtick.toml"


class SpecError(ValueError):
    pass


def path() -> Path:
    return Path(os.environ.get("OBTICK_SPEC") or PATH)


@lru_cache(maxsize=None)
def _load(p: str) -> dict:
    try:
        with open(p, "rb") as f:
            return tomllib.load(f)
    except FileNotFoundError:
        raise SpecError(f"the specification {p} does not exist") from None
    except tomllib.TOMLDecodeError as e:
        raise SpecError(f"the specification {p} does not parse: {e}") from None


def data() -> dict:
    return _load(str(path()))


def get(key: str):
    """The value at a dotted key ('targets.corner'); SpecError naming the key when it is not there."""
    node = data()
    for part in key.split("."):
        if not isinstance(node, dict) or part not in node:
            raise SpecError(f"the specification {path().name} has no '{key}'")
        node = node[part]
    return node
