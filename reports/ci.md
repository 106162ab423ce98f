# CI run time

Run: `taskset -c 0,1 bash .ci/run` on 2026-12-18, 2 cores (0, 1), test stages 4 at a time (tools/ci_stages.py).  645 passed, 31 listed as unmet, 0 failed; total 2143 s (35.7 min) of the 3600 s budget, 4269 s of CPU in all.

clean clone of main fceae1c in a fresh folder, empty HOME, env -i, 2026-12-18 21:05-21:41 UTC; nothing else ran on the machine apart from short file reads; 645 passed, 0 failed, 28 rows of unmet.toml (31 tests) listed.  Stage 07 regenerates every Liberty corner in full (three corners at once, two ngspice jobs each) and compares it with the committed file.

| stage | start s | end s | wall s | CPU s | nice | tests (passed + unmet) | result |
|---|---|---|---|---|---|---|---|
| build all cells from source | 0 | 15 | 15 | 28 | 0 | - | ok |
| 00 CI accounting: unmet list, markers, release | 1994 | 2039 | 44 | 14 | 10 | 25 | ok |
| 01 rule table, layer map, specification | 2039 | 2087 | 49 | 20 | 10 | 48 | ok |
| 02 layout geometry | 1975 | 1994 | 19 | 6 | 10 | 88 | ok |
| 03 kit DRC/LVS, abutment, XOR, LEF, damages | 1728 | 2142 | 414 | 377 | 10 | 119 | ok |
| 03 router pin access, every cell, four orientations | 1613 | 1975 | 362 | 232 | 10 | 21 | ok |
| 04 errors on bad input | 2014 | 2058 | 45 | 14 | 10 | 47 | ok |
| 05 extraction, divider measurements, targets | 15 | 1728 | 1714 | 257 | 10 | 41 | ok |
| 06 cell functions | 15 | 1613 | 1598 | 321 | 10 | 106 | ok |
| 07 Liberty and OpenSTA | 15 | 1321 | 1306 | 2308 | 0 | 60 | ok |
| 07 characterization engine: points alone, restarts, searches | 1321 | 1825 | 504 | 176 | 10 | 53 | ok |
| 08 OpenROAD block | 15 | 2108 | 2094 | 447 | 10 | 23 | ok |
| 09 synthesis mapping | 1825 | 2013 | 188 | 70 | 10 | 45 | ok |

The 15 slowest test phases (pytest `--durations`; a module fixture's time falls on the first test that uses it):

| s | phase | test |
|---|---|---|
| 1930 | setup | `tests/test_08_flow.py::test_flow_uses_real_liberty` |
| 1590 | setup | `tests/test_06_cells.py::test_function_runs_on_the_extracted_netlist[obt_div2_1]` |
| 950 | setup | `tests/test_07_liberty.py::test_ci_regenerates_every_corner_in_full[typ]` |
| 375 | call | `tests/test_05_measure.py::test_fmax[typ]` |
| 337 | setup | `tests/test_03_pin_access.py::test_every_pin_has_router_access[obt_div2_1]` |
| 259 | call | `tests/test_05_measure.py::test_target[obt_dm23_1-chain]` |
| 201 | call | `tests/test_05_measure.py::test_static_and_model_match[typ]` |
| 170 | setup | `tests/test_03_kit_checks.py::test_every_delivered_cell_clean_in_kit_drc_and_lvs` |
| 166 | call | `tests/test_07_engine.py::test_a_run_that_stops_resumes_from_the_memo` |
| 154 | call | `tests/test_05_measure.py::test_static_and_model_match[slow]` |
| 144 | call | `tests/test_03_kit_checks.py::test_template_v2_mixed_widths_clean_in_kit_drc_and_lvs[False]` |
| 138 | call | `tests/test_08_flow.py::test_drc_check_catches_damage_in_the_top_cell_and_in_an_obtick_cell` |
| 129 | call | `tests/test_05_measure.py::test_keeper_removed_fails_static[1]` |
| 115 | call | `tests/test_05_measure.py::test_keeper_removed_fails_static[0]` |
| 104 | call | `tests/test_05_measure.py::test_wrong_verilog_model_is_caught` |
