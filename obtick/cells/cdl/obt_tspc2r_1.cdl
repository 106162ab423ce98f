* obt_tspc2r_1: TSPC divide-by-2 with asynchronous active-low reset.  RESET_B low forces
* A and QB high (so B evaluates low and Q is low) whatever CLK does; after release the first
* rising CLK edge sets Q.  Dynamic: needs a minimum clock (params["fmin_hz"] in obtick/cells/tspc2.py).
* Hand-written schematic (the LVS reference).  NMOS 0.385 um, PMOS 0.435 um, L 0.13 um.
.SUBCKT obt_tspc2r_1 Q CLK RESET_B VDD VSS
*.PININFO CLK:I RESET_B:I Q:O VDD:B VSS:B
* stage 1: A = !QB while CLK is low; reset pulls A high and cuts its pull-down
MP1 a1 QB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP2 A CLK a1 VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN3 A QB a2 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MNR1 a2 RESET_B VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MPR1 A RESET_B VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
* stage 2: B precharged while CLK is low, B = !A while CLK is high
MP4 B CLK VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN5 B A b1 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN6 b1 CLK VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* stage 3: QB = !B while CLK is high; reset pulls QB high and cuts its pull-down
MP7A QB B VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP7B QB B VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN8 QB CLK q1 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN9 q1 B q2 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MNR2 q2 RESET_B VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MPR2 QB RESET_B VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
* output inverter QB -> Q, 2 fingers
MNQ1 Q QB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MPQ1 Q QB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MNQ2 Q QB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MPQ2 Q QB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
.ENDS
