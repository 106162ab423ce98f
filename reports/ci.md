# CI run time

Run: `taskset -c 0,1 bash .ci/run` on 2026-12-18, 2 cores (0, 1), test stages 4 at a time (tools/ci_stages.py).  598 passed, 16 listed as unmet, 0 failed; total 2119 s (35.3 min) of the 3600 s budget, 4220 s of CPU in all.

clean clone of main fb7c132 in a fresh folder, empty HOME, env -i, 2026-12-18 20:27-21:03 UTC; the machine was not quiet: on other cores of the 8 a test and documentation session ran short test files, six obtick static/fmax/energy runs of obt_div2f_1 (cores 2-5, about 2 minutes of CPU in all) and a second worker's tests (cores 6-7); 598 passed, 0 failed, 15 rows of unmet.toml (16 tests) listed.  Stage 07 regenerates every Liberty corner in full (three corners at once, two ngspice jobs each) and compares it with the committed file.

| stage | start s | end s | wall s | CPU s | nice | tests (passed + unmet) | result |
|---|---|---|---|---|---|---|---|
| build all cells from source | 0 | 14 | 14 | 26 | 0 | - | ok |
| 00 CI accounting: unmet list, markers, release | 2010 | 2054 | 44 | 14 | 10 | 25 | ok |
| 01 rule table and layer map | 2055 | 2056 | 2 | 0 | 10 | 4 | ok |
| 02 layout geometry | 2006 | 2025 | 18 | 6 | 10 | 88 | ok |
| 03 kit DRC/LVS, abutment, XOR, LEF, damages | 1635 | 2118 | 483 | 414 | 10 | 118 | ok |
| 03 router pin access, every cell, four orientations | 1590 | 2010 | 421 | 233 | 10 | 21 | ok |
| 04 errors on bad input | 2025 | 2065 | 41 | 14 | 10 | 44 | ok |
| 05 extraction, divider measurements, targets | 14 | 1635 | 1621 | 237 | 10 | 37 | ok |
| 06 cell functions | 14 | 1589 | 1576 | 292 | 10 | 97 | ok |
| 07 Liberty and OpenSTA | 14 | 1299 | 1285 | 2281 | 0 | 60 | ok |
| 07 characterization engine: points alone, restarts, searches | 1299 | 1798 | 499 | 178 | 10 | 53 | ok |
| 08 OpenROAD block | 14 | 2105 | 2091 | 453 | 10 | 22 | ok |
| 09 synthesis mapping | 1798 | 2006 | 208 | 71 | 10 | 45 | ok |

