# Static test, obt_div2f_1

Run: `obtick static obt_div2f_1 --corner typ` on 2026-12-18, commit cacc036+changes.

Corners: typ (mos_tt, 1.20 V, 25 C), slow (mos_ss, 1.08 V, 125 C), fast (mos_ff, 1.32 V, -40 C) (the kit's Liberty corners).  Netlists: Magic extraction with R and C (extresist) from the GDS, the kit flop from the kit GDS the same way.  Load: the input of the kit sg13g2_inv_4 on the output of every cell and of the reference.  Pulse clocks: PWL with 20 ps ramps through the kit sg13g2_buf_2 into CLK.  Reference: sg13g2_dfrbp_1 with D = Q_N, RESET_B low for the first 1 ns and then released; Q measured.  Energy counts the cell's own supply only (the clock pin is charged by the buffer).  This run: typ (mos_tt, 1.20 V, 25 C).

Pass criterion (every bench): after settling, the output crosses VDD/2 exactly once per clock period (in general: as often as the Verilog model changes), every output half reaches >= 0.9 VDD / <= 0.1 VDD, and the output sampled at the end of each clock period equals the cell's Verilog model run in Icarus on the same clock edges (up to the unknown power-up state), and where the model holds the output never moves more than 0.1 VDD away from its rail (no glitch).

| cell | result | leakage (mean) | leakage range | detail |
|---|---|---|---|---|
| obt_div2f_1 | pass | 308 pW | 240 pW - 381 pW | pass |
| sg13g2_dfrbp_1 | pass | 595 pW | 503 pW - 681 pW | pass |
