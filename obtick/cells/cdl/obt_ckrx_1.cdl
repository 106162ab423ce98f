* obt_ckrx_1: self-biased clock receiver.  The input inverter A -> X1 (2 fingers) is biased at
* its own switching threshold by a feedback pseudo-resistor from X1 back to A: two always-on
* transmission gates in series (PMOS gates at VSS, NMOS gates at VDD).  An AC-coupled small
* sine on A is amplified around that point and squared up by X1 -> X2 (2 fingers) -> X3 -> X
* (2 fingers); X is in phase with A.
* Hand-written schematic (the LVS reference).  NMOS 0.385 um, PMOS 0.435 um, L 0.13 um.
.SUBCKT obt_ckrx_1 X A VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
* self-biased input inverter A -> X1, 2 fingers
MN1A X1 A VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MP1A X1 A VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN1B X1 A VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MP1B X1 A VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
* feedback pseudo-resistor X1 -> A: two always-on transmission gates in series
MNF1 A VDD fn VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MPF1 A VSS fp VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MNF2 fn VDD X1 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MPF2 fp VSS X1 VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
* gain stage X1 -> X2, 2 fingers
MN2A X2 X1 VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MP2A X2 X1 VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN2B X2 X1 VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MP2B X2 X1 VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
* squaring inverter X2 -> X3
MN3 X3 X2 VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MP3 X3 X2 VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
* output inverter X3 -> X, 2 fingers
MN4A X X3 VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MP4A X X3 VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN4B X X3 VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MP4B X X3 VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
.ENDS
