# obtick block through OpenROAD-flow-scripts, kit DRC, kit LVS and OpenSTA (issue 6)

**Status: FAIL. The flow works, and in the run below it found two defects in the cell library: the
merged GDS fails kit DRC (5 items) and kit LVS (a short at obt_ckrx_1). Both trace back to the LEF, which
leaves out the cells' internal Metal2 and Via1. Nothing here passes yet.**

## How to run

```
make -C flow                  # = obtick flow run: ORFS, routing DRC, instance/pin check, kit DRC, kit LVS, STA typ+slow
make -C flow NUM_CORES=2 WORK=../build/flow_work
make -C flow gen              # regenerate tests/cases/obtick_block.v and flow/constraint.sdc from the cell list
python3 -m pytest tests/test_08_flow.py
```

- The design is `tests/cases/obtick_block.v`. It is generated from the cell registry, and a test
  checks that the committed copy is current.
- The config is `flow/config.mk`. ORFS is run as `make -f $FLOW_HOME/Makefile` with
  WORK_HOME=build/flow. The run checks that no file under $FLOW_HOME is newer than its start. In this
  run none was.
- The results are in `build/flow/result.json` and `build/flow/block.md`. The sign-off outputs are in
  `build/flow/signoff/`.

## The run behind these numbers

- **When and what:** 2026-12-16 04:57 UTC. The views were `lef/obtick.lef`, `build/obtick.gds` and
  `build/obtick.cdl` as built at 04:12, with 9 cells. The Liberty was the characterised
  `lib/obtick_{typ_1p20V_25C,slow_1p08V_125C}.lib` written at 04:37 (real Liberty, not a provisional one).
- **Why 9 cells:** these are the cells that had Liberty and views at that time. `obt_div2r_1`,
  `obt_div2en_1`, `obt_dm23_1` and `obt_dm45_1` were in the registry but had no Liberty, and
  `obtick build all` did not complete on the sources of that moment. The block as now generated has all 13
  cells, and the flow refuses to run until the LEF, GDS, CDL and Liberty cover every cell.
- **Where:** the run was made in a copy of the tree, under `taskset -c 0,1` with **NUM_CORES=2**, to
  stand in for the 2-core CI machine.
- **Fast corner:** `lib/obtick_fast_*.lib` did not exist yet. The flow does not read it: CORNERS is typ
  and slow.

| item | value |
|---|---|
| instances (no fillers) | 87 (9 obtick, 78 kit: 10 dfrbpq_1, 32 buf_4 (CTS), 17 buf_1, 6 dlygate4sd3_1, 10 inv_1, 2 gates) |
| cell area | 1542.24 um2 |
| die / core | 150 x 150 um (22500 um2) / 7762 um2 |
| utilisation | 19.9 % |
| clocks | clk (2.5 ns) and 6 generated clocks (one per divider output) |
| worst slack typ (setup / hold) | 0.898 / 0.191 ns, TNS 0 |
| worst slack slow (setup / hold) | 0.267 / 0.330 ns, TNS 0 |
| unconstrained obtick pins (typ, slow) | 0, 0 |
| routing DRC (5_route_drc.rpt) | 0 violations |
| obtick instances placed, every signal pin connected and routed, VDD/VSS on the supply nets | 9 of 9, yes |
| kit DRC `run_drc.py --no_density` on 6_final.gds | **5 items: V1.b 2, M2.a 2, M1.d 1** |
| kit LVS `run_lvs.py --run_mode=deep`, CDL written with fillers | **mismatch** (net u_obt_ckrx_1_x / VDD) |

Runtime per step (seconds, NUM_CORES=2, 2 CPUs):

| synth | floorplan | place | cts | route | finish | CDL+pin check | kit DRC | kit LVS | STA typ | STA slow | total |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 5.6 | 9.5 | 11.4 | 9.6 | 48.8 | 16.8 | 0.2 | 62.7 | 9.4 | 0.2 | 0.2 | **174.8** |

A run with 3 cores and no CPU limit took about 105 s for 5 cells, using a provisional Liberty in
build/. That Liberty was for development only, and none of its numbers appear above.

## What the flow found

1. **The LEF leaves out the cells' internal Metal2 and Via1, so the router shorts to them.** This
   causes both the DRC items and the LVS mismatch.
   - **In this run:** `obt_ckrx_1`'s GDS has 7 internal Metal2 straps and 22 Via1 cuts, and its LEF
     OBS lists only Metal1.
   - **V1.b and M2.a:** these errors are at u_obt_ckrx_1. The router placed a Via1 0.11 um from a cell
     cut, and its Metal2 met a cell strap.
   - **LVS:** the extracted layout has no separate u_obt_ckrx_1_x net, because it merged with VDD.
   - **Earlier scratch run:** on an earlier version of the views, a router Via1 partly overlapped
     obt_div2_4's own Via1 under the Q pin, giving V1.a 2 and M2.c1 1.
   - **Fix tried:** adding the GDS Via1 cuts as `OBS LAYER Via1` in a scratch copy of the LEF made kit
     DRC clean on that block.
   - **Fix needed (owner of `obtick/views/lef.py`):** write every internal Metal2 and Via1 shape as OBS,
     or as part of the pin PORT where it belongs to the pin.
