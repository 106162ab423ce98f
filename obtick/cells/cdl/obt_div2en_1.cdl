* obt_div2en_1: static master-slave divide-by-2 with a clock enable.
* The master samples X = EN ? SN : SB (a transmission-gate mux on the feedback), so on a rising
* CLK edge Q toggles when EN is high and keeps its value when EN is low.  Every node is driven
* (static, full swing) in both cases; Q only changes at a rising CLK edge.
* Hand-written schematic (the LVS reference).  NMOS 0.385 um, PMOS 0.435 um, L 0.13 um.
.SUBCKT obt_div2en_1 Q CLK EN VDD VSS
*.PININFO CLK:I EN:I Q:O VDD:B VSS:B
* clock inverter
MN0 CKB CLK VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MP0 CKB CLK VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
* enable inverter
MNE ENB EN VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MPE ENB EN VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
* feedback mux: X = SN when EN is high (toggle), X = SB when EN is low (hold)
MNT1 X EN SN VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MPT1 X ENB SN VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MNT2 X ENB SB VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MPT2 X EN SB VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
* master latch, transparent while CLK is low: clocked inverter X -> MN
MP1 m2 CLK VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP2 MN X m2 VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN1 m3 CKB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN2 MN X m3 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* master keeper, on while CLK is high: clocked inverter MB -> MN
MP3 m1 CKB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP4 MN MB m1 VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN3 m4 CLK VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN4 MN MB m4 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* master inverter MN -> MB
MN5 MB MN VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MP5 MB MN VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
* slave latch, transparent while CLK is high: clocked inverter MB -> SN
MP6 s1 CKB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP7 SN MB s1 VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN6 s3 CLK VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN7 SN MB s3 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* slave keeper, on while CLK is low: clocked inverter SB -> SN
MP8 s2 SB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP9 SN CLK s2 VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN8 s4 SB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN9 SN CKB s4 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* slave feedback inverter SN -> SB
MN10 SB SN VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MP10 SB SN VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
* output inverter SN -> Q, 2 fingers
MNQ1 Q SN VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MPQ1 Q SN VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MNQ2 Q SN VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MPQ2 Q SN VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
.ENDS
