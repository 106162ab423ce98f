# CI run time

Run: `taskset -c 2,3 bash .ci/run` on 2026-12-17, 2 cores (2, 3), test stages 4 at a time (tools/ci_stages.py).  463 passed, 16 listed as unmet, 2 failed; total 2834 s (47.2 min) of the 3600 s budget, 5569 s of CPU in all.

A clean clone of main 4f1b271 with an empty HOME and CI=true.  Stages side by side (tools/ci_stages.py), work done once (build/memo).  Two tests failed in this run and were mended after it: `test_ci_on_two_cores_within_its_target` (this report did not exist yet) and `test_run_refuses_to_delete_a_foreign_work_folder` (pytest's tmp_path was inside the checkout, where the block flow refuses a WORK_HOME; it is now outside).  The run is bound by CPU: 5569 s of CPU in 2834 s on 2 cores is 98 % of both cores; stage 07 alone (the CI sample, one ngspice session per corner, and the two constraint searches) is 58 % of it.  The baseline below ran beside it on other cores of the same 8-core machine.

| stage | start s | end s | wall s | CPU s | nice | tests (passed + unmet) | result |
|---|---|---|---|---|---|---|---|
| build all cells from source | 0 | 68 | 68 | 68 | 0 | - | ok |
| 00 CI accounting: unmet list, markers, release | 2759 | 2806 | 46 | 19 | 10 | 23 | FAIL |
| 01 rule table and layer map | 2796 | 2797 | 1 | 1 | 10 | 4 | ok |
| 02 layout geometry | 2738 | 2759 | 21 | 8 | 10 | 74 | ok |
| 03 kit DRC/LVS, abutment, XOR, LEF, damages | 2393 | 2782 | 389 | 233 | 10 | 82 | ok |
| 03 router pin access, every cell, four orientations | 2039 | 2834 | 795 | 459 | 10 | 20 | ok |
| 04 errors on bad input | 2782 | 2811 | 29 | 17 | 10 | 44 | ok |
| 05 extraction, divider measurements, targets | 68 | 2573 | 2505 | 508 | 10 | 35 | ok |
| 06 cell functions | 68 | 2393 | 2325 | 485 | 10 | 90 | ok |
| 07 Liberty and OpenSTA | 68 | 2039 | 1970 | 3238 | 0 | 43 | ok |
| 08 OpenROAD block | 68 | 2738 | 2670 | 444 | 10 | 19 | FAIL |
| 09 synthesis mapping | 2573 | 2796 | 223 | 89 | 10 | 45 | ok |

The 15 slowest test phases (pytest `--durations`; a module fixture's time falls on the first test that uses it):

| s | phase | test |
|---|---|---|
| 2400 | setup | `tests/test_08_flow.py::test_flow_uses_real_liberty` |
| 2316 | setup | `tests/test_06_cells.py::test_function_runs_on_the_extracted_netlist[obt_div2_1]` |
| 1680 | setup | `tests/test_07_liberty.py::test_committed_equals_regenerated_sample[typ]` |
| 780 | setup | `tests/test_03_pin_access.py::test_every_pin_has_router_access[obt_div2_1]` |
| 514 | call | `tests/test_05_measure.py::test_target[obt_dm23_1-chain]` |
| 297 | call | `tests/test_05_measure.py::test_fmax[typ]` |
| 276 | call | `tests/test_05_measure.py::test_fmax[slow]` |
| 272 | call | `tests/test_05_measure.py::test_static_and_model_match[typ]` |
| 255 | setup | `tests/test_03_kit_checks.py::test_every_delivered_cell_clean_in_kit_drc_and_lvs` |
| 213 | call | `tests/test_08_flow.py::test_drc_check_catches_damage_in_the_top_cell_and_in_an_obtick_cell` |
| 207 | call | `tests/test_05_measure.py::test_static_and_model_match[slow]` |
| 176 | call | `tests/test_05_measure.py::test_keeper_removed_fails_static[0]` |
| 152 | call | `tests/test_05_measure.py::test_keeper_removed_fails_static[1]` |
| 141 | call | `tests/test_05_measure.py::test_wrong_verilog_model_is_caught` |
| 132 | call | `tests/test_07_liberty.py::test_opensta_agrees_with_ngspice[typ]` |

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
