* obt_div2r_1: static master-slave divide-by-2 with asynchronous active-low reset.
* Q toggles on each rising CLK edge.  The latch feedback inverters of div2 are NAND2 gates with
* RESET_B: RESET_B low forces MB and SB high, so Q (= !SB) is low at once whatever CLK does,
* the slave keeper holds SN low and the master keeper holds MN low; both latches stay
* consistent, so after the release Q stays low until the next rising CLK edge sets it.
* Hand-written schematic (the LVS reference).  NMOS 0.385 um, PMOS 0.435 um, L 0.13 um.
.SUBCKT obt_div2r_1 Q CLK RESET_B VDD VSS
*.PININFO CLK:I RESET_B:I Q:O VDD:B VSS:B
* clock inverter
MN0 CKB CLK VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MP0 CKB CLK VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
* master latch, transparent while CLK is low: clocked inverter SN -> MN
MP1 m2 SN VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP2 MN CLK m2 VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN1 m3 CKB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN2 MN SN m3 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* master keeper, on while CLK is high: clocked inverter MB -> MN
MP3 m1 CKB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP4 MN MB m1 VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN3 m4 MB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN4 MN CLK m4 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* master feedback NAND2 MB = !(MN & RESET_B)
MP5 MB MN VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPR1 MB RESET_B VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN5 rm MN VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MNR1 MB RESET_B rm VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* slave latch, transparent while CLK is high: clocked inverter MB -> SN
MP6 s1 MB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP7 SN CKB s1 VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN6 s3 MB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN7 SN CLK s3 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* slave keeper, on while CLK is low: clocked inverter SB -> SN
MP8 s2 SB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP9 SN CLK s2 VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN8 s4 SB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN9 SN CKB s4 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* slave feedback NAND2 SB = !(SN & RESET_B)
MP10 SB SN VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPR2 SB RESET_B VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN10 rs SN VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MNR2 SB RESET_B rs VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* output inverter SB -> Q, 2 fingers (Q = !SB = SN)
MNQ1 Q SB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MPQ1 Q SB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MNQ2 Q SB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MPQ2 Q SB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
.ENDS
