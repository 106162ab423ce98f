"""Magic parasitic extraction of one cell from a GDS into a SPICE netlist.

mode "cc": device + coupling/ground capacitance; mode "rc": also wire resistance
(``extract do resistance`` + ``extresist``).  Magic's port order differs from the
CDL, so benches must map pins by name with :func:`ports`.

Fails closed (ExtractError, one line naming the file): a missing or garbled GDS (obtick/gdsfile.py) or one
without the cell, no netlist from Magic, and a netlist that is not whole (:func:`netlist_problem`: one
.subckt of the cell, devices, its .ends), whether Magic wrote it in this run or the memo store held it.
"""
import re
from pathlib import Path

import jinja2

from . import gdsfile, kit, memo, rundir

MODES = ("rc", "cc")
CANONICAL = "canonical 2: capacitors sorted, 4 significant digits"   # in the memo key: what canonical() does
HANG_GUARD = 2 * 3600        # s, one Magic extraction: hang guard only, never a verdict

_TCL = jinja2.Template("""\
gds read {{ gds }}
load {{ cell }}
select top cell
{% if mode == "rc" %}extract do resistance
{% endif %}extract all
{% if mode == "rc" %}ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
{% endif %}ext2spice lvs
ext2spice cthresh 0
{% if mode == "rc" %}ext2spice extresist on
{% endif %}ext2spice -o {{ out }}
quit -noprompt
""")


class ExtractError(RuntimeError):
    pass


def magicrc() -> Path:
    p = kit.pdk_root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not p.exists():
        raise kit.KitError(f"kit magicrc missing: {p}")
    return p


def extract(cell: str, gds_path, out_dir, mode: str = "rc") -> Path:
    """Extract `cell` from `gds_path`; return out_dir/<cell>_<mode>.spice (one .subckt <cell>)."""
    if mode not in MODES:
        raise ExtractError(f"unknown extraction mode '{mode}' (known: {', '.join(MODES)})")
    gds = Path(gds_path).resolve()
    if not gds.is_file():
        raise ExtractError(f"GDS not found: {gds} (run 'obtick build {cell}' first)")
    try:
        names = set(gdsfile.cells(gds)["cells"])
    except gdsfile.GdsError as e:
        raise ExtractError(f"cannot extract {cell}: {e}") from None
    if cell not in names:
        raise ExtractError(f"cell '{cell}' is not in {gds.name}")
    magic = kit.tool("magic")
    rc = magicrc()
    work = Path(out_dir).resolve() / f"{cell}_{mode}.magic"     # .ext/.sim/.nodes land here
    out = work.parent / f"{cell}_{mode}.spice"
    # made once per GDS (obtick/memo.py): every stage simulates the same netlist
    k = memo.key("extract", cell, mode, memo.file_digest(gds), memo.file_digest(rc), memo.tool_identity(magic),
                 CANONICAL, code=False)
    with memo.lock("extract", k):
        run = rundir.fresh(work)           # nothing of an earlier extraction is read: a run folder of its own
        out.unlink(missing_ok=True)
        if memo.load_file("extract", k, ".spice", out):
            (work / "magic.log").write_text(f"netlist from build/memo/extract/{k}.spice (same GDS, cell, mode, "
                                            f"magicrc and magic)\n")
            bad = netlist_problem(out.read_text(errors="replace"), cell)
            if bad:
                raise ExtractError(f"stored netlist {memo.path('extract', k, '.spice')} of {cell} from "
                                   f"{gds.name}: {bad}; remove it to extract again")
            return out
        _magic(cell, gds, mode, magic, rc, work, out)
        rundir.written(run, out)
        memo.store_file("extract", k, ".spice", out)
    return out


def _magic(cell, gds, mode, magic, rc, work, out):
    (work / "extract.tcl").write_text(_TCL.render(gds=gds, cell=cell, mode=mode, out=out))
    # hang guard only (magic has no iteration count to bound; one cell extracts in seconds)
    p = kit.run_guarded([magic, "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"], HANG_GUARD, work,
                        cwd=work, capture_output=True, text=True)
    (work / "magic.log").write_text(p.stdout + p.stderr)
    if not out.exists():
        raise ExtractError(f"magic wrote no netlist for {cell} from {gds.name} (rc={p.returncode}); "
                           f"see {work / 'magic.log'}")
    bad = netlist_problem(out.read_text(errors="replace"), cell)
    if bad:
        raise ExtractError(f"magic's netlist {out} of {cell} from {gds.name}: {bad}; see {work / 'magic.log'}")
    out.write_text(canonical(out.read_text()))
    return out


