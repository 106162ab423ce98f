* obt_dm45_1: divide-by-4/5 dual-modulus prescaler, static CMOS, three master-slave flops
* on the rising CLK edge (Q1 -> Q2 -> Q3 shift register):
*   Q1+ = !(Q2 | Q3 & MODE),  Q2+ = Q1,  Q3+ = Q2,   Q = Q2
* MODE low: Q1/Q2 form a 2-bit Johnson counter (divide by 4); MODE high: 5 states (divide by 5).
* Hand-written schematic (the LVS reference).  NMOS 0.385 um, PMOS 0.435 um, L 0.13 um.
.SUBCKT obt_dm45_1 Q CLK MODE VDD VSS
*.PININFO CLK:I MODE:I Q:O VDD:B VSS:B
* clock inverter
MN0 CKB CLK VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MP0 CKB CLK VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
* --- flop 1 -------------------------------------------------------------------------------
* master, transparent while CLK is low: clocked AOI21 F1M = !(Q2 | Q3 & MODE)
MP11 ta CLK VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP12 tb Q2 ta VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP13 F1M Q3 tb VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP14 F1M MODE tb VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN11 tc CKB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN12 F1M Q2 tc VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN13 F1M Q3 td VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN14 td MODE tc VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* master keeper (on while CLK is high): clocked inverter F1MB -> F1M
MP15 tk1 CKB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MP16 F1M F1MB tk1 VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN15 tk2 CLK VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MN16 F1M F1MB tk2 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* master inverter F1M -> F1MB
MP17 F1MB F1M VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN17 F1MB F1M VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* slave (CLK high: clocked inverter F1MB -> Q1) and its keeper (CLK low: F1SB -> Q1)
MPS1a S1p1 CKB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPS1b Q1 F1MB S1p1 VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MNS1a S1n1 CLK VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MNS1b Q1 F1MB S1n1 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MPS1c S1p2 CLK VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPS1d Q1 F1SB S1p2 VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MNS1c S1n2 CKB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MNS1d Q1 F1SB S1n2 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* slave inverter Q1 -> F1SB
MP18 F1SB Q1 VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN18 F1SB Q1 VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* --- flop 2: D2 = Q1; master (CLK low: clocked inverter F1SB -> F2M) and keeper (CLK high: F2MB -> F2M)
MPM2a M2p1 CLK VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPM2b F2M F1SB M2p1 VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MNM2a M2n1 CKB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MNM2b F2M F1SB M2n1 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MPM2c M2p2 CKB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPM2d F2M F2MB M2p2 VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MNM2c M2n2 CLK VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MNM2d F2M F2MB M2n2 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* master inverter F2M -> F2MB
MP27 F2MB F2M VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN27 F2MB F2M VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* slave (CLK high: F2MB -> Q2) and keeper (CLK low: F2SB -> Q2)
MPS2a S2p1 CKB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPS2b Q2 F2MB S2p1 VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MNS2a S2n1 CLK VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MNS2b Q2 F2MB S2n1 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MPS2c S2p2 CLK VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPS2d Q2 F2SB S2p2 VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MNS2c S2n2 CKB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MNS2d Q2 F2SB S2n2 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* slave inverter Q2 -> F2SB
MP28 F2SB Q2 VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN28 F2SB Q2 VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* --- flop 3: D3 = Q2; master (CLK low: clocked inverter F2SB -> F3M) and keeper (CLK high: F3MB -> F3M)
MPM3a M3p1 CLK VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPM3b F3M F2SB M3p1 VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MNM3a M3n1 CKB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MNM3b F3M F2SB M3n1 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MPM3c M3p2 CKB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPM3d F3M F3MB M3p2 VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MNM3c M3n2 CLK VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MNM3d F3M F3MB M3n2 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* master inverter F3M -> F3MB
MP37 F3MB F3M VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN37 F3MB F3M VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* slave (CLK high: F3MB -> Q3) and keeper (CLK low: F3SB -> Q3)
MPS3a S3p1 CKB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPS3b Q3 F3MB S3p1 VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MNS3a S3n1 CLK VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MNS3b Q3 F3MB S3n1 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MPS3c S3p2 CLK VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MPS3d Q3 F3SB S3p2 VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MNS3c S3n2 CKB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MNS3d Q3 F3SB S3n2 VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* slave inverter Q3 -> F3SB
MP38 F3SB Q3 VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MN38 F3SB Q3 VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
* output Q = Q2: inverter F2SB -> Q, 2 fingers
MNQ1 Q F2SB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MPQ1 Q F2SB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
MNQ2 Q F2SB VSS VSS sg13_lv_nmos m=1 w=385n l=130n ng=1
MPQ2 Q F2SB VDD VDD sg13_lv_pmos m=1 w=435n l=130n ng=1
.ENDS
