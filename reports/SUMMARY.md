# obtick: summary of the measured cells

One row per delivered cell, from `obtick report CELL` (reports/<cell>.md has every figure and its bench), written by `obtick summary`.  All figures: Magic RC extraction of our GDS and of the kit cell, ngspice with the kit models.  typ (mos_tt, 1.20 V, 25 C), slow (mos_ss, 1.08 V, 125 C).  Load: the input of the kit sg13g2_inv_4 (buffers and inverters: plus the stated capacitance); clock: PWL with 20 ps ramps through the kit sg13g2_buf_2.  Dividers are compared with the kit sg13g2_dfrbp_1 wired as a toggle flop, buffers and inverters with the kit cell of the same function (obt_divbuf_4 - sg13g2_buf_4, obt_divbuf_8 - sg13g2_buf_8, obt_ckinv_1 - sg13g2_inv_1).  'x kit' = cell / kit reference on the same bench.

Runs: each row comes from `obtick report CELL` (all corners) on the day its reports/data/<cell>.json states: 2026-12-18: obt_ckinv_1; 2026-12-19: obt_div2_1, obt_div2_2, obt_div2_4, obt_div2r_1 (energy, sens measured; 14 figures kept from 2026-12-17), obt_div2en_1 (energy measured; 18 figures kept from 2026-12-17), obt_tspc2_1 (energy measured; 18 figures kept from 2026-12-16), obt_tspc2_2 (energy measured; 18 figures kept from 2026-12-16), obt_tspc2r_1 (energy measured; 18 figures kept from 2026-12-16), obt_dm23_1 (energy, sens, static measured; 15 figures kept from 2026-12-17), obt_dm45_1 (energy, sens measured; 14 figures kept from 2026-12-17), obt_divbuf_4, obt_divbuf_8; 2026-12-20: obt_ckrx_1.  The newest is 2026-12-20.

