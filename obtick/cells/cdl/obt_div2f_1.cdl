* obt_div2f_1: static master-slave divide-by-2 (fast), Q toggles on each rising CLK edge.
* Hand-written schematic (the LVS reference).  NMOS 0.385 um, PMOS 0.435 um, L 0.13 um.
* obt_div2_1 with the slave clocked inverter MB -> SN and the inverter SN -> SB in 2 fingers
* each and the output inverter SB -> Q in 1 finger.  Master: transmission gate SB -> MN (on
* while CLK is low), inverter MN -> MB, clocked-inverter keeper MB -> MN (on while CLK is high).
* Slave: clocked inverter MB -> SN (on while CLK is high), clocked-inverter keeper SB -> SN
* (on while CLK is low), inverter SN -> SB.  Clocked stacks have the clock device at the
* supply.  Q = !SB; Q is in no state-holding loop.
.SUBCKT obt_div2f_1 Q CLK VDD VSS
*.PININFO CLK:I Q:O VDD:B VSS:B
* clock inverter CLK -> CKB, 2 fingers
MN0A CKB CLK VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MP0A CKB CLK VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN0B CKB CLK VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MP0B CKB CLK VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
* master transmission gate SB -> MN, on while CLK is low
MN1 MN CKB SB VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MP1 MN CLK SB VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
* master inverter MN -> MB
MN2 MB MN VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MP2 MB MN VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
* master keeper, clocked inverter MB -> MN, on while CLK is high
MP3 pk CKB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP4 MN MB pk VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN3 nk CLK VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN4 MN MB nk VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* slave latch, clocked inverter MB -> SN, on while CLK is high, 2 fingers
MP5A psa CKB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP6A SN MB psa VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN5A nsa CLK VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN6A SN MB nsa VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MP5B psb CKB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP6B SN MB psb VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN5B nsb CLK VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN6B SN MB nsb VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* slave keeper, clocked inverter SB -> SN, on while CLK is low
MP7 pj CLK VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP8 SN SB pj VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN7 nj CKB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN8 SN SB nj VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* slave inverter SN -> SB, 2 fingers (closes the toggle loop, feeds the keeper and the output)
MN9A SB SN VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MP9A SB SN VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN9B SB SN VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MP9B SB SN VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
* output inverter SB -> Q, 1 finger
MNQ1 Q SB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MPQ1 Q SB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
.ENDS
