* obt_dm45_1: divide-by-4/5 dual-modulus prescaler from three true-single-phase-clock (TSPC)
* flops on the rising CLK edge (flop k: QBk = !Dk after the edge, Qk = !QBk):
*   D1 = !(Q | Q3 & MODE)  (static AOI21),   D2 = Q1,   D3 = Q,   output Q = Q2
* MODE low: Q1/Q form a 2-bit Johnson counter (divide by 4); MODE high: 5 states (divide by 5).
* Dynamic like obt_tspc2: needs a minimum clock (params["fmin_hz"] in obtick/cells/dm45.py).
* Hand-written schematic (the LVS reference).  NMOS 0.385 um, PMOS 0.435 um, L 0.13 um.
.SUBCKT obt_dm45_1 Q CLK MODE VDD VSS
*.PININFO CLK:I MODE:I Q:O VDD:B VSS:B
* AOI21 D1 = !(Q3 & MODE | Q)
MPA1 x1 Q3 VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPA2 x1 MODE VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPA3 D1 Q x1 VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MNA1 z1 Q3 VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MNA2 D1 MODE z1 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MNA3 D1 Q VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* --- TSPC flop 1 (D1 = D1): stage 1 A1 = !D1 while CLK is low
MP11 u1 D1 VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP12 A1 CLK u1 VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN11 A1 D1 VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* stage 2: B1 precharged while CLK is low, B1 = !A1 while CLK is high
MP13 B1 CLK VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN13 B1 A1 e1 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN14 e1 CLK VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* stage 3: QB1 = !B1 while CLK is high, pull-up in 2 fingers
MP15 QB1 B1 VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP16 QB1 B1 VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN15 QB1 CLK c1 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN16 c1 B1 VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* Q1 = !QB1
MPI1 Q1 QB1 VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MNI1 Q1 QB1 VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* --- TSPC flop 2 (D2 = Q1): stage 1 A2 = !Q1 while CLK is low
MP21 u2 Q1 VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP22 A2 CLK u2 VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN21 A2 Q1 VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* stage 2: B2 precharged while CLK is low, B2 = !A2 while CLK is high
MP23 B2 CLK VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN23 B2 A2 e2 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN24 e2 CLK VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* stage 3: QB2 = !B2 while CLK is high, pull-up in 2 fingers
MP25 QB2 B2 VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP26 QB2 B2 VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN25 QB2 CLK c2 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN26 c2 B2 VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* output Q = Q2 = !QB2, 2 fingers (also flop 3's input)
MPQ1 Q QB2 VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MNQ1 Q QB2 VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MPQ2 Q QB2 VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MNQ2 Q QB2 VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* --- TSPC flop 3 (D3 = Q): stage 1 A3 = !Q while CLK is low
MP31 u3 Q VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP32 A3 CLK u3 VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN31 A3 Q VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* stage 2: B3 precharged while CLK is low, B3 = !A3 while CLK is high
MP33 B3 CLK VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN33 B3 A3 e3 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN34 e3 CLK VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* stage 3: QB3 = !B3 while CLK is high, pull-up in 2 fingers
MP35 QB3 B3 VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP36 QB3 B3 VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN35 QB3 CLK c3 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN36 c3 B3 VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* Q3 = !QB3
MPI3 Q3 QB3 VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MNI3 Q3 QB3 VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
.ENDS