| cell | kind | area um2 (x kit) | function typ / slow | static test / minimum clock | fclk,max typ (x kit) | fclk,max slow (x kit) | energy/cycle, 1 GHz, slow (x kit) | leakage, slow (x kit) | buffer / inverter: delay / slew rise, fall at its stated load, slow (kit) | receiver: bias typ; min. amplitude at 1-2 GHz typ / slow | targets at slow |
|---|---|---|---|---|---|---|---|---|---|---|---|
| obt_div2_1 | divider | 27.22 (0.52x) | pass / pass | pass / pass | 3.178 GHz (1.21x) | 1.974 GHz (1.22x) | 43.4 fJ (0.69x) | 1.44 nW (0.49x) | - | - | fclk,max 1.22x (**not met**); area 0.52x (met); energy per cycle 0.69x (met) |
| obt_div2_2 | divider | 32.66 (0.62x) | pass / pass | pass / pass | 3.171 GHz (1.20x) | 1.968 GHz (1.22x) | 48.1 fJ (0.77x) | 1.79 nW (0.61x) | - | - | fclk,max 1.22x (**not met**); fclk,max into 4x load (vs kit at 1x) 1.21x (**not met**); area 0.62x (**not met**); energy per cycle 0.77x (**not met**) |
| obt_div2_4 | divider | 38.10 (0.72x) | pass / pass | pass / pass | 3.224 GHz (1.22x) | 1.990 GHz (1.23x) | 52.2 fJ (0.83x) | 2.20 nW (0.75x) | - | - | fclk,max 1.23x (**not met**); fclk,max into 8x load (vs kit at 1x) 1.20x (**not met**); area 0.72x (**not met**); energy per cycle 0.83x (**not met**) |
| obt_div2r_1 | divider | 34.47 (0.66x) | pass / pass | pass / pass | 2.077 GHz (0.79x) | 1.275 GHz (0.79x) | 43.2 fJ (0.69x) | 1.19 nW (0.40x) | - | - | none stated |
| obt_div2en_1 | divider | 43.55 (0.83x) | pass / pass | pass / pass | 1.621 GHz (0.62x) | 995.2 MHz (0.62x) | 40.9 fJ (0.65x) (did not divide) | 1.22 nW (0.42x) | - | - | none stated |
| obt_tspc2_1 | divider | 25.40 (0.48x) | pass / pass | typ: passes at 1.00 MHz, fails at 1.00 kHz, lowest 6.98 kHz; slow: passes at 1.00 MHz, fails at 1.00 kHz, lowest 60.4 kHz | 5.337 GHz (2.03x) | 3.263 GHz (2.02x) | 32.8 fJ (0.52x) | 3.01 uW (1023.17x) (clock stopped: decayed dynamic nodes draw short-circuit current) | - | - | fclk,max 2.02x (met); stated minimum clock, shown at slow 1.00 MHz (met) |
| obt_tspc2_2 | divider | 29.03 (0.55x) | pass / pass | typ: passes at 1.00 MHz, fails at 1.00 kHz, lowest 5.62 kHz; slow: passes at 1.00 MHz, fails at 1.00 kHz, lowest 48.7 kHz | 5.139 GHz (1.95x) | 3.111 GHz (1.93x) | 36.4 fJ (0.58x) | 3.01 uW (1023.49x) (clock stopped: decayed dynamic nodes draw short-circuit current) | - | - | fclk,max 1.93x (**not met**); stated minimum clock, shown at slow 1.00 MHz (met) |
| obt_tspc2r_1 | divider | 32.66 (0.62x) | pass / pass | typ: passes at 1.00 MHz, fails at 1.00 kHz, lowest 6.98 kHz; slow: passes at 1.00 MHz, fails at 1.00 kHz, lowest 60.4 kHz | 4.989 GHz (1.89x) | 3.044 GHz (1.89x) | 33.9 fJ (0.54x) | 3.11 uW (1054.40x) (clock stopped: decayed dynamic nodes draw short-circuit current) | - | - | fclk,max 1.89x (**not met**); stated minimum clock, shown at slow 1.00 MHz (met) |
| obt_dm23_1 | divider | 48.99 (0.93x) | pass / pass | typ: passes at 1.00 MHz, fails at 1.00 kHz, lowest -; slow: passes at 1.00 MHz, fails at 1.00 kHz, lowest - | 2.437 GHz (0.93x) | 1.495 GHz (0.93x) | 48.6 fJ (0.77x) | 2.83 uW (961.27x) (clock stopped: decayed dynamic nodes draw short-circuit current) | - | - | 4-cell chain fclk,max (word 31) vs the chain of kit flops and gates 1.25x (**not met**) |
| obt_dm45_1 | divider | 56.25 (1.07x) | pass / pass | typ: passes at 1.00 MHz, fails at 1.00 kHz, lowest -; slow: passes at 1.00 MHz, fails at 1.00 kHz, lowest - | 2.485 GHz (0.94x) | 1.534 GHz (0.95x) | 47.3 fJ (0.75x) | 365 nW (123.77x) (clock stopped: decayed dynamic nodes draw short-circuit current) | - | - | none stated |
| obt_ckrx_1 | receiver | 21.77 | pass / pass (stated range and bias) | - | - | - | - | - | - | bias 591 mV; 1.22 GHz: 18 mV / 85 mV; 2.29 GHz: 110 mV / none up to VDD/2 | none stated |
| obt_ckinv_1 | inverter | 5.44 (1.00x) | FAIL / pass | - | - | - | - | - | 0 F: 81/82 ps, 121/109 ps (sg13g2_inv_1: 81/75 ps, 120/94 ps) | - | balanced within 10% / 15%: FAIL / pass |
| obt_divbuf_4 | buffer | 14.52 (1.00x) | pass / pass | - | - | - | - | - | 20.0 fF: 178/178 ps, 91/93 ps (sg13g2_buf_4: 174/152 ps, 91/79 ps) | - | balanced within 10% / 15%: pass / pass; beside sg13g2_buf_4 at slow and typ (area, input capacitance, each edge against its slower edge): **not met** (6 terms; first: slow delay rise 178.0 ps > 1 x sg13g2_buf_4's slower delay edge 173.5 ps; reports/obt_divbuf_4.md) |
| obt_divbuf_8 | buffer | 23.59 (1.00x) | pass / pass | - | - | - | - | - | 40.0 fF: 161/162 ps, 74/71 ps (sg13g2_buf_8: 151/158 ps, 72/69 ps) | - | balanced within 10% / 15%: pass / pass; beside sg13g2_buf_8 at slow and typ (area, input capacitance, each edge against its slower edge): **not met** (7 terms; first: slow delay rise 161.5 ps > 1 x sg13g2_buf_8's slower delay edge 158.1 ps; reports/obt_divbuf_8.md) |
| sg13g2_dfrbp_1 (toggle, D = Q_N) | kit reference | 52.62 | - | pass / pass | 2.635 GHz | 1.614 GHz | 62.9 fJ | 2.94 nW | - | - | - |
| sg13g2_buf_4 | kit reference | 14.52 | - | - | - | - | - | - | - | - | - |
| sg13g2_buf_8 | kit reference | 23.59 | - | - | - | - | - | - | - | - | - |
| sg13g2_inv_1 | kit reference | 5.44 | - | - | - | - | - | - | - | - | - |


Targets (slow corner, beside the kit toggle flop): obt_div2_*: fmax 1.5x, area 0.6x, energy 0.75x; obt_tspc2_*: fmax 2.0x, fmin_slow 50.0 MHz; obt_tspc2r_*: fmax 2.0x, fmin_slow 50.0 MHz; obt_dm23_*: chain 1.5x; the _2/_4 drives keep fclk,max into 4x/8x load.  Every target not met is a row of the one list, unmet.toml, which CI prints and re-measures (tests/test_05_measure.py::test_target).