The 15 slowest test phases (pytest `--durations`; a module fixture's time falls on the first test that uses it):

| s | phase | test |
|---|---|---|
| 1941 | setup | `tests/test_08_flow.py::test_flow_uses_real_liberty` |
| 1571 | setup | `tests/test_06_cells.py::test_function_runs_on_the_extracted_netlist[obt_div2_1]` |
| 932 | setup | `tests/test_07_liberty.py::test_ci_regenerates_every_corner_in_full[typ]` |
| 390 | setup | `tests/test_03_pin_access.py::test_every_pin_has_router_access[obt_div2_1]` |
| 369 | call | `tests/test_05_measure.py::test_fmax[typ]` |
| 272 | call | `tests/test_05_measure.py::test_target[obt_dm23_1-chain]` |
| 219 | call | `tests/test_05_measure.py::test_static_and_model_match[typ]` |
| 180 | setup | `tests/test_03_kit_checks.py::test_every_delivered_cell_clean_in_kit_drc_and_lvs` |
| 173 | call | `tests/test_03_kit_checks.py::test_template_v2_mixed_widths_clean_in_kit_drc_and_lvs[False]` |
| 164 | call | `tests/test_07_engine.py::test_a_run_that_stops_resumes_from_the_memo` |
| 149 | call | `tests/test_05_measure.py::test_static_and_model_match[slow]` |
| 120 | call | `tests/test_08_flow.py::test_drc_check_catches_damage_in_the_top_cell_and_in_an_obtick_cell` |
| 117 | call | `tests/test_07_liberty.py::test_opensta_agrees_with_ngspice[typ]` |
| 115 | call | `tests/test_05_measure.py::test_keeper_removed_fails_static[1]` |
| 109 | call | `tests/test_05_measure.py::test_wrong_verilog_model_is_caught` |

ok ihp-sg13g2 folder (/opt/pdk/ihp-sg13g2)
ok OpenROAD-flow-scripts folder (/opt/orfs/flow)
ok klayout 0.30.8 (/usr/local/bin/klayout)
ok klayout.db 0.30.12 (/opt/eda/bin/python3)
ok magic 8.3.629 (/usr/local/bin/magic)
ok ngspice 45 (/usr/local/bin/ngspice)
ok yosys 0.69 (/usr/local/bin/yosys)
ok yosys-abc 1.01 (/usr/local/bin/yosys-abc)
ok sta 3.1.0 (/usr/local/bin/sta)
ok openroad 26Q2 (/usr/local/bin/openroad)
ok orfs-openroad 26Q2 (/opt/orfs/tools/install/OpenROAD/bin/openroad)
ok orfs-yosys 0.69 (/opt/orfs/tools/install/yosys/bin/yosys)
ok iverilog 13.0 (/usr/local/bin/iverilog)
ok vvp 13.0 (/usr/local/bin/vvp)
ok python3 3.11.7 (/root/.pyenv/versions/3.11.7/bin/python3)
ok make 4.4.1 (/usr/bin/make)
ok git 2.47.3 (/usr/bin/git)
python3 -m pip install -q --disable-pip-version-check "gdstk>=1.0" numpy jinja2 pytest 2>&1 \
  | grep -v -i "running pip as the 'root' user" || true
python3 -c "import gdstk, numpy, jinja2, pytest"
python3 tools/ci_stages.py
=== stage started: build all cells from source (at 0 s) ===

=== stage: build all cells from source (14 s, 26 s CPU) ===
[1/14] obt_div2_1: 15 sites, 27.216 um2
[2/14] obt_div2_2: 18 sites, 32.6592 um2
[3/14] obt_div2_4: 22 sites, 39.9168 um2
[4/14] obt_div2r_1: 19 sites, 34.4736 um2
[5/14] obt_div2en_1: 24 sites, 43.5456 um2
[6/14] obt_tspc2_1: 14 sites, 25.4016 um2
[7/14] obt_tspc2_2: 16 sites, 29.0304 um2
[8/14] obt_tspc2r_1: 18 sites, 32.6592 um2
[9/14] obt_dm23_1: 27 sites, 48.9888 um2
[10/14] obt_dm45_1: 31 sites, 56.2464 um2
[11/14] obt_ckrx_1: 12 sites, 21.7728 um2
[12/14] obt_ckinv_1: 3 sites, 5.4432 um2
[13/14] obt_divbuf_4: 18 sites, 32.6592 um2
[14/14] obt_divbuf_8: 32 sites, 58.0608 um2
=== stage started: 07 Liberty and OpenSTA (at 14 s) ===
=== stage started: 08 OpenROAD block (at 14 s, nice 10) ===
=== stage started: 05 extraction, divider measurements, targets (at 14 s, nice 10) ===
=== stage started: 06 cell functions (at 14 s, nice 10) ===

=== stage: 07 Liberty and OpenSTA (1285 s, 2281 s CPU) ===
............................................................                                                                                                                                                                                                                                                                                                                                             [100%]
============================================================================================================================================================================================== slowest durations ===============================================================================================================================================================================================
932.38s setup    tests/test_07_liberty.py::test_ci_regenerates_every_corner_in_full[typ]
116.72s call     tests/test_07_liberty.py::test_opensta_agrees_with_ngspice[typ]
94.96s call     tests/test_07_liberty.py::test_opensta_agrees_with_ngspice[slow]
80.88s call     tests/test_07_liberty.py::test_one_arc_per_cell_resimulated_within_10_percent
54.18s setup    tests/test_07_liberty.py::test_seeded_and_unseeded_searches_write_the_same_values[dynamic]
1.20s call     tests/test_07_liberty.py::test_an_inverting_arc_times_cell_rise_from_the_falling_input[obt_ckinv_1]
0.68s call     tests/test_07_liberty.py::test_a_constraint_off_its_boundary_is_not_written_again[2]
0.49s call     tests/test_07_liberty.py::test_every_damage_fails_the_compare
0.38s call     tests/test_07_liberty.py::test_a_constraint_off_its_boundary_is_not_written_again[-2]
0.37s call     tests/test_07_liberty.py::test_opensta_and_openroad_read_ff_groups_and_report_power[obt_dm23_1]
0.36s call     tests/test_07_liberty.py::test_opensta_and_openroad_read_ff_groups_and_report_power[obt_dm45_1]
0.28s call     tests/test_07_liberty.py::test_one_run_check_and_compare_read_the_made_line
0.24s call     tests/test_07_liberty.py::test_opensta_reads_and_times_every_cell[typ]
0.23s call     tests/test_07_liberty.py::test_opensta_reads_and_times_every_cell[slow]
0.17s setup    tests/test_07_liberty.py::test_header_and_templates_are_the_kits[typ]
0.09s call     tests/test_07_liberty.py::test_a_deck_is_simulated_once_and_keyed_by_what_it_includes
0.07s call     tests/test_07_liberty.py::test_the_compare_catches_a_one_digit_change_anywhere
0.07s call     tests/test_07_liberty.py::test_sampled_check_benches_reach_the_sampling_state[obt_dm23_1]
0.06s call     tests/test_07_liberty.py::test_opensta_reads_when_on_setup_hold_and_applies_it_at_every_edge
0.05s call     tests/test_07_liberty.py::test_yosys_reads_internal_pins_as_no_ports
0.05s call     tests/test_07_liberty.py::test_sampled_check_benches_reach_the_sampling_state[obt_dm45_1]
0.04s call     tests/test_07_liberty.py::test_committed_tables_are_smooth[slow]
0.04s call     tests/test_07_liberty.py::test_every_cell_is_described[slow]
0.03s call     tests/test_07_liberty.py::test_committed_tables_are_smooth[typ]
0.03s call     tests/test_07_liberty.py::test_committed_tables_are_smooth[fast]
0.03s call     tests/test_07_liberty.py::test_header_and_templates_are_the_kits[slow]
0.03s call     tests/test_07_liberty.py::test_header_and_templates_are_the_kits[typ]
0.02s call     tests/test_07_liberty.py::test_committed_equals_regenerated[fast]
0.02s call     tests/test_07_liberty.py::test_committed_equals_regenerated[typ]
0.02s call     tests/test_07_liberty.py::test_committed_equals_regenerated[slow]
0.02s call     tests/test_07_liberty.py::test_ci_regenerates_every_corner_in_full[fast]
0.02s call     tests/test_07_liberty.py::test_ci_regenerates_every_corner_in_full[slow]
0.02s call     tests/test_07_liberty.py::test_benches_watch_long_enough_for_a_wrong_state_to_show[dm45]
0.02s call     tests/test_07_liberty.py::test_ci_regenerates_every_corner_in_full[typ]
0.01s call     tests/test_07_liberty.py::test_seeded_and_unseeded_searches_write_the_same_values[dynamic]
0.01s call     tests/test_07_liberty.py::test_benches_watch_long_enough_for_a_wrong_state_to_show[dm23]
0.01s call     tests/test_07_liberty.py::test_every_cell_is_described[typ]
0.01s call     tests/test_07_liberty.py::test_every_cell_is_described[fast]
0.01s call     tests/test_07_liberty.py::test_seeded_and_unseeded_searches_write_the_same_values[static]
0.01s call     tests/test_07_liberty.py::test_header_and_templates_are_the_kits[fast]
0.01s call     tests/test_07_liberty.py::test_arc_benches_see_every_state[obt_dm45_1]

(139 durations < 0.005s hidden.  Use -vv to show these durations.)
60 passed in 1284.62s (0:21:24)
=== stage started: 07 characterization engine: points alone, restarts, searches (at 1299 s, nice 10) ===

=== stage: 06 cell functions (1576 s, 292 s CPU) ===
...................................U.............................................................                                                                                                                                                                                                                                                                                                        [100%]
========================================================================================================================================================================================== unmet figures (unmet.toml) ==========================================================================================================================================================================================
UNMET [ckinv_1-slew-balance-typ] tests/test_06_cells.py::test_function_matches_model[obt_ckinv_1-typ]: obt_ckinv_1 (extracted RC) at typ: FAIL: slew rise 79.9 ps vs fall 67.3 ps (limit 15%)
============================================================================================================================================================================================== slowest durations ===============================================================================================================================================================================================
1570.75s setup    tests/test_06_cells.py::test_function_runs_on_the_extracted_netlist[obt_div2_1]
1.85s call     tests/test_06_cells.py::test_driver_delays_pair_the_output_edge_with_its_cause
1.78s call     tests/test_06_cells.py::test_driver_sense_check_tells_a_buffer_from_an_inverter
0.06s call     tests/test_06_cells.py::test_dm23_verilog_chain_gives_every_ratio
0.04s call     tests/test_06_cells.py::test_reset_enable_and_dm45_verilog_models
0.01s call     tests/test_06_cells.py::test_square_check_catches_missing_edges_and_half_swing
0.01s call     tests/test_06_cells.py::test_function_runs_on_the_extracted_netlist[obt_div2r_1]
0.01s call     tests/test_06_cells.py::test_function_runs_on_the_extracted_netlist[obt_tspc2_2]

(283 durations < 0.005s hidden.  Use -vv to show these durations.)
96 passed, 1 unmet in 1574.89s (0:26:14)
=== stage started: 03 router pin access, every cell, four orientations (at 1590 s, nice 10) ===

=== stage: 05 extraction, divider measurements, targets (1621 s, 237 s CPU) ===
................U..UUUUUUUU..U.U.U...                                                                                                                                                                                                                                                                                                                                                                    [100%]
========================================================================================================================================================================================== unmet figures (unmet.toml) ==========================================================================================================================================================================================
UNMET [div2_1-fmax] tests/test_05_measure.py::test_target[obt_div2_1-fmax]: fclk,max at slow: the cell fails at 2.421 GHz = 1.5x the kit flop's low end, so below 1.5x; the kit toggle flop divides at 1.614 GHz and fails at 1.619 GHz, target >= 1.5x [slow (mos_ss, 1.08 V, 125 C)]
UNMET [div2_2-fmax] tests/test_05_measure.py::test_target[obt_div2_2-fmax]: fclk,max at slow: the cell fails at 2.421 GHz = 1.5x the kit flop's low end, so below 1.5x; the kit toggle flop divides at 1.614 GHz and fails at 1.619 GHz, target >= 1.5x [slow (mos_ss, 1.08 V, 125 C)]
UNMET [div2_2-fmax-4x] tests/test_05_measure.py::test_target[obt_div2_2-fmax_4x]: fclk,max into 4x load at slow: the cell fails at 2.421 GHz = 1.5x the kit flop's low end, so below 1.5x; the kit toggle flop at 1x load divides at 1.614 GHz and fails at 1.619 GHz, target >= 1.5x [slow (mos_ss, 1.08 V, 125 C)]
UNMET [div2_2-area] tests/test_05_measure.py::test_target[obt_div2_2-area]: area: 0.62x the kit toggle flop (32.66 / 52.62 um2), target <= 0.6x [slow (mos_ss, 1.08 V, 125 C)]
UNMET [div2_2-energy] tests/test_05_measure.py::test_target[obt_div2_2-energy]: energy per cycle at 1 GHz, slow: 0.65x the kit toggle flop (37.7 fJ / 58.2 fJ), target <= 0.6x [slow (mos_ss, 1.08 V, 125 C)]
UNMET [div2_4-fmax] tests/test_05_measure.py::test_target[obt_div2_4-fmax]: fclk,max at slow: the cell fails at 2.421 GHz = 1.5x the kit flop's low end, so below 1.5x; the kit toggle flop divides at 1.614 GHz and fails at 1.619 GHz, target >= 1.5x [slow (mos_ss, 1.08 V, 125 C)]
UNMET [div2_4-fmax-8x] tests/test_05_measure.py::test_target[obt_div2_4-fmax_8x]: fclk,max into 8x load at slow: the cell fails at 2.421 GHz = 1.5x the kit flop's low end, so below 1.5x; the kit toggle flop at 1x load divides at 1.614 GHz and fails at 1.619 GHz, target >= 1.5x [slow (mos_ss, 1.08 V, 125 C)]
UNMET [div2_4-area] tests/test_05_measure.py::test_target[obt_div2_4-area]: area: 0.76x the kit toggle flop (39.92 / 52.62 um2), target <= 0.6x [slow (mos_ss, 1.08 V, 125 C)]
UNMET [div2_4-energy] tests/test_05_measure.py::test_target[obt_div2_4-energy]: energy per cycle at 1 GHz, slow: 0.77x the kit toggle flop (44.8 fJ / 58.2 fJ), target <= 0.6x [slow (mos_ss, 1.08 V, 125 C)]
UNMET [tspc2_2-fmax] tests/test_05_measure.py::test_target[obt_tspc2_2-fmax]: fclk,max at slow: the cell fails at 3.228 GHz = 2.0x the kit flop's low end, so below 2.0x; the kit toggle flop divides at 1.614 GHz and fails at 1.619 GHz, target >= 2.0x [slow (mos_ss, 1.08 V, 125 C)]
UNMET [tspc2r_1-fmax] tests/test_05_measure.py::test_target[obt_tspc2r_1-fmax]: fclk,max at slow: the cell fails at 3.228 GHz = 2.0x the kit flop's low end, so below 2.0x; the kit toggle flop divides at 1.614 GHz and fails at 1.619 GHz, target >= 2.0x [slow (mos_ss, 1.08 V, 125 C)]
UNMET [dm23-chain] tests/test_05_measure.py::test_target[obt_dm23_1-chain]: 4-cell chain fclk,max at slow (word 31): our chain fails at 1.220 GHz = 1.5x the bracket's low end, so below 1.5x; the chain of kit flops and gates is re-checked: it divides at 0.813 GHz, target >= 1.5x [slow (mos_ss, 1.08 V, 125 C)]
============================================================================================================================================================================================== slowest durations ===============================================================================================================================================================================================
369.09s call     tests/test_05_measure.py::test_fmax[typ]
271.84s call     tests/test_05_measure.py::test_target[obt_dm23_1-chain]
219.27s call     tests/test_05_measure.py::test_static_and_model_match[typ]
148.81s call     tests/test_05_measure.py::test_static_and_model_match[slow]
114.82s call     tests/test_05_measure.py::test_keeper_removed_fails_static[1]
109.01s call     tests/test_05_measure.py::test_wrong_verilog_model_is_caught
108.64s call     tests/test_05_measure.py::test_fmax[slow]
99.51s call     tests/test_05_measure.py::test_keeper_removed_fails_static[0]
27.62s call     tests/test_05_measure.py::test_an_extraction_is_made_once_per_gds
19.06s call     tests/test_05_measure.py::test_two_processes_extracting_one_gds_run_magic_once
17.18s call     tests/test_05_measure.py::test_target[obt_tspc2_1-fmax]
11.67s call     tests/test_05_measure.py::test_target[obt_tspc2_2-fmin_slow]
11.04s call     tests/test_05_measure.py::test_cli_unknown_cell
10.19s call     tests/test_05_measure.py::test_target[obt_tspc2r_1-fmin_slow]
9.02s call     tests/test_05_measure.py::test_target[obt_div2_4-fmax_8x]
8.72s call     tests/test_05_measure.py::test_target[obt_tspc2_1-fmin_slow]
8.56s call     tests/test_05_measure.py::test_target[obt_div2_1-energy]
8.05s call     tests/test_05_measure.py::test_target[obt_div2_4-energy]
7.89s call     tests/test_05_measure.py::test_target[obt_div2_1-fmax]
7.49s call     tests/test_05_measure.py::test_target[obt_div2_4-fmax]
7.01s call     tests/test_05_measure.py::test_target[obt_div2_2-energy]
5.89s call     tests/test_05_measure.py::test_target[obt_div2_2-fmax_4x]
5.41s call     tests/test_05_measure.py::test_target[obt_tspc2_2-fmax]
4.48s call     tests/test_05_measure.py::test_target[obt_div2_2-fmax]
4.08s call     tests/test_05_measure.py::test_target[obt_tspc2r_1-fmax]
1.39s call     tests/test_05_measure.py::test_a_bench_deck_is_simulated_once
0.31s call     tests/test_05_measure.py::test_spice_error_is_one_line
0.27s setup    tests/test_05_measure.py::test_extract_errors
0.16s call     tests/test_05_measure.py::test_criterion_passes_and_fails
0.08s setup    tests/test_05_measure.py::test_wrong_verilog_model_is_caught
0.01s call     tests/test_05_measure.py::test_kit_fmax_reference_is_the_reports

(80 durations < 0.005s hidden.  Use -vv to show these durations.)
25 passed, 12 unmet in 1618.37s (0:26:58)
=== stage started: 03 kit DRC/LVS, abutment, XOR, LEF, damages (at 1635 s, nice 10) ===

=== stage: 07 characterization engine: points alone, restarts, searches (499 s, 178 s CPU) ===
.....................................................                                                                                                                                                                                                                                                                                                                                                    [100%]
============================================================================================================================================================================================== slowest durations ===============================================================================================================================================================================================
164.26s call     tests/test_07_engine.py::test_a_run_that_stops_resumes_from_the_memo
93.73s call     tests/test_07_engine.py::test_a_restarted_point_matches_the_whole_bench[dm45]
67.11s call     tests/test_07_engine.py::test_a_restarted_point_matches_the_whole_bench[dm23]
47.48s call     tests/test_07_engine.py::test_a_point_is_the_same_first_last_or_beside_other_work
44.73s call     tests/test_07_engine.py::test_a_shared_arc_bench_is_one_task
24.98s call     tests/test_07_engine.py::test_a_restarted_point_matches_the_whole_bench[div2en]
15.97s call     tests/test_07_engine.py::test_a_restarted_point_matches_the_whole_bench[div2r]
15.81s call     tests/test_07_engine.py::test_a_restarted_point_matches_the_whole_bench[tspc2r]
8.86s call     tests/test_07_engine.py::test_a_restarted_point_matches_the_whole_bench[div2]
8.05s call     tests/test_07_engine.py::test_a_restarted_point_matches_the_whole_bench[tspc2]
4.16s call     tests/test_07_engine.py::test_an_altered_deck_gives_the_vectors_of_a_fresh_one
0.77s call     tests/test_07_engine.py::test_a_restarted_point_matches_the_whole_bench[ckinv]
0.77s call     tests/test_07_engine.py::test_a_restarted_point_matches_the_whole_bench[ckrx]
0.55s call     tests/test_07_engine.py::test_a_restarted_point_matches_the_whole_bench[divbuf]
0.20s setup    tests/test_07_engine.py::test_an_altered_deck_gives_the_vectors_of_a_fresh_one
0.13s call     tests/test_07_engine.py::test_a_session_starts_a_new_ngspice_before_it_slows
0.02s call     tests/test_07_engine.py::test_a_run_of_some_cells_merges_into_the_corner_file
0.01s setup    tests/test_07_engine.py::test_a_restarted_point_matches_the_whole_bench[dm45]
0.01s setup    tests/test_07_engine.py::test_a_restarted_point_matches_the_whole_bench[div2r]
0.01s call     tests/test_07_engine.py::test_a_check_table_shares_its_saved_state_and_reference
0.01s call     tests/test_07_engine.py::test_a_corner_on_one_core_within_its_target
0.01s setup    tests/test_07_engine.py::test_a_restarted_point_matches_the_whole_bench[divbuf]

(137 durations < 0.005s hidden.  Use -vv to show these durations.)
53 passed in 498.02s (0:08:18)
=== stage started: 09 synthesis mapping (at 1798 s, nice 10) ===

=== stage: 09 synthesis mapping (208 s, 71 s CPU) ===
.............................................                                                                                                                                                                                                                                                                                                                                                            [100%]
============================================================================================================================================================================================== slowest durations ===============================================================================================================================================================================================
19.33s call     tests/test_09_synth.py::test_benchmark[ripple_16-typ]
18.57s call     tests/test_09_synth.py::test_benchmark_recognised_and_equivalent[ripple_16]
16.81s call     tests/test_09_synth.py::test_benchmark[ripple_16-slow]
12.76s call     tests/test_09_synth.py::test_benchmark[en_counter-typ]
10.35s call     tests/test_09_synth.py::test_benchmark[en_counter-slow]
8.00s call     tests/test_09_synth.py::test_timing_guard_catches_a_slow_cell
6.85s call     tests/test_09_synth.py::test_benchmark[divn_16_31-slow]
5.91s call     tests/test_09_synth.py::test_cli_compare_divn
5.40s call     tests/test_09_synth.py::test_benchmark_recognised_and_equivalent[en_counter]
5.31s call     tests/test_09_synth.py::test_timing_guard[typ]
5.19s call     tests/test_09_synth.py::test_benchmark_recognised_and_equivalent[divn_16_31]
4.67s call     tests/test_09_synth.py::test_timing_guard[slow]
3.63s call     tests/test_09_synth.py::test_benchmark[divn_16_31-typ]
3.62s call     tests/test_09_synth.py::test_formal_bounds_are_counts_and_undecided_fails
3.59s call     tests/test_09_synth.py::test_every_pattern_maps_to_an_equal_netlist[div2-obtx_div2_qn]
3.45s call     tests/test_09_synth.py::test_wrong_mapping_is_caught[obtx_dm23-.P(P), .MODIN(MI)-.P(MI), .MODIN(P)-divn_16_31]
3.43s call     tests/test_09_synth.py::test_every_pattern_maps_to_an_equal_netlist[div2en-obtx_div2en_p_qn]
3.39s call     tests/test_09_synth.py::test_every_pattern_maps_to_an_equal_netlist[div2-obtx_div2]
3.17s call     tests/test_09_synth.py::test_every_pattern_maps_to_an_equal_netlist[div2r-obtx_div2r_n]
3.14s call     tests/test_09_synth.py::test_every_pattern_maps_to_an_equal_netlist[div2r-obtx_div2r_n_qn]
3.13s call     tests/test_09_synth.py::test_wrong_mapping_is_caught[obtx_div2en_et-.EN(en)-.EN(E)-en_counter]
3.04s call     tests/test_09_synth.py::test_toggle_flops_recognised_and_equal
3.04s call     tests/test_09_synth.py::test_every_pattern_maps_to_an_equal_netlist[div2en-obtx_div2en_xn]
3.00s call     tests/test_09_synth.py::test_every_pattern_maps_to_an_equal_netlist[div2en-obtx_div2en_n]
2.97s call     tests/test_09_synth.py::test_every_pattern_maps_to_an_equal_netlist[div2en-obtx_div2en_n_qn]
2.93s call     tests/test_09_synth.py::test_every_pattern_maps_to_an_equal_netlist[div2r-obtx_div2r_p]
2.86s call     tests/test_09_synth.py::test_every_pattern_maps_to_an_equal_netlist[div2r-obtx_div2r_p_qn]
2.83s call     tests/test_09_synth.py::test_wrong_mapping_is_caught[obtx_div2r_n-.RESET_B(R)-.RESET_B(1'b1)-ripple_16]
2.81s call     tests/test_09_synth.py::test_every_pattern_maps_to_an_equal_netlist[div2en-obtx_div2en_p]
2.76s call     tests/test_09_synth.py::test_every_pattern_maps_to_an_equal_netlist[div2en-obtx_div2en_x]
2.74s call     tests/test_09_synth.py::test_every_pattern_maps_to_an_equal_netlist[dm23-obtx_dm23]
2.66s call     tests/test_09_synth.py::test_every_pattern_maps_to_an_equal_netlist[div2en-obtx_div2en_et]
2.65s call     tests/test_09_synth.py::test_every_pattern_maps_to_an_equal_netlist[dm45-obtx_dm45]
2.60s call     tests/test_09_synth.py::test_area_check_catches_a_larger_mapping
2.58s call     tests/test_09_synth.py::test_every_pattern_maps_to_an_equal_netlist[dm23-obtx_dm23_last]
2.48s call     tests/test_09_synth.py::test_clock_check_catches_a_cell_not_seen_as_register
2.24s call     tests/test_09_synth.py::test_not_recognised_left_alone[reset to one]
2.03s call     tests/test_09_synth.py::test_not_recognised_left_alone[sync reset]
1.96s call     tests/test_09_synth.py::test_not_recognised_left_alone[init value]
1.90s call     tests/test_09_synth.py::test_not_recognised_left_alone[reset and enable]
1.67s call     tests/test_09_synth.py::test_not_recognised_left_alone[set]
1.66s call     tests/test_09_synth.py::test_not_recognised_left_alone[not a toggle]
1.53s call     tests/test_09_synth.py::test_not_recognised_left_alone[falling edge]
1.36s call     tests/test_09_synth.py::test_not_recognised_left_alone[D from another flop]
0.01s call     tests/test_09_synth.py::test_top_module_found
0.01s setup    tests/test_09_synth.py::test_not_recognised_left_alone[sync reset]
0.01s setup    tests/test_09_synth.py::test_not_recognised_left_alone[reset and enable]
0.01s setup    tests/test_09_synth.py::test_every_pattern_maps_to_an_equal_netlist[div2-obtx_div2_qn]
0.01s setup    tests/test_09_synth.py::test_every_pattern_maps_to_an_equal_netlist[div2r-obtx_div2r_p]
0.01s setup    tests/test_09_synth.py::test_every_pattern_maps_to_an_equal_netlist[div2en-obtx_div2en_n]
0.01s setup    tests/test_09_synth.py::test_every_pattern_maps_to_an_equal_netlist[div2en-obtx_div2en_x]
0.01s setup    tests/test_09_synth.py::test_every_pattern_maps_to_an_equal_netlist[div2en-obtx_div2en_p]

(83 durations < 0.005s hidden.  Use -vv to show these durations.)
45 passed in 206.42s (0:03:26)
=== stage started: 02 layout geometry (at 2006 s, nice 10) ===

=== stage: 03 router pin access, every cell, four orientations (421 s, 233 s CPU) ===
.....................                                                                                                                                                                                                                                                                                                                                                                                    [100%]
============================================================================================================================================================================================== slowest durations ===============================================================================================================================================================================================
390.28s setup    tests/test_03_pin_access.py::test_every_pin_has_router_access[obt_div2_1]
19.86s call     tests/test_03_pin_access.py::test_pin_access_catches_a_pin_covered_by_an_obstruction
6.61s call     tests/test_03_pin_access.py::test_pin_access_catches_a_pin_cut_to_a_sliver
1.71s call     tests/test_03_pin_access.py::test_pin_access_counts_a_pin_cut_to_one_via
0.14s setup    tests/test_03_pin_access.py::test_pin_access_catches_a_pin_cut_to_a_sliver
0.04s call     tests/test_03_pin_access.py::test_each_position_has_its_own_macro_copy
0.01s setup    tests/test_03_pin_access.py::test_pin_access_catches_a_pin_covered_by_an_obstruction

(56 durations < 0.005s hidden.  Use -vv to show these durations.)
21 passed in 418.96s (0:06:58)
=== stage started: 00 CI accounting: unmet list, markers, release (at 2010 s, nice 10) ===

=== stage: 02 layout geometry (18 s, 6 s CPU) ===
........................................................................................                                                                                                                                                                                                                                                                                                                 [100%]
============================================================================================================================================================================================== slowest durations ===============================================================================================================================================================================================
14.88s call     tests/test_02_layout.py::test_a_pin_without_its_spine_fails_the_build
0.54s call     tests/test_02_layout.py::test_layout_memo_is_keyed_by_the_cell_and_the_sources
0.39s call     tests/test_02_layout.py::test_a_v2_cell_takes_the_fewest_tracks_it_routes_on
0.24s setup    tests/test_02_layout.py::test_template[obt_div2_1]
0.18s call     tests/test_02_layout.py::test_mixed_widths_step_act_c_past_the_wider_gate[True]
0.04s call     tests/test_02_layout.py::test_layout_is_the_committed_geometry[obt_dm45_1]
0.04s call     tests/test_02_layout.py::test_layout_is_the_committed_geometry[obt_dm23_1]
0.03s call     tests/test_02_layout.py::test_layout_digest_sees_one_grid_step
0.03s call     tests/test_02_layout.py::test_layout_is_the_committed_geometry[obt_div2r_1]
0.03s call     tests/test_02_layout.py::test_layout_is_the_committed_geometry[obt_div2_1]
0.03s call     tests/test_02_layout.py::test_layout_is_the_committed_geometry[obt_div2_4]
0.03s call     tests/test_02_layout.py::test_layout_is_the_committed_geometry[obt_div2en_1]
0.03s call     tests/test_02_layout.py::test_layout_is_the_committed_geometry[obt_tspc2r_1]
0.03s call     tests/test_02_layout.py::test_on_grid_and_min_rules[obt_dm45_1]
0.02s call     tests/test_02_layout.py::test_on_grid_and_min_rules[obt_divbuf_8]
0.02s call     tests/test_02_layout.py::test_layout_is_the_committed_geometry[obt_div2_2]
0.02s call     tests/test_02_layout.py::test_layout_is_the_committed_geometry[obt_divbuf_8]
0.02s call     tests/test_02_layout.py::test_layout_is_the_committed_geometry[obt_divbuf_4]
0.02s call     tests/test_02_layout.py::test_on_grid_and_min_rules[obt_div2_4]
0.02s call     tests/test_02_layout.py::test_layout_is_the_committed_geometry[obt_tspc2_2]
0.01s call     tests/test_02_layout.py::test_on_grid_and_min_rules[obt_dm23_1]
0.01s call     tests/test_02_layout.py::test_on_grid_and_min_rules[obt_div2en_1]
0.01s call     tests/test_02_layout.py::test_layout_is_the_committed_geometry[obt_tspc2_1]
0.01s call     tests/test_02_layout.py::test_on_grid_and_min_rules[obt_div2r_1]
0.01s call     tests/test_02_layout.py::test_layout_is_the_committed_geometry[obt_ckrx_1]
0.01s call     tests/test_02_layout.py::test_on_grid_and_min_rules[obt_div2_2]
0.01s call     tests/test_02_layout.py::test_every_pin_meets_the_access_rule[obt_ckinv_1]
0.01s call     tests/test_02_layout.py::test_mixed_widths_step_act_c_past_the_wider_gate[False]
0.01s teardown tests/test_02_layout.py::test_transistors_match_the_schematic[obt_dm23_1]
0.01s call     tests/test_02_layout.py::test_on_grid_and_min_rules[obt_tspc2_2]
0.01s call     tests/test_02_layout.py::test_every_pin_meets_the_access_rule[obt_div2r_1]
0.01s call     tests/test_02_layout.py::test_every_pin_meets_the_access_rule[obt_dm23_1]
0.01s call     tests/test_02_layout.py::test_every_pin_meets_the_access_rule[obt_div2en_1]
0.01s call     tests/test_02_layout.py::test_every_pin_meets_the_access_rule[obt_tspc2_1]
0.01s call     tests/test_02_layout.py::test_every_pin_meets_the_access_rule[obt_ckrx_1]
0.01s call     tests/test_02_layout.py::test_every_pin_meets_the_access_rule[obt_tspc2r_1]
0.01s call     tests/test_02_layout.py::test_on_grid_and_min_rules[obt_divbuf_4]

(227 durations < 0.005s hidden.  Use -vv to show these durations.)
88 passed in 17.41s
=== stage started: 04 errors on bad input (at 2025 s, nice 10) ===

=== stage: 00 CI accounting: unmet list, markers, release (44 s, 14 s CPU) ===
.........................                                                                                                                                                                                                                                                                                                                                                                                [100%]
============================================================================================================================================================================================== slowest durations ===============================================================================================================================================================================================
14.76s call     tests/test_00_ci.py::test_the_stages_hold_no_fewer_tests_than_before
3.83s call     tests/test_00_ci.py::test_ci_fails_on_a_stale_row
3.63s call     tests/test_00_ci.py::test_ci_fails_on_an_unlisted_failing_figure
2.23s call     tests/test_00_ci.py::test_side_by_side_stages_each_have_a_run_folder_and_the_same_verdicts
2.21s call     tests/test_00_ci.py::test_ci_fails_on_a_skip_or_xfail_marker[xfail]
2.03s call     tests/test_00_ci.py::test_a_stage_that_cannot_start_fails_the_run
2.01s call     tests/test_00_ci.py::test_ci_fails_when_a_row_test_does_not_run_or_a_test_file_is_no_stage
2.01s call     tests/test_00_ci.py::test_ci_fails_on_a_skip_or_xfail_marker[skip]
1.87s call     tests/test_00_ci.py::test_listed_test_failing_otherwise_still_fails
1.81s call     tests/test_00_ci.py::test_the_list_is_well_formed_and_names_real_tests
1.21s call     tests/test_00_ci.py::test_ci_passes_with_every_failing_figure_listed_and_prints_the_list
1.19s call     tests/test_00_ci.py::test_listed_failing_figure_is_unmet_and_the_run_passes
1.13s call     tests/test_00_ci.py::test_unlisted_failing_figure_fails
1.08s call     tests/test_00_ci.py::test_listed_test_that_passes_is_a_stale_row
0.60s call     tests/test_00_ci.py::test_release_refuses_while_the_list_holds_a_row
0.38s call     tests/test_00_ci.py::test_no_test_skips_xfails_or_returns_early
0.34s call     tests/test_00_ci.py::test_release_is_cut_when_the_list_is_empty
0.02s call     tests/test_00_ci.py::test_ci_report_names_its_run_and_refuses_a_partial_one
0.01s call     tests/test_00_ci.py::test_a_malformed_list_is_one_clear_error

(56 durations < 0.005s hidden.  Use -vv to show these durations.)
25 passed in 42.71s
=== stage started: 01 rule table and layer map (at 2055 s, nice 10) ===

=== stage: 01 rule table and layer map (2 s, 0 s CPU) ===
....                                                                                                                                                                                                                                                                                                                                                                                                     [100%]
============================================================================================================================================================================================== slowest durations ===============================================================================================================================================================================================

(12 durations < 0.005s hidden.  Use -vv to show these durations.)
4 passed in 0.05s

=== stage: 04 errors on bad input (41 s, 14 s CPU) ===
............................................                                                                                                                                                                                                                                                                                                                                                             [100%]
============================================================================================================================================================================================== slowest durations ===============================================================================================================================================================================================
2.04s call     tests/test_04_errors.py::test_check_tools_names_a_version_that_is_not_installed[iverilog]
1.66s call     tests/test_04_errors.py::test_check_tools_names_a_version_that_is_not_installed[yosys]
1.60s setup    tests/test_04_errors.py::test_check_tools_passes_here_with_an_ok_line_for_every_entry
1.57s call     tests/test_04_errors.py::test_gds_write_failure_keeps_what_was_built
1.56s call     tests/test_04_errors.py::test_check_tools_names_a_version_that_is_not_installed[vvp]
1.55s call     tests/test_04_errors.py::test_check_tools_names_a_version_that_is_not_installed[magic]
1.52s call     tests/test_04_errors.py::test_hang_guard_is_one_loud_line
1.51s call     tests/test_04_errors.py::test_check_tools_names_a_version_that_is_not_installed[python3]
1.50s call     tests/test_04_errors.py::test_check_tools_names_a_version_that_is_not_installed[ngspice]
1.48s call     tests/test_04_errors.py::test_check_tools_names_a_version_that_is_not_installed[openroad]
1.48s call     tests/test_04_errors.py::test_check_tools_names_a_version_that_is_not_installed[git]
1.47s call     tests/test_04_errors.py::test_check_tools_names_a_version_that_is_not_installed[sta]
1.45s call     tests/test_04_errors.py::test_check_tools_names_a_version_that_is_not_installed[yosys-abc]
1.31s call     tests/test_04_errors.py::test_check_tools_names_a_version_that_is_not_installed[make]
1.27s call     tests/test_04_errors.py::test_check_tools_names_a_version_that_is_not_installed[orfs-yosys]
1.23s call     tests/test_04_errors.py::test_check_tools_names_a_version_that_is_not_installed[klayout.db]
1.23s call     tests/test_04_errors.py::test_check_tools_names_a_version_that_is_not_installed[orfs-openroad]
1.15s call     tests/test_04_errors.py::test_a_version_command_that_hangs_fails_or_says_nothing_is_a_failure[hangs-args0-words0]
1.07s call     tests/test_04_errors.py::test_check_tools_names_the_one_tool_missing_from_path[openroad]
1.03s call     tests/test_04_errors.py::test_unknown_cell
1.03s call     tests/test_04_errors.py::test_check_tools_names_the_one_tool_missing_from_path[magic]
1.01s call     tests/test_04_errors.py::test_check_tools_names_the_one_tool_missing_from_path[ngspice]
1.00s call     tests/test_04_errors.py::test_check_tools_names_the_one_tool_missing_from_path[sta]
0.98s call     tests/test_04_errors.py::test_check_tools_names_another_copy_of_a_tool_at_another_version
0.97s call     tests/test_04_errors.py::test_pdk_root_without_the_kit
0.92s call     tests/test_04_errors.py::test_missing_pdk_root
0.86s call     tests/test_04_errors.py::test_check_tools_names_the_one_tool_missing_from_path[yosys-abc]
0.70s call     tests/test_04_errors.py::test_check_tools_names_a_version_that_is_not_installed[klayout]
0.67s call     tests/test_04_errors.py::test_check_tools_names_the_one_tool_missing_from_path[yosys]
0.42s call     tests/test_04_errors.py::test_missing_kit_python
0.33s call     tests/test_04_errors.py::test_a_version_command_that_hangs_fails_or_says_nothing_is_a_failure[prints no version-args2-words2]
0.31s call     tests/test_04_errors.py::test_a_version_command_that_hangs_fails_or_says_nothing_is_a_failure[fails-args1-words1]
0.25s call     tests/test_04_errors.py::test_the_readme_names_every_tool_at_the_tables_version
0.15s call     tests/test_04_errors.py::test_a_garbled_table_fails_in_one_line_before_any_check[not TOML]
0.14s call     tests/test_04_errors.py::test_a_garbled_table_fails_in_one_line_before_any_check[pattern without a group]
0.14s call     tests/test_04_errors.py::test_a_garbled_table_fails_in_one_line_before_any_check[no version]
0.14s call     tests/test_04_errors.py::test_a_garbled_table_fails_in_one_line_before_any_check[empty version]
0.13s call     tests/test_04_errors.py::test_a_garbled_table_fails_in_one_line_before_any_check[version not a string]
0.13s call     tests/test_04_errors.py::test_a_garbled_table_fails_in_one_line_before_any_check[misspelt key]
0.13s call     tests/test_04_errors.py::test_a_garbled_table_fails_in_one_line_before_any_check[no file]
0.13s call     tests/test_04_errors.py::test_a_garbled_table_fails_in_one_line_before_any_check[no tool]
0.13s call     tests/test_04_errors.py::test_a_garbled_table_fails_in_one_line_before_any_check[empty file]
0.12s call     tests/test_04_errors.py::test_ci_installs_the_tables_debian_packages_and_checks_the_tools_before_the_tests
0.01s setup    tests/test_04_errors.py::test_check_tools_names_the_one_tool_missing_from_path[ngspice]
0.01s setup    tests/test_04_errors.py::test_a_garbled_table_fails_in_one_line_before_any_check[no version]
0.01s setup    tests/test_04_errors.py::test_a_version_command_that_hangs_fails_or_says_nothing_is_a_failure[prints no version-args2-words2]
0.01s setup    tests/test_04_errors.py::test_check_tools_names_a_version_that_is_not_installed[yosys]
0.01s setup    tests/test_04_errors.py::test_check_tools_names_the_one_tool_missing_from_path[yosys-abc]
0.01s setup    tests/test_04_errors.py::test_a_version_command_that_hangs_fails_or_says_nothing_is_a_failure[fails-args1-words1]
0.01s setup    tests/test_04_errors.py::test_check_tools_names_the_one_tool_missing_from_path[sta]

(82 durations < 0.005s hidden.  Use -vv to show these durations.)
44 passed in 39.73s

=== stage: 08 OpenROAD block (2091 s, 453 s CPU) ===
....U.................                                                                                                                                                                                                                                                                                                                                                                                   [100%]
========================================================================================================================================================================================== unmet figures (unmet.toml) ==========================================================================================================================================================================================
UNMET [block-inverted-clock-register] tests/test_08_flow.py::test_every_clock_output_clocks_a_register_in_the_block: no register in the block is clocked by u_obt_ckinv_1/Y
============================================================================================================================================================================================== slowest durations ===============================================================================================================================================================================================
1940.94s setup    tests/test_08_flow.py::test_flow_uses_real_liberty
120.27s call     tests/test_08_flow.py::test_drc_check_catches_damage_in_the_top_cell_and_in_an_obtick_cell
23.04s call     tests/test_08_flow.py::test_lvs_check_catches_a_swapped_connection
1.16s call     tests/test_08_flow.py::test_run_refuses_to_delete_a_foreign_work_folder
0.54s call     tests/test_08_flow.py::test_sta_check_catches_missing_generated_clocks
0.41s call     tests/test_08_flow.py::test_plan_is_generic_over_the_families
0.08s call     tests/test_08_flow.py::test_generated_block_and_sdc_are_current
0.06s setup    tests/test_08_flow.py::test_plan_instantiates_every_cell_with_every_pin
0.02s call     tests/test_08_flow.py::test_work_home_is_outside_the_repo_and_flow_home
0.01s setup    tests/test_08_flow.py::test_routed_cdl_has_fillers_and_decaps

(56 durations < 0.005s hidden.  Use -vv to show these durations.)
21 passed, 1 unmet in 2087.93s (0:34:47)

=== stage: 03 kit DRC/LVS, abutment, XOR, LEF, damages (483 s, 414 s CPU) ===
...............................................................................................................UU.....                                                                                                                                                                                                                                                                                   [100%]
========================================================================================================================================================================================== unmet figures (unmet.toml) ==========================================================================================================================================================================================
UNMET [lvs-alone-port-swap] tests/test_03_kit_checks.py::test_kit_lvs_alone_fails_two_ports_swapped[tspc2r_1_ports_vdd_vss_swapped]: kit LVS alone passes obt_tspc2r_1 with two ports swapped (tspc2r_1_ports_vdd_vss_swapped)
UNMET [lvs-alone-port-swap] tests/test_03_kit_checks.py::test_kit_lvs_alone_fails_two_ports_swapped[divbuf_4_ports_vdd_x_swapped]: kit LVS alone passes obt_divbuf_4 with two ports swapped (divbuf_4_ports_vdd_x_swapped)
============================================================================================================================================================================================== slowest durations ===============================================================================================================================================================================================
179.96s setup    tests/test_03_kit_checks.py::test_every_delivered_cell_clean_in_kit_drc_and_lvs
172.88s call     tests/test_03_kit_checks.py::test_template_v2_mixed_widths_clean_in_kit_drc_and_lvs[False]
76.65s setup    tests/test_03_kit_checks.py::test_drc_items_are_attributed_to_the_cell_they_lie_in
28.31s call     tests/test_03_kit_checks.py::test_template_v2_mixed_widths_clean_in_kit_drc_and_lvs[True]
15.46s call     tests/test_03_kit_checks.py::test_pending_cells_are_in_the_kit_check_runs
4.43s call     tests/test_03_kit_checks.py::test_a_garbled_gds_gives_no_drc_and_no_lvs_verdict
2.46s setup    tests/test_03_kit_checks.py::test_xor_covers_the_library_and_the_pending_cells
0.63s call     tests/test_03_kit_checks.py::test_drc_items_are_attributed_to_the_cell_they_lie_in
0.22s call     tests/test_03_kit_checks.py::test_xor_catches_a_renamed_kit_cell
0.02s call     tests/test_03_kit_checks.py::test_abutment_array_holds_the_cell_both_rows_and_kit_neighbours[obt_div2_2]
0.02s call     tests/test_03_kit_checks.py::test_lef_agrees_with_gds
0.01s call     tests/test_03_kit_checks.py::test_port_check_catches_each_way_a_subckt_line_can_be_wrong
0.01s teardown tests/test_03_kit_checks.py::test_abutment_array_holds_the_cell_both_rows_and_kit_neighbours[obt_div2_4]

(341 durations < 0.005s hidden.  Use -vv to show these durations.)
116 passed, 2 unmet in 481.83s (0:08:01)

| stage | start s | end s | wall s | CPU s | result |
|---|---|---|---|---|---|
| build all cells from source | 0 | 14 | 14 | 26 | ok: rc=0 |
| 00 CI accounting: unmet list, markers, release | 2010 | 2054 | 44 | 14 | ok: 25 passed in 42.71s |
| 01 rule table and layer map | 2055 | 2056 | 2 | 0 | ok: 4 passed in 0.05s |
| 02 layout geometry | 2006 | 2025 | 18 | 6 | ok: 88 passed in 17.41s |
| 03 kit DRC/LVS, abutment, XOR, LEF, damages | 1635 | 2118 | 483 | 414 | ok: 116 passed, 2 unmet in 481.83s (0:08:01) |
| 03 router pin access, every cell, four orientations | 1590 | 2010 | 421 | 233 | ok: 21 passed in 418.96s (0:06:58) |
| 04 errors on bad input | 2025 | 2065 | 41 | 14 | ok: 44 passed in 39.73s |
| 05 extraction, divider measurements, targets | 14 | 1635 | 1621 | 237 | ok: 25 passed, 12 unmet in 1618.37s (0:26:58) |
| 06 cell functions | 14 | 1589 | 1576 | 292 | ok: 96 passed, 1 unmet in 1574.89s (0:26:14) |
| 07 Liberty and OpenSTA | 14 | 1299 | 1285 | 2281 | ok: 60 passed in 1284.62s (0:21:24) |
| 07 characterization engine: points alone, restarts, searches | 1299 | 1798 | 499 | 178 | ok: 53 passed in 498.02s (0:08:18) |
| 08 OpenROAD block | 14 | 2105 | 2091 | 453 | ok: 21 passed, 1 unmet in 2087.93s (0:34:47) |
| 09 synthesis mapping | 1798 | 2006 | 208 | 71 | ok: 45 passed in 206.42s (0:03:26) |
| total | 0 | 2119 | 2119 | 4220 | budget 3600 s, 4 stage(s) at a time |

The list of unmet figures (unmet.toml): 15 rows

[lvs-alone-port-swap] kit LVS alone (obtick/lvs.py, the kit's run_lvs.py) fails a schematic with two ports swapped in its .SUBCKT line; judged on the fault cases tspc2r_1_ports_vdd_vss_swapped and divbuf_4_ports_vdd_x_swapped (tests/cases/faults)
    measured: both match in kit LVS: it pairs the top cell's pins by name, so the port order of the .SUBCKT line is never compared (obt_tspc2r_1 VDD <-> VSS, obt_divbuf_4 VDD <-> X; tests/test_03_kit_checks.py, 2026-12-18).  obtick check fails both through its port check (the schematic's .SUBCKT line against the cell's definition, obtick/check.py port_problems), not through LVS
    target:   kit LVS (or the LVS obtick runs) reports a mismatch for each of the two copies
    test:     tests/test_03_kit_checks.py::test_kit_lvs_alone_fails_two_ports_swapped[tspc2r_1_ports_vdd_vss_swapped] -> unmet
    test:     tests/test_03_kit_checks.py::test_kit_lvs_alone_fails_two_ports_swapped[divbuf_4_ports_vdd_x_swapped] -> unmet
    since:    2026-12-18

[ckinv_1-slew-balance-typ] obt_ckinv_1 output slew rise vs fall within celldata.BUFFER_BALANCE (15 % of their mean) at typ, into the kit sg13g2_inv_4 input (its stated load, 0 fF extra), Magic R+C extraction
    measured: typ (mos_tt, 1.20 V, 25 C): slew rise 79.9 ps, fall 67.3 ps (17.1 %); delay 52.8 / 52.3 ps (0.8 %); slow: slew 10.5 %, delay 1.2 % (pass); NMOS 0.64 / PMOS 1.12 um; a narrower NMOS balances the slews but makes the fast Liberty rough (obtick/cells/ckinv.py), 2026-12-18
    target:   slew imbalance <= 15 % at typ and slow (tests/test_06_cells.py, the buffers' limit)
    test:     tests/test_06_cells.py::test_function_matches_model[obt_ckinv_1-typ] -> unmet
    since:    2026-12-18

[block-inverted-clock-register] a register in the OpenROAD block clocked by obt_ckinv_1's output (every other clock output of the library clocks a monitor flop there), with the block signed off as before: routing DRC 0, kit DRC 0, kit LVS match, STA typ and slow without negative slack
    measured: with a monitor flop on obt_ckinv_1/Y (tests/test_08_flow.py, main a353b69, cores 5-7, 2026-12-18): ORFS cts.tcl repair_clock_inverters replaced u_obt_ckinv_1 by two clones next to their loads; flow/dont_touch.tcl (POST_CTS_TCL) marked them dont_touch before the final global_connect, so both clones had VDD and VSS on no net (kit LVS: NoMatch; since fixed: the hook runs global_connect first); CTS balanced the inverted branch against chain2's registers with three delay buffers and the reset's removal check at mon_q[3] failed: hold WNS -0.123 ns typ, -0.494 ns slow (repair_timing: 'Unable to repair all hold violations').  The block now takes obt_ckinv_1's output to ckout[0] only (obtick/flow.py inverting, unmonitored)
    target:   every clock output clocks a register in the block and the block signs off (stage 08)
    test:     tests/test_08_flow.py::test_every_clock_output_clocks_a_register_in_the_block -> unmet
    since:    2026-12-18

[div2_1-fmax] obt_div2_1 fclk,max at slow >= 1.5x the kit sg13g2_dfrbp_1 toggle flop
    measured: 0.95x (1.528 GHz / 1.614 GHz); slow (mos_ss, 1.08 V, 125 C), Magic RC extraction, load = input of sg13g2_inv_4, clock via sg13g2_buf_2, beside sg13g2_dfrbp_1 wired as a toggle flop (D = Q_N)
    target:   >= 1.5x
    test:     tests/test_05_measure.py::test_target[obt_div2_1-fmax] -> unmet
    since:    2026-12-16

[div2_2-fmax] obt_div2_2 fclk,max at slow >= 1.5x the kit toggle flop
    measured: 0.86x (1.386 GHz / 1.614 GHz); slow (mos_ss, 1.08 V, 125 C), Magic RC extraction, load = input of sg13g2_inv_4, clock via sg13g2_buf_2, beside sg13g2_dfrbp_1 wired as a toggle flop (D = Q_N)
    target:   >= 1.5x
    test:     tests/test_05_measure.py::test_target[obt_div2_2-fmax] -> unmet
    since:    2026-12-16

[div2_2-fmax-4x] obt_div2_2 fclk,max into 4 kit inv_4 loads at slow >= 1.5x the kit toggle flop at 1 load
    measured: 0.89x (1.434 GHz / 1.614 GHz); slow (mos_ss, 1.08 V, 125 C), Magic RC extraction, load = input of sg13g2_inv_4, clock via sg13g2_buf_2, beside sg13g2_dfrbp_1 wired as a toggle flop (D = Q_N)
    target:   >= 1.5x
    test:     tests/test_05_measure.py::test_target[obt_div2_2-fmax_4x] -> unmet
    since:    2026-12-16

[div2_2-area] obt_div2_2 area <= 0.6x the kit toggle flop
    measured: 0.62x (32.66 / 52.62 um2): LEF size of the cell over the kit cell's
    target:   <= 0.6x
    test:     tests/test_05_measure.py::test_target[obt_div2_2-area] -> unmet
    since:    2026-12-16

[div2_2-energy] obt_div2_2 energy per cycle at 1 GHz, slow <= 0.6x the kit toggle flop
    measured: 0.65x (37.7 fJ / 58.2 fJ); slow (mos_ss, 1.08 V, 125 C), Magic RC extraction, load = input of sg13g2_inv_4, clock via sg13g2_buf_2, beside sg13g2_dfrbp_1 wired as a toggle flop (D = Q_N)
    target:   <= 0.6x
    test:     tests/test_05_measure.py::test_target[obt_div2_2-energy] -> unmet
    since:    2026-12-16

[div2_4-fmax] obt_div2_4 fclk,max at slow >= 1.5x the kit toggle flop
    measured: 0.73x (1.186 GHz / 1.614 GHz); slow (mos_ss, 1.08 V, 125 C), Magic RC extraction, load = input of sg13g2_inv_4, clock via sg13g2_buf_2, beside sg13g2_dfrbp_1 wired as a toggle flop (D = Q_N)
    target:   >= 1.5x
    test:     tests/test_05_measure.py::test_target[obt_div2_4-fmax] -> unmet
    since:    2026-12-16

[div2_4-fmax-8x] obt_div2_4 fclk,max into 8 kit inv_4 loads at slow >= 1.5x the kit toggle flop at 1 load
    measured: 0.79x (1.269 GHz / 1.614 GHz); slow (mos_ss, 1.08 V, 125 C), Magic RC extraction, load = input of sg13g2_inv_4, clock via sg13g2_buf_2, beside sg13g2_dfrbp_1 wired as a toggle flop (D = Q_N)
    target:   >= 1.5x
    test:     tests/test_05_measure.py::test_target[obt_div2_4-fmax_8x] -> unmet
    since:    2026-12-16

[div2_4-area] obt_div2_4 area <= 0.6x the kit toggle flop
    measured: 0.76x (39.92 / 52.62 um2): LEF size of the cell over the kit cell's
    target:   <= 0.6x
    test:     tests/test_05_measure.py::test_target[obt_div2_4-area] -> unmet
    since:    2026-12-16

[div2_4-energy] obt_div2_4 energy per cycle at 1 GHz, slow <= 0.6x the kit toggle flop
    measured: 0.77x (44.8 fJ / 58.2 fJ); slow (mos_ss, 1.08 V, 125 C), Magic RC extraction, load = input of sg13g2_inv_4, clock via sg13g2_buf_2, beside sg13g2_dfrbp_1 wired as a toggle flop (D = Q_N)
    target:   <= 0.6x
    test:     tests/test_05_measure.py::test_target[obt_div2_4-energy] -> unmet
    since:    2026-12-16

[tspc2_2-fmax] obt_tspc2_2 fclk,max at slow >= 2x the kit toggle flop
    measured: 1.93x (3.110 GHz / 1.614 GHz); slow (mos_ss, 1.08 V, 125 C), Magic RC extraction, load = input of sg13g2_inv_4, clock via sg13g2_buf_2, beside sg13g2_dfrbp_1 wired as a toggle flop (D = Q_N)
    target:   >= 2.0x
    test:     tests/test_05_measure.py::test_target[obt_tspc2_2-fmax] -> unmet
    since:    2026-12-16

[tspc2r_1-fmax] obt_tspc2r_1 fclk,max at slow >= 2x the kit toggle flop
    measured: 1.89x (3.044 GHz / 1.614 GHz); slow (mos_ss, 1.08 V, 125 C), Magic RC extraction, load = input of sg13g2_inv_4, clock via sg13g2_buf_2, beside sg13g2_dfrbp_1 wired as a toggle flop (D = Q_N)
    target:   >= 2.0x
    test:     tests/test_05_measure.py::test_target[obt_tspc2r_1-fmax] -> unmet
    since:    2026-12-16

[dm23-chain] a 4-cell obt_dm23_1 chain (word 31) fclk,max at slow >= 1.5x the same chain of kit flops and gates
    measured: 1.25x (1.036 GHz / 0.830 GHz), slow (mos_ss, 1.08 V, 125 C), Magic RC extraction, word 31, by the full scan of both chains on the delivered layout (suite.chain_fmax in obtick report obt_dm23_1, 2026-12-17); CI brackets it (suite.chain_ratio_bracket)
    target:   >= 1.5x
    test:     tests/test_05_measure.py::test_target[obt_dm23_1-chain] -> unmet
    since:    2026-12-17

15 unmet figures: no release is cut while the list holds a row (`obtick release` refuses).

unmet figures: 15 rows (16 tests still failing their targets, as listed)
598 passed, 0 failed
rc=0
