# Energy per cycle at 1 GHz, obt_div2f_1

Run: `obtick energy obt_div2f_1 --corner typ` on 2026-12-18, commit 241ade9+changes.

Corners: typ (mos_tt, 1.20 V, 25 C), slow (mos_ss, 1.08 V, 125 C), fast (mos_ff, 1.32 V, -40 C) (the kit's Liberty corners).  Netlists: Magic extraction with R and C (extresist) from the GDS, the kit flop from the kit GDS the same way.  Load: the input of the kit sg13g2_inv_4 on the output of every cell and of the reference.  Pulse clocks: PWL with 20 ps ramps through the kit sg13g2_buf_2 into CLK.  Reference: sg13g2_dfrbp_1 with D = Q_N, RESET_B low for the first 1 ns and then released; Q measured.  Energy counts the cell's own supply only (the clock pin is charged by the buffer).  This run: typ (mos_tt, 1.20 V, 25 C).

| cell | energy/cycle | divides |
|---|---|---|
| obt_div2f_1 | 50.9 fJ | pass |
| sg13g2_dfrbp_1 | 73.5 fJ | pass |
