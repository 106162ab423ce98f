# obtick block through OpenROAD-flow-scripts, kit DRC, kit LVS and OpenSTA

**Status: PASS with all 14 cells** (latest run, below): every cell placed and routed in the block
(obt_dm23_1 as a 3-stage 2/3 chain; obt_ckinv_1 as the copy ORFS cloned it into), routing DRC 0,
merged GDS kit DRC 0 items, kit LVS match with fillers and decaps, STA at typ and slow with every
obtick pin constrained and no negative slack.  Not shown yet: a register clocked by obt_ckinv_1's
output (row block-inverted-clock-register of unmet.toml), and the SDC's design-rule limits (row
block-design-rule-limits).

## Latest run (2026-12-19, 14 cells)

`pytest tests/test_08_flow.py` on the main checkout with the re-sized obt_divbuf_4 and obt_divbuf_8
(template v2, 8 and 13 sites) and the lib/*.lib regenerated for them (the files committed with them), under `taskset -c 6,7` (NUM_CORES 2) with a
one-core Liberty benchmark on another core (load average 1.3 at the end, 1 min); 21 passed and 2 unmet in
173 s.  Liberty: the committed lib/*.lib (14 cells).  Corners typ (mos_tt, 1.20 V, 25 C) and slow (mos_ss,
1.08 V, 125 C), `set_load 0.01` pF on every port, input clock 2.5 ns.  From WORK_HOME/block.md and
result.json of that run:

| item | value |
|---|---|
| instances (no fillers) | 160 (16 obtick: one of each cell, three obt_dm23_1, obt_ckinv_1 as its clone u_obt_ckinv_1_37; 144 kit) |
| cell area | 3044.56 um2 |
| core / die area | 7762 / 22500 um2 |
| utilisation | 39.2 % |
| clocks timed (typ, slow) | 13, 13; unconstrained obtick pins 0 |
| worst slack typ setup / hold | 0.9117 / 0.2015 ns (TNS 0) |
| worst slack slow setup / hold | 0.2971 / 0.3491 ns (TNS 0) |
| routing DRC violations | 0 |
| kit DRC --no_density | 0 items |
| kit LVS --run_mode=deep | match |

| step | orfs_synth | floorplan | place | cts | route | finish | CDL + pins | kit_drc | kit_lvs | sta typ+slow | total |
|---|---|---|---|---|---|---|---|---|---|---|---|
| seconds | 5.6 | 7.0 | 8.5 | 5.6 | 49.1 | 13.5 | 0.1 | 38.8 | 5.9 | 0.3 | 134.4 |

The clock inverter in the block: ORFS's cts.tcl starts with `repair_clock_inverters`, which replaces a
clock inverter by a copy next to each of its loads (here one: the kit buffer to ckout[0]), named
`u_obt_ckinv_1_<n>`.  The instance, pin and STA checks take those copies for the planned instance
(`obtick.flow.routed_names`; no other cell may be replaced so).  On the first run with the inverter
(2026-12-18) the copies had VDD and VSS on no net, because flow/dont_touch.tcl marked them dont_touch
after CTS and ODB skips a dont_touch instance in the final global_connect (kit LVS NoMatch); the hook
now runs `global_connect` before it marks.  With a monitor flop on the inverter's output, CTS balanced
the inverted branch against chain2's registers (three delay buffers) and the reset's removal check at
mon_q[3] failed, hold WNS -0.123 ns typ / -0.494 ns slow; so the inverter clocks no monitor flop yet.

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
  - `obt_ckrx`, `obt_ckinv` and `obt_divbuf` (the obtick cells without CLK) are dont_touch from the
    PDN step on. Their Liberty function is a buffer or an inverter, so timing-driven `remove_buffers`
    would otherwise delete them.
  - The flag is released for CTS, which must reconnect their inputs, and set again after it, after a
    `global_connect` that gives VDD/VSS to the instances CTS made (clones of the clock inverter).
- **Timing repair corners:** `CORNERS = typ slow`.
- **Die:** DIE_AREA 0 0 150 150, CORE_AREA 30.24 30.24 119.52 119.7.
- **Block:**
  - clk drives obt_ckrx, which gives ck0. ck0 clocks a bank of every divider.
  - The divbufs and the clock inverter take the last divided clock of the chain and drive the ckout
    ports.
  - The control pins (RESET_B) come from a config shift register of kit flops.
  - Every divided clock clocks a kit monitor flop, except the inverter's output (see above).
  - A chain of 3 obt_dm23_1 stages: FOUT clocks the next stage, and MODOUT goes to the previous
    stage's MODIN.

## Checks and their negative controls (tests/test_08_flow.py)

| check | negative control (in the test) |
|---|---|
| every planned obtick instance is placed, its signal pins are routed, and VDD/VSS are on the supply nets | a missing instance, an unrouted pin and a supply pin off its net are each reported |
| a clock inverter counts as placed when ORFS cloned it (u_obt_ckinv_1_<n>, same master) | a buffer's clone, a clone of another master and a name that merely starts alike are not taken; an unpowered clone is reported |
| kit DRC on the merged GDS | a Metal1 line of 0.08 um in the top cell and a 0.095 um Via1 inside an obtick master give M1.a and V1.a |
| kit LVS (deep) | two nets swapped on one obtick instance in the routed CDL: mismatch, naming that instance |
| the routed CDL holds decaps and fillers | a CDL without decaps is reported |
| STA: every obtick pin is timed, and the generated clocks exist | an SDC without the generated clocks leaves the divider outputs unconstrained |
| routing DRC count | a report with 2 violations counts 2 |
| WORK_HOME is outside the repo and $FLOW_HOME | a path in the repo, the repo's parent, a path under FLOW_HOME and FLOW_HOME's parent are each refused |
| a foreign WORK_HOME is never deleted | a folder without the marker is refused and left intact |
