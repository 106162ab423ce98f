# `obtick synth`: benchmarks (issue 7)

Status on 2026-12-16: **not done yet, waiting on cells.** The pass, the equivalence checks, STA and the
timing guard work, and so do the tests. But the committed Liberty (`lib/obtick_{typ_1p20V_25C,slow_1p08V_125C}.lib`,
04:37 UTC) has only obt_div2_1/_2/_4, obt_tspc2_*, obt_ckrx_1 and obt_divbuf_*. The benchmarks need
obt_div2r_1 (ripple_16), obt_dm23_1 (divn_16_31) and obt_div2en_1 (en_counter). Only obt_div2r_1 is in
the cell registry today; div2en, dm23 and dm45 were taken out until they pass their gates. So the
mapped-side area and slack of the three benchmarks cannot be measured yet. Every figure below comes from a
run made on this machine. None is estimated.

Regenerate (per benchmark and corner):

    obtick synth tests/cases/<bench>.v --corner typ|slow --compare

The command prints the side-by-side table and writes both netlists to
`build/synth/<bench>/<bench>_{kit,obtick}.v`.

## Set-up used by every run

- Yosys 0.69 with `synth/synth.tcl`. Both modes use the same script and the same kit Liberty for
  `dfflibmap` and `abc -D <period>`. `dont_use` is lgcp_1, sighold, slgcp_1 and dfrbp_2, as in ORFS. The
  obtick mode adds only `extract` (with `synth/patterns/*.v`) and `techmap` (with `synth/obtick_map.v`)
  before technology mapping.
