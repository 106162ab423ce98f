"""Render bench decks (jinja2 templates in benches/templates) for a chain of stages."""
from pathlib import Path

import jinja2

from .. import kitref, spice
from . import dut, stimulus

_env = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
                          undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
SUPPLY = {"VDD": "vdd", "VSS": "vss"}
OPTIONS = spice.OPTION_LADDER[0]       # see spice.py


def _stages(stages):
    out = []
    for st, m in zip(stages, dut.wire(stages)):
        nodes = []
        for p in st.ports:
            if p in SUPPLY:
                nodes.append(SUPPLY[p])
            elif p in m:
                nodes.append(m[p])
            else:
                nodes.append(f"x_{st.cell}_{p}".lower())     # a port the bench does not use
        out.append({"cell": st.cell, "nodes": nodes})
    return out


def kit_include(work: Path) -> Path:
    Path(work).mkdir(parents=True, exist_ok=True)
    p = Path(work) / "kitcells.spice"
    p.write_text(kitref.kit_subckts([kitref.CLOCK_BUFFER, kitref.LOAD]))
    return p


def _common(stages, corner, work, title, options=OPTIONS):
    wiring = dut.wire(stages)
    inc = [kit_include(work)] + sorted({st.netlist for st in stages}, key=str)
    reset = stimulus.RESET_RELEASE if (dut.uses(wiring, "rst_b") or dut.uses(wiring, "rst")) else None
    return dict(title=title, corner=corner, includes=inc, stages=_stages(stages), reset=reset,
                buffer=kitref.CLOCK_BUFFER, load=kitref.LOAD, edge=stimulus.SOURCE_EDGE,
                data=spice.DATA, options=options, threads=spice.THREADS)


def vectors(stages):
    inner = [f"v(n{k})" for k in range(1, len(stages))]
    return ["v(clk)", *inner, "v(qout)", "i(vddd)"]


def tran(stages, corner, clock, work, title, tstep, tmax, controls=None, cload=0.0,
         options=OPTIONS, loads=1, probe=False) -> str:
    """Transient deck; `clock` is a stimulus.Digital, Sine, ACSine or DCHold.
    controls: {bench node: stimulus.Digital} driving the 'ctl' pins (PWL, SOURCE_EDGE ramps,
    straight into the pins); cload: extra capacitance on the output (F) beside the kit load;
    options: the first entry of a spice.LADDERS ladder; loads: how many kit LOAD inputs
    load the output (1 in every bench but the loaded fclk,max); probe: a 0 V source between the kit
    clock buffer and the cell's clock pin, its current written as i(vcin) (a PWL clock only)."""
    wiring = dut.wire(stages)
    want = set(dut.controls(wiring))
    if want != set(controls or {}):
        raise ValueError(f"control waveforms for {sorted(controls or {})}, the bench has {sorted(want)}")
    ctl = [{"node": n, "points": controls[n].pwl(corner.vdd)} for n in sorted(want)]
    if isinstance(clock, stimulus.Digital):
        ck = {"kind": "pwl", "points": clock.pwl(corner.vdd)}
    elif isinstance(clock, stimulus.ACSine):
        ck = {"kind": "ac", "amp": clock.amp, "freq": clock.freq, "rs": clock.RS, "cc": clock.CC}
    elif isinstance(clock, stimulus.Sine):
        ck = {"kind": "sine", "bias": clock.bias, "amp": clock.amp, "freq": clock.freq}
    else:
        ck = {"kind": "hold", "bias": clock.bias, "ramp": clock.RAMP}
    if probe and ck["kind"] != "pwl":
        raise ValueError("the input-current probe needs the PWL clock through the kit buffer")
    return _env.get_template("tran.cir.j2").render(
        clock=ck, tstep=tstep, tstop=clock.stop, tmax=tmax, vectors=vectors(stages) + (["i(vcin)"] if probe else []),
        controls=ctl, cload=cload, loads=loads, probe=probe,
        **_common(stages, corner, work, title, options))


def dc(stages, corner, work, title, lo, hi, step, extra=()) -> str:
    return _env.get_template("dc.cir.j2").render(
        lo=lo, hi=hi, step=step, vectors=["v(clk)", "v(qout)", "i(vddd)", *extra],
        **_common(stages, corner, work, title))
