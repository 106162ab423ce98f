# obtick block through OpenROAD-flow-scripts, kit DRC, kit LVS and OpenSTA

**Status: PASS with all 13 cells** (latest run, below): every cell placed and routed in the block
(obt_dm23_1 as a 3-stage 2/3 chain), routing DRC 0, merged GDS kit DRC 0 items, kit LVS match with
fillers and decaps, STA at typ and slow with every obtick pin constrained and no negative slack.

## Latest run (2026-12-17, 13 cells)

`pytest tests/test_08_flow.py` on the main checkout at the commit that put the 13-cell Liberty in `lib/`,
under `taskset -c 2,3` (NUM_CORES as the flow chose: 3 threads on 2 cores) with the machine loaded by
stage 07 on four other cores; 20 passed in 453 s.  Liberty: the committed lib/*.lib (13 cells, one
ngspice session per corner).  Corners typ (mos_tt, 1.20 V, 25 C) and slow (mos_ss, 1.08 V, 125 C),
`set_load 0.01` pF on every port, input clock 2.5 ns.  From WORK_HOME/block.md of that run:

| item | value |
|---|---|
| instances (no fillers) | 154 (15 obtick: one of each cell, three obt_dm23_1; 139 kit) |
| cell area | 3015.53 um2 |
| core / die area | 7762 / 22500 um2 |
| utilisation | 38.8 % |
| clocks timed (typ, slow) | 13, 13; unconstrained obtick pins 0 |
| worst slack typ setup / hold | 1.1272 / 0.1936 ns (TNS 0) |
| worst slack slow setup / hold | 0.5752 / 0.3348 ns (TNS 0) |
| routing DRC violations | 0 |
| kit DRC --no_density | 0 items |
| kit LVS --run_mode=deep | match |

| step | orfs_synth | floorplan | place | cts | route | finish | CDL + pins | kit_drc | kit_lvs | sta typ+slow | total |
|---|---|---|---|---|---|---|---|---|---|---|---|
| seconds | 10.8 | 14.3 | 17.6 | 14.4 | 127.3 | 29.2 | 0.2 | 91.4 | 14.9 | 0.8 | 321.0 |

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
  - A chain of 3 obt_dm23_1 stages: FOUT clocks the next stage, and MODOUT goes to the previous
    stage's MODIN.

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
