* obt_div2_2: static master-slave divide-by-2, Q toggles on each rising CLK edge.
* Hand-written schematic (the LVS reference), L 0.13 um; the widths are obtick/cells/div2.py SIZES[2]
* (SIZES_RUN[2] names the run).  The stages (div2.py):
* ck mt mi mk st si sk di, then qa and the output inverter qi in 2 fingers (buffered off the loop).
.SUBCKT obt_div2_2 Q CLK VDD VSS
*.PININFO CLK:I Q:O VDD:B VSS:B
* ck: clock inverter CLK -> CKB
MNC CKB CLK VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MPC CKB CLK VDD VDD sg13_lv_pmos m=1 w=590n l=130n ng=1
* mt: master transmission gate D -> MN, on while CLK is low
MN1 MN CKB D VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MP1 MN CLK D VDD sg13_lv_pmos m=1 w=700n l=130n ng=1
* mi: master inverter MN -> MB
MN2 MB MN VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MP2 MB MN VDD VDD sg13_lv_pmos m=1 w=700n l=130n ng=1
* mk: master keeper, clocked inverter MB -> MN, on while CLK is high (clock devices at the supplies)
MP3 pk CKB VDD VDD sg13_lv_pmos m=1 w=300n l=130n ng=1
MP4 MN MB pk VDD sg13_lv_pmos m=1 w=300n l=130n ng=1
MN3 nk CLK VSS VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
MN4 MN MB nk VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
* st: slave transmission gate MB -> SN, on while CLK is high
MN5 SN CLK MB VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MP5 SN CKB MB VDD sg13_lv_pmos m=1 w=700n l=130n ng=1
* si: slave inverter SN -> SB
MN6 SB SN VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MP6 SB SN VDD VDD sg13_lv_pmos m=1 w=700n l=130n ng=1
* sk: slave keeper, transmission gate D <-> SN, on while CLK is low (D = !SB = SN while the slave holds)
MN7 SN CKB D VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
MP7 SN CLK D VDD sg13_lv_pmos m=1 w=300n l=130n ng=1
* di: inverter SB -> D (the master's input and the slave keeper's far end)
MN8 D SB VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MP8 D SB VDD VDD sg13_lv_pmos m=1 w=700n l=130n ng=1
* qa: inverter SB -> QB (the loop's only output load)
MNA QB SB VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1
MPA QB SB VDD VDD sg13_lv_pmos m=1 w=590n l=130n ng=1
* qi: output inverter QB -> Q, 2 fingers (Q = SB)
MNQ1 Q QB VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MPQ1 Q QB VDD VDD sg13_lv_pmos m=1 w=700n l=130n ng=1
MNQ2 Q QB VSS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MPQ2 Q QB VDD VDD sg13_lv_pmos m=1 w=700n l=130n ng=1
.ENDS
