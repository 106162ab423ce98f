"""Verilog behavioural models, one jinja2 template per cell family."""
from pathlib import Path

import jinja2

_env = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
                          keep_trailing_newline=True)


def render(cdef):
    return _env.get_template(cdef.verilog).render(name=cdef.name, doc=cdef.doc, **cdef.params)