def netlist_problem(text: str, cell: str):
    """None when `text` is one whole extracted netlist of `cell`: exactly one .subckt (it), a device line
    in it, and its .ends as the last statement; else what is wrong (one line)."""
    names = subckt_names(text)
    if names != [cell]:
        return f"expected one .subckt {cell}, found {', '.join(names) or 'none'}"
    lines = [l.strip() for l in joined(text) if l.strip() and not l.startswith("*")]
    at = next(k for k, l in enumerate(lines) if l.lower().startswith(".subckt"))
    ends = [k for k, l in enumerate(lines) if l.lower().split()[0] == ".ends"]
    if len(ends) != 1 or ends[0] < at:
        return f"{len(ends)} .ends lines after .subckt {cell}, expected 1 (the netlist is cut or garbled)"
    body = lines[at + 1:ends[0]]
    if not any(l[0] in "Xx" for l in body):
        return f"no devices extracted for {cell}"
    rest = [l for l in lines[ends[0] + 1:] if l.lower() != ".end"]
    if rest:
        return f"{len(rest)} line(s) after .ends {cell}: {rest[0][:60]}"
    return None


def canonical(text: str) -> str:
    """The netlist with its two-terminal capacitors in one order.  Magic writes the coupling capacitors
    between ports in an order and orientation that change from run to run (14 of obt_dm23_1's lines over
    three runs), and the order of a netlist's elements moves ngspice's results in the last digits.  Each
    `C<n> a b value` line gets its nodes sorted, the lines are sorted and renumbered in the places they
    held.  Magic also writes some values with a different fifth digit from run to run (its summation order
    follows memory addresses: under `setarch -R` and one environment the output repeats): obt_dm23_1
    0.302f / 0.30201f in 2 of 33 runs, obt_dm45_1 0.25432f / 0.25433f and 0.34321f / 0.34322f in 4
    variants over 16 runs, and a dynamic cell's quiet current moved 3 % with that one capacitor of
    obt_dm23_1.  So every capacitance is rounded to 4 significant digits (at most 0.05 %): values that
    differ in the fifth digit then agree, unless they lie on two sides of a rounding boundary."""
    lines = text.splitlines()
    at = [k for k, l in enumerate(lines) if re.match(r"^C\d+ \S+ \S+ \S+$", l)]
    caps = sorted((tuple(sorted(lines[k].split()[1:3])), _sig4(lines[k].split()[3])) for k in at)
    for n, (k, ((a, b), v)) in enumerate(zip(at, caps)):
        lines[k] = f"C{n} {a} {b} {v}"
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


def subckt_names(text: str) -> list:
    """The names of the .subckt lines of a netlist text, in order."""
    return [m.group(1) for m in re.finditer(r"^\.subckt\s+(\S+)", text, re.M | re.I)]


def ports(netlist_path, cell: str) -> list:
    """Port names of .subckt `cell` in the order Magic wrote them."""
    path = Path(netlist_path)
    if not path.is_file():
        raise ExtractError(f"netlist not found: {path}")
    lines = joined(path.read_text())
    for line in lines:
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == cell:
            return [t for t in tok[2:] if "=" not in t]
    raise ExtractError(f"{path.name}: no .subckt {cell}")


def joined(text: str) -> list:
    """Netlist lines (SPICE or CDL) with '+' continuations joined."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


def _sig4(value: str) -> str:
    """A SPICE capacitance ('0.30201f') rounded to 4 significant digits ('0.302f'); other text as it is."""
    m = re.match(r"^([-+0-9.eE]+)([a-zA-Z]*)$", value)
    if not m:
        return value
    try:
        v = float(m.group(1))
    except ValueError:
        return value
    return f"{v:.4g}{m.group(2)}"

