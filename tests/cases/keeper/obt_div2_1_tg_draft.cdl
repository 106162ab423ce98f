* TEST CASE, NOT A CELL OF THE LIBRARY: the draft topology of the redesigned obt_div2_1 (a 20-device
* transmission-gate master-slave whose slave keeper is a transmission gate), copied as it was on
* 2026-12-19 from the draft schematic of the redesign (its layout is being drawn elsewhere) and used
* only as a test case of obtick/benches/keeper.py (tests/test_05_measure.py).  Not the LVS reference
* of any cell (that is obtick/cells/cdl/obt_div2_1.cdl); widths are the draft's study widths.
* Below this header the file is the draft unchanged.
* obt_div2_1: static master-slave divide-by-2, Q toggles on each rising CLK edge (draft, study widths).
.SUBCKT obt_div2_1 Q CLK VDD VSS
*.PININFO CLK:I Q:O VDD:B VSS:B
* clock inverter CLK -> CKB
MNC CKB CLK VSS VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MPC CKB CLK VDD VDD sg13_lv_pmos m=1 w=1.12u l=130n ng=1
* master transmission gate D -> MN, on while CLK is low
MN1 MN CKB D VSS sg13_lv_nmos m=1 w=545n l=130n ng=1
MP1 MN CLK D VDD sg13_lv_pmos m=1 w=925n l=130n ng=1
* master inverter MN -> MB
MN2 MB MN VSS VSS sg13_lv_nmos m=1 w=570n l=130n ng=1
MP2 MB MN VDD VDD sg13_lv_pmos m=1 w=1.12u l=130n ng=1
* master keeper, clocked inverter MB -> MN, on while CLK is high
MP3 pk CKB VDD VDD sg13_lv_pmos m=1 w=420n l=130n ng=1
MP4 MN MB pk VDD sg13_lv_pmos m=1 w=420n l=130n ng=1
MN3 nk CLK VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MN4 MN MB nk VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
* slave transmission gate MB -> SN, on while CLK is high
MN5 SN CLK MB VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MP5 SN CKB MB VDD sg13_lv_pmos m=1 w=1.12u l=130n ng=1
* slave inverter SN -> SB
MN6 SB SN VSS VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MP6 SB SN VDD VDD sg13_lv_pmos m=1 w=860n l=130n ng=1
* slave keeper: transmission gate D <-> SN, on while CLK is low (D = !SB = SN in hold)
MN7 SN CKB D VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MP7 SN CLK D VDD sg13_lv_pmos m=1 w=420n l=130n ng=1
* inverter SB -> D (the master's input and the slave keeper's source)
MN8 D SB VSS VSS sg13_lv_nmos m=1 w=740n l=130n ng=1
MP8 D SB VDD VDD sg13_lv_pmos m=1 w=1.12u l=130n ng=1
* output inverter SN -> Q
MNQ Q SN VSS VSS sg13_lv_nmos m=1 w=570n l=130n ng=1
MPQ Q SN VDD VDD sg13_lv_pmos m=1 w=860n l=130n ng=1
.ENDS
