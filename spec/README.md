# The obtick specification

`spec/obtick.toml` holds every target, limit and tolerance that the code, the tests and the reports judge
against; `obtick/spec.py` reads it (`spec.get("block.clock_period_ns")`), and no other file defines these
numbers.  `$OBTICK_SPEC` names another file: the tests judge changed copies with it.

| table | what it holds | judged by |
|---|---|---|
| `targets` | the target corner; per cell family (longest name prefix) fclk,max, area and energy ratios beside the kit's sg13g2_dfrbp_1 toggle flop (energy per clock period at 1 GHz: the supply plus the charge the clock pin draws from the driver x VDD, for both), the stated minimum clock, the 2/3 chain ratio; the loads the higher drives keep fclk,max into | `obtick report` (obtick/benches/report.py), tests/test_05_measure.py::test_target |
| `function` | the output swing every cell-function bench asks for (fractions of VDD) | obtick/benches/criterion.py, stage 06 |
| `drivers` | the clock drivers' extra output load and their delay and slew balance limits | obtick/benches/function.py, stage 06 |
| `drivers.kit` | the clock buffers compared with the kit buffer of the same drive: which families, at which corners, the ratios of the area and of the input capacitance to the kit buffer's, and of each delay and slew edge to the kit buffer's slower edge of that figure | obtick/benches/function.py kit_problems, stage 06, tools/size_divbuf.py, the buffer reports and SUMMARY |
| `receiver` | the receiver's band, bias point and threshold tolerances | obtick/benches/function.py, stage 06 |
| `liberty` | the search criterion of pulse widths and constraints, the re-simulation and OpenSTA-against-ngspice tolerance and its point, the smoothness of committed tables, the one-core corner time, a restarted point against the whole bench, the time-point budgets of a corner (full and CI's seeded regeneration) | obtick/charlib, obtick/liberty.py, obtick/libreport.py, obtick/libcompare.py, stages 07 |
| `block` | the block's SDC (clock period, I/O delays, output load, derates), the sign-off slack limit, sign-off corners, and each sign-off corner's parasitics | obtick/flow.py (`obtick flow gen` writes flow/constraint.sdc from it), stage 08 |
| `ci` | the CI run's budget (the statement of work: within 60 minutes) and the recorded 2-core run's target | tools/ci_stages.py, tests/test_00_ci.py |

tests/test_01_rules.py shows that every value is read by the code, that the committed SDC and flow config
state the `block` values, and, for one value of each kind, that a copy of this file with that value changed
changes the verdict of the check that reads it.  The block's design-rule limits (max_transition,
max_capacitance, max_fanout) are not in it yet: a row of unmet.toml (block-design-rule-limits).
