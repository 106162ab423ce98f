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

=== stage: build all cells from source (15 s, 28 s CPU) ===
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
=== stage started: 07 Liberty and OpenSTA (at 15 s) ===
=== stage started: 08 OpenROAD block (at 15 s, nice 10) ===
=== stage started: 05 extraction, divider measurements, targets (at 15 s, nice 10) ===
=== stage started: 06 cell functions (at 15 s, nice 10) ===

=== stage: 07 Liberty and OpenSTA (1306 s, 2308 s CPU) ===
............................................................                                                                                                                                                                                                                                                                                                                                             [100%]
============================================================================================================================================================================================== slowest durations ===============================================================================================================================================================================================
949.94s setup    tests/test_07_liberty.py::test_ci_regenerates_every_corner_in_full[typ]
100.65s call     tests/test_07_liberty.py::test_opensta_agrees_with_ngspice[typ]
100.62s call     tests/test_07_liberty.py::test_opensta_agrees_with_ngspice[slow]
96.04s call     tests/test_07_liberty.py::test_one_arc_per_cell_resimulated_within_10_percent
52.94s setup    tests/test_07_liberty.py::test_seeded_and_unseeded_searches_write_the_same_values[dynamic]
0.72s call     tests/test_07_liberty.py::test_a_constraint_off_its_boundary_is_not_written_again[2]
0.68s call     tests/test_07_liberty.py::test_an_inverting_arc_times_cell_rise_from_the_falling_input[obt_ckinv_1]
0.46s call     tests/test_07_liberty.py::test_every_damage_fails_the_compare
0.45s call     tests/test_07_liberty.py::test_a_constraint_off_its_boundary_is_not_written_again[-2]
0.40s call     tests/test_07_liberty.py::test_opensta_and_openroad_read_ff_groups_and_report_power[obt_dm45_1]
0.39s call     tests/test_07_liberty.py::test_opensta_and_openroad_read_ff_groups_and_report_power[obt_dm23_1]
0.35s call     tests/test_07_liberty.py::test_opensta_reads_and_times_every_cell[typ]
0.29s call     tests/test_07_liberty.py::test_one_run_check_and_compare_read_the_made_line
0.23s call     tests/test_07_liberty.py::test_opensta_reads_and_times_every_cell[slow]
0.13s setup    tests/test_07_liberty.py::test_header_and_templates_are_the_kits[typ]
0.10s call     tests/test_07_liberty.py::test_a_deck_is_simulated_once_and_keyed_by_what_it_includes
0.08s call     tests/test_07_liberty.py::test_sampled_check_benches_reach_the_sampling_state[obt_dm23_1]
0.07s call     tests/test_07_liberty.py::test_yosys_reads_internal_pins_as_no_ports
0.07s call     tests/test_07_liberty.py::test_the_compare_catches_a_one_digit_change_anywhere
0.06s call     tests/test_07_liberty.py::test_sampled_check_benches_reach_the_sampling_state[obt_dm45_1]
0.05s call     tests/test_07_liberty.py::test_opensta_reads_when_on_setup_hold_and_applies_it_at_every_edge
0.05s call     tests/test_07_liberty.py::test_committed_tables_are_smooth[typ]
0.05s call     tests/test_07_liberty.py::test_committed_tables_are_smooth[fast]
0.04s call     tests/test_07_liberty.py::test_committed_equals_regenerated[typ]
0.04s call     tests/test_07_liberty.py::test_committed_tables_are_smooth[slow]
0.03s call     tests/test_07_liberty.py::test_committed_equals_regenerated[fast]
0.03s call     tests/test_07_liberty.py::test_header_and_templates_are_the_kits[fast]
0.03s call     tests/test_07_liberty.py::test_header_and_templates_are_the_kits[slow]
0.03s call     tests/test_07_liberty.py::test_benches_watch_long_enough_for_a_wrong_state_to_show[dm45]
0.02s call     tests/test_07_liberty.py::test_committed_equals_regenerated[slow]
0.02s call     tests/test_07_liberty.py::test_header_and_templates_are_the_kits[typ]
0.02s call     tests/test_07_liberty.py::test_ci_regenerates_every_corner_in_full[fast]
0.02s call     tests/test_07_liberty.py::test_ci_regenerates_every_corner_in_full[slow]
0.02s call     tests/test_07_liberty.py::test_ci_regenerates_every_corner_in_full[typ]
0.01s call     tests/test_07_liberty.py::test_benches_watch_long_enough_for_a_wrong_state_to_show[dm23]
0.01s call     tests/test_07_liberty.py::test_every_cell_is_described[fast]
0.01s call     tests/test_07_liberty.py::test_seeded_and_unseeded_searches_write_the_same_values[static]
0.01s call     tests/test_07_liberty.py::test_arc_benches_see_every_state[obt_dm45_1]
0.01s call     tests/test_07_liberty.py::test_every_cell_is_described[slow]
0.01s setup    tests/test_07_liberty.py::test_opensta_agrees_with_ngspice[slow]
0.01s call     tests/test_07_liberty.py::test_seeded_and_unseeded_searches_write_the_same_values[dynamic]
0.01s call     tests/test_07_liberty.py::test_every_cell_is_described[typ]
0.01s call     tests/test_07_liberty.py::test_liberty_writes_when_of_timing_groups
0.01s setup    tests/test_07_liberty.py::test_one_arc_per_cell_resimulated_within_10_percent

(136 durations < 0.005s hidden.  Use -vv to show these durations.)
60 passed in 1305.54s (0:21:45)
=== stage started: 07 characterization engine: points alone, restarts, searches (at 1321 s, nice 10) ===

