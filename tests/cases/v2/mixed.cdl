* v2_mixed: a test cell of template v2 (tests/cases/v2/mixed.py), two inverters of unequal widths.
.SUBCKT v2_mixed Y1 Y2 A B VDD VSS
*.PININFO A:I B:I Y1:O Y2:O VDD:B VSS:B
MN1 Y1 A VSS VSS sg13_lv_nmos m=1 w=400n l=130n ng=1
MP1 Y1 A VDD VDD sg13_lv_pmos m=1 w=500n l=130n ng=1
MN2 Y2 B VSS VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MP2 Y2 B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130n ng=1
.ENDS
