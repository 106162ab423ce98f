# obtick block through OpenROAD-flow-scripts, kit DRC, kit LVS and OpenSTA (issue 6)

**Status: PASS for the 11 cells now in the registry** (latest run, below): routed block, merged GDS,
kit DRC, kit LVS with fillers and decaps, and STA at typ and slow.  `obt_dm23_1` and `obt_dm45_1` are
PENDING: in a run with obt_dm23_1 in the block the detailed router stopped with DRT-0073 (no access
point for MODIN) on three of the four chain cells, so it was taken out of the registry; obt_dm45_1
has no typ Liberty yet.

## Latest run (2026-12-16, 11 cells)

`pytest tests/test_08_flow.py` on the main checkout at the commit that made obt_dm23_1 pending, under
`taskset -c 0,1` (NUM_CORES as the flow chose: 3 threads on 2 cores) with the machine loaded by
other characterization runs; 20 passed in 501 s.  Liberty: the committed lib/*.lib (11 cells).
Corners typ (mos_tt, 1.20 V, 25 C) and slow (mos_ss, 1.08 V, 125 C), `set_load 0.01` pF on every
port, input clock 2.5 ns.  From WORK_HOME/block.md of that run:

| item | value |
|---|---|
| instances (no fillers) | 105 (11 obtick, 94 kit) |
| cell area | 1934.15 um2 |
| core / die area | 7762 / 22500 um2 |
| utilisation | 24.9 % |
| worst slack typ setup / hold | 0.8918 / 0.1796 ns |
| worst slack slow setup / hold | 0.2729 / 0.3074 ns |
| routing DRC violations | 0 |
| kit DRC --no_density | 0 items |
| kit LVS --run_mode=deep | match |

| step | orfs_synth | floorplan | place | cts | route | finish | kit_drc | kit_lvs | sta typ+slow | total |
|---|---|---|---|---|---|---|---|---|---|---|
| seconds | 6.3 | 11.9 | 14.1 | 39.8 | 87.6 | 163.8 | 87.6 | 12.8 | 0.4 | 424.9 |

The sections below describe the earlier 10-cell run.

## How to run

```
make -C flow                  # = obtick flow run: ORFS, routing DRC, instance/pin check, kit DRC, kit LVS, STA typ+slow
make -C flow NUM_CORES=2 WORK=$TMPDIR/my_flow
make -C flow gen              # regenerate tests/cases/obtick_block.v and flow/constraint.sdc from the cell list
python3 -m pytest tests/test_08_flow.py
```

- **WORK_HOME** is `$OBTICK_FLOW_WORK` if that is set. Otherwise it is `obtick_flow_<hash of the
  checkout path>` in the system temp dir.
  - The flow refuses a WORK_HOME that is inside the repo or under `$FLOW_HOME`, or that contains either.
  - It never deletes a folder that it did not create: the marker is `.obtick_flow_work`.
- **$FLOW_HOME** is checked after the run: no file under it may be newer than the start of the run.
- **Outputs:** `result.json` and `block.md` are in WORK_HOME, and the sign-off outputs are in
  `WORK_HOME/signoff/`.

## The earlier 10-cell run

- **What was run:** a clean clone of `h/flow` at 679e5e2, cloned into /tmp on 2026-12-16 at
  06:34 UTC. I ran `obtick build all` (14 s), then
  `pytest tests/test_08_flow.py`, both under `taskset -c 0,1` with `NUM_CORES=2`.
- **Load:** other helpers were loading the machine at the same time (load average about 7 on
  8 cores), so the times below are pessimistic.
- **Liberty:** the committed `lib/obtick_{typ_1p20V_25C,slow_1p08V_125C,fast_1p32V_m40C}.lib` from
  commit 9bfeec8. Their owner is regenerating them, so the slack figures below belong to that version.
- **Corners:**
  - **typ:** mos_tt, 1.20 V, 25 C
  - **slow:** mos_ss, 1.08 V, 125 C
  - The kit `sg13g2_stdcell` Liberty of the same corner is used alongside ours.
  - Output load: `set_load 0.01` pF on every port.
  - Input clock: 2.5 ns (400 MHz).

| item | value |
|---|---|
| obtick cells in the registry / placed in the block | 10 / 10 (one instance each) |
| instances without fillers | 97: 10 obtick, 87 kit (12 dfrbpq_1, 33 buf_4 and 1 buf_8 from CTS, 18 buf_1, 7 dlygate4sd3_1, 11 inv_1, 1 inv_4, 4 gates) |
| filler and decap instances | 447 decap_8, 26 decap_4, 31 fill_2, 20 fill_1 |
| cell area (without fillers) | 1747.27 um2 |
| die / core | 150 x 150 um (22500 um2) / 7762 um2 |
| utilisation | 22.5 % |
| clocks | clk and 7 generated clocks, one per divider output (div2_1/_2/_4, div2r_1, tspc2_1/_2, tspc2r_1) |
| worst slack typ (setup / hold) | 0.937 / 0.185 ns, TNS 0 |
| worst slack slow (setup / hold) | 0.337 / 0.305 ns, TNS 0 |
| unconstrained obtick pins, typ and slow | 0 of 22, and 0 of 22 |
| routing DRC (`5_route_drc.rpt`) | 0 violations |
| obtick instances placed, signal pins connected and routed, VDD/VSS on the supply nets | 10 of 10, yes |
| kit DRC `run_drc.py --no_density` (main + maximal) on the merged `6_final.gds` | **0 items** (rc 0) |
| kit LVS `run_lvs.py --run_mode=deep`: routed CDL with fillers and decaps, against kit CDL + `build/obtick.cdl` | **match** |
| files changed under $FLOW_HOME | none |

Runtime per step, in seconds (NUM_CORES=2, `taskset -c 0,1`):

| synth | floorplan | place | cts | route | finish | CDL + pin check | kit DRC | kit LVS | STA typ | STA slow | flow total |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 5.6 | 10.0 | 18.8 | 9.1 | 71.6 | 21.1 | 0.3 | 92.8 | 13.1 | 0.2 | 0.2 | **242.8** |

- **Stage 08:** all of `tests/test_08_flow.py` took **317 s** with 20 passed. That is the flow plus
  the negative controls. The DRC control re-runs kit DRC on a damaged GDS, and the LVS control re-runs
  kit LVS.
- **Earlier runs:** two runs on the work tree, under the same CPU limit and load, took 274 s and
  290 s for the flow. Those runs placed fill cells only, without decaps.

## What changed since the last report

- **The LEF:** the LEF now carries Via1 and supply-Metal2 as obstructions. With it, the five kit DRC items
  and the ckrx LVS short from the last report are gone: 0 items, and LVS matches. The redesigned
  obt_div2_1, _2 and _4 route and pass as well.
- **The M1.d item:** the `M1.d` inside obt_div2_2 (last report, item 2) is no longer present.
- **Decaps:** `FILL_CELLS` now holds `sg13g2_decap_8 sg13g2_decap_4 sg13g2_fill_2 sg13g2_fill_1`.
  - A note from another design says decaps break M1.b, but in this block they do not: kit DRC gives
    0 items with them.
  - The flow checks that the routed CDL given to LVS holds decap and fill instances.
- **WORK_HOME** moved out of the repo, as described above.
- **No cell-layout defect** was exposed by this run.

## Flow choices (see flow/config.mk, flow/*.tcl)

- **Extra library:**
  - The cells come in through ADDITIONAL_LEFS, ADDITIONAL_TYP/SLOW/FAST_LIBS (the platform's
    per-corner variables) and ADDITIONAL_GDS.
  - CDL_FILE is the kit CDL plus `build/obtick.cdl`.
  - `DONT_USE_CELLS += obt_*` keeps abc, dfflibmap and the resizer from picking obtick cells.
- **dont_touch:**
  - `obt_ckrx` and `obt_divbuf` are dont_touch from the PDN step on. Their Liberty function is a
    buffer, so timing-driven `remove_buffers` would otherwise delete them.
  - The flag is released for CTS, which must reconnect their inputs, and set again after it.
- **Timing repair corners:** `CORNERS = typ slow`.
- **Die:** DIE_AREA 0 0 150 150, CORE_AREA 30.24 30.24 119.52 119.7.
- **Block:**
  - clk drives obt_ckrx, which gives ck0. ck0 clocks a bank of every divider.
  - The divbufs take the first divided clock and drive the ckout ports.
  - The control pins (RESET_B) come from a config shift register of kit flops.
  - Every divided clock clocks a kit monitor flop.
  - When dm23 lands, a chain of 3 stages is generated: FOUT clocks the next stage, and MODOUT goes to
    the previous stage's MODIN.

## Checks and their negative controls (tests/test_08_flow.py)

| check | negative control (in the test) |
|---|---|
| every planned obtick instance is placed, its signal pins are routed, and VDD/VSS are on the supply nets | a missing instance, an unrouted pin and a supply pin off its net are each reported |
| kit DRC on the merged GDS | a Metal1 line of 0.08 um in the top cell and a 0.095 um Via1 inside an obtick master give M1.a and V1.a |
| kit LVS (deep) | two nets swapped on one obtick instance in the routed CDL: mismatch, naming that instance |
| the routed CDL holds decaps and fillers | a CDL without decaps is reported |
| STA: every obtick pin is timed, and the generated clocks exist | an SDC without the generated clocks leaves the divider outputs unconstrained |
| routing DRC count | a report with 2 violations counts 2 |
| WORK_HOME is outside the repo and $FLOW_HOME | a path in the repo, the repo's parent, a path under FLOW_HOME and FLOW_HOME's parent are each refused |
| a foreign WORK_HOME is never deleted | a folder without the marker is refused and left intact |

## Open

- **CI:** stage 08 is not enabled yet. `tools/ci_stages.py` (not mine) must add
  `"08 OpenROAD block"` to `ENABLED`. It takes about 5.3 min under `taskset -c 0,1`.
- **Pending cells:** obt_div2en_1, obt_dm23_1 and obt_dm45_1. The plan, the SDC ratios (dm23: 2,
  dm45: 4) and the chain are generated for them already, and a test with stand-in cells covers that.
  The flow itself has not run with them yet.
- **Liberty:** the slack figures must be re-run when the regenerated Liberty lands. The test reuses a
  run only if the Liberty hashes the same.
