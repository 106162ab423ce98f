# CI run time

Run: `taskset -c 0,1 bash .ci/run` on 2026-12-18, 2 cores (0, 1), test stages 4 at a time (tools/ci_stages.py).  593 passed, 17 listed as unmet, 0 failed; total 1292 s (21.5 min) of the 3600 s budget, 2567 s of CPU in all.

clean clone of main e5dfc65 in a fresh folder, empty HOME, env -i, 2026-12-18 14:11-14:33 UTC; nothing else was started on the machine during the run (load average 0.9 at its start); 593 passed, 0 failed, 16 rows of unmet.toml (17 tests) listed

| stage | start s | end s | wall s | CPU s | nice | tests (passed + unmet) | result |
|---|---|---|---|---|---|---|---|
| build all cells from source | 0 | 14 | 14 | 26 | 0 | - | ok |
| 00 CI accounting: unmet list, markers, release | 1148 | 1188 | 40 | 13 | 10 | 25 | ok |
| 01 rule table and layer map | 1188 | 1190 | 2 | 0 | 10 | 4 | ok |
| 02 layout geometry | 1144 | 1162 | 18 | 5 | 10 | 88 | ok |
| 03 kit DRC/LVS, abutment, XOR, LEF, damages | 896 | 1291 | 396 | 370 | 10 | 118 | ok |
| 03 router pin access, every cell, four orientations | 787 | 1144 | 357 | 228 | 10 | 21 | ok |
| 04 errors on bad input | 1162 | 1207 | 45 | 13 | 10 | 44 | ok |
| 05 extraction, divider measurements, targets | 14 | 895 | 882 | 216 | 10 | 37 | ok |
| 06 cell functions | 14 | 787 | 774 | 270 | 10 | 97 | ok |
| 07 Liberty and OpenSTA | 14 | 480 | 466 | 802 | 0 | 55 | ok |
| 07 characterization engine: points alone, restarts, jobs | 480 | 1148 | 668 | 248 | 10 | 54 | ok |
| 08 OpenROAD block | 14 | 1111 | 1097 | 305 | 10 | 22 | ok |
| 09 synthesis mapping | 1111 | 1270 | 160 | 69 | 10 | 45 | ok |

The 15 slowest test phases (pytest `--durations`; a module fixture's time falls on the first test that uses it):

| s | phase | test |
|---|---|---|
| 955 | setup | `tests/test_08_flow.py::test_flow_uses_real_liberty` |
| 769 | setup | `tests/test_06_cells.py::test_function_runs_on_the_extracted_netlist[obt_div2_1]` |
| 326 | setup | `tests/test_03_pin_access.py::test_every_pin_has_router_access[obt_div2_1]` |
| 243 | setup | `tests/test_07_liberty.py::test_the_ci_sample_is_within_its_time_point_budget[typ]` |
| 238 | call | `tests/test_05_measure.py::test_target[obt_dm23_1-chain]` |
| 160 | call | `tests/test_05_measure.py::test_static_and_model_match[typ]` |
| 156 | setup | `tests/test_03_kit_checks.py::test_every_delivered_cell_clean_in_kit_drc_and_lvs` |
| 149 | call | `tests/test_07_engine.py::test_a_run_that_stops_resumes_from_the_memo` |
| 139 | call | `tests/test_03_kit_checks.py::test_template_v2_mixed_widths_clean_in_kit_drc_and_lvs[False]` |
| 135 | call | `tests/test_07_engine.py::test_one_job_and_two_jobs_write_the_same_file` |
| 114 | call | `tests/test_08_flow.py::test_drc_check_catches_damage_in_the_top_cell_and_in_an_obtick_cell` |
| 97 | call | `tests/test_07_engine.py::test_a_shared_arc_bench_is_one_task_for_any_jobs` |
| 92 | call | `tests/test_05_measure.py::test_static_and_model_match[slow]` |
| 88 | call | `tests/test_07_engine.py::test_a_restarted_point_matches_the_whole_bench[dm45]` |
| 79 | call | `tests/test_07_liberty.py::test_one_arc_per_cell_resimulated_within_10_percent` |
