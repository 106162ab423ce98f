* obt_dm45_1: divide-by-4/5 dual-modulus prescaler from three true-single-phase-clock (TSPC)
* flops on the rising CLK edge, each giving QBk = !Dk; Qk = !QBk:
*   D1 = !(Q2 | Q3 & MODE) = QB2 & (QB3 | !MODE)   (an OAI21 merged into flop 1's first stage)
*   D2 = Q1,  D3 = Q2,  output Q = Q2
* MODE low: Q1/Q2 form a 2-bit Johnson counter (divide by 4); MODE high: 5 states (divide by 5).
* Dynamic like obt_tspc2: needs a minimum clock (params["fmin_hz"] in obtick/cells/dm45.py).
* Hand-written schematic (the LVS reference).  NMOS 0.385 um, PMOS 0.435 um, L 0.13 um.
.SUBCKT obt_dm45_1 Q CLK MODE VDD VSS
*.PININFO CLK:I MODE:I Q:O VDD:B VSS:B
* MODE inverter
MPM MODEB MODE VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MNM MODEB MODE VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* --- flop 1, stage 1: A1 = !(QB2 & (QB3 | MODEB)) while CLK is low
MP11 u1 QB2 VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP12 u2 QB3 VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP13 u1 MODEB u2 VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP14 A1 CLK u1 VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN11 A1 QB2 d1 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN12 d1 QB3 VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN13 d1 MODEB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* flop 1, stage 2: B1 precharged while CLK is low, B1 = !A1 while CLK is high
MP15 B1 CLK VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN15 B1 A1 e1 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN16 e1 CLK VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* flop 1, stage 3: QB1 = !B1 while CLK is high, pull-up in 2 fingers
MP17 QB1 B1 VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP18 QB1 B1 VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN17 QB1 CLK c1 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN18 c1 B1 VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* Q1 = !QB1
MPQ1 Q1 QB1 VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MNQ1 Q1 QB1 VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* --- flop 2 (D2 = Q1)
MP21 u3 Q1 VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP22 A2 CLK u3 VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN21 A2 Q1 VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MP23 B2 CLK VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN23 B2 A2 e2 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN24 e2 CLK VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MP25 QB2 B2 VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP26 QB2 B2 VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN25 QB2 CLK c2 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN26 c2 B2 VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* Q = Q2 = !QB2, 2 fingers (also flop 3's input)
MPQ2 Q QB2 VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MNQ2 Q QB2 VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MPQ3 Q QB2 VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MNQ3 Q QB2 VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* --- flop 3 (D3 = Q2)
MP31 u4 Q VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP32 A3 CLK u4 VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN31 A3 Q VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MP33 B3 CLK VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN33 B3 A3 e3 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN34 e3 CLK VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MP35 QB3 B3 VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP36 QB3 B3 VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN35 QB3 CLK c3 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN36 c3 B3 VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
.ENDS
