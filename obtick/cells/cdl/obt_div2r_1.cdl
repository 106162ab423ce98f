* obt_div2r_1: static master-slave divide-by-2 with asynchronous active-low reset.
* Q toggles on each rising CLK edge; RESET_B low forces Q low (SN and MN high) whatever CLK does.
* Hand-written schematic (the LVS reference).  NMOS 0.385 um, PMOS 0.435 um, L 0.13 um.
.SUBCKT obt_div2r_1 Q CLK RESET_B VDD VSS
*.PININFO CLK:I RESET_B:I Q:O VDD:B VSS:B
* clock inverter
MN0 CKB CLK VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MP0 CKB CLK VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
* master latch, transparent while CLK is low: clocked inverter SN -> MN, pull-down footed at FM
MP1 m2 CLK VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP2 MN SN m2 VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN1 m3 CKB FM VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN2 MN SN m3 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* master keeper, on while CLK is high: clocked inverter MB -> MN, footed at FM
MP3 m1 CKB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP4 MN MB m1 VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN3 m4 CLK FM VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN4 MN MB m4 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* master reset: RESET_B low cuts the foot and pulls MN high
MNR1 FM RESET_B VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MPR1 MN RESET_B VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
* master inverter MN -> MB
MN5 MB MN VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MP5 MB MN VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
* slave latch, transparent while CLK is high: clocked inverter MB -> SN, footed at FS
MP6 s1 CKB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP7 SN MB s1 VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN6 s3 CLK FS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN7 SN MB s3 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* slave keeper, on while CLK is low: clocked inverter SB -> SN, footed at FS
MP8 s2 SB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP9 SN CLK s2 VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN8 s4 SB FS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN9 SN CKB s4 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* slave reset: RESET_B low cuts the foot and pulls SN high (Q low)
MNR2 FS RESET_B VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MPR2 SN RESET_B VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
* slave feedback inverter SN -> SB
MN10 SB SN VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MP10 SB SN VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
* output inverter SN -> Q, 2 fingers
MNQ1 Q SN VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MPQ1 Q SN VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MNQ2 Q SN VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MPQ2 Q SN VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
.ENDS
