# CI run time

Run: `taskset -c 0,1 bash .ci/run` on 2026-12-17, 2 cores (0, 1), test stages 4 at a time (tools/ci_stages.py).  468 passed, 16 listed as unmet, 0 failed; total 2910 s (48.5 min) of the 3600 s budget, 5797 s of CPU in all.

A clean clone of main 1f6cad5 with an empty HOME and CI=true, on cores 0 and 1 of the 8-core machine with no other run beside it.  The test stages run side by side (tools/ci_stages.py): stage 07 first at normal priority, the others at nice 10 in the cycles it leaves; what several stages need is made once (build/memo: 13 layouts, the Magic extractions, and the ngspice decks two stages share, e.g. the typ sample's arcs of obt_dm23_1 and obt_dm45_1 that the constraint searches also run).  The run is bound by CPU: 5797 s of CPU in 2910 s is 99.6 % of both cores; stage 07 (the CI sample, one ngspice session per corner, and the two constraint searches) is 58 % of it.  The same stages (main ca6d947: the code of 1f6cad5 without this report) ran 50 minutes earlier on the same cores, also alone, in 2439 s with 4860 s of CPU: the stages took 4-23 % more CPU in this run (07: 3388 s against 2778 s, 06 550 s against 447 s), so the machine itself was slower, and the run time on 2 cores moves by that much from run to run.  A third run (main 4f1b271, cores 2 and 3, two other runs on the other cores) took 2834 s and 5569 s of CPU.

| stage | start s | end s | wall s | CPU s | nice | tests (passed + unmet) | result |
|---|---|---|---|---|---|---|---|
| build all cells from source | 0 | 25 | 25 | 45 | 0 | - | ok |
| 00 CI accounting: unmet list, markers, release | 2828 | 2883 | 56 | 22 | 10 | 25 | ok |
| 01 rule table and layer map | 2885 | 2886 | 1 | 1 | 10 | 4 | ok |
| 02 layout geometry | 2808 | 2828 | 20 | 8 | 10 | 74 | ok |
| 03 kit DRC/LVS, abutment, XOR, LEF, damages | 2517 | 2893 | 377 | 253 | 10 | 82 | ok |
| 03 router pin access, every cell, four orientations | 2114 | 2901 | 786 | 497 | 10 | 20 | ok |
| 04 errors on bad input | 2883 | 2910 | 27 | 21 | 10 | 44 | ok |
| 05 extraction, divider measurements, targets | 25 | 2648 | 2623 | 427 | 10 | 37 | ok |
| 06 cell functions | 25 | 2517 | 2491 | 550 | 10 | 90 | ok |
| 07 Liberty and OpenSTA | 25 | 2114 | 2089 | 3388 | 0 | 43 | ok |
| 08 OpenROAD block | 25 | 2808 | 2782 | 490 | 10 | 20 | ok |
| 09 synthesis mapping | 2648 | 2884 | 236 | 95 | 10 | 45 | ok |

The 15 slowest test phases (pytest `--durations`; a module fixture's time falls on the first test that uses it):

| s | phase | test |
|---|---|---|
| 2523 | setup | `tests/test_08_flow.py::test_flow_uses_real_liberty` |
| 2488 | setup | `tests/test_06_cells.py::test_function_runs_on_the_extracted_netlist[obt_div2_1]` |
| 1782 | setup | `tests/test_07_liberty.py::test_committed_equals_regenerated_sample[typ]` |
| 764 | setup | `tests/test_03_pin_access.py::test_every_pin_has_router_access[obt_div2_1]` |
| 491 | call | `tests/test_05_measure.py::test_target[obt_dm23_1-chain]` |
| 388 | call | `tests/test_05_measure.py::test_fmax[slow]` |
| 384 | call | `tests/test_05_measure.py::test_fmax[typ]` |
| 255 | setup | `tests/test_03_kit_checks.py::test_every_delivered_cell_clean_in_kit_drc_and_lvs` |
| 228 | call | `tests/test_05_measure.py::test_static_and_model_match[typ]` |
| 223 | call | `tests/test_08_flow.py::test_drc_check_catches_damage_in_the_top_cell_and_in_an_obtick_cell` |
| 181 | call | `tests/test_05_measure.py::test_keeper_removed_fails_static[0]` |
| 160 | call | `tests/test_05_measure.py::test_static_and_model_match[slow]` |
| 134 | call | `tests/test_05_measure.py::test_wrong_verilog_model_is_caught` |
| 121 | call | `tests/test_05_measure.py::test_keeper_removed_fails_static[1]` |
| 109 | call | `tests/test_07_liberty.py::test_opensta_agrees_with_ngspice[typ]` |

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
