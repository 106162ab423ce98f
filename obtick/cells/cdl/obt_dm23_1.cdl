* obt_dm23_1: chainable divide-by-2/3 cell (Vaucher-style) from two true-single-phase-clock
* (TSPC) flops on the rising edge of CLK (flop k: QBk = !Dk after the edge) and static gates:
*   T (FOUT):   D_T = !(T | MODOUT & P)   (AOI21)      T = !QBT
*   M (MODOUT): D_M = T & MODIN = !DMB     (NAND2 DMB) MODOUT = !QBM
* so T+ = !T & !(M & P) (divide by 2, one swallowed cycle when M & P) and M+ = T & MODIN.
* In a chain, cell k's FOUT clocks cell k+1 and cell k+1's MODOUT is cell k's MODIN; the last
* cell's MODIN is tied high.  N cells divide by 2^N + sum(P_k * 2^(k-1)), k = 1 at the input.
* Dynamic like obt_tspc2: needs a minimum clock (params["fmin_hz"] in obtick/cells/dm23.py).
* Hand-written schematic (the LVS reference).  NMOS 0.385 um, PMOS 0.435 um, L 0.13 um.
.SUBCKT obt_dm23_1 FOUT MODOUT CLK MODIN P VDD VSS
*.PININFO CLK:I MODIN:I P:I FOUT:O MODOUT:O VDD:B VSS:B
* AOI21 DT = !(MODOUT & P | FOUT)
MPA1 x1 MODOUT VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPA2 x1 P VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPA3 DT FOUT x1 VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MNA1 z1 MODOUT VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MNA2 DT P z1 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MNA3 DT FOUT VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* NAND2 DMB = !(FOUT & MODIN)
MPN1 DMB FOUT VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPN2 DMB MODIN VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MNN1 z2 MODIN VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MNN2 DMB FOUT z2 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* --- TSPC flop 1 (T): stage 1 A1 = !DT while CLK is low
MP11 u1 DT VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP12 A1 CLK u1 VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN11 A1 DT VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* stage 2: B1 precharged while CLK is low, B1 = !A1 while CLK is high
MP13 B1 CLK VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN13 B1 A1 e1 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN14 e1 CLK VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* stage 3: QB1 = !B1 while CLK is high, pull-up in 2 fingers
MP15 QB1 B1 VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP16 QB1 B1 VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN15 QB1 CLK c1 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN16 c1 B1 VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* FOUT = T = !QB1, 2 fingers
MPF1 FOUT QB1 VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MNF1 FOUT QB1 VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MPF2 FOUT QB1 VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MNF2 FOUT QB1 VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* --- TSPC flop 2 (M): stage 1 A2 = !DM while CLK is low
MP21 u2 DM VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP22 A2 CLK u2 VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN21 A2 DM VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* stage 2: B2 precharged while CLK is low, B2 = !A2 while CLK is high
MP23 B2 CLK VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN23 B2 A2 e2 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN24 e2 CLK VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* stage 3: QB2 = !B2 while CLK is high, pull-up in 2 fingers
MP25 QB2 B2 VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP26 QB2 B2 VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN25 QB2 CLK c2 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN26 c2 B2 VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* the M flop's input: DM = !DMB
MPD DM DMB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MND DM DMB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* MODOUT = M = !QB2
MPM MODOUT QB2 VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MNM MODOUT QB2 VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
.ENDS
