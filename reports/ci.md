# CI run time

Run: `taskset -c 0,1 bash .ci/run` on 2026-12-18, 2 cores (0, 1), test stages 4 at a time (tools/ci_stages.py).  557 passed, 16 listed as unmet, 0 failed; total 1640 s (27.3 min) of the 3600 s budget, 3259 s of CPU in all.

A clean clone of main 519c806 (git clone of the repository to a new folder) with an empty HOME and CI=true (env -i with PATH, PDK_ROOT, PYTHON_EXE and FLOW_HOME only), on cores 0 and 1 of the 8-core machine, 10:13-10:40 UTC.  Load: from 10:15 to 10:31 a separate pytest run of stage 08 (and the library build before it) ran on cores 4-7 of the same machine; nothing else.  The test stages run side by side (tools/ci_stages.py), stage 07 first at normal priority, the others at nice 10.  Stage 03 (kit DRC/LVS) now also runs the fixed fault cases of obtick check (six one-cell checks in copies of the checkout): 578 s and 527 s of CPU, against 427 s and 253 s on 5c86e0a.

| stage | start s | end s | wall s | CPU s | nice | tests (passed + unmet) | result |
|---|---|---|---|---|---|---|---|
| build all cells from source | 0 | 16 | 16 | 31 | 0 | - | ok |
| 00 CI accounting: unmet list, markers, release | 1449 | 1507 | 58 | 17 | 10 | 25 | ok |
| 01 rule table and layer map | 1507 | 1508 | 1 | 0 | 10 | 4 | ok |
| 02 layout geometry | 1422 | 1449 | 27 | 6 | 10 | 74 | ok |
| 03 kit DRC/LVS, abutment, XOR, LEF, damages | 1062 | 1640 | 578 | 527 | 10 | 107 | ok |
| 03 router pin access, every cell, four orientations | 953 | 1468 | 514 | 307 | 10 | 20 | ok |
| 04 errors on bad input | 1468 | 1519 | 51 | 17 | 10 | 44 | ok |
| 05 extraction, divider measurements, targets | 16 | 1062 | 1045 | 271 | 10 | 37 | ok |
| 06 cell functions | 16 | 953 | 937 | 323 | 10 | 90 | ok |
| 07 Liberty and OpenSTA | 16 | 570 | 554 | 972 | 0 | 54 | ok |
| 07 characterization engine: points alone, restarts, jobs | 570 | 1422 | 852 | 317 | 10 | 53 | ok |
| 08 OpenROAD block | 16 | 1409 | 1393 | 380 | 10 | 20 | ok |
| 09 synthesis mapping | 1409 | 1609 | 200 | 90 | 10 | 45 | ok |

The 15 slowest test phases (pytest `--durations`; a module fixture's time falls on the first test that uses it):

| s | phase | test |
|---|---|---|
| 1143 | setup | `tests/test_08_flow.py::test_flow_uses_real_liberty` |
| 931 | setup | `tests/test_06_cells.py::test_function_runs_on_the_extracted_netlist[obt_div2_1]` |
| 472 | setup | `tests/test_03_pin_access.py::test_every_pin_has_router_access[obt_div2_1]` |
| 285 | call | `tests/test_05_measure.py::test_target[obt_dm23_1-chain]` |
| 274 | setup | `tests/test_07_liberty.py::test_the_ci_sample_is_within_its_time_point_budget[typ]` |
| 240 | setup | `tests/test_03_kit_checks.py::test_every_delivered_cell_clean_in_kit_drc_and_lvs` |
| 218 | call | `tests/test_07_engine.py::test_a_run_that_stops_resumes_from_the_memo` |
| 210 | call | `tests/test_08_flow.py::test_drc_check_catches_damage_in_the_top_cell_and_in_an_obtick_cell` |
| 203 | setup | `tests/test_03_kit_checks.py::test_obtick_check_passes_the_clean_copy_first[obt_divbuf_4]` |
| 186 | call | `tests/test_05_measure.py::test_static_and_model_match[typ]` |
| 158 | call | `tests/test_07_engine.py::test_one_job_and_two_jobs_write_the_same_file` |
| 127 | call | `tests/test_07_engine.py::test_a_shared_arc_bench_is_one_task_for_any_jobs` |
| 115 | call | `tests/test_07_engine.py::test_a_restarted_point_matches_the_whole_bench[dm45]` |
| 113 | call | `tests/test_07_liberty.py::test_opensta_agrees_with_ngspice[typ]` |
| 108 | call | `tests/test_05_measure.py::test_static_and_model_match[slow]` |
