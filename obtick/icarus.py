"""Run the cells' Verilog models (build/<cell>.v, or the kit's Verilog for the reference)
in Icarus on the same clock edges as an ngspice run and return the sampled output.

The testbench is compiled once per chain and per work directory; the stimulus is a
text file (times in ps), so one compile serves every run of a bench.
"""
import subprocess
from pathlib import Path

import jinja2

from . import kit
from .benches import dut

_env = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent / "benches" / "templates"),
                          undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


class IcarusError(RuntimeError):
    pass


def compile_tb(stages, work) -> Path:
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    wiring = dut.wire(stages)
    ctl = dut.controls(wiring)
    nets = sorted({n for m in wiring for n in m.values()} - {"clk", "vdd", "vss", "rst_b", "rst"} - set(ctl))
    st = [{"cell": s.cell, "conns": sorted(m.items())} for s, m in zip(stages, wiring)]
    tb = work / "tb.v"
    tb.write_text(_env.get_template("tb.v.j2").render(
        title="+".join(s.cell for s in stages), nets=nets, controls=ctl, stages=st))
    files = []
    for s in stages:
        for f in s.verilog:
            if not Path(f).exists():
                raise IcarusError(f"Verilog model missing: {f} (run 'obtick build {s.cell}')")
            if f not in files:
                files.append(f)
    exe = work / "tb.vvp"
    p = subprocess.run([kit.tool("iverilog"), "-gspecify", "-o", str(exe), str(tb), *map(str, files)],
                       cwd=work, capture_output=True, text=True)
    if p.returncode != 0:
        first = (p.stderr or p.stdout).strip().splitlines()[:1]
        raise IcarusError(f"iverilog failed in {work}: {first[0] if first else p.returncode}")
    return exe


def run(exe, work, clock_edges, samples, reset=None, controls=None) -> list:
    """clock_edges [(t s, 0|1)], samples [t s], reset release time or None,
    controls {node: [(t s, 0|1)]} (every control node of the bench, in dut.controls order;
    each starts at 0 unless its list says otherwise at t=0) -> ['0'|'1'|'x', ...]."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    ev = [(round(t * 1e12), 0, v) for t, v in clock_edges]
    for k, node in enumerate(sorted(controls or {})):
        ev += [(round(t * 1e12), 3 + k, v) for t, v in controls[node]]
    ev += [(0, 1, 0), (round(reset * 1e12), 1, 1)] if reset is not None else [(0, 1, 1)]
    ev += [(round(t * 1e12), 2, 0) for t in samples]
    ev.sort(key=lambda e: (e[0], e[1] != 1, e[1]))
    (work / "stim.txt").write_text("".join(f"{t} {c} {v}\n" for t, c, v in ev))
    p = subprocess.run([kit.tool("vvp"), "-n", str(exe)], cwd=work, capture_output=True, text=True)
    if p.returncode != 0:
        raise IcarusError(f"vvp failed in {work}: rc={p.returncode}")
    out = [l.split()[2] for l in p.stdout.splitlines() if l.startswith("S ")]
    if len(out) != len(samples):
        raise IcarusError(f"Icarus printed {len(out)} samples, expected {len(samples)} ({work})")
    return out