- OpenSTA 3.1.0 with `synth/sta.tcl`: kit Liberty plus the obtick Liberty of the same corner.
  - `clk` has a period of **1.0 ns** (the default of `--period`).
  - Every register output that clocks another register gets a generated clock (`-divide_by 2`, source =
    that register's clock pin).
  - Inputs have 0 ns delay to `clk` and a 0.1 ns transition.
  - Each output has 0 ns delay to the clock of the registers that launch it, and a 5 fF load.
  - "Worst setup slack" is `worst_slack -max` and "hold" is `worst_slack -min`. Hold is reported but
    is not one of the criteria.
  - The ripple_16 hold figure is the `rst_n` removal check against the deep ripple clocks, the same in
    both modes.
- Equivalence (shipped-only netlist vs mapped netlist):
  - **icarus**: both netlists are flattened with Liberty-function models of the kit cells and the
    obtick Verilog models, with every flop starting at 0, and simulated in Icarus. Outputs are compared
    twice in every clock cycle. The stimulus holds every value of the data inputs for 80 cycles (all
    16 ratios of divn_16_31), then gives random data per cycle, random holds of 1..40 and 50..3000
    cycles, and asynchronous reset pulses. X or Z in either netlist fails.
  - **icarus-kit-models**: only for designs with a reset. The netlists themselves run with the kit's
    own UDP Verilog models, compared from the first reset release on.
  - **formal**: a miter of the two flat models goes through `clk2fflogic` (clock and reset are free
    inputs, so ripple clocks are modelled exactly), then AIGER, then `yosys-abc pdr`.
- Timing guard (default on): if the mapped netlist's worst setup slack is below the shipped-only one, the
  guard undoes every match on a path below that slack (clock paths included) and synthesizes again. The
  table lists what it undid.

## 1. The three benchmarks with the committed Liberty (04:37 UTC)

None of the needed cells is in that Liberty, so nothing is mapped and the two netlists are the same
design. This is the pass leaving things alone when it does not have the cell.

| benchmark | corner | period (ns) | cells kit / obtick | area um^2 kit / obtick | worst setup slack ns kit / obtick | worst hold slack ns kit / obtick | mapped | equivalence |
|---|---|---|---|---|---|---|---|---|
| ripple_16 | typ | 1 | 32 / 32 | 870.91 / 870.91 | 0.673 / 0.673 | -2.934 / -2.934 | none | icarus pass; icarus-kit-models pass; formal pass |
| ripple_16 | slow | 1 | 32 / 32 | 870.91 / 870.91 | 0.478 / 0.478 | -4.643 / -4.643 | none | icarus pass; icarus-kit-models pass; formal pass |
| divn_16_31 | typ | 1 | 16 / 16 | 462.67 / 462.67 | 0.431 / 0.431 | -0.501 / -0.501 | none | icarus pass; formal pass |
| divn_16_31 | slow | 1 | 16 / 16 | 462.67 / 462.67 | 0.087 / 0.087 | -0.801 / -0.801 | none | icarus pass; formal pass |
| en_counter | typ | 1 | 26 / 26 | 595.12 / 595.12 | 0.051 / 0.074 | 0.111 / 0.111 | none | icarus pass; formal pass |
| en_counter | slow | 1 | 26 / 26 | 595.12 / 595.12 | -0.517 / -0.485 | 0.159 / 0.159 | none | icarus pass; formal pass |

On en_counter, abc gives a slightly different (faster) netlist of the same cells when the pass has run,
even though it matched nothing.

## 2. Recognition and equivalence, obtick cells as Verilog views (no obtick Liberty)

In this mode the run has no obtick Liberty. `obtick synth` uses the Verilog models of the registered cells
as black boxes, so the mapped area and slack are n/a.

The run at 04:5x UTC was made while obt_div2en_1, obt_dm23_1 and obt_dm45_1 were still registered:

| benchmark | corner | period (ns) | cells kit / obtick | area um^2 kit / obtick | worst setup slack ns kit / obtick | mapped | equivalence |
|---|---|---|---|---|---|---|---|
| ripple_16 | typ | 1 | 32 / 16 | 870.91 / n/a | 0.673 / n/a | 16 x obt_div2r_1 | icarus pass; icarus-kit-models pass; formal pass |
| ripple_16 | slow | 1 | 32 / 16 | 870.91 / n/a | 0.478 / n/a | 16 x obt_div2r_1 | icarus pass; icarus-kit-models pass; formal pass |
| divn_16_31 | typ | 1 | 16 / 5 | 462.67 / n/a | 0.431 / n/a | 4 x obt_dm23_1 | icarus pass; formal pass |
| divn_16_31 | slow | 1 | 16 / 5 | 462.67 / n/a | 0.087 / n/a | 4 x obt_dm23_1 | icarus pass; formal pass |
| en_counter | typ | 1 | 26 / 16 | 595.12 / n/a | 0.051 / n/a | 8 x obt_div2en_1 | icarus pass; formal pass |
| en_counter | slow | 1 | 26 / 16 | 595.12 / n/a | -0.517 / n/a | 8 x obt_div2en_1 | icarus pass; formal pass |

The run at 05:08 UTC, with the registry as it is now (only obt_div2r_1 of the three), gives the same rows
for ripple_16 and "none" for the other two.

## 3. The pass with real Liberty figures: obt_div2_1 (the one family in the committed Liberty)

This is the `guard_case` design of `tests/test_09_synth.py`: stage `a` (clk), stage `b` (clocked by `a`),
and stage `c` (clk), whose Q and ~Q both leave as outputs timed against clk.

| design | corner | period (ns) | cells kit / obtick | area um^2 kit / obtick | worst setup slack ns kit / obtick | worst hold slack ns kit / obtick | mapped | guard undid | equivalence |
|---|---|---|---|---|---|---|---|---|---|
| guard_case | typ | 1 | 7 / 5 | 170.55 / 119.75 | 0.667 / 0.667 | 0.161 / 0.161 | 2 x obt_div2_1 (a, b) | c | icarus pass; formal pass |
| guard_case | slow | 1 | 7 / 5 | 170.55 / 119.75 | 0.463 / 0.463 | 0.256 / 0.256 | 2 x obt_div2_1 (a, b) | c | icarus pass; formal pass |

Without the guard (`--no-guard`), `c` is mapped as well. Its output path is then slower than with the
kit flop: worst slack 0.664 vs 0.667 ns at typ and 0.458 vs 0.463 ns at slow. That is why the guard exists.

In the committed Liberty, CLK->Q of the obtick dividers is longer than the kit flop's. This was measured
with OpenSTA, arrival at an output with a 5 fF load, 0.1 ns clock transition, 1 ns clock:

| cell | typ | slow |
|---|---|---|
| obt_div2_1 | 0.271 ns | 0.436 ns |
| obt_div2_2 | 0.325 ns | 0.520 ns |
| obt_div2_4 | 0.428 ns | 0.680 ns |
| sg13g2_dfrbpq_1 | 0.169 ns | 0.263 ns |

So a mapping saves area (29.03 vs 48.99 um^2 per flop, plus the inverter) but can lose slack on paths
that start at the divider. The guard keeps the "no slower" criterion true by construction. Note also that
the obtick cells' `min_pulse_width` on CLK reads as 0.000 ns required in OpenSTA.

## Test runtime

`tests/test_09_synth.py` on this machine:
- With the committed Liberty: 16 s (13 passed, 24 skipped for the missing cells).
- With every registered cell as a Verilog view: 16-23 s.
- Each benchmark run (two syntheses, two STA runs, two or three equivalence checks) takes 2-5 s.
  ripple_16 is the slowest at 133,072 simulated cycles.
