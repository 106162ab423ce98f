* obt_tspc2_2: true-single-phase-clock (TSPC) divide-by-2, Q toggles on each rising CLK edge.
* Dynamic: A, B and QB float during part of the clock period, so the cell needs a minimum
* clock frequency (see params["fmin_hz"] in obtick/cells/tspc2.py).
* Hand-written schematic (the LVS reference).  NMOS 0.385 um, PMOS 0.435 um, L 0.13 um.
.SUBCKT obt_tspc2_2 Q CLK VDD VSS
*.PININFO CLK:I Q:O VDD:B VSS:B
* stage 1 (p-latch, transparent while CLK is low): A = !QB
MP1 a1 QB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP2 A CLK a1 VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN3 A QB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* stage 2 (precharged while CLK is low, evaluates while CLK is high): B = !A
MP4 B CLK VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN5 B A b1 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN6 b1 CLK VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* stage 3 (n-latch, transparent while CLK is high): QB = !B, pull-up in 2 fingers
MP7A QB B VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP7B QB B VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN8 QB CLK q1 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN9 q1 B VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* output inverter QB -> Q, 4 fingers
MNQ1 Q QB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MPQ1 Q QB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MNQ2 Q QB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MPQ2 Q QB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MNQ3 Q QB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MPQ3 Q QB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MNQ4 Q QB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MPQ4 Q QB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
.ENDS