=== stage: 06 cell functions (1598 s, 321 s CPU) ===
...................................U...............................UUUU..............................UUUUU                                                                                                                                                                                                                                                                                               [100%]
========================================================================================================================================================================================== unmet figures (unmet.toml) ==========================================================================================================================================================================================
UNMET [ckinv_1-slew-balance-typ] tests/test_06_cells.py::test_function_matches_model[obt_ckinv_1-typ]: obt_ckinv_1 (extracted RC) at typ: FAIL: slew rise 79.9 ps vs fall 67.3 ps (limit 15%)
UNMET [dm23_1-fail-below-minimum-clock] tests/test_06_cells.py::test_dynamic_divider_shows_it_fails_far_below_its_minimum_clock[obt_dm23_1-typ]: obt_dm23_1 at typ: no verdict at 1000 Hz, far below its stated minimum clock: ngspice stopped (ngspice failed in /tmp/ciD/repo/build/ci/test_06_cells/build/measure/test06/obt_dm23_1/typ/minclk_1000p0: doAnalyses: TRAN:  Timestep too small; time = 2.2235e-05, timestep = 2.5e-17: trouble with node "xc
UNMET [dm23_1-fail-below-minimum-clock] tests/test_06_cells.py::test_dynamic_divider_shows_it_fails_far_below_its_minimum_clock[obt_dm23_1-slow]: obt_dm23_1 at slow: no verdict at 1000 Hz, far below its stated minimum clock: ngspice stopped (ngspice failed in /tmp/ciD/repo/build/ci/test_06_cells/build/measure/test06/obt_dm23_1/slow/minclk_1000p0: doAnalyses: TRAN:  Timestep too small; time = 0.000139793, timestep = 2.5e-17: trouble with node 
UNMET [dm45_1-fail-below-minimum-clock] tests/test_06_cells.py::test_dynamic_divider_shows_it_fails_far_below_its_minimum_clock[obt_dm45_1-typ]: obt_dm45_1 at typ: no verdict at 1000 Hz, far below its stated minimum clock: ngspice stopped (ngspice failed in /tmp/ciD/repo/build/ci/test_06_cells/build/measure/test06/obt_dm45_1/typ/minclk_1000p0: doAnalyses: TRAN:  Timestep too small; time = 0.000202299, timestep = 2.5e-17: trouble with node "x
UNMET [dm45_1-fail-below-minimum-clock] tests/test_06_cells.py::test_dynamic_divider_shows_it_fails_far_below_its_minimum_clock[obt_dm45_1-slow]: obt_dm45_1 at slow: no verdict at 1000 Hz, far below its stated minimum clock: ngspice stopped (ngspice failed in /tmp/ciD/repo/build/ci/test_06_cells/build/measure/test06/obt_dm45_1/slow/minclk_1000p0: doAnalyses: TRAN:  Timestep too small; time = 0.000347666, timestep = 2.5e-17: trouble with node 
UNMET [div2_8-not-built] tests/test_06_cells.py::test_statement_of_work_cell_is_delivered[obt_div2_8]: obt_div2_8 is not in the cell registry (obtick.cells.CELLS): not built yet
UNMET [tspc2_8-not-built] tests/test_06_cells.py::test_statement_of_work_cell_is_delivered[obt_tspc2_8]: obt_tspc2_8 is not in the cell registry (obtick.cells.CELLS): not built yet
UNMET [dm23rt_1-not-built] tests/test_06_cells.py::test_statement_of_work_cell_is_delivered[obt_dm23rt_1]: obt_dm23rt_1 is not in the cell registry (obtick.cells.CELLS): not built yet
UNMET [ecl2-cell-not-built] tests/test_06_cells.py::test_statement_of_work_cell_is_delivered[obt_ecl2_1]: obt_ecl2_1 is not in the cell registry (obtick.cells.CELLS): not built yet
UNMET [ecl2-swing-check] tests/test_06_cells.py::test_ecl_divider_is_checked_for_its_stated_swing: no swing check for obt_ecl2_1: it is not a cell of this stage (not in obtick.cells)
============================================================================================================================================================================================== slowest durations ===============================================================================================================================================================================================
1590.00s setup    tests/test_06_cells.py::test_function_runs_on_the_extracted_netlist[obt_div2_1]
1.16s call     tests/test_06_cells.py::test_driver_delays_pair_the_output_edge_with_its_cause
1.15s call     tests/test_06_cells.py::test_driver_sense_check_tells_a_buffer_from_an_inverter
0.05s call     tests/test_06_cells.py::test_dm23_verilog_chain_gives_every_ratio
0.05s call     tests/test_06_cells.py::test_reset_enable_and_dm45_verilog_models
0.01s call     tests/test_06_cells.py::test_square_check_catches_missing_edges_and_half_swing

(312 durations < 0.005s hidden.  Use -vv to show these durations.)
96 passed, 10 unmet in 1594.69s (0:26:34)
=== stage started: 03 router pin access, every cell, four orientations (at 1613 s, nice 10) ===

=== stage: 05 extraction, divider measurements, targets (1714 s, 257 s CPU) ===
                                                                                                                                                                               [100%]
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
UNMET [div2en_1-energy-1ghz-slow] tests/test_05_measure.py::test_div2en_energy_at_1ghz_slow_is_measured_on_a_dividing_cell: energy per cycle at 1 GHz, slow: obt_div2en_1 did not divide at 1 GHz, so its 33.7 fJ is no figure (FAIL: output sequence 101010101101010... matches no shift of the Verilog model 101010101010101...)
UNMET [ckrx_1-sens-recheck-654mhz-slow] tests/test_05_measure.py::test_ckrx_chain_sensitivity_at_654_mhz_slow_holds_above_its_minimum: input sensitivity of obt_ckrx_1+obt_div2_1 at slow, 654 MHz: divides at 5.7 mV but the re-check FAILED at 11.3 mV
UNMET [ecl2-supply-headroom] tests/test_05_measure.py::test_ecl_stated_supply_has_headroom_below_the_hbt_bvceo: no stated supply for obt_ecl2_1: it is not in the cell registry (obtick.cells.CELLS)
UNMET [ecl2-measured-table] tests/test_05_measure.py::test_ecl_measured_table_of_swing_current_and_fclk_max: no measured table for obt_ecl2_1: reports/data/obt_ecl2_1.json is not there (`obtick report obt_ecl2_1`)
============================================================================================================================================================================================== slowest durations ===============================================================================================================================================================================================
374.71s call     tests/test_05_measure.py::test_fmax[typ]
258.70s call     tests/test_05_measure.py::test_target[obt_dm23_1-chain]
201.40s call     tests/test_05_measure.py::test_static_and_model_match[typ]
153.65s call     tests/test_05_measure.py::test_static_and_model_match[slow]
128.72s call     tests/test_05_measure.py::test_keeper_removed_fails_static[1]
115.01s call     tests/test_05_measure.py::test_keeper_removed_fails_static[0]
104.08s call     tests/test_05_measure.py::test_wrong_verilog_model_is_caught
91.81s call     tests/test_05_measure.py::test_fmax[slow]
73.99s call     tests/test_05_measure.py::test_ckrx_chain_sensitivity_at_654_mhz_slow_holds_above_its_minimum
42.96s call     tests/test_05_measure.py::test_an_extraction_is_made_once_per_gds
18.75s call     tests/test_05_measure.py::test_two_processes_extracting_one_gds_run_magic_once
17.71s call     tests/test_05_measure.py::test_target[obt_div2_1-energy]
16.54s call     tests/test_05_measure.py::test_target[obt_tspc2_1-fmax]
11.89s call     tests/test_05_measure.py::test_cli_unknown_cell
11.20s call     tests/test_05_measure.py::test_target[obt_div2_1-fmax]
10.85s call     tests/test_05_measure.py::test_target[obt_tspc2r_1-fmin_slow]
10.63s call     tests/test_05_measure.py::test_target[obt_tspc2_2-fmin_slow]
9.24s call     tests/test_05_measure.py::test_target[obt_tspc2_1-fmin_slow]
7.63s call     tests/test_05_measure.py::test_target[obt_div2_4-fmax]
6.86s call     tests/test_05_measure.py::test_target[obt_div2_2-energy]
6.62s call     tests/test_05_measure.py::test_target[obt_div2_4-fmax_8x]
6.44s call     tests/test_05_measure.py::test_target[obt_div2_2-fmax_4x]
6.33s call     tests/test_05_measure.py::test_target[obt_div2_4-energy]
6.05s call     tests/test_05_measure.py::test_target[obt_div2_2-fmax]
5.42s call     tests/test_05_measure.py::test_target[obt_tspc2r_1-fmax]
5.27s call     tests/test_05_measure.py::test_div2en_energy_at_1ghz_slow_is_measured_on_a_dividing_cell
3.14s call     tests/test_05_measure.py::test_target[obt_tspc2_2-fmax]
1.40s call     tests/test_05_measure.py::test_a_bench_deck_is_simulated_once
0.33s call     tests/test_05_measure.py::test_spice_error_is_one_line
0.26s setup    tests/test_05_measure.py::test_extract_errors
0.24s call     tests/test_05_measure.py::test_criterion_passes_and_fails
0.08s call     tests/test_05_measure.py::test_keepers_found_structurally
0.07s setup    tests/test_05_measure.py::test_wrong_verilog_model_is_caught
0.04s setup    tests/test_05_measure.py::test_an_extraction_is_made_once_per_gds
0.02s setup    tests/test_05_measure.py::test_a_bench_deck_is_simulated_once
0.01s call     tests/test_05_measure.py::test_ecl_stated_supply_has_headroom_below_the_hbt_bvceo
0.01s call     tests/test_05_measure.py::test_ecl_measured_table_of_swing_current_and_fclk_max

(86 durations < 0.005s hidden.  Use -vv to show these durations.)
25 passed, 16 unmet in 1711.23s (0:28:31)
=== stage started: 03 kit DRC/LVS, abutment, XOR, LEF, damages (at 1728 s, nice 10) ===

=== stage: 07 characterization engine: points alone, restarts, searches (504 s, 176 s CPU) ===
.....................................................                                                                                                                                                                                                                                                                                                                                                    [100%]
============================================================================================================================================================================================== slowest durations ===============================================================================================================================================================================================
166.39s call     tests/test_07_engine.py::test_a_run_that_stops_resumes_from_the_memo
79.66s call     tests/test_07_engine.py::test_a_restarted_point_matches_the_whole_bench[dm45]
73.40s call     tests/test_07_engine.py::test_a_restarted_point_matches_the_whole_bench[dm23]
54.72s call     tests/test_07_engine.py::test_a_point_is_the_same_first_last_or_beside_other_work
39.49s call     tests/test_07_engine.py::test_a_shared_arc_bench_is_one_task
28.10s call     tests/test_07_engine.py::test_a_restarted_point_matches_the_whole_bench[div2en]
19.26s call     tests/test_07_engine.py::test_a_restarted_point_matches_the_whole_bench[div2r]
14.74s call     tests/test_07_engine.py::test_a_restarted_point_matches_the_whole_bench[tspc2r]
9.67s call     tests/test_07_engine.py::test_a_restarted_point_matches_the_whole_bench[div2]
7.90s call     tests/test_07_engine.py::test_a_restarted_point_matches_the_whole_bench[tspc2]
6.48s call     tests/test_07_engine.py::test_an_altered_deck_gives_the_vectors_of_a_fresh_one
0.83s call     tests/test_07_engine.py::test_a_restarted_point_matches_the_whole_bench[ckinv]
0.82s call     tests/test_07_engine.py::test_a_restarted_point_matches_the_whole_bench[ckrx]
0.52s call     tests/test_07_engine.py::test_a_restarted_point_matches_the_whole_bench[divbuf]
0.31s setup    tests/test_07_engine.py::test_an_altered_deck_gives_the_vectors_of_a_fresh_one
0.20s call     tests/test_07_engine.py::test_a_session_starts_a_new_ngspice_before_it_slows
0.03s call     tests/test_07_engine.py::test_a_run_of_some_cells_merges_into_the_corner_file
0.02s call     tests/test_07_engine.py::test_a_check_table_shares_its_saved_state_and_reference
0.02s call     tests/test_07_engine.py::test_a_corner_on_one_core_within_its_target
0.01s setup    tests/test_07_engine.py::test_a_restarted_point_matches_the_whole_bench[ckrx]
0.01s setup    tests/test_07_engine.py::test_a_restarted_point_matches_the_whole_bench[tspc2]
0.01s setup    tests/test_07_engine.py::test_a_restarted_point_matches_the_whole_bench[div2en]
0.01s call     tests/test_07_engine.py::test_jobs_below_one_is_an_error
0.01s call     tests/test_07_engine.py::test_each_committed_corner_is_within_its_time_point_budget[fast]
0.01s setup    tests/test_07_engine.py::test_a_restarted_point_matches_the_whole_bench[dm45]

(134 durations < 0.005s hidden.  Use -vv to show these durations.)
53 passed in 503.14s (0:08:23)
=== stage started: 09 synthesis mapping (at 1825 s, nice 10) ===

=== stage: 03 router pin access, every cell, four orientations (362 s, 232 s CPU) ===
.....................                                                                                                                                                                                                                                                                                                                                                                                    [100%]
============================================================================================================================================================================================== slowest durations ===============================================================================================================================================================================================
337.11s setup    tests/test_03_pin_access.py::test_every_pin_has_router_access[obt_div2_1]
17.03s call     tests/test_03_pin_access.py::test_pin_access_catches_a_pin_covered_by_an_obstruction
4.54s call     tests/test_03_pin_access.py::test_pin_access_catches_a_pin_cut_to_a_sliver
1.19s call     tests/test_03_pin_access.py::test_pin_access_counts_a_pin_cut_to_one_via
0.07s setup    tests/test_03_pin_access.py::test_pin_access_catches_a_pin_cut_to_a_sliver
0.06s call     tests/test_03_pin_access.py::test_each_position_has_its_own_macro_copy

(57 durations < 0.005s hidden.  Use -vv to show these durations.)
21 passed in 360.17s (0:06:00)
=== stage started: 02 layout geometry (at 1975 s, nice 10) ===

=== stage: 02 layout geometry (19 s, 6 s CPU) ===
........................................................................................                                                                                                                                                                                                                                                                                                                 [100%]
============================================================================================================================================================================================== slowest durations ===============================================================================================================================================================================================
13.39s call     tests/test_02_layout.py::test_a_pin_without_its_spine_fails_the_build
0.90s call     tests/test_02_layout.py::test_layout_memo_is_keyed_by_the_cell_and_the_sources
0.60s setup    tests/test_02_layout.py::test_template[obt_div2_1]
0.52s call     tests/test_02_layout.py::test_a_v2_cell_takes_the_fewest_tracks_it_routes_on
0.17s call     tests/test_02_layout.py::test_mixed_widths_step_act_c_past_the_wider_gate[True]
0.10s call     tests/test_02_layout.py::test_layout_digest_sees_one_grid_step
0.06s call     tests/test_02_layout.py::test_layout_is_the_committed_geometry[obt_dm45_1]
0.06s call     tests/test_02_layout.py::test_layout_is_the_committed_geometry[obt_dm23_1]
0.05s call     tests/test_02_layout.py::test_layout_is_the_committed_geometry[obt_divbuf_8]
0.05s call     tests/test_02_layout.py::test_on_grid_and_min_rules[obt_dm45_1]
0.04s call     tests/test_02_layout.py::test_on_grid_and_min_rules[obt_divbuf_8]
0.04s call     tests/test_02_layout.py::test_layout_is_the_committed_geometry[obt_div2en_1]
0.03s call     tests/test_02_layout.py::test_layout_is_the_committed_geometry[obt_div2r_1]
0.03s call     tests/test_02_layout.py::test_on_grid_and_min_rules[obt_div2_2]
0.03s call     tests/test_02_layout.py::test_on_grid_and_min_rules[obt_tspc2_2]
0.03s call     tests/test_02_layout.py::test_on_grid_and_min_rules[obt_dm23_1]
0.03s call     tests/test_02_layout.py::test_on_grid_and_min_rules[obt_div2en_1]
0.03s call     tests/test_02_layout.py::test_layout_is_the_committed_geometry[obt_divbuf_4]
0.03s call     tests/test_02_layout.py::test_on_grid_and_min_rules[obt_div2_1]
0.03s call     tests/test_02_layout.py::test_on_grid_and_min_rules[obt_div2_4]
0.03s call     tests/test_02_layout.py::test_layout_is_the_committed_geometry[obt_div2_4]
0.03s call     tests/test_02_layout.py::test_layout_is_the_committed_geometry[obt_tspc2_2]
0.02s call     tests/test_02_layout.py::test_on_grid_and_min_rules[obt_divbuf_4]
0.02s call     tests/test_02_layout.py::test_layout_is_the_committed_geometry[obt_div2_2]
0.02s call     tests/test_02_layout.py::test_layout_is_the_committed_geometry[obt_tspc2r_1]
0.02s call     tests/test_02_layout.py::test_on_grid_and_min_rules[obt_div2r_1]
0.02s call     tests/test_02_layout.py::test_layout_is_the_committed_geometry[obt_tspc2_1]
0.02s call     tests/test_02_layout.py::test_layout_is_the_committed_geometry[obt_ckrx_1]
0.02s call     tests/test_02_layout.py::test_on_grid_and_min_rules[obt_tspc2r_1]
0.02s call     tests/test_02_layout.py::test_on_grid_and_min_rules[obt_tspc2_1]
0.02s call     tests/test_02_layout.py::test_layout_is_the_committed_geometry[obt_div2_1]
0.01s call     tests/test_02_layout.py::test_on_grid_and_min_rules[obt_ckrx_1]
0.01s call     tests/test_02_layout.py::test_every_pin_meets_the_access_rule[obt_divbuf_4]
0.01s call     tests/test_02_layout.py::test_mixed_widths_step_act_c_past_the_wider_gate[False]
0.01s call     tests/test_02_layout.py::test_every_pin_meets_the_access_rule[obt_tspc2_1]
0.01s call     tests/test_02_layout.py::test_every_pin_meets_the_access_rule[obt_dm23_1]
0.01s call     tests/test_02_layout.py::test_every_pin_meets_the_access_rule[obt_divbuf_8]
0.01s call     tests/test_02_layout.py::test_every_pin_meets_the_access_rule[obt_dm45_1]
0.01s call     tests/test_02_layout.py::test_every_pin_meets_the_access_rule[obt_tspc2_2]
0.01s call     tests/test_02_layout.py::test_every_pin_meets_the_access_rule[obt_div2en_1]
0.01s call     tests/test_02_layout.py::test_layout_is_the_committed_geometry[obt_ckinv_1]
0.01s call     tests/test_02_layout.py::test_every_pin_meets_the_access_rule[obt_div2_4]
0.01s call     tests/test_02_layout.py::test_every_pin_meets_the_access_rule[obt_div2_2]
0.01s call     tests/test_02_layout.py::test_every_pin_meets_the_access_rule[obt_div2r_1]

(220 durations < 0.005s hidden.  Use -vv to show these durations.)
88 passed in 17.41s
=== stage started: 00 CI accounting: unmet list, markers, release (at 1994 s, nice 10) ===

=== stage: 09 synthesis mapping (188 s, 70 s CPU) ===
.............................................                                                                                                                                                                                                                                                                                                                                                            [100%]
============================================================================================================================================================================================== slowest durations ===============================================================================================================================================================================================
18.90s call     tests/test_09_synth.py::test_benchmark[ripple_16-slow]
15.26s call     tests/test_09_synth.py::test_benchmark[ripple_16-typ]
11.06s call     tests/test_09_synth.py::test_timing_guard_catches_a_slow_cell
9.37s call     tests/test_09_synth.py::test_benchmark[en_counter-typ]
8.66s call     tests/test_09_synth.py::test_benchmark[divn_16_31-slow]
8.65s call     tests/test_09_synth.py::test_benchmark[en_counter-slow]
7.79s call     tests/test_09_synth.py::test_benchmark_recognised_and_equivalent[ripple_16]
5.39s call     tests/test_09_synth.py::test_timing_guard[typ]
5.31s call     tests/test_09_synth.py::test_benchmark[divn_16_31-typ]
5.06s call     tests/test_09_synth.py::test_timing_guard[slow]
4.61s call     tests/test_09_synth.py::test_cli_compare_divn
3.57s call     tests/test_09_synth.py::test_benchmark_recognised_and_equivalent[en_counter]
3.29s call     tests/test_09_synth.py::test_every_pattern_maps_to_an_equal_netlist[div2r-obtx_div2r_n]
3.25s call     tests/test_09_synth.py::test_benchmark_recognised_and_equivalent[divn_16_31]
3.21s call     tests/test_09_synth.py::test_every_pattern_maps_to_an_equal_netlist[div2-obtx_div2]
3.19s call     tests/test_09_synth.py::test_toggle_flops_recognised_and_equal
3.19s call     tests/test_09_synth.py::test_wrong_mapping_is_caught[obtx_div2r_n-.RESET_B(R)-.RESET_B(1'b1)-ripple_16]
3.17s call     tests/test_09_synth.py::test_every_pattern_maps_to_an_equal_netlist[div2en-obtx_div2en_p_qn]
3.11s call     tests/test_09_synth.py::test_every_pattern_maps_to_an_equal_netlist[div2en-obtx_div2en_xn]
3.11s call     tests/test_09_synth.py::test_formal_bounds_are_counts_and_undecided_fails
3.06s call     tests/test_09_synth.py::test_wrong_mapping_is_caught[obtx_div2en_et-.EN(en)-.EN(E)-en_counter]
3.02s call     tests/test_09_synth.py::test_every_pattern_maps_to_an_equal_netlist[dm45-obtx_dm45]
3.02s call     tests/test_09_synth.py::test_every_pattern_maps_to_an_equal_netlist[div2en-obtx_div2en_n_qn]
3.01s call     tests/test_09_synth.py::test_every_pattern_maps_to_an_equal_netlist[div2r-obtx_div2r_p_qn]
2.92s call     tests/test_09_synth.py::test_every_pattern_maps_to_an_equal_netlist[dm23-obtx_dm23]
2.92s call     tests/test_09_synth.py::test_every_pattern_maps_to_an_equal_netlist[div2r-obtx_div2r_p]
2.92s call     tests/test_09_synth.py::test_every_pattern_maps_to_an_equal_netlist[dm23-obtx_dm23_last]
2.88s call     tests/test_09_synth.py::test_every_pattern_maps_to_an_equal_netlist[div2r-obtx_div2r_n_qn]
2.85s call     tests/test_09_synth.py::test_every_pattern_maps_to_an_equal_netlist[div2en-obtx_div2en_et]
2.82s call     tests/test_09_synth.py::test_area_check_catches_a_larger_mapping
2.69s call     tests/test_09_synth.py::test_every_pattern_maps_to_an_equal_netlist[div2en-obtx_div2en_x]
2.56s call     tests/test_09_synth.py::test_wrong_mapping_is_caught[obtx_dm23-.P(P), .MODIN(MI)-.P(MI), .MODIN(P)-divn_16_31]
2.53s call     tests/test_09_synth.py::test_clock_check_catches_a_cell_not_seen_as_register
2.39s call     tests/test_09_synth.py::test_every_pattern_maps_to_an_equal_netlist[div2-obtx_div2_qn]
2.23s call     tests/test_09_synth.py::test_every_pattern_maps_to_an_equal_netlist[div2en-obtx_div2en_p]
2.07s call     tests/test_09_synth.py::test_every_pattern_maps_to_an_equal_netlist[div2en-obtx_div2en_n]
1.99s call     tests/test_09_synth.py::test_not_recognised_left_alone[falling edge]
1.93s call     tests/test_09_synth.py::test_not_recognised_left_alone[init value]
1.78s call     tests/test_09_synth.py::test_not_recognised_left_alone[sync reset]
1.74s call     tests/test_09_synth.py::test_not_recognised_left_alone[D from another flop]
1.63s call     tests/test_09_synth.py::test_not_recognised_left_alone[set]
1.62s call     tests/test_09_synth.py::test_not_recognised_left_alone[reset to one]
1.57s call     tests/test_09_synth.py::test_not_recognised_left_alone[reset and enable]
1.38s call     tests/test_09_synth.py::test_not_recognised_left_alone[not a toggle]
0.01s setup    tests/test_09_synth.py::test_not_recognised_left_alone[falling edge]
0.01s setup    tests/test_09_synth.py::test_every_pattern_maps_to_an_equal_netlist[dm23-obtx_dm23_last]
0.01s setup    tests/test_09_synth.py::test_every_pattern_maps_to_an_equal_netlist[dm45-obtx_dm45]
0.01s setup    tests/test_09_synth.py::test_every_pattern_maps_to_an_equal_netlist[div2r-obtx_div2r_p_qn]
0.01s call     tests/test_09_synth.py::test_top_module_found
0.01s setup    tests/test_09_synth.py::test_not_recognised_left_alone[not a toggle]

(85 durations < 0.005s hidden.  Use -vv to show these durations.)
45 passed in 186.96s (0:03:06)
=== stage started: 04 errors on bad input (at 2014 s, nice 10) ===

=== stage: 00 CI accounting: unmet list, markers, release (44 s, 14 s CPU) ===
.........................                                                                                                                                                                                                                                                                                                                                                                                [100%]
============================================================================================================================================================================================== slowest durations ===============================================================================================================================================================================================
11.93s call     tests/test_00_ci.py::test_the_stages_hold_no_fewer_tests_than_before
3.62s call     tests/test_00_ci.py::test_ci_fails_on_an_unlisted_failing_figure
3.22s call     tests/test_00_ci.py::test_ci_fails_on_a_stale_row
3.03s call     tests/test_00_ci.py::test_a_stage_that_cannot_start_fails_the_run
2.91s call     tests/test_00_ci.py::test_the_list_is_well_formed_and_names_real_tests
2.83s call     tests/test_00_ci.py::test_side_by_side_stages_each_have_a_run_folder_and_the_same_verdicts
2.23s call     tests/test_00_ci.py::test_ci_fails_when_a_row_test_does_not_run_or_a_test_file_is_no_stage
2.07s call     tests/test_00_ci.py::test_listed_test_failing_otherwise_still_fails
2.02s call     tests/test_00_ci.py::test_ci_fails_on_a_skip_or_xfail_marker[skip]
1.82s call     tests/test_00_ci.py::test_ci_fails_on_a_skip_or_xfail_marker[xfail]
1.39s call     tests/test_00_ci.py::test_release_refuses_while_the_list_holds_a_row
1.07s call     tests/test_00_ci.py::test_listed_failing_figure_is_unmet_and_the_run_passes
1.01s call     tests/test_00_ci.py::test_ci_passes_with_every_failing_figure_listed_and_prints_the_list
0.96s call     tests/test_00_ci.py::test_listed_test_that_passes_is_a_stale_row
0.85s call     tests/test_00_ci.py::test_unlisted_failing_figure_fails
0.74s call     tests/test_00_ci.py::test_release_is_cut_when_the_list_is_empty
0.68s call     tests/test_00_ci.py::test_no_test_skips_xfails_or_returns_early
0.02s call     tests/test_00_ci.py::test_ci_report_names_its_run_and_refuses_a_partial_one
0.01s call     tests/test_00_ci.py::test_a_malformed_list_is_one_clear_error
0.01s setup    tests/test_00_ci.py::test_listed_failing_figure_is_unmet_and_the_run_passes

(55 durations < 0.005s hidden.  Use -vv to show these durations.)
25 passed in 42.82s
=== stage started: 01 rule table, layer map, specification (at 2039 s, nice 10) ===

=== stage: 04 errors on bad input (45 s, 14 s CPU) ===
...............................................                                                                                                                                                                                                                                                                                                                                                          [100%]
============================================================================================================================================================================================== slowest durations ===============================================================================================================================================================================================
2.25s call     tests/test_04_errors.py::test_check_tools_names_a_version_that_is_not_installed[orfs-yosys]
2.18s call     tests/test_04_errors.py::test_check_tools_names_a_version_that_is_not_installed[vvp]
2.07s call     tests/test_04_errors.py::test_check_tools_names_a_version_that_is_not_installed[sta]
1.91s call     tests/test_04_errors.py::test_check_tools_names_a_version_that_is_not_installed[openroad]
1.90s call     tests/test_04_errors.py::test_check_tools_names_a_version_that_is_not_installed[python3]
1.90s call     tests/test_04_errors.py::test_check_tools_names_a_version_that_is_not_installed[orfs-openroad]
1.79s call     tests/test_04_errors.py::test_check_tools_names_a_version_that_is_not_installed[iverilog]
1.75s call     tests/test_04_errors.py::test_check_tools_names_a_version_that_is_not_installed[ngspice]
1.71s call     tests/test_04_errors.py::test_check_tools_names_a_version_that_is_not_installed[yosys-abc]
1.56s call     tests/test_04_errors.py::test_gds_write_failure_keeps_what_was_built
1.55s call     tests/test_04_errors.py::test_check_tools_names_a_version_that_is_not_installed[yosys]
1.54s call     tests/test_04_errors.py::test_hang_guard_is_one_loud_line
1.50s call     tests/test_04_errors.py::test_check_tools_names_a_version_that_is_not_installed[git]
1.50s call     tests/test_04_errors.py::test_check_tools_names_a_version_that_is_not_installed[make]
1.24s call     tests/test_04_errors.py::test_check_tools_names_the_one_tool_missing_from_path[openroad]
1.24s call     tests/test_04_errors.py::test_a_version_command_that_hangs_fails_or_says_nothing_is_a_failure[hangs-args0-words0]
1.18s call     tests/test_04_errors.py::test_check_tools_names_another_copy_of_a_tool_at_another_version
1.04s call     tests/test_04_errors.py::test_obtick_names_a_missing_module_in_one_line[command]
1.02s call     tests/test_04_errors.py::test_unknown_cell
0.99s setup    tests/test_04_errors.py::test_check_tools_passes_here_with_an_ok_line_for_every_entry
0.96s call     tests/test_04_errors.py::test_check_tools_names_the_one_tool_missing_from_path[ngspice]
0.96s call     tests/test_04_errors.py::test_check_tools_names_a_version_that_is_not_installed[magic]
0.96s call     tests/test_04_errors.py::test_check_tools_names_the_one_tool_missing_from_path[sta]
0.90s call     tests/test_04_errors.py::test_check_tools_names_the_one_tool_missing_from_path[yosys-abc]
0.86s call     tests/test_04_errors.py::test_check_tools_names_a_version_that_is_not_installed[klayout.db]
0.84s call     tests/test_04_errors.py::test_missing_kit_python
0.82s call     tests/test_04_errors.py::test_check_tools_names_the_one_tool_missing_from_path[magic]
0.76s call     tests/test_04_errors.py::test_missing_pdk_root
0.73s call     tests/test_04_errors.py::test_check_tools_names_the_one_tool_missing_from_path[yosys]
0.57s call     tests/test_04_errors.py::test_check_tools_names_a_version_that_is_not_installed[klayout]
0.51s call     tests/test_04_errors.py::test_pdk_root_without_the_kit
0.37s call     tests/test_04_errors.py::test_a_version_command_that_hangs_fails_or_says_nothing_is_a_failure[fails-args1-words1]
0.33s call     tests/test_04_errors.py::test_a_version_command_that_hangs_fails_or_says_nothing_is_a_failure[prints no version-args2-words2]
0.26s call     tests/test_04_errors.py::test_obtick_names_a_missing_module_in_one_line[family]
0.24s call     tests/test_04_errors.py::test_a_garbled_table_fails_in_one_line_before_any_check[no file]
0.22s call     tests/test_04_errors.py::test_the_readme_names_every_tool_at_the_tables_version
0.21s call     tests/test_04_errors.py::test_a_garbled_table_fails_in_one_line_before_any_check[empty file]
0.20s call     tests/test_04_errors.py::test_a_garbled_table_fails_in_one_line_before_any_check[pattern without a group]
0.20s call     tests/test_04_errors.py::test_ci_installs_the_tables_debian_packages_and_checks_the_tools_before_the_tests
0.19s call     tests/test_04_errors.py::test_a_garbled_table_fails_in_one_line_before_any_check[no tool]
0.18s call     tests/test_04_errors.py::test_a_garbled_table_fails_in_one_line_before_any_check[no version]
0.17s call     tests/test_04_errors.py::test_a_garbled_table_fails_in_one_line_before_any_check[version not a string]
0.17s call     tests/test_04_errors.py::test_a_garbled_table_fails_in_one_line_before_any_check[empty version]
0.17s call     tests/test_04_errors.py::test_a_garbled_table_fails_in_one_line_before_any_check[not TOML]
0.17s call     tests/test_04_errors.py::test_a_garbled_table_fails_in_one_line_before_any_check[misspelt key]
0.01s setup    tests/test_04_errors.py::test_check_tools_names_the_one_tool_missing_from_path[yosys-abc]
0.01s setup    tests/test_04_errors.py::test_check_tools_names_a_version_that_is_not_installed[orfs-yosys]
0.01s setup    tests/test_04_errors.py::test_a_garbled_table_fails_in_one_line_before_any_check[no file]
0.01s setup    tests/test_04_errors.py::test_a_version_command_that_hangs_fails_or_says_nothing_is_a_failure[fails-args1-words1]
0.01s setup    tests/test_04_errors.py::test_check_tools_names_a_version_that_is_not_installed[make]
0.01s setup    tests/test_04_errors.py::test_check_tools_names_a_version_that_is_not_installed[klayout.db]

(90 durations < 0.005s hidden.  Use -vv to show these durations.)
47 passed in 43.89s

=== stage: 01 rule table, layer map, specification (49 s, 20 s CPU) ===
................................................                                                                                                                                                                                                                                                                                                                                                         [100%]
============================================================================================================================================================================================== slowest durations ===============================================================================================================================================================================================
2.22s call     tests/test_01_rules.py::test_one_changed_value_changes_the_verdict_that_uses_it[targets.family.obt_div2.area_ratio_max]
2.00s call     tests/test_01_rules.py::test_one_changed_value_changes_the_verdict_that_uses_it[targets.family.obt_div2.fmax_ratio_min]
1.91s call     tests/test_01_rules.py::test_one_changed_value_changes_the_verdict_that_uses_it[targets.family.obt_div2.energy_ratio_max]
1.90s call     tests/test_01_rules.py::test_one_changed_value_changes_the_verdict_that_uses_it[targets.corner]
1.87s call     tests/test_01_rules.py::test_one_changed_value_changes_the_verdict_that_uses_it[targets.family.obt_tspc2.fmin_hz_max]
1.78s call     tests/test_01_rules.py::test_one_changed_value_changes_the_verdict_that_uses_it[liberty.restart_transition_ns]
1.73s call     tests/test_01_rules.py::test_one_changed_value_changes_the_verdict_that_uses_it[liberty.restart_energy_rel]
1.65s call     tests/test_01_rules.py::test_one_changed_value_changes_the_verdict_that_uses_it[targets.drive_loads.obt_div2_2]
1.56s call     tests/test_01_rules.py::test_one_changed_value_changes_the_verdict_that_uses_it[liberty.restart_delay_ns]
1.44s call     tests/test_01_rules.py::test_one_changed_value_changes_the_verdict_that_uses_it[targets.family.obt_dm23.chain_ratio_min]
1.38s call     tests/test_01_rules.py::test_one_changed_value_changes_the_verdict_that_uses_it[receiver.fmin_hz]
1.35s call     tests/test_01_rules.py::test_one_changed_value_changes_the_verdict_that_uses_it[drivers.balance_delay_max]
1.34s call     tests/test_01_rules.py::test_one_changed_value_changes_the_verdict_that_uses_it[drivers.load_f.obt_divbuf_4]
1.33s call     tests/test_01_rules.py::test_one_changed_value_changes_the_verdict_that_uses_it[receiver.bias_tol_v]
1.30s call     tests/test_01_rules.py::test_one_changed_value_changes_the_verdict_that_uses_it[drivers.balance_slew_max]
1.29s call     tests/test_01_rules.py::test_one_changed_value_changes_the_verdict_that_uses_it[liberty.one_core_corner_s_max]
1.29s call     tests/test_01_rules.py::test_one_changed_value_changes_the_verdict_that_uses_it[block.clock_period_ns]
1.28s call     tests/test_01_rules.py::test_one_changed_value_changes_the_verdict_that_uses_it[receiver.vm_tol_v]
1.26s call     tests/test_01_rules.py::test_one_changed_value_changes_the_verdict_that_uses_it[liberty.sta_point.load_pf]
1.23s call     tests/test_01_rules.py::test_one_changed_value_changes_the_verdict_that_uses_it[liberty.pushout_max]
1.22s call     tests/test_01_rules.py::test_one_changed_value_changes_the_verdict_that_uses_it[liberty.point_budget_full.typ]
1.18s call     tests/test_01_rules.py::test_one_changed_value_changes_the_verdict_that_uses_it[liberty.sta_point.slew_ns]
1.14s call     tests/test_01_rules.py::test_one_changed_value_changes_the_verdict_that_uses_it[liberty.point_budget_seeded.slow]
1.06s call     tests/test_01_rules.py::test_one_changed_value_changes_the_verdict_that_uses_it[liberty.smooth_max]
1.02s call     tests/test_01_rules.py::test_one_changed_value_changes_the_verdict_that_uses_it[receiver.bias_corner]
0.95s call     tests/test_01_rules.py::test_one_changed_value_changes_the_verdict_that_uses_it[function.swing_hi_vdd]
0.94s call     tests/test_01_rules.py::test_one_changed_value_changes_the_verdict_that_uses_it[liberty.resim_tol]
0.88s call     tests/test_01_rules.py::test_one_changed_value_changes_the_verdict_that_uses_it[block.corner_rc.slow]
0.86s call     tests/test_01_rules.py::test_one_changed_value_changes_the_verdict_that_uses_it[block.io_delay_of_period]
0.84s call     tests/test_01_rules.py::test_one_changed_value_changes_the_verdict_that_uses_it[block.corner_liberty.slow]
0.79s call     tests/test_01_rules.py::test_one_changed_value_changes_the_verdict_that_uses_it[function.swing_lo_vdd]
0.79s call     tests/test_01_rules.py::test_one_changed_value_changes_the_verdict_that_uses_it[block.derate_late]
0.78s call     tests/test_01_rules.py::test_one_changed_value_changes_the_verdict_that_uses_it[block.sta_corners]
0.78s call     tests/test_01_rules.py::test_one_changed_value_changes_the_verdict_that_uses_it[block.derate_early]
0.77s call     tests/test_01_rules.py::test_one_changed_value_changes_the_verdict_that_uses_it[block.slack_min_ns]
0.71s call     tests/test_01_rules.py::test_one_changed_value_changes_the_verdict_that_uses_it[block.output_load_pf]
0.34s call     tests/test_01_rules.py::test_one_changed_value_changes_the_verdict_that_uses_it[ci.two_core_target_s]
0.29s call     tests/test_01_rules.py::test_one_changed_value_changes_the_verdict_that_uses_it[ci.budget_s]
0.04s call     tests/test_01_rules.py::test_every_value_of_the_specification_is_read_by_the_code
0.03s call     tests/test_01_rules.py::test_every_rule_cites_the_section_of_the_kit_layout_rules_that_defines_it
0.01s setup    tests/test_01_rules.py::test_one_changed_value_changes_the_verdict_that_uses_it[targets.family.obt_tspc2.fmin_hz_max]
0.01s call     tests/test_01_rules.py::test_layer_map_matches_kit_lyp
0.01s setup    tests/test_01_rules.py::test_one_changed_value_changes_the_verdict_that_uses_it[targets.family.obt_div2.area_ratio_max]
0.01s setup    tests/test_01_rules.py::test_one_changed_value_changes_the_verdict_that_uses_it[receiver.bias_corner]
0.01s setup    tests/test_01_rules.py::test_one_changed_value_changes_the_verdict_that_uses_it[liberty.restart_energy_rel]
0.01s setup    tests/test_01_rules.py::test_one_changed_value_changes_the_verdict_that_uses_it[liberty.pushout_max]
0.01s setup    tests/test_01_rules.py::test_one_changed_value_changes_the_verdict_that_uses_it[drivers.balance_delay_max]
0.01s setup    tests/test_01_rules.py::test_one_changed_value_changes_the_verdict_that_uses_it[block.corner_liberty.slow]

(96 durations < 0.005s hidden.  Use -vv to show these durations.)
48 passed in 46.76s

=== stage: 08 OpenROAD block (2094 s, 447 s CPU) ===
.U...U.................                                                                                                                                                                                                                                                                                                                                                                                  [100%]
========================================================================================================================================================================================== unmet figures (unmet.toml) ==========================================================================================================================================================================================
UNMET [block-design-rule-limits] tests/test_08_flow.py::test_the_sdc_sets_the_design_rule_limits: the block's SDC does not set set_max_transition, set_max_capacitance, set_max_fanout, set_input_transition
UNMET [block-inverted-clock-register] tests/test_08_flow.py::test_every_clock_output_clocks_a_register_in_the_block: no register in the block is clocked by u_obt_ckinv_1/Y
============================================================================================================================================================================================== slowest durations ===============================================================================================================================================================================================
1930.18s setup    tests/test_08_flow.py::test_flow_uses_real_liberty
137.70s call     tests/test_08_flow.py::test_drc_check_catches_damage_in_the_top_cell_and_in_an_obtick_cell
17.48s call     tests/test_08_flow.py::test_lvs_check_catches_a_swapped_connection
1.57s call     tests/test_08_flow.py::test_run_refuses_to_delete_a_foreign_work_folder
0.64s call     tests/test_08_flow.py::test_plan_is_generic_over_the_families
0.51s call     tests/test_08_flow.py::test_sta_check_catches_missing_generated_clocks
0.06s call     tests/test_08_flow.py::test_generated_block_and_sdc_are_current

(62 durations < 0.005s hidden.  Use -vv to show these durations.)
21 passed, 2 unmet in 2090.26s (0:34:50)

=== stage: 03 kit DRC/LVS, abutment, XOR, LEF, damages (414 s, 377 s CPU) ===
........................................................................................................U.......UU.....                                                                                                                                                                                                                                                                                  [100%]
========================================================================================================================================================================================== unmet figures (unmet.toml) ==========================================================================================================================================================================================
UNMET [ecl2-lef-block] tests/test_03_kit_checks.py::test_ecl_divider_is_shipped_as_a_lef_block: no LEF block for obt_ecl2_1: lef/obt_ecl2_1.lef is not there
UNMET [lvs-alone-port-swap] tests/test_03_kit_checks.py::test_kit_lvs_alone_fails_two_ports_swapped[tspc2r_1_ports_vdd_vss_swapped]: kit LVS alone passes obt_tspc2r_1 with two ports swapped (tspc2r_1_ports_vdd_vss_swapped)
UNMET [lvs-alone-port-swap] tests/test_03_kit_checks.py::test_kit_lvs_alone_fails_two_ports_swapped[divbuf_4_ports_vdd_x_swapped]: kit LVS alone passes obt_divbuf_4 with two ports swapped (divbuf_4_ports_vdd_x_swapped)
============================================================================================================================================================================================== slowest durations ===============================================================================================================================================================================================
169.98s setup    tests/test_03_kit_checks.py::test_every_delivered_cell_clean_in_kit_drc_and_lvs
143.90s call     tests/test_03_kit_checks.py::test_template_v2_mixed_widths_clean_in_kit_drc_and_lvs[False]
54.89s setup    tests/test_03_kit_checks.py::test_drc_items_are_attributed_to_the_cell_they_lie_in
21.18s call     tests/test_03_kit_checks.py::test_template_v2_mixed_widths_clean_in_kit_drc_and_lvs[True]
14.79s call     tests/test_03_kit_checks.py::test_pending_cells_are_in_the_kit_check_runs
4.34s call     tests/test_03_kit_checks.py::test_a_garbled_gds_gives_no_drc_and_no_lvs_verdict
2.41s setup    tests/test_03_kit_checks.py::test_xor_covers_the_library_and_the_pending_cells
0.62s call     tests/test_03_kit_checks.py::test_drc_items_are_attributed_to_the_cell_they_lie_in
0.22s call     tests/test_03_kit_checks.py::test_xor_catches_a_renamed_kit_cell
0.02s call     tests/test_03_kit_checks.py::test_lef_agrees_with_gds
0.01s call     tests/test_03_kit_checks.py::test_abutment_array_holds_the_cell_both_rows_and_kit_neighbours[obt_dm45_1]
0.01s call     tests/test_03_kit_checks.py::test_abutment_array_holds_the_cell_both_rows_and_kit_neighbours[obt_tspc2r_1]
0.01s call     tests/test_03_kit_checks.py::test_abutment_array_holds_the_cell_both_rows_and_kit_neighbours[obt_divbuf_4]
0.01s call     tests/test_03_kit_checks.py::test_abutment_array_holds_the_cell_both_rows_and_kit_neighbours[obt_div2_4]
0.01s call     tests/test_03_kit_checks.py::test_abutment_array_holds_the_cell_both_rows_and_kit_neighbours[obt_div2_1]
0.01s call     tests/test_03_kit_checks.py::test_port_check_catches_each_way_a_subckt_line_can_be_wrong

(341 durations < 0.005s hidden.  Use -vv to show these durations.)
116 passed, 3 unmet in 413.04s (0:06:53)

| stage | start s | end s | wall s | CPU s | result |
|---|---|---|---|---|---|
| build all cells from source | 0 | 15 | 15 | 28 | ok: rc=0 |
| 00 CI accounting: unmet list, markers, release | 1994 | 2039 | 44 | 14 | ok: 25 passed in 42.82s |
| 01 rule table, layer map, specification | 2039 | 2087 | 49 | 20 | ok: 48 passed in 46.76s |
| 02 layout geometry | 1975 | 1994 | 19 | 6 | ok: 88 passed in 17.41s |
| 03 kit DRC/LVS, abutment, XOR, LEF, damages | 1728 | 2142 | 414 | 377 | ok: 116 passed, 3 unmet in 413.04s (0:06:53) |
| 03 router pin access, every cell, four orientations | 1613 | 1975 | 362 | 232 | ok: 21 passed in 360.17s (0:06:00) |
| 04 errors on bad input | 2014 | 2058 | 45 | 14 | ok: 47 passed in 43.89s |
| 05 extraction, divider measurements, targets | 15 | 1728 | 1714 | 257 | ok: 25 passed, 16 unmet in 1711.23s (0:28:31) |
| 06 cell functions | 15 | 1613 | 1598 | 321 | ok: 96 passed, 10 unmet in 1594.69s (0:26:34) |
| 07 Liberty and OpenSTA | 15 | 1321 | 1306 | 2308 | ok: 60 passed in 1305.54s (0:21:45) |
| 07 characterization engine: points alone, restarts, searches | 1321 | 1825 | 504 | 176 | ok: 53 passed in 503.14s (0:08:23) |
| 08 OpenROAD block | 15 | 2108 | 2094 | 447 | ok: 21 passed, 2 unmet in 2090.26s (0:34:50) |
| 09 synthesis mapping | 1825 | 2013 | 188 | 70 | ok: 45 passed in 186.96s (0:03:06) |
| total | 0 | 2143 | 2143 | 4269 | budget 3600 s, 4 stage(s) at a time |

The list of unmet figures (unmet.toml): 28 rows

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

[div2en_1-energy-1ghz-slow] obt_div2en_1 energy per cycle at 1 GHz, slow, on a run in which the cell divides (the report's energy bench, obtick/benches/suite.py energy; reports/obt_div2en_1.md shows it as 'did not divide')
    measured: 33.7 fJ from a run that does not divide (output 101010101101010... against the model's 1010...: a toggle missed); slow (mos_ss, 1.08 V, 125 C), Magic RC extraction, load = input of sg13g2_inv_4, clock via sg13g2_buf_2, EN = VDD; its fclk,max at slow is 0.995 GHz (reports/data/obt_div2en_1.json); the test's run, 2026-12-18, same verdict as the report's (33.5 fJ)
    target:   the cell divides at 1 GHz at slow, so that its energy per cycle there is a figure
    test:     tests/test_05_measure.py::test_div2en_energy_at_1ghz_slow_is_measured_on_a_dividing_cell -> unmet
    since:    2026-12-18

[ckrx_1-sens-recheck-654mhz-slow] input sensitivity of obt_ckrx_1+obt_div2_1 at slow, 654 MHz (the 4th frequency of `obtick sens`, 0.1-8 GHz in 8 points): the chain also divides at 1.25x and 2x the bisected minimum amplitude (obtick/benches/sens.py CHECK; reports/obt_ckrx_1.md shows 're-check FAILED')
    measured: minimum 5.7 mV divides, 7.1 mV (1.25x) divides, 11.3 mV (2x) does not; slow (mos_ss, 1.08 V, 125 C), sine around V_M = 534.4 mV straight into A, 24 periods, obt_div2_1 after the receiver, load = input of sg13g2_inv_4, Magic RC extraction; the test's run, 2026-12-18, gives the report's three points
    target:   both re-checks pass: the chain divides from the minimum amplitude up
    test:     tests/test_05_measure.py::test_ckrx_chain_sensitivity_at_654_mhz_slow_holds_above_its_minimum -> unmet
    since:    2026-12-18

[dm23_1-fail-below-minimum-clock] obt_dm23_1 (from two TSPC flops, stated minimum clock 1 MHz) fails at 1 kHz (celldata.MIN_CLOCK_FAIL), at typ and slow, on a run that gives a verdict; the cell is left out of celldata.MIN_CLOCK_SHOW_FAIL
    measured: no verdict: ngspice stops with 'timestep too small' (trouble with node xclkbuf.net1, inside the kit sg13g2_buf_2 that drives CLK) at 22 us (typ) and 140 us (slow) of the 1 kHz run, 20 periods, Magic RC extraction, load = input of sg13g2_inv_4; reports/obt_dm23_1.md shows '1.00 kHz: ngspice stops (timestep too small)' at both corners (test runs 2026-12-18)
    target:   the 1 kHz run finishes and the cell fails there, at typ and slow (then the cell joins celldata.MIN_CLOCK_SHOW_FAIL and its report shows the fail)
    test:     tests/test_06_cells.py::test_dynamic_divider_shows_it_fails_far_below_its_minimum_clock[obt_dm23_1-typ] -> unmet
    test:     tests/test_06_cells.py::test_dynamic_divider_shows_it_fails_far_below_its_minimum_clock[obt_dm23_1-slow] -> unmet
    since:    2026-12-18

[dm45_1-fail-below-minimum-clock] obt_dm45_1 (from three TSPC flops, stated minimum clock 1 MHz) fails at 1 kHz (celldata.MIN_CLOCK_FAIL), at typ and slow, on a run that gives a verdict; the cell is left out of celldata.MIN_CLOCK_SHOW_FAIL
    measured: no verdict: ngspice stops with 'timestep too small' (trouble with node xclkbuf.net1, inside the kit sg13g2_buf_2 that drives CLK) at 202 us (typ) and 348 us (slow) of the 1 kHz run, 20 periods, Magic RC extraction, load = input of sg13g2_inv_4; reports/obt_dm45_1.md shows '1.00 kHz: ngspice stops (timestep too small)' at both corners (test runs 2026-12-18)
    target:   the 1 kHz run finishes and the cell fails there, at typ and slow (then the cell joins celldata.MIN_CLOCK_SHOW_FAIL and its report shows the fail)
    test:     tests/test_06_cells.py::test_dynamic_divider_shows_it_fails_far_below_its_minimum_clock[obt_dm45_1-typ] -> unmet
    test:     tests/test_06_cells.py::test_dynamic_divider_shows_it_fails_far_below_its_minimum_clock[obt_dm45_1-slow] -> unmet
    since:    2026-12-18

[div2_8-not-built] obt_div2_8: the phase-2 x8 drive of the static divide-by-2 family (obt_div2 has drives 1, 2, 4; the x8 drives are read as the x8 of each divide-by-2 family offered in more than one drive: obt_div2_8 and obt_tspc2_8), delivered in the cell registry and through every stage like the other cells
    measured: not built: obt_div2_8 is not in obtick.cells.CELLS (2026-12-18)
    target:   obt_div2_8 in obtick.cells.CELLS with drive 8
    test:     tests/test_06_cells.py::test_statement_of_work_cell_is_delivered[obt_div2_8] -> unmet
    since:    2026-12-18

[tspc2_8-not-built] obt_tspc2_8: the phase-2 x8 drive of the TSPC divide-by-2 family (obt_tspc2 has drives 1, 2), delivered in the cell registry and through every stage like the other cells
    measured: not built: obt_tspc2_8 is not in obtick.cells.CELLS (2026-12-18)
    target:   obt_tspc2_8 in obtick.cells.CELLS with drive 8
    test:     tests/test_06_cells.py::test_statement_of_work_cell_is_delivered[obt_tspc2_8] -> unmet
    since:    2026-12-18

[dm23rt_1-not-built] obt_dm23rt_1: the phase-2 chainable 2/3 cell with a retimed output (its output re-timed to CLK; the name is ours: 'rt', apart from the 'r' of the reset cells), delivered in the cell registry and through every stage like the other cells
    measured: not built: obt_dm23rt_1 is not in obtick.cells.CELLS (2026-12-18)
    target:   obt_dm23rt_1 in obtick.cells.CELLS
    test:     tests/test_06_cells.py::test_statement_of_work_cell_is_delivered[obt_dm23rt_1] -> unmet
    since:    2026-12-18

[ecl2-cell-not-built] obt_ecl2_1: the npn13G2 single-buffered ECL divide-by-2 biased with pull-down resistors as in the reference papers (later work), in the cell registry
    measured: not built: obt_ecl2_1 is not in obtick.cells.CELLS; no layout, schematic or definition (2026-12-18)
    target:   obt_ecl2_1 in obtick.cells.CELLS
    test:     tests/test_06_cells.py::test_statement_of_work_cell_is_delivered[obt_ecl2_1] -> unmet
    since:    2026-12-18

[ecl2-supply-headroom] obt_ecl2_1 states its supply (params vcc_v) and, at that supply, the largest collector-emitter voltage of any of its HBTs, measured at typ and slow (reports/data/obt_ecl2_1.json, headroom), stays at or below the kit's rated npn13G2 VCE: vce_max = 1.6 V of its model card in sg13g2_hbt_mod.lib (the test reads it from the kit), the BVCEO target of the kit's process specification
    measured: not built: no cell, so no stated supply and no measured VCE (2026-12-18).  For context only (a schematic study in the project's notes, not a cell of this library): at 3.3 V the data and hold pairs sat at VCE 1.53 V when on and reached 1.75-2.02 V while switching at 100 GHz
    target:   a stated supply with every HBT's VCE at or below the kit's vce_max at typ and slow
    test:     tests/test_05_measure.py::test_ecl_stated_supply_has_headroom_below_the_hbt_bvceo -> unmet
    since:    2026-12-18

[ecl2-lef-block] obt_ecl2_1 shipped as a LEF block: lef/obt_ecl2_1.lef committed, one MACRO obt_ecl2_1, CLASS BLOCK, with its SIZE and pins
    measured: not built: lef/obt_ecl2_1.lef is not there (2026-12-18)
    target:   lef/obt_ecl2_1.lef with MACRO obt_ecl2_1, CLASS BLOCK
    test:     tests/test_03_kit_checks.py::test_ecl_divider_is_shipped_as_a_lef_block -> unmet
    since:    2026-12-18

[ecl2-measured-table] obt_ecl2_1's measured table of swing, current and maximum clock at typ and slow, as `obtick report` writes it (reports/data/obt_ecl2_1.json: swing, current and fmax, each ok)
    measured: not built: reports/data/obt_ecl2_1.json is not there (2026-12-18)
    target:   swing, current and fclk,max measured at typ and slow on the extracted cell
    test:     tests/test_05_measure.py::test_ecl_measured_table_of_swing_current_and_fclk_max -> unmet
    since:    2026-12-18

[ecl2-swing-check] CI checks that obt_ecl2_1 reaches its stated swing (statement of work: current-mode and HBT cells also reach their stated swing): the cell is in stage 06, states its swing (params swing_v) and has a swing run at typ and slow there
    measured: not built: obt_ecl2_1 is not a cell of stage 06, and stage 06 has no swing run of any kind (2026-12-18)
    target:   a swing run of obt_ecl2_1 at typ and slow in stage 06, whose test passes
    test:     tests/test_06_cells.py::test_ecl_divider_is_checked_for_its_stated_swing -> unmet
    since:    2026-12-18

[block-design-rule-limits] the block's design-rule limits and input transition: the SDC sets max_transition, max_capacitance, max_fanout and the input transition from the specification (spec/obtick.toml, block) and sign-off STA fails on a violation of any limit
    measured: not built: flow/constraint.sdc sets none of the four and the specification holds no value for them; sign-off STA judges setup and hold slack only (2026-12-18)
    target:   set_max_transition, set_max_capacitance, set_max_fanout and set_input_transition in the SDC, with values from the specification, and sign-off STA failing on a violation
    test:     tests/test_08_flow.py::test_the_sdc_sets_the_design_rule_limits -> unmet
    since:    2026-12-18

28 unmet figures: no release is cut while the list holds a row (`obtick release` refuses).

unmet figures: 28 rows (31 tests still failing their targets, as listed)
645 passed, 0 failed
rc=0
