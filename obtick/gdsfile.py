"""A GDS file read record by record before any check runs on it: a missing, truncated or garbled file is
one GdsError line naming the file and what is wrong, never a tool run on half a layout.

GDSII is a stream of records (2-byte length including the 4-byte head, 1-byte record type, 1-byte data
type).  A file is whole when its records fill it exactly, it starts with HEADER and BGNLIB, every BGNSTR
has its STRNAME and ENDSTR, every SREF/AREF names a structure of the file, and ENDLIB is its last record
(followed by nothing but zero padding).  Quiet: gdstk and KLayout print their own messages to stderr.
"""
import struct
from pathlib import Path

HEADER, BGNLIB, ENDLIB, BGNSTR, STRNAME, ENDSTR, SNAME = 0x00, 0x01, 0x04, 0x05, 0x06, 0x07, 0x12
LAST_TYPE = 0x3B                  # the highest record type of the GDSII stream format (release 7)


class GdsError(RuntimeError):
    """A GDS that is missing, truncated or garbled (message: one line naming the file)."""


def cells(path) -> dict:
    """{"cells": [structure names, in file order], "top": [those no other structure references]} of a
    whole GDS file; GdsError when the file is missing, empty, truncated or not GDSII."""
    path = Path(path)
    if not path.is_file():
        raise GdsError(f"GDS {path} not found")
    data = path.read_bytes()
    size = len(data)

    def bad(why):
        return GdsError(f"GDS {path} is truncated or garbled ({size} bytes): {why}")

    if size == 0:
        raise GdsError(f"GDS {path} is empty (0 bytes)")
    names, refs, at, k, in_str, ended = [], set(), 0, 0, False, False
    while at < size:
        if ended:
            if any(data[at:]):
                raise bad(f"data after ENDLIB at byte {at}")
            break
        if at + 4 > size:
            raise bad(f"the file ends inside the head of record {k} at byte {at}")
        n, rtype = struct.unpack_from(">HB", data, at)
        if n < 4 or n % 2 or at + n > size:
            raise bad(f"record {k} at byte {at} says {n} bytes, {size - at} left")
        if rtype > LAST_TYPE:
            raise bad(f"record {k} at byte {at} has no GDSII type ({rtype:#04x})")
        if k == 0 and rtype != HEADER or k == 1 and rtype != BGNLIB:
            raise bad(f"record {k} is type {rtype:#04x}, not {'HEADER' if k == 0 else 'BGNLIB'}")
        body = data[at + 4:at + n]
        if rtype == BGNSTR:
            if in_str:
                raise bad(f"BGNSTR at byte {at} inside a structure")
            in_str, name = True, None
        elif rtype == STRNAME:
            name = body.rstrip(b"\0").decode("ascii", "replace")
            names.append(name)
        elif rtype == ENDSTR:
            if not in_str:
                raise bad(f"ENDSTR at byte {at} outside a structure")
            in_str = False
        elif rtype == SNAME:
            refs.add(body.rstrip(b"\0").decode("ascii", "replace"))
        elif rtype == ENDLIB:
            if in_str:
                raise bad(f"ENDLIB at byte {at} inside a structure")
            ended = True
        at += n
        k += 1
    if not ended:
        raise bad("no ENDLIB record (the file ends early)")
    missing = sorted(refs - set(names))
    if missing:
        raise bad(f"references structures it does not hold: {', '.join(missing[:5])}")
    return {"cells": names, "top": [c for c in names if c not in refs]}


def require(path, cell, what="check") -> list:
    """The structure names of a whole GDS that holds `cell`; GdsError (one line naming the file, the cell
    and `what` needed it) otherwise."""
    names = cells(path)["cells"]
    if cell not in names:
        raise GdsError(f"GDS {path} holds no cell {cell} (the {what} needs it; it holds "
                       f"{', '.join(names[:6]) or 'none'}{' ...' if len(names) > 6 else ''})")
    return names
