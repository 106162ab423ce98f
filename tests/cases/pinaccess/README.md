# Pin-access run outputs (fixtures of tests/test_04_errors.py)

The OpenROAD log (`openroad_log.txt`: the run's `openroad.log`, renamed since `*.log` is not tracked) and
report of one `pinaccess.run_once` each, from real runs of `pinaccess.check` on
`obt_div2_1` at one position per orientation (`phases=((0, 0),)`), 2026-12-20:

- `clean/`: the cell's LEF as built; the run ends `DONE` (exit code 0, `[INFO DRT-0166] Complete pin access.`).
- `no_access/`: the LEF with CLK cut to a 0.02 um sliver (`sliver_pin` of tests/faults/lef.py); the router stops with
  `[ERROR DRT-0073]` for CLK in N, FN, FS and S, the report ends `ERROR DRT-0073` (exit code 3).

The run folder in the log is written `RUN` and the ORFS flow folder `$FLOW_HOME`; nothing else is changed.
The tests read them through `pinaccess.outcome` (the parse step of every run), whole and garbled, since a
full run of the router takes about 25 s per cell (the full runs are tests/test_03_pin_access.py).
