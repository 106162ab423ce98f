* obt_ckinv_1: clock inverter, Y = !A.  One finger each: NMOS 0.64 um, PMOS 1.12 um (kit finger
* widths, the NMOS sized for balanced rise and fall: obtick/cells/ckinv.py), L 0.13 um.
* Hand-written schematic (the LVS reference).
.SUBCKT obt_ckinv_1 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos m=1 w=640n l=130n ng=1
MP1 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130n ng=1
.ENDS
