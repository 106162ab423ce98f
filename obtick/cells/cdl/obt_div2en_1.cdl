* obt_div2en_1: static master-slave divide-by-2 with a clock enable EN.
* The master latch is gated by EN: it is transparent only while CLK is low AND EN is high
* (driver stacks with CLK/!EN in series), and holds (keeper on) while CLK is high OR EN is low
* (keeper clock devices with EN/!EN in parallel).  With EN low the master keeps MN, so the slave
* copies the same value at every rising edge and Q holds (static, every node driven); with EN
* high Q toggles on each rising CLK edge.  Q only changes at a rising CLK edge (the slave is the
* only path to Q), so EN may change at any time without a glitch on Q; EN must be stable for
* the setup time before the rising edge to take effect at that edge.
* Hand-written schematic (the LVS reference).  NMOS 0.385 um, PMOS 0.435 um, L 0.13 um.
.SUBCKT obt_div2en_1 Q CLK EN VDD VSS
*.PININFO CLK:I EN:I Q:O VDD:B VSS:B
* clock and enable inverters
MN0 CKB CLK VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MP0 CKB CLK VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MNE ENB EN VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MPE ENB EN VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
* master driver SN -> MN, on while CLK is low and EN is high
MP1 m1 CLK VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP2 m2 ENB m1 VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP3 MN SN m2 VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN1 m3 CKB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN2 m4 EN m3 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN3 MN SN m4 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* master keeper MB -> MN, on while CLK is high or EN is low
MP4 k1 CKB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP5 k1 EN VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP6 MN MB k1 VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN4 k2 CLK VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN5 k2 ENB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN6 MN MB k2 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* master inverter MN -> MB
MN7 MB MN VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MP7 MB MN VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
* slave latch, transparent while CLK is high: clocked inverter MB -> SN
MP8 s1 CKB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP9 SN MB s1 VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN8 s3 CLK VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN9 SN MB s3 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* slave keeper, on while CLK is low: clocked inverter SB -> SN
MP10 s2 SB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP11 SN CLK s2 VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN10 s4 SB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN11 SN CKB s4 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* slave feedback inverter SN -> SB
MN12 SB SN VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MP12 SB SN VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
* output inverter SN -> Q, 2 fingers
MNQ1 Q SN VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MPQ1 Q SN VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MNQ2 Q SN VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MPQ2 Q SN VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
.ENDS
