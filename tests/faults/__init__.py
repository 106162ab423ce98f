"""DELIBERATE TEST BUGS: planted faults, applied by the tests to copies, never to the product.

Each module of this package holds code that damages a copy of something the product makes (a built cell's
layout, an extracted netlist, a LEF text, the block's routed CDL or GDS) so that a test can prove the check
that exists for that damage catches it; each function's docstring names what it damages and which check
must catch it.  The fixed fault patches (tests/cases/faults/*.patch) are applied to a copy of the checkout
by planted.py.  No product module (obtick/) holds fault code, and every module here and every patch starts
with the header below (both checked by tests/test_00_ci.py).

  layout.py   damaged copies of a built cell's layout (kit DRC and kit LVS must catch them)
  netlist.py  damaged copies of an extracted netlist (the function checks of tests/test_06_cells.py)
  keeper.py   keepers found and removed in a copy of an extracted netlist (the static test)
  lef.py      damaged copies of a LEF text (the router pin-access check of tests/test_03_pin_access.py)
  flow.py     damaged copies of the block's routed CDL and GDS (the block LVS and DRC of tests/test_08_flow.py)
  lvs.py      wrong copies of a cell's hand-written schematic: a device's W or L, two ports swapped (cell LVS)
  planted.py  the fixed fault patches applied to a copy of the checkout (`obtick check`)
"""
from pathlib import Path

HEADER = "DELIBERATE TEST BUG"          # the first line of every module here and of every fault patch
HERE = Path(__file__).resolve().parent
