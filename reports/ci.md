# CI run time

Run: `taskset -c 0,1 bash .ci/run` on 2026-12-20, 2 cores (0, 1), test stages 4 at a time (tools/ci_stages.py).  918 passed, 30 listed as unmet, 0 failed; total 5666 s (94.4 min) of the 3600 s budget, 11242 s of CPU in all.

clean clone of main 1d89396 in a fresh folder, empty HOME, env -i, 2026-12-20 01:48-03:23 UTC; 918 passed, 0 tests failed, but the run FAILED its time budget (5666 s against 3600 s). Beside it, on cores 2-7: other agents' edits, test runs and one-job characterization samples (nice 5-19), and from about 02:00 to 02:10 one test run that put about ten ngspice processes on every core, cores 0-1 included. The machine ran slow: tests/test_01_rules.py alone on an idle core afterwards took 46 s of CPU (40.6 user + 5.0 sys), against 24 CPU s for the same 52 tests in the run of 2026-12-19 recorded before; nine stages took 1.9-2.5x that run's CPU seconds; the two stages 03 (a fault table over every cell, pin access on the redesigned obt_div2_1) 3.6x and 4.9x, stage 04 (the fail-closed tests) 9.3x

| stage | start s | end s | wall s | CPU s | nice | tests (passed + unmet) | result |
|---|---|---|---|---|---|---|---|
| build all cells from source | 0 | 42 | 42 | 83 | 0 | - | ok |
| 00 CI accounting: unmet list, markers, release | 4908 | 5023 | 115 | 31 | 10 | 27 | ok |
| 01 rule table, layer map, specification | 5030 | 5200 | 170 | 45 | 10 | 52 | ok |
| 02 layout geometry | 4862 | 4908 | 46 | 14 | 10 | 91 | ok |
| 03 kit DRC/LVS, abutment, XOR, LEF, damages | 4110 | 5666 | 1556 | 1423 | 10 | 235 | ok |
| 03 router pin access, every cell, four orientations | 4001 | 5532 | 1531 | 994 | 10 | 21 | ok |
| 04 errors on bad input | 4999 | 5285 | 286 | 130 | 10 | 87 | ok |
| 04 fail closed: flow, STA, Liberty, benches, synthesis, unmet list | 5023 | 5030 | 6 | 2 | 10 | 85 | ok |
| 05 extraction, divider measurements, targets | 42 | 4110 | 4067 | 582 | 10 | 56 | ok |
| 06 cell functions | 42 | 4001 | 3958 | 790 | 10 | 113 | ok |
| 07 Liberty and OpenSTA | 42 | 3216 | 3174 | 5641 | 0 | 60 | ok |
| 07 characterization engine: points alone, restarts, searches | 3216 | 4438 | 1222 | 436 | 10 | 53 | ok |
| 08 OpenROAD block | 42 | 4998 | 4956 | 942 | 10 | 23 | ok |
| 09 synthesis mapping | 4438 | 4862 | 423 | 130 | 10 | 45 | ok |

The 15 slowest test phases (pytest `--durations`; a module fixture's time falls on the first test that uses it):

| s | phase | test |
|---|---|---|
| 4494 | setup | `tests/test_08_flow.py::test_flow_uses_real_liberty` |
| 3941 | setup | `tests/test_06_cells.py::test_function_runs_on_the_extracted_netlist[obt_div2_1]` |
| 2299 | setup | `tests/test_07_liberty.py::test_ci_regenerates_every_corner_in_full[typ]` |
| 1364 | setup | `tests/test_03_pin_access.py::test_every_pin_has_router_access[obt_div2_1]` |
| 859 | setup | `tests/test_03_kit_checks.py::test_kit_drc_catches_the_fault_in_every_cell[m1_spacing-obt_div2_1]` |
| 623 | call | `tests/test_05_measure.py::test_target[obt_dm23_1-chain]` |
| 461 | call | `tests/test_05_measure.py::test_static_and_model_match[typ]` |
| 428 | setup | `tests/test_03_kit_checks.py::test_every_delivered_cell_clean_in_kit_drc_and_lvs` |
| 425 | call | `tests/test_07_engine.py::test_a_run_that_stops_resumes_from_the_memo` |
| 401 | call | `tests/test_05_measure.py::test_draft_tg_keeper_removed_fails_static_at_slow` |
| 392 | call | `tests/test_05_measure.py::test_fmax[typ]` |
| 384 | call | `tests/test_08_flow.py::test_drc_check_catches_damage_in_the_top_cell_and_in_an_obtick_cell` |
| 367 | call | `tests/test_05_measure.py::test_static_and_model_match[slow]` |
| 332 | call | `tests/test_05_measure.py::test_fmax[slow]` |
| 260 | call | `tests/test_07_liberty.py::test_opensta_agrees_with_ngspice[typ]` |
