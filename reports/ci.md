# CI run time

Run: `taskset -c 0,1 bash .ci/run` on 2026-12-18, 2 cores (0, 1), test stages 4 at a time (tools/ci_stages.py).  532 passed, 14 listed as unmet, 0 failed; total 2154 s (35.9 min) of the 3600 s budget, 4297 s of CPU in all.

A clean clone of main 5c86e0a (git clone of the repository to a new folder) with an empty HOME and CI=true (env -i with PATH, PDK_ROOT, PYTHON_EXE and FLOW_HOME only), on cores 0 and 1 of the 8-core machine, 05:21-05:58 UTC; no other simulation ran on the machine during the run.  The test stages run side by side (tools/ci_stages.py), stage 07 first at normal priority, the others at nice 10.  Stage 07 (the CI sample of every corner against the files the seeded searches wrote, and the pending cells' constraint searches with their edge proof) took 840 s and 1325 s of CPU; the engine stage (51 tests: now also the search on made-up verdicts, the merge of a --cells run, a run stopped midway and resumed, a shared arc bench for 1 and 2 jobs) 1185 s and 423 s of CPU.

| stage | start s | end s | wall s | CPU s | nice | tests (passed + unmet) | result |
|---|---|---|---|---|---|---|---|
| build all cells from source | 0 | 28 | 28 | 53 | 0 | - | ok |
| 00 CI accounting: unmet list, markers, release | 2070 | 2116 | 46 | 22 | 10 | 25 | ok |
| 01 rule table and layer map | 2140 | 2141 | 1 | 1 | 10 | 4 | ok |
| 02 layout geometry | 2053 | 2070 | 17 | 9 | 10 | 74 | ok |
| 03 kit DRC/LVS, abutment, XOR, LEF, damages | 1502 | 1929 | 427 | 253 | 10 | 82 | ok |
| 03 router pin access, every cell, four orientations | 1363 | 2140 | 777 | 505 | 10 | 20 | ok |
| 04 errors on bad input | 2116 | 2152 | 36 | 19 | 10 | 44 | ok |
| 05 extraction, divider measurements, targets | 28 | 1502 | 1474 | 387 | 10 | 37 | ok |
| 06 cell functions | 28 | 1363 | 1335 | 476 | 10 | 90 | ok |
| 07 Liberty and OpenSTA | 28 | 868 | 840 | 1325 | 0 | 54 | ok |
| 07 characterization engine: points alone, restarts, jobs | 868 | 2053 | 1185 | 423 | 10 | 51 | ok |
| 08 OpenROAD block | 28 | 2154 | 2126 | 715 | 10 | 20 | ok |
| 09 synthesis mapping | 1929 | 2151 | 222 | 111 | 10 | 45 | ok |

The 15 slowest test phases (pytest `--durations`; a module fixture's time falls on the first test that uses it):

| s | phase | test |
|---|---|---|
| 1911 | setup | `tests/test_08_flow.py::test_flow_uses_real_liberty` |
| 1332 | setup | `tests/test_06_cells.py::test_function_runs_on_the_extracted_netlist[obt_div2_1]` |
| 746 | setup | `tests/test_03_pin_access.py::test_every_pin_has_router_access[obt_div2_1]` |
| 495 | setup | `tests/test_07_liberty.py::test_the_ci_sample_is_within_its_time_point_budget[typ]` |
| 412 | call | `tests/test_05_measure.py::test_target[obt_dm23_1-chain]` |
| 271 | call | `tests/test_07_engine.py::test_a_run_that_stops_resumes_from_the_memo` |
| 267 | setup | `tests/test_03_kit_checks.py::test_every_delivered_cell_clean_in_kit_drc_and_lvs` |
| 237 | call | `tests/test_05_measure.py::test_static_and_model_match[typ]` |
| 234 | call | `tests/test_07_engine.py::test_one_job_and_two_jobs_write_the_same_file` |
| 167 | call | `tests/test_08_flow.py::test_drc_check_catches_damage_in_the_top_cell_and_in_an_obtick_cell` |
| 167 | call | `tests/test_07_engine.py::test_a_restarted_point_matches_the_whole_bench[dm45]` |
| 161 | call | `tests/test_07_engine.py::test_a_shared_arc_bench_is_one_task_for_any_jobs` |
| 143 | call | `tests/test_05_measure.py::test_static_and_model_match[slow]` |
| 127 | call | `tests/test_07_liberty.py::test_opensta_agrees_with_ngspice[typ]` |
| 115 | call | `tests/test_07_engine.py::test_a_restarted_point_matches_the_whole_bench[dm23]` |

## Earlier: main 7742454, before the seeded searches

The same command on a clean clone of main 7742454 with an empty HOME, 2026-12-18 (night): green, 494 passed and 15 listed as unmet, 2081 s (4123 s of CPU); stage 07 Liberty 839 s wall and 1423 s of CPU (the CI sample then re-simulated the committed files of the bisection engine), the engine stage 817 s and 303 s of CPU (22 tests).

## Earlier: the same stages before the characterization engine was rebuilt

The same command on clean clones, nothing else running, 2026-12-17: main 1f6cad5 took 2910 s (5797 s of CPU;
stage 07 2089 s wall, 3388 s CPU, one ngspice session per corner with many instances per deck), main ca6d947
2439 s (4860 s of CPU), main 0f27e99 2579 s (5091 s of CPU): 467-468 tests passed and 16-17 were listed as
unmet.  The machine's speed moved those runs by about 20 %.

## Before: main 7e73f24, stages one after another

Run: `taskset -c 0,1 bash .ci/run` on a clean clone of main 7e73f24 with an empty HOME, 2026-12-17, with
`--durations=0` added to each stage's pytest call (the only change).  Pools were sized by `os.cpu_count()`
(8 on this machine), every view was made again by each stage, and the stages ran one after another.
All 431 tests passed or were listed as unmet (415 + 16); the run failed its 3600 s budget.

| stage | wall s | result | slowest test phase (s) |
|---|---|---|---|
| build all cells from source | 43 | ok: rc=0 |  |
| 00 CI accounting: unmet list, markers, release | 57 | ok: 17 passed in 55.99s | 45 call `test_release_is_cut_when_the_list_is_empty` |
| 01 rule table and layer map | 1 | ok: 4 passed in 0.07s | 0 call `test_layer_map_matches_kit_lyp` |
| 02 layout geometry | 215 | ok: 73 passed in 213.61s (0:03:33) | 65 setup `test_template[obt_div2_1]` |
| 03 kit DRC/LVS, abutment, XOR, LEF, damages | 383 | ok: 82 passed in 382.25s (0:06:22) | 269 setup `test_every_delivered_cell_clean_in_kit_drc_and_lvs` |
| 03 router pin access, every cell, four orientations | 359 | ok: 20 passed in 357.66s (0:05:57) | 334 setup `test_every_pin_has_router_access[obt_div2_1]` |
| 04 errors on bad input | 12 | ok: 7 passed in 10.87s | 6 call `test_gds_write_failure_keeps_what_was_built` |
| 05 extraction, divider measurements, targets | 681 | ok: 19 passed, 12 unmet in 679.72s (0:11:19) | 229 call `test_target[obt_dm23_1-chain]` |
| 06 cell functions | 366 | ok: 90 passed in 364.94s (0:06:04) | 364 setup `test_function_runs_on_the_extracted_netlist[obt_div2_1]` |
| 07 Liberty and OpenSTA | 2193 | ok: 38 passed, 4 unmet in 2191.94s (0:36:31) | 1979 setup `test_committed_equals_regenerated_sample[typ]` |
| 08 OpenROAD block | 299 | ok: 20 passed in 298.78s (0:04:58) | 228 setup `test_flow_uses_real_liberty` |
| 09 synthesis mapping | 82 | ok: 45 passed in 81.32s (0:01:21) | 9 call `test_benchmark[ripple_16-typ]` |
| total | 4690 | FAIL: over the 3600 s budget | |

The issue that asked for this measured the same commit at 6618 s on 2 cores, with other work on the machine's
other cores; this run had two other CI runs beside it on other cores.
