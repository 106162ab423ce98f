"""Read an ngspice binary raw file (one real plot) into {vector name: numpy array}."""
from pathlib import Path

import numpy as np


def read(path) -> dict:
    data = Path(path).read_bytes()
    pos = data.index(b"Binary:\n")
    head = data[:pos].decode("latin-1").splitlines()
    nvar = npts = None
    names, in_vars = [], False
    for line in head:
        if line.startswith("No. Variables:"):
            nvar = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npts = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise ValueError(f"{path}: complex raw files are not supported")
        elif line.startswith("Variables:"):
            in_vars = True
        elif in_vars and line.strip():
            names.append(line.split()[1].lower())
    if nvar is None or npts is None or len(names) != nvar:
        raise ValueError(f"{path}: malformed raw header")
    if npts < 1 or len(data) - pos - 8 < nvar * npts * 8:
        raise ValueError(f"{path}: {npts} points of {nvar} vectors stated, {max(len(data) - pos - 8, 0)} bytes of "
                         f"the {nvar * npts * 8} they need (cut short)")
    arr = np.frombuffer(data, dtype="<f8", count=nvar * npts, offset=pos + 8).reshape(npts, nvar)
    return {n: arr[:, k].copy() for k, n in enumerate(names)}
