# CI run time

Run: `taskset -c 0,1 bash .ci/run` on 2026-12-18, 2 cores (0, 1), test stages 4 at a time (tools/ci_stages.py).  494 passed, 15 listed as unmet, 0 failed; total 2081 s (34.7 min) of the 3600 s budget, 4123 s of CPU in all.

A clean clone of main 7742454 with an empty HOME and CI=true, on cores 0 and 1 of the 8-core machine; other work on cores 2-7 was light (no simulation) during the run.  The test stages run side by side (tools/ci_stages.py), stage 07 first at normal priority, the others at nice 10.  Stage 07 (the CI sample of every corner and the pending cells' constraint searches) took 839 s and 1423 s of CPU with the rebuilt characterization engine (every point alone, saved states; obtick/charlib/char.py), against 2089 s and 3388 s of CPU before; the new stage 07 engine tests took 303 s of CPU.

| stage | start s | end s | wall s | CPU s | nice | tests (passed + unmet) | result |
|---|---|---|---|---|---|---|---|
| build all cells from source | 0 | 23 | 23 | 44 | 0 | - | ok |
| 00 CI accounting: unmet list, markers, release | 1951 | 2003 | 52 | 20 | 10 | 25 | ok |
| 01 rule table and layer map | 2002 | 2003 | 2 | 1 | 10 | 4 | ok |
| 02 layout geometry | 1930 | 1952 | 22 | 8 | 10 | 74 | ok |
| 03 kit DRC/LVS, abutment, XOR, LEF, damages | 1541 | 1950 | 409 | 251 | 10 | 82 | ok |
| 03 router pin access, every cell, four orientations | 1423 | 2080 | 658 | 474 | 10 | 20 | ok |
| 04 errors on bad input | 1952 | 2001 | 50 | 19 | 10 | 44 | ok |
| 05 extraction, divider measurements, targets | 23 | 1541 | 1518 | 375 | 10 | 37 | ok |
| 06 cell functions | 23 | 1423 | 1400 | 460 | 10 | 90 | ok |
| 07 Liberty and OpenSTA | 23 | 862 | 839 | 1423 | 0 | 46 | ok |
| 07 characterization engine: points alone, restarts, jobs | 862 | 1678 | 817 | 303 | 10 | 22 | ok |
| 08 OpenROAD block | 23 | 2052 | 2029 | 651 | 10 | 20 | ok |
| 09 synthesis mapping | 1678 | 1930 | 252 | 93 | 10 | 45 | ok |

The 15 slowest test phases (pytest `--durations`; a module fixture's time falls on the first test that uses it):

| s | phase | test |
|---|---|---|
| 1851 | setup | `tests/test_08_flow.py::test_flow_uses_real_liberty` |
| 1395 | setup | `tests/test_06_cells.py::test_function_runs_on_the_extracted_netlist[obt_div2_1]` |
| 642 | setup | `tests/test_03_pin_access.py::test_every_pin_has_router_access[obt_div2_1]` |
| 509 | setup | `tests/test_07_liberty.py::test_the_ci_sample_is_within_its_time_point_budget[typ]` |
| 411 | call | `tests/test_05_measure.py::test_target[obt_dm23_1-chain]` |
| 272 | call | `tests/test_07_engine.py::test_one_job_and_two_jobs_write_the_same_file` |
| 255 | setup | `tests/test_03_kit_checks.py::test_every_delivered_cell_clean_in_kit_drc_and_lvs` |
| 230 | call | `tests/test_05_measure.py::test_static_and_model_match[typ]` |
| 186 | call | `tests/test_07_engine.py::test_a_restarted_point_matches_the_whole_bench[dm45]` |
| 160 | call | `tests/test_07_engine.py::test_a_restarted_point_matches_the_whole_bench[dm23]` |
| 155 | call | `tests/test_05_measure.py::test_static_and_model_match[slow]` |
| 133 | call | `tests/test_08_flow.py::test_drc_check_catches_damage_in_the_top_cell_and_in_an_obtick_cell` |
| 125 | call | `tests/test_07_liberty.py::test_opensta_agrees_with_ngspice[typ]` |
| 123 | call | `tests/test_05_measure.py::test_fmax[typ]` |
| 116 | setup | `tests/test_03_kit_checks.py::test_drc_items_are_attributed_to_the_cell_they_lie_in` |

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