2. **`M1.d` (minimum Metal1 area) inside obt_div2_2.** The shape is the Metal1 rectangle
   5.18,2.54 to 5.47,2.75, of 0.061 um2. It is reported in the cell's own coordinates. I did not re-run
   the cell check on the 04:12 build, so I don't know whether `obtick check` catches it.
3. **A tspc2r_1 layout version with no pin access.** On the 03:27 build, detailed-route pin access
   (DRT-0085) failed: the internal Metal2 OBS strips leave no room for a Via1 and Metal2 pad on CLK or
   RESET_B. Removing the Metal2 OBS from a copy of the LEF made pin access succeed. The 04:12 build
   routes.
4. **divbuf LVS mismatch (03:2x build).** The tied-off NMOS `ND1` in the CDL was not extracted.
   `obtick check obt_divbuf_4` failed on its own too at that time.
5. **OpenSTA 3.1.0 hang.** `create_generated_clock -source <cell>/CLK` without `-master_clock` never
   returns from the timing search if the cell's CLK has a `min_pulse_width` arc. This made ORFS
   floorplan (check_setup) hang with the real Liberty. It can be reproduced with one obt_div2_1 and one
   generated clock. The generated SDC now names `-master_clock` explicitly. No check was removed.
6. **lvs.py reads the wrong log.** `obtick/lvs.py` looks for `run_dir/<topcell>.log`, but run_lvs.py
   names the log after the GDS file (`6_final.log`). The verdict still comes from stdout, so it is right.
   The owner of lvs.py may want to fix the path.

## Flow choices (see flow/config.mk, flow/*.tcl)

- **Extra library:**
  - Added through ADDITIONAL_LEFS, ADDITIONAL_TYP/SLOW/FAST_LIBS and ADDITIONAL_GDS.
  - CDL_FILE is the kit CDL plus build/obtick.cdl.
  - `DONT_USE_CELLS += obt_*` keeps abc, dfflibmap and the resizer from choosing obtick cells.
    The yosys log shows `-dont_use obt_*`.
- **dont_touch for the clock receiver and buffers:**
  - `obt_ckrx` and `obt_divbuf` have Liberty buffer functions. Timing-driven global placement's
    `remove_buffers` deleted them.
  - They are set dont_touch in POST_PDN_TCL and POST_CTS_TCL, and released in PRE_CTS_TCL.
  - The flag cannot be set earlier: with it set before the PDN, global_connect left their VDD/VSS
    unconnected, which LVS caught. Nor can it stay on through CTS: CTS must reconnect their inputs, and
    ODB refuses to change a dont_touch instance's connections.
- **Timing repair corners:** `CORNERS = typ slow`. With typ only, the slow corner kept a removal
  violation of -0.04 ns.
- **Fill:** `FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2`, with no decaps.
- **Die:** DIE_AREA 0 0 150 150, CORE_AREA 30.24 30.24 119.52 119.7.
- **Block:**
  - clk drives obt_ckrx, which gives ck0.
  - ck0 drives a chain of obt_dm23 cells (3 stages: FOUT clocks the next stage, MODOUT goes to the
    previous stage's MODIN) and a bank of every divider.
  - The buffers obt_divbuf_4 and _8 take the chain output and drive the ckout ports.
  - Every control pin (P, MODIN of the last stage, RESET_B, EN, MODE) comes from a config shift register
    of kit flops. RESET_B, EN and MODIN reset to 1.
  - Every divided clock also clocks a kit monitor flop, so each generated clock reaches a timed endpoint.
  - Generated clocks use each family's smallest ratio: 2 for div2, tspc2 and dm23, and 4 for dm45.
- **Checks:** `flow/post.tcl` (odb instance and pin report, `write_cdl -include_fillers`) and
  `flow/sta.tcl` (every obtick pin is a clocked pin whose clock times paths, or sits on a constrained
  data path).
- **Negative controls in tests/test_08_flow.py:**
  - A missing instance, an unrouted pin and a supply pin off its net: the instance check catches each.
  - Two nets swapped on one obtick instance in the routed CDL: kit LVS fails, and the mismatch names
    that instance.
  - An SDC without the generated clocks: STA reports the divider outputs as unconstrained.
  - A routing report with violations: the count catches it.
