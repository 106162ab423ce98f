* obt_tspc2_1: true-single-phase-clock (TSPC) divide-by-2, Q toggles on each rising CLK edge.
* Dynamic: A, B and QB float during part of the clock period, so the cell needs a minimum
* clock frequency (see params["fmin_hz"] in obtick/cells/tspc2.py).
* Hand-written schematic (the LVS reference).  NMOS 0.385 um, PMOS 0.435 um, L 0.13 um.
* Every core device is doubled (two fingers or two stacks in parallel; the stage-3 pull-up in 4):
* the dynamic nodes carry mostly wiring capacitance, so wider drivers raise fclk,max.
.SUBCKT obt_tspc2_1 Q CLK VDD VSS
*.PININFO CLK:I Q:O VDD:B VSS:B
* stage 1 (p-latch, transparent while CLK is low): A = !QB, two pull-up stacks
MP1A a1 QB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP2A A CLK a1 VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP1B a2 QB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP2B A CLK a2 VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN3A A QB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN3B A QB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* stage 2 (precharged while CLK is low, evaluates while CLK is high): B = !A, two pull-down stacks
MP4A B CLK VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP4B B CLK VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN5A B A b1 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN6A b1 CLK VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN5B B A b2 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN6B b2 CLK VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* stage 3 (n-latch, transparent while CLK is high): QB = !B, pull-up in 4 fingers, two pull-down stacks
MP7A QB B VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP7B QB B VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP7C QB B VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP7D QB B VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN8A QB CLK q1 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN9A q1 B VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN8B QB CLK q2 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN9B q2 B VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* output inverter QB -> Q, 2 fingers
MNQ1 Q QB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MPQ1 Q QB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MNQ2 Q QB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MPQ2 Q QB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
.ENDS
