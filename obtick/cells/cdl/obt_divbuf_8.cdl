* obt_divbuf_8: clock buffer for divided clocks with balanced rise and fall.
* Two inverters A -> XB -> X.  The PMOS are given about 1.5x the NMOS width (more fingers) so
* that the rise and fall delays and slews match; the extra device positions in the NMOS row
* hold tied-off NMOS (gate and source at VSS, drain on the stage output), which never
* conduct.
* Predriver: 5 PMOS / 3 NMOS fingers; output: 24 PMOS / 16 NMOS fingers; 10 tied-off NMOS.
* Hand-written schematic (the LVS reference).  NMOS 0.385 um, PMOS 0.435 um, L 0.13 um.
.SUBCKT obt_divbuf_8 X A VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
* predriver A -> XB
MPA1 XB A VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPA2 XB A VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPA3 XB A VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPA4 XB A VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPA5 XB A VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MNA1 XB A VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MNA2 XB A VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MNA3 XB A VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* output stage XB -> X
MPX1 X XB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPX2 X XB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPX3 X XB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPX4 X XB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPX5 X XB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPX6 X XB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPX7 X XB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPX8 X XB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPX9 X XB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPX10 X XB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPX11 X XB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPX12 X XB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPX13 X XB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPX14 X XB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPX15 X XB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPX16 X XB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPX17 X XB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPX18 X XB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPX19 X XB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPX20 X XB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPX21 X XB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPX22 X XB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPX23 X XB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPX24 X XB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MNX1 X XB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MNX2 X XB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MNX3 X XB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MNX4 X XB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MNX5 X XB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MNX6 X XB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MNX7 X XB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MNX8 X XB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MNX9 X XB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MNX10 X XB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MNX11 X XB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MNX12 X XB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MNX13 X XB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MNX14 X XB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MNX15 X XB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MNX16 X XB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* tied-off NMOS under the extra PMOS fingers (gate and source at VSS): predriver, then output
MND1 XB VSS VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MND2 XB VSS VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MND3 X VSS VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MND4 X VSS VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MND5 X VSS VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MND6 X VSS VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MND7 X VSS VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MND8 X VSS VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MND9 X VSS VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MND10 X VSS VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
.ENDS
