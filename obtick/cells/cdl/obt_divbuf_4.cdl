* obt_divbuf_4: clock buffer for divided clocks, rise and fall balanced.
* Two inverters A -> XB -> X on template v2, every finger at its stage's width
* (obtick/cells/divbuf.py SIZES, sized by tools/size_divbuf.py against the kit sg13g2_buf_4):
* predriver 2 fingers of NMOS 0.34 / PMOS 0.69 um, output 4 fingers of NMOS 0.59 / PMOS 1.21 um.
* Hand-written schematic (the LVS reference), L 0.13 um.
.SUBCKT obt_divbuf_4 X A VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
* predriver A -> XB
MPA1 XB A VDD VDD sg13_lv_pmos m=1 w=690n l=130n ng=1
MPA2 XB A VDD VDD sg13_lv_pmos m=1 w=690n l=130n ng=1
MNA1 XB A VSS VSS sg13_lv_nmos m=1 w=340n l=130n ng=1
MNA2 XB A VSS VSS sg13_lv_nmos m=1 w=340n l=130n ng=1
* output stage XB -> X
MPX1 X XB VDD VDD sg13_lv_pmos m=1 w=1.21u l=130n ng=1
MPX2 X XB VDD VDD sg13_lv_pmos m=1 w=1.21u l=130n ng=1
MPX3 X XB VDD VDD sg13_lv_pmos m=1 w=1.21u l=130n ng=1
MPX4 X XB VDD VDD sg13_lv_pmos m=1 w=1.21u l=130n ng=1
MNX1 X XB VSS VSS sg13_lv_nmos m=1 w=590n l=130n ng=1
MNX2 X XB VSS VSS sg13_lv_nmos m=1 w=590n l=130n ng=1
MNX3 X XB VSS VSS sg13_lv_nmos m=1 w=590n l=130n ng=1
MNX4 X XB VSS VSS sg13_lv_nmos m=1 w=590n l=130n ng=1
.ENDS
