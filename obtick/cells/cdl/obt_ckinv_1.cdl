* obt_ckinv_1: clock inverter, Y = !A.
* PROVISIONAL: one PMOS and one NMOS of the template width (replaced with the real cell).
* Hand-written schematic (the LVS reference).  NMOS 0.385 um, PMOS 0.435 um, L 0.13 um.
.SUBCKT obt_ckinv_1 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP1 Y A VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN1 Y A VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
.ENDS
