# CI run time

Run: `taskset -c 0,1 bash .ci/run` on 2026-12-19, 2 cores (0, 1), test stages 4 at a time (tools/ci_stages.py).  654 passed, 33 listed as unmet, 0 failed; total 2210 s (36.8 min) of the 3600 s budget, 4401 s of CPU in all.

clean clone of main 2e35b2a in a fresh folder, empty HOME, env -i, 2026-12-19 00:55-01:32 UTC; beside it, on other cores of the 8-core machine, one 2-job test stage (test_07_engine, cores 2-3, 200 s) and short schematic runs; 654 passed, 0 failed, 30 rows of unmet.toml (33 tests) listed.  Stage 07 regenerates every Liberty corner in full (three corners at once, two ngspice jobs each) and compares it with the committed file.

| stage | start s | end s | wall s | CPU s | nice | tests (passed + unmet) | result |
|---|---|---|---|---|---|---|---|
| build all cells from source | 0 | 7 | 7 | 10 | 0 | - | ok |
| 00 CI accounting: unmet list, markers, release | 2034 | 2078 | 44 | 14 | 10 | 25 | ok |
| 01 rule table, layer map, specification | 2130 | 2174 | 44 | 24 | 10 | 52 | ok |
| 02 layout geometry | 2011 | 2034 | 22 | 6 | 10 | 89 | ok |
| 03 kit DRC/LVS, abutment, XOR, LEF, damages | 1771 | 2210 | 439 | 396 | 10 | 119 | ok |
| 03 router pin access, every cell, four orientations | 1706 | 2011 | 305 | 205 | 10 | 21 | ok |
| 04 errors on bad input | 2078 | 2130 | 52 | 14 | 10 | 47 | ok |
| 05 extraction, divider measurements, targets | 7 | 1771 | 1764 | 259 | 10 | 41 | ok |
| 06 cell functions | 7 | 1706 | 1699 | 328 | 10 | 112 | ok |
| 07 Liberty and OpenSTA | 7 | 1453 | 1446 | 2486 | 0 | 60 | ok |
| 07 characterization engine: points alone, restarts, searches | 1453 | 1941 | 488 | 175 | 10 | 53 | ok |
| 08 OpenROAD block | 7 | 2159 | 2152 | 414 | 10 | 23 | ok |
| 09 synthesis mapping | 1941 | 2136 | 195 | 70 | 10 | 45 | ok |

The 15 slowest test phases (pytest `--durations`; a module fixture's time falls on the first test that uses it):

| s | phase | test |
|---|---|---|
| 1963 | setup | `tests/test_08_flow.py::test_flow_uses_real_liberty` |
| 1692 | setup | `tests/test_06_cells.py::test_function_runs_on_the_extracted_netlist[obt_div2_1]` |
| 1045 | setup | `tests/test_07_liberty.py::test_ci_regenerates_every_corner_in_full[typ]` |
| 375 | call | `tests/test_05_measure.py::test_fmax[typ]` |
| 281 | setup | `tests/test_03_pin_access.py::test_every_pin_has_router_access[obt_div2_1]` |
| 255 | call | `tests/test_05_measure.py::test_static_and_model_match[typ]` |
| 238 | call | `tests/test_05_measure.py::test_target[obt_dm23_1-chain]` |
| 194 | call | `tests/test_05_measure.py::test_static_and_model_match[slow]` |
| 169 | call | `tests/test_03_kit_checks.py::test_template_v2_mixed_widths_clean_in_kit_drc_and_lvs[False]` |
| 164 | call | `tests/test_08_flow.py::test_drc_check_catches_damage_in_the_top_cell_and_in_an_obtick_cell` |
| 160 | setup | `tests/test_03_kit_checks.py::test_every_delivered_cell_clean_in_kit_drc_and_lvs` |
| 157 | call | `tests/test_07_engine.py::test_a_run_that_stops_resumes_from_the_memo` |
| 143 | call | `tests/test_05_measure.py::test_keeper_removed_fails_static[1]` |
| 124 | call | `tests/test_07_liberty.py::test_opensta_agrees_with_ngspice[slow]` |
| 118 | call | `tests/test_07_liberty.py::test_opensta_agrees_with_ngspice[typ]` |
